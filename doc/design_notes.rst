Design notes
============

Each entry is a failure met while the design was brought up, with its cause and the fix that is
now in the design. Figures name the bench that showed them. They come from schematic simulations,
except in the section on the drawn array, whose figures come from the extracted array.

Comparator
----------

Wrong decisions at 2.3 mV overdrive
   With a standard-threshold input pair the preamplifier's output common mode sat near 1.05 V. The
   latch's first stage then discharged in about 50 ps, before the clock inverter had turned on the
   second stage's tail, and the preamplifier's 23 mV was lost (bench ``comparator``, typical,
   -40 C). The input pair is now ``nfet_01v8_lvt``, which lowers the common mode to about 0.85 V,
   and the first-stage tail is 1 um by 0.5 um, which slows the integration. Either change alone
   was enough.

Tail in triode
   The standard-threshold pair needed so much gate voltage that the tail node sat at 0.07 to
   0.11 V and the tail delivered about 17.6 uA. The low-threshold pair and a 16 um by 1 um mirror
   leave the tail node at 0.15 V at slow_cold.

Output capacitance at its floor
   A 3.5 um square MIM gave 25.4 fF on each preamplifier output at fast_hot (capacitors low). It is
   now 3.8 um square, 29.5 fF at fast_hot.

Offset from the input pair
   The first input pair (``nfet_01v8_lvt`` 1.5 um by 0.25 um) gave 12.4 mV rms of offset at the
   core's first decision over 30 fixed seeds at slow_cold and fast_hot (``make offset-spread``).
   The offset is calibrated out of the codes, but the DAC range pays for it, and at three sigma
   the range at fast_hot fell to 1.111 V, under the 1.112 V row. The kit's matching figure for the
   lvt device predicts 12.6 mV for that area. The pair is now 3.5 um by 0.8 um, about 26 fF of
   input capacitance a side, which the plan allows because the preamplifier joins after sampling.

Latch offset after the pair was enlarged
   With the larger pair the latch's first stage (1 um by 0.15 um) added 2.0 mV rms referred to the
   input, about twice what its mismatch over the preamplifier's gain of 11 predicts, and a third of
   the total. At 2 um by 0.3 um it adds 0.64 mV. The core's offset is now 4.71 mV rms at slow_cold
   and 4.88 mV at fast_hot, the worst delay rose from 0.75 ns to 0.84 ns, and the core's gain fell
   from 0.970 to 0.940 at fast_hot with the span unchanged.

Offset of a mismatch sample against the extracted range
   On the extracted array the range has about 10 mV to spare at typical, and mismatch sample 2
   drew 15.7 mV of offset with the 3.5 um by 0.8 um pair, so its range was 1.1082 V, under the
   1.112 V row (``.ci/run`` on a clean clone of commit a3ac743). The pair is now 5.6 um by 1 um:
   the same sample draws 11.6 mV and its range is 1.1123 V, and samples 1 and 3 went from 9.9 and
   -5.6 mV to 7.0 and -4.2 mV (``signoff sim signoff/wacon_ladder.toml converter --corner typical
   --samples 3``). The worst delay is 0.854 ns (slow_cold, 125 C), the noise estimate 0.245 mV
   (fast_hot) and the sampled charge 0.126 fC (slow_cold), from the same command for comparator,
   comparator_noise and join_charge at the three corners.

Offset taken from the DAC range
   The range row counts the comparator's offset against the ladder's span, and at fast_hot the
   nominal span leaves an offset window of only -0.8 to +2.8 mV. Over five fixed seeds the
   core's first decision drew 6.85, 11.90, -4.23, 0.71 and 3.94 mV at fast_hot (6.10 mV standard
   deviation) and 7.90, 11.10, -4.17, 0.63 and 4.11 mV at slow_cold (5.99 mV), so most parts
   missed the window (``signoff sim benches/review.toml offset --samples 5``, commit 11ef56c).

   The offset was budgeted by sensitivity (bench ``offset_budget`` of benches/review.toml). In a
   copy of the core without mismatch, one device at a time takes a shift of its own mismatch
   sigma, a source in series with its gate or, for a load resistor, a longer body. The core's
   first-decision bisection (+-40 mV in 14 rounds, 5 uV) gives the move, the device's partner on
   the other side counts the same, and the groups add in quadrature. Each sigma comes from the
   kit's matching constants (5.456 mV um for the lvt nmos, 3.356 for the nmos, 5.856 for the
   pmos, 2.06% um for the body of the high poly resistor). The kit's standard nmos model
   multiplies its whole threshold shift by factors of length and width, so a 0.5 by 0.15 um
   device draws 44 mV, 3.6 times what its area gives. Before storage each move was read from a
   shift one way. After it, each is read from shifts both ways, because the inserted source alone
   moved the zeroed comparator's threshold by about 80 uV. The budget at fast_hot is as follows.

   .. list-table::
      :header-rows: 1

      * - Source
        - Before (commit 11ef56c)
        - With output offset storage
      * - Input pair (5.6 by 1 um, lvt)
        - 3.63 mV
        - 0.00 mV
      * - Load resistors
        - 0.49 mV
        - 0.00 mV
      * - Latch first stage
        - 0.88 mV
        - 0.42 mV
      * - Latch second stage
        - 0.25 mV
        - 0.35 mV
      * - Latch output inverters and SR latch
        - 0.00 mV
        - 0.03 mV
      * - Zeroing switches
        - none
        - 0.01 mV
      * - Join switches
        - 0.15 mV
        - 0.17 mV
      * - Park switches
        - 0.02 mV
        - 0.14 mV
      * - Samplers
        - 0.10 mV
        - 0.20 mV
      * - Total, rms at the core's input
        - 3.78 mV
        - 0.62 mV

   The budget leaves no unexplained part. A mismatch run that isolates blocks confirmed it on the
   same five seeds at fast_hot: with ``.param MC_MM_SWITCH=0`` inside every subcircuit but one,
   each device keeps its own draw, and the comparator alone gave 6.98, 12.30, -4.17, 0.95 and
   4.19 mV. The samplers gave at most 0.27 mV, the array 0.03 mV, the core's own switches 0.38 mV
   and the standard cells 0.46 mV. The draws of the pair, read with ``@m...[delvto]``, times the
   budget's sensitivities predict 6.90, 12.02, -3.85, 0.81 and 4.06 mV. The pair's difference
   lay 2.2 and 3.1 sigma out in seeds 1 and 2, so the 6.5 mV rms over ten seeds was a small
   sample. The expected spread is 3.8 mV, still too much for the window.

Choice of the cancellation
   Two ways of taking the offset off the range were compared.

   .. list-table::
      :header-rows: 1

      * - 
        - Output offset storage
        - Trim set by the calibration
      * - Offset left
        - 0.62 mV rms (latch, switches, samplers)
        - one trim step over the square root of 12, plus the drift after calibration
      * - Drift with temperature
        - stored again in every track phase
        - up to 1.05 mV between slow_cold and fast_hot on the same seed, not followed
      * - Noise
        - the level frozen at the end of zeroing, 0.06 to 0.08 mV in quadrature
        - none added
      * - Power
        - none; the bias is tapped from the existing bias resistor and the phase is park
        - a current trim DAC of a few microamperes and its register
      * - Area
        - two 7 um MIM squares, a 3.8 um one, two switches
        - about six binary trim legs, six register bits
      * - Interfaces
        - one comparator port (zero)
        - six trim lines through wl_adc from wl_sar, and a calibration step that bisects the trim
          code

   Offset storage was chosen. It needs no extra phase, because the preamplifier's inputs are
   already parked at vcm during track, and it follows the drift.

