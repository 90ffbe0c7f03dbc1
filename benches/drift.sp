* drift: offset after calibration at 27 C, then at -40 C and 105 C with the 27 C code forced
.include slicer_testbench.spice
.param ramp_low=0 ramp_high=0 ramp_begin=1n ramp_end=2n
.param force_on=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

* ramp of 0.25 mV per clock period after the search, set from the control section
vdata data 0 pwl(0 {ramp_low} {ramp_begin} {ramp_low} {ramp_end} {ramp_high})

* override, applied by the logic once done is high
vforce force 0 {force_on*vdd}
vforce_code0 force_code0 0 {bit0*vdd}
vforce_code1 force_code1 0 {bit1*vdd}
vforce_code2 force_code2 0 {bit2*vdd}
vforce_code3 force_code3 0 {bit3*vdd}
vforce_code4 force_code4 0 {bit4*vdd}
vforce_code5 force_code5 0 {bit5*vdd}

.control
save q done code0 code1 code2 code3 code4 code5 vdd
+ xdut.en_p0 xdut.en_p1 xdut.en_p2 xdut.en_p3 xdut.en_p4 xdut.en_n0 xdut.en_n1 xdut.en_n2 xdut.en_n3 xdut.en_n4
let temperatures = vector(3)
let temperatures[0] = 27
let temperatures[1] = -40
let temperatures[2] = 105
let offsets = vector(3)
let ramp_low = -12m
let ramp_high = 12m
let ramp_begin = 90n
let ramp_end = 210n
alterparam ramp_low = $&ramp_low
alterparam ramp_high = $&ramp_high
alterparam ramp_begin = $&ramp_begin
alterparam ramp_end = $&ramp_end
let stop_time = ramp_end + 2n
let read_time = stop_time - 1n
let trimmed_code = 0
let run = 0
while run < 3
  * reset restores the deck's temperature, so the run's own is set after it
  reset
  let temperature = temperatures[run]
  option temp=$&temperature
  tran 10p $&stop_time
.include held_code.control

  meas tran done_time when v(done)=$&half rise=1
  if done_time gt ramp_begin
    echo "error: the search ended after the ramp began"
    quit 1
  end

  * the pins show each run's own search, the arrays the code that they take
  if run eq 0
    let trimmed_code = held_code
    * force the 27 C code in two's complement for the two later runs
    let pattern = trimmed_code
    if pattern lt 0
      let pattern = pattern + 64
    end
    let bit0 = pattern % 2
    let bit1 = floor(pattern/2) % 2
    let bit2 = floor(pattern/4) % 2
    let bit3 = floor(pattern/8) % 2
    let bit4 = floor(pattern/16) % 2
    let bit5 = floor(pattern/32) % 2
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam bit2 = $&bit2
    alterparam bit3 = $&bit3
    alterparam bit4 = $&bit4
    alterparam bit5 = $&bit5
    alterparam force_on = 1
  end
  let applied_code = 0
  let index = 0
  foreach line 0 1 2 3 4
    meas tran level_p find v(xdut.en_p$line) at=$&read_time
    meas tran level_n find v(xdut.en_n$line) at=$&read_time
    let applied_code = applied_code + weights[index]*((level_p gt half) - (level_n gt half))
    let index = index + 1
  end
  if applied_code ne trimmed_code
    echo "error: the arrays do not take the 27 C code"
    quit 1
  end

.include ramp_offset.control
  let offsets[run] = ramp_offset_mv
  let run = run + 1
end

* the larger shift, with its sign
let held_code = trimmed_code
let offset_mv = offsets[0]
let shift_cold_mv = offsets[1] - offsets[0]
let shift_hot_mv = offsets[2] - offsets[0]
let shift_mv = shift_cold_mv
if abs(shift_hot_mv) gt abs(shift_cold_mv)
  let shift_mv = shift_hot_mv
end
print shift_mv shift_cold_mv shift_hot_mv offset_mv held_code
.endc
.end
