* residual: calibration, then the offset at the held code from a slow differential ramp
.include slicer_testbench.spice
.param ramp_start=-6m ramp_stop=6m

* ramp of 0.125 mV per clock period after the search
vdata data 0 pwl(0 {ramp_start} 90n {ramp_start} 210n {ramp_stop})

* no override
vforce force 0 0
vforce_code0 force_code0 0 0
vforce_code1 force_code1 0 0
vforce_code2 force_code2 0 0
vforce_code3 force_code3 0 0
vforce_code4 force_code4 0 0
vforce_code5 force_code5 0 0

.control
save q done code0 code1 code2 code3 code4 code5 flag vdd
tran 10p 212n

* held code from the pins
meas tran supply find v(vdd) at=211n
let weights = vector(6)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 16
let weights[5] = -32
let held_code = 0
let index = 0
foreach pin code0 code1 code2 code3 code4 code5
  meas tran level find v($pin) at=211n
  let held_code = held_code + weights[index]*(level gt supply/2)
  let index = index + 1
end

* search finished before the ramp
let half = supply/2
meas tran done_time when v(done)=$&half rise=1
if done_time gt 90n
  echo "error: the search ended after the ramp began"
  quit 1
end

* decisions whose sampling instant lies on the ramp, each read just before the next edge
let period = 1.25n
let first_edge = 0.125n
let ramp_begin = 90n
let ramp_end = 210n
let ramp_low = -6m
let ramp_high = 6m
let edge = ceil((ramp_begin - 70p - first_edge)/period)
let first_value = ramp_low + (ramp_high - ramp_low)*(first_edge + edge*period + 70p - ramp_begin)/(ramp_end - ramp_begin)
let step_value = (ramp_high - ramp_low)*period/(ramp_end - ramp_begin)
let zeros = 0
let decisions = 0
while first_edge + edge*period + 70p le ramp_end
  let sample_time = first_edge + (edge + 1)*period + 20p
  meas tran level find v(q) at=$&sample_time
  if level lt supply/2
    let zeros = zeros + 1
  end
  let decisions = decisions + 1
  let edge = edge + 1
end

* threshold half a step below the first decision of one, counting zeros so that a stray decision moves it by one step only
let offset_mv = 1000*(first_value + (zeros - 0.5)*step_value)
print offset_mv held_code decisions
.endc
.end
