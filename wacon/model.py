"""The real-number model: its parameters from block runs, its build and its records."""

import fcntl
import hashlib
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import estimator, ngspice, stimulus, weights
from .bench import supplies
from .characterise import characterise
from .core import SOURCE_OHMS, core_instance

MODEL_SOURCES = ["model/wl_adc_model_tb.sv", "model/wl_adc_model.sv", "rtl/wl_sar.sv"]
MODEL_TOP = "wl_adc_model_tb"
# Verilator 5.046 takes the seed of $dist_normal as an output alone, and its localize pass then turns
# a seed that nothing else reads into a local that starts from zero at every draw, so the noise no
# longer follows its seed. -fno-localize keeps the seeds where the model declares them; the records
# then match Icarus bit for bit (tests/test_model_simulators.py). One build job, as for every run here.
VERILATOR_FLAGS = ["--binary", "--timing", "-fno-localize", "--build-jobs", "1", "--top-module", MODEL_TOP]
CALIBRATION_COUNT = 4096
SEEDS = {"ktc_seed": 11, "comparator_seed": 23}
TRACK_STEP = 0.2
SETTLE = 100e-9
WINDOW = 40e-9
EDGE = 10e-12


def sampler_deck(run):
    """A differential step into the tracking core: the charge that it takes and how fast the top plates follow.

    The inner ladder nodes float, as they do at the sampling instant, so the charge is that of the whole ladder."""
    lines = stimulus.core_lines()
    lines.set(10e-9, {"sample": 1})
    lines.set(50e-9, {"ladder_rst": 0})
    half = TRACK_STEP / 2

    def source(side, sign):
        return [f"v{side} {side}_source 0 pwl(0 {{vcm}} {SETTLE:.6g} {{vcm}} {SETTLE + EDGE:.6g} {{vcm+({sign * half:g})}})",
                f"r{side} {side}_source {side} {SOURCE_OHMS}"]

    end = SETTLE + WINDOW
    cards = ["core tracking", *run.includes("wl_adc"), core_instance(), *supplies(),
             *source("vinp", 1), *source("vinn", -1), *lines.sources(),
             f".tran 0.05n {end:.6g}"]
    for side, node in (("p", "xadc.topp"), ("n", "xadc.topn")):
        cards += [f".meas tran charge_{side} integ par('(v(vin{side}_source) - v(vin{side})) / {SOURCE_OHMS}') "
                  f"from={SETTLE:.6g} to={end:.6g}",
                  f".meas tran area_{side} integ v({node}) from={SETTLE:.6g} to={end:.6g}",
                  f".meas tran before_{side} find v({node}) at={SETTLE:.6g}",
                  f".meas tran after_{side} find v({node}) at={end:.6g}"]
    return "\n".join(cards + [".end", ""])


def tracking(found, where):
    """(on-resistance, sampled capacitance) a side from the step's charge and the area under its settling."""
    results = []
    for side, sign in (("p", 1), ("n", -1)):
        charge, area, before, after = ngspice.need(found, [f"charge_{side}", f"area_{side}", f"before_{side}", f"after_{side}"], where)
        moved = after - before
        if sign * moved < 0.9 * TRACK_STEP / 2:
            raise ngspice.SimulationError(f"{where}: the {side} top plate moved {moved * 1e3:+.1f} mV for a "
                                          f"{sign * TRACK_STEP * 500:+g} mV step")
        if charge * moved <= 0:
            raise ngspice.SimulationError(f"{where}: the {side} input's charge flows against its step")
        capacitance = charge / moved
        tau = (after * WINDOW - area) / moved
        results.append((tau / capacitance - SOURCE_OHMS, capacitance))
    r_on = sum(result[0] for result in results) / 2
    capacitance = sum(result[1] for result in results) / 2
    if not (0 < r_on < 5000 and 100e-15 < capacitance < 5e-12):
        raise ngspice.SimulationError(f"{where}: on-resistance {r_on:g} ohm or capacitance {capacitance:g} F is not plausible")
    return r_on, capacitance


def comparator_noise(run):
    """Input-referred noise of the preamplifier from the comparator_noise deck, in volts (an estimate from .noise)."""
    body = [line for line in (run.root / "benches" / "comparator_noise.sp").read_text().splitlines()[1:]
            if not re.match(r"\s*\.(lib|include)\b", line, re.I)]
    path = run.folder / "noise.sp"
    path.write_text("\n".join(["preamplifier noise", *run.includes(), *body, ""]))
    noise_mv, = ngspice.need(ngspice.values(ngspice.run(path, run.cache)), ["input_noise_mv"], path)
    return noise_mv * 1e-3


