* trim steps: every step from code -3 to +3, the carries from 7, 15 and 23 on both sides, and
* the half units against the local step at codes -25, 0 and +25
.include code_testbench.spice

.control
* every vector is made before the first transient, because a vector made later lives in
* that transient's plot and is gone after the next one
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
let base = 0
let use_half_p = 0
let use_half_n = 0
let index = 0
let count = 26

* each threshold: its code, the half unit enabled (1 p, -1 n), the threshold its bracket
* starts from (-1 for none), the bracket in mV from there, and the bisection steps
let codes = vector(26)
let halves = vector(26)
let bases = vector(26)
let lows = vector(26)
let highs = vector(26)
let counts = vector(26)
let found = vector(26)
.include steps_table.control

while index lt count
  let code = codes[index]
.include code_bits.control
  let use_half_p = halves[index] gt 0
  let use_half_n = halves[index] lt 0
  alter ehalfp gain = $&use_half_p
  alter ehalfn gain = $&use_half_n
  let base = 0
  if bases[index] ge 0
    let base = found[bases[index]]
  end
  let low = (base + lows[index])/1000
  let high = (base + highs[index])/1000
  let steps = counts[index]
.include threshold.control
  let found[index] = threshold
  let index = index + 1
end

* steps about code 0 and at the carries, each taken in the direction of its code
let step_neg_3_mv = found[5] - found[6]
let step_neg_2_mv = found[4] - found[5]
let step_neg_1_mv = found[0] - found[4]
let step_pos_1_mv = found[1] - found[0]
let step_pos_2_mv = found[2] - found[1]
let step_pos_3_mv = found[3] - found[2]
let step_pos_8_mv = found[8] - found[7]
let step_neg_8_mv = found[9] - found[10]
let step_pos_16_mv = found[12] - found[11]
let step_neg_16_mv = found[13] - found[14]
let step_pos_24_mv = found[16] - found[15]
let step_neg_24_mv = found[17] - found[18]
let all_steps = vector(12)
let all_steps[0] = step_neg_3_mv
let all_steps[1] = step_neg_2_mv
let all_steps[2] = step_neg_1_mv
let all_steps[3] = step_pos_1_mv
let all_steps[4] = step_pos_2_mv
let all_steps[5] = step_pos_3_mv
let all_steps[6] = step_pos_8_mv
let all_steps[7] = step_neg_8_mv
let all_steps[8] = step_pos_16_mv
let all_steps[9] = step_neg_16_mv
let all_steps[10] = step_pos_24_mv
let all_steps[11] = step_neg_24_mv
let max_step_mv = vecmax(all_steps)
let min_step_mv = vecmin(all_steps)

* each half unit on the side it trims, over the step it halves
let half_zero_n = (found[0] - found[22])/step_neg_1_mv
let half_zero_p = (found[23] - found[0])/step_pos_1_mv
let half_pos_25 = (found[24] - found[16])/(found[19] - found[16])
let half_neg_25 = (found[20] - found[25])/(found[20] - found[21])
let ratios = vector(4)
let ratios[0] = half_zero_n
let ratios[1] = half_zero_p
let ratios[2] = half_pos_25
let ratios[3] = half_neg_25
let distances = abs(ratios - 0.5)
let half_ratio = half_zero_n
let index = 1
while index lt 4
  if distances[index] gt abs(half_ratio - 0.5)
    let half_ratio = ratios[index]
  end
  let index = index + 1
end
let threshold_zero_mv = found[0]
print half_ratio max_step_mv min_step_mv threshold_zero_mv half_zero_n half_zero_p half_pos_25 half_neg_25
print step_neg_3_mv step_neg_2_mv step_neg_1_mv step_pos_1_mv step_pos_2_mv step_pos_3_mv
print step_pos_8_mv step_neg_8_mv step_pos_16_mv step_neg_16_mv step_pos_24_mv step_neg_24_mv
.endc
.end
