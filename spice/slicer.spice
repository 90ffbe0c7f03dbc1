* whole slicer with its calibration logic
.subckt slicer vdd vss inp inn vcm clk rst_n force force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ q code0 code1 code2 code3 code4 code5 flag done
xcore vdd vss inp inn vcm clk cal half_p half_n en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xlogic vdd vss clk rst_n q force force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 half_p half_n cal code0 code1 code2 code3 code4 code5 flag done slicer_cal_logic
.ends slicer
