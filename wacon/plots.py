"""The datasheet's curves from the model records of one typical run of model_linearity and model_sndr."""

import argparse
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import estimator, linearity, weights
from .model_sndr import CYCLES

SIZE = (6.4, 3.2)


def transfer_error(ramp, path):
    inputs, _, codes = estimator.read_record(ramp)
    inside = np.abs(inputs) <= weights.FULL_SCALE
    error = codes - (weights.MID + inputs / weights.LSB)
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.plot(inputs[inside], error[inside], ",", color="tab:blue")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code - ideal (LSB)")
    axes.set_title("Transfer error after calibration (model, typical)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def dnl_inl(ramp, path):
    _, _, codes = estimator.read_record(ramp)
    result = linearity.dnl_inl(codes)
    figure = Figure(figsize=(SIZE[0], 4.4))
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.plot(result.dnl, color="tab:blue", linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(result.inl, color="tab:red", linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Calibrated model, typical: DNL {result.worst_dnl:.2f}, INL {result.worst_inl:.2f} LSB")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def spectrum(sine, path):
    _, _, codes = estimator.read_record(sine)
    record = codes - codes.mean()
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:-1] *= 2
    full_scale = (len(codes) * 512) ** 2 / 2
    decibels = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(len(power)) / len(codes) * 1e3
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.plot(frequency[1:], decibels[1:], color="tab:blue", linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Calibrated model, typical: input bin {CYCLES} of {len(codes)}, -1 dBFS")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("linearity", type=Path, help="model folder of a model_linearity run")
    parser.add_argument("sndr", type=Path, help="model folder of a model_sndr run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    transfer_error(arguments.linearity / "ramp.record", arguments.out / "transfer_error.png")
    dnl_inl(arguments.linearity / "ramp.record", arguments.out / "dnl_inl.png")
    spectrum(arguments.sndr / "sine.record", arguments.out / "spectrum.png")


if __name__ == "__main__":
    main()
