"""Model DNL and INL of a slow ramp past both ends of full scale, calibrated."""

import sys

from . import codes as scores, linearity, model, weights
from .bench import Run

# beyond the ladder's range at both ends, so the raw codes reach 0 and 1023 too
SPAN = 1.3
COUNT = 81920


def records(simulator, pins, count=COUNT):
    """Linearity of the calibrated ramp with every noise source on, and with all of them off.

    Noise can land a conversion in a code that the weights leave missing, so missing codes are
    counted on the noise-off ramp too."""
    _, decisions, codes = simulator.ramp("ramp", pins, -SPAN, SPAN, count)
    _, _, quiet_codes = simulator.ramp("quiet", pins, -SPAN, SPAN, count, ktc=False, comparator=False)
    return linearity.dnl_inl(codes), linearity.dnl_inl(quiet_codes), decisions


def main():
    run = Run()
    values, measured = model.parameters(run)
    simulator = model.Model(run.root, run.folder / "model", values)
    fitted, fitted_offset, clipped = model.calibrate(simulator)
    pins = weights.fixed(fitted, fitted_offset)

    calibrated, quiet, decisions = records(simulator, pins)
    raw = linearity.dnl_inl(scores.raw_codes(decisions))

    print(f"calibration: {clipped} clipped records dropped")
    print(f"fitted weights (LSB): {' '.join(f'{value:.3f}' for value in fitted)}; offset {fitted_offset:.3f}")
    print(f"missing codes: {' '.join(map(str, calibrated.missing)) or 'none'}")
    print(f"missing codes, noise off: {' '.join(map(str, quiet.missing)) or 'none'}")
    print(f"dnl_lsb = {calibrated.worst_dnl:.6g}")
    print(f"inl_lsb = {calibrated.worst_inl:.6g}")
    print(f"missing_codes = {len(calibrated.missing)}")
    print(f"missing_codes_noise_off = {len(quiet.missing)}")
    print(f"dnl_raw_lsb = {raw.worst_dnl:.6g}")
    print(f"inl_raw_lsb = {raw.worst_inl:.6g}")
    print(f"dnl_noise_off_lsb = {quiet.worst_dnl:.6g}")
    print(f"inl_noise_off_lsb = {quiet.worst_inl:.6g}")
    print(f"offset_mv = {values['input_offset'] * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())
