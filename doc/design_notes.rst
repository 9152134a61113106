Design notes
============

Each entry is a failure met while the first schematics were brought up, with its cause and the fix
that is now in the design. Figures name the bench that showed them. All of them come from schematic
simulations.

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
