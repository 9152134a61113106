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

## Results

Figures from the spec table of `.ci/run` on a clean clone of commit fc758b9 (`signoff run
signoff/wacon_ladder.toml -j 8`, verdict SIGNOFF OPEN). Every figure is from a schematic
simulation: no block is drawn yet, so no figure comes from an extracted layout. Corners: typical
(tt, 1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff,
1.98 V, 125 C, low); the mismatch samples are typical with fixed seeds.

| Row | Limit | Worst figure, where | Source |
|---|---|---|---|
| code_error_typical: eight DC inputs, calibrated | at most 1.5 LSB | 0.486 LSB, typical | schematic |
| code_error: the same, every corner | at most 3 LSB | 0.514 LSB, slow_cold and fast_hot | schematic |
| code_error_mismatch: three mismatch samples | at most 1.5 LSB | 0.800 LSB, sample 1 | schematic |
| power: analog blocks and reference charge | at most 300 uW | 52.8 uW, typical | schematic |
| comparator_delay at 2.3 mV overdrive | at most 8 ns | 0.750 ns, slow_cold at 125 C | schematic |
| comparator_noise, input-referred, an estimate from .noise | at most 0.5 mV | 0.270 mV, fast_hot | schematic |
| sampler_sfdr_stretch near Nyquist | at least 70 dB | 89.7 dB, typical | schematic |
| dac_common_mode (own row) | at most 1 mV | 0.0077 mV, typical | schematic |
| dac_step_match (own row) | at most 1 % | 0.011 %, typical | schematic |
| dac_radix_low / dac_radix_high (own rows) | 1.85 to 1.92 | 1.8627 slow_cold / 1.8917 fast_hot | schematic |
| join_charge: sampled charge against its line, a side (own row) | at most 0.15 fC | 0.129 fC, slow_cold | schematic |
| dac_range, every corner (own row) | at least 1.112 V | 1.149 V, fast_hot | schematic |
| dac_range_mismatch, three samples (own row) | at least 1.112 V | 1.128 V, sample 2 | schematic |
| model_agreement, model_dnl, model_inl, model_sndr | | not measured: the model is not built | |
| logic_bench, logic_reset, logic_route and the four slack rows | | not measured: not built | |

The raw code error with nominal radix-1.8 weights is printed beside each calibrated figure (40.1 LSB
at typical in the same run); it has no row.

Rows that are not met or not built are listed in signoff/pending, which CI prints.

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
- The sky130A PDK under `$PDK_ROOT`, with its combined ngspice models and the hd standard cells.
- Python 3 with NumPy and pytest, GNU make and patch.

## Repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per analog block |
| rtl/ | the SAR logic and its d_cosim wrapper |
| benches/ | ngspice decks and the logic's XSPICE include |
| wacon/ | the project's command benches and measurements (bring-up weights, code error, power, SFDR) |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the copy of the locked limits, and the list of open items |
| doc/ | design notes and the design review table |
