import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import plot_sweep  # noqa: E402


def write_log(folder, codes, value=lambda code: 1.5 * code):
    path = Path(folder) / "run.log"
    lines = ["Reset re-loads circuit"] + [f"code {code} threshold_mv {value(code):.4f}" for code in codes]
    path.write_text("\n".join(lines) + "\n")
    return path


class ReadLog(unittest.TestCase):
    def test_values_in_code_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_log(folder, reversed(range(-31, 32)))
            values = plot_sweep.read_log(path)
        self.assertEqual(len(values), 63)
        self.assertAlmostEqual(values[0], -46.5)
        self.assertAlmostEqual(values[62], 46.5)
        self.assertAlmostEqual(values[31], 0.0)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_log(folder, [code for code in range(-31, 32) if code != 16])
            with self.assertRaises(ValueError):
                plot_sweep.read_log(path)

    def test_garbled_line_is_not_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_log(folder, range(-31, 32))
            text = path.read_text().replace("code 5 threshold_mv", "code 5 threshold_mv x")
            path.write_text(text)
            with self.assertRaises(ValueError):
                plot_sweep.read_log(path)


class Plot(unittest.TestCase):
    def test_curve_spans_the_axes(self):
        values = [1.5 * code for code in range(-31, 32)]
        picture = plot_sweep.mvg([("tt_sample_1", values)], "sweep")
        self.assertIn("polyline 70.0,", picture)
        self.assertIn("'tt_sample_1'", picture)
        self.assertIn("'-50'", picture)
        self.assertIn("'50'", picture)


if __name__ == "__main__":
    unittest.main()
