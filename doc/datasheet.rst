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
ladder step, and the devices on the top plates then take up to 2.34 V on a 1.98 V supply, more than the
2.0 V that the project holds them to (design notes, Device stress).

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
(the first weight is 509.0 LSB at slow_cold and 504.0 LSB at fast_hot in the runs below), so every
row is judged with weights fitted at its own corner. A ramp over full scale (4096 conversions from
-1.08 V to +1.08 V) is converted, and the raw decisions are fitted by least squares to the ideal
code of each input for the twelve weights and the offset (``wacon/estimator.py``). Records whose decisions are all ones or all zeros
are beyond the ladder's range and are dropped. The fitted values are written to the weights and
offset pins in Q10.4.

In the sign-off runs the ramp is converted by the real-number model (``model/wl_adc_model.sv``),
whose parameters are measured in the same run, at the same corner and mismatch draw: the step of
every node for a 1 and for a 0 and the input gain from the core with the extracted array, the
sampled capacitance and the switch's on-resistance from a step into the tracking core, the
comparator's offset from a bisection on the core, and its noise from ``.noise`` on the
preamplifier (an estimate). The converter bench then converts the eight test inputs on transistors
with those fitted weights.

Performance
-----------

Every figure below comes from ``.ci/run`` on a clean clone of commit 457e383 (``make test``, which
runs ``signoff run signoff/wl_dac.toml`` and ``signoff run signoff/wacon_ladder.toml`` with 8
jobs). The DAC array is simulated from its extracted layout (capacitance only) in every bench that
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
     - 0.857 LSB, slow_cold and fast_hot
     - transistors, extracted array
   * - The same in three mismatch samples
     - 1.5 LSB
     - 0.514 LSB, every sample
     - transistors, extracted array
   * - Raw code error with nominal radix-1.8 weights (printed beside, no limit)
     -
     - 40.1 LSB, sample 2
     - transistors, extracted array
   * - Model against transistors, noise off, same weights, same inputs
     - 1 LSB
     - 1 LSB, every corner and sample 2 (0 in samples 1 and 3)
     - model and transistors
   * - DNL, calibrated, five mismatch samples
     - 0.6 LSB
     - 0.488 LSB, sample 5 (no missing code)
     - model, extracted array
   * - INL, calibrated, five mismatch samples
     - 1 LSB
     - 0.430 LSB, sample 5
     - model, extracted array
   * - DNL and INL with nominal radix-1.8 weights (no limit)
     -
     - 1.47 and 24.8 LSB
     - model, extracted array
   * - SNDR at -1 dBFS, 450.07 kHz, calibrated, every corner
     - 56 dB (59 dB stretch)
     - 59.66 dB, fast_hot (59.94 typical, 60.12 slow_cold)
     - model, extracted array
   * - SNDR with nominal radix-1.8 weights (no limit)
     -
     - 30.2 dB, fast_hot
     - model, extracted array
   * - Comparator decision at 2.3 mV overdrive, -40 and 125 C
     - 8 ns
     - 0.854 ns, slow_cold at 125 C
     - schematic
   * - Comparator input noise at 125 C, an estimate from .noise on the preamplifier
     - 0.5 mV rms
     - 0.245 mV, fast_hot
     - schematic
   * - Sampler SFDR near Nyquist, typical (stretch)
     - 70 dB
     - 108.8 dB
     - schematic
   * - Analog power with reference charge, typical
     - 300 uW
     - 54.4 uW (40.7 slow_cold, 76.0 fast_hot)
     - transistors, extracted array
   * - DAC range, comparator offset included, every corner
     - 1.112 V
     - 1.1130 V, fast_hot
     - transistors, extracted array
   * - DAC range in three mismatch samples
     - 1.112 V
     - 1.1126 V, sample 2 (11.6 mV of offset)
     - transistors, extracted array
   * - Ladder common mode, step match, radix
     - 1 mV, 1%, 1.85 to 1.92
     - 0.858 mV, 0.174%, 1.8732 to 1.9128
     - extracted array
   * - Sampled charge against its line, a side, three corners and two supply crossings
     - 0.15 fC
     - 0.126 fC, slow_cold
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

