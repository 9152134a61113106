from pathlib import Path

import pytest

from wacon import parasitics, patch_coupling

CASES = Path(__file__).resolve().parent / "cases"
# round figures, so that the expected results can be worked by hand: patch 7.5 um gives 5 fF, 3 um 1 fF
LONE = {8.5: 5.0, 4.0: 1.0}


def pairs_of(text):
    return parasitics.parse(text, "case")


def test_units_and_trim_come_off_their_pairs():
    text, removed = patch_coupling.remove((CASES / "patch_coupling.spice").read_text(), lone=LONE)
    pairs = pairs_of(text.split(".subckt wl_dac")[1])
    assert removed == pytest.approx({("p2", "topp"): 10.0, ("p11", "vss"): 1.0})
    assert pairs[("p2", "topp")] == pytest.approx(3.0)
    assert pairs[("p11", "vss")] == pytest.approx(2.5)
    assert pairs[("p2", "vss")] == pytest.approx(4.0)


def test_other_cells_are_left_alone():
    text, _ = patch_coupling.remove((CASES / "patch_coupling.spice").read_text(), lone=LONE)
    assert "C0 a b 1f" in text


def test_the_fit_returns_both_lone_cells_and_scales_between():
    assert patch_coupling.excess(8.5, 8.5) == pytest.approx(5.83348)
    assert patch_coupling.excess(4, 4) == pytest.approx(1.19899)
    # with 5 and 1 fF the fit is 2/27 fF/um2 and 1/36 fF/um: a 7.5 by 3 um patch gives 2.25 fF
    assert patch_coupling.excess(8.5, 4, LONE) == pytest.approx(2.25)
    # an area-only scaling would give 0.93 fF for the trim
    assert patch_coupling.excess(4, 4) > 1.1


def test_patch_inset_is_the_layout_script_s():
    from layout import wl_dac

    assert patch_coupling.PATCH_INSET == wl_dac.PATCH / 1000


def test_kit_model_at_the_corners():
    assert patch_coupling.model(8.5, 8.5, "typical") == pytest.approx(2.0 * 8.65 ** 2)
    assert patch_coupling.model(8.5, 8.5, "fast_hot") < patch_coupling.model(8.5, 8.5, "typical") \
        < patch_coupling.model(8.5, 8.5, "slow_cold")


def test_lone_extraction_is_read():
    w, l, coupling, bottom, top = patch_coupling.lone(CASES / "lone_unit.spice")
    assert (w, l) == (8.5, 8.5)
    assert coupling == pytest.approx(5.83348)
    assert bottom == pytest.approx(2.39315)
    assert top == pytest.approx(1.02519)
    assert patch_coupling.lone(CASES / "lone_trim.spice")[2] == pytest.approx(1.19899)


def test_less_coupling_than_the_patches_fails():
    text = (CASES / "patch_coupling.spice").read_text().replace("Cw2 p11 vss 3.5e-15", "Cw2 p11 vss 0.5e-15")
    with pytest.raises(patch_coupling.PatchError, match="less than"):
        patch_coupling.remove(text, lone=LONE)


def test_a_pair_without_coupling_fails():
    text = (CASES / "patch_coupling.spice").read_text().replace("Cw2 p11 vss 3.5e-15\n", "")
    with pytest.raises(patch_coupling.PatchError, match="carry no coupling"):
        patch_coupling.remove(text, lone=LONE)


def test_garbled_input_fails():
    text = (CASES / "patch_coupling.spice").read_text()
    with pytest.raises(patch_coupling.PatchError, match="cannot read"):
        patch_coupling.remove(text.replace("11f", "11x"), lone=LONE)
    with pytest.raises(patch_coupling.PatchError, match="w and l"):
        patch_coupling.remove(text.replace("X2 p11 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
                                           "X2 p11 vss sky130_fd_pr__cap_mim_m3_1 l=4"), lone=LONE)
    with pytest.raises(patch_coupling.PatchError, match="no subcircuit"):
        patch_coupling.remove(text.replace("wl_dac", "wl_dak"), lone=LONE)
    with pytest.raises(patch_coupling.PatchError, match="no extracted netlist"):
        patch_coupling.lone(CASES / "none.spice")
    with pytest.raises(patch_coupling.PatchError, match="no MIM"):
        patch_coupling.lone(CASES / "sar_frame.sp")
