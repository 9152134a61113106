* two units and a trim between nets of wl_dac, a dummy, and a cell that is left alone
.subckt wl_other a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
C0 a b 1f
.ends wl_other
.subckt wl_dac topp p2 p11 vss
X0 topp p2 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X1 p2 topp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X2 p11 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
Cw0 topp p2 11f
Cw1 p2 topp 2e-15
Cw2 p11 vss 3.5e-15
Cw3 p2 vss 4e-15
.ends wl_dac
