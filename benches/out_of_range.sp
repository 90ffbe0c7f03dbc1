* out of range: calibration with the common mode split by more than the trim range, so
* the search must end at an end code with the flag set; the core is joined from the
* leaves' schematics here, because the drawn core has one vcm for both inputs
.include ../spice/slicer_cal_logic.spice
.param split=0

* supply ramp and power-on reset
vsupply vdd 0 pwl(0 0 1n {vdd})
vreset reset_source 0 pulse(0 {vdd} 4n 50p 50p 1u 2u)
rreset reset_source rst_n 50

* 800 MHz clock, 50 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 575p 1.25n)
rclock clock_source clk 50

* data pins idle at vcm from 50 ohm, the calibration common mode split between the sides
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 50
rinn inn_source inn 50
vcm_p vcm_p 0 {vcm + split/2}
vcm_n vcm_n 0 {vcm - split/2}

* no override
vforce force 0 0

* core from the leaves, each side of the input switches tied to its own common mode
xtie_p vdd 0 inp inp vcm_p cal xp spare_p cm_tie
xtie_n vdd 0 inn inn vcm_n cal spare_n xn cm_tie
xclock vdd 0 clk ck ckb ckd clock_buffer
xfirst vdd 0 xp xn ck di_p di_n first_stage
xtrim_p vdd 0 ckd di_p en_p0 en_p1 en_p2 en_p3 en_p4 half_p trim_array
xtrim_n vdd 0 ckd di_n en_n0 en_n1 en_n2 en_n3 en_n4 half_n trim_array
xsecond vdd 0 ckb di_p di_n out_p out_n second_stage
xlatch vdd 0 out_p out_n q qb sr_latch
xload q_load q vdd 0 sg13g2_buf_1

xlogic vdd 0 clk rst_n q force force force force force force force
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 half_p half_n cal code0 code1 code2 code3 code4 code5 flag done slicer_cal_logic

.control
.include logic_tolerance.control
save q done flag code0 code1 code2 code3 code4 code5 vdd
let stop_time = 86n
let read_time = 85n
let splits = vector(2)
let splits[0] = 70m
let splits[1] = -70m
let codes = vector(2)
let flags = vector(2)
let run = 0
let index = 0
let held_code = 0
let split_now = 0
* held_code.control counts with index, so the runs count with run
while run lt 2
  let split_now = splits[run]
  alterparam split = $&split_now
  reset
  tran 10p $&stop_time
.include held_code.control
  meas tran level find v(flag) at=$&read_time
  let codes[run] = held_code
  let flags[run] = level gt half
  let run = run + 1
end
let code_high = codes[0]
let flag_high = flags[0]
let code_low = codes[1]
let flag_low = flags[1]
print code_high flag_high code_low flag_low
.endc
.end
