* wl_dac_lone_unit, extracted by Magic
.subckt wl_dac_lone_unit top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
Cw0 bottom top 5.83348e-15
Cw1 bottom untied_substrate 2.39315e-15
Cw2 top untied_substrate 1.02519e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends wl_dac_lone_unit
