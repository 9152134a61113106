wl_sampler pair, coherent input near nyquist, held values for sfdr

* supplies ramp from zero with sample low
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* sample, first track at 4 us
vclock clock 0 pulse(0 {vdd} 4u 1n 1n 249n 1u)
rclock clock clock_in 50
xbuffer clock_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* input, 31 cycles in 64 frames, -1 dBfs differential
vsourcep sourcep 0 sin({vcm} 0.4815 484.375k 0 0 0)
vsourcen sourcen 0 sin({vcm} 0.4815 484.375k 0 0 180)
rsourcep sourcep vinp 1k
rsourcen sourcen vinn 1k

xsamplerp vinp topp sample vdda 0 wl_sampler
xsamplern vinn topn sample vdda 0 wl_sampler

* top plate load, 4.32 units of the ladder
xunitp1 topp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xunitp2 topp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xunitp3 topp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xunitp4 topp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xtrimp topp 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xunitn1 topn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xunitn2 topn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xunitn3 topn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xunitn4 topn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xtrimn topn 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* top plate wire, join switch and junctions
cwirep topp 0 20f
cwiren topn 0 20f

.csparam supply = {vdd}
.options reltol=1e-4 chgtol=1e-16
.tran 1n 72u

.control
save v(topp) v(topn) i(vdda)
run

* sampler power over the scored frames, per sampler
meas tran supply_current avg i(vdda) from=8u to=72u
let sampler_power_uw = -supply_current*supply*1e6/2
echo "sampler_power_uw = $&sampler_power_uw"

* held value of frames 4 to 67, read 2 ns before the next track
linearize v(topp) v(topn)
let frames = 64
let held = vector(frames)
let k = 0
while k < frames
  let index = 4000 + (k + 5)*1000 - 2
  let held[k] = v(topp)[index] - v(topn)[index]
  let k = k + 1
end

set source = $curplot
setplot new
let frame = vector(64)
let held = {$source}.held
setscale frame
set numdgt=12
wrdata held.txt held
.endc

.end