def parameters(run):
    """Every model parameter, each from a block run at this corner and sample."""
    measured = characterise(run)
    path = run.folder / "tracking.sp"
    path.write_text(sampler_deck(run))
    r_on, c_sampled = tracking(ngspice.values(ngspice.run(path, run.cache)), path)
    values = {"r_source": SOURCE_OHMS, "r_on": r_on, "c_sampled": c_sampled, "temperature": run.temp + 273.15,
              "gain": measured["gain"], "input_offset": measured["threshold"], "comparator_noise": comparator_noise(run)}
    for node, (one, zero) in enumerate(zip(measured["step_one"], measured["step_zero"]), 1):
        values[f"step_one{node}"] = one
        values[f"step_zero{node}"] = zero
    return values, measured


class Model:
    """The model run in a folder with one set of parameters, from a program built once for its sources."""

    def __init__(self, root, folder, values):
        self.root = Path(root)
        self.folder = folder
        self.values = values
        self.folder.mkdir(parents=True, exist_ok=True)
        self.program = build(self.root)

    def _call(self, command, log_path):
        _logged(command, self.folder, log_path)
        if re.search(r"^(FATAL|ERROR|VVP ERROR)|\berror\b", log_path.read_text(errors="replace"), re.M | re.I):
            raise ngspice.SimulationError(f"{command[0]} failed, see {log_path}")

    def record(self, name, pins, stimulus_args, ktc=True, comparator=True):
        """Run one record and return (inputs, decisions, codes)."""
        weight_steps, offset_steps = pins
        settings = dict(self.values, ktc_on=int(ktc), comparator_on=int(comparator), **SEEDS)
        parameter_path = self.folder / f"{name}.parameters"
        parameter_path.write_text("".join(f"{key} {value!r}\n" for key, value in settings.items()))
        pins_path = self.folder / f"{name}.pins"
        pins_path.write_text(" ".join(map(str, weight_steps)) + f" {offset_steps}\n")
        record_path = self.folder / f"{name}.record"
        record_path.unlink(missing_ok=True)
        arguments = [f"+parameters={parameter_path.name}", f"+pins={pins_path.name}", f"+record={record_path.name}",
                     *(f"+{key}={value}" for key, value in stimulus_args.items())]
        self._call([str(self.program), *arguments], self.folder / f"{name}.log")
        return estimator.read_record(record_path)

    def dc(self, name, pins, levels, **noise):
        path = self.folder / f"{name}.levels"
        path.write_text("".join(f"{volts!r}\n" for volts in levels))
        return self.record(name, pins, {"stimulus": "list", "inputs": path.name}, **noise)

    def ramp(self, name, pins, start, stop, count, **noise):
        return self.record(name, pins, {"stimulus": "ramp", "start": repr(start), "stop": repr(stop), "count": count}, **noise)

    def sine(self, name, pins, amplitude, cycles, count, **noise):
        return self.record(name, pins, {"stimulus": "sine", "amplitude": repr(amplitude), "cycles": cycles, "count": count},
                           **noise)


def _logged(command, folder, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise ngspice.SimulationError(f"{command[0]} failed, see {log_path}")


def build_key(root):
    """What the model's program follows: its sources, Verilator's version and flags."""
    digest = hashlib.sha256()
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True, check=True).stdout
    for part in [version, " ".join(VERILATOR_FLAGS)]:
        digest.update(part.encode() + b"\0")
    for source in MODEL_SOURCES:
        digest.update(source.encode() + b"\0" + (Path(root) / source).read_bytes() + b"\0")
    return digest.hexdigest()[:20]


def build(root):
    """The model compiled by Verilator, once for each set of sources, in build/model of the project.

    Benches that start together take turns on a lock, and the program appears only whole, so a bench
    never runs one that another is still writing. A patched copy of the sources builds its own."""
    base = Path(root) / "build" / "model"
    base.mkdir(parents=True, exist_ok=True)
    key = build_key(root)
    folder = base / f"verilator-{key}"
    program = folder / f"V{MODEL_TOP}"
    with open(base / f"verilator-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not program.is_file():
            work = Path(tempfile.mkdtemp(prefix=f"verilator-{key}.", dir=base))
            _logged(["verilator", *VERILATOR_FLAGS, "-Mdir", str(work),
                     *(str(Path(root) / source) for source in MODEL_SOURCES)], work, work / "build.log")
            if not (work / f"V{MODEL_TOP}").is_file():
                raise ngspice.SimulationError(f"Verilator left no program, see {work / 'build.log'}")
            shutil.rmtree(folder, ignore_errors=True)
            work.rename(folder)
    return program


def calibrate(model):
    """Weights and offset fitted to the model's raw decisions on a full-scale ramp, every noise source on.

    The pins play no part in the raw decisions, so nominal ones serve for the ramp."""
    inputs, decisions, _ = model.ramp("calibration", weights.fixed(*weights.nominal()), -weights.FULL_SCALE,
                                      weights.FULL_SCALE, CALIBRATION_COUNT)
    return estimator.fit(inputs, decisions)


if __name__ == "__main__":
    print(f"model program: {build(Path.cwd())}")
