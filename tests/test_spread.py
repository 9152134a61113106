import pytest

from wacon import ngspice, spread


def write_run(folder, name, seed, code_error=0.5, dac_range=1.13, offset=-4.25, conversion=-4.33, drop=None):
    run = folder / name
    run.mkdir()
    (run / "header.spice").write_text(f"* run at tt\n.param MC_MM_SWITCH=1\n.option seed={seed} \n.temp 25\n")
    lines = ["frame 1: input -0.9720 V, ideal 51.20, code 51, raw 000000000011",
             f"code_error_lsb = {code_error}", "code_error_raw_lsb = 40.1", f"dac_range_v = {dac_range}",
             f"offset_mv = {offset}", f"offset_conversion_mv = {conversion}", "inner_node_min_v = 0.41"]
    (run / "command.log").write_text("\n".join(line for line in lines if drop is None or not line.startswith(f"{drop} ")) + "\n")
    return run


def test_one_line_a_sample_in_sample_order(tmp_path):
    write_run(tmp_path, "typical_sample_10", 10, code_error=0.8, offset=8.72)
    write_run(tmp_path, "typical_sample_2", 2, dac_range=1.128, conversion=-26.15)
    write_run(tmp_path, "typical", 1, code_error=9.9)
    (tmp_path / "typical_sample_3.txt").write_text("")
    lines = spread.sample_table(tmp_path).splitlines()
    assert lines[0].split() == ["sample", "seed", *spread.CONVERTER_FIGURES]
    assert [float(word) for word in lines[1].split()] == [2, 2, 0.5, 1.128, -4.25, -26.15]
    assert [float(word) for word in lines[2].split()] == [10, 10, 0.8, 1.13, 8.72, -4.33]
    assert len(lines) == 3


@pytest.mark.parametrize("drop", spread.CONVERTER_FIGURES)
def test_a_missing_figure_fails(tmp_path, drop):
    write_run(tmp_path, "typical_sample_1", 1)
    write_run(tmp_path, "typical_sample_2", 2, drop=drop)
    with pytest.raises(ngspice.SimulationError, match=drop):
        spread.sample_table(tmp_path)


def test_a_garbled_number_fails(tmp_path):
    write_run(tmp_path, "typical_sample_1", 1, dac_range="1.1x3")
    with pytest.raises(ngspice.SimulationError, match="dac_range_v"):
        spread.sample_table(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no mismatch sample"):
        spread.sample_table(tmp_path)
    with pytest.raises(ngspice.SimulationError, match="no such folder"):
        spread.sample_table(tmp_path / "absent")
    run = write_run(tmp_path, "typical_sample_1", 1)
    (run / "header.spice").write_text(".temp 25\n")
    with pytest.raises(ngspice.SimulationError, match="seed"):
        spread.sample_table(tmp_path)
    (run / "command.log").unlink()
    with pytest.raises(ngspice.SimulationError, match="command.log"):
        spread.sample_table(tmp_path)
