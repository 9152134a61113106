# wacon-ladder

wacon-ladder is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 (sky130A) at 1.8 V, made to
sample phase current in a motor-control chip. Two bootstrapped NMOS switches sample the input on the
top plates of a sub-binary capacitive DAC, a bridge-connected ladder of MIM units whose radix is
near 1.87 (radix = 1 + beta/alpha, alpha = 2.5 shunt units). Twelve comparisons resolve each
sample, and the control logic forms the code as a weighted sum of the twelve decisions. The weights
and an offset are pins set by foreground calibration, so the accuracy comes from calibration rather
than from binary matching.

```
 VINP --[wl_sampler]--+-- TOPP --[join]--+                 +--[wl_comparator]-- cmp --> wl_sar
                      |                  |                 |                            |
               [wl_dac, P ladder]        |  pa pb na nb [11:1] <--- wl_sar ------------+
               [wl_dac, N ladder]        |                 |   sample, ladder_rst, cmp_clk
 VINN --[wl_sampler]--+-- TOPN --[join]--+-----------------+   code[9:0], raw[11:0], valid
```

| Block | File | Function |
|---|---|---|
| wl_sampler | blocks/wl_sampler.spice | bootstrapped NMOS switch, one per side |
| wl_driver | blocks/wl_driver.spice | bottom-plate inverter between VREFP and VREFN |
| wl_dac | blocks/wl_dac.spice | both ladders, 44 drivers, inner-node reset switches |
| wl_comparator | blocks/wl_comparator.spice | resistor-loaded preamplifier, double-tail latch, SR latch |
| wl_adc | blocks/wl_adc.spice | the core: samplers, DAC, join switches, comparator, interface buffers, decoupling |
| wl_sar | rtl/wl_sar.sv | 16-cycle frame, decision register, weighted sum with rounding and saturation |

## Drawn array

wl_dac is drawn by `layout/wl_dac.py` (klayout.db; `make layout` writes build/layout/wl_dac.gds)
and is signed off on its own by signoff/wl_dac.toml: Magic and KLayout DRC, netgen LVS against
blocks/wl_dac.spice, and capacitance-only extraction, which the converter, dac_steps and
join_charge benches of signoff/wacon_ladder.toml then simulate.

![wl_dac](doc/wl_dac_layout.png)

The picture (made by `make layout-png`) shows the p ladder's units in red, the n ladder's in blue
and the dummy ring in grey. Each of nodes 2 to 11 has a block of three columns by five rows: the
bridge that feeds the node (five units a ladder), the node's two shunt units a ladder, and a free
middle slot where the p node's bridge plates reach its shunts. The seven p units and the seven n
units of a node share a centroid, and so do the four top-plate shunts in the column at the left
end and the four termination units at the right end, whose two 4 um trims sit side by side under
them. A 6 um gap after each block carries the n node's metal3 riser and the node's two reset
switches. The 44 drivers stand in a row under the array, each below the gap that brings its
shunt's bottom plate down. The array holds 148 units, 79 dummies and the two trims, and measures
about 425 by 97 um.

| Port | Layer | Function |
|---|---|---|
| topp, topn | metal4 | top plates (node 1) |
| pa1 to pa11, pb1 to pb11, na1 to na11, nb1 to nb11 | metal2 | driver inputs, along the bottom edge |
| vrefp, vrefn, vss | metal1 | driver rails; vss also ties the substrate, the dummies and the termination |
| rst, vcm | metal3 | inner-node reset gate and level |

## Logic bench

The logic bench (`python3 -m wacon.logic_bench`, row logic_bench) runs wl_sar inside the
real-number model in Icarus Verilog, with both noise sources off. The model's ladder has a step of
0.531 V / 1.887^(k-1) on node k for a 1 and for a 0, a gain of 0.975 and no input offset. The
testbench, tests/logic/wl_sar_check_tb.sv, predicts every decision with an ideal SAR on the same
steps. At the middle of each half cycle it compares sample, ladder_rst, cmp_clk, valid and the 44
ladder lines with the frame table and with the decisions seen on cmp, and on each valid it compares
raw with those decisions and code with its own weighted sum, rounded half up and saturated. It also
counts the strobes of each frame (12 rises of cmp_clk, one fall each of sample and ladder_rst). The
bench prints the number of failed checks as `failures`. An input within 1 pV of a decision
threshold cannot be predicted and counts as a failure, and so does any of the five cases of the sum
below that no frame reached.

