* whole slicer from power-on, wired as the slicer subcircuit, with a bench-side selector on
* the array enables, the half units and cal: held=0 passes the logic's outputs, held=1 sets
* the code from the sources ep0..ep4 and en0..en4 with cal and the half units low, so later transients start at the held
* code without a second search
* the control sets the selector, the code and vd with alter (hold.control, code_bits.control),
* which needs no reset and so no second reading of the netlist
.include ../spice/slicer_core.spice
.include ../spice/slicer_cal_logic.spice
.param held=0 p0=0 p1=0 p2=0 p3=0 p4=0 n0=0 n1=0 n2=0 n3=0 n4=0 vd=0

* supply ramp and power-on reset; held transients start at full supply
vsupply vdd 0 pwl(0 {held*vdd} 1n {vdd})
vreset reset_source 0 pulse(0 {vdd} 4n 50p 50p 1u 2u)
rreset reset_source rst_n 50

* 800 MHz clock, 50 ps edges through 50 ohm, first edge at 0.125 ns
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 575p 1.25n)
rclock clock_source clk 50

* static differential input vd from 50 ohm on each side, each half on the common mode
vinp inp_source vcm dc {vd/2}
vinn vcm inn_source dc {vd/2}
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}

* no override
vforce force 0 0
vforce_code0 force_code0 0 0
vforce_code1 force_code1 0 0
vforce_code2 force_code2 0 0
vforce_code3 force_code3 0 0
vforce_code4 force_code4 0 0
vforce_code5 force_code5 0 0

xlogic vdd 0 clk rst_n q force force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ logic_p0 logic_p1 logic_p2 logic_p3 logic_p4 logic_n0 logic_n1 logic_n2 logic_n3 logic_n4 logic_half_p logic_half_n logic_cal
+ code0 code1 code2 code3 code4 code5 flag done slicer_cal_logic

* selector, and the code from sources as the supply times a gain of 0 or 1
vheld held_select 0 dc {held}
bcal cal 0 v = v(held_select) > 0.5 ? 0 : v(logic_cal)
bhalf_p half_p 0 v = v(held_select) > 0.5 ? 0 : v(logic_half_p)
bhalf_n half_n 0 v = v(held_select) > 0.5 ? 0 : v(logic_half_n)
bp0 en_p0 0 v = v(held_select) > 0.5 ? v(code_p0) : v(logic_p0)
bp1 en_p1 0 v = v(held_select) > 0.5 ? v(code_p1) : v(logic_p1)
bp2 en_p2 0 v = v(held_select) > 0.5 ? v(code_p2) : v(logic_p2)
bp3 en_p3 0 v = v(held_select) > 0.5 ? v(code_p3) : v(logic_p3)
bp4 en_p4 0 v = v(held_select) > 0.5 ? v(code_p4) : v(logic_p4)
bn0 en_n0 0 v = v(held_select) > 0.5 ? v(code_n0) : v(logic_n0)
bn1 en_n1 0 v = v(held_select) > 0.5 ? v(code_n1) : v(logic_n1)
bn2 en_n2 0 v = v(held_select) > 0.5 ? v(code_n2) : v(logic_n2)
bn3 en_n3 0 v = v(held_select) > 0.5 ? v(code_n3) : v(logic_n3)
bn4 en_n4 0 v = v(held_select) > 0.5 ? v(code_n4) : v(logic_n4)
ep0 code_p0 0 vdd 0 {p0}
ep1 code_p1 0 vdd 0 {p1}
ep2 code_p2 0 vdd 0 {p2}
ep3 code_p3 0 vdd 0 {p3}
ep4 code_p4 0 vdd 0 {p4}
en0 code_n0 0 vdd 0 {n0}
en1 code_n1 0 vdd 0 {n1}
en2 code_n2 0 vdd 0 {n2}
en3 code_n3 0 vdd 0 {n3}
en4 code_n4 0 vdd 0 {n4}

xcore vdd 0 inp inn vcm clk cal half_p half_n en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xload q_load q vdd 0 sg13g2_buf_1
