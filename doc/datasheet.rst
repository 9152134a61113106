wacon-ladder datasheet
======================

wacon-ladder is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 (sky130A) at 1.8 V, made to
sample phase current in a motor-control chip. Two bootstrapped NMOS switches sample the input on
the top plates of a sub-binary capacitive DAC, a bridge-connected ladder of 148 MIM units with a
radix near 1.87. Twelve comparisons on a double-tail comparator resolve each sample. Its
resistor-loaded preamplifier stores its own offset on coupling capacitors in every track phase.
The control logic forms the output code as the weighted sum of the twelve decisions. The weights and an offset are pins. They are set by foreground
calibration, in which a least-squares fit to the decisions of a known ramp gives the weights, so
the accuracy comes from calibration rather than from binary matching.

The IP consists of the analog core ``wl_adc`` (SPICE, with the DAC array drawn in
``layout/wl_dac.py``) and the control logic ``wl_sar`` (SystemVerilog).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - Differential input, common mode at vcm. Full scale is +-1.08 V differential.
   * - vrefp, vrefn
     - in
     - DAC references, 1.5 V and 0.3 V.
   * - vcm
     - in
     - Common mode, 0.9 V. It also sets the inner ladder nodes during reset.
   * - vdda, vddd, vss
     - supply
     - Analog supply, supply of the interface buffers, ground.
   * - clk
     - in
     - 16 MHz conversion clock, 16 cycles a conversion.
   * - rst_n
     - in
     - Asynchronous reset, active low. The core holds while it is low.
   * - weights[167:0]
     - in
     - Twelve unsigned Q10.4 weights in LSB, decision j at bits 14(j-1) to 14j-1.
   * - offset[14:0]
     - in
     - Signed Q10.4 offset in LSB.
   * - code[9:0]
     - out
     - Offset plus the weights of the decisions that are 1, rounded half up and saturated.
   * - raw[11:0]
     - out
     - The twelve decisions, decision 1 at bit 11. Calibration reads these.
   * - valid
     - out
     - High for one cycle when code and raw are new, at the start of cycle 1 of the next
       conversion.

The logic's ports sample, ladder_rst, cmp_clk, pa, pb, na and nb (11 bits each) and cmp join
``wl_sar`` to ``wl_adc`` inside the IP and are not brought out.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Supply
     - 1.62 to 1.98 V, 1.8 V nominal
   * - Temperature
     - -40 to 125 C
   * - References
     - vrefp 1.5 V, vrefn 0.3 V, vcm 0.9 V, each through 50 ohm in the testbenches
   * - Input source
     - 1 kohm a side in the testbenches
   * - Clock
     - 16 MHz, 1 ns edges, 50 ohm source in the testbenches
   * - Ideal transfer
     - code = 512 + v / LSB, with LSB = 2.109 mV and v the differential input

Full scale is +-1.08 V differential, each input pin at vcm +-0.54 V, and inputs beyond it saturate
the code. The absolute range of each input pin is vss to vdda. When both pins sit within about
0.25 V of the same rail, the first decision moves one top plate past that rail by half the first
ladder step, and the devices on the top plates then take up to 2.44 V at fast_hot on a 1.98 V
supply and 2.20 V at typical, more than the 2.0 V that the project holds them to (bench
``stress``, schematic core with the extracted array; design notes, Device stress). On a 1.98 V
supply some devices of the core also exceed 2.0 V with the pins inside full scale, at fast_hot and
at slow_cold on 1.98 V: the comparator's zeroing switches take 2.20 V at slow_cold on 1.98 V with
the pins at +-full scale (bench ``stress`` in ``make crossings`` on commit e9193cb, schematic core
with the extracted array). A stress counts when it lasts 0.1 ns; shorter spikes are not in these
figures. No junction of the core is forward-biased by more than 0.30 V in the same bench.

Conversion
----------

A conversion takes 16 clock cycles. The input is tracked in cycles 0 to 3 and sampled at the
rising edge that starts cycle 4. Decision j (1 to 12) is made in the low half of cycle 3 + j, and
decisions 1 to 11 each set one ladder node at the next rising edge. code and raw appear with
valid at the start of cycle 1 of the next conversion. After rst_n is released the first
conversion starts one cycle later, and its result is the first with valid high.

