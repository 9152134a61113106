Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading of the plan and the
specification. Each case below is a failure that was shown by reading and arithmetic on the plan,
with the fix that the design carries and the run that covers it. The results are from the spec
table and the bench logs of ``.ci/run`` on a clean clone of commit fc758b9 (``signoff run``, every
bench at its corners), all schematic simulations; a case that still fails says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - Full scale at the reference leaves the ladder short of range once parasitics are counted,
       so a full-scale input reads low and the end codes are missing.
     - high
     - Full scale is +-1.08 V (LSB 2.109 mV). The ladder's parasitics are estimated on the
       schematic (2 fF of substrate capacitance per bridge bottom plate and 3 fF of wire on each
       inner node, 6 fF of wire on each top plate).
     - ``converter`` prints ``dac_range_v`` from the measured steps, gain and offset of its own
       draw; rows ``dac_range`` (every corner) and ``dac_range_mismatch`` (three samples) hold it
       to 1.112 V. Met: at least 1.149 V over the corners (fast_hot) and 1.128 V over the samples (sample 2).
   * - DR2
     - One control line for two drivers moves both top plates together, so every decision
       repeats the first.
     - high
     - Four lines (pa, pb, na, nb) per node, one buffer and one driver each.
     - Bench ``dac_steps`` moves every node both ways on the ladder alone. Rows
       ``dac_common_mode`` (at most 1 mV) and ``dac_step_match`` (at most 1%). Met: common mode
       at most 0.0077 mV and step match at most 0.011% over the corners. The planted fault
       ``shared_driver_line`` ties each B driver to the A line and fails ``dac_common_mode``; it
       was caught in the same run.
   * - DR3
     - A static preamplifier wired to the top plates holds less gate charge at full scale than at
       balance, which bends the transfer by several LSB near full scale.
     - high
     - Join switches open during track, preamplifier inputs parked at vcm, break-before-make from
       sample. The join and park switches are lvt pairs, because standard devices leave a dead
       band around vcm at slow_cold. The sampler's own turn-off charge then dominated the bow,
       and its gate pull-down now turns on sharply at every corner (see the design notes).
     - Bench ``join_charge`` returns each sampled top plate to vcm through an ideal bench switch
       into an ideal charge amplifier and fits the charge against the input a side; row
       ``join_charge`` (at most 0.15 fC) at every corner. Met after three attempts (design notes): 0.105 / 0.129 / 0.097 fC a side at typical /
       slow_cold / fast_hot, and 0.012 / 0.007 / 0.005 fC for half the difference of the sides.
   * - DR4
     - A comparator offset measured in a separate deck belongs to another mismatch draw.
     - high
     - Every deck of the converter bench has the identical core as its first instance. The
       threshold comes from a bisection in such a deck.
     - ``converter`` prints ``offset_mv`` (bisection) and ``offset_conversion_mv`` (mean over the
       eight conversions); row ``code_error_mismatch``. Bisection against conversions: 8.72 and 8.72 mV (sample 1), -26.24 and -26.15 mV
       (sample 2), -4.25 and -4.33 mV (sample 3); ``code_error_mismatch`` met, worst 0.80 LSB.
   * - DR5
     - With the frame counter reset to cycle 0, the first frame samples with an empty boost
       capacitor and valid publishes reset-state decisions.
     - high
     - Reset holds sample low and ladder_rst high; cycle 0 starts one cycle after release; valid
       stays low until the first frame is complete.
     - ``tests/test_sar_frame.py`` checks the hold state, the extra cycle and the first valid
       pulse. ``converter`` powers up from zero and scores its first frame at -0.972 V at every
       corner. The Icarus reset row ``logic_reset`` is not built yet.
   * - DR6
     - Radix 1.768 leaves a last step of 0.71 LSB and a DNL floor at the limit.
     - high
     - Bridge of 5 units; node 11 is trimmed to beta - 1 shunts with a 4 um MIM, so the last ratio
       stays near the others.
     - ``dac_steps`` rows ``dac_radix_low`` (at least 1.85) and ``dac_radix_high`` (at most 1.92).
       Met: 1.8627 (slow_cold) to 1.8917 (fast_hot). The noise-off DNL comes with the model, which is not built yet.
   * - DR7
     - Quantization budgeted as an ideal quantizer.
     - medium
     - Budget from a noise-off model run.
     - The model is not built yet.
   * - DR8
     - Eight frames score only seven codes, since each code appears one frame later.
     - medium
     - Eight frames plus two cycles; every input scored on its own valid strobe; raw figures use
       radix-1.8 weights.
     - ``converter`` fails when fewer or more than eight strobes appear
       (``tests/test_codes.py``). Each of the six converter runs (three corners, three samples) scored eight strobes;
       the first frame after reset, at -0.972 V (ideal 51.2), gave code 51 in five and 52 in one.
   * - DR9
     - Preamplifier noise near the 0.5 mV limit with a low gain and a small output load.
     - medium
     - Gain near 10, 30 to 40 fF on each preamplifier output.
     - Rows ``comparator_noise`` and ``comparator_delay``. Met: noise at most 0.270 mV (fast_hot), delay at most 0.750 ns (slow_cold, 125 C).
   * - DR10
     - Unit count.
     - low
     - 74 units a side plus two 4 um trim capacitors.
     - The layout script's count, when the array is drawn.
   * - R2.1
     - A DAC range short of full scale passes every row, because every test input and the
       calibration ramp stay inside it.
     - high
     - ``dac_range_v`` is a row at every corner and in every mismatch sample.
     - Rows ``dac_range`` and ``dac_range_mismatch``, met (figures under DR1). The model's
       linearity record over full scale, with a missing code counted as a DNL failure, comes with
       the model and is listed in signoff/pending.
