.subckt wl_dac topp topn
+ pa11 pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1
+ pb11 pb10 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1
+ na11 na10 na9 na8 na7 na6 na5 na4 na3 na2 na1
+ nb11 nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1
+ rst vrefp vrefn vcm vss

* p ladder, node 1 is the top plate
xsp1 topp pa1 pb1 vrefp vrefn vss wl_dac_shunt_top
xsp2 p2 pa2 pb2 vrefp vrefn vss wl_dac_shunt
xsp3 p3 pa3 pb3 vrefp vrefn vss wl_dac_shunt
xsp4 p4 pa4 pb4 vrefp vrefn vss wl_dac_shunt
xsp5 p5 pa5 pb5 vrefp vrefn vss wl_dac_shunt
xsp6 p6 pa6 pb6 vrefp vrefn vss wl_dac_shunt
xsp7 p7 pa7 pb7 vrefp vrefn vss wl_dac_shunt
xsp8 p8 pa8 pb8 vrefp vrefn vss wl_dac_shunt
xsp9 p9 pa9 pb9 vrefp vrefn vss wl_dac_shunt
xsp10 p10 pa10 pb10 vrefp vrefn vss wl_dac_shunt
xsp11 p11 pa11 pb11 vrefp vrefn vss wl_dac_shunt
xbp1 topp p2 vss wl_dac_bridge
xbp2 p2 p3 vss wl_dac_bridge
xbp3 p3 p4 vss wl_dac_bridge
xbp4 p4 p5 vss wl_dac_bridge
xbp5 p5 p6 vss wl_dac_bridge
xbp6 p6 p7 vss wl_dac_bridge
xbp7 p7 p8 vss wl_dac_bridge
xbp8 p8 p9 vss wl_dac_bridge
xbp9 p9 p10 vss wl_dac_bridge
xbp10 p10 p11 vss wl_dac_bridge
xtp1 p11 vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xtp2 p11 vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* trims the end to beta - 1 shunts with node 11's own parasitic, so the last radix stays near 1.87
xtp3 p11 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrp2 p2 rst vcm vss wl_dac_reset
xrp3 p3 rst vcm vss wl_dac_reset
xrp4 p4 rst vcm vss wl_dac_reset
xrp5 p5 rst vcm vss wl_dac_reset
xrp6 p6 rst vcm vss wl_dac_reset
xrp7 p7 rst vcm vss wl_dac_reset
xrp8 p8 rst vcm vss wl_dac_reset
xrp9 p9 rst vcm vss wl_dac_reset
xrp10 p10 rst vcm vss wl_dac_reset
xrp11 p11 rst vcm vss wl_dac_reset

* n ladder
xsn1 topn na1 nb1 vrefp vrefn vss wl_dac_shunt_top
xsn2 n2 na2 nb2 vrefp vrefn vss wl_dac_shunt
xsn3 n3 na3 nb3 vrefp vrefn vss wl_dac_shunt
xsn4 n4 na4 nb4 vrefp vrefn vss wl_dac_shunt
xsn5 n5 na5 nb5 vrefp vrefn vss wl_dac_shunt
xsn6 n6 na6 nb6 vrefp vrefn vss wl_dac_shunt
xsn7 n7 na7 nb7 vrefp vrefn vss wl_dac_shunt
xsn8 n8 na8 nb8 vrefp vrefn vss wl_dac_shunt
xsn9 n9 na9 nb9 vrefp vrefn vss wl_dac_shunt
xsn10 n10 na10 nb10 vrefp vrefn vss wl_dac_shunt
xsn11 n11 na11 nb11 vrefp vrefn vss wl_dac_shunt
xbn1 topn n2 vss wl_dac_bridge
xbn2 n2 n3 vss wl_dac_bridge
xbn3 n3 n4 vss wl_dac_bridge
xbn4 n4 n5 vss wl_dac_bridge
xbn5 n5 n6 vss wl_dac_bridge
xbn6 n6 n7 vss wl_dac_bridge
xbn7 n7 n8 vss wl_dac_bridge
xbn8 n8 n9 vss wl_dac_bridge
xbn9 n9 n10 vss wl_dac_bridge
xbn10 n10 n11 vss wl_dac_bridge
xtn1 n11 vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xtn2 n11 vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xtn3 n11 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrn2 n2 rst vcm vss wl_dac_reset
xrn3 n3 rst vcm vss wl_dac_reset
xrn4 n4 rst vcm vss wl_dac_reset
xrn5 n5 rst vcm vss wl_dac_reset
xrn6 n6 rst vcm vss wl_dac_reset
xrn7 n7 rst vcm vss wl_dac_reset
xrn8 n8 rst vcm vss wl_dac_reset
xrn9 n9 rst vcm vss wl_dac_reset
xrn10 n10 rst vcm vss wl_dac_reset
xrn11 n11 rst vcm vss wl_dac_reset
.ends

.subckt wl_dac_shunt_top node ina inb vrefp vrefn vss
* node 1, the top plate, with the stronger drivers
xca node a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcb node b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xda ina a vrefp vrefn vss wl_driver_top
xdb inb b vrefp vrefn vss wl_driver_top
.ends

.subckt wl_dac_shunt node ina inb vrefp vrefn vss
* 8.5 um square unit, 155 fF: 0.47% / 8.8 um matching gives 0.05% a unit
xca node a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcb node b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xda ina a vrefp vrefn vss wl_driver
xdb inb b vrefp vrefn vss wl_driver
.ends

.subckt wl_dac_bridge near far vss
* alpha 2.5 shunt units, radix 1.863
xc1 near far sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2 near far sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3 near far sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc4 near far sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc5 near far sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* bottom plates face the node further from the top
.ends

.subckt wl_dac_reset node rst vcm vss
* only sets the floating node's dc level; lvt, because a standard device is off at ss, -40 C with its source at vcm
xm node rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
