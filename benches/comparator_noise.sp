wl_comparator preamplifier noise with the latch in reset

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/wl_comparator.spice

* ngspice devices make no noise in transient, so the clocked comparator cannot be run
* with its noise. input_noise_mv is an estimate from .noise on the preamplifier alone,
* loaded by the latch's first stage held in reset (clk low).

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vdd}

* differential input about vcm
vcmn inn 0 {vcm}
vid inp inn dc 0 ac 1

* clock held low through the logic's buffer
vclk ckg 0 0
rclk ckg ckb 50
xbclk ckb 0 0 vddd vddd cclk sky130_fd_sc_hd__buf_2

xdut inp inn cclk outp outn vdda 0 wl_comparator

* next stage
xlp outp 0 0 vddd vddd outp_y sky130_fd_sc_hd__buf_1
xln outn 0 0 vddd vddd outn_y sky130_fd_sc_hd__buf_1

* The operating point would otherwise leave the sr latch at mid-supply.
.nodeset v(outp)=0 v(outn)={vdd}

.control
noise v(xdut.pre_p, xdut.pre_n) vid dec 20 1k 100g

* output noise over the whole band, referred to the input by the low-frequency gain
* Referring each frequency on its own would let the gain roll-off blow up the integral.
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let preamp_gain = noise1.gain
let output_noise_mv = 1e3 * onoise_total
let input_noise_mv = output_noise_mv / preamp_gain
echo "preamp_gain = $&preamp_gain"
echo "output_noise_mv = $&output_noise_mv"
echo "input_noise_mv = $&input_noise_mv"
.endc

.end
