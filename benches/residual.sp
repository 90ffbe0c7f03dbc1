* residual: calibration, then the offset at the held code from a slow differential ramp
.include slicer_testbench.spice
.param ramp_low=0 ramp_high=0 ramp_begin=1n ramp_end=2n

* ramp of 0.125 mV per clock period after the search, set from the control section
vdata data 0 pwl(0 {ramp_low} {ramp_begin} {ramp_low} {ramp_end} {ramp_high})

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
let ramp_low = -6m
let ramp_high = 6m
let ramp_begin = 90n
let ramp_end = 210n
alterparam ramp_low = $&ramp_low
alterparam ramp_high = $&ramp_high
alterparam ramp_begin = $&ramp_begin
alterparam ramp_end = $&ramp_end
reset
let stop_time = ramp_end + 2n
tran 10p $&stop_time

let read_time = stop_time - 1n
.include held_code.control

* search finished before the ramp
meas tran done_time when v(done)=$&half rise=1
if done_time gt ramp_begin
  echo "error: the search ended after the ramp began"
  quit 1
end

.include ramp_offset.control
let offset_mv = ramp_offset_mv
print offset_mv held_code decisions
.endc
.end
