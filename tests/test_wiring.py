import pytest

from measure import wiring

TOP_FINGER = 12.0     # each top-switch finger to the top plate's hub: 12 in parallel, 1 ohm
BOTTOM_FINGER = 24.0  # each bottom-switch finger to the bottom plate's hub: 24 in parallel, 1 ohm


def switch(lines, lane, name, a, b):
    for k in range(wiring.FINGERS):
        lines.append(f"X{lane}{name}{k} {a} x{lane}_{name}_g {b}__{name}{k} vss sg13_lv_nmos w=3u l=0.13u pre_layout=0")


def netlist(path, top_arms=(10.0, 20.0, 30.0, 40.0), lane_b_extra=0.0, drop=None, garble=None, c_only=False):
    """Two lanes, each side a top switch, two bottom switches and four units on star networks of known ohms."""
    lines = ["* synthetic extraction", ".subckt th_lanes inp inn topa_p topa_n topb_p topb_n vcm vss"]
    count = 0
    for lane in "ab":
        for side, (top_switch, bottom_switches) in wiring.SWITCHES.items():
            top, bottom = f"top{lane}_{side}", f"x{lane}_b{side}"
            switch(lines, lane, top_switch, "vcm", top)
            for name in bottom_switches:
                switch(lines, lane, name, f"in{side}", bottom)
            for k in range(wiring.FINGERS):
                count += 1
                lines.append(f"Rw{count} {top}__{top_switch}{k} {top} {TOP_FINGER}")
                for name in bottom_switches:
                    count += 1
                    lines.append(f"Rw{count} {bottom}__{name}{k} {bottom} {BOTTOM_FINGER}")
            for u, arm in enumerate(top_arms):
                if drop == (lane, side, u):
                    continue
                lines.append(f"Xu{lane}{side}{u} {top}__u{u} {bottom}__u{u} cap_cmim l=9.07u w=9.07u")
                count += 1
                extra = lane_b_extra if lane == "b" else 0.0
                lines.append(f"Rw{count} {top} {top}__u{u} {arm + extra}")
                count += 1
                lines.append(f"Rw{count} {bottom} {bottom}__u{u} 5")
    if c_only:
        lines = [line for line in lines if not line.startswith("Rw")]
    if garble:
        lines[5] = garble
    lines += ["Rfloat0 stray 0 1e15", ".ends th_lanes"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_network_gives_its_resistances(tmp_path):
    rows, joined = wiring.table(netlist(tmp_path / "x.spice"))
    assert len(rows) == 16
    for row in rows:
        assert row[4] == pytest.approx(1.0 + 10.0 * row[2])
        assert row[5] == pytest.approx(6.0)
    # the four arms in parallel: 1 / (1/10 + 1/20 + 1/30 + 1/40) = 4.8 ohm
    assert joined[("A", "p")][0] == pytest.approx(1.0 + 4.8)
    assert joined[("A", "p")][1] == pytest.approx(1.0 + 5.0 / 4)


def test_lane_b_against_lane_a(tmp_path):
    _, figures = wiring.report(*wiring.table(netlist(tmp_path / "x.spice", lane_b_extra=2.5)))
    assert figures["mirror_top_p_ohm"] == pytest.approx(-2.5)
    assert figures["mirror_bottom_n_ohm"] == pytest.approx(0.0)
    assert figures["top_max_ohm"] == pytest.approx(43.5)
    assert figures["loop_min_ohm"] == pytest.approx(17.0)


def test_a_missing_unit_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="3 cap_cmim units"):
        wiring.table(netlist(tmp_path / "x.spice", drop=("b", "n", 2)))


def test_a_unit_beyond_the_wires_fails(tmp_path):
    path = netlist(tmp_path / "x.spice")
    text = path.read_text().replace("topa_p topa_p__u1 20.0", "stray2 topa_p__u1 20.0")
    path.write_text(text)
    with pytest.raises(wiring.WiringError):
        wiring.table(path)


def test_a_switch_short_of_fingers_fails(tmp_path):
    path = netlist(tmp_path / "x.spice")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("Xaxsp2")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wiring.WiringError, match="0 fingers"):
        wiring.table(path)


def test_a_capacitance_only_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="not an RC extraction"):
        wiring.table(netlist(tmp_path / "x.spice", c_only=True))


def test_a_garbled_resistor_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.table(netlist(tmp_path / "x.spice", garble="Rw0 topa_p topa_p__x ohms"))


def test_a_missing_file_fails_the_command(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "wiring:" in capsys.readouterr().err


def test_a_unit_with_no_path_fails(tmp_path):
    path = netlist(tmp_path / "x.spice")
    lines = [line for line in path.read_text().splitlines() if not line.endswith("topb_n topb_n__u3 40.0")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wiring.WiringError, match="no resistive path"):
        wiring.table(path)
