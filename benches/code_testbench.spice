* core with its code set by sources p0..p4 and n0..n4, the half unit of the n side on h,
* and a static differential input vd from 50 ohm on each side
.include ../spice/slicer_core.spice
.include supply_clock.spice
.param vd=0 p0=0 p1=0 p2=0 p3=0 p4=0 n0=0 n1=0 n2=0 n3=0 n4=0 h=0

* inputs from 50 ohm
vinp inp_source 0 {vcm + vd/2}
vinn inn_source 0 {vcm - vd/2}
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}

* code
vcal cal 0 0
vhalf half 0 {h*vdd}
vp0 en_p0 0 {p0*vdd}
vp1 en_p1 0 {p1*vdd}
vp2 en_p2 0 {p2*vdd}
vp3 en_p3 0 {p3*vdd}
vp4 en_p4 0 {p4*vdd}
vn0 en_n0 0 {n0*vdd}
vn1 en_n1 0 {n1*vdd}
vn2 en_n2 0 {n2*vdd}
vn3 en_n3 0 {n3*vdd}
vn4 en_n4 0 {n4*vdd}

xdut vdd 0 inp inn vcm clk cal half en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xload q_load q vdd 0 sg13g2_buf_1
