* bootstrapped nmos sampling switch

.subckt wl_sampler vin vout sample vdda vss

* sample inverse, the gate drive of the pull-down
xinvp sampleb sample vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvn sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* late copy of sampleb for the bottom plate switch
* the bottom plate must stay grounded until the gate is up, and must ground only after the gate is down
* l=1 and the load capacitor set the delay, about 2 to 3.4 ns to release and 0.7 to 0.9 ns to ground
xdelayp sampled sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelayn sampled sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The long devices release some 2 fC of channel charge onto sampled at each edge of sampleb. With only
* the next gates as load it threw sampled to -0.68 and +2.44 V; 34 fF keeps it within 0.11 V of the rails.
xdelayload sampled vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlatep holdb sampled vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlaten holdb sampled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main switch
* w=6 gives at most 259 ohm over vin = 0.3 to 1.5 V, the worst being fast_hot on a 1.62 V supply at
* 1.5 V; less width leaves less channel charge on the top plate at turn-off
* two fingers with the top plate on the shared middle drain: a third of the junction of one finger
xswitch vout gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16

* boost capacitor, top plate (c0) on the boosted node
* 12 x 12 um is about 300 fF against some 30 fF on the gate node. At 10 x 10 um the gate of a fast,
* hot switch on a 1.62 V supply rose only 1.22 V above vin and the switch reached 312 ohm.
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* recharge in hold
xcharge top gate vdda well sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=3 holds the bottom plate near vss while the gate charges; at w=1 it dipped to -0.5 V
xbottom bottom holdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate pull-down, cascode on vdda keeps |vgd| of the lower device within vdd
* w=10 makes the gate fall in well under 100 ps; at w=2 the slow edge cost 15 dB of sfdr
* two fingers with the gate node on the shared middle drain, the least junction on the boosted node
xcascode gate vdda pull vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* Holds the cascode's source at vdda in track, so the cascode sees at most vin across it. Left to
* float, that node sat a threshold below vdda and the cascode took 2.4 to 2.7 V with vin near vdda.
xpullup pull sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull pull sampleb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* boost in track
xtop gate control top well sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* At turn-off the boost capacitor falls with the gate and its bottom plate draws charge from vin
* through xinput while the switch still conducts, an amount that grows with vin. Long and narrow
* keeps that small: at w=1 l=0.15 the sampled charge bowed by 0.19 fC at typical (join_charge).
xinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well of the recharge and top switches
* On the boost capacitor's top this well charged only through the recharge switch's source junction
* while the supply rose, 0.64 to 0.86 V forward. It is now a node of its own, which the capacitor holds
* near vdda until xwellcharge conducts. xwelltop ties it to top in track. xwellcharge is the stronger,
* so that the well stays at vdda when top dips below it at the end of track.
xwellcharge well gate vdda well sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwelltop well control top well sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* At 3 um the well lagged top at the end of track and the top switches took 2.1 to 2.25 V.
xwellcap well vdda sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* control of the top switch
* once the gate is up, xfollow holds control on the bottom plate so that |vgs| of xtop stays at vdd
xrelease control sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart control sample bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollow control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wl_sampler
