import contextlib
import io
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

TOOLS = Path(__file__).resolve().parents[2] / "tools"
sys.path.insert(0, str(TOOLS))
import layout_picture  # noqa: E402
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write_gds(folder, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / "test.gds"
    layout.write(str(path))
    return path


def run_tool(main, arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        code = main([str(argument) for argument in arguments])
    return code, output.getvalue()


def check(shapes, *options):
    with tempfile.TemporaryDirectory() as folder:
        return run_tool(layout_rules.main, [write_gds(folder, shapes), *options])


def line(output, rule, layer):
    for text in output.splitlines():
        if text.split()[:2] == [rule, layer]:
            return text
    raise AssertionError(f"no {rule} {layer} line in:\n{output}")


def figure(output, rule, layer):
    match = re.search(r"(?:worst distance|smallest space) ([\d.]+) um", line(output, rule, layer))
    if not match:
        raise AssertionError(f"no figure in: {line(output, rule, layer)}")
    return float(match.group(1))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus_right(distance, x=1.0):
    # a 0.3 um strip whose far edge lies the given distance to the right of x
    return [(ACTIV, (x + distance - 0.3, 0, x + distance, 1))]


def nplus_left(distance, x=0.0):
    return [(ACTIV, (x - distance, 0, x - distance + 0.3, 1))]


def pair(layer, width, space, run, neighbour=0.2):
    return [(layer, (0, 0, width, run + 1)), (layer, (width + space, 0.5, width + space + neighbour, 0.5 + run))]


class LatchUp(unittest.TestCase):
    def assertLatchUp(self, shapes, verdict, worst):
        code, output = check(shapes)
        self.assertEqual(code, 0 if verdict == "pass" else 1, output)
        self.assertTrue(line(output, "LU.b", "Activ").endswith(verdict), output)
        self.assertAlmostEqual(figure(output, "LU.b", "Activ"), worst, delta=0.05)

    def test_just_inside_passes(self):
        self.assertLatchUp(tie(0, 0) + nplus_right(19.9), "pass", 19.9)

    def test_just_outside_fails(self):
        self.assertLatchUp(tie(0, 0) + nplus_right(20.1), "FAIL (1)", 20.1)

    def test_far_corner_of_large_area(self):
        self.assertLatchUp(tie(0, 0) + [(ACTIV, (3, 0, 16, 16))], "FAIL (1)", 21.213)
        self.assertLatchUp(tie(0, 0) + [(ACTIV, (3, 0, 15, 15))], "pass", 19.799)

    def test_area_inside_nwell_ignored(self):
        well = [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
        self.assertLatchUp(tie(0, 0) + nplus_right(5) + well, "pass", 5.0)

    def test_worst_of_two_areas(self):
        self.assertLatchUp(tie(0, 0) + nplus_right(8) + nplus_left(15), "pass", 15.0)
        self.assertLatchUp(tie(0, 0) + nplus_right(15) + nplus_left(8), "pass", 15.0)
        self.assertLatchUp(tie(0, 0) + nplus_left(8) + nplus_right(15), "pass", 15.0)

    def test_no_nplus_passes(self):
        code, output = check(tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))])
        self.assertEqual(code, 0, output)
        self.assertIn("no N+ active outside NWell", line(output, "LU.b", "Activ"))

    def test_nplus_without_tie_fails(self):
        code, output = check(nplus_right(1))
        self.assertEqual(code, 1, output)
        self.assertIn("no substrate tie", line(output, "LU.b", "Activ"))


