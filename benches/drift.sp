* drift: calibration at 27 C, then the offset at the held code at 27 C, -40 C and 105 C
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
let held_code = 0
let step = 0
let middle = 0
let offset_mv = 0
let offset_cold_mv = 0
let offset_hot_mv = 0

* search at 27 C
set run_temperature = 27
option temp=27
tran 10p $&stop_time
.include held_code.control
meas tran done_time when v(done)=$&half rise=1
if done_time gt read_time - 1n
  echo "error: the search did not end before the code was read"
  quit 1
end

* the 27 C code held from sources at every temperature
let code = held_code
.include code_bits.control
.include hold.control

* 27 C at 0.125 mV resolution, the others within 8 mV of it at 0.25 mV
let low = -8m
let high = 8m
let steps = 7
.include threshold.control
let offset_mv = threshold

set run_temperature = -40
let low = offset_mv/1000 - 8m
let high = offset_mv/1000 + 8m
let steps = 6
.include threshold.control
let offset_cold_mv = threshold

set run_temperature = 105
let low = offset_mv/1000 - 8m
let high = offset_mv/1000 + 8m
let steps = 6
.include threshold.control
let offset_hot_mv = threshold

* the larger shift, with its sign
let shift_cold_mv = offset_cold_mv - offset_mv
let shift_hot_mv = offset_hot_mv - offset_mv
let shift_mv = shift_cold_mv
if abs(shift_hot_mv) gt abs(shift_cold_mv)
  let shift_mv = shift_hot_mv
end
print shift_mv shift_cold_mv shift_hot_mv offset_mv held_code
.endc
.end
