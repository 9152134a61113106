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
| wl_driver_top | blocks/wl_driver.spice | the same inverter with a 4 um pull-up, for node 1's plates |
| wl_dac | blocks/wl_dac.spice | both ladders, 44 drivers (node 1's four are wl_driver_top), inner-node reset switches |
| wl_comparator | blocks/wl_comparator.spice | resistor-loaded preamplifier with output offset storage, double-tail latch, SR latch |
| wl_adc | blocks/wl_adc.spice | the core: samplers, DAC, join switches, comparator, interface buffers, decoupling |
| wl_sar | rtl/wl_sar.sv | 16-cycle frame, decision register, weighted sum with rounding and saturation |
| wl_adc_model | model/wl_adc_model.sv | real-number model of the core around the same wl_sar |
| estimator | wacon/estimator.py | least-squares fit of the twelve weights and the offset to a ramp record |

The datasheet is doc/datasheet.rst.

## Drawn array

wl_dac is drawn by `layout/wl_dac.py` (klayout.db; `make layout` writes build/layout/wl_dac.gds)
and is signed off on its own by signoff/wl_dac.toml: Magic and KLayout DRC, netgen LVS against
blocks/wl_dac.spice, and capacitance-only extraction, which the converter, dac_steps and
join_charge benches of signoff/wacon_ladder.toml then simulate.

![wl_dac](doc/wl_dac_layout.png)

The picture (made by `make layout-png`) shows the p ladder's units in red, the n ladder's in blue
and the dummies in grey. Every unit is an 8.5 um cap_mim_m3_1 on a 10.5 um pitch, with 2 um
between all neighbours, a metal3 plate 0.14 um past the capm and a 7.5 um metal4 patch. The array
has 46 columns and 7 rows: a ring row, the p ladder's outer and inner rows, a centre row of
dummies, the n ladder's inner and outer rows, and a ring row. The n half is the mirror image of
the p half about the centre row, so both ladders carry the same wiring, no p plate faces an n
plate, and each node's p and n units share their x centroid. Nodes 2 to 11 each have a block of
four columns a half: in the outer row two bridge units and the shunt's a and b units, in the
inner row the other three bridge units and a dummy. The five bridge units stand on one L-shaped
metal3 plate, which is the node, and reach the shunt tops through a via in the gap before the a
unit. Node 1's a and b units sit in columns 1 and 2 with dummies below them, and node 11's two
termination units follow the last block, with the 4 um trim in the inner row under the first. The
drivers of each half stand in a row outside it (p above, n below), each on the gap right of its
shunt unit. Node 1's four drivers have a pull-up of four 1 um fingers on the same footprint,
because a pin that steps up in track drags the top plate, and with it node 1's a plate above
vrefp through its 155 fF. The reset switch of each node sits in the same channel, its drain
taken down the gap after the block's first column to the bridge plate. rst, vcm and vss run as
metal3 buses in both channels, and metal4 straps at the left end join the halves' rst, vcm, vrefp
and vrefn. The array holds 148 units, 172 dummies (the ring, the centre row and one slot in each block) and the
two trims, and measures 493 by 100 um.

| Port | Layer | Function |
|---|---|---|
| topp, topn | metal4 | top plates (node 1) |
| pa1 to pa11, pb1 to pb11 | metal2 | p drivers' inputs, along the top edge |
| na1 to na11, nb1 to nb11 | metal2 | n drivers' inputs, along the bottom edge |
| vrefp, vrefn, vss | metal1 | driver rails in both channels; vss also ties the substrate, the dummies and the termination |
| rst, vcm | metal3 | inner-node reset gate and level, in both channels |

`make lone-unit` draws the unit and the trim alone and extracts them as signoff does. Magic
reports a coupling between each unit's metal4 patch and its own metal3 plate (5.83 fF for the unit,
1.20 fF for the trim), although the capm plate between them is at the patch's potential and the
kit's model already counts the capacitor's edge. wacon/patch_coupling.py subtracts that coupling
from an extracted wl_dac for every MIM that it holds. The bench ladder_range_no_patch characterises
the core on the array with that coupling taken out, and its row (dac_range_no_patch, at fast_hot)
holds the range to the same 1.112 V as the row on the array as extracted.

## Model and calibration

