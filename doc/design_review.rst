Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading of the plan and the
specification. The first converter was then reviewed from its netlists and from whole conversions
at three corners (cases R3.1 to R3.3). Each case below is a failure that was shown by reading,
arithmetic or simulation, with the fix that the design carries and the run that covers it. A case
that still fails says so.

Cases R4.1 to R4.10 and the tables of loads, crossings and mismatch below take their figures
from commit e9193cb: its clean-clone ``.ci/run`` (``signoff run`` on signoff/wl_dac.toml and
signoff/wacon_ladder.toml), and ``make crossings``, ``make mismatch-spread`` and ``make
range-spread`` on the same tree. wl_dac is simulated from its extracted layout (capacitance only),
the other blocks are schematics, and the model takes its parameters from those runs. The earlier
cases give the figures of the run when they were closed: unless an entry says otherwise, ``.ci/run``
on a clean clone of commit 457e383, and for figures marked schematic, commit fc758b9, before the
array was drawn. The circuits have changed since (the comparator, the sampler, node 1's drivers
and the array), so those figures describe the design of their day.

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
     - Full scale is +-1.08 V (LSB 2.109 mV). The ladder's parasitics come from the extracted
       array; the runs from the array to the samplers and join switches, outside it, are
       estimated at 3 fF a side in blocks/wl_adc.spice. The extracted loads exceed the plan's
       inner-node budget of 0.05 unit (see the table of loads below).
     - ``converter`` prints ``dac_range_v`` from the measured steps, gain and offset of its own
       draw; rows ``dac_range`` (every corner) and ``dac_range_mismatch`` (three samples) hold it
       to 1.112 V. Met on the extracted array with little to spare: 1.1130 V at fast_hot, 1.1226 V
       at typical, 1.1316 V at slow_cold, and 1.1126 V in sample 2, whose offset is 11.6 mV
       (1.149 V at fast_hot on the schematic with estimated wiring). ``model_linearity`` converts
       a ramp over +-1.3 V and counts a code that never appears as a DNL of -1: no code was
       missing in the five samples, and the calibration ramps dropped no clipped record. The
       estimator's test ``test_clipped_records_are_dropped_and_counted`` runs a ramp past both
       ends of the range.
   * - DR2
     - One control line for two drivers moves both top plates together, so every decision
       repeats the first.
     - high
     - Four lines (pa, pb, na, nb) per node, one buffer and one driver each.
     - Bench ``dac_steps`` moves every node both ways on the ladder alone. Rows
       ``dac_common_mode`` (at most 1 mV) and ``dac_step_match`` (at most 1%). Met on the
       extracted array: common mode 0.68 to 0.86 mV and step match 0.128 to 0.174% over the
       corners (0.0077 mV and 0.011% on the schematic; the rise comes from the two ladders'
       unequal wiring, see the design notes). The planted fault ``shared_driver_line`` ties
       each B driver to the A line in the schematic; it failed ``dac_common_mode`` on the
       schematic and now fails LVS against the drawn array (signoff/wl_dac.toml).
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
       eight conversions); row ``code_error_mismatch``. Bisection against conversions: 6.79 and
       6.94 mV (sample 1), 11.57 and 11.68 mV (sample 2), -4.23 and -4.19 mV (sample 3);
       ``code_error_mismatch`` met, worst 0.514 LSB.
   * - DR5
     - With the frame counter reset to cycle 0, the first frame samples with an empty boost
       capacitor and valid publishes reset-state decisions.
     - high
     - Reset holds sample low and ladder_rst high; cycle 0 starts one cycle after release; valid
       stays low until the first frame is complete.
     - ``tests/test_sar_frame.py`` checks the hold state, the extra cycle and the first valid
       pulse. ``converter`` powers up from zero and scores its first frame at -0.972 V at every
       corner. Row ``logic_reset`` (Icarus, reset at power-up and again in mid-conversion): no
       unknown output, no output off its hold state, and no valid before a whole frame.
   * - DR6
     - Radix 1.768 leaves a last step of 0.71 LSB and a DNL floor at the limit.
     - high
     - Bridge of 5 units; node 11 is trimmed to beta - 1 shunts with a 4 um MIM, so the last ratio
       stays near the others.
     - ``dac_steps`` rows ``dac_radix_low`` (at least 1.85) and ``dac_radix_high`` (at most 1.92).
       Met on the extracted array: 1.8732 (slow_cold) to 1.9128 (fast_hot). Without the trims
       the last ratio fell to 1.83. ``model_linearity`` prints the DNL with both noise sources
       off: 0.32 to 0.44 LSB over the five mismatch samples, against the plan's 0.45 LSB.
   * - DR7
     - Quantization budgeted as an ideal quantizer.
     - medium
     - Budget from a noise-off model run.
     - ``model_sndr`` prints the noise-off SNDR and the quantization noise with the step weights:
       60.43 / 60.39 / 60.43 dB and 0.657 / 0.658 / 0.652 mV at typical / slow_cold / fast_hot
       (the plan's 0.69 mV). The datasheet's error budget comes from the same runs.
   * - DR8
     - Eight frames score only seven codes, since each code appears one frame later.
     - medium
     - Eight frames plus two cycles; every input scored on its own valid strobe; raw figures use
       radix-1.8 weights.
     - ``converter`` fails when fewer or more than eight strobes appear
       (``tests/test_codes.py``). Each of the six converter runs (three corners, three samples)
       scored eight strobes, and the first frame after reset, at -0.972 V (ideal 51.2), gave code
       51 in all six.
   * - DR9
     - Preamplifier noise near the 0.5 mV limit with a low gain and a small output load.
     - medium
     - Gain near 10, 30 to 40 fF on each preamplifier output.
     - Rows ``comparator_noise`` and ``comparator_delay``. Met with the 5.6 by 1 um input pair:
       noise at most 0.245 mV (fast_hot), delay at most 0.854 ns (slow_cold, 125 C).
   * - DR10
     - Unit count.
     - low
     - 74 units a side plus two 4 um trim capacitors.
     - ``layout/wl_dac.py`` prints its count: 148 units in the ladders, 172 dummies in the ring,
       the centre row and one slot of each block, and the two trims, 322 MIM devices in all; the
       extraction takes about two seconds (``tests/test_layout.py`` checks the count).
   * - R2.1
     - A DAC range short of full scale passes every row, because every test input and the
       calibration ramp stay inside it.
     - high
     - ``dac_range_v`` is a row at every corner and in every mismatch sample.
     - Rows ``dac_range`` and ``dac_range_mismatch``, met (figures under DR1). Rows
       ``model_dnl`` and ``model_inl`` judge a ramp record that spans full scale, with a missing
       code counted as a DNL of -1 (0.488 and 0.430 LSB at worst, no missing code).
   * - R3.1
     - The comparator offset takes the range margin: the input pair (1.5 by 0.25 um) gave about
       13 mV rms, and a three-sigma part at fast_hot left about 1.110 V of range.
     - high
     - Input pair 3.5 by 0.8 um and latch first-stage pair 2 by 0.3 um (design notes). The
       preamplifier joins after sampling, so its larger input capacitance costs no range.
     - ``make offset-spread`` with the 3.5 by 0.8 um pair (30 seeds, schematic array, before the
       array was drawn): sigma 4.71 mV at slow_cold and 4.88 mV at fast_hot, means 0.42 and
       0.56 mV. On the extracted array the range was short in mismatch sample 2 (15.7 mV, 1.1082 V),
       so the pair is now 5.6 by 1 um, which took the three CI samples' offsets down by a factor
       of 0.72 to 0.75 (design notes). The 30-seed offset record was not run again for this pair.
       The converter's whole offset over ten seeds at typical (``make mismatch-spread``, below) has
       a mean of 0.43 mV and a standard deviation of 6.5 mV; at the mean plus or minus three sigma
       (19.8 mV) the range would be about 1.102 V at typical and 1.093 V at fast_hot, under
       1.112 V. This case stays open: the extracted array lost 36 mV of range against the
       schematic's estimate, and a part whose offset is three sigma out misses the range row.
   * - R3.2
     - About 20 fF of extra top-plate capacitance from the layout would use up the range margin at
       fast_hot.
     - medium
     - One block a node, the n half the mirror image of the p half about a row of dummies, one
       shared bottom plate for each node's bridge. The loads and their budgets are in the table
       below.
     - Redrawn array: top plates 4.23 fF of load (budget 7.2 fF) and every inner node 15.30 fF
       (budget 19.1 fF), alike on both ladders, with no coupling between the ladders. The first
       drawing had 9.6 / 10.6 fF on the top plates and 20.8 / 24.5 fF of load on the inner nodes.
   * - R3.3
     - The inner-node reset switches barely conduct at slow_cold, so a node can drift after a
       large input.
     - low
     - None needed for the codes. The switches sit beside their nodes in the drawn array.
     - ``converter`` prints the lowest and highest inner-node voltage after the supply ramp. On
       the extracted array: 0.391 to 1.387 V at fast_hot, 0.391 to 1.394 V at typical, 0.552 to
       1.322 V at slow_cold, and at fast_hot on 1.62 V 0.394 to 1.388 V (``make crossings``), inside
       the 0.2 to 1.98 V where no junction conducts at 125 C and no device is over its rating.
   * - R4.1
     - The range in mismatch was run at typical only. At fast_hot mismatch samples 1 and 2 gave
       1.1079 V and 1.1029 V, and 8 of 10 recorded seeds fell outside the offset window of the
       nominal span. The offset (6.5 mV rms over ten seeds) was larger than the input pair gives.
     - high
     - The preamplifier stores its own offset on two coupling capacitors while its inputs are
       parked at vcm in track (output offset storage, design notes), which left 0.62 mV rms in the
       budget by source at fast_hot. The park nmos is twice as wide, so the parked inputs settle at
       slow_cold. The range in mismatch has its own short bench (ladder_range, the steps and the
       offset bisection without the conversion) and the array is redrawn (R4.3).
     - Row ``dac_range_mismatch`` (bench ``ladder_range``, three fixed-seed samples at typical,
       slow_cold and fast_hot): nine values from 1.1417 V (fast_hot, sample 3) to 1.1542 V, met with
       29.7 mV of margin; the offsets of the samples lie within 0.44 mV at fast_hot. Row ``dac_range``
       (``converter``): 1.1421 V at fast_hot, 1.1492 V typical, 1.1543 V slow_cold. ``make range-spread``, 30 fixed seeds
       at fast_hot: 1.1409 to 1.1422 V, mean 1.1417 V, sigma 0.30 mV, mean less three sigma
       1.1408 V against 1.112 V; offsets -1.10 to +0.71 mV, sigma 0.47 mV.
       Extracted array, schematic core, clean-clone CI of commit e9193cb.
   * - R4.2
     - The sampler's long delay inverter threw its own output to -0.65 V and +2.43 V on every
       sample, and no bench read device voltages.
     - high
     - The delay stage drives a 34 fF MIM load, several times the charge that its long devices
       throw. The stress bench reads every MOSFET of the core through power-up and six frames
       with the pins at both rails and at full scale.
     - Bench ``stress`` at typical, slow_cold and fast_hot (CI of commit e9193cb) and at slow_cold
       on 1.98 V (``make crossings``): no sampler device takes more than 2.182 V, and the delay node
       is not among the eight worst devices at any of them. Row ``stress_forward`` is met: 0.296 V
       at worst (typical, sampler well), 0.288 V at slow_cold on 1.98 V. Row ``stress_voltage`` is
       not met, 2.442 V at fast_hot and 2.404 V at slow_cold on 1.98 V, and stands in
       signoff/pending: the top plates pass a rail by half the first step when both pins sit at
       it, which the comparator's input pair and the join, park and sampler switches take (design
       notes, Device stress). The planted fault ``delay_load_left_out`` stands in signoff/pending
       with its row. After the mend ``join_charge`` gives 0.113 / 0.126 / 0.052 fC at typical /
       slow_cold / fast_hot, 0.123 fC at slow_cold on 1.98 V and 0.034 fC at fast_hot on 1.62 V;
       the sampler's SFDR is 106.7 dB at typical.
   * - R4.3
     - The range leaned on an extraction that counts Magic's coupling between each unit's metal4
       patch and its bottom plate, and the inner nodes carried three times the plan's load.
     - high
     - The array is redrawn as two mirrored halves about a row of dummies, with one shared
       bottom plate for each node's bridge (README, Drawn array). The unit is extracted alone
       (``make lone-unit``: 5.83 fF from patch to plate, 3.9% of the kit's unit at typical), and
       the bench ladder_range_no_patch characterises the core with that coupling removed.
     - Every inner node now carries 15.30 fF and each top plate 4.23 fF, within the budgets that
       the drawn unit gives (table below). Row ``dac_range_no_patch`` (fast_hot, the coupling taken out): 1.1397 V against
       1.1421 V with it, so the margin without it is 27.7 mV (CI of commit e9193cb).
   * - R4.4
     - Common mode 0.86 mV and step match 0.16%, from an asymmetric array.
     - medium
     - Mirrored halves with identical wiring, every free slot a dummy, a 2 um ring gap all round,
       node-1, reset and vcm lines drawn the same for both ladders.
     - Row ``dac_common_mode``: 0.351 mV at worst (fast_hot), 65% below the 1 mV limit. Row
       ``dac_step_match``: 0.011% at worst (fast_hot), 99% below 1%. Radix 1.8636 to 1.8946
       (CI of commit e9193cb, extracted array).
   * - R4.5
     - The bootstrap cascode took 2.38 to 2.68 V with an input pin near vdda, and the datasheet
       stated no absolute input range.
     - medium
     - A pmos pull-up holds the cascode's source at vdda during track, so the cascode takes at
       most the input. The datasheet gives each pin's absolute range (vss to vdda) beside full
       scale.
     - Bench ``stress``: the bootstrap cascode is not among the eight worst devices at any corner
       or at slow_cold on 1.98 V (CI of commit e9193cb and ``make crossings``). The datasheet's
       Operating conditions give each pin's absolute range and what the top plates take when both
       pins sit near one rail.
   * - R4.6
     - The model agreed with the transistors with no margin: two inputs lie 0.014 LSB from a
       rounding half, and the transistors were about 0.08% steeper than the model.
     - medium
     - The gain moved by 0.05% with the simulator's tolerances (design notes). The
       characterisation now runs at reltol 1e-4 and chgtol 1e-16, reads the gain where the first
       decision is made with the logic's edges, and aims the nulled steps from the run's own
       first readings. ``converter`` prints model_sum_error_lsb, the largest difference of the
       unrounded weighted sums.
     - Row ``model_agreement``: 0 LSB at every corner and in every sample. The unrounded
       weighted sums differ by 0 LSB at every corner and in samples 1 and 2, and by 0.375 LSB in
       sample 3 (CI of commit e9193cb).
   * - R4.7
     - The error budget did not add up (0.697 mV of parts against 0.685 mV in the record).
     - low
     - The budget is the noise-off record with the fitted weights plus kT/C and comparator noise
       at the rms that the model injects, and the weight residue is printed as a difference.
     - Row ``model_budget`` (at most 1%): 0.64% / 0.30% / 0.77% at typical / slow_cold / fast_hot, on records of 65536 conversions.
       On the 8192-point SNDR record the figure moved from +0.03% to +1.35% with the noise seeds
       and missed at typical (design notes, Error budget that did not add up). CI of commit
       e9193cb.
   * - R4.8
     - Missing codes were counted with noise on, which hid a code that a planted weight error
       left out.
     - low
     - ``model_linearity`` also counts missing codes on a noise-off ramp.
     - Row ``model_missing_codes`` (none allowed, five samples): none in any of the five samples with noise off or on (CI of commit e9193cb).
       ``tests/test_model_linearity.py`` plants 1.5 LSB on the first weight of an ideal ladder
       in the model and finds code 513 missing with noise off.
   * - R4.9
     - The control logic draws 138 uW, mostly clock, and the comparator clock's gate has no
       gating check.
     - medium
     - Covered by later work on the logic (asynchronous mode and low-power logic).
     - Not covered yet. The logic is unchanged, and its power in the datasheet is still 138.2 uW.
   * - R4.10
     - The documents said that only a part three sigma out would miss the range, DR10 counted the
       dummies wrongly and R3.2 left out a budget.
     - low
     - The README, datasheet and this table take their figures from the runs that they name.
     - DR10 and R3.2 above give the redrawn array's counts and budgets. The README's Results, the datasheet and this table name the run of each figure
       (the clean-clone CI of commit e9193cb, ``make crossings``, ``make mismatch-spread`` and
       ``make range-spread`` on the same circuits) and say whether it is extracted or schematic.
       The range margins are stated as measured (R4.1).

Extracted loads
---------------

Loads of each ladder net in the redrawn array (``python3 -m wacon.parasitics`` on the netlist of
``signoff extract signoff/wl_dac.toml wl_dac``, the extraction that signoff simulates). A coupling
to the other ladder would count twice in the load, because the ladders move apart; couplings within
a ladder and to the drivers' outputs change the weights, which calibration measures, and are left
out. The second load column has Magic's patch-to-plate coupling taken out (``make lone-unit``, and
the README's section on the drawn array), which changes only node 11, whose termination units have their bottom plates on vss.

The budgets come from the unit as drawn and extracted alone: 2.39 fF from its bottom plate and
1.03 fF from its top plate to the substrate, and 0.41 fF from the trim's top plate. A top plate
holds its two shunt tops and the five bridge tops to node 2 (7.2 fF), an inner node those and the
five bottom plates of the bridge that feeds it (19.1 fF), and node 11 also its two termination tops
and the trim (21.6 fF). These are the loads of the node's own plates drawn apart and unwired, so
the shared bridge plate must save what the wiring and the neighbours add. The plan's 7.5 fF on
nodes 2 to 4 lies below the bottom plates alone (12.0 fF) and cannot be met with this unit. The
top plate's 20 fF in the plan also covers the sampler and the join switch, which wl_adc estimates
at 3 fF a side outside the array.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss, fF
     - To the other ladder, fF
     - Load, fF
     - Load without patch coupling, fF
     - Budget, fF
   * - topp
     - 4.23
     - 0.00
     - 4.23
     - 4.23
     - 7.2
   * - p2
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p3
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p4
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p5
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p6
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p7
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p8
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p9
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p10
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - p11
     - 28.87
     - 0.00
     - 28.87
     - 16.00
     - 21.6
   * - topn
     - 4.23
     - 0.00
     - 4.23
     - 4.23
     - 7.2
   * - n2
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n3
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n4
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n5
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n6
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n7
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n8
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n9
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n10
     - 15.30
     - 0.00
     - 15.30
     - 15.30
     - 19.1
   * - n11
     - 28.87
     - 0.00
     - 28.87
     - 16.00
     - 21.6

Crossings
---------

``make crossings`` ran each block's shortest bench once at the four crossings of the ranges, on the
extracted array (commit e9193cb): the converter at fast_hot on 1.62 V and the stress bench at
slow_cold on 1.98 V, where each was weakest before. Every row was met at every crossing except
stress_voltage at slow_cold on 1.98 V (2.404 V on the comparator's input pair, the cause given
under R4.2), so the target ends with an error. The ss_passives_low run of ``join_charge`` also
covers 1.62 and 1.98 V (0.1243 and 0.1222 fC), and the ff_passives_high one 0.0432 and 0.0624 fC.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold at 1.98 V
     - fast_hot at 1.62 V
     - ss_passives_low
     - ff_passives_high
   * - comparator_delay, ns (8)
     - 0.6681
     - 0.6793
     - 0.8361
     - 0.5522
   * - comparator_noise, mV (0.5)
     - 0.1996
     - 0.2594
     - 0.2706
     - 0.1967
   * - sampler SFDR, dB (70, stretch)
     - 102.4
     - 93.51
     - 115.5
     - 96.85
   * - dac_common_mode, mV (1)
     - 0.2769
     - 0.3510
     - 0.3542
     - 0.2744
   * - dac_step_match, % (1)
     - 0.00015
     - 0.00087
     - 0.01095
     - 0.01048
   * - dac_radix_low (1.85)
     - 1.8636
     - 1.8662
     - 1.8665
     - 1.8636
   * - dac_radix_high (1.92)
     - 1.8876
     - 1.8946
     - 1.8947
     - 1.8875
   * - join_charge, fC (0.15)
     - 0.1228
     - 0.0342
     - 0.1243
     - 0.0624
   * - stress_voltage, V (2.0, own row)
     - 2.404, not met
     - not run
     - not run
     - not run
   * - stress_forward, V (0.3, own row)
     - 0.2881
     - not run
     - not run
     - not run

At fast_hot on 1.62 V the converter gave a code error of 0.514 LSB (row code_error_typical, 1.5 LSB,
judged here although the specification sets it at typical alone), model agreement 0 LSB with the
unrounded sums 0.44 LSB apart, 65.8 uW, and a range of 1.1419 V. Outside signoff, a deck gave the
sampler's on-resistance as 274 ohm at fast_hot on 1.62 V with the input at 1.5 V (design notes, Sampler).

Mismatch spread
---------------

``make mismatch-spread`` converted the eight inputs at typical for seeds 1 to 10 on commit
e9193cb, with the extracted array, and the target passed. Every sample met the code-error, range
and model-agreement rows (the model's codes equal the transistors' in every sample; the unrounded
sums differ by at most 0.44 LSB). The worst range is 1.1479 V (seed 10). The offsets have a mean
of -0.13 mV and a standard deviation of 0.45 mV over the ten seeds, against 6.5 mV before the
preamplifier stored its own offset (commit 65b1922). The analog power runs from 71.0 to 76.7 uW.

.. list-table::
   :header-rows: 1

   * - Sample (seed)
     - Code error, LSB
     - Range, V
     - Offset by bisection, mV
     - Offset over the conversions, mV
   * - 1
     - 0.5143
     - 1.1492
     - -0.1465
     - -0.1010
   * - 2
     - 0.4857
     - 1.1489
     - -0.3613
     - -0.3482
   * - 3
     - 0.5143
     - 1.1489
     - -0.2832
     - -0.1934
   * - 4
     - 0.4857
     - 1.1485
     - 0.4785
     - 0.5115
   * - 5
     - 0.5143
     - 1.1491
     - -0.1855
     - -0.1276
   * - 6
     - 0.5143
     - 1.1492
     - -0.1855
     - -0.1744
   * - 7
     - 0.5143
     - 1.1483
     - 0.6152
     - 0.6169
   * - 8
     - 0.5143
     - 1.1490
     - -0.1270
     - 0.0333
   * - 9
     - 0.5143
     - 1.1491
     - -0.0293
     - 0.0819
   * - 10
     - 0.5143
     - 1.1479
     - -1.0254
     - -1.0837