Output offset storage
   Each preamplifier output reaches the latch's first stage through a coupling capacitor (MIM,
   7 by 7 um, about 100 fF, bottom plate on the preamplifier). While zero (the core's park) is
   high, an lvt nmos switch holds each latch input at vbias, so each capacitor stores its side of
   the preamplifier's output at zero input, offset times gain included. vbias is a tap on the
   existing bias resistor: two resistors of a load's size at a quarter of the tail current drop
   what a load drops at half of it, and vbias sits 8 to 43 mV above the preamplifier's output
   level over the three corners at -40 and 125 C. A 3.8 um MIM holds it while the switches
   close.

   .. list-table::
      :header-rows: 1

      * - Port
        - Direction
        - Function
      * - inp, inn
        - in
        - preamplifier inputs (cinp, cinn in wl_adc)
      * - clk
        - in
        - high to evaluate, low to reset the latch
      * - zero
        - in
        - high to store the preamplifier's offset, with inp and inn at vcm (park in wl_adc)
      * - outp, outn
        - out
        - SR latch outputs, held through reset
      * - vdda, vss
        - supply
        - analog supply and ground

   The coupling capacitors pass 0.95 of the swing against the latch gates. While the switches are
   closed they load each preamplifier output with their full value, which limits the noise that
   the opening switches freeze. The comparator_noise deck adds that frozen noise in quadrature:
   a second ``.noise`` run with zero high reads the whole noise across the latch inputs and refers
   it through the preamplifier's gain and the coupling, because ``.noise`` does not see sampled
   noise. The comparator bench now zeroes for 250 ns with both inputs at vcm before its four
   evaluations, as the core does in track.

   The preamplifier's own offset (3.6 mV rms at the core's input) times its gain of 11.3 is about
   40 mV across its outputs, against a swing of about 0.9 V a side, so it never saturates on its own offset. The
   bench ``comparator_hold`` of benches/review.toml zeroes, decides +2.3 mV, holds 1.08 V or 0.2 V
   for ten decisions and decides +2.3 mV again. The stored level moved by 0.031, 0.144 and
   0.042 mV referred to the input at typical, slow_cold and fast_hot (leakage and kickback
   together), well under the 2.1 mV LSB.

Zeroing switches too weak at slow_cold
   With standard nmos switches of 0.42 by 0.15 um the estimate at slow_cold, 125 C was 0.265 mV,
   0.157 mV of it frozen at the end of zeroing. Their thermal noise floor showed about 108 kohm,
   so the latch inputs followed the preamplifier's noise up to tens of megahertz. The switches are
   now ``nfet_01v8_lvt`` 0.84 by 0.15 um, and the frozen noise fell to 0.080 mV. Off with vss on
   the gate, they lose 0.04 mV of stored level over ten large decisions at fast_hot.

First latch stage after storage
   With storage, the first stage of 2 by 0.3 um was the largest remainder (0.67 mV rms over five
   seeds at fast_hot). At 4 by 0.3 um the spread fell to 0.56 mV and the worst delay rose from
   0.719 to 0.781 ns (slow_cold, 125 C).

Park switches settling at slow_cold
   Storage makes the core's park switches part of the offset. Any part of a preamplifier input
   that the park has not brought to vcm by the end of track is stored with the gain and then
   mostly disappears when the input joins the 646 fF top plate, so about 93% of the park's
   residue becomes offset where before only about 7% did. At slow_cold the lvt park nmos alone
   conducts, and from the offset bench's start (inputs at 0.69 V after the operating point) it
   left 1.7 mV between the two inputs after 200 ns. Its sensitivity at slow_cold (the
   ``offset_budget`` method run for the park, join and latch devices alone) is 2.0 mV rms, and
   the five seeds at slow_cold gave 1.88, -0.11, 0.54, 1.32 and -3.72 mV (2.20 mV). With a 1 us
   track the same seed 5 gave -0.91 mV. In conversion the inputs start each track near vcm, and
   at typical the bisection and the conversion agree (``offset_mv`` 0.05 to 0.22 mV and
   ``offset_conversion_mv`` 0.07 to 0.17 mV over three seeds). A wider park nmos or a longer
   track is open for the core. Wider zeroing switches and vbias 0.1 V lower did not change the
   slow_cold spread (2.38 mV).

Latch inputs above the supply
   The precharge edge kicks the latch inputs through the first stage's gate-drain capacitance.
   After a full-scale decision at fast_hot (1.98 V supply) they reach 2.19 V (bench
   ``comparator_hold``). In the design before storage the same gates, then the preamplifier
   outputs, reached 2.16 V in the same sequence. Both exceed 2.0 V and remain open for the stress
   bench. A vbias 0.1 V lower takes about 0.1 V off, at some cost in first-stage speed.

Results with output offset storage
   Schematic core and comparator, extracted array. Before is commit 11ef56c.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - Offset, 5 seeds, fast_hot (bench ``offset``)
        - 6.10 mV
        - 0.56 mV (0.40, -0.09, 0.17, -0.17, -1.06)
      * - Offset, 5 seeds, slow_cold
        - 5.99 mV
        - 2.20 mV, see the park entry above
      * - comparator_delay, worst (slow_cold, 125 C)
        - 0.854 ns
        - 0.781 ns
      * - comparator_delay, typical / fast_hot at 125 C
        - 0.591 / 0.435 ns
        - 0.604 / 0.492 ns
      * - comparator_noise, typical / slow_cold / fast_hot
        - 0.230 / 0.220 / 0.245 mV
        - 0.226 / 0.223 / 0.237 mV
      * - converter, typical: code_error, model_error, dac_range_v, power_uw
        - 0.514 LSB, within 1 LSB, 1.1223 V, 54.4 uW (recorded above, not rerun)
        - 0.514 LSB, 1 LSB, 1.1226 V, 54.3 uW
      * - converter, typical, seeds 1 to 3: dac_range_v
        - 1.1123 V at worst (seed 2, recorded above)
        - 1.1223, 1.1224, 1.1229 V
      * - converter, typical, seeds 1 to 3: code_error, model_error, power_uw
        - not rerun
        - 0.514, 0.514, 0.857 LSB; 0, 0, 1 LSB; 52.9, 57.0, 56.0 uW
      * - join_charge, typical / fast_hot
        - 0.110 / 0.092 fC
        - 0.123 / 0.108 fC

   The sampled charge rose by about 0.015 fC, because the preamplifier's input charge at joining
   now sees floating latch inputs, and stays within the 0.15 fC row. The converter at slow_cold
   and fast_hot, and its range in mismatch at those corners, were not run after the change.

SR latch stack nodes below ground
   The SR latch was a nand pair, with the set input (sb_p, sb_n) on the upper nmos of each stack and
   the other output on the lower one. When an output rose, its set input turned the upper device
   off first, and the other output then fell on the lower device's gate while the stack node
   floated at ground. Every flip pushed that node below ground, by 0.04 to 0.12 V in ordinary
   decisions and by 0.23 to 0.27 V at typical in the first decision of the frames with both pins
   at one rail, where the preamplifier's inputs are tied. There lat_p and lat_n rose together to
   about 0.85 V, the output inverters' threshold, and stayed there for about 0.3 ns before one side
   won. Both set inputs fell part way, and the losing output fell late, after the upper device had
   turned off. The upper device of the risen output then took the supply plus the undershoot. With
   the time step held to 5 ps the node still fell to -0.21 V, so the bench's 0.1 ns step is not the
   cause. Swapping the two gates of each stack moved the fault to repeated decisions, in which the
   set input falls at the rail while the low output holds the upper device off (0.08 to 0.29 V
   below ground at typical, a copy of the ``stress`` deck run over its first two frames).

   The latch now has no series devices. Each output is set by a pmos on its own set input, reset by
   an nmos that an inverter drives from the other side's set input (win_p, win_n), held high by a
   pmos on the other output as in the nand pair, and held low by a weak nmos (0.42 by 0.5 um) on
   the other output, which the set pmos overcomes. Every device runs from an output to a rail.
   The decision is 20 ps slower at slow_cold, 125 C.

   The held state does not reach the next decision through the new latch either. In a deck of one
   comparator outside the project (typical), a decision at +-50 mV moves the threshold of the next
   one by +-130 uV, and the two latches agree within 0.5 uV. That shift comes from the front end.

   .. list-table:: Schematic, before is commit adf62fd
      :header-rows: 1
      :widths: 40 30 30

      * - Figure (bench, corner)
        - Before
        - After
      * - SR latch, largest voltage and forward bias (``stress``, typical)
        - 2.067 V, 0.267 V (xmsn3, both pins at vss)
        - under 1.998 V and 0.245 V, off the bench's list
      * - the same, slow_cold
        - 1.854 V (xmsn1, both pins at vdd)
        - under 1.818 V and 0.247 V, off the list
      * - the same, fast_hot
        - 2.253 V, 0.274 V (xmsn1 and xmsn3, first decision after a rail)
        - 2.001 V, 0.009 V
      * - the same, slow_cold at 1.98 V (``stress`` of benches/review.toml)
        - 2.342 V, 0.362 V (xmsn3, both pins at vdd, the same deck with the nand pair)
        - 2.006 V, 0.010 V
      * - ``stress_voltage``, ``stress_forward`` (typical / slow_cold / fast_hot)
        - 2.210, 0.317 / 1.963, 0.302 / 2.450, 0.426 V
        - 2.210, 0.317 / 1.962, 0.302 / 2.450, 0.426 V
      * - comparator_delay at -40 / 125 C (``comparator``, slow_cold)
        - 0.610 / 0.781 ns
        - 0.640 / 0.801 ns
      * - the same, typical / fast_hot at 125 C
        - 0.604 / 0.492 ns
        - 0.619 / 0.504 ns
      * - comparator_noise (``comparator_noise``, fast_hot)
        - 0.237 mV
        - 0.237 mV
      * - stored level moved (``comparator_hold``, typical / slow_cold / fast_hot)
        - 0.031 / 0.144 / 0.042 mV
        - 0.031 / 0.144 / 0.007 mV

   The bench lists only the eight worst devices, so the latch's figures at fast_hot and at 1.98 V
   come from the bench's own deck run again with its waveforms kept.

   The latch's remaining 2.001 V at fast_hot is the 1.98 V supply plus the kick of the reset
   edges. When clk falls, the rising set input lifts the high output by about 40 mV through the
   set pmos, and the falling reset drive pulls the low output about 36 mV below ground through the
   reset nmos, which only the weak nmos restores. A reset inverter of 0.5 um length, which slows
   that fall, gave 2.006 V and a decision 15 ps slower, and is not used. The rows' figures do not
   change, because the top plates past a rail and the ladder's inner nodes set them. The same
   kept waveforms show the latch's first-stage nodes fa and fb 0.11 V above the supply as clk
   rises at fast_hot, so xmr1 and xmr2 take 2.09 V there, behind the devices on the top plates.

