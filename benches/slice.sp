* slice: power-on, calibration, then PRBS7 at 1.6 Gb/s, +-5 mV differential
.include slicer_testbench.spice
.include prbs7_pattern.spice
.param amplitude=5m

* data, each clock edge falls 70 ps before a bit centre
bdata data 0 v = {amplitude}*v(pattern)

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
save q done code0 code1 code2 code3 code4 code5 flag vdd
let stop_time = 244n
tran 10p $&stop_time

let read_time = stop_time - 1n
.include held_code.control
meas tran level find v(flag) at=$&read_time
let out_of_range = level gt half

* reference pattern, x^7 + x^6 + 1 from all ones
let prbs = vector(127)
let s1 = 1
let s2 = 1
let s3 = 1
let s4 = 1
let s5 = 1
let s6 = 1
let s7 = 1
let index = 0
while index < 127
  let prbs[index] = s7
  let new = (s7 + s6) % 2
  let s7 = s6
  let s6 = s5
  let s5 = s4
  let s4 = s3
  let s3 = s2
  let s2 = s1
  let s1 = new
  let index = index + 1
end

* decisions from the first clock edge after done, each read just before the next edge
let period = 1.25n
let first_edge = 0.125n
let first_boundary = 0.4775n
let bit_errors = 0
let bits_checked = 0
meas tran done_time when v(done)=$&half rise=1
if done_time gt 0
  let edge = ceil((done_time - first_edge)/period)
  let last = floor((read_time - 20p - first_edge)/period) - 1
  if last - edge gt 126
    let last = edge + 126
  end
  while edge le last
    let sample_time = first_edge + (edge + 1)*period + 20p
    meas tran level find v(q) at=$&sample_time
    let data_index = floor((first_edge + edge*period + 70p - first_boundary)/625p)
    let expected = prbs[data_index % 127]
    if (level gt half) ne expected
      let bit_errors = bit_errors + 1
    end
    let bits_checked = bits_checked + 1
    let edge = edge + 1
  end
else
  let bit_errors = 127
end
print bit_errors bits_checked held_code out_of_range done_time
.endc
.end
