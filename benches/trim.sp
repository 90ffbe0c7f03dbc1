* trim range and step, threshold at codes -31, 0 and +31
.include ../spice/slicer.spice
.include supply_clock.spice
.param vd=0 pos=0 neg=0

* inputs from 50 ohm
vinp inp_source 0 {vcm + vd/2}
vinn inn_source 0 {vcm - vd/2}
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}

* code set by sources
vcal cal 0 0
vp0 en_p0 0 {pos*vdd}
vp1 en_p1 0 {pos*vdd}
vp2 en_p2 0 {pos*vdd}
vp3 en_p3 0 {pos*vdd}
vp4 en_p4 0 {pos*vdd}
vn0 en_n0 0 {neg*vdd}
vn1 en_n1 0 {neg*vdd}
vn2 en_n2 0 {neg*vdd}
vn3 en_n3 0 {neg*vdd}
vn4 en_n4 0 {neg*vdd}

xdut vdd 0 inp inn vcm clk cal en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xload q_load q vdd 0 sg13g2_buf_1

.control
* threshold at each code
let codes = vector(3)
let thresholds = vector(3)
let codes[0] = -31
let codes[1] = 0
let codes[2] = 31
let index = 0
while index < 3
  let code = codes[index]
  let pos_on = code gt 0
  let neg_on = code lt 0
  alterparam pos = $&pos_on
  alterparam neg = $&neg_on
  let low = -0.1
  let high = 0.1
  let steps = 11
.include bisection.control
  let thresholds[index] = 1000*(low + high)/2
  let index = index + 1
end
let threshold_neg_mv = thresholds[0]
let threshold_zero_mv = thresholds[1]
let threshold_pos_mv = thresholds[2]
let range_pos_mv = threshold_pos_mv - threshold_zero_mv
let range_neg_mv = threshold_zero_mv - threshold_neg_mv
let lsb_mv = (threshold_pos_mv - threshold_neg_mv)/62
print threshold_neg_mv threshold_zero_mv threshold_pos_mv range_pos_mv range_neg_mv lsb_mv
.endc
.end