Calibration
-----------

The weights are fitted in a foreground calibration. They move with process, supply and temperature
(the first weight is 514.5 LSB at slow_cold, 513.1 LSB at typical and 510.9 LSB at fast_hot in the
runs below), so every row is judged with weights fitted at its own corner. A ramp over full scale
(4096 conversions from -1.08 V to +1.08 V) is converted, and the raw decisions are fitted by least
squares to the ideal code of each input for the twelve weights and the offset
(``wacon/estimator.py``). Records whose decisions are all ones or all zeros are beyond the ladder's
range and are dropped. The fitted values are written to the weights and offset pins in Q10.4.

In the sign-off runs the ramp is converted by the real-number model (``model/wl_adc_model.sv``),
whose parameters are measured in the same run, at the same corner and mismatch draw: the step of
every node for a 1 and for a 0 and the input gain from the core with the extracted array, the
sampled capacitance and the switch's on-resistance from a step into the tracking core, the
comparator's offset from a bisection on the core, and its noise from ``.noise`` on the
preamplifier (an estimate). The converter bench then converts the eight test inputs on transistors
with those fitted weights.

Performance
-----------

Every figure below comes from ``.ci/run`` on a clean clone of commit e9193cb (``make test``,
which runs ``signoff run signoff/wl_dac.toml`` and ``signoff run signoff/wacon_ladder.toml``,
here with 6 jobs). The later commits change only the documents, the plots and the reasons in
signoff/pending. The DAC array is simulated from its extracted layout (capacitance only) in every bench that
contains it, and the samplers, the comparator and the rest of the core are schematics with
estimated wire loads. Model figures come from the real-number model with its parameters measured
on that extracted array and schematic core in the same run. The corners are typical (tt, 1.8 V,
25 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V,
125 C, resistors and capacitors low). Mismatch samples are typical with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 30

   * - Figure
     - Limit
     - Worst, where
     - Source
   * - Code error of eight DC inputs over 90% of full scale, calibrated, typical
     - 1.5 LSB
     - 0.514 LSB
     - transistors, extracted array
   * - The same at every corner
     - 3 LSB
     - 0.514 LSB, every corner
     - transistors, extracted array
   * - The same in three mismatch samples
     - 1.5 LSB
     - 0.514 LSB, samples 1 and 3 (0.486 in sample 2)
     - transistors, extracted array
   * - Raw code error with nominal radix-1.8 weights (printed beside, no limit)
     -
     - 40.1 LSB, slow_cold
     - transistors, extracted array
   * - Model against transistors, noise off, same weights, same inputs
     - 1 LSB
     - 0 LSB, every corner and sample
     - model and transistors
   * - The same, largest difference of the unrounded weighted sums (printed beside, no limit)
     -
     - 0.375 LSB, sample 3 (0 at every corner and in samples 1 and 2)
     - model and transistors
   * - DNL, calibrated, five mismatch samples
     - 0.6 LSB
     - 0.488 LSB, sample 3
     - model, extracted array
   * - INL, calibrated, five mismatch samples
     - 1 LSB
     - 0.475 LSB, sample 4
     - model, extracted array
   * - Missing codes on a noise-off ramp, five mismatch samples
     - none
     - none (none with noise on either)
     - model, extracted array
   * - DNL and INL with nominal radix-1.8 weights (no limit)
     -
     - 1.60 and 21.4 LSB
     - model, extracted array
   * - SNDR at -1 dBFS, 450.07 kHz, calibrated, every corner
     - 56 dB (59 dB stretch)
     - 59.57 dB, fast_hot (59.89 typical, 59.94 slow_cold)
     - model, extracted array
   * - SNDR with nominal radix-1.8 weights (no limit)
     -
     - 31.8 dB, fast_hot
     - model, extracted array
   * - Error budget against the whole record's noise power
     - 1%
     - 0.77%, fast_hot (0.64 typical, 0.30 slow_cold)
     - model, extracted array
   * - Comparator decision at 2.3 mV overdrive, -40 and 125 C
     - 8 ns
     - 0.851 ns, slow_cold at 125 C
     - schematic
   * - Comparator input noise at 125 C, an estimate from .noise on the preamplifier
     - 0.5 mV rms
     - 0.237 mV, fast_hot
     - schematic
   * - Sampler SFDR near Nyquist, typical (stretch)
     - 70 dB
     - 106.7 dB
     - schematic
   * - Analog power with reference charge, typical
     - 300 uW
     - 73.4 uW (53.5 slow_cold, 103.4 fast_hot)
     - transistors, extracted array
   * - DAC range, comparator offset included, every corner
     - 1.112 V
     - 1.1421 V, fast_hot (1.1492 typical, 1.1543 slow_cold)
     - transistors, extracted array
   * - DAC range in three mismatch samples at each of the three corners
     - 1.112 V
     - 1.1417 V, fast_hot sample 3
     - core with the extracted array, characterisation alone
   * - DAC range at fast_hot with the patch-to-plate coupling taken out of the extraction
     - 1.112 V
     - 1.1397 V
     - core with the extracted array, characterisation alone
   * - Ladder common mode, step match, radix
     - 1 mV, 1%, 1.85 to 1.92
     - 0.351 mV, 0.011%, 1.8636 to 1.8946
     - extracted array
   * - Sampled charge against its line, a side, three corners and two supply crossings
     - 0.15 fC
     - 0.126 fC, slow_cold
     - transistors, extracted array
   * - Largest forward bias of any junction of the core, pins at both rails and full scale,
       every corner (own row)
     - 0.3 V
     - 0.296 V, typical
     - transistors, extracted array
   * - Largest voltage across two terminals of any device of the core, the same bench (own row)
     - 2.0 V
     - not met: 2.442 V, fast_hot (2.204 typical, 1.961 slow_cold)
     - transistors, extracted array
   * - Logic bench around the model: failed checks
     - 0
     - 0 of 21926
     - RTL in the model, Icarus
   * - Reset test: outputs unknown or out of order after reset
     - 0
     - 0
     - RTL, Icarus
   * - Routed logic: violations after detailed routing
     - 0
     - 0
     - routed layout
   * - Routed logic, 5% derate: setup and hold slack at the slow and fast corners
     - 0 ns
     - 0.120 ns (hold, fast)
     - routed layout

