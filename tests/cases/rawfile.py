"""Writes ngspice-format binary raw files from numpy columns, for cases that no simulation can give
(a kit-free netlist with planted rating excursions, a transient cut short)."""

import numpy as np


def write_raw(path, columns, plotname="Transient Analysis", title="* synthetic case"):
    """columns: {name: array}, the scale first ('time'); node names as ngspice writes them, v(node).
    The layout is ngspice's: a text header, 'Binary:', then each point's values as doubles."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    kinds = ["time" if i == 0 else "voltage" for i in range(len(names))]
    header = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode())
        stream.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
    return path
