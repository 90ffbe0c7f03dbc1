import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]


class LayoutBuild(unittest.TestCase):
    def test_builds_at_once(self):
        # planted faults rebuild the layout in parallel copies, so builds at once must all end
        with tempfile.TemporaryDirectory() as folder:
            targets = [Path(folder) / f"core_{index}.gds" for index in range(4)]
            runs = [
                subprocess.Popen([sys.executable, str(ROOT / "layout" / "slicer_core.py"), str(target)],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for target in targets
            ]
            for run in runs:
                output, _ = run.communicate(timeout=300)
                self.assertEqual(run.returncode, 0, output)
            counts = set()
            for target in targets:
                layout = db.Layout()
                layout.read(str(target))
                self.assertIsNotNone(layout.cell("slicer_core"))
                counts.add(layout.cell("slicer_core").child_instances())
            self.assertEqual(len(counts), 1)

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "layout" / "slicer_core.py"), str(Path(folder) / "core.gds")],
                                 capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nonexistent"})
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("no SG13G2 KLayout library", run.stderr)
            self.assertFalse((Path(folder) / "core.gds").exists())


if __name__ == "__main__":
    unittest.main()
