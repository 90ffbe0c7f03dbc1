import csv
import importlib
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
screen = importlib.import_module("screen")
yield_run = importlib.import_module("yield")


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "yield.py"), *map(str, arguments)],
                          capture_output=True, text=True)


class ReadParameters(unittest.TestCase):
    def test_both_corners(self):
        corners = yield_run.read_parameters(CASES / "yield_parameters.csv")
        self.assertEqual(list(corners), ["round", "wide"])
        self.assertEqual(corners["round"]["offset_sigma_mv"], 4.0)
        self.assertEqual(corners["wide"]["offset_sigma_mv"], 20.0)
        self.assertEqual(corners["wide"]["knee_n_units"], 80.0)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            yield_run.read_parameters(CASES / "yield_parameters_absent.csv")

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            yield_run.read_parameters(CASES / "yield_parameters_garbled.csv")

    def test_missing_parameter_fails(self):
        with self.assertRaisesRegex(ValueError, "wide lacks unit_sigma"):
            yield_run.read_parameters(CASES / "yield_parameters_missing.csv")

    def test_bad_values_fail(self):
        text = (CASES / "yield_parameters.csv").read_text()
        for old, new in [("round,noise_mv,0.4", "round,noise_mv,x"),
                         ("round,noise_mv,0.4", "round,noise_mv,nan"),
                         ("round,knee_p_units,80", "round,knee_p_units,0"),
                         ("round,noise_mv,0.4", "round,noise_mV,0.4"),
                         ("round,noise_mv,0.4", "round,half_fraction_p,0.4"),
                         ("round,half_fraction_p,0.5", "round,half_mv,0.8"),
                         ("round,half_fraction_p,0.5", "round,half_fraction_p,2.5"),
                         ("round,half_fraction_n,0.5", "round,half_fraction_n,-0.5"),
                         ("corner,name,value", "corner,value,name")]:
            with self.subTest(new=new), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "parameters.csv"
                path.write_text(text.replace(old, new))
                with self.assertRaises(ValueError):
                    yield_run.read_parameters(path)

    def test_half_fraction_read(self):
        text = (CASES / "yield_parameters.csv").read_text().replace("wide,half_fraction_n,0.5", "wide,half_fraction_n,1.2")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.csv"
            path.write_text(text)
            corners = yield_run.read_parameters(path)
        self.assertEqual(corners["round"]["half_fraction_n"], 0.5)
        self.assertEqual(corners["wide"]["half_fraction_p"], 0.5)
        self.assertEqual(corners["wide"]["half_fraction_n"], 1.2)

    def test_missing_half_fraction_fails(self):
        text = (CASES / "yield_parameters.csv").read_text().replace("round,half_fraction_p,0.5\n", "")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.csv"
            path.write_text(text)
            with self.assertRaisesRegex(ValueError, "round lacks half_fraction_p"):
                yield_run.read_parameters(path)

    def test_command_fails_on_bad_files(self):
        for name in ["yield_parameters_absent.csv", "yield_parameters_garbled.csv",
                     "yield_parameters_missing.csv", "screen_ramp_empty.txt"]:
            with self.subTest(name=name):
                result = run(CASES / name, "--draws", 10)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("error:", result.stderr)


class Run(unittest.TestCase):
    # without noise and unit mismatch the search must end exactly where the trim equation says
    def test_held_code_and_residual_follow_the_trim_equation(self):
        values = dict(unit_p_mv=1.6, unit_n_mv=2.0, knee_p_units=80, knee_n_units=40, half_fraction_p=0.5,
                      half_fraction_n=0.5,
                      noise_mv=0.0, delay_5mv_ps=260, regeneration_ps=20, offset_sigma_mv=25, unit_sigma=0.0)
        binary = yield_run.build(ROOT / "build" / "yield")
        with tempfile.TemporaryDirectory() as folder:
            figures = yield_run.run_corner(binary, "ideal", values, 300, 3, Path(folder))
            with open(Path(folder) / "residual_ideal.csv", newline="") as handle:
                rows = list(csv.DictReader(handle))

        self.assertEqual(len(rows), 300)
        codes = set()
        centred = 0
        for row in rows:
            offset_mv, code, residual_mv = float(row["offset_mv"]), int(row["code"]), float(row["residual_mv"])

            def threshold(trim):
                return screen.threshold_mv(trim, offset_mv, 1.6, 2.0, 80, 40)

            self.assertEqual(code, screen.held_code(offset_mv, 1.6, 2.0, 0.5, 0.5, 80, 40), row)
            self.assertEqual(int(row["flag"]), int(abs(code) == 31), row)
            self.assertAlmostEqual(residual_mv, threshold(code), delta=1e-4)
            codes.add(code)

            # within the range the residual lies within half the larger step next to the held code
            if threshold(-31) <= 0 <= threshold(31):
                steps = [abs(threshold(code + side) - threshold(code)) for side in (-1, 1) if abs(code + side) <= 31]
                self.assertLessEqual(abs(residual_mv), max(steps) / 2 + 1e-4, row)
                centred += 1
        self.assertGreater(centred, 100)
        self.assertIn(31, codes)
        self.assertIn(-31, codes)
        self.assertEqual(figures["code_min"], -31)
        self.assertEqual(figures["code_max"], 31)
        self.assertGreater(figures["flag_rate"], 0)


if __name__ == "__main__":
    unittest.main()
