* kickback: disturbance at the sampler inputs xp, xn while the search runs, and at the
* pins inp, inn during PRBS7 data after it
.include slicer_testbench.spice
.include prbs7_pattern.spice
.param amplitude=5m data_start=0

* data off during the search, so that v(xp) - v(xn) holds kickback alone; then PRBS7 at +-5 mV
* data_start is set from the control section
bdata data 0 v = {amplitude}*v(pattern)*u(time - {data_start})

* no override
vforce force 0 0
vforce_code0 force_code0 0 0
vforce_code1 force_code1 0 0
vforce_code2 force_code2 0 0
vforce_code3 force_code3 0 0
vforce_code4 force_code4 0 0
vforce_code5 force_code5 0 0

.control
.include logic_tolerance.control
save done code0 code1 code2 code3 code4 code5 vdd xdut.xcore.xp xdut.xcore.xn inp inn inp_source inn_source
let data_start = 84n
let data_stop = data_start + 16*1.25n
alterparam data_start = $&data_start
reset
tran 10p $&data_stop

let read_time = data_stop - 1n
.include held_code.control

* the search from the release of rst_n at 4 ns to done
meas tran done_time when v(done)=$&half rise=1
if done_time gt data_start
  echo "error: the search ended after the data began"
  quit 1
end
let sampler = abs(v(xdut.xcore.xp) - v(xdut.xcore.xn))
meas tran sampler_peak max sampler from=4n to=$&done_time

* at the pins, the differential voltage across the two 50 ohm source resistors, which is
* the disturbance that the slicer puts on the line, over 16 clock cycles of data
let pins = abs(v(inp) - v(inn) - v(inp_source) + v(inn_source))
meas tran pins_peak max pins from=$&data_start to=$&data_stop

let diff_peak_mv = 1000*sampler_peak
let pin_peak_mv = 1000*pins_peak
print diff_peak_mv pin_peak_mv held_code done_time
.endc
.end