The DAC range rows are met with 30.1 mV of margin at fast_hot (29.7 mV in the worst mismatch sample,
27.7 mV with the patch coupling taken out). Over 30 fixed seeds at fast_hot on the extracted array
(``make range-spread``, commit e9193cb) the range runs from 1.1409 to 1.1422 V, mean 1.1417 V and
sigma 0.30 mV, so the mean less three sigma is 1.1408 V, 28.8 mV above the limit; the offsets of
those seeds have a sigma of 0.47 mV. Inputs beyond the range give all-ones or all-zeros decisions
and saturate.

Error budget
------------

The budget comes from the bench ``model_sndr`` in the same run. The SNDR is read on 8192
conversions of the sine at -1 dBFS (0.681 V rms). The budget itself is judged on two records of
65536 conversions at the same frequency and level, one with every noise source off and one with
every source on (the whole record): the noise-off record, decoded with the fitted weights, holds
quantization and the weight residue; kT/C and comparator noise are added at the rms that the model
injects, from its equations; and the sum is held to the whole record's noise power within 1%
(row ``model_budget``). The weight residue is stated as the difference between the noise-off record
and the same decisions decoded with the weights from the measured steps, and is negative where the
fit trims the smallest weights. The noise that one source adds alone to an 8192-point record is
printed beside its equation as a check of the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - mV rms unless stated
     - typical
     - slow_cold
     - fast_hot
   * - Noise-off record, fitted weights (65536 conversions)
     - 0.657
     - 0.660
     - 0.656
   * - Of it, the same decisions with the step weights
     - 0.663
     - 0.665
     - 0.658
   * - Weight residue, difference of the two above in mV squared
     - -0.0086
     - -0.0059
     - -0.0029
   * - kT/C, equation (sampled capacitance, temperature)
     - 0.108 (710 fF, 25 C)
     - 0.090 (802 fF, -40 C)
     - 0.132 (627 fF, 125 C)
   * - Comparator noise, equation (preamplifier noise over the input gain)
     - 0.191
     - 0.171
     - 0.260
   * - Budget: the root of the sum of the squares of the noise-off record, kT/C and comparator
       noise
     - 0.692
     - 0.688
     - 0.718
   * - Whole record (65536 conversions)
     - 0.690
     - 0.687
     - 0.715
   * - Budget against the whole record, in power
     - 0.64%
     - 0.30%
     - 0.77%
   * - kT/C alone on an 8192-point record, difference from its noise-off record
     - 0.118
     - 0.083
     - 0.131
   * - Comparator noise alone, the same
     - 0.179
     - 0.152
     - 0.266
   * - SNDR, 8192 conversions, every source on / noise off
     - 59.89 / 60.30 dB
     - 59.94 / 60.24 dB
     - 59.57 / 60.34 dB

