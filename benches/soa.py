import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the tester's override after the search, one code every STEP from FORCE_START
FORCE_START = 86e-9
STEP = 3.75e-9
CODES = [0, 4, 0, -4, 31, -31, 31]
EDGE = 60e-12
STOP = FORCE_START + STEP * len(CODES)

# windows of the run, by the index of the code that opens and the one that closes them
WINDOWS = {
    "search": (None, 0),
    "code_4": (1, 4),
    "all_switch": (5, None),
}
TERMINALS = ("d", "g", "s", "b")
FOOT = re.compile(r"(^|\.)xtrim_[pn][._]foot_\w+$")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; the soa bench runs under signoff")
    return value


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            current["instances"].append((words[0].lower(), nets[:-1], nets[-1].lower()))
    return found


def devices(cells, cell, path, nets, found):
    """every sg13_lv device under one instance, with its terminals as top-level node names"""
    definition = cells[cell]
    if len(nets) != len(definition["ports"]):
        fail(f"{path} has {len(nets)} nets for the {len(definition['ports'])} ports of {cell}")
    names = dict(zip(definition["ports"], nets))
    for instance, connections, model in definition["instances"]:
        here = [names.get(net, f"{path}.{net}") for net in connections]
        if model in cells:
            devices(cells, model, f"{path}.{instance}", here, found)
        elif model.startswith("sg13_lv_"):
            if len(here) != 4:
                fail(f"{path}.{instance} ({model}) has {len(here)} terminals, not 4")
            found.append((f"{path}.{instance}", model, here))
    return found


def node(name):
    return "0" if name in ("0", "gnd") else f"v({name})"


def force_sources():
    lines = [f"vforce force 0 pwl(0 0 {FORCE_START:.6g} 0 {FORCE_START + EDGE:.6g} {{vdd}})"]
    for bit in range(6):
        points = ["0 0"]
        level = 0
        for index, code in enumerate(CODES):
            new = (code & 0x3F) >> bit & 1
            if new != level:
                time = FORCE_START + index * STEP + 0.3e-9
                points += [f"{time:.6g} {{{level}*vdd}}", f"{time + EDGE:.6g} {{{new}*vdd}}"]
                level = new
        lines.append(f"vforce_code{bit} force_code{bit} 0 pwl({' '.join(points)})")
    return lines


def windows():
    """start and stop of each window of the run"""
    found = {}
    for name, (first, last) in WINDOWS.items():
        start = 0 if first is None else FORCE_START + first * STEP
        stop = STOP if last is None else FORCE_START + last * STEP
        found[name] = (start, stop)
    return found


def peak_lines(pairs, feet, spans):
    """control lines that echo the largest difference of each pair, over the run and in each
    window, and the highest voltage of each foot"""
    lines = [f"let in_{name} = (time ge {start:.6g}) * (time le {stop:.6g})" for name, (start, stop) in spans.items()]
    for index, (a, b) in enumerate(pairs):
        lines.append(f"let difference = abs({node(a)} - {node(b)})")
        lines.append("let peak = vecmax(difference)")
        for name in spans:
            lines.append(f"let peak_{name} = vecmax(difference*in_{name})")
        lines.append(f'echo "pair {index} $&peak ' + " ".join(f"$&peak_{name}" for name in spans) + '"')
    for index, name in enumerate(feet):
        lines.append(f"let peak = vecmax({node(name)})")
        lines.append(f'echo "foot {index} $&peak"')
    return lines


def testbench_text():
    return (ROOT / "benches/slicer_testbench.spice").read_text()


def deck(header, netlist, pairs, feet):
    bench = "\n".join(line for line in testbench_text().splitlines() if not line.startswith(".include"))
    logic = (ROOT / "spice/slicer_cal_logic.spice").read_text().replace("$ROOT", str(ROOT))
    enables = [f"xdut.en_{side}{bit}" for side in "pn" for bit in range(5)]
    saved = sorted({name for pair in pairs for name in pair if name != "0"} | set(feet) | set(enables))

    control = [".control", "set num_threads=1", "set xtrtol=3",
               "save done " + " ".join(saved),
               f"tran 10p {STOP:.6g}",
               "meas tran supply find v(vdd) at=1.5n",
               "let half = supply/2",
               "meas tran done_time when v(done)=$&half rise=1",
               'echo "supply $&supply"',
               'echo "done_time $&done_time"']

    # the enables at the end of each forced step
    for index in range(len(CODES)):
        time = FORCE_START + (index + 1) * STEP - 0.2e-9
        for name in enables:
            control.append(f"meas tran level find v({name}) at={time:.6g}")
            control.append(f'echo "enable {index} {name} $&level"')

    # largest difference between two terminals, over the run and in each window
    control += peak_lines(pairs, feet, windows())
    control.append(".endc")

    return "\n".join([
        "* device voltages of the whole slicer through its search and the tester's code changes",
        f".include {header}",
        f".include {netlist}",
        (ROOT / "spice/slicer.spice").read_text(),
        logic,
        bench,
        "vdata data 0 0",
        *force_sources(),
        *control,
        ".end",
    ])