| Set | Weights | Offset (Q10.4 steps) | Inputs |
|---|---|---|---|
| offset high | bring-up | 16000 | short list |
| offset low | bring-up | -16384 | short list |
| top edge | bring-up | the sum at 0.31 V rounds to 1024 | short list |
| bottom edge | bring-up | the sum at 0.31 V rounds to -1 | short list |
| halves | bring-up, rounded to whole LSB | a whole LSB plus 8, so every sum lies on a half | short list |
| wide pins | 16384 - j for decision j | -16384 | short list |
| bring-up | `weights.bringup` on the model's steps | the same | 34 levels |

The short list holds 0.31 V, -1.2 V, 1.2 V, -1.1 V, 1.1 V, 0.7 mV and eight levels spread over
+-1 V. The bring-up set has -1.2 V, 1.2 V, -1.1 V, 1.1 V, -1.08 V, 1.08 V, four levels within
1.6 mV of mid-scale and 24 levels spread over +-1.05 V. Each set starts with a reset in the middle
of a frame, and the input moves 1 ns after the edge that starts each frame.

The bench leaves the activity record of wl_sar's ports for the power analysis in
`logic_bench.vcd` in its run folder, under the scope `wl_sar_check_tb.converter.logic_core`. It
holds the bring-up set alone, whose 34 frames at 1 MS/s run from 89968.75 ns to 123968.75 ns,
after the reset and the cycle before the first frame.

## Results

Figures from the spec tables of `.ci/run` on a clean clone of commit 65b1922 (`make test`, which
runs `signoff run signoff/wl_dac.toml -j 8`, verdict SIGNOFF PASS, and `signoff run
signoff/wacon_ladder.toml -j 8`, verdict SIGNOFF OPEN; 20 minutes on 8 cores). wl_dac is simulated
from its extracted layout (capacitance only) in every bench that lists it; the samplers, the
comparator and the rest of the core are schematics with estimated wire loads. Corners: typical
(tt, 1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff,
1.98 V, 125 C, low); the mismatch samples are typical with fixed seeds.

| Row | Limit | Worst figure, where | Source |
|---|---|---|---|
| code_error_typical: eight DC inputs, calibrated | at most 1.5 LSB | 0.514 LSB, typical | extracted array, schematic core |
| code_error: the same, every corner | at most 3 LSB | 0.857 LSB, slow_cold and fast_hot | extracted array, schematic core |
| code_error_mismatch: three mismatch samples | at most 1.5 LSB | 0.514 LSB, every sample | extracted array, schematic core |
| power: analog blocks and reference charge | at most 300 uW | 54.4 uW, typical | extracted array, schematic core |
| comparator_delay at 2.3 mV overdrive | at most 8 ns | 0.854 ns, slow_cold at 125 C | schematic |
| comparator_noise, input-referred, an estimate from .noise | at most 0.5 mV | 0.245 mV, fast_hot | schematic |
| sampler_sfdr_stretch near Nyquist | at least 70 dB | 108.8 dB, typical | schematic |
| dac_common_mode (own row, also in signoff/wl_dac.toml) | at most 1 mV | 0.858 mV, fast_hot | extracted |
| dac_step_match (own row) | at most 1 % | 0.174 %, fast_hot | extracted |
| dac_radix_low / dac_radix_high (own rows) | 1.85 to 1.92 | 1.8732 slow_cold / 1.9128 fast_hot | extracted |
| join_charge: sampled charge against its line, a side (own rows, three corners and two supply crossings) | at most 0.15 fC | 0.126 fC, slow_cold | extracted array, schematic core |
| dac_range, every corner (own row) | at least 1.112 V | 1.1129 V, fast_hot | extracted array, schematic core |
| dac_range_mismatch, three samples (own row) | at least 1.112 V | 1.1123 V, sample 2 (11.6 mV of offset) | extracted array, schematic core |
| model_agreement, model_dnl, model_inl, model_sndr | | not measured: the model is not built | |
| logic_bench: failed checks of the logic around the model (`signoff sim`, not the CI run above) | at most 0 | 0 of 21926 checks, typical | Icarus Verilog, real-number model |
| logic_reset, logic_route and the four slack rows | | not measured: not built | |
| logic_bench | | not measured: not built | |

