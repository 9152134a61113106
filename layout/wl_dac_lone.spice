.subckt wl_dac_lone_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends

.subckt wl_dac_lone_trim top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
