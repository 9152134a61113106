"""DAC steps on the ladder alone: each node moved both ways, read on both top plates."""

import sys

from . import ngspice, stimulus
from .bench import Run, supplies
from .weights import LSB

DWELL = 40e-9
RESET_END = 200e-9
START = 300e-9
# sampler, join switch and preamplifier input on each top plate, estimate
TOP_LOAD = "15f"


def deck(run):
    lines = stimulus.core_lines()
    lines.set(RESET_END, {"ladder_rst": 0})
    reads, end = stimulus.step_sequence(lines, START, DWELL)
    ports = " ".join(f"d{name}" for name in stimulus.dac_lines())
    cards = ["dac steps", *run.includes(),
             f"xdac topp topn {ports} rst vrefp vrefn vcm 0 wl_dac",
             *supplies(),
             "xrst ladder_rst 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2",
             *(f"xb{name} {name} 0 0 vddd vddd d{name} sky130_fd_sc_hd__buf_1" for name in stimulus.dac_lines()),
             f"ctopp topp 0 {TOP_LOAD}", f"ctopn topn 0 {TOP_LOAD}",
             "* bench switches hold the top plates at vcm while the ladder resets",
             "xparkp topp rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xparkn topn rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             *[card for card in lines.sources() if not card.split()[0][1:].startswith(("sample", "cmp_clk"))],
             f".tran 0.1n {end + DWELL:.6g}"]
    for node, decision, before, after in reads:
        for side in ("p", "n"):
            cards.append(f".meas tran {side}b{node}_{decision} find v(top{side}) at={before:.6g}")
            cards.append(f".meas tran {side}a{node}_{decision} find v(top{side}) at={after:.6g}")
    return "\n".join(cards + [".end", ""]), reads


def steps(found, reads, where):
    """(fall for decision 1, rise for decision 0, worst common-mode move) from the read values."""
    one, zero, common = {}, {}, []
    for node, decision, _, _ in reads:
        names = [f"{side}{when}{node}_{decision}" for side in "pn" for when in "ba"]
        pb, pa, nb, na = ngspice.need(found, names, where)
        move_p, move_n = pa - pb, na - nb
        differential = move_p - move_n
        (one if decision else zero)[node] = -differential if decision else differential
        common.append((move_p + move_n) / 2)
    nodes = sorted(one)
    return [one[node] for node in nodes], [zero[node] for node in nodes], max(map(abs, common))


def figures(step_one, step_zero, common):
    mean = [(a + b) / 2 for a, b in zip(step_one, step_zero)]
    wrong = sum(step <= 0 for step in step_one + step_zero)
    if wrong:
        return {"dac_wrong_sign": wrong}
    radix = [big / small for big, small in zip(mean, mean[1:])]
    return {
        "dac_wrong_sign": 0,
        "dac_common_mode_mv": common * 1e3,
        "dac_step_match_pct": max(abs(a - b) / m for a, b, m in zip(step_one, step_zero, mean)) * 100,
        "dac_radix_min": min(radix),
        "dac_radix_max": max(radix),
        "dac_last_step_lsb": mean[-1] / LSB,
        "dac_span_v": min(sum(step_one), sum(step_zero)),
    }


def main():
    run = Run()
    text, reads = deck(run)
    path = run.folder / "dac_steps.sp"
    path.write_text(text)
    found = ngspice.values(ngspice.run(path))
    step_one, step_zero, common = steps(found, reads, path)
    for node, (one, zero) in enumerate(zip(step_one, step_zero), 1):
        print(f"node {node}: {one * 1e3:.4f} mV down, {zero * 1e3:.4f} mV up")
    for name, value in figures(step_one, step_zero, common).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
