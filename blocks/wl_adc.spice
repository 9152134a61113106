.subckt wl_adc vinp vinn vrefp vrefn vcm vdda vddd vss
+ sample ladder_rst cmp_clk
+ pa11 pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1
+ pb11 pb10 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1
+ na11 na10 na9 na8 na7 na6 na5 na4 na3 na2 na1
+ nb11 nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1
+ cmp

* samplers and ladder
xsp vinp topp track vdda vss wl_sampler
xsn vinn topn track vdda vss wl_sampler
* top-plate runs from the array to the samplers and join switches
cwtp topp vss 3f
cwtn topn vss 3f
xdac topp topn
+ dpa11 dpa10 dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpa1
+ dpb11 dpb10 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dpb1
+ dna11 dna10 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2 dna1
+ dnb11 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1
+ lrst vrefp vrefn vcm vss wl_dac

* join switches, closed only after the samplers have opened
* lvt pair, because at ss, -40 C, 1.62 V a standard nmos and pmos both leave a dead band around vcm
xjpn topp join cinp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xjpp topp join_n cinp vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xjnn topn join cinn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xjnp topn join_n cinn vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94

* preamplifier inputs parked at vcm during track, so the pair holds its balanced gate charge
* The pmos halves are standard-threshold: an lvt pmos, off with its gate at vddd, leaked 27 nA from
* the joined top plate to vcm at ff, 125 C on a 1.62 V supply and bowed the sampled charge. The lvt
* nmos alone parks at slow_cold, and with the preamplifier's offset stored whatever it leaves
* unsettled becomes offset: at 0.84 um five seeds gave 2.2 mV rms there, at 1.68 um 0.74 mV.
xhpn cinp park vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhpp cinp park_n vcm vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhnn cinn park vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhnp cinn park_n vcm vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwcp cinp vss 2f
cwcn cinn vss 2f

* break-before-make from sample
xdly track vss vss vddd vddd track_late sky130_fd_sc_hd__dlygate4sd3_1
* join and park from the core's own gates
* The kit's gate netlists carry no junction areas, and the stack node of its and2 fell 0.4 V below
* ground with nothing to clamp it. The device on track sits at the rail in both stacks, so the stack
* node follows the output when track moves first. Series devices are twice the parallel width.
xjoinpt joinmid track vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoinpl join track_late joinmid vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoinnt join track vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xjoinnl join track_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xjoinip join_n join vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjoinin join_n join vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xparkpt park_n track vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkpl park_n track_late vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparknl park_n track_late parkmid vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xparknt parkmid track vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xparkip park park_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkin park park_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* comparator
xcmp cinp cinn cclk park outp outn vdda vss wl_comparator
xbcp outp vss vss vddd vddd cmp sky130_fd_sc_hd__buf_1
* matching load on the unused side
xbcn outn vss vss vddd vddd cmp_n sky130_fd_sc_hd__buf_1

