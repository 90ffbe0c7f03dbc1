import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import soa  # noqa: E402

NETLIST = """
.subckt inner a b vss
xm1 a b mid vss sg13_lv_nmos w=1u l=0.13u
xm2 mid mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt outer vdd vss in out
xi1 in out vss inner
xm3 out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1 in out rppd l=1u w=1u
.ends outer
"""

# a rises to 1.5 V and falls from 2 ns to 3 ns, b dips to -0.4 V at 2.5 ns, so |a - b| peaks at
# 1.5 V from 1 ns to 2 ns, and at 1.36 V at 2.2 ns within 2.2 ns to 3 ns
KNOWN = """* known peaks
va a 0 pwl(0 0 1n 1.5 2n 1.5 3n 0)
vb b 0 pwl(0 0 2n 0 2.5n -0.4 3n 0)
.control
tran 1p 3n
{lines}
.endc
.end
"""


class Devices(unittest.TestCase):
    def setUp(self):
        self.cells = soa.subcircuits(NETLIST)

    def test_ports_take_the_nets_of_the_instance(self):
        found = soa.devices(self.cells, "outer", "xdut", ["vdd", "0", "x", "y"], [])
        terminals = {name: nets for name, _, nets in found}
        self.assertEqual(terminals["xdut.xi1.xm1"], ["x", "y", "xdut.xi1.mid", "0"])
        self.assertEqual(terminals["xdut.xi1.xm2"], ["xdut.xi1.mid", "xdut.xi1.mid", "0", "0"])
        self.assertEqual(terminals["xdut.xm3"], ["y", "x", "vdd", "vdd"])

    def test_only_sg13_lv_devices(self):
        found = soa.devices(self.cells, "outer", "xdut", ["vdd", "0", "x", "y"], [])
        self.assertEqual(sorted(name for name, _, _ in found), ["xdut.xi1.xm1", "xdut.xi1.xm2", "xdut.xm3"])

    def test_pairs_leave_out_a_shorted_pair(self):
        found = soa.devices(self.cells, "outer", "xdut", ["vdd", "0", "x", "y"], [])
        pairs = soa.pairs_of([device for device in found if device[0] == "xdut.xi1.xm2"])
        self.assertEqual(pairs, [("0", "xdut.xi1.mid")])

    def test_wrong_port_count_fails(self):
        with self.assertRaises(SystemExit):
            soa.devices(self.cells, "outer", "xdut", ["vdd", "0", "x"], [])


class Peaks(unittest.TestCase):
    def run_known(self, pairs, feet, spans):
        deck = KNOWN.format(lines="\n".join(soa.peak_lines(pairs, feet, spans)))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "known.sp"
            path.write_text(deck)
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return result.stdout

    def test_known_peaks_over_the_run_and_a_window(self):
        log = self.run_known([("a", "b"), ("0", "b")], ["a"], {"late": (2.2e-9, 3e-9)})
        peaks = soa.numbers(log, "pair", 2, 2)
        self.assertAlmostEqual(peaks[0][0], 1.5, delta=0.005)
        self.assertAlmostEqual(peaks[0][1], 1.36, delta=0.005)
        self.assertAlmostEqual(peaks[1][0], 0.4, delta=0.005)
        self.assertAlmostEqual(soa.numbers(log, "foot", 1, 1)[0][0], 1.5, delta=0.005)

    def test_either_order_of_a_pair(self):
        log = self.run_known([("b", "a")], [], {"late": (2.2e-9, 3e-9)})
        self.assertAlmostEqual(soa.numbers(log, "pair", 1, 2)[0][1], 1.36, delta=0.005)


class Reading(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(soa.worst({0: [1.2, 0.3], 1: [1.7, 0.2]}, 0), 1)
        self.assertEqual(soa.worst({0: [1.7, 0.2], 1: [1.2, 0.3]}, 0), 0)
        self.assertEqual(soa.worst({0: [1.7, 0.2], 1: [1.2, 0.3]}, 1), 1)

    def test_garbled_line_fails(self):
        with self.assertRaises(SystemExit):
            soa.numbers("pair 0 1.2 nan?\n", "pair", 1, 2)

    def test_nan_fails(self):
        with self.assertRaises(SystemExit):
            soa.numbers("pair 0 1.2 nan\n", "pair", 1, 2)

    def test_short_line_fails(self):
        with self.assertRaises(SystemExit):
            soa.numbers("pair 0 1.2\n", "pair", 1, 2)

    def test_missing_line_fails(self):
        with self.assertRaises(SystemExit):
            soa.numbers("pair 0 1.2 0.3\n", "pair", 2, 2)

    def test_missing_value_fails(self):
        with self.assertRaises(SystemExit):
            soa.single("supply 1.2\n", "done_time")

    def test_applied_code(self):
        def levels(positive, negative):
            return {**{("p", bit): bool(positive >> bit & 1) for bit in range(5)},
                    **{("n", bit): bool(negative >> bit & 1) for bit in range(5)}}

        self.assertEqual(soa.applied_code(levels(4, 0)), 4)
        self.assertEqual(soa.applied_code(levels(0, 31)), -31)
        self.assertEqual(soa.applied_code(levels(16, 1)), 15)


if __name__ == "__main__":
    unittest.main()
