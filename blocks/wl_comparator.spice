.subckt wl_comparator inp inn clk zero outp outn vdda vss

* preamplifier bias
xrb vdda nbias vss sky130_fd_pr__res_high_po w=0.35 l=225 $ about 5 uA into the mirror, tracks the load resistors
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, wide for a low tail saturation voltage
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 20 uA tail

* latch input bias
* vbias has a branch of its own, so the charge that the zeroing switches draw from it never reaches
* the tail. Tapped from the mirror's feed, it moved the tail current, the coupling capacitors saw that
* through the preamplifier's gain, and at slow_cold the sampled charge missed its row.
xrv vdda vbias vss sky130_fd_pr__res_high_po w=0.35 l=95 $ same as xrl1, one load at half the tail gives the output level
xmv1 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb, two units for half the tail and 96 kohm behind vbias
xmv2 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmv1
xcb vbias vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ holds vbias while the zeroing switches close

* preamplifier
* The input capacitance (about 50 fF a side with the gain's Miller share) joins the top plate only
* after sampling, so it divides the signal and the steps alike and costs no range.
xm1 pre_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 5.6 um2 for the noise, its offset is stored; lvt keeps the tail out of triode at slow_cold
xm2 pre_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ same as xm1
xrl1 vdda pre_n vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 96 kohm, the 0.95 V drop sets the gain near 10
xrl2 vdda pre_p vss sky130_fd_pr__res_high_po w=0.35 l=95 $ same as xrl1
xc1 pre_n vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ sets the noise bandwidth, 29 fF on the node at the low cap corner
xc2 pre_p vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ same as xc1

* output offset storage
* While zero is high (the core's park phase) the inputs sit at vcm, the latch inputs are held at
* vbias, and each coupling capacitor stores its side of the preamplifier's offset times its gain.
* The bottom plates face the preamplifier outputs, whose resistors absorb their substrate load.
xcc1 lat_in_p pre_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes 0.95 of the swing, and its load on the preamplifier while zeroing limits the stored noise
xcc2 lat_in_n pre_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as xcc1
xmz1 lat_in_p zero vbias vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt to conduct at slow_cold; leakage and kickback move the stored level by 0.04 mV over ten decisions at fast_hot
xmz2 lat_in_n zero vbias vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xmz1
* bottom plates of the coupling capacitors to substrate, estimated
cbp1 pre_p vss 2f
cbp2 pre_n vss 2f

* clock inverter
xmci clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the second tail only
xmcp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about twice the nmos

* latch first stage
xmf1 fa lat_in_p ftail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2, the largest share of what the stored offset leaves
xmf2 fb lat_in_n ftail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmf1
xmft ftail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the first stage integrates for longer than the clkb delay
xmfr1 fa clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, 31 ns to do it
xmfr2 fb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmfr1

* latch second stage
xmst stail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, wider than the cross pair
xmp1 lat_p lat_n stail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pair
xmp2 lat_n lat_p stail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmp1
xmn1 lat_p lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross pair
xmn2 lat_n lat_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmn1
xmr1 lat_p fa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset and input, twice the cross nmos
xmr2 lat_n fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmr1

* latch output inverters
* The inverters give lat_p and lat_n a load that does not depend on the decision held in
* the sr latch, so the held state cannot bias the next decision.
xmip sb_p lat_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch
xmipp sb_p lat_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about twice the nmos
xmin sb_n lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmip
xminp sb_n lat_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmipp

* sr latch
* Every device runs from an output to a rail. In a nand pair the stack node floats when the rail
* device's gate falls after the other gate, and each flip pushed it below ground.
xmsp1 outp sb_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set, drives one buf_1
xmsp2 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds outp high as firmly as it is set, so a rising outn cannot lift it past the rail
xmsn1 outp win_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, as strong as the set pmos
xmsn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds outp low at a third of the set pmos, and both longer and shorter slowed the decision
xmsp3 outn sb_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmsp1
xmsp4 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmsp2
xmsn3 outn win_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmsn1
xmsn4 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xmsn2

* reset drive for the other output
xmwn1 win_p sb_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, to keep the load on sb_p light
xmwp1 win_p sb_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos
xmwn2 win_n sb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xmwn1
xmwp2 win_n sb_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xmwp1

.ends wl_comparator
