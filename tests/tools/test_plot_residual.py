import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import plot_residual  # noqa: E402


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
    def write(self, folder, text):
        path = Path(folder) / "residual_tt.csv"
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


class Plot(unittest.TestCase):
    def test_limits_and_outline(self):
        picture = plot_residual.mvg([("tt", [-0.5, 0.05, 0.5, 7.0])], "residual", 0.1, 3.0, 5.0)
        self.assertIn("'tt, 4 draws, 1 beyond the axis'", picture)
        self.assertIn("line 180.0,40 180.0,370", picture)
        self.assertIn("line 510.0,40 510.0,370", picture)
        self.assertIn("polyline 317.5,370.0 317.5,205.0 323.0,205.0 323.0,370.0", picture)
        self.assertIn("345.0,205.0 350.5,205.0", picture)
        self.assertIn("372.5,205.0 378.0,205.0", picture)


if __name__ == "__main__":
    unittest.main()
