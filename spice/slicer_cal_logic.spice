.subckt slicer_cal_logic vdd vss clk rst_n q force fc0 fc1 fc2 fc3 fc4 fc5
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 half_p half_n cal code0 code1 code2 code3 code4 code5 flag done

ainputs [%vd(clk vss) %vd(rst_n vss) %vd(q vss) %vd(force vss)
+ %vd(fc5 vss) %vd(fc4 vss) %vd(fc3 vss) %vd(fc2 vss) %vd(fc1 vss) %vd(fc0 vss)]
+ [d_clk d_rst_n d_q d_force d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] logic_in

alogic [d_clk d_rst_n d_q d_force d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0]
+ [d_en_p4 d_en_p3 d_en_p2 d_en_p1 d_en_p0 d_en_n4 d_en_n3 d_en_n2 d_en_n1 d_en_n0 d_half_p d_half_n
+ d_cal d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_flag d_done] logic_core

aoutputs [d_en_p4 d_en_p3 d_en_p2 d_en_p1 d_en_p0 d_en_n4 d_en_n3 d_en_n2 d_en_n1 d_en_n0 d_half_p d_half_n
+ d_cal d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_flag d_done]
+ [%vd(en_p4 vss) %vd(en_p3 vss) %vd(en_p2 vss) %vd(en_p1 vss) %vd(en_p0 vss)
+ %vd(en_n4 vss) %vd(en_n3 vss) %vd(en_n2 vss) %vd(en_n1 vss) %vd(en_n0 vss) %vd(half_p vss) %vd(half_n vss)
+ %vd(cal vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(flag vss) %vd(done vss)] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_core d_cosim simulation="$ROOT/build/logic/slicer_cal_cosim.so" delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends
