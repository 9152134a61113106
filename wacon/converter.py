"""The whole core with its logic in d_cosim, calibrated from its own mismatch draw."""

import subprocess
import sys

from . import codes, model, ngspice, stimulus, weights
from .bench import Run, supplies
from .characterise import dac_range
from .core import TIME_STEP, core_instance, input_sources

RAMP = 200e-9
RELEASE = 420e-9
FRAMES = 8
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
RAW_BITS = [f"raw{bit}" for bit in range(11, -1, -1)]
READ_DELAY = 20e-9
INNER_NODES = [f"{side}{node}" for side in "pn" for node in range(2, 12)]


def timing(run):
    """(period, start of frame 1) for a clock whose first rising edge is at one period."""
    period = 1 / run.fclk
    first_edge_after_release = period * (int(RELEASE / period) + 1)
    return period, first_edge_after_release + period


def build_cosim(run, weight_steps, offset_steps):
    folder = run.folder / "cosim"
    command = ["make", "-s", "cosim", f"COSIM_DIR={folder}", f"WEIGHTS={' '.join(map(str, weight_steps))}", f"OFFSET={offset_steps}"]
    with open(run.folder / "cosim.log", "w") as log:
        done = subprocess.run(command, cwd=run.root, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise ngspice.SimulationError(f"cosim build failed, see {run.folder / 'cosim.log'}")
    return folder / "wl_sar_cosim.so"


def conversion_deck(run, library, frames=FRAMES):
    period, start = timing(run)
    stop = start + frames * 16 * period + 2 * period
    inputs = [(0.0, codes.INPUTS[0])] + [(start + index * 16 * period + 2e-9, volts) for index, volts in enumerate(codes.INPUTS[1:frames], 1)]
    logic_ports = " ".join(["sample", "ladder_rst", "cmp_clk", *stimulus.dac_lines(), *CODE_BITS, *RAW_BITS, "valid"])
    cards = ["converter", *run.includes("wl_adc"), core_instance(),
             f'.include "{run.root / "benches" / "wl_sar_logic.inc"}"',
             f'.model wl_sar_cosim d_cosim simulation="{library}" delay=100p',
             f"xlogic clk rst_n cmp vddd 0 {logic_ports} wl_sar_logic",
             *supplies(RAMP), *input_sources(inputs),
             f"vclk clk_source 0 pulse(0 {{vdd}} {period - 0.5e-9:.6g} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})",
             "rclk clk_source clk 50",
             f"vrst rst_n_source 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 1e-9:.6g} {{vdd}})",
             "rrst rst_n_source rst_n 50",
             "* the default abstol stops the run at a clock edge, on the current of the supplies",
             ".options abstol=1e-10 chgtol=1e-15",
             ".control",
             f"tran {TIME_STEP} {stop:.6g}",
             f"meas tran vdda_current avg i(vdda) from={start:.6g} to={start + frames * 16 * period:.6g}",
             f"meas tran vddd_current avg i(vddd) from={start:.6g} to={start + frames * 16 * period:.6g}",
             *(f"meas tran {name}_current avg i({name}) from={start:.6g} to={start + frames * 16 * period:.6g}" for name in ("vrefp", "vrefn", "vvcm")),
             f"meas tran strobe{frames + 1} when v(valid)={run.vdd / 2} rise={frames + 1}"]
    cards += inner_node_cards(INNER_NODES, RAMP)
    for frame in range(1, frames + 1):
        cards += [f"meas tran strobe{frame} when v(valid)={run.vdd / 2} rise={frame}",
                  f"let read = strobe{frame} + {READ_DELAY:g}"]
        cards += [f"meas tran f{frame}_{bit} find v({bit}) at=$&read" for bit in CODE_BITS + RAW_BITS]
    cards += [".endc"]
    return "\n".join(cards + [".end", ""]), start, period


def records(found, frames, vdd, where):
    """Codes and decisions of every frame, each read on its own valid strobe."""
    if f"strobe{frames + 1}" in found:
        raise ngspice.SimulationError(f"{where}: more than {frames} valid strobes")
    ngspice.need(found, [f"strobe{frame}" for frame in range(1, frames + 1)], where)
    result_codes, decisions = [], []
    for frame in range(1, frames + 1):
        levels = ngspice.need(found, [f"f{frame}_{bit}" for bit in CODE_BITS + RAW_BITS], where)
        bits = []
        for level in levels:
            if 0.1 * vdd < level < 0.9 * vdd:
                raise ngspice.SimulationError(f"{where}: frame {frame} has a logic level of {level:.3f} V")
            bits.append(int(level > vdd / 2))
        result_codes.append(int("".join(map(str, bits[:10])), 2))
        decisions.append(bits[10:])
    return result_codes, decisions


def inner_node_cards(nodes, start):
    """Extremes of each floating ladder node from start on, once the supplies are up."""
    return [f"meas tran inner_{node}_{extreme} {extreme} v(xadc.xdac.{node}) from={start:g}" for node in nodes for extreme in ("min", "max")]


def inner_node_range(found, nodes, where):
    """(lowest, its node, highest, its node) over the floating ladder nodes' measured extremes."""
    if not nodes:
        raise ValueError("no inner nodes")
    lows = ngspice.need(found, [f"inner_{node}_min" for node in nodes], where)
    highs = ngspice.need(found, [f"inner_{node}_max" for node in nodes], where)
    low, low_node = min(zip(lows, nodes))
    high, high_node = max(zip(highs, nodes))
    return low, low_node, high, high_node


def main():
    run = Run()
    values, measured = model.parameters(run)
    simulator = model.Model(run.root, run.folder / "model", values)
    weight, offset, clipped = model.calibrate(simulator)
    pins = weights.fixed(weight, offset)
    library = build_cosim(run, *pins)
    step_weight, step_offset = weights.bringup(measured["step_one"], measured["step_zero"], measured["gain"],
                                               measured["threshold"])

    text, start, period = conversion_deck(run, library)
    path = run.folder / "converter.sp"
    path.write_text(text)
    found = ngspice.values(ngspice.run(path))
    result_codes, decisions = records(found, FRAMES, run.vdd, path)

    currents = ngspice.need(found, ["vdda_current", "vrefp_current", "vrefn_current", "vvcm_current", "vddd_current"], path)
    analog = codes.power(zip((run.vdd, run.vrefp, run.vrefn, run.vcm), currents[:4]))
    step_one, step_zero = measured["step_one"], measured["step_zero"]
    ladder = dac_range(measured)
    offset_volts = ladder["offset"]
    _, blind_offset = weights.bringup(step_one, step_zero, measured["gain"], 0.0)
    _, model_decisions, model_codes = simulator.dc("agreement", pins, codes.INPUTS, ktc=False, comparator=False)
    step_codes = [weights.code(bits, *weights.fixed(step_weight, step_offset)) for bits in decisions]
    inner_low, low_node, inner_high, high_node = inner_node_range(found, INNER_NODES, path)

    for frame, (volts, code, bits) in enumerate(zip(codes.INPUTS, result_codes, decisions), 1):
        print(f"frame {frame}: input {volts:+.4f} V, ideal {codes.ideal(volts):.2f}, code {code}, raw {''.join(map(str, bits))}")
    print(f"fitted weights (LSB): {' '.join(f'{value:.3f}' for value in weight)}; offset {offset:.3f}; "
          f"{clipped} clipped records dropped")
    print(f"step weights (LSB): {' '.join(f'{value:.3f}' for value in step_weight)}; offset {step_offset:.3f}")
    print(f"model codes, noise off: {' '.join(map(str, model_codes))}")
    print(f"code_error_lsb = {codes.code_error(result_codes):.6g}")
    print(f"code_error_step_weights_lsb = {codes.code_error(step_codes):.6g}")
    print(f"code_error_raw_lsb = {codes.code_error(codes.raw_codes(decisions)):.6g}")
    print(f"model_error_lsb = {max(abs(model_code - code) for model_code, code in zip(model_codes, result_codes)):.6g}")
    pin_weights = [step / weights.FRACTION for step in pins[0]]
    print(f"model_sum_error_lsb = {codes.sum_difference(decisions, model_decisions, pin_weights, pins[1] / weights.FRACTION):.6g}")
    print(f"power_uw = {analog * 1e6:.6g}")
    print(f"logic_buffer_uw = {abs(run.vdd * currents[4]) * 1e6:.6g}")
    print(f"dac_range_v = {ladder['range']:.6g}")
    print(f"gain = {measured['gain']:.6g}")
    print(f"sampled_offset_mv = {measured['sampled_offset'] * 1e3:.6g}")
    print(f"offset_mv = {offset_volts * 1e3:.6g}")
    print(f"offset_conversion_mv = {codes.input_offset(decisions, codes.INPUTS, step_weight, blind_offset) * 1e3:.6g}")
    print(f"inner nodes: lowest on {low_node}, highest on {high_node}")
    print(f"inner_node_min_v = {inner_low:.6g}")
    print(f"inner_node_max_v = {inner_high:.6g}")


if __name__ == "__main__":
    sys.exit(main())