Bias of the latch inputs and the sampled charge at slow_cold
   With the output offset storage in place, row ``join_charge`` read 0.1755 fC at slow_cold and
   0.156 fC at slow_cold on 1.98 V (limit 0.15 fC; the clean-clone CI of commit df28cb3), against
   0.112 fC at typical. Commit 549cf3b, which brought the storage in, gave 0.189 fC at slow_cold,
   and the tree before it 0.124 fC. The park nmos at 0.84, 1.26 and 1.68 um gave 0.181, 0.177 and
   0.1755 fC, so the parked inputs were not the cause.

   vbias, to which the zeroing switches tie the latch inputs, was tapped from the feed of the tail
   mirror through three resistors in series. The charge that the zeroing switches draw from it at
   each park moved the mirror's gate and so the tail current, and the coupling capacitors stored
   that through the preamplifier's gain. vbias now has a branch of its own: one load resistor
   (95 um, as xrl1) into two mirror units, half the tail current, so it sits at the preamplifier's
   output level and the mirror's feed is a plain 225 um resistor into its unit. The branch costs
   10 uA.

   .. list-table:: Schematic core with the extracted array; before is commit bcaaa76 with the SR latch above, except where named
      :header-rows: 1
      :widths: 50 25 25

      * - Figure (bench, corner)
        - Before
        - After
      * - ``join_charge``, slow_cold / slow_cold at 1.98 V
        - 0.1755 / 0.156 fC (CI of df28cb3)
        - 0.1258 / 0.1228 fC
      * - ``join_charge``, typical / fast_hot / fast_hot at 1.62 V
        - about 0.12 / 0.066 / 0.047 fC (CI of df28cb3)
        - 0.1127 / 0.0522 / 0.0342 fC
      * - comparator_delay, slow_cold at 125 C (``comparator``)
        - 0.801 ns
        - 0.851 ns
      * - comparator_noise, fast_hot (``comparator_noise``)
        - 0.237 mV
        - 0.237 mV
      * - ``converter``, typical: code_error, model_error, power
        - 0.514 LSB, 0 LSB, 54.5 uW
        - 0.514 LSB, 0 LSB, 73.4 uW
      * - ``ladder_range``, three mismatch samples, fast_hot / slow_cold
        - 1.1406 to 1.1541 V over the three corners (CI of df28cb3)
        - 1.1417 to 1.1422 V / 1.1541 to 1.1542 V

   The power rises by the branch's 10 uA (18 uW) and stays a quarter of the
   300 uW row. A branch of half that current with a resistor twice as long would give the same
   level at half the cost but 190 kohm behind vbias; it was not run.

Sampler
-------

Slow gate fall
   With 2 um pull-down devices on the switch gate the SFDR was 74.6 dB (60.8 dB at 0.6 um),
   because a slow gate edge makes the turn-off instant depend on the signal. The cascode pull-down
   is now 10 um wide, about 90 dB.

On-resistance at fast_hot
   A 5 um switch reached 316 ohm at vin = 1.5 V at fast_hot. It grew to 7 um, and later went back
   to 6 um in two fingers for the sampled charge. At fast_hot on a 1.62 V supply, a crossing of the
   ranges that CI does not run, the 10 um boost capacitor lifted the gate only 1.22 V above vin and
   the switch reached 312 ohm. The boost capacitor is now 12 um square, and the worst on-resistance
   over the three corners and the four crossings is 259 ohm (a deck outside the project).

Input pulled down at the sampling instant
   The bottom-plate switch shared sampleb with the gate pull-down, so it grounded the boost
   capacitor while the input device was still on and pulled vin down by a signal-dependent amount.
   It is now driven from a late copy of sampleb (93.7 dB).

Bottom plate below ground at track start
   The bottom plate fell to -0.48 V while the gate charged from the boost capacitor before the
   input device conducted, which forward-biased junctions and put 2.46 V across the control
   devices. The late copy of sampleb keeps it grounded until the gate is up; the dip is now
   -0.09 V (96.6 dB at typical, bench ``sampler``).

Delay node beyond the rails
   The late copy of sampleb came from a 0.42 um by 1 um inverter whose only load was the next
   stage's gates, about 2 fF. At each edge of sampleb its long devices release some 2 fC of channel
   charge onto node ``sampled``, which rose to 2.44 V and fell to -0.68 V at typical, and rose to
   2.64 V at slow_cold on a 1.98 V supply. The drain junctions on that node were forward-biased and
   the devices around it took 2.5 to 2.7 V. A 4 um square MIM capacitor (34 fF) now loads the
   stage, and ``sampled`` stays within 0.11 V of the rails at typical, at fast_hot and at slow_cold
   on 1.98 V. The bottom plate is now released 2.1 to 3.4 ns after sampleb falls (0.3 to 0.5 ns
   before) and grounded 0.7 to 0.9 ns after it rises (0.15 to 0.17 ns), so the order that the two
   ends of track need is kept with more margin. These figures come from a deck of one sampler with
   its buffer and the ladder's load, outside the project.

Bootstrap cascode with an input near vdda
   In track the cascode's source (node ``pull``) floated a threshold below vdda while its drain,
   the switch gate, sat at vin + vdda, so the cascode held vin plus a threshold. That was 2.4 V for
   most of track with vin at 1.8 V at typical, and 2.7 V with vin at 1.98 V at slow_cold on a
   1.98 V supply. A 0.42 um pmos driven by sampleb now holds ``pull`` at vdda in track, so the
   cascode holds vin at most. As the gate falls at the end of track, ``pull`` is already low, and
   with vin at vdda the cascode still takes 2.5 V at typical and 2.8 V at slow_cold on 1.98 V, above
   2.0 V for 11 to 20 ps. The same deck as above gave these figures.

   ``pull`` no longer draws its charge from the boost capacitor at the start of track, so the gate
   rises further. The on-resistance over vin = 0.3 to 1.5 V fell at every corner and supply tried:
   the worst is 252 ohm at fast_hot on 1.62 V (270 ohm before, read the same way with a forced
   10 mV across the switch). A full-scale step settles within 1 uV in 200 ns and the held value
   moves by at most 2 uV over 740 ns at typical, slow_cold and fast_hot. The sampler's SFDR is
   107.6 dB at typical (108.8 dB before, bench ``sampler``). Row ``join_charge`` reads 0.114 /
   0.129 / 0.092 fC at typical / slow_cold / fast_hot, 0.125 fC at slow_cold on 1.98 V and
   0.073 fC at fast_hot on 1.62 V (bench ``join_charge``, with the extracted array).

Bottom plate at the end of track with the input at vss
   With vin at vss the input device turns off as soon as the gate starts to fall. The boost
   capacitor's top still follows the gate through the top switch until ``control`` rises, and it
   pushes the floating bottom plate to -0.45 V at typical and -0.54 V at slow_cold on 1.98 V, below
   -0.3 V for 28 to 35 ps. The sampler before the two changes above did the same (-0.43 V for
   21 ps). The spike is shorter than the 0.1 ns that the stress rows count, and it is not mended.

Boost well at power-up
   The n-well of the recharge and top switches sat on the boost capacitor's top plate. While the
   supply rose, that node charged only through the recharge switch's source junction until vdda
   passed the pmos threshold, so the junction was forward-biased by 0.64 V at typical, 0.85 V at
   slow_cold and 0.86 V at slow_cold on 1.98 V with the 200 ns supply ramp of the stress bench. At
   fast_hot the same junction reached 0.31 V at the end of track, as top followed the falling gate
   below vdda. An lvt recharge switch (2 um by 0.35 um) brought the power-up figure to 0.19 V at
   typical and 0.11 V at fast_hot, but left 0.54 V at slow_cold on 1.98 V (a deck of one sampler
   outside the project), and is not used.

   The well is now a node of its own (``well``). A 1.5 um MIM capacitor (about 7 fF) from vdda holds
   it up until the supply passes the pmos threshold, a 2 um pmos gated by the switch gate
   (``xwellcharge``) ties it to vdda in hold, and a 1 um pmos gated by ``control``
   (``xwelltop``) ties it to top in track. The well then stays within 0.3 V of vdda at power-up and
   at the end of track, and the largest forward bias in the sampler is 0.288 V at slow_cold on 1.98 V (power-up) and
   0.296 V at typical (end of track with the pin at vss). Sizes that were tried on the way, all
   with bench ``stress`` on the schematic core:

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Well arrangement
        - Outcome
      * - 3 um capacitor (23 fF), ``xwellcharge`` 0.42 um gated by the switch gate, ``xwelltop``
          0.84 um
        - power-up bias gone, but the well lagged top at the end of track and ``xwellcharge``
          took 2.34 V at typical and 2.75 V at slow_cold on 1.98 V
      * - the same with ``xwellcharge`` 1 um and ``xwelltop`` 2 um
        - 2.06 V and 2.36 V
      * - ``xwellcharge`` gated by top
        - ``xwellcharge`` relieved, but the recharge and top switches took 2.21 V at slow_cold on
          1.98 V, because the lagging well slowed top's fall
      * - the top switch's body back on top
        - 2.24 V there, 0.34 V forward at typical at the end of track, and 0.27 V on the top
          switch's drain junction at power-up
      * - 1.5 um capacitor, ``xwellcharge`` 2 um gated by the switch gate, ``xwelltop`` 1 um, the
          top switch's body on top
        - 0.29 V on the top switch's drain junction at power-up at slow_cold on 1.98 V
      * - the same with the top switch's body on the well (used)
        - no sampler device among the worst at any corner above 2.18 V or 0.3 V

   In track the well and its capacitor hang on top through ``xwelltop`` and take some of the boost.
   A deck of one sampler outside the project, with 10 mV forced across the switch, reads the
   on-resistance at fast_hot on 1.62 V as 274 ohm at vin = 1.5 V (244 ohm before), 229 ohm at
   0.9 V (221 ohm) and 201 ohm at 0.3 V (200 ohm), and at typical as 180 ohm at 1.5 V (175 ohm).
   The same deck with a 14 um boost capacitor gave 246 ohm at fast_hot on 1.62 V, but that size
   was not run through the other benches, so the 12 um capacitor stays and the loss is open. The
   sampler's SFDR is 106.7 dB at typical (107.6 dB before, bench ``sampler``). Row ``join_charge``
   reads 0.112 / 0.124 / 0.055 fC at typical / slow_cold / fast_hot, 0.121 fC at slow_cold on
   1.98 V and 0.034 fC at fast_hot on 1.62 V (bench ``join_charge``, extracted array).

Device stress
-------------

The bench ``stress`` (``python3 -m wacon.stress``) powers the core up from zero supplies in 200 ns
and then converts six frames, one a case, with the pins driven through 1 kohm: both at vss, both at
vdd, each at one rail and the other at the other, and +-full scale. The ladder lines follow an ideal
SAR on the expected steps, and a tie is decided 1. A first ngspice run lists the expanded deck,
which gives the 424 MOSFETs of the core (the kit's gates included) with their terminal nodes, and
the transient saves those nodes. A stress counts when it lasts 0.1 ns, and the run takes about
3 minutes at a 0.1 ns step. At 0.5 ns the floating stack node of a kit nor2 sat near -0.95 V for a
microsecond. At 0.05 ns the figures moved by less than 15 mV, except those of the comparator's latch
nodes, which moved by up to 0.12 V between runs. Rows ``stress_voltage`` (2.0 V) and
``stress_forward`` (0.3 V) are the project's own, and ``stress_voltage`` stands in signoff/pending.

.. list-table:: Schematic core with the extracted array, bench ``stress`` (clean-clone CI of commit 0ec125f; slow_cold at 1.98 V from ``make crossings`` on commit e9193cb, the same circuits)
   :header-rows: 1
   :widths: 22 18 60

   * - Corner
     - Voltage, forward bias
     - Worst devices
   * - typical
     - 2.204 V, 0.296 V
     - comparator input pair 2.20 V, park and join switches 2.05 V, sampler switch 2.01 V;
       sampler well 0.296 V at the end of track, join and park switches 0.245 V
   * - slow_cold
     - 1.961 V, 0.285 V
     - comparator input pair 1.96 V, node 2's reset switch 1.89 V; sampler well 0.285 V at
       power-up, join switch 0.246 V
   * - fast_hot
     - 2.442 V, 0.235 V
     - comparator input pair 2.44 V (gate-drain) and 2.29 V (drain-source), zeroing switches
       2.22 V, join and park switches 2.22 V; sampler switch, join and park switches 0.235 V
   * - slow_cold at 1.98 V
     - 2.404 V, 0.288 V
     - comparator input pair 2.40 V, join and park switches 2.23 V, zeroing switches 2.20 V
       with the pins at full scale; sampler well 0.288 V at power-up

Before these figures the worst devices were the sampler's boost well at power-up (0.64 V at
typical, 0.85 V at slow_cold, 0.86 V at slow_cold on 1.98 V) and the stack node of the kit's and2
that drove the park switches (2.20 to 2.36 V, and 0.36 to 0.40 V below ground). The worst figures
were 2.203 V, 0.637 V at typical, 1.982 V, 0.849 V at slow_cold, 2.336 V, 0.438 V at fast_hot
and 2.361 V, 0.863 V at slow_cold on 1.98 V. The boost well is mended in the sampler (Sampler,
Boost well at power-up). The park and join signals now come from gates of the core's own, drawn
at transistor level with junction areas: a nor2 gives join and a nand2 gives park_n, each
followed by an inverter. In both stacks the device driven by track sits at the rail, so that
when track moves first the stack node is tied to the output and never floats at a rail, and the
break-before-make order of the delayed copy is kept. None of their twelve devices is among the
worst at any corner. At slow_cold on 1.98 V the comparator's SR latch (2.394 V) now takes
the place of the and2 (2.361 V). Its nodes move by up to 0.12 V between runs, and the tree before
the changes was not run again to tell whether it moved.

Before the two changes to the sampler, the bootstrap cascode and the delay node were the worst
devices with an input pin near vdda (review cases R4.2 and R4.5). Neither is among the worst now.
What is left has these causes:

- When both pins sit at one rail, the first decision moves one top plate past it by half the first
  step (0.24 V at vss and 0.20 V above vdd at typical), whichever way the comparator decides. The
  devices on the top plates then take the supply plus that step: the comparator's input pair, the
  join and park switches and the sampler switch.
- The comparator's SR latch took up to 2.39 V across its series stacks, whose nodes fell below
  ground after a flip. It now has no series devices (Comparator, SR latch stack nodes below
  ground) and takes 2.001 V at fast_hot and 2.006 V at slow_cold on 1.98 V, the supply plus the
  kick of its reset edges.
- The sampler's well keeps 0.29 to 0.30 V of forward bias (power-up at slow_cold, end of track at
  typical), within the row by a few millivolts.
- The comparator's zeroing switches take 2.20 V from gate to drain at slow_cold on 1.98 V in the
  frames with the pins at +-full scale, inside the input range, and 2.22 V at fast_hot with both
  pins at vss. Their drains are the latch inputs, which the coupling capacitors carry; the cause
  was not traced further.

