* core with its code set by sources p0..p4 and n0..n4, the half units on hp and hn,
* and a static differential input vd from 50 ohm on each side
* the control sets vd and the code with alter, which needs no reset and so no second reading
* of the netlist
.include ../spice/slicer_core.spice
.include supply_clock.spice
.param vd=0 p0=0 p1=0 p2=0 p3=0 p4=0 n0=0 n1=0 n2=0 n3=0 n4=0 hp=0 hn=0

* inputs from 50 ohm, each half of vd on the common mode
vinp inp_source vcm dc {vd/2}
vinn vcm inn_source dc {vd/2}
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}

* code, each enable the supply times a gain of 0 or 1
vcal cal 0 0
ehalfp half_p 0 vdd 0 {hp}
ehalfn half_n 0 vdd 0 {hn}
ep0 en_p0 0 vdd 0 {p0}
ep1 en_p1 0 vdd 0 {p1}
ep2 en_p2 0 vdd 0 {p2}
ep3 en_p3 0 vdd 0 {p3}
ep4 en_p4 0 vdd 0 {p4}
en0 en_n0 0 vdd 0 {n0}
en1 en_n1 0 vdd 0 {n1}
en2 en_n2 0 vdd 0 {n2}
en3 en_n3 0 vdd 0 {n3}
en4 en_n4 0 vdd 0 {n4}

xdut vdd 0 inp inn vcm clk cal half_p half_n en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xload q_load q vdd 0 sg13g2_buf_1
