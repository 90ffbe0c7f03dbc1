#!/usr/bin/env python3
import argparse
import math
import sys

MINIMUM_DECISIONS = 8
MINIMUM_SIDE = 3
CODE_LOW = -31
CODE_HIGH = 31


def read_decisions(path):
    decisions = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            fields = text.split()
            if len(fields) != 2 or fields[1] not in ("0", "1"):
                raise ValueError(f"{path}:{number}: expected 'input_mv q' with q 0 or 1, found '{text}'")
            try:
                input_mv = float(fields[0])
            except ValueError:
                raise ValueError(f"{path}:{number}: input '{fields[0]}' is not a number") from None
            if not math.isfinite(input_mv):
                raise ValueError(f"{path}:{number}: input '{fields[0]}' is not finite")
            decisions.append((input_mv, int(fields[1])))
    return decisions


# errors, threshold, zeros below and ones above, for a step between each pair of distinct inputs
def transition_steps(decisions, rising):
    ordered = sorted(decisions)
    below_ones = 0
    below_zeros = 0
    total_ones = sum(q for _, q in ordered)
    total_zeros = len(ordered) - total_ones
    steps = []
    for index in range(1, len(ordered)):
        previous_input, previous_q = ordered[index - 1]
        below_ones += previous_q
        below_zeros += 1 - previous_q
        if ordered[index][0] == previous_input:
            continue
        above_ones = total_ones - below_ones
        above_zeros = total_zeros - below_zeros
        errors = below_ones + above_zeros if rising else below_zeros + above_ones
        steps.append((errors, (previous_input + ordered[index][0]) / 2, below_zeros, above_ones))
    return steps


def ramp_offset(decisions):
    if len(decisions) < MINIMUM_DECISIONS:
        raise ValueError(f"{len(decisions)} decisions, at least {MINIMUM_DECISIONS} are needed")
    ones = sum(q for _, q in decisions)
    if ones == 0 or ones == len(decisions):
        raise ValueError(f"no transition: every decision is {decisions[0][1]}")

    rising = transition_steps(decisions, True)
    falling = transition_steps(decisions, False)
    if not rising:
        raise ValueError("no transition: every decision is at the same input")
    best = min(errors for errors, *_ in rising)
    if min(errors for errors, *_ in falling) <= best:
        raise ValueError("the decisions change from 1 to 0 as the input rises, or show no clear transition")

    # several steps can tie under noise, so the threshold is their mean
    tied = [step for step in rising if step[0] == best]
    threshold_mv = sum(step[1] for step in tied) / len(tied)
    below_zeros = min(step[2] for step in tied)
    above_ones = min(step[3] for step in tied)
    if below_zeros < MINIMUM_SIDE or above_ones < MINIMUM_SIDE:
        raise ValueError(f"transition at {threshold_mv:.4g} mV is too close to an end of the ramp")
    return threshold_mv


def shift_mv(units, unit_mv, knee_units):
    return unit_mv * units / (1.0 + units / knee_units)


def threshold_mv(code, offset_mv, unit_p_mv, unit_n_mv, knee_p_units=math.inf, knee_n_units=math.inf):
    if code > 0:
        return offset_mv + shift_mv(code, unit_p_mv, knee_p_units)
    if code < 0:
        return offset_mv - shift_mv(-code, unit_n_mv, knee_n_units)
    return offset_mv


# a trial enables the half unit of the side that it trims, so a positive trial holds code - 1
# units and a half on the p side, and any other trial its magnitude and a half on the n side
def trial_threshold_mv(code, offset_mv, unit_p_mv, unit_n_mv, half_fraction_p, half_fraction_n,
                       knee_p_units=math.inf, knee_n_units=math.inf):
    if code > 0:
        return offset_mv + shift_mv(code - 1 + half_fraction_p, unit_p_mv, knee_p_units)
    return offset_mv - shift_mv(-code + half_fraction_n, unit_n_mv, knee_n_units)


def held_code(offset_mv, unit_p_mv, unit_n_mv, half_fraction_p, half_fraction_n, knee_p_units=math.inf,
              knee_n_units=math.inf):
    # the search keeps a bit while q is high, so it ends at the largest trial still below zero
    for code in range(CODE_HIGH, CODE_LOW - 1, -1):
        if trial_threshold_mv(code, offset_mv, unit_p_mv, unit_n_mv, half_fraction_p, half_fraction_n,
                              knee_p_units, knee_n_units) < 0:
            return code
    return CODE_LOW


def main():
    parser = argparse.ArgumentParser(
        description="Offset of a slicer sample from the decisions of a differential ramp, and the code its search must hold.")
    parser.add_argument("decisions", help="text file of 'input_mv q' lines, '*' or '#' starts a comment")
    parser.add_argument("--unit-p", type=float, help="threshold step of one positive unit (mV)")
    parser.add_argument("--unit-n", type=float, help="threshold step of one negative unit (mV)")
    parser.add_argument("--knee-p", type=float, default=math.inf, help="compression knee of the positive array (units)")
    parser.add_argument("--knee-n", type=float, default=math.inf, help="compression knee of the negative array (units)")
    parser.add_argument("--half-fraction-p", type=float, help="positive half unit as a fraction of a positive unit")
    parser.add_argument("--half-fraction-n", type=float, help="negative half unit as a fraction of a negative unit")
    arguments = parser.parse_args()

    trim = [arguments.unit_p, arguments.unit_n, arguments.half_fraction_p, arguments.half_fraction_n]
    if any(value is not None for value in trim) and any(value is None for value in trim):
        parser.error("--unit-p, --unit-n, --half-fraction-p and --half-fraction-n go together")
    if arguments.knee_p <= 0 or arguments.knee_n <= 0:
        parser.error("knees must be positive")
    # a half unit drawn as a unit measures near 1, so a fraction up to 2 is read
    for name in ("half_fraction_p", "half_fraction_n"):
        value = getattr(arguments, name)
        if value is not None and not 0 <= value <= 2:
            parser.error(f"--{name.replace('_', '-')} must lie between 0 and 2")

    try:
        offset_mv = ramp_offset(read_decisions(arguments.decisions))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"screen_offset_mv = {offset_mv:.4f}")

    if arguments.unit_p is not None:
        code = held_code(offset_mv, arguments.unit_p, arguments.unit_n, arguments.half_fraction_p,
                         arguments.half_fraction_n, arguments.knee_p, arguments.knee_n)
        print(f"screen_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
