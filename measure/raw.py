"""ngspice raw files, read through spicelib and checked before any number is taken from them.

    raw = load("soa.raw", stop=200e-9)   # one plot; RawError unless it is whole and reaches 200 ns
    raw.time, raw["v(xdut.x1.n)"], raw["xdut.x1.n"], "out" in raw

load(path, stop=None, plot=None) -> Raw
    The plot of a raw file (binary or ascii, real or complex). With several plots in the file,
    plot=i (0-based) picks one; without it, a file of several plots is refused.
load_plots(path, stop=None) -> list[Raw]
    Every plot of the file, each checked as load() checks one.

Raw
    .path, .plotname, .complex (bool), .names (vector names as written, lower case)
    .axis   the scale vector (time or frequency), float numpy array
    .time   the time vector of a transient (RawError for other analyses)
    .freq   the frequency vector of an AC analysis, real (RawError for other analyses)
    raw[name] -> numpy array (float, or complex for an AC plot). Names are case-insensitive, and a
    node may be named with or without v( ): "xtop.xbuf.n4", "v(xtop.xbuf.n4)" and "V(XTOP.XBUF.N4)"
    are the same vector; "i(v1)" and "v1#branch" too. A name the file lacks raises RawError.

A file fails with RawError, saying why, when:
- it is missing or empty, or its header can't be read (no Variables, points or data section);
- a binary plot holds fewer bytes than its header's points and variables need (truncated), or
  bytes follow the last plot that are no plot (wrong byte count);
- an ascii plot ends before its header's point count, or holds an unreadable value;
- the scale is not non-decreasing, or any vector holds NaN or inf;
- stop is given and the plot is not a transient reaching stop (within 1 ppm of stop).
"""

from pathlib import Path

import numpy as np
from spicelib import RawRead

STOP_TOLERANCE = 1e-6  # relative: a transient counts as reaching stop if it ends within 1 ppm of it


class RawError(Exception):
    """A raw file that can't be measured: missing, truncated, garbled, short of its stop time, or lacking a vector."""


class Raw:
    """One plot of a raw file; see the module's docstring."""

    def __init__(self, path, plotname, scale, vectors):
        self.path = Path(path)
        self.plotname = plotname
        self._scale = scale.lower()
        self._vectors = vectors  # {lower-case name: numpy array}, the scale included
        self.names = list(vectors)
        first = vectors[self.names[0]]
        self.complex = np.iscomplexobj(first) or any(np.iscomplexobj(v) for v in vectors.values())
        self.axis = np.real(first).astype(float)

    def __len__(self):
        return len(self.axis)

    @property
    def time(self):
        if self._scale != "time":
            raise RawError(f"{self.path}: plot '{self.plotname}' is not a transient (its scale is {self._scale})")
        return self.axis

    @property
    def freq(self):
        if self._scale != "frequency":
            raise RawError(f"{self.path}: plot '{self.plotname}' is not an AC analysis (its scale is {self._scale})")
        return self.axis

    def _key(self, name):
        key = name.strip().lower()
        inner = key[2:-1] if len(key) > 3 and key[1] == "(" and key.endswith(")") else None
        candidates = [key, f"v({key})", f"i({key[:-7]})" if key.endswith("#branch") else None]
        if inner is not None:
            candidates += [inner, f"{inner}#branch" if key.startswith("i(") else None]
        for candidate in candidates:
            if candidate in self._vectors:
                return candidate
        return None

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            some = ", ".join(self.names[1:6])
            raise RawError(f"{self.path}: no vector '{name}' in plot '{self.plotname}' "
                           f"({len(self.names)} vectors: {some}{', ...' if len(self.names) > 6 else ''})")
        return self._vectors[key]


def load(path, stop=None, plot=None):
    """The plot of an ngspice raw file, checked; stop (seconds) demands a transient reaching it."""
    plots = load_plots(path, stop=None)
    if plot is None:
        if len(plots) > 1:
            names = ", ".join(p.plotname for p in plots)
            raise RawError(f"{path}: {len(plots)} plots ({names}); say which one (plot=)")
        plot = 0
    if not 0 <= plot < len(plots):
        raise RawError(f"{path}: no plot {plot}; the file holds {len(plots)}")
    chosen = plots[plot]
    if stop is not None:
        check_stop(chosen, stop)
    return chosen