model/wl_adc_model.sv models the core in real numbers around rtl/wl_sar.sv: first-order tracking
through the source and the switch's on-resistance into the sampled capacitance, kT/C noise at the
sampling instant, a ladder that moves the top plates by half of each node's measured step for each
driver line, and a comparator with an input offset and Gaussian input noise. Noise comes from
`$dist_normal` with fixed seeds, and each source can be turned off. model/wl_adc_model_tb.sv
converts a staircase ramp, a coherent sine or a list of DC levels and writes one line a conversion
(input, raw decisions, code). The benches run it as a program that Verilator builds once for
each set of its sources, in build/model (wacon/model.py); on the same records it writes what
Icarus Verilog writes, bit for bit (tests/test_model_simulators.py).

The model takes its parameters from block runs in the same signoff run, at the same corner and
mismatch draw (wacon/model.py): the steps of every node both ways and the input gain from the core
with the extracted array, the comparator's offset from a bisection on the core, the sampled
capacitance and on-resistance from a differential step into the tracking core, and the
comparator's input noise from `.noise` on the preamplifier (an estimate). The gain is read half a
clock period after the sampling instant, where the conversion makes its first decision, with the
control lines at the logic's 200 ps edges. The first six steps are read from samples that each
step brings back to balance, aimed from a first reading of every step in the same run, and every
deck of the core runs at reltol 1e-4 and chgtol 1e-16, because the default tolerances moved the
gain by 0.05% (design notes). The benches converter, model_linearity, model_sndr and ladder_range
write these decks alike at one corner and mismatch draw, so each such deck runs once in a tree: a
later bench finds its log in build/spice-cache under a digest of the deck, of every file that it
includes outside the kit, of ngspice's start-up file and of ngspice's version, copies it beside its
own deck, and says on its output that it did (wacon/ngspice.py). Calibration converts a
4096-point ramp over full scale with every noise source on and fits the twelve weights and the
offset by least squares (wacon/estimator.py), dropping records whose decisions are all ones or all
zeros. The fitted weights are the pins of every calibrated row: the converter bench builds its
cosim library with them before it converts the eight inputs on transistors, and prints the
bring-up weights from the measured steps and the raw code error with nominal radix-1.8 weights
beside them.

| Bench | Record | Prints |
|---|---|---|
| model_sndr | 8192 conversions of a sine in bin 3687 at -1 dBFS, calibrated, every noise source on | sndr_db, the raw and noise-off SNDR, and the error budget: the noise-off record with the fitted weights plus kT/C and comparator noise at the rms that the model injects, against the whole record (budget_error_pct), both records 65536 conversions long at the same frequency |
| model_linearity | 81920 conversions of a ramp over +-1.3 V (66 a code), calibrated, with every noise source on and again with all of them off | dnl_lsb, inl_lsb, missing codes (each a DNL of -1) with noise on and off, the raw and noise-off figures |
| converter | the eight DC inputs on transistors, and in the model with its noise off and the same pins | model_error_lsb beside the code errors, and model_sum_error_lsb, the largest difference of the unrounded weighted sums |

The estimator's tests (tests/test_estimator.py) plant unequal weights in synthetic records in both
orders of a pattern. With inputs at the centre of each decision cell the fit returns every weight
and the offset within 1e-6 LSB. On a quantised ramp it returns every weight within 0.1 LSB, and
the offset within 0.1 LSB for one order only: for the reversed pattern the offset lands 0.104 LSB
away, because the residue after the last step is not spread evenly over its cell. That case stays
in as a listed miss (a strict xfail). A weight planted at twice or half its nominal value comes
back within 0.1 LSB, a doubled ladder step, which ties two decisions, makes the fit fail and name
them, and a truncated or non-numeric record file fails with the file and line.

## Control logic

The logic bench (tests/logic/wl_sar_check_tb.sv, `python3 -m wacon.logic_bench`) runs wl_sar
inside the model in Icarus with both noise sources off, on a fixed ladder (0.531 V / 1.887^(k-1)
on node k, gain 0.975). It predicts every decision with an ideal SAR on the same steps and checks,
at the middle of each half cycle, sample, ladder_rst, cmp_clk, valid and the 44 ladder lines
against the frame table and the decisions seen on cmp. On each valid it compares raw with those
decisions and code with its own weighted sum, rounded half up and saturated. Seven pin sets drive
the sum below 0 and above 1023, exactly to -1 and 1024, and onto halves. A set that misses one of
those cases, or an input within 1 pV of a decision threshold, counts as a failure. The bench
prints the count of failures, and leaves a VCD of the logic in its run folder.

The reset test (tests/logic/wl_sar_reset_tb.sv, `python3 -m wacon.logic_reset`) holds reset for
six cycles from power-up, releases it for three frames, asserts it again in cycle 9 of a frame and
releases it for three more frames, with decisions from a fixed-seed LFSR. It reads every output
1 ns ahead of each clock edge and prints unknown_outputs, the sum of these counts:

| Count | Failure |
|---|---|
| unknown_bits | an output bit at x or z |
| hold_failures | an output off its hold state while reset is asserted or before cycle 0 |
| start_failures | sample not high in cycle 0, which starts at the second rising edge after the release |
| early_valid | valid high before cycle 0 plus 16 cycles |
| late_valid | valid low at the start of cycle 1 of the second frame |

wl_sar goes through the kit's stock OpenROAD flow scripts (`$FLOW_HOME`, platform sky130hd) with
flow/wl_sar/config.mk. The flow repairs at the slow and fast Liberty (ss_100C_1v60 and
ff_n40C_1v95) with margins of 0.5 ns for setup and 0.1 ns for hold, and the routed layout is then
timed at each corner alone, with the flow's SPEF and 5% derates (flow/wl_sar/timing.tcl). The
bench logic_flow runs both and takes about 5 minutes on 2 cores. The constraints
(flow/wl_sar/constraint.sdc) are these, with every input driven by a buf_2 (cmp by a buf_1) and
5 fF on every output:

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
that gate compare moves, as strobe_gate_margin, which no row judges.

`make logic-power` runs the logic bench on the routed netlist (the kit's cell models, unit delays)
and reads the power of the routed layout at the typical corner (tt_025C_1v80) with OpenSTA's
read_vcd and report_power. A VCD of the RTL would annotate only the ports, and the timer's own
estimate inside the weighted sum is then about ten times too high.

## Results

Figures from the spec tables of `.ci/run` on a clean clone of commit e9193cb (`make test`, which
runs `signoff run signoff/wl_dac.toml` and `signoff run signoff/wacon_ladder.toml` with one job a
core, here 6; verdicts SIGNOFF PASS and SIGNOFF OPEN, with stress_voltage and the fault aimed at it
as the only open items; 53 minutes held to 6 cores while other runs shared them, 181 CPU minutes).
wl_dac is simulated from its extracted layout (capacitance only) in every bench that contains it;
the samplers, the comparator and the rest of the core are schematics with estimated wire loads, and
the model takes its parameters from them in the same run. The datasheet (doc/datasheet.rst) has the
error budget, the power and the curves.

| Row | Limit | Worst figure, where | Source |
|---|---|---|---|
| code_error_typical: eight DC inputs, calibrated | at most 1.5 LSB | 0.514 LSB, typical | transistors, extracted array |
| code_error: the same, every corner | at most 3 LSB | 0.514 LSB, every corner | transistors, extracted array |
| code_error_mismatch: three mismatch samples | at most 1.5 LSB | 0.514 LSB, samples 1 and 3 | transistors, extracted array |
| model_agreement: model, noise off, against transistors | at most 1 LSB | 0 LSB, every corner and sample (unrounded sums within 0.375 LSB) | model and transistors |
| power: analog blocks and reference charge | at most 300 uW | 73.4 uW, typical | transistors, extracted array |
| comparator_delay at 2.3 mV overdrive | at most 8 ns | 0.851 ns, slow_cold at 125 C | schematic |
| comparator_noise, input-referred, an estimate from .noise | at most 0.5 mV | 0.237 mV, fast_hot | schematic |
| model_dnl: five mismatch samples, calibrated | at most 0.6 LSB | 0.488 LSB, sample 3 | model, extracted array |
| model_inl: five mismatch samples, calibrated | at most 1 LSB | 0.475 LSB, sample 4 | model, extracted array |
| model_missing_codes: five samples, noise-off ramp (own row) | none | none | model, extracted array |
| model_sndr: -1 dBFS near 0.45 fs, every corner | at least 56 dB | 59.57 dB, fast_hot | model, extracted array |
| model_sndr_stretch | at least 59 dB | 59.57 dB, fast_hot | model, extracted array |
| model_budget: error budget against the whole record (own row) | at most 1% | 0.77%, fast_hot | model, extracted array |
| sampler_sfdr_stretch near Nyquist | at least 70 dB | 106.7 dB, typical | schematic |
| logic_bench: failed checks | at most 0 | 0 | Icarus, RTL in the model |
| logic_reset: unknown outputs after reset | at most 0 | 0 | Icarus, RTL |
| logic_route: violations after detailed routing | at most 0 | 0 | routed logic |
| logic_setup_slow / logic_hold_slow, 5% derate | at least 0 ns | 2.398 / 0.669 ns | routed logic |
| logic_setup_fast / logic_hold_fast, 5% derate | at least 0 ns | 3.956 / 0.120 ns | routed logic |
| dac_common_mode (own row, also in signoff/wl_dac.toml) | at most 1 mV | 0.351 mV, fast_hot | extracted |
| dac_step_match (own row) | at most 1 % | 0.011 %, fast_hot | extracted |
| dac_radix_low / dac_radix_high (own rows) | 1.85 to 1.92 | 1.8636 slow_cold / 1.8946 fast_hot | extracted |
| join_charge (own rows, three corners and two supply crossings) | at most 0.15 fC | 0.126 fC, slow_cold | transistors, extracted array |
| dac_range, every corner (own row) | at least 1.112 V | 1.1421 V, fast_hot | transistors, extracted array |
| dac_range_mismatch, three samples at each of three corners (own row) | at least 1.112 V | 1.1417 V, fast_hot sample 3 | transistors, extracted array |
| dac_range_no_patch, fast_hot (own row) | at least 1.112 V | 1.1397 V | transistors, extracted array less the patch coupling |
| stress_forward: junction forward bias, every corner (own row) | at most 0.3 V | 0.296 V, typical | transistors, extracted array |
| stress_voltage: voltage across two terminals, every corner (own row) | at most 2.0 V | **not met**: 2.442 V, fast_hot (pending) | transistors, extracted array |

The raw figures with nominal radix-1.8 weights are printed beside the calibrated ones and have no
row: a code error of 37.1 to 40.1 LSB, a DNL of 1.60 LSB and an INL of 21.4 LSB at worst, and an
SNDR of 31.8 dB at fast_hot. The range rows are met with 30.1 mV of margin at fast_hot, 29.7 mV in
the worst mismatch sample and 27.7 mV with the patch coupling taken out. Over 30 fixed seeds at
fast_hot on the extracted array (`make range-spread`, commit e9193cb) the range runs from 1.1409 to
1.1422 V, mean 1.1417 V and sigma 0.30 mV, so the mean less three sigma is 1.1408 V, 28.8 mV above
the limit; the offsets of those seeds have a sigma of 0.47 mV.

Four planted faults are caught in that run: the comparator's input pair on one input
(comparator_delay), the coupling capacitors ten times too small (comparator_noise), the buffer of
the n ladder's node-3 a line fed from na2, which leaves a gap in the ladder that calibration
cannot close (model_sndr, 42.9 to 43.5 dB at the three corners), and the ladder lines of each
node set one decision late (logic_bench). Two more, in signoff/wl_dac.toml, are caught by LVS against the drawn array.

Open in signoff/pending, and printed by CI:

- stress_voltage. When both input pins sit at one rail, the first decision moves one top plate
  past it by half the first step, and the devices on the top plates (the comparator's input pair,
  the join and park switches, the sampler switch) take the supply plus that step: 2.20 V at
  typical and 2.44 V at fast_hot. On a 1.98 V supply some devices also exceed 2.0 V with the pins
  inside full scale: the comparator's zeroing switches take 2.20 V at slow_cold on 1.98 V with the
  pins at +-full scale (bench `stress` in `make crossings` on commit e9193cb, schematic core with
  the extracted array). A stress counts when it lasts 0.1 ns. The causes and the cures not yet
  taken are in the design notes (Device stress).
- The planted fault delay_load_left_out, which aims at stress_voltage and cannot be judged while
  that row fails without it.

`.ci/run` on clean clones of commit 7eebcae, which adds these documents to e9193cb, exited 0 with
the same verdicts and the same figures: 44 minutes held to 6 cores (175 CPU minutes) and 81 minutes
held to 2 cores (151 CPU minutes), the two side by side on separate cores. On 6 cores the fault
stage takes 17 of those minutes, most of it the model_sndr bench that the na3 fault runs again at
three corners with the budget's long records.

On a machine whose cores run at 2.0 GHz the same benches took two to three times as long. There
`.ci/run` on a clean clone of commit 7723649 exited 0 with the same verdicts and the same figures in
128 minutes held to 6 cores, and a run held to the other 2 cores beside it was stopped unfinished
after 138 minutes. Since then the model runs from Verilator, and each characterisation deck runs
once in a tree (design notes, Run time of the core's transients). On the same machine `.ci/run` on
a clean clone of commit 06a68d1, held to 2 cores with the other six idle, exited 0 with the same
verdicts in 144 minutes (279 CPU minutes): 4 minutes to build and to judge the drawn array, 106 for
the spec stage and 34 for the fault stage, where the na3 fault's model_sndr and the delay-load
fault's stress bench run two corners at a time each on the two cores. Its 89 figures of the spec
stage were those of commit 7723649's run, digit for digit. On such a machine CI still does not
finish within 120 minutes on 2 cores.

## Use

Set-up on a fresh machine needs two commands, from the repository root:

```
make converter   # the whole converter at the typical corner, calibrated, in ngspice with the logic in d_cosim
make test        # builds the logic from source, runs the Python tests and signoff on every configuration
```

`make converter` characterises the core, calibrates it through the model and converts the eight
inputs on transistors, printing each frame's code and every figure of the converter bench (about
5 minutes on one core). It ends with status 0 when the bench's rows at typical are met. On a
clean clone of commit e9193cb, with an empty HOME and held to 2 cores, it did so in 4.6 minutes,
with code_error 0.514 LSB, model_agreement 0 LSB, power 73.4 uW and dac_range 1.1492 V.

`.ci/run` installs what these use and then runs `make test`. Longer runs that CI does not repeat
are make targets:

| Target | Runs | Output |
|---|---|---|
| `make review` | the ladder and sampled-charge benches at the three corners | build/review/ |
| `make crossings` | comparator, comparator_noise, sampler, dac_steps and join_charge at the four crossings below, the converter at fast_hot on 1.62 V and the stress bench at slow_cold on 1.98 V | build/crossings/summary.txt |
| `make mismatch-spread` | the converter at typical for ten fixed seeds (`SPREAD_SAMPLES=N` for another count) | build/mismatch-spread/spread.txt |
| `make logic-reset` | the reset test of the control logic in Icarus | build/logic_reset/ |
| `make logic-flow` | the control logic through ORFS to a routed layout, then timed at the slow and fast corners | build/logic_flow/spec/logic_flow/typical/orfs/ |
| `make logic-power` | power of the routed control logic (`VCD=path`, `SCOPE=top/instance`); runs logic-flow first when the layout is missing or older than its sources | build/logic_power/power.log |
| `make datasheet-plots` | model_linearity and model_sndr at typical without mismatch, then the datasheet's plots from their records (needs Matplotlib) | doc/transfer_error.png, doc/dnl_inl.png, doc/spectrum.png |
| `make lone-unit` | the array's unit and trim drawn and extracted alone, against the kit's MIM model at the three corners | build/extracted/wl_dac_lone_unit.spice and wl_dac_lone_trim.spice, and a table on the terminal |
| `make range-spread` | the bench ladder_range at fast_hot for seeds 1 to 30 (`RANGE_SAMPLES=N` for another count); fails when the mean less three sigma lies under 1.112 V | build/range-spread/spread.md |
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
does `make mismatch-spread`. The mismatch run also converts the nominal typical corner once, for
the rows without samples.
`REVIEW_JOBS` (3 by default) sets how many simulations run at once.

## Tools

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 with XSPICE d_cosim, Verilator 5 (through `ngspice vlnggen` for the logic in the
  core's runs, and alone for the model's program) and Yosys with read_slang.
- Icarus Verilog 13 (iverilog and vvp), for the logic's benches and the test that holds the
  model's program to the same records as Icarus, and the OpenROAD
  flow scripts under `$FLOW_HOME` with their OpenROAD and Yosys.
- The sky130A PDK under `$PDK_ROOT`, with its combined ngspice models and the hd standard cells.
- Magic, netgen and KLayout, for the drawn array's checks and extraction, and the klayout Python
  module in `$PYTHON_EXE` (/opt/eda/bin/python3 by default) for the script that draws it.
- Python 3 with NumPy and pytest, GNU make and patch. `make datasheet-plots` also needs
  Matplotlib, which CI does not install.

## Repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per analog block |
| layout/ | the script that draws wl_dac, its device cells and its picture |
| rtl/ | the SAR logic and its d_cosim wrapper |
| model/ | the real-number model of the core and its record bench |
| flow/ | the control logic's flow configuration, constraints and timing and power scripts |
| benches/ | ngspice decks and the logic's XSPICE include |
| wacon/ | the project's command benches and measurements (model parameters and records, the estimator, bring-up weights, code error, DNL and INL, SNDR and SFDR, power, the datasheet's plots) |
| tests/ | pytest tests, test inputs in tests/cases/, logic testbenches in tests/logic/, planted faults in tests/faults/ |
| signoff/ | the two configurations (the converter, and the drawn array alone), the copies of the locked limits, and the list of open items |
| doc/ | the datasheet, its plots, design notes and the design review table |
