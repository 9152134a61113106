import math

import numpy as np
import pytest

from wacon import model, ngspice
from wacon.model_sndr import BUDGET_COUNT, BUDGET_CYCLES, COUNT, CYCLES, budget_error, noise_power

R_ON = 170.0
CAPACITANCE = 713e-15


def step_reads(r_on=R_ON, capacitance=CAPACITANCE, swap=False):
    """Exact reads of a first-order step through the source and the switch, both sides."""
    tau = (model.SOURCE_OHMS + r_on) * capacitance
    found = {}
    for side, sign in (("p", 1), ("n", -1)):
        step = sign * model.TRACK_STEP / 2
        settled = 1 - math.exp(-model.WINDOW / tau)
        found |= {f"before_{side}": 0.9, f"after_{side}": 0.9 + step * settled,
                  f"area_{side}": 0.9 * model.WINDOW + step * (model.WINDOW - tau * settled),
                  f"charge_{side}": capacitance * step * settled}
    if swap:
        for name in ("before", "after", "area", "charge"):
            found[f"{name}_p"], found[f"{name}_n"] = found[f"{name}_n"], found[f"{name}_p"]
    return found


def test_tracking_recovers_the_switch_and_the_capacitance():
    r_on, capacitance = model.tracking(step_reads(), "here")
    assert r_on == pytest.approx(R_ON, rel=1e-3)
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-6)


@pytest.mark.parametrize("r_on, capacitance", [(2 * R_ON, CAPACITANCE), (R_ON, 2 * CAPACITANCE)])
def test_tracking_sees_a_factor_of_two(r_on, capacitance):
    found_r, found_c = model.tracking(step_reads(r_on, capacitance), "here")
    assert found_r == pytest.approx(r_on, rel=1e-3)
    assert found_c == pytest.approx(capacitance, rel=1e-6)


def test_tracking_fails_on_swapped_sides():
    with pytest.raises(ngspice.SimulationError, match="moved"):
        model.tracking(step_reads(swap=True), "here")


def test_tracking_fails_on_charge_against_the_step():
    found = step_reads()
    found["charge_n"] = -found["charge_n"]
    with pytest.raises(ngspice.SimulationError, match="against"):
        model.tracking(found, "here")


def test_tracking_fails_on_a_missing_read():
    found = step_reads()
    del found["area_n"]
    with pytest.raises(ngspice.SimulationError, match="area_n"):
        model.tracking(found, "here")


def test_noise_power_of_a_known_spur():
    time = np.arange(COUNT)
    signal = 400 * np.sin(2 * np.pi * CYCLES * time / COUNT)
    for amplitude in (3.0, 1.5):
        spur = amplitude * np.sin(2 * np.pi * 1001 * time / COUNT + 0.3)
        assert noise_power(512 + signal + spur) == pytest.approx(amplitude ** 2 / 2, rel=1e-6)


def test_noise_power_of_a_known_spur_on_the_budget_record():
    time = np.arange(BUDGET_COUNT)
    signal = 400 * np.sin(2 * np.pi * BUDGET_CYCLES * time / BUDGET_COUNT)
    for amplitude in (3.0, 1.5):
        spur = amplitude * np.sin(2 * np.pi * 8001 * time / BUDGET_COUNT + 0.3)
        assert noise_power(512 + signal + spur, BUDGET_CYCLES) == pytest.approx(amplitude ** 2 / 2, rel=1e-6)


def test_budget_record_has_the_sine_record_frequency():
    assert BUDGET_CYCLES / BUDGET_COUNT == pytest.approx(CYCLES / COUNT, abs=1 / COUNT)


def test_noise_power_takes_the_signal_bin_that_it_is_given():
    time = np.arange(COUNT)
    codes = 512 + 400 * np.sin(2 * np.pi * CYCLES * time / COUNT)
    assert noise_power(codes) == pytest.approx(0.0, abs=1e-9)
    assert noise_power(codes, 3689) == pytest.approx(400 ** 2 / 2, rel=1e-6)


@pytest.mark.parametrize("count, cycles", [(COUNT - 1, CYCLES), (COUNT, 3686)])
def test_noise_power_fails_on_an_incoherent_record(count, cycles):
    with pytest.raises(ValueError, match="coherent"):
        noise_power(np.zeros(count), cycles)


@pytest.mark.parametrize("budget, whole", [(1.01, 1.0), (0.99, 1.0)])
def test_budget_error_either_way(budget, whole):
    assert budget_error(budget, whole) == pytest.approx(1.0)
    assert budget_error(2 * whole, whole) == pytest.approx(100.0)


@pytest.mark.parametrize("whole", [0.0, -1.0, float("nan")])
def test_budget_error_needs_a_whole_record(whole):
    with pytest.raises(ValueError, match="whole"):
        budget_error(1.0, whole)