class WideSpace(unittest.TestCase):
    def assertSpace(self, shapes, rule, layer, verdict, space=None):
        code, output = check(shapes)
        self.assertEqual(code, 0 if verdict == "pass" else 1, output)
        self.assertTrue(line(output, rule, layer).endswith(verdict), output)
        if space is None:
            self.assertNotIn("smallest space", line(output, rule, layer))
        else:
            self.assertAlmostEqual(figure(output, rule, layer), space, delta=0.0005)

    def test_metal1(self):
        self.assertSpace(pair(METAL1, 0.31, 0.21, 2), "M1.e", "Metal1", "FAIL (1)", 0.21)
        self.assertSpace(pair(METAL1, 0.31, 0.23, 2), "M1.e", "Metal1", "pass", 0.23)
        self.assertSpace(pair(METAL1, 0.31, 0.21, 0.9), "M1.e", "Metal1", "pass")
        self.assertSpace(pair(METAL1, 0.29, 0.21, 2), "M1.e", "Metal1", "pass")

    def test_metal2(self):
        self.assertSpace(pair(METAL2, 0.40, 0.23, 2), "Mn.e", "Metal2", "FAIL (1)", 0.23)
        self.assertSpace(pair(METAL2, 0.40, 0.25, 2), "Mn.e", "Metal2", "pass", 0.25)
        self.assertSpace(pair(METAL2, 0.40, 0.23, 0.9), "Mn.e", "Metal2", "pass")
        self.assertSpace(pair(METAL2, 0.38, 0.23, 2), "Mn.e", "Metal2", "pass")

    def test_two_wide_lines(self):
        # both lines wide: the kit's two-layer form of the rule reports no pair here
        self.assertSpace(pair(METAL1, 0.31, 0.18, 8.9, 0.31), "M1.e", "Metal1", "FAIL (1)", 0.18)
        self.assertSpace(pair(METAL1, 0.31, 0.21, 2, 0.31), "M1.e", "Metal1", "FAIL (1)", 0.21)
        self.assertSpace(pair(METAL1, 0.31, 0.22, 2, 0.31), "M1.e", "Metal1", "pass", 0.22)
        self.assertSpace(pair(METAL1, 0.29, 0.18, 8.9, 0.29), "M1.e", "Metal1", "pass")
        self.assertSpace(pair(METAL2, 0.40, 0.23, 2, 0.40), "Mn.e", "Metal2", "FAIL (1)", 0.23)
        self.assertSpace(pair(METAL2, 0.40, 0.25, 2, 0.40), "Mn.e", "Metal2", "pass", 0.25)

    def test_wide_and_narrow_parts_of_one_line(self):
        # a 0.31 um strap whose contact pads of 0.3 um stand 0.01 um out of a 0.29 um bar is not wide
        bar = [(METAL1, (0, 0, 8, 0.29))] + [(METAL1, (x, -0.01, x + 0.3, 0.3)) for x in (0.5, 2.5, 4.5)]
        other = [(METAL1, (0, 0.49, 8, 0.78))]
        self.assertSpace(bar + other, "M1.e", "Metal1", "pass")
        # the same strap 0.31 um tall over its whole run is
        self.assertSpace([(METAL1, (0, -0.01, 8, 0.3))] + other, "M1.e", "Metal1", "FAIL (1)", 0.19)

    def test_ten_micron_lines(self):
        self.assertSpace(pair(METAL1, 10.1, 0.59, 11), "M1.f", "Metal1", "FAIL (1)", 0.59)
        self.assertSpace(pair(METAL1, 10.1, 0.61, 11), "M1.f", "Metal1", "pass", 0.61)
        self.assertSpace(pair(METAL2, 10.1, 0.59, 11), "Mn.f", "Metal2", "FAIL (1)", 0.59)
        self.assertSpace(pair(METAL1, 10.1, 0.59, 9), "M1.f", "Metal1", "pass")

    def test_topmetal2(self):
        self.assertSpace(pair(TOPMETAL2, 5.1, 4.9, 51, 2), "TM2.bR", "TopMetal2", "FAIL (1)", 4.9)
        self.assertSpace(pair(TOPMETAL2, 5.1, 5.1, 51, 2), "TM2.bR", "TopMetal2", "pass", 5.1)

    def test_worst_of_two_spaces(self):
        left = [(METAL1, (-0.45, 0.5, -0.25, 2.5))]
        right = [(METAL1, (0.52, 0.5, 0.72, 2.5))]
        line_only = [(METAL1, (0, 0, 0.31, 3))]
        self.assertSpace(line_only + left + right, "M1.e", "Metal1", "FAIL (1)", 0.21)
        mirrored = [(METAL1, (-0.41, 0.5, -0.21, 2.5)), (METAL1, (0.56, 0.5, 0.76, 2.5))]
        self.assertSpace(line_only + mirrored, "M1.e", "Metal1", "FAIL (1)", 0.21)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        code, _ = run_tool(layout_rules.main, ["/nonexistent/slicer.gds"])
        self.assertEqual(code, 2)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(random.Random(1).randbytes(4096))
            result = subprocess.run([sys.executable, TOOLS / "layout_rules.py", path], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertNotIn("layout rules: pass", result.stdout)

    def test_no_such_cell(self):
        code, _ = check(tie(0, 0), "--cell", "slicer_core")
        self.assertEqual(code, 2)

    def test_two_top_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _ = run_tool(layout_rules.main, [write_gds(folder, tie(0, 0), cells=("A", "B"))])
        self.assertEqual(code, 2)

    def test_empty_cell(self):
        code, _ = check([])
        self.assertEqual(code, 2)


class Picture(unittest.TestCase):
    def test_writes_png(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = write_gds(folder, tie(0, 0) + nplus_right(3) + pair(METAL1, 0.31, 0.23, 2))
            png = Path(folder) / "layout.png"
            code, _ = run_tool(layout_picture.main, [gds, png, "--width", "400"])
            self.assertEqual(code, 0)
            self.assertGreater(png.stat().st_size, 1000)
            self.assertEqual(png.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def test_missing_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            png = Path(folder) / "layout.png"
            code, _ = run_tool(layout_picture.main, [Path(folder) / "missing.gds", png])
            self.assertNotEqual(code, 0)
            self.assertFalse(png.exists())


if __name__ == "__main__":
    unittest.main()