def load_plots(path, stop=None):
    """Every plot of an ngspice raw file, each checked (and, with stop, each reaching it)."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: the raw file is empty")
    headers = _check_layout(path)
    try:
        read = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises many kinds; each means the file can't be read
        reason = "truncated" if "too early" in str(error) else "garbled"
        raise RawError(f"{path}: {reason}: spicelib can't read it ({type(error).__name__}: {error})") from None
    ascii_tail = headers[-1]["kind"] == "values"  # plots after an ascii one were read by spicelib alone
    if len(read.plots) < len(headers) or len(read.plots) > len(headers) and not ascii_tail:
        raise RawError(f"{path}: garbled: spicelib found {len(read.plots)} plots where the headers name {len(headers)}")
    headers += [_spicelib_header(data) for data in read.plots[len(headers):]]
    plots = [_plot(path, data, header) for data, header in zip(read.plots, headers)]
    if stop is not None:
        for one in plots:
            check_stop(one, stop)
    return plots


def check_stop(raw, stop):
    """RawError unless raw is a transient whose last time point reaches stop (seconds)."""
    time = raw.time
    if stop <= 0:
        raise RawError(f"{raw.path}: a stop time must be positive, not {stop:g}")
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise RawError(f"{raw.path}: truncated: the transient ends at {time[-1]:.6g} s, short of its stop time "
                       f"{stop:.6g} s ({len(time)} points)")


def _plot(path, data, header):
    """A Raw from one spicelib plot, after checking its length and values against the header."""
    names = [name.lower() for name in header["names"]]
    vectors = {}
    for index, name in enumerate(names):
        try:
            wave = np.asarray(data.get_wave(index))
        except Exception as error:
            raise RawError(f"{path}: garbled: vector '{name}' can't be read ({type(error).__name__}: {error})") from None
        if len(wave) != header["points"]:
            raise RawError(f"{path}: truncated: vector '{name}' holds {len(wave)} points, the header says {header['points']}")
        if not np.all(np.isfinite(wave)):
            bad = int(np.count_nonzero(~np.isfinite(wave)))
            raise RawError(f"{path}: garbled: vector '{name}' holds {bad} NaN or infinite values")
        vectors[name] = wave
    scale = np.real(vectors[names[0]])
    if np.any(np.diff(scale) < 0):
        raise RawError(f"{path}: garbled: the scale '{names[0]}' of plot '{header['plotname']}' goes backwards")
    return Raw(path, header["plotname"], names[0], vectors)


def _spicelib_header(data):
    params = data.raw_params
    return {"plotname": params.get("Plotname", "?"), "points": int(params["No. Points"]), "names": list(params["Variables"]),
            "variables": len(params["Variables"]), "complex": "complex" in params.get("Flags", "").lower(), "kind": "values"}


def _check_layout(path):
    """The headers of every plot, read here so that a short or overlong binary file is named as such.

    A binary plot is its header, the line 'Binary:', then points x variables doubles (two for a
    complex plot). An ascii plot ends in 'Values:' and is then read by spicelib, which stops at the
    first ascii plot (the file holds one then)."""
    headers = []
    with open(path, "rb") as stream:
        size = path.stat().st_size
        while stream.tell() < size:
            header = _header(stream, path, len(headers) + 1)
            headers.append(header)
            if header["kind"] == "values":
                break
            width = 16 if header["complex"] else 8
            need = header["points"] * header["variables"] * width
            have = size - stream.tell()
            if have < need:
                whole = have // (header["variables"] * width)
                raise RawError(f"{path}: truncated: plot {len(headers)} ('{header['plotname']}') holds {have} bytes, "
                               f"{whole} whole points of the {header['points']} its header says ({need} bytes)")
            stream.seek(need, 1)
            if stream.tell() < size:
                start = stream.read(6)
                stream.seek(-len(start), 1)
                if start != b"Title:":
                    raise RawError(f"{path}: garbled: {size - stream.tell()} bytes follow the data of plot "
                                   f"{len(headers)} and start no plot (wrong byte count)")
    if not headers:
        raise RawError(f"{path}: garbled: no plot in the file")
    return headers


def _header(stream, path, number):
    fields, names, kind = {}, [], None
    while kind is None:
        line = stream.readline()
        if not line:
            raise RawError(f"{path}: garbled: plot {number}'s header ends before its data section ('Binary:' or 'Values:')")
        if len(line) > 4096 or b"\0" in line:
            raise RawError(f"{path}: garbled: plot {number}'s header holds binary data")
        try:
            text = line.decode("utf-8").rstrip("\r\n")
        except UnicodeDecodeError:
            raise RawError(f"{path}: garbled: plot {number}'s header is not text") from None
        lowered = text.strip().lower()
        if lowered in ("binary:", "values:"):
            kind = lowered[:-1]
        elif lowered == "variables:":
            fields["variables:"] = True
        elif "variables:" in fields and text[:1] in ("\t", " ") and text.strip():
            words = text.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: garbled: plot {number}'s variable line '{text.strip()}' can't be read")
            names.append(words[1])
        elif ":" in text:
            key, _, value = text.partition(":")
            fields[key.strip().lower()] = value.strip()
        else:
            raise RawError(f"{path}: garbled: plot {number}'s header line '{text[:80]}' can't be read")
    try:
        variables, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: garbled: plot {number}'s header lacks a readable 'No. Variables' or 'No. Points'") from None
    if variables < 1 or len(names) != variables:
        raise RawError(f"{path}: garbled: plot {number}'s header lists {len(names)} variables and says {variables}")
    if points < 1:
        raise RawError(f"{path}: truncated: plot {number}'s header says {points} points")
    flags = fields.get("flags", "").lower().split()
    if "complex" not in flags and "real" not in flags:
        raise RawError(f"{path}: garbled: plot {number}'s flags '{fields.get('flags', '')}' say neither real nor complex")
    return {"plotname": fields.get("plotname", f"plot {number}"), "variables": variables, "points": points,
            "names": names, "complex": "complex" in flags, "kind": kind}
