wacon-ladder datasheet
======================

wacon-ladder is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 (sky130A) at 1.8 V, made to
sample phase current in a motor-control chip. Two bootstrapped NMOS switches sample the input on
the top plates of a sub-binary capacitive DAC, a bridge-connected ladder of 148 MIM units with a
radix near 1.87. Twelve comparisons on a double-tail comparator with a resistor-loaded
preamplifier resolve each sample, and the control logic forms the output code as the weighted sum
of the twelve decisions. The weights and an offset are pins. They are set by foreground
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

Conversion
----------

A conversion takes 16 clock cycles. The input is tracked in cycles 0 to 3 and sampled at the
rising edge that starts cycle 4. Decision j (1 to 12) is made in the low half of cycle 3 + j, and
decisions 1 to 11 each set one ladder node at the next rising edge. code and raw appear with
valid at the start of cycle 1 of the next conversion. After rst_n is released the first
conversion starts one cycle later, and its result is the first with valid high.

Calibration
-----------

The weights are fitted once per part, and again whenever the corner or the reference changes
enough to matter. A ramp over full scale (4096 conversions from -1.08 V to +1.08 V) is converted,
and the raw decisions are fitted by least squares to the ideal code of each input for the twelve
weights and the offset (``wacon/estimator.py``). Records whose decisions are all ones or all zeros
are beyond the ladder's range and are dropped. The fitted values are written to the weights and
offset pins in Q10.4.

In the sign-off runs the ramp is converted by the real-number model (``model/wl_adc_model.sv``),
whose parameters are measured in the same run, at the same corner and mismatch draw: the step of
every node for a 1 and for a 0 and the input gain from the core with the extracted array, the
sampled capacitance and the switch's on-resistance from a step into the tracking core, the
comparator's offset from a bisection on the core, and its noise from ``.noise`` on the
preamplifier (an estimate). The converter bench then converts the eight test inputs on transistors
with those fitted weights.
