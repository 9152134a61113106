* wl_dac_lone_trim, extracted by Magic
.subckt wl_dac_lone_trim top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 bottom top 1.19899e-15
Cw1 bottom untied_substrate 9.2835e-16
Cw2 top untied_substrate 4.1008e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends wl_dac_lone_trim
