* trim sweep: threshold at every code from -31 to +31, code set by sources
.include code_testbench.spice

.control
save q vdd
let thresholds = vector(63)
let code = -31
let index = 0
while code le 31
.include code_bits.control

  * the first code is bracketed wide, each later one from the threshold before it
  if index eq 0
    let low = -0.12
    let high = 0.12
    let steps = 12
  else
    let low = thresholds[index - 1]/1000 - 2m
    let high = thresholds[index - 1]/1000 + 6m
    let steps = 8
  end
  let bracket_low = low
  let bracket_high = high
.include bisection.control
  * a threshold at the edge of its bracket means the bracket missed it
  if (high - bracket_low) lt 0.1m
    echo "error: threshold below the bracket at code $&code"
    quit 1
  end
  if (bracket_high - low) lt 0.1m
    echo "error: threshold above the bracket at code $&code"
    quit 1
  end
  let thresholds[index] = 1000*(low + high)/2
  let code = code + 1
  let index = index + 1
end

* steps between neighbouring codes, against the mean step
let lsb_mv = (thresholds[62] - thresholds[0])/62
let steps_mv = thresholds[1,62] - thresholds[0,61]
let step_error_lsb = steps_mv/lsb_mv - 1
let step_error_max_lsb = vecmax(abs(step_error_lsb))
let step_min_mv = vecmin(steps_mv)
let step_max_mv = vecmax(steps_mv)
* carries at 7 to 8 and 15 to 16 on both sides
let carry_pos_7_mv = thresholds[39] - thresholds[38]
let carry_pos_15_mv = thresholds[47] - thresholds[46]
let carry_neg_7_mv = thresholds[24] - thresholds[23]
let carry_neg_15_mv = thresholds[16] - thresholds[15]
let threshold_zero_mv = thresholds[31]
let index = 0
while index lt 63
  let code = index - 31
  let value = thresholds[index]
  echo "code $&code threshold_mv $&value"
  let index = index + 1
end
print lsb_mv step_error_max_lsb step_min_mv step_max_mv carry_pos_7_mv carry_pos_15_mv carry_neg_7_mv carry_neg_15_mv threshold_zero_mv
.endc
.end
