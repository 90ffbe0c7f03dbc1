* trim range and step: threshold at codes -31, 0 and +31, and the capacitance of di
.include code_testbench.spice
.param probe_p=0 probe_n=0

* a 1e12 ohm leak from every node to ground, so that a node without a dc path, such as an
* unconnected gate, still has an operating point
.option rshunt=1e12

* small-signal probes of the integration nodes, idle in the transients
iprobe_p 0 xdut.di_p dc 0 ac {probe_p}
iprobe_n 0 xdut.di_n dc 0 ac {probe_n}

.control
* every vector is made before the first transient, because a vector made later lives in
* that transient's plot and is gone after the next one
let code = 0
let side = 0
let low = 0
let high = 0
let steps = 0
let threshold = 0
let width = 0
let at_low_end = 0
let at_high_end = 0
let bracket_low = 0
let bracket_high = 0
let threshold_zero_mv = 0
let threshold_pos_mv = 0
let threshold_neg_mv = 0
let c_di_p_ff = 0
let c_di_n_ff = 0
.include code_bits.control

* code 0, then the ends from it, each bracket wide enough for every corner
let low = -10m
let high = 10m
let steps = 8
.include threshold.control
let threshold_zero_mv = threshold

let code = 31
.include code_bits.control
let steps = 9
let low = threshold_zero_mv/1000 + 10m
let high = threshold_zero_mv/1000 + 150m
.include threshold.control
let threshold_pos_mv = threshold

let code = -31
.include code_bits.control
let low = threshold_zero_mv/1000 - 150m
let high = threshold_zero_mv/1000 - 10m
.include threshold.control
let threshold_neg_mv = threshold

let range_pos_mv = threshold_pos_mv - threshold_zero_mv
let range_neg_mv = threshold_zero_mv - threshold_neg_mv
let lsb_mv = (threshold_pos_mv - threshold_neg_mv)/62
print range_pos_mv range_neg_mv lsb_mv threshold_neg_mv threshold_zero_mv threshold_pos_mv

* capacitance of di_p and di_n at code 0, precharged, from the imaginary part of the
* admittance at 100 MHz
let code = 0
.include code_bits.control
alterparam probe_p = 1
reset
ac lin 1 100meg 100meg
let c_di_p_ff = 1e15*imag(1/v(xdut.di_p))/(2*pi*100e6)
alterparam probe_p = 0
alterparam probe_n = 1
reset
ac lin 1 100meg 100meg
let c_di_n_ff = 1e15*imag(1/v(xdut.di_n))/(2*pi*100e6)
print c_di_p_ff c_di_n_ff
.endc
.end
