wl_sar logic frame and code check
.param vdd=1.8

.model wl_sar_cosim d_cosim simulation="./wl_sar_cosim.so" delay=100p
.include ../../benches/wl_sar_logic.inc

vddd vddd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 30.75n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 199.5n 0 200.5n {vdd})

* decisions by frame, decision 1 first: 101010101010 010101010101
* 001010100001 001011000100 111111111111 000000000000 001011000010
* 110011001100. Decision j is held from 15 ns after the edge that starts
* cycle 3 + j until 15 ns after the next edge. Cycles 1 to 4 carry the
* complement of decision 1, and cmp stays high through reset.
vcmp cmp 0 pwl(0n {vdd} 296.25n {vdd} 297.25n 0 546.25n 0 547.25n {vdd}
+ 608.75n {vdd} 609.75n 0 671.25n 0 672.25n {vdd} 733.75n {vdd} 734.75n 0
+ 796.25n 0 797.25n {vdd} 858.75n {vdd} 859.75n 0 921.25n 0 922.25n {vdd}
+ 983.75n {vdd} 984.75n 0 1046.25n 0 1047.25n {vdd} 1108.75n {vdd} 1109.75n 0
+ 1171.25n 0 1172.25n {vdd} 1233.75n {vdd} 1234.75n 0 1296.25n 0
+ 1297.25n {vdd} 1546.25n {vdd} 1547.25n 0 1608.75n 0 1609.75n {vdd}
+ 1671.25n {vdd} 1672.25n 0 1733.75n 0 1734.75n {vdd} 1796.25n {vdd}
+ 1797.25n 0 1858.75n 0 1859.75n {vdd} 1921.25n {vdd} 1922.25n 0 1983.75n 0
+ 1984.75n {vdd} 2046.25n {vdd} 2047.25n 0 2108.75n 0 2109.75n {vdd}
+ 2171.25n {vdd} 2172.25n 0 2233.75n 0 2234.75n {vdd} 2546.25n {vdd}
+ 2547.25n 0 2671.25n 0 2672.25n {vdd} 2733.75n {vdd} 2734.75n 0 2796.25n 0
+ 2797.25n {vdd} 2858.75n {vdd} 2859.75n 0 2921.25n 0 2922.25n {vdd}
+ 2983.75n {vdd} 2984.75n 0 3233.75n 0 3234.75n {vdd} 3546.25n {vdd}
+ 3547.25n 0 3671.25n 0 3672.25n {vdd} 3733.75n {vdd} 3734.75n 0 3796.25n 0
+ 3797.25n {vdd} 3921.25n {vdd} 3922.25n 0 4108.75n 0 4109.75n {vdd}
+ 4171.25n {vdd} 4172.25n 0 4546.25n 0 4547.25n {vdd} 5546.25n {vdd}
+ 5547.25n 0 6296.25n 0 6297.25n {vdd} 6546.25n {vdd} 6547.25n 0 6671.25n 0
+ 6672.25n {vdd} 6733.75n {vdd} 6734.75n 0 6796.25n 0 6797.25n {vdd}
+ 6921.25n {vdd} 6922.25n 0 7171.25n 0 7172.25n {vdd} 7233.75n {vdd}
+ 7234.75n 0)

xlogic clk rst_n cmp vddd 0 sample ladder_rst cmp_clk
+ pa11 pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1
+ pb11 pb10 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1
+ na11 na10 na9 na8 na7 na6 na5 na4 na3 na2 na1
+ nb11 nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 valid
+ wl_sar_logic

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 7.55u 0 2n
* d_cosim leaves its outputs at zero when the library fails to load
if vecmax(ladder_rst) < 0.9
  echo error: wl_sar_logic outputs stayed at zero so the cosim library did not load
  quit 1
end
wrdata sar_frame.txt clk rst_n cmp sample ladder_rst cmp_clk
+ pa11 pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1
+ pb11 pb10 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1
+ na11 na10 na9 na8 na7 na6 na5 na4 na3 na2 na1
+ nb11 nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 valid
.endc
.end