Quantization dominates. The last DAC step (about 0.39 LSB of weight) and the rounding to 10 bits
quantize twice, so the noise-off record reaches about 60.3 dB rather than the 61.0 dB of an ideal
10-bit quantizer at -1 dBFS. On 8192 conversions the budget's error moved from +0.03% to +1.35%
with the noise seeds at typical, because the noise-off record's quantization error is itself one
draw of that many points; on 65536 it moved from +0.11% to +0.65% over four seed pairs (design
notes, Error budget that did not add up). The whole record holds slightly less than the budget at
every corner, by 0.3% to 0.8% of its power.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - Power
     - Source
   * - Analog core and reference charge, typical (``converter``)
     - 73.4 uW
     - transistors, extracted array
   * - Interface buffers between logic and core, typical (``converter``, logic_buffer_uw)
     - 2.1 uW
     - transistors
   * - Control logic at 16 MHz, typical (tt_025C_1v80)
     - 138.2 uW
     - routed netlist
   * - Total, typical
     - 213.7 uW
     -

The analog and buffer figures come from the ``converter`` bench of the run named under Performance.
The comparator draws about 37 uA of it (bench ``comparator``, typical, at -40 and 125 C), 10 uA of
which biases the latch inputs (design notes, Bias of the latch inputs). The logic is unchanged since
commit 457e383, and its figure comes from ``make logic-power`` on that commit. It is OpenSTA's
report_power on the routed layout of ``make logic-flow`` (with its SPEF), with switching activity
from the logic bench run on the routed netlist in Icarus with the kit's cell models (4987 pins from
the VCD, 3 estimated). The activity covers the bench's last pin set, 34 conversions at 1 MS/s. The
total splits into 94.8 uW internal, 43.4 uW switching and 0.007 uW leakage, or 57.9 uW in the clock
tree, 48.8 uW in the registers and 31.5 uW in the combinational logic.

Logic timing
------------

The control logic is routed by the kit's stock OpenROAD flow with no violation (bench
``logic_flow`` in the same run) and timed with the routed parasitics and 5% derates at each
corner alone.

.. list-table::
   :header-rows: 1

   * - Corner (Liberty)
     - Setup slack
     - Hold slack
   * - slow (ss_100C_1v60)
     - 2.398 ns
     - 0.669 ns
   * - fast (ff_n40C_1v95)
     - 3.956 ns
     - 0.120 ns

OpenSTA infers no clock-gating check on the gate that forms cmp_clk from compare and the inverted
clock. The timing script prints how long after the clock's rise at that gate compare moves
(strobe_gate_margin): 0.925 ns at the slow corner and 0.323 ns at the fast corner. No limit applies
to it, and it is the margin against a glitch on cmp_clk.

Curves
------

The plots are made by ``make datasheet-plots`` (``wacon/plots.py``) from the records of one run of
``model_linearity`` and ``model_sndr`` at the typical corner without mismatch, on the extracted
array, with the model and benches of commit e9193cb. That run gave a DNL of 0.40 LSB, an INL of
0.35 LSB and an SNDR of 59.89 dB.

.. image:: transfer_error.png

.. image:: dnl_inl.png

.. image:: spectrum.png

.. image:: wl_dac_layout.png

The DAC array is drawn by ``layout/wl_dac.py`` (493 by 100 um, 148 active units, 172 dummies and
two trims, the n ladder the mirror image of the p ladder about a row of dummies). The picture is
made by ``make layout-png``.