The raw code error with nominal radix-1.8 weights is printed beside each calibrated figure (33.8 LSB
at typical in the same run); it has no row. The two range rows are met with little to spare: 0.9
mV at fast_hot and 0.3 mV in sample 2. The design review (doc/design_review.rst) records that a part whose comparator
offset lies three sigma out would miss the range at fast_hot.

Rows that are not met or not built are listed in signoff/pending, which CI prints.

## Control logic

wl_sar is taken through the kit's stock OpenROAD flow scripts (ORFS at `$FLOW_HOME`, platform
sky130hd) by flow/wl_sar/config.mk, from synthesis to the final report. The flow repairs at the
kit's slow and fast Liberty (ss_100C_1v60 and ff_n40C_1v95) with margins of 0.5 ns for setup and
0.1 ns for hold. The routed layout is then timed at each corner in its own OpenROAD session, with
that corner's Liberty alone, the flow's extracted SPEF and 5% derates (flow/wl_sar/timing.tcl).
The bench logic_flow (`python3 -m wacon.logic_flow`) runs both and prints the figures of the
rows. It took 4 minutes 51 seconds on 2 cores. Synthesis gives 10,456 um2 of cells, placed at 40%
utilisation, and the routed layout holds 13,940 um2 (55%) with taps, buffers and the clock tree.

The constraints of flow/wl_sar/constraint.sdc are these. Every input is driven by a buf_2 (cmp by
a buf_1), and every output carries 5 fF, the input of a kit buffer and its wire.

| Port | Constraint |
|---|---|
| clk | 62.5 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| cmp_clk | a generated clock on the port, clk inverted |
| cmp | 0.5 to 9 ns after the rise of cmp_clk (the comparator's 8 ns and its buffers) |
| rst_n, weights, offset | 0 to 12.5 ns after the rising edge |
| sample, ladder_rst, pa, pb, na, nb | within 5 ns of whichever clock edge moves them |
| code, raw, valid | 12.5 ns before the rising edge |

OpenSTA infers no clock-gating check on the gate that synthesis makes of compare & ~clk
(sky130_fd_sc_hd__nor2b_1). The timing script therefore prints how long after clk has risen at
that gate compare moves, as strobe_gate_margin; no row judges it.

The bench logic_reset (`python3 -m wacon.logic_reset`) runs tests/logic/wl_sar_reset_tb.sv in
Icarus. Reset is held for six cycles from power-up, released for three frames, asserted again in
cycle 9 of a frame for four cycles and released for three more frames, with comparator decisions
from a fixed-seed LFSR. The outputs are read 1 ns ahead of every clock edge once the clock has run
a cycle, and unknown_outputs is the sum of the counts below.

| Count | Failure |
|---|---|
| unknown_bits | an output bit at x or z |
| hold_failures | an output off its hold state while reset is asserted or before cycle 0: sample, valid and cmp_clk low, ladder_rst high, pa and na low, pb and nb high, code and raw zero |
| start_failures | sample not high in cycle 0, which starts at the second rising edge after the release |
| early_valid | valid high before cycle 0 plus 16 cycles |
| late_valid | valid low at the start of cycle 1 of the second frame |

`make logic-power` reports the routed layout's power at the typical corner (tt_025C_1v80) with
OpenSTA's read_vcd and report_power. Its VCD, by default, comes from the reset testbench run on
the routed netlist with the kit's cell models, over eight whole frames of conversion (1 MS/s at
16 MHz), so every pin has its own activity. `VCD=path` and `SCOPE=top/instance` name another
file. A VCD of the RTL annotates only the ports, and the timer's own estimate inside the
weighted sum is then about ten times too high.

| Figure | Limit | Value |
|---|---|---|
| logic_reset: unknown_outputs | at most 0 | 0 |
| logic_route: route_violations | at most 0 | 0 |
| logic_setup_slow: setup_slack_slow_ns | at least 0 | 2.398 ns (ladder_rst from the falling-edge register) |
| logic_hold_slow: hold_slack_slow_ns | at least 0 | 0.669 ns (removal at pa[7] from rst_n) |
| logic_setup_fast: setup_slack_fast_ns | at least 0 | 3.956 ns |
| logic_hold_fast: hold_slack_fast_ns | at least 0 | 0.120 ns (weights[167] to code[9]) |
| strobe_gate_margin, slow and fast | | 0.925 and 0.323 ns |
| power at typical: total, internal, switching, leakage | | 137.4, 94.3, 43.1 and 0.0066 uW (58 uW in the clock tree) |

