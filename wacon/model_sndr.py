"""Model SNDR of a coherent sine near 0.45 fs at -1 dBFS, calibrated, and its error budget."""

import math
import sys

import numpy as np

from . import codes as scores, model, weights
from .spectrum import sndr_db
from .bench import Run

COUNT = 8192
CYCLES = 3687
# The budget is judged on a record eight times as long at the same frequency and level. On 8192
# conversions its error scattered by about half a percent with the noise seeds, because the noise-off
# record's quantization error is itself one draw of 8192 points (design notes, Error budget
# that did not add up).
BUDGET_COUNT = 65536
BUDGET_CYCLES = 29491
AMPLITUDE = weights.FULL_SCALE * 10 ** (-1 / 20)


def noise_power(codes, cycles=CYCLES):
    """Power of everything but the signal and DC, in LSB squared, from a coherent record of an even length."""
    count = len(codes)
    if count % 2 or math.gcd(count, cycles) != 1:
        raise ValueError(f"a record of {count} conversions with {cycles} cycles is not coherent")
    spectrum = np.abs(np.fft.rfft(np.asarray(codes, dtype=float))) ** 2 / (count / 2) ** 2 / 2
    spectrum[count // 2] /= 2
    return float(spectrum[1:].sum() - spectrum[cycles])


def budget_error(budget, whole):
    """How far the budget's power misses the whole record's, in percent of the whole, either way."""
    if not whole > 0:
        raise ValueError(f"the whole record's noise power {whole:g} is not positive")
    return 100 * abs(budget - whole) / whole


def millivolts(power):
    return 1e3 * weights.LSB * math.sqrt(max(power, 0.0))


def main():
    run = Run()
    values, measured = model.parameters(run)
    simulator = model.Model(run.root, run.folder / "model", values)
    fitted, fitted_offset, clipped = model.calibrate(simulator)
    pins = weights.fixed(fitted, fitted_offset)

    inputs, decisions, codes = simulator.sine("sine", pins, AMPLITUDE, CYCLES, COUNT)
    sndr = sndr_db(codes, CYCLES)
    sndr_raw = sndr_db(scores.raw_codes(decisions), CYCLES)

    # each noise source alone on the SNDR's record, printed beside its equation
    quiet_codes = simulator.sine("quiet", pins, AMPLITUDE, CYCLES, COUNT, ktc=False, comparator=False)[2]
    quiet = noise_power(quiet_codes)
    ktc = noise_power(simulator.sine("ktc", pins, AMPLITUDE, CYCLES, COUNT, comparator=False)[2]) - quiet
    comparator = noise_power(simulator.sine("comparator", pins, AMPLITUDE, CYCLES, COUNT, ktc=False)[2]) - quiet
    # The budget, on the long records: the noise-off record plus each noise source at the rms that
    # the model injects, against the whole record. The power that one source adds to the noise-off
    # record also changes how the last step quantizes, and summing those differences overstated the
    # whole record by 1.4% at typical. The noise-off record with the fitted weights holds
    # quantization and the weight residue together. The residue is its difference from the same
    # decisions scored with the step weights, so it can be negative where the fit trims the
    # smallest weights.
    _, long_quiet_decisions, long_quiet_codes = simulator.sine("budget_quiet", pins, AMPLITUDE, BUDGET_CYCLES,
                                                               BUDGET_COUNT, ktc=False, comparator=False)
    exact, exact_offset = weights.bringup(measured["step_one"], measured["step_zero"], measured["gain"], measured["threshold"])
    exact_pins = weights.fixed(exact, exact_offset)
    exact_codes = [weights.code(list(bits), *exact_pins) for bits in long_quiet_decisions]
    long_quiet = noise_power(long_quiet_codes, BUDGET_CYCLES)
    quantization = noise_power(exact_codes, BUDGET_CYCLES)
    whole = noise_power(simulator.sine("budget_whole", pins, AMPLITUDE, BUDGET_CYCLES, BUDGET_COUNT)[2], BUDGET_CYCLES)
    ktc_injected = math.sqrt(2 * 1.380649e-23 * values["temperature"] / values["c_sampled"])
    comparator_injected = values["comparator_noise"] / values["gain"]
    budget = long_quiet + ((ktc_injected ** 2 + comparator_injected ** 2) / weights.LSB ** 2)
    signal = (AMPLITUDE / weights.LSB) ** 2 / 2

    print(f"calibration: {clipped} clipped records dropped")
    print(f"fitted weights (LSB): {' '.join(f'{value:.3f}' for value in fitted)}; offset {fitted_offset:.3f}")
    print(f"step weights (LSB): {' '.join(f'{value:.3f}' for value in exact)}; offset {exact_offset:.3f}")
    print(f"sndr_db = {sndr:.6g}")
    print(f"sndr_raw_db = {sndr_raw:.6g}")
    print(f"sndr_noise_off_db = {sndr_db(quiet_codes, CYCLES):.6g}")
    for name, power in (("noise_off", quiet), ("ktc_record", ktc), ("comparator_record", comparator)):
        print(f"{name}_mv = {millivolts(power):.6g}")
        if power > 0:
            print(f"{name}_alone_db = {10 * math.log10(signal / power):.6g}")
        else:
            print(f"{name}: no noise measurable above the noise-off record")
    print(f"budget_noise_off_mv = {millivolts(long_quiet):.6g}")
    print(f"quantization_mv = {millivolts(quantization):.6g}")
    print(f"weight_residue_mv2 = {(long_quiet - quantization) * (1e3 * weights.LSB) ** 2:.6g}")
    print(f"budget_mv = {millivolts(budget):.6g}")
    print(f"whole_record_mv = {millivolts(whole):.6g}")
    print(f"budget_error_pct = {budget_error(budget, whole):.6g}")
    print(f"ktc_equation_mv = {1e3 * ktc_injected:.6g}")
    print(f"comparator_equation_mv = {1e3 * comparator_injected:.6g}")
    print(f"r_on_ohm = {values['r_on']:.6g}")
    print(f"c_sampled_ff = {values['c_sampled'] * 1e15:.6g}")
    print(f"comparator_noise_mv = {values['comparator_noise'] * 1e3:.6g}")
    print(f"offset_mv = {values['input_offset'] * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())
