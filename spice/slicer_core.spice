* slicer core, the analog blocks joined
* half_p and half_n enable the half units of the two arrays; the logic sets them while cal is high
.subckt slicer_core vdd vss inp inn vcm clk cal half_p half_n en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb
xtie vdd vss inp inn vcm cal xp xn cm_tie
xclock vdd vss clk ck ckb ckd clock_buffer
xfirst vdd vss xp xn ck di_p di_n first_stage
xtrim_p vdd vss ckd di_p en_p0 en_p1 en_p2 en_p3 en_p4 half_p trim_array
xtrim_n vdd vss ckd di_n en_n0 en_n1 en_n2 en_n3 en_n4 half_n trim_array
xsecond vdd vss ckb di_p di_n out_p out_n second_stage
xlatch vdd vss out_p out_n q qb sr_latch
.ends slicer_core