The top plates pass a rail because they sample the pins themselves and the ladder then moves
both plates by half a step in opposite directions. Two cures are known, and neither is in the
design. The ladder and the switching order are fixed by wl_dac and wl_sar, and limiting the pins'
absolute range would narrow the datasheet. A cure in the core would make the devices on the top
plates tolerate the supply plus 0.24 V: the join and park switches and the sampler switch as
``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` devices, and the comparator's input pair likewise,
which costs on-resistance (a thick-oxide switch needs several times the width for the same
resistance, and injects that much more charge onto the top plates) and the comparator's speed and
offset, which would have to be designed again. A cure in the switching would hold the first step
back when the sampled common mode lies within half a step of a rail, which needs a change to
wl_sar.

Node 1's a plate above vrefp
   When a pin steps from vss to vdd in track, the top plate follows it within a few nanoseconds
   and lifts node 1's a plate above vrefp through its 155 fF faster than a 1 um pull-up can hold
   it. The pull-up's n-well is on vrefp, so its drain junction was forward-biased (``x70`` on the
   n ladder and ``x134`` on the p ladder in the extracted array). These devices were first read as
   the ladder's reset switches (Inner nodes at the start of a frame, below).

   Node 1's four drivers are now ``wl_driver_top``, whose pull-up is 4 um, drawn as four 1 um
   fingers on the footprint of the other drivers. Its pull-down stays at 0.5 um. The b plate,
   which a pin stepping from vdd to vss pushes down, rests at vrefn (0.3 V) in track, so its
   pull-down's drain junction starts with 0.3 V more margin than the a plate's pull-up. In the
   table, before is the tree without the change and after is the tree with it (``stress``,
   schematic core with the extracted array). The slow_cold figures before are those of the same
   tree under Inner nodes at the start of a frame, below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Forward bias before
        - Forward bias after, worst device
        - Voltage before, after
      * - typical
        - 0.317 V, ``x70``
        - 0.296 V, sampler well
        - 2.210 V, 2.207 V
      * - slow_cold
        - 0.302 V, node 1's a-driver pull-up
        - 0.285 V, sampler well
        - 1.963 V, 1.962 V
      * - fast_hot
        - 0.426 V, ``x134``
        - 0.274 V, comparator latch
        - 2.450 V, 2.446 V
      * - slow_cold at 1.98 V
        - 0.426 V, node 1's a-driver pull-up
        - 0.398 V, comparator latch
        - 2.410 V, 2.407 V

   No driver of node 1 is among the eight worst junctions at any corner. The ``stress`` deck of
   fast_hot and of slow_cold on 1.98 V, saving only the plates of nodes 1 and 2, gives the
   margins below (schematic core with the extracted array, each held 0.1 ns). The highest driver
   junction left is node 2's a-driver pull-up, which keeps its 1 um.

   .. list-table::
      :header-rows: 1

      * - Plate
        - fast_hot
        - slow_cold at 1.98 V
      * - node 1's a plates above vrefp (p, n)
        - 0.142 V, 0.137 V
        - 0.181 V, 0.191 V
      * - node 1's b plates below vss (p, n)
        - 0.063 V, 0.054 V
        - never below vss
      * - node 2's a plates above vrefp (p, n)
        - 0.217 V, 0.202 V
        - 0.215 V, 0.192 V

   A pull-down of 2 um in four fingers was tried first, alike in the a and b drivers. It sped
   the a plate's fall at the first decision with both pins at vss, and the top plate passed vss
   by 10 to 15 mV more (the sampler switch's drain junction). ``stress_voltage`` rose to 2.265 V
   at typical, 2.024 V at slow_cold, 2.503 V at fast_hot and 2.452 V at slow_cold on 1.98 V, each
   on the comparator's input pair at that decision. At slow_cold that misses the 2.0 V row, which the tree without
   the change meets, so the pull-down was kept at 0.5 um. The forward bias with that driver was
   the same as with the one in the design (0.296 V, 0.285 V, 0.274 V), except 0.373 V at slow_cold
   on 1.98 V, on the comparator latch.

Inner nodes at the start of a frame (attempt)
   The forward bias of 0.30 to 0.43 V was first put down to the ladder's inner nodes falling below
   ground, because the lines return to their first state in the clock edge that raises ladder_rst.
   As an attempt, the 44 line buffers in wl_adc were replaced by ``sky130_fd_sc_hd__dlygate4sd3_1``
   cells, to move the lines after lrst. At typical, ``stress`` then gave 2.244 V and 0.325 V
   against 2.210 V and 0.317 V without the change (schematic core with the extracted array), with
   the same device worst, node 1's a-driver pull-up. The delay cells were not kept. Without them
   the same tree gave 1.963 V and 0.302 V at slow_cold, 2.450 V and 0.426 V at fast_hot, and
   2.410 V and 0.426 V at slow_cold on 1.98 V, with the comparator's input pair and node 1's
   a-driver pull-ups worst at each.

   The lines do not take the inner nodes below ground. They return to the state in which the nodes
   were reset, so they carry the nodes back towards vcm. The lowest inner node was p2 at 0.287 V at
   fast_hot over the six frames and 0.290 V at typical over the first three, both just after the
   p pin steps from vdd to vss and pulls the top plate down (the ``stress`` deck of each corner,
   schematic core with the extracted array, saving only the ladder's nodes).

   The reset switches do not hold the nodes while the lines move. At typical the buffered lines
   pass half the supply 0.64 to 0.78 ns after the clock edge and lrst 1.48 ns after it (2.45 ns to
   90%), and at fast_hot 0.55 to 0.70 ns and 1.23 ns. The delay cell adds only 0.33 ns at typical,
   so its lines (0.96 to 1.14 ns) still lead lrst, and p2 moved from 1.142 V to 0.915 V within
   1.9 ns of the edge, against 0.905 V with the buffers. A 0.42 um switch on a node of about
   1.9 pF settles in tens of nanoseconds (p2 was still 0.38 V from vcm 50 ns after the edge at
   typical, with the input step in between), so a delay of a few nanoseconds changes when the nodes move but not how far.

The planted fault ``delay_load_left_out`` takes the load capacitor off the delay stage. It is caught
at slow_cold, the one corner where ``stress_voltage`` is met (1.912 V): with the fault the delay
stage and the inverter after it take 2.087 V there, and the forward bias reaches 0.511 V
(``signoff sim`` of ``stress`` on a patched copy of the tree). At the other corners the row already
fails without it.

Holding back node 1 near a rail (attempt, not in this tree)
   A later attempt, kept on branch dev-rail and not in this tree, put a detector on the pins. With
   both pins near one rail, node 1 then makes only the inward half of its step. It also clamped the
   preamplifier's outputs to within a threshold of vbias, and took out a series of smaller kicks in
   the comparator, the sampler, the break-before-make delay and node 1's drivers. In development
   runs of ``stress`` (schematic core with the extracted array) it gave 2.006 V at fast_hot and
   2.047 V at slow_cold on 1.98 V. The clean-clone CI of that branch met ``stress_voltage`` at
   typical and slow_cold and gave 2.0064 V at fast_hot. In the same run ``stress_forward`` rose to
   0.3042 V at slow_cold and ``model_budget`` to 1.795 % at fast_hot, both rows that this tree
   meets. Neither cause was traced, so the branch was not merged. Its design notes record the
   steps and the widths tried for node 1's pull-down.

Core
----

Dead band of the join switches at slow_cold
   Standard-threshold join switches with 1.62 V on their gates both turn off around vcm at ss,
   -40 C: the nmos measured 10.6 Mohm and the pmos was no better with its body at the supply. The
   top plate then reaches the preamplifier through tens of nanoseconds in the decisions that
   matter most. The join and park switches are now ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` pairs
   (the lvt pmos alone gives 15 kohm there), and the ladder's reset switches are ``nfet_01v8_lvt``.

Bench switch through the join switch
   The first ``join_charge`` deck returned the joined top plate to vcm from the comparator side, so
   646 fF settled through the join switch's dead band and the charge was read before it had
   arrived (10 fC of apparent nonlinearity). The bench switches now act on the top plates.

Sampled charge read from an integrated current
   ``join_charge`` first integrated the bench switch's current with ``.meas integ``. ngspice
   restarts its integration at first order at every breakpoint, and the bench switch closes on
   one, so the integral was not the charge that moved: 0.84 fC of bow at typical where a charge
   amplifier reads 0.24 fC from the same circuit, and 3.7 fC with an ideal bench switch. The bench
   now returns each top plate through an ideal switch into the virtual ground of an ideal charge
   amplifier and reads the charge from its output voltage; ``tests/test_measurements.py`` pushes a
   known charge into it both ways.

Sampled charge bowed by the sampler's turn-off
   Row ``join_charge`` (at most 0.15 fC a side). Every figure below is from the ``join_charge``
   bench with the charge amplifier, schematic, written as typical / slow_cold / fast_hot.

   Attempt 1, the lvt join and park pairs with break-before-make: 0.236 / 0.264 / 0.222 fC a
   side, and 0.009 / 0.004 / 0.032 fC for half the difference of the sides, so the bow is even
   order. With the join switches held open it stays (0.24 fC at typical), and with both samplers
   replaced by ideal switches it falls to 0.03 fC: the cause is the charge that the bootstrapped
   switch leaves on the top plate as it turns off. A gate held at exactly vin + 1.8 V by an ideal
   source gives 0.12 fC, and removing the switch's drain junction gives 0.18 fC.

   Attempt 2, a 6 um switch in two fingers with the top plate on the shared drain, and the gate
   pull-down cut from 10 um to 5 um to slow the gate's fall: 0.139 / 0.891 / 0.135 fC. At
   slow_cold the slow edge lets the input level set the instant of turn-off.

   Attempt 3, the pull-down back at 10 um in two fingers with the boosted gate on the shared drain,
   and the inverter that drives it (sampleb) widened from 0.84 and 1.68 um to 2 and 4 um, so that
   the pull-down turns on sharply at every corner: 0.105 / 0.129 / 0.097 fC, met. The figure
   depends on that edge. In a sweep of the same deck, pull-downs of 8 and 12 um with the wide
   inverter gave 0.21 and 0.18 fC at slow_cold, and the narrow inverter with 10 um gave 0.26 fC.
   The sampler's SFDR fell from 96.6 dB to 89.7 dB (bench ``sampler``, typical).

   These three attempts were read with ngspice's default tolerances, and the figures above are
   not the circuit's. See the next two entries.

Sampled charge misread at the default tolerances
   At the default reltol (1e-3) and chgtol (10 fC), ngspice let the sampler's turn-off err by tenths
   of a femtocoulomb, as much as the 0.15 fC row. At slow_cold on a 1.98 V supply the same circuit
   read 0.352 fC with the defaults, 0.200 fC at reltol 1e-4 and 0.189 to 0.192 fC at every tighter
   setting tried. The ``join_charge`` deck now runs at reltol 1e-4 and chgtol 1e-17, which agrees
   with reltol 1e-5 and trtol 1 within 0.005 fC. Read this way, the sampler of attempt 3 bowed by
   0.191 / 0.211 / 0.190 fC at typical / slow_cold / fast_hot and missed the row at every corner,
   and the sweeps of the pull-down and its inverter recorded above were mostly numerical.

Sampled charge drawn through the bootstrap input device
   At turn-off the boost capacitor falls with the gate, and its bottom plate draws charge from vin
   through the bootstrap input device while the switch still conducts, an amount that grows with
   vin. Narrower switches, a wider pull-down and an isolating pmos each left 0.15 to 0.20 fC at
   typical. A long, narrow input device limits it (0.42 um by 0.15, 0.3, 0.6 and 1 um gave 0.145,
   0.130, 0.115 and 0.109 fC), and 0.42 um by 1 um is used. The row is met at every corner
   (0.109 / 0.126 / 0.094 fC), and the sampler's SFDR rose from 89.7 dB to about 109 dB at typical.

Park switches leaking at fast and hot on a low supply
   At ff, 125 C on a 1.62 V supply the lvt pmos of each park switch, off with its gate at vddd,
   leaked 27 nA from the joined top plate to vcm during hold, and the sampled charge bowed by
   0.222 fC against the 0.15 fC row. A standard pmos of the same size leaks 16 pA. The park pmos
   devices are now ``pfet_01v8``, and the crossing reads 0.073 fC. The lvt nmos still parks at
   slow_cold. Row ``join_charge_fast_low_supply`` holds the case.

Supply branch at a clock edge
   The first conversion decks stopped at the falling clock edge in cycle 0 of the third frame with
   ``Timestep too small`` on the supply's branch current, at every method and step limit tried.
   The conversion deck now sets abstol to 1e-10 A and chgtol to 1e-15 C. The measured currents are
   averages of microamperes, so the looser current tolerance does not reach them.

Logic outputs scaled by a behavioural source
   The first logic include scaled each 0/1 bridge output by the digital supply through a B source.
   The conversion stalled on one of those sources, so the bridges now drive the outputs at the
   supply parameter directly.

Drawn array
-----------

The figures in this section come from ``signoff run signoff/wl_dac.toml`` (bench ``dac_steps``,
the extracted array alone) and ``signoff sim signoff/wacon_ladder.toml converter`` on the working
versions of ``layout/wl_dac.py`` that each entry describes, most of which were not committed. The
first attempt was drawn by an earlier script that is no longer in the repository. Loads are read from the extracted netlist with
``python3 -m wacon.parasitics``; a coupling to the other ladder counts twice, because the two
ladders move apart.

Range lost to a spread-out array (first attempt)
   The first drawing placed every node in fifteen tiles along a 700 um strip, three rows of units
   with exact centroids per tile. Every inner node carried about 20 fF to vss and 3.2 fF to the
   other ladder's node, against 13 fF in the schematic's estimate, and each top plate 8 fF to vss
   and 1.4 fF to the other. The converter's range fell to 1.1053 V at typical and 1.0938 V at
   fast_hot, under the 1.112 V row, and the largest ratio of neighbouring steps reached 1.928 at
   fast_hot. The fix is the present floorplan: one block of 3 by 5 units a node, so that a node's
   wiring stays within its block and the next.

Coupling between the ladders (second attempt)
   In the first block floorplan, with 2 um between all units, the n node's join of its two groups
   ran on metal5 in the gap between two blocks, beside the p units of both, and the reset switches
   sat in the middle of the block among p plates. Each inner node coupled 4.8 fF to its partner,
   the span of the steps was 1.0937 V at typical, the common mode of a decision reached 1.31 mV at
   typical and 1.47 mV at fast_hot, and the ratios spread from 1.834 to 1.929, the low one at the
   end of the ladder without its trim. The n node's join became a 0.3 um metal3 riser in the middle
   of a 6 um gap after each block, the reset switches moved into that gap between the node's own
   plates, and the 4 um trims went back to the termination (ratios 1.873 to 1.917). The redraw
   below replaced this floorplan.

Common mode from the n ladder's extra wiring
   The n node needs two joins that the p node does not (the riser, and a metal3 run under its last
   row of shunts), so the n ladder carried about 3 fF more load on each node and on the top plate,
   and its steps were about 1% smaller than the p ladder's at node 1 and 7% at node 11. The common
   mode rose to 1.22 to 1.55 mV. A metal3 run of the same length on topp, in the gap between the
   ring and the top-plate column, balances the top plates (8.0 and 7.1 fF to vss).

Common mode from the shunt lines
   What remained was odd in the decision: -1.00 mV for a 1 and +0.78 mV for a 0 at node 2 at
   fast_hot. Both p shunt lines ran down the gap beside the n bridge column, whose bottom plates
   are the n node, and coupled 0.69 and 0.64 fF into it, so the p driver that moves kicked the n
   node against its own step. The columns of a block are now 1 um further apart, and the common
   mode is 0.68 to 0.86 mV over the corners.

Centroids moved by uneven row gaps
   Wider gaps between the p and n rows of a block put the two ladders' centroids 0.29 um apart,
   because a node has three units in rows 0 and 1 and four in rows 2 to 4 on each ladder, in
   different rows. The gaps under rows 0, 2 and 3 are now equal and the gap between the two p
   bridge rows is left at 2 um, the one choice that keeps the centroids exact in the node blocks
   and in the single columns at both ends (``tests/test_layout.py``).

