wl_comparator preamplifier noise with the latch in reset

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/wl_comparator.spice

* ngspice devices make no noise in transient, so the clocked comparator cannot be run
* with its noise. input_noise_mv is an estimate from .noise: the preamplifier's noise with the
* latch's first stage held in reset (clk low), and in quadrature the noise that the coupling
* capacitors hold from the end of the zeroing phase, which .noise cannot see as sampled noise.
* The second term is the whole noise across the latch inputs with zero high, which is what the
* opening switches freeze (their kT/C and the preamplifier's noise through the capacitors).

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

* zeroing phase through the core's gate, low in evaluation
vzero zg 0 0
rzero zg zb 50
xbzero zb zb 0 0 vddd vddd zero sky130_fd_sc_hd__and2_1

xdut inp inn cclk zero outp outn vdda 0 wl_comparator

* next stage
xlp outp 0 0 vddd vddd outp_y sky130_fd_sc_hd__buf_1
xln outn 0 0 vddd vddd outn_y sky130_fd_sc_hd__buf_1

* The operating point would otherwise leave the sr latch at mid-supply.
.nodeset v(outp)=0 v(outn)={vdd}

.control
op
let zero_level = v(vddd)
set zero_level = $&zero_level
noise v(xdut.pre_p, xdut.pre_n) vid dec 20 1k 100g

* output noise over the whole band, referred to the input by the low-frequency gain
* Referring each frequency on its own would let the gain roll-off blow up the integral.
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let preamp_gain = noise1.gain
let output_noise_mv = 1e3 * onoise_total
let preamp_noise_mv = output_noise_mv / preamp_gain
set preamp_gain = $&preamp_gain
set output_noise_mv = $&output_noise_mv
set preamp_noise_mv = $&preamp_noise_mv

* share of the preamplifier's swing that reaches the latch inputs
ac lin 1 1meg 1meg
let coupling = mag(v(xdut.lat_in_p) - v(xdut.lat_in_n)) / mag(v(xdut.pre_p) - v(xdut.pre_n))
set coupling = $&coupling

* noise frozen on the coupling capacitors, referred through the preamplifier and the coupling
alter vzero dc = $zero_level
noise v(xdut.lat_in_p, xdut.lat_in_n) vid dec 20 1k 100g
let stored_noise_mv = 1e3 * onoise_total / ($preamp_gain * $coupling)
let input_noise_mv = sqrt($preamp_noise_mv ^ 2 + stored_noise_mv ^ 2)
echo "preamp_gain = $preamp_gain"
echo "coupling = $coupling"
echo "output_noise_mv = $output_noise_mv"
echo "preamp_noise_mv = $preamp_noise_mv"
echo "stored_noise_mv = $&stored_noise_mv"
echo "input_noise_mv = $&input_noise_mv"
.endc

.end
