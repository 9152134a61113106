.subckt wl_driver in out vrefp vrefn vss
* n-well on vrefp, so the pull-up body never sees a forward-biased source
xmp out in vrefp vrefp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down: 0.1% of a unit in 10 ns needs under 9 kohm, this gives about 1.5 kohm at ss, -40 C, 1.62 V
xmn out in vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