Range at fast_hot after balancing
   With the top plates balanced and 4 um between all rows of a block, the converter's range at
   fast_hot was 1.1100 V, under the 1.112 V row. The row spacing above, 1 um more between the
   columns of a block and 0.3 um risers brought it to 1.1130 V at fast_hot and 1.1223 V at
   typical, 1 mV over the row at fast_hot. Most of the loss against the schematic's 1.149 V is
   the inner nodes' load (about 21 fF on the p ladder and 25 fF on the n ladder, against 13 fF in
   the estimate): five bridge bottom plates on every inner node, the n node's two extra joins, and
   about 3 fF of coupling to the other ladder.

Inner-node load and ladder asymmetry of the block floorplan (redraw)
   The block floorplan above met its rows with little to spare: a range of 1.1130 V at fast_hot
   against 1.112 V, a common mode of 0.86 mV against 1 mV, and a step match of 0.16%, three times
   the kit's random 0.054% a unit. Its inner nodes carried 20.8 fF (p) and 24.5 fF (n) of load:
   five bottom plates joined by strips, the n node's riser and its run under the last row, p and n
   plates of a node edge to edge, empty slots beside three p bridge units, ring gaps of 2 um on two
   sides and 6 um on the others, and reset and vcm lines near the n nodes only. The array is now
   drawn as two halves, the n half the mirror image of the p half about a row of dummies, with one
   L-shaped bottom plate under each node's five bridge units, a dummy in every free slot, 2 um
   between all neighbours, and each half's drivers and reset switches in a channel of its own. Every
   inner node carries 15.30 fF on both ladders, the top plates 4.23 fF, and nothing couples the
   ladders. From ``signoff sim`` of ``dac_steps`` on the extracted array at typical / slow_cold /
   fast_hot: common mode 0.311 / 0.277 / 0.351 mV, step match 0.011 / 0.0001 / 0.002%, radix
   1.8648 to 1.8908 / 1.8636 to 1.8876 / 1.8663 to 1.8946, last step 0.44 / 0.45 / 0.43 LSB. The
   trim stays at 4 um: the lowest ratio is now the last one, 1.866 at fast_hot. ``converter`` at
   fast_hot gives a range of 1.1441 V, and 1.1418 V with the patch coupling taken out (next entry),
   with a code error of 0.514 LSB. ``join_charge`` reads 0.112 / 0.124 / 0.093 fC a side, 0.119 fC
   at slow_cold on 1.98 V and 0.073 fC at fast_hot on 1.62 V.

A row of dummies between the ladders against a common centroid
   A node's p and n units cannot both share their centroid and lie on either side of a row of
   dummies, because a line that separates two groups of units also separates their centroids. The
   mirrored halves keep each node's p and n units in the same columns, so their x centroids agree
   exactly and a gradient along the array moves both ladders alike. Across the rows the p units lie
   above the centre and the n units below it, and a gradient there moves each ladder's ratio of
   bridge to shunt (one row pitch, 10.5 um, apart) in opposite directions: about 0.02% between the
   ladders for a gradient of 0.001% per um, under the random 0.054% a unit. ``tests/test_layout.py``
   checks the mirror, the x centroids and that no p unit touches an n unit.

Common mode from the neighbours of the shunt halves
   The remaining common mode (0.28 to 0.35 mV) comes from the two halves of a shunt seeing
   different neighbours. The a unit stands next to its own node's bridge plate and the via that
   joins that plate to the shunt tops, and the b unit next to the following node's bridge plate, so
   the extraction couples a node to its a plate by 0.93 fF and to its b plate by 0.37 fF, and each b
   plate to the following node by 0.35 fF (patch coupling left out). A decision moves one ladder's a
   half and the other ladder's b half, so the two top plates move by amounts about 0.3% apart. It is
   left in, since it is under half the 0.7 mV aimed at; swapping the order of a and b would only move
   the difference to the other half.

Patch coupling of the unit
   ``make lone-unit`` extracts the unit and the trim alone, as signoff does, and compares them with
   the kit's model (2 fF/um2 over the sides grown by 0.15 um at typical). Magic adds 5.83 fF between
   the unit's metal4 patch and its metal3 plate, 3.90 / 3.42 / 4.48% of the modelled unit at typical
   / slow_cold / fast_hot, and 1.20 fF on the trim (4.10% at fast_hot). The capm plate lies between
   patch and plate at the patch's potential, so the coupling is taken as not physical.
   ``wacon.patch_coupling`` fits it to the patch's area and edge from the two cells (0.0840 fF/um2
   and 0.0369 fF/um) and subtracts it for every MIM of an extracted wl_dac, and the converter prints
   ``dac_range_no_patch_v`` from a second characterisation on that netlist. At fast_hot the
   coupling is worth 2.3 mV of range (1.1441 V as signed off, 1.1418 V without it).

Drain line under the bridge plate
   With the reset switch's via in the middle of the bridge plate's fill, its met2 drain line ran
   2.25 um further under the plate and each inner node rose from 15.30 to 15.47 fF (extraction
   alone). The via now stands 1 um inside the outer row's edge.

Logic and co-simulation
-----------------------

Library named ``.so``
   vlnggen names its output after a ``.v`` source, so with ``.sv`` sources it wrote a hidden
   ``.so``. The Makefile renames it, and the rename fails when Verilator did.

Weights as build parameters
   The stock Verilator shim of d_cosim drops sim_args, so plusargs never reach the model. The
   weights and offset are Verilator parameters, one build per weight set (about 5 s), with
   out-of-range defaults that stop elaboration when a value is missing.

No port wider than 32 bits
   Verilator emits ports over 64 bits in a form that vlnggen cannot parse, and the shim's bit shift
   breaks above 32 bits. The wrapper has three output vectors of 17 to 32 bits, in declaration
   order.

Initial state before the first clock
   Verilator starts every flop at zero and sees no reset edge when rst_n starts low, so pb and nb
   started low. They are stored inverted, so that every flop resets to zero.

Missing library passes
   ngspice runs on with every d_cosim output at zero when the library is missing. The frame test
   fails when ladder_rst never rises, and the converter fails when fewer than eight valid strobes
   appear.

Model and calibration
---------------------

The figures in this section come from ``signoff sim signoff/wacon_ladder.toml`` runs of
``converter``, ``model_sndr`` and ``model_linearity`` at the typical corner without mismatch, on
the extracted array and the schematic core.

Sampled capacitance read with the ladder in reset
   The first tracking deck stepped the input while ladder_rst still held the inner nodes at vcm,
   so the top plate saw its own shunt and the whole first bridge (7 units) and read 1.081 pF a
   side, with 84 ohm of on-resistance. At the sampling instant the inner nodes float and the top
   plate sees the whole ladder. The deck now opens ladder_rst 50 ns before the step and reads
   713 fF and 173 ohm.

Calibration ramp one step off
   The model bench took the input of each conversion from a queue that it filled on every falling
   edge of sample. As reset takes hold at time zero, sample goes from x to 0, which Icarus counts
   as a falling edge, so every recorded input belonged to the conversion before. The calibration
   ramp was off by one step (0.53 mV, a quarter of an LSB), the fitted offset moved by 0.16 LSB,
   and the model's codes for the eight inputs were shifted by one input, so ``model_error_lsb``
   read 132 LSB. The bench and the model now ignore a falling edge of sample while rst_n is low.
   With the fix, the same run's decisions summed with the new weights give a code error of
   0.514 LSB, and the model's codes agree with them within 1 LSB (frame 6 lies 0.01 LSB from a
   rounding boundary).

Noise draws from Verilator
   Verilator 5.046 takes the seed of ``$dist_normal`` as an output alone, and its localize pass
   made each noise seed, which nothing else reads, a local that starts from zero at every draw.
   The model's records then differed from Icarus's wherever noise decides: 1895 of 8192
   conversions of a noisy ramp, in their last decisions. Printing a seed hid the fault, which
   pointed at the optimizer. The model is built with ``-fno-localize``, and a test runs a noisy ramp
   and a noisy sine through both simulators and wants the same records.

String case statements in Icarus
   Icarus Verilog 13 compiles a ``case`` on a string but fails at run time with an operand width
   error, so the parameter reader and the stimulus choice use ``if`` chains.

DNL record length
   With 32 conversions a code, a test set of parameters gave a DNL of 0.51 LSB with both noise
   sources on against 0.39 LSB with them off. The difference is the counting error of the
   histogram, not the converter. The record now has 81920 conversions over +-1.3 V (66 a code),
   which also takes the raw codes to both ends, since the ladder's range ends near 1.13 V.

