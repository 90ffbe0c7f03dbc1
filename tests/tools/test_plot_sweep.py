import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import plot_sweep  # noqa: E402
from png_file import png_size  # noqa: E402


def write_log(folder, codes, value=lambda code: 1.5 * code):
    path = Path(folder) / "run.log"
    lines = ["Reset re-loads circuit"] + [f"code {code} threshold_mv {value(code):.4f}" for code in codes]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    with mock.patch.object(sys, "argv", ["plot_sweep.py", *map(str, arguments)]), \
            mock.patch.object(sys, "stderr"):
        return plot_sweep.main()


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
    def test_axes_and_legend(self):
        values = [1.5 * code for code in range(-31, 32)]
        axes = plot_sweep.sweep_figure([("tt_sample_1", values), ("tt_sample_2", values[::-1])], "sweep").axes[0]
        self.assertEqual(axes.get_xlim(), (-31, 31))
        self.assertEqual(axes.get_ylim(), (-50, 50))
        self.assertEqual([text.get_text() for text in axes.get_legend().get_texts()], ["tt_sample_1", "tt_sample_2"])
        self.assertEqual(list(axes.lines[0].get_ydata()), values)

    def test_png_is_written(self):
        with tempfile.TemporaryDirectory() as folder:
            first = Path(folder) / "tt_sample_1"
            second = Path(folder) / "tt_sample_2"
            first.mkdir()
            second.mkdir()
            picture = Path(folder) / "sweep.png"
            self.assertEqual(run(picture, write_log(first, range(-31, 32)),
                                 write_log(second, range(-31, 32), lambda code: 1.7 * code - 8),
                                 "--title", "sweep, tt, 2 mismatch samples"), 0)
            self.assertEqual(png_size(picture), (640, 420))
            self.assertLess(picture.stat().st_size, 100_000)

    def test_bad_log_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            picture = Path(folder) / "sweep.png"
            short = write_log(folder, range(-31, 31))
            self.assertEqual(run(picture, short), 1)
            self.assertEqual(run(picture, Path(folder) / "absent" / "run.log"), 1)
            self.assertFalse(picture.exists())


if __name__ == "__main__":
    unittest.main()
