* power: supply current over 32 clock cycles of PRBS7 data at codes -31, 0 and +31
* The data is +-60 mV, beyond the threshold at every code, so that q toggles with the
* pattern at each code; the output buffer that loads q has its own supply.
.include ../spice/slicer_core.spice
.include supply_clock.spice
.include prbs7_pattern.spice
.param pos=0 neg=0 amplitude=60m

* inputs from 50 ohm
binp inp_source 0 v = {vcm} + {amplitude}*v(pattern)/2
binn inn_source 0 v = {vcm} - {amplitude}*v(pattern)/2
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

xdut vdd 0 inp inn vcm clk cal cal cal en_p0 en_p1 en_p2 en_p3 en_p4 en_n0 en_n1 en_n2 en_n3 en_n4 q qb slicer_core
vload_supply load_supply 0 {vdd}
xload q_load q load_supply 0 sg13g2_buf_1

.control
save vsupply#branch vdd q
let codes = vector(3)
let codes[0] = -31
let codes[1] = 0
let codes[2] = 31
let powers = vector(3)
let toggles = vector(3)
let index = 0
* 32 cycles from the clock edge at 5.125 ns
let start = 5.125n - 0.1n
let stop = start + 32*1.25n
let stop_time = stop + 1n
while index < 3
  let code = codes[index]
  let pos_on = code gt 0
  let neg_on = code lt 0
  alterparam pos = $&pos_on
  alterparam neg = $&neg_on
  reset
  tran 10p $&stop_time
  meas tran supply find v(vdd) at=$&stop
  meas tran charge integ vsupply#branch from=$&start to=$&stop
  let powers[index] = -1e6*supply*charge/(stop - start)
  * q must follow the data at every code, or the power is not that of slicing
  let half = supply/2
  let changes = 0
  let previous = 0
  let cycle = 0
  while cycle < 32
    let sample_time = start + (cycle + 1)*1.25n
    meas tran level find v(q) at=$&sample_time
    let decision = level gt half
    if cycle gt 0
      let changes = changes + (decision ne previous)
    end
    let previous = decision
    let cycle = cycle + 1
  end
  if changes lt 8
    echo "error: q follows the data at code $&code in only $&changes of 31 cycles"
    quit 1
  end
  let toggles[index] = changes
  let index = index + 1
end
let power_uw = vecmax(powers)
let power_neg_uw = powers[0]
let power_zero_uw = powers[1]
let power_pos_uw = powers[2]
let q_changes_min = vecmin(toggles)
print power_uw power_neg_uw power_zero_uw power_pos_uw q_changes_min
.endc
.end
