.subckt wl_driver in out vrefp vrefn vss
* n-well on vrefp, so the pull-up body never sees a forward-biased source
xmp out in vrefp vrefp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down: 0.1% of a unit in 10 ns needs under 9 kohm, this gives about 1.5 kohm at ss, -40 C, 1.62 V
xmn out in vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt wl_driver_top in out vrefp vrefn vss
* pull-up: 4 um in four fingers holds node 1's a plate near vrefp while a pin steps up in track and
* the top plate drags it through 155 fF; at 1 um its drain junction was forward-biased 0.43 V at fast_hot
xmp out in vrefp vrefp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=0.58 as=0.87 pd=5.16 ps=7.74
* pull-down: as in wl_driver, because a wider one moves the top plate past a rail faster at the first decision
xmn out in vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
