import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import plot_residual  # noqa: E402
from png_file import png_size  # noqa: E402


def run(*arguments):
    with mock.patch.object(sys, "argv", ["plot_residual.py", *map(str, arguments)]), \
            mock.patch.object(sys, "stderr"):
        return plot_residual.main()


class Histogram(unittest.TestCase):
    def test_bins_from_the_lower_edge(self):
        first, counts = plot_residual.histogram([0.25, -0.01, 0.0, 0.1, 0.24, 0.9], 0.25)
        self.assertEqual(first, -1)
        self.assertEqual(counts, [1, 3, 1, 0, 1])

    def test_width_sets_the_bins(self):
        first, counts = plot_residual.histogram([0.25, -0.01, 0.0, 0.1, 0.24, 0.9], 0.5)
        self.assertEqual(first, -1)
        self.assertEqual(counts, [1, 4, 1])

    def test_order_does_not_matter(self):
        values = [2.95, -3.05, 0.4, -0.4, 1.0]
        self.assertEqual(plot_residual.histogram(values, 0.1), plot_residual.histogram(values[::-1], 0.1))
        first, counts = plot_residual.histogram(values, 0.1)
        self.assertEqual(first, -31)
        self.assertEqual(sum(counts), 5)
        self.assertEqual(counts[0], 1)
        self.assertEqual(counts[-1], 1)

    def test_no_values_fail(self):
        with self.assertRaises(ValueError):
            plot_residual.histogram([], 0.1)


class ReadResiduals(unittest.TestCase):
    def write(self, folder, text, corner="tt"):
        path = Path(folder) / f"residual_{corner}.csv"
        path.write_text(text)
        return path

    def test_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "draw,offset_mv,code,flag,residual_mv\n0,2.2,-1,0,0.6\n1,-2.1,1,0,-0.7\n")
            self.assertEqual(plot_residual.read_residuals(path), [0.6, -0.7])

    def test_bad_files_fail(self):
        for text in ["", "draw,offset_mv,code,flag\n0,2.2,-1,0\n", "draw,residual_mv\n",
                     "draw,residual_mv\n0,0.6\n1,x\n", "draw,residual_mv\n0,0.6\n1\n"]:
            with self.subTest(text=text), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plot_residual.read_residuals(self.write(folder, text))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            plot_residual.read_residuals("build/yield/residual_absent.csv")

    def test_bad_file_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            picture = Path(folder) / "residual.png"
            good = self.write(folder, "draw,residual_mv\n0,0.6\n", "tt")
            bad = self.write(folder, "draw,residual_mv\n0,0.6\n1,x\n", "ss_cold")
            self.assertEqual(run(picture, good, bad), 1)
            self.assertEqual(run(picture, good, Path(folder) / "residual_absent.csv"), 1)
            self.assertFalse(picture.exists())


class Plot(unittest.TestCase):
    def test_limits_and_outline(self):
        figure = plot_residual.residual_figure([("tt", [-0.5, 0.05, 0.5, 0.52, 7.0])], "residual", 0.1, 3.0, 5.0)
        axes = figure.axes[0]
        self.assertEqual([text.get_text() for text in axes.get_legend().get_texts()],
                         ["tt, 5 draws, 1 beyond the axis"])
        self.assertEqual(sorted(line.get_xdata()[0] for line in axes.lines), [-3.0, 3.0])
        self.assertEqual(axes.get_xlim(), (-5.0, 5.0))
        self.assertAlmostEqual(axes.get_ylim()[1], 2.2)

        outline = axes.patches[0].get_data()
        counts, edges = outline.values, outline.edges
        self.assertEqual(len(counts), 76)
        self.assertAlmostEqual(edges[0], -0.5)
        self.assertEqual([index for index, count in enumerate(counts) if count], [0, 5, 10, 75])
        self.assertEqual(counts[10], 2)

    def test_png_is_written(self):
        with tempfile.TemporaryDirectory() as folder:
            tt = Path(folder) / "residual_tt.csv"
            ss_cold = Path(folder) / "residual_ss_cold.csv"
            tt.write_text("draw,residual_mv\n" + "".join(f"{draw},{(draw % 41 - 20) / 10}\n" for draw in range(400)))
            ss_cold.write_text("draw,residual_mv\n" + "".join(f"{draw},{(draw % 31 - 12) / 8}\n" for draw in range(300)))
            picture = Path(folder) / "residual.png"
            self.assertEqual(run(picture, tt, ss_cold, "--title", "residual, model, test draws"), 0)
            self.assertEqual(png_size(picture), (640, 420))
            self.assertLess(picture.stat().st_size, 100_000)


if __name__ == "__main__":
    unittest.main()
