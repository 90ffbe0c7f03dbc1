import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
from png_file import png_size  # noqa: E402

FIGURES = {"offset_mv": 2.0, "unit_p_mv": 2.0, "unit_n_mv": 1.0, "knee_p_units": 31.0,
           "knee_n_units": 1e9, "delay_5mv_ps": 250.0, "delay_20mv_ps": 220.0, "regeneration_ps": 20.0}
POINTS = {"threshold_zero_mv": 2.0, "threshold_pos_3_mv": 7.0, "threshold_neg_3_mv": -1.0,
          "threshold_pos_31_mv": 33.0, "threshold_neg_31_mv": -29.0}


class PlotDatasheetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = Path(self.folder.name) / "runs"
        self.pictures = Path(self.folder.name) / "pictures"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, figures=FIGURES, points=POINTS):
        sample = self.runs / name
        sample.mkdir(parents=True)
        (sample / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
        (sample / "slicer.log").write_text("".join(f"figure {key} {value}\n" for key, value in points.items()))

    def run_main(self):
        arguments = ["plot_datasheet.py", str(self.runs), str(self.pictures), "--source", "test runs"]
        with mock.patch.object(sys, "argv", arguments), mock.patch.object(sys, "stderr"):
            return plot_datasheet.main()

    def test_law(self):
        self.assertAlmostEqual(plot_datasheet.threshold_mv(31, FIGURES), 2.0 + 2.0 * 31 / 2)
        self.assertAlmostEqual(plot_datasheet.threshold_mv(-4, FIGURES), 2.0 - 4.0, places=6)
        self.assertAlmostEqual(plot_datasheet.threshold_mv(0, FIGURES), 2.0)
        self.assertAlmostEqual(plot_datasheet.delay_ps(5, FIGURES), 250.0)
        self.assertAlmostEqual(plot_datasheet.delay_ps(2.5, FIGURES), 250.0 + 20 * math.log(2))
        self.assertLess(plot_datasheet.delay_ps(20, FIGURES), plot_datasheet.delay_ps(5, FIGURES))

    def test_curves_and_marks(self):
        self.write("tt_sample_1")
        self.write("tt_sample_2")
        self.write("ss_cold_sample_1")
        samples = plot_datasheet.read_runs(self.runs)
        self.assertEqual([corner for corner, *_ in samples], ["ss_cold", "tt", "tt"])

        axes = plot_datasheet.threshold_figure(samples, "test").axes[0]
        self.assertEqual([text.get_text() for text in axes.get_legend().get_texts()],
                         ["ss_cold, 1 samples", "tt, 2 samples"])
        marks = axes.lines[1]
        self.assertEqual(sorted(zip(marks.get_xdata(), marks.get_ydata())),
                         [(-31, -29.0), (-3, -1.0), (0, 2.0), (3, 7.0), (31, 33.0)])
        self.assertIn("(test)", axes.get_title())

        axes = plot_datasheet.delay_figure(samples, "test").axes[0]
        self.assertEqual([text.get_text() for text in axes.get_legend().get_texts()], ["ss_cold", "tt"])
        self.assertEqual(list(axes.lines[1].get_xdata()), [5, 20])
        self.assertEqual(list(axes.lines[1].get_ydata()), [250.0, 220.0])
        self.assertEqual(axes.get_xscale(), "log")

    def test_pngs_are_written(self):
        self.write("tt_sample_1")
        self.write("ff_hot_sample_1", figures=dict(FIGURES, offset_mv=-3.0, delay_5mv_ps=190.0, regeneration_ps=12.0))
        self.assertEqual(self.run_main(), 0)
        for name in ("datasheet_threshold.png", "datasheet_delay.png"):
            with self.subTest(name=name):
                self.assertEqual(png_size(self.pictures / name), (640, 420))
                self.assertLess((self.pictures / name).stat().st_size, 100_000)

    def test_missing_figure_fails(self):
        figures = dict(FIGURES)
        del figures["regeneration_ps"]
        self.write("tt_sample_1", figures=figures)
        with self.assertRaises(ValueError):
            plot_datasheet.read_runs(self.runs)
        self.assertEqual(self.run_main(), 1)
        self.assertFalse(self.pictures.exists())

    def test_missing_point_fails(self):
        points = dict(POINTS)
        del points["threshold_pos_31_mv"]
        self.write("tt_sample_1", points=points)
        with self.assertRaises(ValueError):
            plot_datasheet.read_runs(self.runs)

    def test_missing_folder_fails(self):
        with self.assertRaises(ValueError):
            plot_datasheet.read_runs(self.runs)
        self.assertEqual(self.run_main(), 1)
        self.assertFalse(self.pictures.exists())


if __name__ == "__main__":
    unittest.main()
