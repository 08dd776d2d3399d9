import pytest

from layout import loop_resistance

NETLIST = """* extraction
.subckt th_lanes inp vss
X1 inp__a g__b vss__c vss__d sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0
X2 inp__e g__f vss__g vss__h sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0
X3 vbg__a vss__c vss__d rhigh l=11u w=0.5u postsim=1
Rw0 inp__a inp 2.5
Rw1 inp__e inp 3.5
Rw2 g__b g__f 40
Rw3 vss__c vss__g 1
Cw0 inp__a g__b 1e-15
Cw1 inp__e g__f 2e-15
Cw2 vss__c vss__g 5e-15
.ends th_lanes
"""


def test_only_the_loop_keeps_its_resistors(tmp_path):
    lines, resistors, capacitors = loop_resistance.joined(NETLIST.splitlines(), loop=["inp"])
    text = "\n".join(lines)
    assert resistors == 2
    assert "Rw0 inp__a inp 2.5" in text and "Rw2" not in text and "Rw3" not in text
    assert "X1 inp__a g vss vss sg13_lv_nmos" in text
    # parallel wire capacitors summed, none within a joined net
    assert capacitors == 2
    assert "Cw0 g inp__a 1e-15" in text and "5e-15" not in text
    assert "postsim" not in text


def test_a_missing_loop_net_fails(tmp_path):
    with pytest.raises(loop_resistance.ReduceError, match="no net xa_bp"):
        loop_resistance.joined(NETLIST.splitlines(), loop=["inp", "xa_bp"])


def test_a_garbled_capacitor_fails(tmp_path):
    with pytest.raises(loop_resistance.ReduceError, match="unreadable"):
        loop_resistance.joined(NETLIST.replace("Cw1 inp__e g__f 2e-15", "Cw1 inp__e 2e-15").splitlines(), loop=["inp"])