def numbers(log, prefix, count, width):
    found = {}
    for match in re.finditer(rf"^{prefix} (\d+) (.*)$", log, re.MULTILINE):
        try:
            values = [float(word) for word in match.group(2).split()]
        except ValueError:
            values = []
        if len(values) != width or not all(math.isfinite(value) for value in values):
            fail(f"unreadable {prefix} line: {match.group(0)}")
        found[int(match.group(1))] = values
    if sorted(found) != list(range(count)):
        fail(f"the run printed {len(found)} {prefix} lines of {count}")
    return found


def pairs_of(found):
    """every pair of different nets that are two terminals of one device"""
    return sorted({tuple(sorted((terminals[i], terminals[j])))
                   for _, _, terminals in found for i in range(4) for j in range(i + 1, 4)
                   if terminals[i] != terminals[j]})


def worst(peaks, column):
    """index of the pair with the largest peak in a column"""
    return max(sorted(peaks), key=lambda index: peaks[index][column])


def applied_code(levels):
    """signed code of the enables, from the high or low level of each"""
    return sum((1 << bit) * (levels["p", bit] - levels["n", bit]) for bit in range(5))


def single(log, name):
    match = re.search(rf"^{name} (\S+)\s*$", log, re.MULTILINE)
    if not match:
        fail(f"the run printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        fail(f"unreadable {name}: {match.group(1)}")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = Path(environment("SIGNOFF_DIR"))

    slicer = (ROOT / "spice/slicer.spice").read_text()
    cells = subcircuits(Path(netlist).read_text() + "\n" + slicer)
    if "slicer_core" not in cells or "slicer" not in cells:
        fail(f"{netlist} and spice/slicer.spice give no slicer_core or no slicer")
    top = [line.split() for line in joined_lines(testbench_text()) if line.lower().startswith("xdut ")]
    if len(top) != 1 or top[0][-1].lower() != "slicer":
        fail("benches/slicer_testbench.spice has no single xdut line of the slicer")
    found = devices(cells, "slicer", "xdut", [{"0": "0"}.get(net, net) for net in top[0][1:-1]], [])
    if not found:
        fail("slicer_core holds no sg13_lv device")
    pairs = pairs_of(found)
    feet = sorted({name for _, _, terminals in found for name in terminals if FOOT.search(name)})
    if not feet:
        fail("no trim foot net found in slicer_core")

    path = directory / "soa.sp"
    path.write_text(deck(header, netlist, pairs, feet))
    log_path = directory / "soa.log"
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    log = log_path.read_text()
    if result.returncode != 0:
        fail(f"ngspice failed on {path} (see {log_path})")

    supply = single(log, "supply")
    done_time = single(log, "done_time")
    if not 0 < done_time < FORCE_START - 1e-9:
        fail(f"done rose at {done_time:.4g} s, not before the first forced code at {FORCE_START:.4g} s")
    for index, code in enumerate(CODES):
        levels = {}
        for match in re.finditer(rf"^enable {index} xdut\.en_([pn])(\d) (\S+)\s*$", log, re.MULTILINE):
            levels[match.group(1), int(match.group(2))] = float(match.group(3)) > supply / 2
        if len(levels) != 10:
            fail(f"the run printed {len(levels)} enables of 10 for forced step {index}")
        applied = applied_code(levels)
        if applied != code:
            fail(f"the enables held code {applied} at the end of forced step {index}, not {code}")

    columns = ["all"] + list(WINDOWS)
    peaks = numbers(log, "pair", len(pairs), len(columns))
    foot_peaks = numbers(log, "foot", len(feet), 1)
    for column, name in enumerate(columns):
        index = worst(peaks, column)
        a, b = pairs[index]
        users = [f"{device} ({model}, {TERMINALS[i]}-{TERMINALS[j]})" for device, model, terminals in found
                 for i in range(4) for j in range(i + 1, 4) if {terminals[i], terminals[j]} == {a, b}]
        print(f"worst over {name}: {peaks[index][column]:.3f} V between {a} and {b}, on {', '.join(users[:4])}")
    highest_foot = worst(foot_peaks, 0)
    print(f"highest foot: {feet[highest_foot]}")
    print("slicer_core as the signoff netlist gives it, every sg13_lv device, kit limit 1.6 V between any two terminals")
    print(f"max_v = {peaks[worst(peaks, 0)][0]:.3f}")
    for column, name in enumerate(columns[1:], start=1):
        print(f"{name}_max_v = {peaks[worst(peaks, column)][column]:.3f}")
    print(f"foot_max_v = {foot_peaks[highest_foot][0]:.3f}")
    print(f"supply_v = {supply:.3f}")
    print(f"devices = {len(found)}")


if __name__ == "__main__":
    main()