* interface buffers
xbsm sample vss vss vddd vddd track sky130_fd_sc_hd__buf_4
cwsm track vss 10f
xbck cmp_clk vss vss vddd vddd cclk sky130_fd_sc_hd__buf_2
cwck cclk vss 5f
xbrs ladder_rst vss vss vddd vddd lrst sky130_fd_sc_hd__buf_2
cwrs lrst vss 15f
xbpa11 pa11 vss vss vddd vddd dpa11 sky130_fd_sc_hd__buf_1
xbpa10 pa10 vss vss vddd vddd dpa10 sky130_fd_sc_hd__buf_1
xbpa9 pa9 vss vss vddd vddd dpa9 sky130_fd_sc_hd__buf_1
xbpa8 pa8 vss vss vddd vddd dpa8 sky130_fd_sc_hd__buf_1
xbpa7 pa7 vss vss vddd vddd dpa7 sky130_fd_sc_hd__buf_1
xbpa6 pa6 vss vss vddd vddd dpa6 sky130_fd_sc_hd__buf_1
xbpa5 pa5 vss vss vddd vddd dpa5 sky130_fd_sc_hd__buf_1
xbpa4 pa4 vss vss vddd vddd dpa4 sky130_fd_sc_hd__buf_1
xbpa3 pa3 vss vss vddd vddd dpa3 sky130_fd_sc_hd__buf_1
xbpa2 pa2 vss vss vddd vddd dpa2 sky130_fd_sc_hd__buf_1
xbpa1 pa1 vss vss vddd vddd dpa1 sky130_fd_sc_hd__buf_1
xbpb11 pb11 vss vss vddd vddd dpb11 sky130_fd_sc_hd__buf_1
xbpb10 pb10 vss vss vddd vddd dpb10 sky130_fd_sc_hd__buf_1
xbpb9 pb9 vss vss vddd vddd dpb9 sky130_fd_sc_hd__buf_1
xbpb8 pb8 vss vss vddd vddd dpb8 sky130_fd_sc_hd__buf_1
xbpb7 pb7 vss vss vddd vddd dpb7 sky130_fd_sc_hd__buf_1
xbpb6 pb6 vss vss vddd vddd dpb6 sky130_fd_sc_hd__buf_1
xbpb5 pb5 vss vss vddd vddd dpb5 sky130_fd_sc_hd__buf_1
xbpb4 pb4 vss vss vddd vddd dpb4 sky130_fd_sc_hd__buf_1
xbpb3 pb3 vss vss vddd vddd dpb3 sky130_fd_sc_hd__buf_1
xbpb2 pb2 vss vss vddd vddd dpb2 sky130_fd_sc_hd__buf_1
xbpb1 pb1 vss vss vddd vddd dpb1 sky130_fd_sc_hd__buf_1
xbna11 na11 vss vss vddd vddd dna11 sky130_fd_sc_hd__buf_1
xbna10 na10 vss vss vddd vddd dna10 sky130_fd_sc_hd__buf_1
xbna9 na9 vss vss vddd vddd dna9 sky130_fd_sc_hd__buf_1
xbna8 na8 vss vss vddd vddd dna8 sky130_fd_sc_hd__buf_1
xbna7 na7 vss vss vddd vddd dna7 sky130_fd_sc_hd__buf_1
xbna6 na6 vss vss vddd vddd dna6 sky130_fd_sc_hd__buf_1
xbna5 na5 vss vss vddd vddd dna5 sky130_fd_sc_hd__buf_1
xbna4 na4 vss vss vddd vddd dna4 sky130_fd_sc_hd__buf_1
xbna3 na3 vss vss vddd vddd dna3 sky130_fd_sc_hd__buf_1
xbna2 na2 vss vss vddd vddd dna2 sky130_fd_sc_hd__buf_1
xbna1 na1 vss vss vddd vddd dna1 sky130_fd_sc_hd__buf_1
xbnb11 nb11 vss vss vddd vddd dnb11 sky130_fd_sc_hd__buf_1
xbnb10 nb10 vss vss vddd vddd dnb10 sky130_fd_sc_hd__buf_1
xbnb9 nb9 vss vss vddd vddd dnb9 sky130_fd_sc_hd__buf_1
xbnb8 nb8 vss vss vddd vddd dnb8 sky130_fd_sc_hd__buf_1
xbnb7 nb7 vss vss vddd vddd dnb7 sky130_fd_sc_hd__buf_1
xbnb6 nb6 vss vss vddd vddd dnb6 sky130_fd_sc_hd__buf_1
xbnb5 nb5 vss vss vddd vddd dnb5 sky130_fd_sc_hd__buf_1
xbnb4 nb4 vss vss vddd vddd dnb4 sky130_fd_sc_hd__buf_1
xbnb3 nb3 vss vss vddd vddd dnb3 sky130_fd_sc_hd__buf_1
xbnb2 nb2 vss vss vddd vddd dnb2 sky130_fd_sc_hd__buf_1
xbnb1 nb1 vss vss vddd vddd dnb1 sky130_fd_sc_hd__buf_1

* reference and common-mode decoupling, 1.8 pF each
xdrp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