The DAC range rows are met with little margin (1.0 mV at fast_hot and 0.6 mV in sample 2). A part
whose comparator offset lies three sigma out (about 20 mV) would have about 1.093 V of range at
fast_hot, short of 1.112 V; the design review keeps that case open. Inputs beyond the range give
all-ones or all-zeros decisions and saturate.

Error budget
------------

The budget comes from the bench ``model_sndr`` in the same run. Each source is measured on its own
on the 8192-point record at -1 dBFS (0.681 V rms). Quantization is the noise-off record decoded
with the weights from the measured steps, the residual weight error is the rms difference between
the fitted and the step weights over the same decisions, and kT/C and comparator noise are the
extra noise of a record with that source alone on, against the noise-off record. The last column
gives the model's own value of each noise source, from its equation.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source, mV rms (SNDR alone, dB)
     - typical
     - slow_cold
     - fast_hot
     - equation at fast_hot
   * - Quantization (last step and rounding)
     - 0.657 (60.3)
     - 0.658 (60.3)
     - 0.652 (60.4)
     -
   * - Residual weight error
     - 0.074 (79.2)
     - 0.072 (79.5)
     - 0.069 (79.8)
     -
   * - kT/C
     - 0.103 (76.4)
     - 0.096 (77.0)
     - 0.118 (75.2)
     - 0.132 (629 fF sampled, 125 C)
   * - Comparator noise
     - 0.194 (70.9)
     - 0.137 (73.9)
     - 0.258 (68.4)
     - 0.269 (0.245 mV at the preamplifier, gain 0.912)
   * - SNDR, every source on
     - 59.94 dB
     - 60.12 dB
     - 59.66 dB
     -
   * - SNDR, noise off, fitted weights
     - 60.43 dB
     - 60.39 dB
     - 60.43 dB
     -

Quantization dominates. The last DAC step (about 0.37 LSB of weight) and the rounding to 10 bits
quantize twice, so the noise-off record reaches about 60.4 dB rather than the 61.0 dB of an ideal
10-bit quantizer at -1 dBFS. kT/C and comparator noise are measured as differences of two
records, and their distance from the equation's value (up to 0.014 mV) shows the scatter of that
method.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - Power
     - Source
   * - Analog core and reference charge, typical (``converter``)
     - 54.4 uW
     - transistors, extracted array
   * - Interface buffers between logic and core, typical (``converter``, logic_buffer_uw)
     - 1.9 uW
     - transistors
   * - Control logic at 16 MHz, typical (tt_025C_1v80)
     - 138.2 uW
     - routed netlist
   * - Total, typical
     - 194.5 uW
     -

The logic's figure comes from ``make logic-power`` on commit 457e383. It is OpenSTA's report_power
on the routed layout of ``make logic-flow`` (with its SPEF), with switching activity from the logic
bench run on the routed netlist in Icarus with the kit's cell models (4987 pins from the VCD, 3
estimated). The activity covers the bench's last pin set, 34 conversions at 1 MS/s. The total splits
into 94.8 uW internal, 43.4 uW switching and 0.007 uW leakage, or 57.9 uW in the clock tree,
48.8 uW in the registers and 31.5 uW in the combinational logic.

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
array, with the model and benches of commit 457e383. That run gave a DNL of 0.43 LSB, an INL of
0.41 LSB and an SNDR of 59.94 dB.

.. image:: transfer_error.png

.. image:: dnl_inl.png

.. image:: spectrum.png

.. image:: wl_dac_layout.png

The DAC array is drawn by ``layout/wl_dac.py`` (493 by 100 um, 148 active units, 172 dummies and
two trims, the n ladder the mirror image of the p ladder about a row of dummies). The picture is
made by ``make layout-png``.
