import random
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import unit_spread  # noqa: E402


def sweep(sigma, seed, unit_mv=1.5):
    """Thresholds of codes -31 to 31 for arrays whose units each carry their own charge error."""
    draw = random.Random(seed)
    sides = [[unit_mv * (1 + sigma * draw.gauss(0, 1)) for _ in range(31)] for _ in range(2)]

    def shift(units, code):
        total, first = 0.0, 0
        for bit in range(5):
            size = 2 ** bit
            if code >> bit & 1:
                total += sum(units[first:first + size])
            first += size
        return total

    return [shift(sides[0], code) if code >= 0 else -shift(sides[1], -code) for code in range(-31, 32)]


def write_log(folder, name, values):
    path = Path(folder) / name
    path.write_text("\n".join(f"code {code} threshold_mv {value:.5f}"
                              for code, value in zip(range(-31, 32), values)) + "\n")
    return path


class UnitSpread(unittest.TestCase):
    def test_known_spread(self):
        sweeps = [sweep(0.03, seed) for seed in range(200)]
        self.assertAlmostEqual(unit_spread.unit_sigma(sweeps), 0.03, delta=0.004)

    def test_no_mismatch(self):
        self.assertAlmostEqual(unit_spread.unit_sigma([sweep(0.0, 1)]), 0.0, places=9)

    def test_compressive_law_alone_reads_near_zero(self):
        values = [(1.5 * code / (1 + abs(code) / 80)) for code in range(-31, 32)]
        self.assertLess(unit_spread.unit_sigma([values]), 0.003)

    def test_larger_spread_reads_larger(self):
        small = unit_spread.unit_sigma([sweep(0.02, seed) for seed in range(100)])
        large = unit_spread.unit_sigma([sweep(0.04, seed) for seed in range(100)])
        self.assertAlmostEqual(large / small, 2.0, delta=0.3)

    def test_carry_counts(self):
        self.assertEqual([unit_spread.trailing_ones(code) for code in (0, 1, 7, 15, 22)], [0, 1, 3, 4, 0])

    def test_writes_file(self):
        with tempfile.TemporaryDirectory() as folder:
            logs = [str(write_log(folder, f"{seed}.log", sweep(0.03, seed))) for seed in range(4)]
            output = Path(folder) / "spread.csv"
            sys.argv = ["unit_spread.py", str(output), "--source", "test sweeps", *logs]
            self.assertEqual(unit_spread.main(), 0)
            text = output.read_text()
        self.assertIn("unit_sigma,", text)
        self.assertIn("test sweeps", text)

    def test_missing_or_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = sweep(0.03, 1)
            good = write_log(folder, "good.log", values)
            garbled = write_log(folder, "garbled.log", values)
            garbled.write_text(garbled.read_text().replace("code 5 threshold_mv", "code 5 threshold_mv x"))
            output = Path(folder) / "spread.csv"
            for logs in ([str(garbled)], [str(good), str(Path(folder) / "none.log")]):
                sys.argv = ["unit_spread.py", str(output), "--source", "test", *logs]
                self.assertEqual(unit_spread.main(), 1)
                self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
