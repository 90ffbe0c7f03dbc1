import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import model_parameters  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
vdd = 1.2

[[corner]]
name = "ss_cold"
vdd = 1.08
"""


def sample_log(offset, unit_p, unit_n=1.5, half_fraction_p=0.5, half_fraction_n=0.5):
    return "\n".join([
        "parameters measured on slicer_core extracted by Magic",
        "code_difference = 0",
        f"offset_mv = {offset}",
        f"unit_p_mv = {unit_p}",
        f"unit_n_mv = {unit_n}",
        "knee_p_units = 80",
        "knee_n_units = 60",
        "half_p_mv = 0.8",
        "half_n_mv = 0.8",
        f"half_fraction_p = {half_fraction_p}",
        f"half_fraction_n = {half_fraction_n}",
        "noise_mv = 0.4",
        "delay_5mv_ps = 260",
        "regeneration_ps = 22",
    ]) + "\n"


class ModelParametersTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.limits = self.root / "limits.toml"
        self.limits.write_text(LIMITS)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        run = self.root / "runs" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)

    def run_tool(self, spread="# sweeps\nname,value\nunit_sigma,0.01\nsweeps,4\n"):
        output = self.root / "parameters.csv"
        spread_file = self.root / "spread.csv"
        if spread is not None:
            spread_file.write_text(spread)
        result = subprocess.run([sys.executable, str(ROOT / "tools/model_parameters.py"),
                                 str(self.root / "runs"), str(output), "--limits", str(self.limits),
                                 "--spread", str(spread_file)],
                                capture_output=True, text=True)
        return result, output

    def test_means_and_sigmas(self):
        self.write("tt_sample_1", sample_log(20.0, 2.0))
        self.write("tt_sample_2", sample_log(-20.0, 1.0))
        corners = model_parameters.read_runs(self.root / "runs")
        values = model_parameters.corner_parameters(corners["tt"], 1.2)
        self.assertAlmostEqual(values["unit_p_mv"], 1.5)
        self.assertAlmostEqual(values["unit_n_mv"], 1.5)
        self.assertAlmostEqual(values["offset_sigma_mv"], 20.0)
        self.assertAlmostEqual(values["unit_sigma"], 2 * 2.2 / math.sqrt(0.18 * 0.14) / 800, places=6)

    def test_measured_spread_wins_where_larger(self):
        self.write("tt_sample_1", sample_log(1.0, 1.6))
        device = 2 * 2.2 / math.sqrt(0.18 * 0.14) / 800
        result, output = self.run_tool("name,value\nunit_sigma,0.09\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("tt,unit_sigma,0.09\n", output.read_text())
        result, output = self.run_tool("name,value\nunit_sigma,0.001\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"tt,unit_sigma,{device:.6g}\n", output.read_text())

    def test_missing_or_garbled_spread_fails(self):
        self.write("tt_sample_1", sample_log(1.0, 1.6))
        for spread in (None, "name,value\nunit_sigma,lots\n", "name,value\nsweeps,4\n"):
            (self.root / "spread.csv").unlink(missing_ok=True)
            result, _ = self.run_tool(spread)
            self.assertNotEqual(result.returncode, 0)

    def test_half_fraction_is_the_mean(self):
        self.write("tt_sample_1", sample_log(1.0, 1.6, half_fraction_p=0.6, half_fraction_n=1.1))
        self.write("tt_sample_2", sample_log(1.0, 1.6, half_fraction_p=0.3, half_fraction_n=0.9))
        self.write("ss_cold_sample_1", sample_log(1.0, 1.6, half_fraction_p=0.7))
        result, output = self.run_tool()
        self.assertEqual(result.returncode, 0, result.stderr)
        text = output.read_text()
        self.assertIn("tt,half_fraction_p,0.45\n", text)
        self.assertIn("tt,half_fraction_n,1\n", text)
        self.assertIn("ss_cold,half_fraction_p,0.7\n", text)
        self.assertNotIn("half_p_mv", text)

    def test_pair_sigma_is_the_floor(self):
        self.write("tt_sample_1", sample_log(0.5, 1.6))
        self.write("tt_sample_2", sample_log(-0.5, 1.6))
        values = model_parameters.corner_parameters(model_parameters.read_runs(self.root / "runs")["tt"], 1.2)
        self.assertAlmostEqual(values["offset_sigma_mv"], math.sqrt(2) * 3.9 / math.sqrt(2.4))

    def test_corners_apart(self):
        self.write("tt_sample_1", sample_log(1.0, 1.6))
        self.write("ss_cold_sample_1", sample_log(1.0, 1.2))
        result, output = self.run_tool()
        self.assertEqual(result.returncode, 0, result.stderr)
        text = output.read_text()
        self.assertIn("tt,unit_p_mv,1.6", text)
        self.assertIn("ss_cold,unit_p_mv,1.2", text)

    def test_missing_figure_fails(self):
        self.write("tt_sample_1", sample_log(1.0, 1.6).replace("half_fraction_n = 0.5\n", ""))
        result, _ = self.run_tool()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("half_fraction_n", result.stderr)

    def test_garbled_figure_fails(self):
        self.write("tt_sample_1", sample_log(1.0, 1.6).replace("noise_mv = 0.4", "noise_mv = nan"))
        result, _ = self.run_tool()
        self.assertNotEqual(result.returncode, 0)

    def test_missing_folder_fails(self):
        result, _ = self.run_tool()
        self.assertNotEqual(result.returncode, 0)

    def test_pair_area_from_schematic(self):
        schematic = self.root / "first_stage.spice"
        schematic.write_text("xm_inp di_p xp tail vss sg13_lv_nmos w=6u l=0.5u ng=2\n")
        self.assertAlmostEqual(model_parameters.pair_area(schematic), 3.0)
        schematic.write_text("xm_inn di_n xn tail vss sg13_lv_nmos w=6u l=0.5u ng=2\n")
        with self.assertRaises(ValueError):
            model_parameters.pair_area(schematic)

    def test_unknown_corner_fails(self):
        self.write("ff_hot_sample_1", sample_log(1.0, 1.6))
        result, _ = self.run_tool()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ff_hot", result.stderr)


if __name__ == "__main__":
    unittest.main()
