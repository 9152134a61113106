import pytest

from wacon import parasitics

NETLIST = """* wl_dac, extracted by Magic
.subckt wl_dac topp topn p2 n2 vss
X0 p2 n2 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
C0 topp vss 2.5f
C1 vss topp 0.5f
C2 p2 vss 0.012p
C3 n2 p2 1.5f
C4 topp p2 30f
C5 n2 vss 4e-15
C6 topp topn 0.25f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "wl_dac.spice"
    path.write_text(text)
    return path


def test_loads_count_the_other_ladder_twice(tmp_path):
    pairs = parasitics.read(write(tmp_path, NETLIST))
    assert parasitics.loads(pairs, "topp", "n") == pytest.approx((3.0, 0.25, 3.5))
    assert parasitics.loads(pairs, "p2", "n") == pytest.approx((12.0, 1.5, 15.0))
    assert parasitics.loads(pairs, "n2", "p") == pytest.approx((4.0, 1.5, 7.0))


def test_a_net_sees_its_own_ladder_only_in_the_pairs(tmp_path):
    pairs = parasitics.read(write(tmp_path, NETLIST))
    assert parasitics.net(pairs, "topp") == pytest.approx({"vss": 3.0, "p2": 30.0, "topn": 0.25})


def test_missing_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read(tmp_path / "none.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.read(write(tmp_path, NETLIST.replace("0.012p", "0.012x")))


def test_short_line_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.read(write(tmp_path, NETLIST.replace("C5 n2 vss 4e-15", "C5 n2 vss")))


def test_missing_net_fails(tmp_path):
    pairs = parasitics.read(write(tmp_path, NETLIST))
    with pytest.raises(parasitics.ParasiticsError, match="n3"):
        parasitics.net(pairs, "n3")


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no capacitor"):
        parasitics.read(write(tmp_path, "* empty\n.subckt wl_dac a vss\n.ends\n"))


def test_budgets_follow_the_lone_unit():
    assert parasitics.budget("topp") == pytest.approx(7 * 1.02519)
    assert parasitics.budget("n2") == pytest.approx(5 * 2.39315 + 7 * 1.02519)
    assert parasitics.budget("p10") == parasitics.budget("n2")
    assert parasitics.budget("p11") == pytest.approx(parasitics.budget("n2") + 2 * 1.02519 + 0.41008)
