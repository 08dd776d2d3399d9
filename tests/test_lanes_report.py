import pytest

from measure import lanes_report

POST = """* lane A: step +0.0 ps before the edge, residual 0.14
tau_a_ps = {a}
edge_a_ps = 89.5
gain_a = 0.856
drift_a_uV = 2.0
steps_a = 6
tau_b_ps = {b}
edge_b_ps = 89.6
gain_b = 0.857
drift_b_uV = 0.2
steps_b = 6
tau_ps = {b}
tau_difference_ps = {d}
run_minutes = 2.5
"""


def run(folder, corners, a=45.0, b=45.5, skip=None):
    for corner in corners:
        where = folder / "spec" / "track" / corner
        where.mkdir(parents=True)
        text = POST.format(a=a, b=b, d=a - b)
        if skip:
            text = "\n".join(line for line in text.splitlines() if not line.startswith(skip))
        (where / "post.log").write_text(text)
    return folder


def wiring(folder):
    path = folder / "wiring.txt"
    path.write_text("lane side unit instance  top_ohm bottom_ohm loop_ohm\ntop_max_ohm = 40.74\n")
    return path


def test_both_netlists_in_one_table(tmp_path):
    c = run(tmp_path / "c", ["tt", "ss_hot"])
    rc = run(tmp_path / "rc", ["tt", "ss_hot"], a=100.0, b=101.0)
    text = lanes_report.report(wiring(tmp_path), [("c", c), ("rc", rc)], ["tt", "ss_hot"], "x.gds")
    assert "top_max_ohm = 40.74" in text
    assert "     rc      tt    100.00    101.00   -1.000" in text
    assert "tau x2.22 (lane A), x2.22 (lane B); A-B -0.500 ps -> -1.000 ps" in text


def test_a_corner_that_did_not_run_fails(tmp_path):
    c = run(tmp_path / "c", ["tt"])
    with pytest.raises(lanes_report.ReportError, match="missing"):
        lanes_report.report(wiring(tmp_path), [("c", c)], ["tt", "ss_hot"], "x.gds")


def test_a_run_without_its_figures_fails(tmp_path):
    c = run(tmp_path / "c", ["tt"], skip="tau_b_ps")
    with pytest.raises(lanes_report.ReportError, match="tau_b_ps"):
        lanes_report.report(wiring(tmp_path), [("c", c)], ["tt"], "x.gds")


def test_an_empty_resistance_table_fails_the_command(tmp_path, capsys):
    c = run(tmp_path / "c", ["tt"])
    (tmp_path / "wiring.txt").write_text("")
    assert lanes_report.main(["--wiring", str(tmp_path / "wiring.txt"), "--run", f"c={c}", "--corners", "tt"]) == 1
    assert "resistance table" in capsys.readouterr().err