Run time of the core's transients
   The core's decks ran with a print step of 0.1 ns, which ngspice also takes as its largest time
   step. At typical the steps deck took 4.5 minutes, the bisection 2.7 minutes and the conversion
   7.4 minutes, every model bench characterised for 7 minutes, and ``.ci/run`` took 42 minutes on
   8 cores (commit e9c7bec). With 0.5 ns the same decks of that run took 42 s, 27 s and 147 s. The
   eight codes were the same, the power moved by 0.05%, and the largest change of a step reading
   was 47 uV on node 1 (0.02 LSB). Against a run of the steps deck at 0.05 ns, the readings at
   0.1 ns differed by up to 166 uV and those at 0.5 ns by up to 119 uV (node 1 both), so the
   readings are limited by the default tolerances rather than by the step. The converter, the
   steps deck and the bisection now use 0.5 ns, and ``.ci/run`` on commit 457e383 took 18 minutes
   on 8 cores (98 CPU minutes). On commit a41c26b, held to 2 cores, it took 54 minutes.

   The later benches (the range in mismatch at three corners, the stress bench, the crossings of
   the sampled charge, the planted faults) brought ``.ci/run`` on a clean clone of commit 0ec125f
   to 31.5 minutes held to 6 cores (140 CPU minutes) and 78 minutes held to 2 cores (151 CPU
   minutes), the two side by side on separate cores, with a few single bench runs sharing them
   for about ten minutes. Commit e9193cb took 53 minutes held to 6 cores, which it
   shared with ``make mismatch-spread`` (three jobs) for its first 36 minutes (181 CPU minutes);
   its 2-core time was not measured there. Commit 7eebcae, the same sources with the documents,
   took 44 minutes held to 6 cores (175 CPU minutes) and 81 minutes held to 2 cores (151 CPU
   minutes), the two side by side on separate cores, with the same figures. On a machine whose
   cores run at 2.0 GHz the benches took two to three times as long. In the clean-clone CI of
   commit 99a7f21 at -j 8, converter took up to 17.5 minutes at a corner and model_linearity up to
   15.4, and model_sndr's time-out of 20 minutes ended it at every corner with its last record
   about two thirds written, which puts a whole run near 22 minutes. The time-outs of these three
   benches, a guard against a hung run, are now 45 minutes, at least twice the longest run.
   Commit 7723649 then took 128 minutes held to 6 cores, and a run held to 2 cores beside it was
   stopped unfinished after 138 minutes.

   CI on 2 cores then ran past 120 minutes in the fault stage. Three changes cut the work, and
   none moves a figure. (1) The model ran in Icarus at about 2 ms a conversion, so model_sndr's
   seven records (163840 conversions) took 11 minutes at a corner and model_linearity's two ramps
   6 minutes a sample; the benches now run the model as a program that Verilator builds once for
   each set of its sources, which wrote the same seven records of typical bit for bit in 37 s
   (records of the clean-clone CI of commit 7723649, run again). (2) converter, model_linearity,
   model_sndr and ladder_range each characterised the core, about 9 minutes of the same decks at
   one corner and draw, at typical three or four times. Each deck now runs once in a tree: a later
   bench copies the log of the same deck from build/spice-cache, keyed by a digest of the deck and
   of all that it reads, and says so. ladder_range lists the converter's cells, and2_1 among them,
   so that its decks are the converter's. On one tree ``signoff sim`` of model_sndr and then of
   converter at typical printed the same lines as that CI run, with the converter's five decks of
   characterisation taken from model_sndr's. (3) The steps, nulled and bisection decks keep only
   the nodes that they read; at typical their readings matched those with every node kept to the
   last digit, and the nulled and bisection decks took 5% and 11% less time.

   With these, ``.ci/run`` on a clean clone of commit 06a68d1, held to 2 cores of the 2.0 GHz
   machine with the other six idle, took 144 minutes (279 CPU minutes): the spec stage 106
   minutes, with a converter run near 12 minutes against 18 beside five others in the 6-core run
   of commit 7723649, and the fault stage 34 minutes, where the four long runs of the na3 and
   delay-load faults shared the two cores. Every figure of the spec stage was that of commit
   7723649's run. That is still past 120 minutes on such a machine. What remains is the
   transistor-level work: 18 characterisations (about 6 minutes each there), 6 conversions,
   5 sampled-charge runs and 6 stress runs, none shared between benches.

Transistors steeper than the model
   On the core at typical (``converter``, commit 11ef56c's benches) the transistors' unrounded
   weighted sums ran from 0.43 LSB below to 0.34 LSB above the ideal code across the eight inputs,
   while the model's stayed within 0.06 LSB, so the two differed by up to 0.40 LSB with the same
   pins and the rounded codes by 1 LSB on two inputs. The error grew with the input, as a gain
   error of about 0.08% would. The sampled charge itself is linear: with the join switches held
   open in a scratch copy of the core, the top-plate differential over input was the same within
   0.0005% from 20 mV to 0.97 V. The gain read on a 20 mV input, however, moved by 0.05% with the
   simulator's tolerances (0.92107 at the defaults, 0.92153 at reltol 1e-4 and chgtol 1e-17 or
   1e-16, 0.92139 with reltol alone) and by 0.06% between two read times at the conversion's own
   tolerances, while the bench's line edges (1 ns through 50 ohm against the logic's 200 ps) moved
   it by 0.014% and the comparator clock not at all. The characterisation decks now run at reltol
   1e-4 and chgtol 1e-16 (1e-17 gave the same gain within 0.001% and took a fifth longer), the
   gain is read half a clock period after the sampling instant where the first decision is made,
   and the lines have the logic's edges. With that, the model and the transistors made the same
   twelve decisions on all eight inputs (``model_sum_error_lsb`` 0, typical). The conversion gave
   the same decisions at the tight tolerances (7.3 minutes) and at its own (abstol 1e-10, chgtol
   1e-15, 2.1 minutes), so it keeps its own. The characterisation takes about 2.8 minutes instead
   of 1.2.

Nulled steps aimed from constants
   The first six steps are read from a sample that the step brings back to balance, which needs
   the step and the gain in advance. They came from constants of an earlier typical corner
   (0.531 V and 0.975, against 0.492 V and 0.921), which left the top plates about 9 mV from
   balance after node 1. The steps deck now moves every node from a balanced sample first, and a
   second deck aims the six nulled samples from those readings and this run's own gain and
   sampling offset. The move is made one clock period after the sampling instant and read half a
   period later, as in the conversion.

Error budget that did not add up
   The budget of ``model_sndr`` took quantization from the noise-off decisions scored with the
   step weights (0.697 mV in all with the other parts) while the whole record held 0.685 mV,
   because the fit trims the two smallest weights and scores the same decisions better than the
   step weights do. The budget is now the noise-off record with the fitted weights, plus the
   power that kT/C and the comparator each add to it alone, and the weight residue is printed as
   the difference between the noise-off record and the same decisions scored with the step
   weights, which can be negative. The row ``model_budget`` holds the budget's power within 1% of
   the whole record's.

   The row then read 1.30% at typical and 1.24% at slow_cold (``model_sndr`` on commit 908f258)
   and 1.19%, 1.15% and 0.37% at typical, slow_cold and fast_hot after the comparator's changes
   (the clean-clone CI of commit 0ec125f). Its figure is a difference of two noise powers on
   8192 conversions, and both are single draws. The model's records of that CI run at typical,
   run again with eight pairs of noise seeds (a script outside the project), gave +0.03 to
   +1.35% (mean +0.85%), so the row judged the seeds as much as the budget. The noise-off
   record's quantization error is itself one draw of 8192 points: a uniform error has a mean
   square that scatters by about 0.8% over that many, and the cross term of quantization and
   noise adds about 0.7%. The same parameters on 65536 conversions (29491 cycles, the same
   frequency and level) gave +0.11 to +0.65% over four seed pairs. The budget is now judged on
   two records of that length, the noise-off record and the whole record, with the model's fixed
   seeds; the SNDR and the single-source records stay at 8192 conversions. Each long record
   takes about a minute.

Missing codes hidden by noise
   With 1.5 LSB added to the first weight, code 513 never appears on a noise-off ramp, but noise
   lands five conversions of the 81920-point ramp in it, so the noise-on count read none and only
   the DNL (-0.925 LSB) showed it. ``model_linearity`` now counts missing codes on the noise-off
   ramp as well, the row ``model_missing_codes`` holds that count at zero, and a test plants the
   same error on an ideal ladder in the model and finds code 513 missing with noise off.
