* whole slicer from power-on, differential data v(data) from 50 ohm on each input
.include ../spice/slicer_core.spice
.include ../spice/slicer.spice
.include ../spice/slicer_cal_logic.spice

* supply ramp and power-on reset
vsupply vdd 0 pwl(0 0 1n {vdd})
vreset reset_source 0 pulse(0 {vdd} 4n 50p 50p 1u 2u)
rreset reset_source rst_n 50

* 800 MHz clock, 50 ps edges through 50 ohm, first edge at 0.125 ns
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 575p 1.25n)
rclock clock_source clk 50

* inputs
binp inp_source 0 v = {vcm} + v(data)/2
binn inn_source 0 v = {vcm} - v(data)/2
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}

xdut vdd 0 inp inn vcm clk rst_n force force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ q code0 code1 code2 code3 code4 code5 flag done slicer
xload q_load q vdd 0 sg13g2_buf_1
