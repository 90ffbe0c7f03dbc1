* trim steps: threshold next to code 0, at the carries of 7 to 8 and 15 to 16, and with
* the half unit alone
.include code_testbench.spice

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
let threshold_half_mv = 0
let codes = vector(4)
let far = vector(4)
let near = vector(4)
let found = vector(4)
let carries = vector(4)
let below = vector(4)
let upper = vector(4)
let index = 0
.include code_bits.control

* code 0, brackets of later codes follow from it, in mV, each wide enough for every corner
let low = -10m
let high = 10m
let steps = 8
.include threshold.control
let threshold_zero_mv = threshold

* the half unit alone
alter ehalf gain = 1
let low = threshold_zero_mv/1000 - 8m
let high = threshold_zero_mv/1000
let steps = 7
.include threshold.control
let threshold_half_mv = threshold
alter ehalf gain = 0

* the steps next to code 0 and the codes below the first carry
let codes[0] = 1
let codes[1] = -1
let codes[2] = 7
let codes[3] = -7
let far[0] = 10m
let far[1] = 10m
let far[2] = 30m
let far[3] = 30m
let near[0] = 0
let near[1] = 0
let near[2] = 5m
let near[3] = 5m
let index = 0
while index lt 4
  let code = codes[index]
.include code_bits.control
  let side = (code gt 0) - (code lt 0)
  let low = threshold_zero_mv/1000 + side*near[index]
  let high = threshold_zero_mv/1000 + side*far[index]
  if side lt 0
    let low = threshold_zero_mv/1000 + side*far[index]
    let high = threshold_zero_mv/1000 + side*near[index]
  end
  let steps = 7
.include threshold.control
  let found[index] = threshold
  let index = index + 1
end

* carries, each bracketed from the code below it
let upper[0] = 8
let upper[1] = -8
let upper[2] = 16
let upper[3] = -16
let index = 0
while index lt 4
  let code = upper[index]
  let side = (code gt 0) - (code lt 0)
  if index lt 2
    let below[index] = found[index + 2]
  else
    let code = upper[index] - side
.include code_bits.control
    let low = threshold_zero_mv/1000 + 15m
    let high = threshold_zero_mv/1000 + 55m
    if side lt 0
      let low = threshold_zero_mv/1000 - 55m
      let high = threshold_zero_mv/1000 - 15m
    end
    let steps = 7
.include threshold.control
    let below[index] = threshold
    let code = upper[index]
  end
.include code_bits.control
  * both ways from the code below, so that a carry that steps back is measured too, and
  * the 16 codes from code 0 outwards, because a short bit 4 can step back by half the range
  let low = below[index]/1000 - 20m
  let high = below[index]/1000 + 20m
  let steps = 7
  if index gt 1
    let low = threshold_zero_mv/1000
    let high = threshold_zero_mv/1000 + 60m
    if side lt 0
      let low = threshold_zero_mv/1000 - 60m
      let high = threshold_zero_mv/1000
    end
    let steps = 8
  end
.include threshold.control
  let carries[index] = side*(threshold - below[index])
  let index = index + 1
end

let step_pos_1_mv = found[0] - threshold_zero_mv
let step_neg_1_mv = threshold_zero_mv - found[1]
let half_step_mv = threshold_zero_mv - threshold_half_mv
let half_ratio = half_step_mv/step_neg_1_mv
let step_pos_8_mv = carries[0]
let step_neg_8_mv = carries[1]
let step_pos_16_mv = carries[2]
let step_neg_16_mv = carries[3]
let max_step_mv = max(max(max(step_pos_1_mv, step_neg_1_mv), max(step_pos_8_mv, step_neg_8_mv)), max(step_pos_16_mv, step_neg_16_mv))
let min_step_mv = min(min(min(step_pos_1_mv, step_neg_1_mv), min(step_pos_8_mv, step_neg_8_mv)), min(step_pos_16_mv, step_neg_16_mv))
print half_ratio max_step_mv min_step_mv threshold_zero_mv half_step_mv step_pos_1_mv step_neg_1_mv step_pos_8_mv step_neg_8_mv step_pos_16_mv step_neg_16_mv

.endc
.end
