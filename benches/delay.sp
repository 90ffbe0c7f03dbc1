* clock-to-q 5 mV beyond the threshold at codes -31, 0 and +31, both polarities
.include ../spice/slicer_core.spice
.include supply_clock.spice
.param vd=0 overdrive=0 pos=0 neg=0

* inputs from 50 ohm, each decision preceded by the opposite one, as the common mode, a
* pulse of plus and minus half the overdrive and half of vd in series
vinp inp_source inp_step dc {vd/2}
vinp_step inp_step vcm pulse({-overdrive/2} {overdrive/2} 0.7n 60p 60p 1.19n 2.5n)
vinn inn_step inn_source dc {vd/2}
vinn_step inn_step vcm pulse({overdrive/2} {-overdrive/2} 0.7n 60p 60p 1.19n 2.5n)
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}

* code set by sources, each enable the supply times a gain of 0 or 1: the bisection sets the
* gains with alter, and pos and neg hold them over the reset before each delay transient
vcal cal 0 0
ep0 en_p0 0 vdd 0 {pos}
ep1 en_p1 0 vdd 0 {pos}
ep2 en_p2 0 vdd 0 {pos}
ep3 en_p3 0 vdd 0 {pos}
ep4 en_p4 0 vdd 0 {pos}
en0 en_n0 0 vdd 0 {neg}
en1 en_n1 0 vdd 0 {neg}
en2 en_n2 0 vdd 0 {neg}
en3 en_n3 0 vdd 0 {neg}
en4 en_n4 0 vdd 0 {neg}

xdut vdd 0 inp inn vcm clk cal cal cal en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
xload q_load q vdd 0 sg13g2_buf_1

.control
let codes = vector(3)
let codes[0] = -31
let codes[1] = 0
let codes[2] = 31
let rise_delays = vector(3)
let fall_delays = vector(3)
let ck_rise_times = vector(3)
let index = 0
let code = 0
let low = 0
let high = 0
let steps = 0
let threshold = 0
let width = 0
let at_low_end = 0
let at_high_end = 0
let bracket_low = 0
let bracket_high = 0
let threshold_volts = 0
let thresholds = vector(3)

* thresholds at the three codes first, within brackets that hold every corner
while index < 3
  let code = codes[index]
.include code_bits.control
  let low = -10m
  let high = 10m
  if code gt 0
    let low = 25m
    let high = 95m
  end
  if code lt 0
    let low = -95m
    let high = -25m
  end
  let steps = 8
.include threshold.control
  let thresholds[index] = threshold/1000
  let index = index + 1
end

* at each code, alternate decisions 5 mV beyond its threshold, one at 3.875 ns and zero at
* 5.125 ns
let index = 0
while index < 3
  let code = codes[index]
  let pos_on = code gt 0
  let neg_on = code lt 0
  let threshold_volts = thresholds[index]
  alterparam pos = $&pos_on
  alterparam neg = $&neg_on
  alterparam vd = $&threshold_volts
  alterparam overdrive = 5m
  reset
  tran 2p 6n
  meas tran supply find v(vdd) at=5.9n
  let half = supply/2
  meas tran rise_delay trig v(clk) val=$&half rise=1 td=3.7n targ v(q) val=$&half rise=1 td=3.7n
  meas tran fall_delay trig v(clk) val=$&half rise=1 td=4.95n targ v(q) val=$&half fall=1 td=4.95n
  meas tran ck_low when v(xdut.ck)=$&supply*0.1 rise=1 td=3.7n
  meas tran ck_high when v(xdut.ck)=$&supply*0.9 rise=1 td=3.7n
  let rise_delays[index] = 1e12*rise_delay
  let fall_delays[index] = 1e12*fall_delay
  let ck_rise_times[index] = 1e12*(ck_high - ck_low)
  let index = index + 1
end

* worst delay, and worst change from code 0 at the same polarity
let clk_to_q_ps = vecmax(rise_delays)
if vecmax(fall_delays) gt clk_to_q_ps
  let clk_to_q_ps = vecmax(fall_delays)
end
let penalties = vector(4)
let penalties[0] = rise_delays[0] - rise_delays[1]
let penalties[1] = rise_delays[2] - rise_delays[1]
let penalties[2] = fall_delays[0] - fall_delays[1]
let penalties[3] = fall_delays[2] - fall_delays[1]
let code_penalty_ps = vecmax(penalties)
let rise_neg_ps = rise_delays[0]
let rise_zero_ps = rise_delays[1]
let rise_pos_ps = rise_delays[2]
let fall_neg_ps = fall_delays[0]
let fall_zero_ps = fall_delays[1]
let fall_pos_ps = fall_delays[2]
let ck_rise_neg_ps = ck_rise_times[0]
let ck_rise_zero_ps = ck_rise_times[1]
let ck_rise_pos_ps = ck_rise_times[2]
print clk_to_q_ps code_penalty_ps rise_neg_ps rise_zero_ps rise_pos_ps fall_neg_ps fall_zero_ps fall_pos_ps ck_rise_neg_ps ck_rise_zero_ps ck_rise_pos_ps
.endc
.end
