wl_comparator stored offset after a conversion's worth of decisions at a large input

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/wl_comparator.spice

* After the zeroing phase, each comparator decides +2.3 mV once, then a large input for ten
* decisions, then +2.3 mV again. The two small decisions see the same input, so any change of
* the latch inputs' difference between them is charge that the floating latch inputs lost or
* gained (leakage, kickback), and hold_error_mv refers it to the input by the first one's gain.
* One comparator takes the full-scale 1.08 V, the other 0.2 V, which pulls one preamplifier
* output lowest.

* timing
.param period={1/fclk} half={0.5/fclk} tzero=250n t0={tzero+0.5/fclk}
.param vsmall=2.3m vfull=1.08 vmid=0.2
.param tbig={t0+half} tback={t0+10*period+half}
.param tread1={t0-1n} tread2={t0+11*period-1n}

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vdd}

* inputs, 1 kohm source into the top-plate load
vfp fsp 0 pwl(0 {vcm} {tzero} {vcm} {tzero+1n} {vcm+vsmall/2} {tbig} {vcm+vsmall/2} {tbig+1n} {vcm+vfull/2}
+ {tback} {vcm+vfull/2} {tback+1n} {vcm+vsmall/2})
vfn fsn 0 pwl(0 {vcm} {tzero} {vcm} {tzero+1n} {vcm-vsmall/2} {tbig} {vcm-vsmall/2} {tbig+1n} {vcm-vfull/2}
+ {tback} {vcm-vfull/2} {tback+1n} {vcm-vsmall/2})
vmp msp 0 pwl(0 {vcm} {tzero} {vcm} {tzero+1n} {vcm+vsmall/2} {tbig} {vcm+vsmall/2} {tbig+1n} {vcm+vmid/2}
+ {tback} {vcm+vmid/2} {tback+1n} {vcm+vsmall/2})
vmn msn 0 pwl(0 {vcm} {tzero} {vcm} {tzero+1n} {vcm-vsmall/2} {tbig} {vcm-vsmall/2} {tbig+1n} {vcm-vmid/2}
+ {tback} {vcm-vmid/2} {tback+1n} {vcm-vsmall/2})
rfp fsp finp 1k
rfn fsn finn 1k
rmp msp minp 1k
rmn msn minn 1k
xcfp finp 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcfn finn 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmp minp 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmn minn 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* clock and zeroing phase through the logic's gates
vclk ckg 0 pulse(0 {vdd} {t0} 1n 1n {half-1n} {period})
rclk ckg ckb 50
xbclk ckb 0 0 vddd vddd cclk sky130_fd_sc_hd__buf_2
vzero zg 0 pwl(0 {vdd} {tzero} {vdd} {tzero+1n} 0)
rzero zg zb 50
xbzero zb zb 0 0 vddd vddd zero sky130_fd_sc_hd__and2_1

xfull finp finn cclk zero foutp foutn vdda 0 wl_comparator
xmid minp minn cclk zero moutp moutn vdda 0 wl_comparator

* next stage
xlfp foutp 0 0 vddd vddd foutp_y sky130_fd_sc_hd__buf_1
xlfn foutn 0 0 vddd vddd foutn_y sky130_fd_sc_hd__buf_1
xlmp moutp 0 0 vddd vddd moutp_y sky130_fd_sc_hd__buf_1
xlmn moutn 0 0 vddd vddd moutn_y sky130_fd_sc_hd__buf_1

.save v(xfull.lat_in_p) v(xfull.lat_in_n) v(xmid.lat_in_p) v(xmid.lat_in_n)
+ v(xfull.pre_p) v(xfull.pre_n) v(xmid.pre_p) v(xmid.pre_n)
.tran 50p {tread2+2n}

* latch inputs in reset before the first and the last small decision
.meas tran full_before find par('v(xfull.lat_in_p)-v(xfull.lat_in_n)') at={tread1}
.meas tran full_after find par('v(xfull.lat_in_p)-v(xfull.lat_in_n)') at={tread2}
.meas tran mid_before find par('v(xmid.lat_in_p)-v(xmid.lat_in_n)') at={tread1}
.meas tran mid_after find par('v(xmid.lat_in_p)-v(xmid.lat_in_n)') at={tread2}
.meas tran full_error_mv param='1e3*vsmall*(full_after-full_before)/full_before'
.meas tran mid_error_mv param='1e3*vsmall*(mid_after-mid_before)/mid_before'
.meas tran hold_error_mv param='max(abs(full_error_mv),abs(mid_error_mv))'

* lowest and highest latch input over the large decisions, for the devices on those nodes
.meas tran latch_input_min min par('min(min(v(xfull.lat_in_p),v(xfull.lat_in_n)),min(v(xmid.lat_in_p),v(xmid.lat_in_n)))') from={tbig} to={tback}
.meas tran latch_input_max max par('max(max(v(xfull.lat_in_p),v(xfull.lat_in_n)),max(v(xmid.lat_in_p),v(xmid.lat_in_n)))') from={tbig} to={tback}

.end