## Use

Set-up on a fresh machine needs two commands, from the repository root:

```
make converter   # the whole converter at the typical corner, calibrated, in ngspice with the logic in d_cosim
make test        # builds the logic from source, runs the Python tests and signoff on every configuration
```

`make converter` prints each frame's code and every figure of the converter bench (about 12
minutes). It ends with make's error status for as long as the model is not built, because the
bench prints no `model_error_lsb`, so row model_agreement is not measured. The other rows of the
bench (code_error_typical, code_error, power, dac_range) were met at typical when the command
was run on a clean clone of commit 7ddcc91.

`.ci/run` installs what these use and then runs `make test`. Longer runs that CI does not repeat
are make targets:

| Target | Runs | Output |
|---|---|---|
| `make review` | the ladder and sampled-charge benches at the three corners | build/review/ |
| `make crossings` | comparator, comparator_noise, sampler, dac_steps and join_charge at the four crossings below, and the converter at fast_hot on 1.62 V | build/crossings/summary.txt |
| `make mismatch-spread` | the converter at typical for ten fixed seeds (`SPREAD_SAMPLES=N` for another count) | build/mismatch-spread/spread.txt |
| `make logic-reset` | the reset test of the control logic in Icarus | build/logic_reset/ |
| `make logic-flow` | the control logic through ORFS to a routed layout, then timed at the slow and fast corners | build/logic_flow/spec/logic_flow/typical/orfs/ |
| `make logic-power` | power of the routed control logic (`VCD=path`, `SCOPE=top/instance`); runs logic-flow first when the layout is missing or older than its sources | build/logic_power/power.log |
| `make offset-spread` | the offset bench of benches/review.toml (the core's bisection on its first decision) for seeds 1 to 30 at slow_cold and fast_hot, about 40 minutes on 3 cores | build/offset-spread/spread.md |

The crossings are the corners that the supply, temperature and process ranges allow beyond the
three of CI: slow_cold at 1.98 V, fast_hot at 1.62 V, and the two corners of benches/review.toml
whose passives move against the transistors (ss_passives_low at ss, 1.62 V, -40 C with resistors
and capacitors low, and ff_passives_high at ff, 1.98 V, 125 C with them high). Rows that fix a
temperature (comparator_delay, comparator_noise) keep it at every crossing, and rows that the
specification sets at typical alone (code_error_typical, power, sampler_sfdr_stretch) are judged
at the crossings as well, which is stricter. Each run has its own folder under build/crossings/,
and the summary holds every figure and row verdict that signoff printed, with signoff's exit
status for the run. The target ends with an error when any run failed or missed a row, and so
does `make mismatch-spread`, for as long as the converter prints no `model_error_lsb`. The
mismatch run also converts the nominal typical corner once, for the rows without samples.
`REVIEW_JOBS` (3 by default) sets how many simulations run at once.

## Tools

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`) and Yosys with read_slang.
- Icarus Verilog (iverilog and vvp), for the logic bench.
- Icarus Verilog 13, and the OpenROAD flow scripts under `$FLOW_HOME` with their OpenROAD and Yosys.
- The sky130A PDK under `$PDK_ROOT`, with its combined ngspice models and the hd standard cells.
- Magic, netgen and KLayout, for the drawn array's checks and extraction, and the klayout Python
  module in `$PYTHON_EXE` (/opt/eda/bin/python3 by default) for the script that draws it.
- Python 3 with NumPy and pytest, GNU make and patch.

## Repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per analog block |
| layout/ | the script that draws wl_dac, its device cells and its picture |
| rtl/ | the SAR logic and its d_cosim wrapper |
| flow/ | the control logic's flow configuration, constraints and timing and power scripts |
| benches/ | ngspice decks and the logic's XSPICE include |
| wacon/ | the project's command benches and measurements (bring-up weights, code error, power, SFDR) |
| tests/ | pytest tests, test inputs in tests/cases/, the logic testbench in tests/logic/, planted faults in tests/faults/ |
| tests/ | pytest tests, test inputs in tests/cases/, logic testbenches in tests/logic/, planted faults in tests/faults/ |
| signoff/ | the two configurations (the converter, and the drawn array alone), the copies of the locked limits, and the list of open items |
| doc/ | design notes and the design review table |
