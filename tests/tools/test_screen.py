import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import screen  # noqa: E402

STEP_MV = 0.5


def offset_of(name):
    return screen.ramp_offset(screen.read_decisions(CASES / name))


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "screen.py"), *map(str, arguments)],
                          capture_output=True, text=True)


class RampOffset(unittest.TestCase):
    def test_positive_offset(self):
        self.assertAlmostEqual(offset_of("screen_ramp_positive.txt"), 7.3, delta=STEP_MV / 2)

    def test_negative_offset(self):
        self.assertAlmostEqual(offset_of("screen_ramp_negative.txt"), -12.6, delta=STEP_MV / 2)

    def test_stray_one_below(self):
        self.assertAlmostEqual(offset_of("screen_ramp_stray_low.txt"), 7.3, delta=STEP_MV)

    def test_stray_zero_above(self):
        self.assertAlmostEqual(offset_of("screen_ramp_stray_high.txt"), -12.6, delta=STEP_MV)

    def test_stray_next_to_the_edge(self):
        decisions = [(-5 + STEP_MV * i, int(-5 + STEP_MV * i > 1.2)) for i in range(21)]
        decisions[12] = (decisions[12][0], 1)
        self.assertAlmostEqual(screen.ramp_offset(decisions), 1.2, delta=STEP_MV)

    def test_descending_ramp(self):
        self.assertAlmostEqual(offset_of("screen_ramp_descending.txt"), -12.6, delta=STEP_MV / 2)

    def test_noisy_ramp_with_repeated_steps(self):
        generator = random.Random(5)
        decisions = []
        for i in range(81):
            input_mv = -10 + 0.25 * i
            for _ in range(8):
                decisions.append((input_mv, int(input_mv + generator.gauss(0, 0.4) > 3.1)))
        self.assertAlmostEqual(screen.ramp_offset(decisions), 3.1, delta=0.25)

    def test_no_transition_fails(self):
        with self.assertRaises(ValueError):
            offset_of("screen_ramp_flat.txt")

    def test_falling_transition_fails(self):
        with self.assertRaises(ValueError):
            offset_of("screen_ramp_inverted.txt")

    def test_transition_at_the_end_fails(self):
        decisions = [(float(i), int(i == 19)) for i in range(20)]
        with self.assertRaises(ValueError):
            screen.ramp_offset(decisions)

    def test_too_few_decisions_fail(self):
        with self.assertRaises(ValueError):
            screen.ramp_offset([(-1.0, 0), (-0.5, 0), (0.5, 1), (1.0, 1)])

    def test_empty_file_fails(self):
        with self.assertRaises(ValueError):
            offset_of("screen_ramp_empty.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            offset_of("screen_ramp_garbled.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            offset_of("screen_ramp_missing.txt")

    def test_non_numeric_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ramp.txt"
            path.write_text("".join(f"{i} {int(i > 4)}\n" for i in range(10)).replace("3 0", "three 0"))
            with self.assertRaises(ValueError):
                screen.read_decisions(path)


class HeldCode(unittest.TestCase):
    def test_positive_offset_takes_negative_code(self):
        self.assertEqual(screen.held_code(10.0, 1.6, 1.6, 0.5, 0.5), -6)

    def test_negative_offset_takes_positive_code(self):
        self.assertEqual(screen.held_code(-10.0, 1.6, 1.6, 0.5, 0.5), 6)

    def test_unit_scales_the_code(self):
        self.assertEqual(screen.held_code(10.0, 3.2, 3.2, 0.5, 0.5), -3)

    def test_half_unit_centres_the_search(self):
        self.assertEqual(screen.held_code(0.5, 1.6, 1.6, 0.5, 0.5), 0)
        self.assertEqual(screen.held_code(0.5, 1.6, 1.6, 0.0, 0.0), -1)

    # the trials 0 and +1 sit at -0.8 mV and +0.8 mV from the offset
    def test_boundaries_next_to_code_0(self):
        self.assertEqual(screen.held_code(-0.79, 1.6, 1.6, 0.5, 0.5), 0)
        self.assertEqual(screen.held_code(-0.81, 1.6, 1.6, 0.5, 0.5), 1)
        self.assertEqual(screen.held_code(0.79, 1.6, 1.6, 0.5, 0.5), 0)
        self.assertEqual(screen.held_code(0.81, 1.6, 1.6, 0.5, 0.5), -1)

    # a half unit of the n side, 1.2 mV here, would take code 1
    def test_half_unit_on_the_trimmed_side(self):
        self.assertEqual(screen.held_code(-0.5, 1.6, 2.4, 0.5, 0.5), 0)
        self.assertEqual(screen.held_code(-1.0, 1.6, 2.4, 0.5, 0.5), 1)

    # a half unit that is not compressed with the p side would give 25
    def test_positive_knee(self):
        self.assertEqual(screen.held_code(-30.0, 1.6, 1.6, 0.5, 0.5, knee_p_units=80), 24)
        self.assertEqual(screen.held_code(-30.0, 1.6, 1.6, 0.5, 0.5), 19)

    def test_negative_side_uses_its_own_unit_and_knee(self):
        self.assertEqual(screen.held_code(20.0, 1.6, 2.0, 0.5, 0.5, knee_p_units=80, knee_n_units=40), -13)
        self.assertEqual(screen.held_code(20.0, 2.0, 1.6, 0.5, 0.5, knee_p_units=40, knee_n_units=80), -15)

    def test_beyond_the_range(self):
        self.assertEqual(screen.held_code(60.0, 1.6, 1.6, 0.5, 0.5), -31)
        self.assertEqual(screen.held_code(-60.0, 1.6, 1.6, 0.5, 0.5), 31)

    def test_threshold_sign_of_each_side(self):
        self.assertAlmostEqual(screen.threshold_mv(5, 1.0, 1.6, 2.0), 9.0)
        self.assertAlmostEqual(screen.threshold_mv(-5, 1.0, 1.6, 2.0), -9.0)
        self.assertAlmostEqual(screen.threshold_mv(16, 0.0, 1.6, 1.6, knee_p_units=16), 12.8)

    def test_trial_threshold_of_each_side(self):
        self.assertAlmostEqual(screen.trial_threshold_mv(5, 1.0, 1.6, 2.0, 0.5, 0.5), 8.2)
        self.assertAlmostEqual(screen.trial_threshold_mv(1, 1.0, 1.6, 2.0, 0.5, 0.5), 1.8)
        self.assertAlmostEqual(screen.trial_threshold_mv(0, 1.0, 1.6, 2.0, 0.5, 0.5), 0.0)
        self.assertAlmostEqual(screen.trial_threshold_mv(-3, 1.0, 1.6, 2.0, 0.5, 0.5), -6.0)
        self.assertAlmostEqual(screen.trial_threshold_mv(16, 0.0, 1.6, 1.6, 0.5, 0.5, knee_p_units=15.5), 12.4)


class CommandLine(unittest.TestCase):
    def test_offset_and_code(self):
        result = run(CASES / "screen_ramp_positive.txt", "--unit-p", 1.6, "--unit-n", 1.6,
                     "--half-fraction-p", 0.5, "--half-fraction-n", 0.5)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["screen_offset_mv = 7.2500", "screen_code = -5"])

    def test_half_fraction_beyond_two_units_fails(self):
        for side, value in (("p", 2.5), ("n", 2.5), ("p", -0.5), ("n", -0.5)):
            with self.subTest(side=side, value=value):
                fractions = {"p": 0.5, "n": 0.5, side: value}
                result = run(CASES / "screen_ramp_positive.txt", "--unit-p", 1.6, "--unit-n", 1.6,
                             "--half-fraction-p", fractions["p"], "--half-fraction-n", fractions["n"])
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(f"--half-fraction-{side}", result.stderr)

    def test_half_fractions_apart(self):
        # a larger positive half moves the positive trials alone
        self.assertAlmostEqual(screen.trial_threshold_mv(1, 1.0, 1.6, 2.0, 1.0, 0.5), 2.6)
        self.assertAlmostEqual(screen.trial_threshold_mv(-1, 1.0, 1.6, 2.0, 1.0, 0.5), -2.0)
        self.assertEqual(screen.held_code(-2.5, 1.6, 1.6, 1.0, 0.5), 1)
        self.assertEqual(screen.held_code(-2.5, 1.6, 1.6, 0.5, 0.5), 2)

    def test_offset_alone(self):
        result = run(CASES / "screen_ramp_negative.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["screen_offset_mv = -12.7500"])

    def test_bad_inputs_fail(self):
        for name in ["screen_ramp_missing.txt", "screen_ramp_empty.txt", "screen_ramp_garbled.txt",
                     "screen_ramp_flat.txt", "screen_ramp_inverted.txt"]:
            with self.subTest(name=name):
                result = run(CASES / name)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("error:", result.stderr)

    def test_partial_trim_options_fail(self):
        result = run(CASES / "screen_ramp_positive.txt", "--unit-p", 1.6)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
