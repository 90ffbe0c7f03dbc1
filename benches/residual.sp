* residual: calibration from power-on, then the offset at the held code by bisection
.include held_testbench.spice

.control
.include logic_tolerance.control
save q done code0 code1 code2 code3 code4 code5 vdd
* every vector is made before the first transient, see the trim bench
let stop_time = 86n
let read_time = 85n
let done_time = 0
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
let offset_mv = 0
let held_code = 0
let step = 0
let middle = 0

tran 10p $&stop_time
.include held_code.control
meas tran done_time when v(done)=$&half rise=1
if done_time gt read_time - 1n
  echo "error: the search did not end before the code was read"
  quit 1
end

* offset at the held code, 0.125 mV resolution
let code = held_code
.include code_bits.control
.include hold.control
let low = -8m
let high = 8m
let steps = 7
.include threshold.control
let offset_mv = threshold
print offset_mv held_code
.endc
.end
