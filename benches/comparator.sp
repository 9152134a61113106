wl_comparator decision time at 2.3 mV overdrive

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/wl_comparator.spice

* timing
* A zeroing phase with both inputs at vcm comes first, as the core's track phase does. Then four
* evaluations: -50 mV, +2.3 mV, +50 mV, -2.3 mV. The input steps at each falling clock edge, as
* the DAC does, so each small decision follows a full reset and a large decision of the opposite
* sign.
.param period={1/fclk} half={0.5/fclk} tzero=250n t0={tzero+0.5/fclk}
.param vbig=50m vsmall=2.3m
.param tstep1={t0+half} tstep2={t0+period+half} tstep3={t0+2*period+half}

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vdd}

* inputs, 1 kohm source into the top-plate load
vinp sp 0 pwl(0 {vcm} {tzero} {vcm} {tzero+1n} {vcm-vbig/2} {tstep1} {vcm-vbig/2} {tstep1+1n} {vcm+vsmall/2}
+ {tstep2} {vcm+vsmall/2} {tstep2+1n} {vcm+vbig/2} {tstep3} {vcm+vbig/2} {tstep3+1n} {vcm-vsmall/2})
vinn sn 0 pwl(0 {vcm} {tzero} {vcm} {tzero+1n} {vcm+vbig/2} {tstep1} {vcm+vbig/2} {tstep1+1n} {vcm-vsmall/2}
+ {tstep2} {vcm-vsmall/2} {tstep2+1n} {vcm-vbig/2} {tstep3} {vcm-vbig/2} {tstep3+1n} {vcm+vsmall/2})
rsp sp inp 1k
rsn sn inn 1k
xcp1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp4 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* clock through the logic's buffer
vclk ckg 0 pulse(0 {vdd} {t0} 1n 1n {half-1n} {period})
rclk ckg ckb 50
xbclk ckb 0 0 vddd vddd cclk sky130_fd_sc_hd__buf_2

* zeroing phase through the core's gate
vzero zg 0 pwl(0 {vdd} {tzero} {vdd} {tzero+1n} 0)
rzero zg zb 50
xbzero zb zb 0 0 vddd vddd zero sky130_fd_sc_hd__and2_1

xdut inp inn cclk zero outp outn vdda 0 wl_comparator

* next stage
xlp outp 0 0 vddd vddd outp_y sky130_fd_sc_hd__buf_1
xln outn 0 0 vddd vddd outn_y sky130_fd_sc_hd__buf_1

.save v(cclk) v(outp) v(outn) i(vsupa)
.tran 10p {t0+3*period+half}

* decisions
* Each window ends with its evaluation, so an output that goes the wrong way leaves its
* measure empty and voids the run.
.meas tran tclk1 when v(cclk)={vdd/2} rise=1 from={t0+period-2n} to={t0+period+half}
.meas tran tout1 when v(outp)={vdd/2} rise=1 from={t0+period-2n} to={t0+period+half}
.meas tran tclk2 when v(cclk)={vdd/2} rise=1 from={t0+3*period-2n} to={t0+3*period+half}
.meas tran tout2 when v(outn)={vdd/2} rise=1 from={t0+3*period-2n} to={t0+3*period+half}
.meas tran positive_ns param='(tout1-tclk1)*1e9'
.meas tran negative_ns param='(tout2-tclk2)*1e9'
.meas tran decision_ns param='max(positive_ns,negative_ns)'

* supply current, idle with clk low and over three cycles
.meas tran idle_ua avg par('-1e6*i(vsupa)') from={t0+period-10n} to={t0+period-1n}
.meas tran supply_ua avg par('-1e6*i(vsupa)') from={t0} to={t0+3*period}

.end
