* slicer core, the analog blocks joined
.subckt slicer_core vdd vss inp inn vcm clk cal en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb
xtie vdd vss inp inn vcm cal xp xn cm_tie
xclock vdd vss clk ck ckb ckd clock_buffer
xfirst vdd vss xp xn ck di_p di_n first_stage
xtrim_p vdd vss ckd di_p en_p0 en_p1 en_p2 en_p3 en_p4 vss trim_array
xtrim_n vdd vss ckd di_n en_n0 en_n1 en_n2 en_n3 en_n4 cal trim_array
xsecond vdd vss ckb di_p di_n out_p out_n second_stage
xlatch vdd vss out_p out_n q qb sr_latch
.ends slicer_core

* whole slicer with its calibration logic
.subckt slicer vdd vss inp inn vcm clk rst_n force force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ q code0 code1 code2 code3 code4 code5 flag done
xcore vdd vss inp inn vcm clk cal en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xlogic vdd vss clk rst_n q force force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 cal code0 code1 code2 code3 code4 code5 flag done slicer_cal_logic
.ends slicer
