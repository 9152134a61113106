.subckt wl_sar_logic clk rst_n cmp vddd vss sample ladder_rst cmp_clk pa11
+ pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb11 pb10 pb9 pb8 pb7 pb6 pb5 pb4
+ pb3 pb2 pb1 na11 na10 na9 na8 na7 na6 na5 na4 na3 na2 na1 nb11 nb10 nb9 nb8
+ nb7 nb6 nb5 nb4 nb3 nb2 nb1 code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ valid

* inputs switch at half the supply
ain [cmp rst_n clk] [cmp_d rst_n_d clk_d] wl_sar_in
.model wl_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the model card wl_sar_cosim comes from the including deck
acore [cmp_d rst_n_d clk_d] [sample_d ladder_rst_d cmp_clk_d pa11_d pa10_d
+ pa9_d pa8_d pa7_d pa6_d pa5_d pa4_d pa3_d pa2_d pa1_d pb11_d pb10_d pb9_d
+ pb8_d pb7_d pb6_d pb5_d pb4_d pb3_d pb2_d pb1_d na11_d na10_d na9_d na8_d
+ na7_d na6_d na5_d na4_d na3_d na2_d na1_d nb11_d nb10_d nb9_d nb8_d nb7_d
+ nb6_d nb5_d nb4_d nb3_d nb2_d nb1_d code9_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d raw11_d raw10_d raw9_d raw8_d raw7_d
+ raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d valid_d] wl_sar_cosim

* outputs at the vdd rail with short edges
aout [sample_d ladder_rst_d cmp_clk_d pa11_d pa10_d pa9_d pa8_d pa7_d pa6_d pa5_d pa4_d
+ pa3_d pa2_d pa1_d pb11_d pb10_d pb9_d pb8_d pb7_d pb6_d pb5_d pb4_d pb3_d pb2_d pb1_d
+ na11_d na10_d na9_d na8_d na7_d na6_d na5_d na4_d na3_d na2_d na1_d nb11_d nb10_d
+ nb9_d nb8_d nb7_d nb6_d nb5_d nb4_d nb3_d nb2_d nb1_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d raw11_d raw10_d raw9_d raw8_d raw7_d
+ raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d valid_d]
+ [sample ladder_rst cmp_clk pa11 pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb11 pb10
+ pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 na11 na10 na9 na8 na7 na6 na5 na4 na3 na2 na1 nb11
+ nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 valid
+] wl_sar_out
.model wl_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p
.ends wl_sar_logic
