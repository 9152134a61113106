from pathlib import Path

import pytest

from wacon import model, model_linearity, weights

GAIN = 0.92
RADIX = 1.863
COUNT = 8192
ROOT = Path(__file__).resolve().parents[1]


def ladder_values():
    """A model of an ideal ladder whose span is 1.12 V of input, with every noise source at a typical size."""
    first = GAIN * 1.12 * (1 - 1 / RADIX) / (1 - RADIX ** -11)
    values = {"r_source": 1000.0, "r_on": 170.0, "c_sampled": 700e-15, "temperature": 300.0, "gain": GAIN,
              "input_offset": 0.0, "comparator_noise": 0.25e-3}
    for node in range(1, 12):
        values[f"step_one{node}"] = values[f"step_zero{node}"] = first / RADIX ** (node - 1)
    return values


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    return model.Model(ROOT, tmp_path_factory.mktemp("model"), ladder_values())


def pins(error_on_first=0.0):
    values = ladder_values()
    step_one = [values[f"step_one{node}"] for node in range(1, 12)]
    exact, offset = weights.bringup(step_one, step_one, GAIN, 0.0)
    exact[0] += error_on_first
    return weights.fixed(exact, offset)


def test_exact_weights_leave_no_code_missing(simulator):
    noisy, quiet, _ = model_linearity.records(simulator, pins(), COUNT)
    assert quiet.missing == [] and noisy.missing == []


def test_first_weight_too_large_leaves_a_gap_with_noise_off(simulator):
    # 1.5 LSB too much on the first weight moves every code above mid-scale up by 1.5
    _, quiet, _ = model_linearity.records(simulator, pins(1.5), COUNT)
    assert 513 in quiet.missing
    assert quiet.worst_dnl == pytest.approx(1.0, abs=0.01)
