"""The model's program from Verilator against the same sources in Icarus, on records with every noise source on."""

import subprocess
from pathlib import Path

import pytest

from wacon import model, weights
from test_model_linearity import ladder_values, pins

ROOT = Path(__file__).resolve().parents[1]
STIMULI = {
    "ramp": ["+stimulus=ramp", "+start=-1.2", "+stop=1.2", "+count=600"],
    "sine": ["+stimulus=sine", f"+amplitude={weights.FULL_SCALE * 0.89!r}", "+cycles=37", "+count=256"],
}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("simulators")
    simulator = model.Model(ROOT, path, ladder_values())
    weight_steps, offset_steps = pins()
    (path / "run.parameters").write_text("".join(f"{key} {value!r}\n" for key, value in
                                                 dict(simulator.values, ktc_on=1, comparator_on=1, **model.SEEDS).items()))
    (path / "run.pins").write_text(" ".join(map(str, weight_steps)) + f" {offset_steps}\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(path / "model.vvp"), *(str(ROOT / source) for source in model.MODEL_SOURCES)],
                   check=True, capture_output=True)
    return path, simulator.program


def run(command, folder, record):
    subprocess.run(command + ["+parameters=run.parameters", "+pins=run.pins", f"+record={record}"], cwd=folder,
                   check=True, capture_output=True)
    return (folder / record).read_text()


@pytest.mark.parametrize("stimulus", STIMULI)
def test_verilator_and_icarus_write_the_same_record(folder, stimulus):
    path, program = folder
    built = run([str(program), *STIMULI[stimulus]], path, f"verilator_{stimulus}.record")
    reference = run(["vvp", "-n", "model.vvp", *STIMULI[stimulus]], path, f"icarus_{stimulus}.record")
    assert built.count("\n") == int(reference.split()[1]) + 1
    assert built == reference


def test_a_changed_source_builds_a_program_of_its_own(tmp_path):
    for source in model.MODEL_SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text((ROOT / source).read_text())
    first = model.build_key(tmp_path)
    with open(tmp_path / model.MODEL_SOURCES[1], "a") as handle:
        handle.write("// one more line\n")
    assert model.build_key(tmp_path) != first


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.build_key(tmp_path)
