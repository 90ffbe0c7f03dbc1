import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
WIRE = 0.29
RAIL = 0.6

# di pins of first_stage and trim_array sit at this height, so the arrays abut the first stage
DI_HEIGHT = 6.85

# units per trim bit
UNITS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


def load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("slicer_core: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not kit.is_dir():
        raise SystemExit(f"slicer_core: no SG13G2 KLayout library in {kit}")
    # the kit's PCells import pya, which the standalone klayout.db stands in for
    sys.modules["pya"] = kdb
    sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    # the kit preprocesses its PCell code into fixed file names in the temporary folder and
    # deletes them after import, so two layouts built at once would delete each other's files
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="slicer_core_kit_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared


def um(value):
    return int(round(value * 1000))


def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def box(cell, layer, x1, y1, x2, y2):
    shape = kdb.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def hwire(cell, layer, x1, x2, y, width=WIRE):
    box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def strip(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def place(cell, child, x, y):
    cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(um(x), um(y))))


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(cell, x, y, width=WIRE, height=WIRE):
    cut(cell, VIA1, x, y)
    for layer in (METAL1, METAL2):
        box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def poly_contact(cell, x, y, reach=None, pad=(0.3, 0.31)):
    """Cont on a poly pad at (x, y); reach extends the pad towards a finger tip at that y.

    The default Metal1 pad meets the minimum Metal1 area alone; a 0.29 um square fits where a wire joins it.
    """
    y1, y2 = y - 0.15, y + 0.15
    if reach is not None:
        y1, y2 = min(y1, reach), max(y2, reach)
    box(cell, GATPOLY, x - 0.15, y1, x + 0.15, y2)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL1, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def pin_box(x, y, size=0.4):
    return kdb.Box(um(x - size / 2), um(y - size / 2), um(x + size / 2), um(y + size / 2))


def columns(pcell, x, y):
    """Source/drain Metal1 columns and gate fingers of a PCell placed at x, as (left, right) in um."""
    layout = pcell.layout()

    def edges(layer):
        found = {(shape.bbox().left, shape.bbox().right) for shape in pcell.shapes(layout.layer(*layer)).each()}
        return [(x + left / 1000, x + right / 1000) for left, right in sorted(found)]

    return edges(METAL1), edges(GATPOLY)


class Mos:
    """One kit transistor with its active area centred on x and starting at y."""

    def __init__(self, cell, kind, w, ng, x, y):
        layout = cell.layout()
        pcell = device(layout, kind, w=f"{w:g}u", l="0.13u", ng=ng)
        activ = pcell.bbox_per_layer(layout.layer(*ACTIV))
        x0 = x - activ.width() / 2000
        place(cell, pcell, x0, y)
        self.bottom, self.top = y, y + activ.height() / 1000
        metal, gates = columns(pcell, x0, y)
        self.columns = [round((left + right) / 2, 4) for left, right in metal]
        self.gates = [round((left + right) / 2, 4) for left, right in gates]

    def column(self, cell, k, y):
        """Extend source/drain column k as a 0.16 um Metal1 strip to y."""
        x = self.columns[k]
        box(cell, METAL1, x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))


def gate_bar(cell, mos, first, last, y, contacts, pads=True, reach=True):
    """Join gates first..last with a poly bar at y, contacted at x in contacts; reach widens it to the finger tips."""
    x1, x2 = mos.gates[first] - 0.065, mos.gates[last] + 0.065
    x1, x2 = min([x1] + [x - 0.15 for x in contacts]), max([x2] + [x + 0.15 for x in contacts])
    y1, y2 = y - 0.15, y + 0.15
    if reach:
        y1, y2 = (mos.top + 0.13, y2) if y > mos.top else (y1, mos.bottom - 0.13)
    box(cell, GATPOLY, x1, y1, x2, y2)
    for x in contacts:
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if pads:
            box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def rails(cell, pins, vdd_y, vss_y, ntap_y, ptap_y):
    """Metal1 rails over the cell width, with a substrate tie under vss and a well tie under vdd."""
    layout = cell.layout()
    frame = cell.bbox()
    x1, x2 = frame.left / 1000, frame.right / 1000
    for name, y in (("vdd", vdd_y), ("vss", vss_y)):
        pins[name] = [(METAL1, box(cell, METAL1, x1, y, x2, y + RAIL))]
    width = round(x2 - x1 - 0.5, 2)
    place(cell, device(layout, "ntap1", w=f"{width:g}u", l="0.52u"), x1 + 0.25, ntap_y)
    box(cell, NWELL, x1, ntap_y - 0.24, x2, ntap_y + 0.76)
    place(cell, device(layout, "ptap1", w=f"{width:g}u", l="0.3u"), x1 + 0.25, ptap_y)


def finish(cell, pins):
    """Move the origin to the lower-left corner of the cell."""
    frame = cell.bbox()
    shift = kdb.Trans(-frame.left, -frame.bottom)
    cell.transform(shift)
    return {name: [(layer, shape.transformed(shift)) for layer, shape in shapes] for name, shapes in pins.items()}


def draw_first_stage(layout):
    cell = layout.create_cell("first_stage")
    pattern = "ABBABAAB"
    pair = device(layout, "nmos", w=f"{3 * len(pattern)}u", l="0.2u", ng=2 * len(pattern))
    dummy = device(layout, "nmos", w="1.5u", l="0.2u", ng=1)
    tail = device(layout, "nmos", w="1.5u", l="0.13u", ng=2)
    precharge = device(layout, "pmos", w="1u", l="0.13u", ng=2)

    width, height = 12.92, 8.92
    mid = width / 2
    y_row, y_tail, y_precharge = 3.91, 2.5, 7.1
    y_pin = DI_HEIGHT
    pins = {}

    # rails and ties
    box(cell, METAL1, 0, 0, width, 0.6)
    box(cell, METAL1, 0, 8.06, width, 8.66)
    place(cell, device(layout, "ptap1", w=f"{width - 1:.2f}u", l="0.3u"), 0.5, 0.15)
    # the tie keeps 1.5 um of buried layer clear of the one that the trim array's wide well generates
    place(cell, device(layout, "ntap1", w=f"{width - 1.6:.2f}u", l="0.52u"), 0.8, 8.16)
    box(cell, NWELL, 0, y_row + 2.31, width, height)
    pins["vss"] = [(METAL1, kdb.Box(0, 0, um(width), um(0.6)))]
    pins["vdd"] = [(METAL1, kdb.Box(0, um(8.06), um(width), um(8.66)))]

    # input pair in one row, common centroid by finger pairs around shared drains (A on di_p, B on di_n)
    x_row = mid - pair.dbbox().width() / 2
    place(cell, pair, x_row, y_row)
    metal, gates = columns(pair, x_row, y_row)
    centres = [(a + b) / 2 for a, b in metal]
    for a, b in metal[0::2]:
        box(cell, METAL1, a, y_row - 0.48, b, y_row)
    box(cell, METAL1, metal[0][0], y_row - 0.48, metal[-1][1], y_row - 0.18)
    for k, (a, b) in enumerate(gates):
        if pattern[k // 2] == "A":
            box(cell, GATPOLY, a, y_row + 1.6, b, y_row + 2.3)
            poly_contact(cell, (a + b) / 2, y_row + 2.335)
        else:
            box(cell, GATPOLY, a, y_row + 1.6, b, y_row + 2.8)
            poly_contact(cell, (a + b) / 2, y_row + 2.825)
    xp_gates = [(a + b) / 2 for k, (a, b) in enumerate(gates) if pattern[k // 2] == "A"]
    xn_gates = [(a + b) / 2 for k, (a, b) in enumerate(gates) if pattern[k // 2] == "B"]
    box(cell, METAL1, min(xp_gates) - 0.15, y_row + 2.18, max(xp_gates) + 0.15, y_row + 2.49)
    box(cell, METAL1, min(xn_gates) - 0.15, y_row + 2.67, max(xn_gates) + 0.15, y_row + 2.98)

    # di buses over the row on three levels; only the short middle one has no mirror image,
    # because the two nets must cross once at the centre
    low, middle, high = y_row + 0.15, y_row + 0.75, y_row + 1.35
    di_p = [2 * k + 1 for k, letter in enumerate(pattern) if letter == "A"]
    di_n = [2 * k + 1 for k, letter in enumerate(pattern) if letter == "B"]
    centre_p = max(k for k in di_p if centres[k] < mid)
    centre_n = min(k for k in di_n if centres[k] > mid)
    inner_n = max(k for k in di_n if centres[k] < mid)
    buses = ((di_p[0], centre_p, high), (centre_p, di_p[-1], low),
             (di_n[0], inner_n, low), (inner_n, centre_n, middle), (centre_n, di_n[-1], high))
    for first, last, y in buses:
        box(cell, METAL2, centres[first] - 0.1, y - 0.1, centres[last] + 0.1, y + 0.1)
        same = di_p if first in di_p else di_n
        for k in {first, last} | {k for k in same if first < k < last}:
            via(cell, centres[k], y, width=0.21)

    # dummies, every terminal on vss
    for x0 in (x_row - 0.21 - dummy.dbbox().width(), x_row + pair.dbbox().width() + 0.21):
        place(cell, dummy, x0, y_row)
        (column_left, column_right), ((gate_left, gate_right),) = columns(dummy, x0, y_row)
        gate_centre = (gate_left + gate_right) / 2
        box(cell, GATPOLY, gate_centre - 0.15, y_row - 0.47, gate_centre + 0.15, y_row - 0.1)
        poly_contact(cell, gate_centre, y_row - 0.32)
        box(cell, METAL1, column_left[0], y_row - 0.48, column_right[1], y_row)
        for a, b in (column_left, column_right):
            box(cell, METAL1, a, 0.3, b, y_row)

    # tail
    place(cell, tail, mid - 0.66, y_tail)
    (source_left, drain, source_right), ((gate_left, _), (_, gate_right)) = columns(tail, mid - 0.66, y_tail)
    for a, b in (source_left, source_right):
        box(cell, METAL1, a - 0.07, 0.3, b + 0.07, y_tail)
    box(cell, METAL1, drain[0], y_tail + 0.7, drain[1], y_row - 0.3)
    box(cell, GATPOLY, gate_left, y_tail - 0.4, gate_right, y_tail - 0.1)
    poly_contact(cell, mid, y_tail - 0.35)
    via(cell, mid, y_tail - 0.35, width=0.21)

    # clock: tail gate, bus, side columns, precharge gates
    box(cell, METAL2, 0.15, y_tail - 0.45, width - 0.15, y_tail - 0.25)
    pins["ck"] = [(METAL2, box(cell, METAL2, mid - 0.2, y_tail - 0.55, mid + 0.2, y_tail - 0.15))]
    for side in (0, 1):
        x_clock = 0.3 if side == 0 else width - 0.3
        box(cell, METAL1, x_clock - 0.15, y_tail - 0.5, x_clock + 0.15, y_row + 2.595)
        via(cell, x_clock, y_tail - 0.35, width=0.21)

    # precharge, its gate fed low from the side column, and di over it to the pin at the side
    for side, name, column in ((0, "di_p", di_p[0]), (1, "di_n", di_n[-1])):
        x0 = 0.6 if side == 0 else width - 0.6 - 1.32
        place(cell, precharge, x0, y_precharge)
        (source_left, drain, source_right), ((gate_left, _), (_, gate_right)) = columns(precharge, x0, y_precharge)
        x_drain = (drain[0] + drain[1]) / 2
        for a, b in (source_left, source_right):
            box(cell, METAL1, a, y_precharge + 0.4, b, 8.12)
        box(cell, GATPOLY, gate_left, y_precharge - 0.4, gate_right, y_precharge - 0.1)
        box(cell, GATPOLY, x_drain - 0.15, y_row + 2.29, x_drain + 0.15, y_precharge - 0.1)
        poly_contact(cell, x_drain, y_row + 2.44)
        edge = 0.15 if side == 0 else width - 0.15
        box(cell, METAL1, edge, y_row + 2.285, x_drain, y_row + 2.595)
        y_top = y_precharge + 0.25
        via(cell, x_drain, y_top, height=0.21)
        outer = 0 if side == 0 else width
        inward = 1 if side == 0 else -1
        box(cell, METAL2, centres[column] - 0.1, high, centres[column] + 0.1, y_top + 0.1)
        box(cell, METAL2, outer, y_top - 0.1, centres[column] + inward * 0.1, y_top + 0.1)
        box(cell, METAL2, outer, y_pin - 0.2, outer + inward * 0.4, y_top + 0.1)
        pins[name] = [(METAL2, box(cell, METAL2, outer, y_pin - 0.2, outer + inward * 0.4, y_pin + 0.2))]

    # gate pins
    for name, x, y in (("xp", 4.0, y_row + 2.335), ("xn", width - 4.0, y_row + 2.825)):
        via(cell, x, y, width=0.21)
        pins[name] = [(METAL2, box(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2))]
    return cell, pins


def draw_driver(cell, layout, x, x_line, y_pmos, y_rail, finger, bit):
    """nand of en and ckd for one bit with its pmos at x, output bus reaching x_line"""
    double = bit == 4
    count = 8 if double else 4
    pmos = device(layout, "pmos", w=f"{count * finger:.2f}u", l="0.13u", ng=count)
    nmos = device(layout, "nmos", w=f"{count // 2 * finger:.2f}u", l="0.13u", ng=count // 2)
    tall = max(finger, 0.3)
    y_nmos = y_pmos - 1.3 - tall
    place(cell, pmos, x, y_pmos)
    place(cell, nmos, x, y_nmos)
    p_columns, p_gates = columns(pmos, x, y_pmos)
    n_columns, n_gates = columns(nmos, x, y_nmos)
    p_centres = [(a + b) / 2 for a, b in p_columns]
    gate_centres = [(a + b) / 2 for a, b in p_gates]
    y_clock, y_enable = y_pmos - 0.43, y_pmos - 0.96

    # gates run straight from nmos to pmos
    for a, b in p_gates[:len(n_gates)]:
        box(cell, GATPOLY, a, y_nmos + tall, b, y_pmos)
    if double:
        clock, out, stack = [0, 3, 4, 5, 6, 7], [1, 3, 5, 7], [1, 3]
        box(cell, GATPOLY, p_gates[3][0], y_clock - 0.15, p_gates[7][1], y_clock + 0.15)
        for k in (0, 4, 5, 6):
            poly_contact(cell, p_centres[k] if k else gate_centres[0], y_clock)
        box(cell, GATPOLY, p_gates[1][0], y_enable - 0.15, p_gates[2][1], y_enable + 0.15)
        poly_contact(cell, p_centres[2], y_enable)
        x_enable = p_centres[2] - 0.45
        box(cell, METAL1, x_enable - 0.105, y_enable - 0.155, p_centres[2], y_enable + 0.155)
        x_output, n_output = p_centres[2], 2
        a, b = n_columns[1][0], n_columns[3][1]
        box(cell, METAL1, a, y_nmos - 0.34, b, y_nmos - 0.18)
        for k in stack:
            box(cell, METAL1, n_columns[k][0], y_nmos - 0.34, n_columns[k][1], y_nmos + 0.05)
        vss = [0, 4]
    else:
        clock, out = [1, 2, 3], [1, 3]
        box(cell, GATPOLY, p_gates[1][0], y_clock - 0.15, p_gates[3][1], y_clock + 0.15)
        for k in (2, 3):
            poly_contact(cell, p_centres[k], y_clock)
        poly_contact(cell, gate_centres[0], y_enable)
        x_enable = gate_centres[0] + 0.35
        box(cell, METAL1, gate_centres[0], y_enable - 0.155, x_enable + 0.105, y_enable + 0.155)
        x_output, n_output = p_centres[0], 0
        vss = [2]
        box(cell, METAL1, n_columns[1][0], y_nmos - 0.3, n_columns[1][1], y_nmos + tall)

    for k in clock:
        box(cell, GATPOLY, p_gates[k][0], y_clock, p_gates[k][1], y_pmos)

    # enable to the bottom edge
    via(cell, x_enable, y_enable, width=0.21)
    box(cell, METAL2, x_enable - 0.1, 0, x_enable + 0.1, y_enable)

    # output: pmos drains, nmos drain, bus
    for k in out:
        box(cell, METAL1, p_centres[k] - 0.15, y_pmos, p_centres[k] + 0.15, y_pmos + 0.31)
        via(cell, p_centres[k], y_pmos + 0.15, height=0.21)
    n_centre = (n_columns[n_output][0] + n_columns[n_output][1]) / 2
    y_drain = y_nmos + tall / 2
    box(cell, METAL1, n_centre - 0.15, y_drain - 0.155, n_centre + 0.15, y_drain + 0.155)
    via(cell, n_centre, y_drain, width=0.21)
    box(cell, METAL2, x_output - 0.1, y_drain, x_output + 0.1, y_pmos + 0.255)

    # supplies
    for k in range(0, count + 1, 2):
        box(cell, METAL1, p_columns[k][0], y_pmos + tall - 0.05, p_columns[k][1], y_rail + 0.06)
    for k in vss:
        box(cell, METAL1, n_columns[k][0], 0.3, n_columns[k][1], y_nmos + 0.05)
    bus = (min(p_centres[out[0]], x_output, x_line) - 0.1, max(p_centres[out[-1]], x_line) + 0.1)
    box(cell, METAL2, bus[0], y_pmos + 0.045, bus[1], y_pmos + 0.255)
    right = x + count * (p_columns[1][0] - p_columns[0][0]) + 0.3
    box(cell, PSD, x - 0.3, y_pmos - 0.3, right + 0.3, y_pmos + tall + 0.3)
    return bus, x_enable, right


def draw_unit_driver(cell, layout, x, y_pmos, y_rail, finger, side):
    """nand of en and ckd for a single unit with its pmos at x, output towards side (1 right, -1 left)"""
    pmos = device(layout, "pmos", w=f"{4 * finger:.2f}u", l="0.13u", ng=4)
    nmos = device(layout, "nmos", w=f"{2 * finger:.2f}u", l="0.13u", ng=2)
    tall = max(finger, 0.3)
    # no clock bus runs between the devices here, so the nmos sits at the well spacing
    y_nmos = y_pmos - 0.65 - tall
    place(cell, pmos, x, y_pmos)
    p_columns, p_gates = columns(pmos, x, y_pmos)
    pitch = p_columns[1][0] - p_columns[0][0]
    place(cell, nmos, x + pitch, y_nmos)
    n_columns, _ = columns(nmos, x + pitch, y_nmos)
    p_centres = [(a + b) / 2 for a, b in p_columns]
    gate_centres = [(a + b) / 2 for a, b in p_gates]
    y_clock, y_enable = y_pmos - 0.43, y_nmos - 0.75

    def column(k):
        return p_centres[k if side > 0 else 4 - k]

    def gate(k):
        return gate_centres[k if side > 0 else 3 - k]

    def n_column(k):
        return n_columns[k if side > 0 else 2 - k]

    # enable and clock gates run on from the nmos; the clock gates join over the pmos
    for k in (1, 2):
        box(cell, GATPOLY, gate(k) - 0.065, y_nmos + tall, gate(k) + 0.065, y_pmos)
    y_top = y_pmos + pmos.dbbox_per_layer(layout.layer(*GATPOLY)).top
    y_bar = y_top + 0.205
    for k in (0, 2, 3):
        box(cell, GATPOLY, gate(k) - 0.065, y_top - 0.01, gate(k) + 0.065, y_bar + 0.15)
    box(cell, GATPOLY, min(gate(0), gate(3)) - 0.065, y_bar, max(gate(0), gate(3)) + 0.065, y_bar + 0.15)

    # clock contact beside gate 0, at the end of the clock bus
    x_clock = column(1) - side * 0.5
    box(cell, GATPOLY, gate(0) - 0.065, y_clock, gate(0) + 0.065, y_pmos)
    poly_contact(cell, x_clock, y_clock)
    box(cell, GATPOLY, min(x_clock, gate(0)), y_clock - 0.15, max(x_clock, gate(0)), y_clock + 0.15)

    # enable contacted under the nmos and taken down in Metal2
    x_enable = gate(1)
    box(cell, GATPOLY, x_enable - 0.065, y_enable, x_enable + 0.065, y_nmos)
    poly_contact(cell, x_enable, y_enable)
    via(cell, x_enable, y_enable, width=0.21)
    box(cell, METAL2, x_enable - 0.1, 0, x_enable + 0.1, y_enable)

    # output: the nmos sits one pitch in, so its drain runs straight up into the inner pmos drain
    # and joins the outer one under the pmos in Metal1, clear of the clock bus
    x_inner, x_outer = column(1), column(3)
    y_join = y_pmos - 0.32
    box(cell, METAL1, x_inner - 0.08, y_nmos + 0.02, x_inner + 0.08, y_pmos + 0.02)
    box(cell, METAL1, min(x_inner, x_outer) - 0.08, y_join, max(x_inner, x_outer) + 0.08, y_join + 0.16)
    box(cell, METAL1, x_outer - 0.105, y_join, x_outer + 0.105, y_pmos + 0.02)
    via(cell, x_outer, y_pmos + 0.15, width=0.21)

    # stack node and ground down, supplies up
    a, b = n_column(1)
    box(cell, METAL1, a, y_nmos - 0.3, b, y_nmos + 0.28)
    a, b = n_column(2)
    box(cell, METAL1, a, 0.3, b, y_nmos + 0.05)
    for k in (0, 2, 4):
        box(cell, METAL1, p_columns[k][0], y_pmos + tall - 0.05, p_columns[k][1], y_rail + 0.06)
    right = x + 4 * pitch + 0.3
    box(cell, PSD, x - 0.3, y_pmos - 0.3, right + 0.3, y_pmos + tall + 0.3)
    return x_outer, x_enable, x_clock


def draw_pedestal_driver(cell, layout, x_pad, y_pad, top_rail, x_clock):
    """inverter of ckd over the outer end of the upper row, driving the pedestal unit's gate at x_pad;
    ckd and vss come up Metal4 risers at the outer edge from the ckd pin and the vss rail"""
    y_p, y_n = 9.4, 10.85
    pmos = Mos(cell, "pmos", 0.45, 1, x_pad - 0.31, y_p)
    nmos = Mos(cell, "nmos", 0.15, 1, x_pad - 0.31, y_n)
    # the nmos contact columns sit 0.03 um further out than the pmos ones; the drain strap covers both
    x_gate, x_source, x_drain = pmos.gates[0], pmos.columns[0], nmos.columns[1]
    box(cell, NWELL, 0, 8.9, x_pad + 0.9, pmos.top + 0.35)
    box(cell, PSD, x_source - 0.4, y_p - 0.3, x_drain + 0.4, pmos.top + 0.3)
    # one gate through both devices, contacted between them on the left
    box(cell, GATPOLY, x_gate - 0.065, pmos.top, x_gate + 0.065, y_n)
    y_in = (pmos.top + y_n) / 2
    x_ckd, x_vss = 0.95, 0.35
    box(cell, GATPOLY, x_ckd, y_in - 0.15, x_gate + 0.065, y_in + 0.15)
    poly_contact(cell, x_ckd, y_in)
    # output: both drains to the pad in Metal2
    box(cell, METAL1, x_drain - 0.145, y_p, x_drain + 0.145, pmos.top)
    box(cell, METAL1, x_drain - 0.145, y_n - 0.07, x_drain + 0.145, y_n + 0.24)
    via(cell, x_drain, y_p + 0.225, width=0.21)
    via(cell, x_drain, y_n + 0.075, width=0.21)
    box(cell, METAL2, x_drain - 0.1, y_pad, x_drain + 0.1, y_n + 0.075)
    box(cell, METAL2, min(x_pad, x_drain) - 0.1, y_pad - 0.1, max(x_pad, x_drain) + 0.1, y_pad + 0.1)
    # pmos source down to the vdd rail, nmos source out to the vss riser
    box(cell, METAL1, x_source - 0.08, top_rail[1] - 0.05, x_source + 0.08, pmos.top)
    y_vss = y_n + 0.55
    box(cell, METAL1, nmos.columns[0] - 0.08, y_n, nmos.columns[0] + 0.08, y_vss + 0.145)
    hwire(cell, METAL1, x_vss, nmos.columns[0], y_vss)
    for x, y_low, y_high in ((x_vss, 0.3, y_vss), (x_ckd, 1.0, y_in)):
        vwire(cell, METAL4, x, y_low, y_high)
        for y in (y_low, y_high):
            cut(cell, VIA3, x, y)
            box(cell, METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    # vias down to Metal1 at the vss rail, the vss line and the ckd contact; ckd along Metal3 from its pin
    for x, y in ((x_vss, 0.3), (x_vss, y_vss), (x_ckd, y_in)):
        cut(cell, VIA2, x, y)
        via(cell, x, y)
        box(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    hwire(cell, METAL3, x_ckd, x_clock, 1.0)


def units_row(upper):
    """bits of one unit row from the centre outwards, each bit split evenly between the rows and the sides"""
    left, right = [], []
    for bit in sorted(bit for bit in UNITS if bit != 0):
        share = UNITS[bit] // 2
        if share == 1:
            left.insert(0, bit)
            continue
        left[:0] = [bit] * (share // 2)
        right += [bit] * (share - share // 2)
    # the outer end of the upper row holds the pedestal unit, above the half unit
    return ["q" if upper else "h"] + left + right + [None if upper else 0]


def draw_trim_array(layout):
    cell = layout.create_cell("trim_array")
    width = 22.2
    finger = {"h": 0.19, 0: 0.15, 1: 0.3, 2: 0.48, 3: 0.72, 4: 0.48}
    enable = {"h": 1.185, 4: 4.1, 2: 8.915, 1: 11.655, 3: 14.395, 0: 18.885}
    names = {"h": "half", 0: "en0", 1: "en1", 2: "en2", 3: "en3", 4: "en4"}
    x_centre, x_clock = 11.09, 16.22
    y_pmos = 3.66
    # the di strap runs between the unit rows, below the di pin to leave room for three gate tracks on top;
    # the gap keeps the source columns 0.26 um from the strap and the gate pads 0.23 um from the drain columns
    y_strap, gap = DI_HEIGHT - 0.36, 0.72
    y_low, y_up = y_strap - gap / 2 - 0.3, y_strap + gap / 2
    y_pad_low, y_pad_up = y_low - 0.315, y_up + 0.615
    mid_rail, top_rail = (y_pad_low - 0.465, y_pad_low - 0.285), (8.06, 8.66)
    pins = {}

    # rails, ties, well
    box(cell, METAL1, 0, 0, width, 0.6)
    box(cell, METAL1, 0.1, mid_rail[0], width - 0.3, mid_rail[1])
    box(cell, METAL1, 0, top_rail[0], width, top_rail[1])
    box(cell, METAL1, 0.1, mid_rail[0], 0.3, top_rail[1])
    place(cell, device(layout, "ptap1", w=f"{width - 1:.2f}u", l="0.3u"), 0.5, 0.15)
    place(cell, device(layout, "ntap1", w="15.6u", l="0.52u"), 3.0, 8.16)
    box(cell, NWELL, 0, y_pmos - 0.31, width, 8.92)
    pins["vss"] = [(METAL1, kdb.Box(0, 0, um(width), um(0.6)))]
    pins["vdd"] = [(METAL1, kdb.Box(0, um(top_rail[0]), um(width), um(top_rail[1])))]

    # unit rows facing each other across the di strap; sources and gates leave on the outer sides
    rows = {False: units_row(False), True: units_row(True)}
    size = len(rows[False])
    row = device(layout, "pmos", w=f"{0.15 * (2 * size + 2):.2f}u", l="0.14u", ng=2 * size + 2)
    x_row = round(x_centre - (row.dbbox().width() - 0.62) / 2, 2)
    runs = {}
    for up, slots in rows.items():
        y_active = y_up if up else y_low
        place(cell, row, x_row, y_active)
        metal, gates = columns(row, x_row, y_active)
        drain = [False] * len(metal)
        gate = ["vdd"] * len(gates)
        for slot, bit in enumerate(slots):
            if bit == "h":
                drain[0] = True
                gate[0:2] = [bit, bit]
            elif bit is not None:
                drain[2 * slot + 2] = True
                gate[2 * slot + 1:2 * slot + 3] = [bit, bit]
        side = 1 if up else -1
        inner, outer = (y_active, y_active + 0.3) if up else (y_active + 0.3, y_active)
        rail = top_rail[0] + 0.05 if up else mid_rail[1] - 0.05
        y_pad = y_pad_up if up else y_pad_low
        for (a, b), is_drain in zip(metal, drain):
            if is_drain:
                box(cell, METAL1, a, inner + side * 0.1, b, y_strap)
            else:
                box(cell, METAL1, a, outer - side * 0.1, b, rail)
        for (a, b), name in zip(gates, gate):
            # dummy gates tie to the source columns on either side
            if name == "vdd":
                box(cell, GATPOLY, a, outer, b, y_pad)
                poly_contact(cell, (a + b) / 2, y_pad, pad=(0.58, 0.21))
        start = 0
        for end in range(1, len(slots) + 1):
            if end < len(slots) and slots[end] == slots[start]:
                continue
            bit = slots[start]
            if bit is not None:
                span = list(range(start, end))
                fingers = gates[0:2] if bit == "h" else gates[2 * span[0] + 1:2 * span[-1] + 3]
                contact = span[-1] if start < len(slots) // 2 else span[0]
                column = metal[0] if bit == "h" else metal[2 * contact + 2]
                # the half unit's pad sits off its drain column, clear of the vdd strip at the edge
                x_pad = (column[0] + column[1]) / 2 + (0.07 if bit == "h" else 0)
                box(cell, GATPOLY, min(fingers[0][0], x_pad - 0.15), outer + side * 0.07,
                    max(fingers[-1][1], x_pad + 0.15), outer + side * 0.2)
                poly_contact(cell, x_pad, y_pad, pad=(0.45, 0.21))
                via(cell, x_pad, y_pad, height=0.21)
                runs[up, span[0]] = (bit, x_pad)
            start = end

    box(cell, PSD, x_row - 0.18, y_low + 0.3, metal[-1][1] + 0.25, y_up)

    # di strap and pin
    box(cell, METAL1, metal[0][0], y_strap - 0.08, width - 0.1, y_strap + 0.08)
    via(cell, width - 0.2, y_strap, height=0.21)
    box(cell, METAL2, width - 0.345, y_strap - 0.105, width, DI_HEIGHT)
    pins["di"] = [(METAL2, box(cell, METAL2, width - 0.45, DI_HEIGHT - 0.2, width, DI_HEIGHT + 0.2))]

    # each run pair joined across the strap at the source column beside its contacts
    groups = {}
    x_middle = (metal[0][0] + metal[-1][1]) / 2
    for (up, first), (bit, x_pad) in runs.items():
        groups.setdefault((bit, first), {})[up] = x_pad
    for pads in groups.values():
        if True in pads and False in pads:
            x_up, x_low = pads[True], pads[False]
            x_cross = x_low + (0.58 if x_low > x_middle + 0.1 else -0.58)
            box(cell, METAL2, min(x_up, x_cross) - 0.1, y_pad_up - 0.1, max(x_up, x_cross) + 0.1, y_pad_up + 0.1)
            box(cell, METAL2, min(x_low, x_cross) - 0.1, y_pad_low - 0.1, max(x_low, x_cross) + 0.1, y_pad_low + 0.1)
            box(cell, METAL2, x_cross - 0.1, y_pad_low - 0.1, x_cross + 0.1, y_pad_up + 0.1)

    # bits split into several groups joined by nested tracks over the top rail, the narrowest lowest
    split = {}
    for (bit, _), pads in groups.items():
        if bit != "q":
            split.setdefault(bit, []).append(pads.get(True, pads[False]))
    tracks = sorted((bit for bit in split if len(split[bit]) > 1), key=lambda bit: max(split[bit]) - min(split[bit]))
    for level, bit in enumerate(tracks):
        y_track = y_pad_up + 0.415 + 0.41 * level
        if y_track + 0.1 > 8.92 - 0.105:
            raise RuntimeError("trim gate tracks do not fit over the top rail")
        for x in split[bit]:
            box(cell, METAL2, x - 0.1, y_pad_up, x + 0.1, y_track + 0.1)
        box(cell, METAL2, min(split[bit]) - 0.1, y_track - 0.1, max(split[bit]) + 0.1, y_track + 0.1)

    # drivers under the rows, each fed from the lower pad nearest to its enable pin;
    # a line that misses its driver's output columns jogs over the middle rail;
    # the single-unit drivers sit right under their units at the row ends
    buses, clock_ends = [], []
    for level, bit in enumerate(sorted(enable, key=enable.get)):
        y_jog = mid_rail[0] - 0.5 * (level % 2)
        lower = [pads[False] for (other, _), pads in groups.items() if other == bit]
        x_line = min(lower, key=lambda x: abs(x - enable[bit]))
        count = 8 if bit == 4 else 4
        probe = device(layout, "pmos", w=f"{count * finger[bit]:.2f}u", l="0.13u", ng=count)
        p_columns, p_gates = columns(probe, 0, 0)
        p_centres = [(a + b) / 2 for a, b in p_columns]
        if bit == "h" or UNITS[bit] == 1:
            side = 1 if x_line > x_middle else -1
            x = max(0.4, x_line - p_centres[3 if side > 0 else 1])
            x_out, x_enable, clock_end = draw_unit_driver(
                cell, layout, x, y_pmos, mid_rail[0], finger[bit], side)
            clock_ends.append(clock_end)
            buses.append((min(x_out, x_line) - 0.1, max(x_out, x_line) + 0.1))
            box(cell, METAL2, min(x_out, x_line) - 0.105, y_pmos + 0.005, max(x_out, x_line) + 0.105, y_pmos + 0.295)
            box(cell, METAL2, x_line - 0.1, y_pmos + 0.005, x_line + 0.1, y_pad_low)
        else:
            offset = p_columns[2][0] + 0.08 - 0.45 if bit == 4 else (p_gates[0][0] + p_gates[0][1]) / 2 + 0.35
            x = enable[bit] - offset
            x_bus = min(max(x_line, x + p_centres[1 if bit == 4 else 0]), x + p_centres[-2])
            bus, x_enable, _ = draw_driver(cell, layout, x, x_bus, y_pmos, mid_rail[0], finger[bit], bit)
            buses.append(bus)
            box(cell, METAL2, x_bus - 0.1, y_pmos + 0.15, x_bus + 0.1, y_jog + 0.1)
            box(cell, METAL2, min(x_bus, x_line) - 0.1, y_jog - 0.1, max(x_bus, x_line) + 0.1, y_jog + 0.1)
            box(cell, METAL2, x_line - 0.1, y_jog - 0.1, x_line + 0.1, y_pad_low)
        pins[names[bit]] = [(METAL2, box(cell, METAL2, x_enable - 0.2, 0, x_enable + 0.2, 0.4))]
    if any(b[0] - a[1] < 0.21 for a, b in zip(buses, buses[1:])):
        raise RuntimeError("trim driver buses overlap")

    draw_pedestal_driver(cell, layout, groups[("q", 0)][True], y_pad_up, top_rail, x_clock)

    # clock bus across the drivers
    box(cell, METAL1, min(clock_ends), y_pmos - 0.585, max(clock_ends), y_pmos - 0.275)
    via(cell, x_clock, y_pmos - 0.43, width=0.21)
    box(cell, METAL2, x_clock - 0.1, 0, x_clock + 0.1, y_pmos - 0.43)
    pins["ckd"] = [(METAL2, box(cell, METAL2, x_clock - 0.2, 0, x_clock + 0.2, 0.4))]
    return cell, pins


def draw_second_stage(layout):
    cell = layout.create_cell("second_stage")
    pins = {}

    # clocked tail
    tail_y = 1.25
    tail = Mos(cell, "pmos", 9, 4, 0, tail_y)
    ckb_y = tail_y - 0.325
    gate_bar(cell, tail, 0, 3, ckb_y, [-1.455, 1.455])
    for k in (0, 2, 4):
        tail.column(cell, k, 0.3)
    for x in (-1.455, 1.455):
        via(cell, x, ckb_y)
        box(cell, METAL1, x - 0.145, ckb_y, x + 0.145, ckb_y + 0.19)
    hwire(cell, METAL2, -1.455, 1.455, ckb_y)
    box(cell, METAL2, -0.2, -0.2, 0.2, ckb_y)
    pins["ckb"] = [(METAL2, pin_box(0, 0))]

    # pmos cross-coupled pair
    pair_y = tail.top + 0.54
    pair = Mos(cell, "pmos", 14, 8, 0, pair_y)
    bus_y = tail.top + 0.27
    box(cell, METAL1, pair.columns[0] - 0.08, bus_y - 0.09, pair.columns[8] + 0.08, bus_y + 0.09)
    for k in (1, 3):
        tail.column(cell, k, bus_y)
    for k in (0, 2, 4, 6, 8):
        pair.column(cell, k, bus_y)
    pgate_y = pair.top + 0.325
    gate_bar(cell, pair, 0, 3, pgate_y, [pair.columns[1], pair.columns[3]])
    gate_bar(cell, pair, 4, 7, pgate_y, [pair.columns[5], pair.columns[7]])
    hwire(cell, METAL1, pair.columns[1], pair.columns[3], pgate_y)
    hwire(cell, METAL1, pair.columns[5], pair.columns[7], pgate_y)
    drain_y = (pair.bottom + pair.top) / 2
    for k in (1, 3, 5, 7):
        via(cell, pair.columns[k], drain_y)
    hwire(cell, METAL2, pair.columns[1], pair.columns[3], drain_y)
    hwire(cell, METAL2, pair.columns[5], pair.columns[7], drain_y)

    # cross links
    left_drain, right_drain = pair.columns[3], pair.columns[5]
    left_gate, right_gate = pair.columns[1], pair.columns[7]
    link_p, link_n = pgate_y + 0.47, pgate_y + 0.94
    hwire(cell, METAL1, left_drain, right_gate, link_p)
    hwire(cell, METAL1, left_gate, right_drain, link_n)
    for x, y in ((left_drain, link_p), (right_gate, link_p), (left_gate, link_n), (right_drain, link_n)):
        via(cell, x, y)

    # nmos cross-coupled pair
    ngate_y = link_n + 0.47
    cross = Mos(cell, "nmos", 1.2, 2, 0, ngate_y + 0.325)
    for k, x_gate in ((0, left_gate), (1, right_gate)):
        poly_contact(cell, cross.gates[k], ngate_y, reach=cross.bottom - 0.13, pad=(0.29, 0.29))
        hwire(cell, METAL1, cross.gates[k], x_gate, ngate_y)
    for x in (left_gate, right_gate):
        via(cell, x, pgate_y)
        via(cell, x, ngate_y)
        vwire(cell, METAL2, x, pgate_y, ngate_y)
    for k in (0, 2):
        via(cell, cross.columns[k], (cross.bottom + cross.top) / 2)

    # transfer pair
    transfer = Mos(cell, "nmos", 6, 4, 0, cross.top + 0.84)
    di_y = transfer.bottom - 0.325
    gate_bar(cell, transfer, 0, 1, di_y, [transfer.columns[1]])
    gate_bar(cell, transfer, 2, 3, di_y, [transfer.columns[3]])
    cross.column(cell, 1, transfer.bottom)
    for k in (1, 3):
        via(cell, transfer.columns[k], (transfer.bottom + transfer.top) / 2)
    vss_y = transfer.top + 0.18
    for k in (0, 2, 4):
        transfer.column(cell, k, vss_y + 0.3)

    # inputs and outputs
    edge = 2.5
    for name, sign, x_gate in (("di_p", -1, transfer.columns[1]), ("di_n", 1, transfer.columns[3])):
        x_pin = sign * (edge - 0.2)
        hwire(cell, METAL1, x_gate, x_pin, di_y)
        via(cell, x_pin, di_y)
        box(cell, METAL2, x_pin - 0.2, di_y - 0.2, x_pin + 0.2, di_y + 0.2)
        pins[name] = [(METAL2, pin_box(x_pin, di_y))]
    top = vss_y + RAIL
    for name, x in (("out_p", left_drain), ("out_n", right_drain)):
        vwire(cell, METAL2, x, drain_y, top - 0.145)
        box(cell, METAL2, x - 0.2, top - 0.4, x + 0.2, top)
        pins[name] = [(METAL2, pin_box(x, top - 0.2))]

    # wells and rails
    box(cell, NWELL, -edge, -0.2, edge, pair.top + 0.31)
    rails(cell, pins, 0.0, vss_y, 0.04, vss_y + 0.15)
    return cell, finish(cell, pins)


def draw_sr_latch(layout):
    cell = layout.create_cell("sr_latch")
    pins = {}
    n_top = 2.0
    tracks = [n_top + 0.35 + 0.5 * k for k in range(3)]
    p_bottom = tracks[2] + 0.35
    # The pmos pSD reaches 0.3 um past its active area; over the well tie it forms a pnp that LVS reports.
    vdd_y = p_bottom + 1.36
    top = vdd_y + 0.8

    # gate columns from the centre out
    cross_x, set_x, inverter_x = 1.0, 2.62, 4.24
    edge = inverter_x + 0.97

    for sign, own, out in ((-1, "out_p", "q"), (1, "out_n", "qb")):
        inward = -sign
        outer = 0 if sign < 0 else 2
        out_track, cross_track = (tracks[1], tracks[2]) if sign < 0 else (tracks[2], tracks[1])
        x_cross, x_set, x_inverter = sign * cross_x, sign * set_x, sign * inverter_x

        # input inverter
        inverter_n = Mos(cell, "nmos", 2.4, 2, x_inverter, n_top - 1.2)
        inverter_p = Mos(cell, "pmos", 0.8, 2, x_inverter, p_bottom)
        for k in (0, 2):
            inverter_n.column(cell, k, 0.3)
            inverter_p.column(cell, k, vdd_y + 0.3)
        strip(cell, METAL1, x_inverter, n_top, p_bottom, 0.16)
        for gate in inverter_n.gates:
            strip(cell, GATPOLY, gate, n_top, p_bottom, 0.13)
        x_input = x_inverter + sign * 0.51
        gate_bar(cell, inverter_n, 0, 1, tracks[0], [x_input], reach=False)
        box(cell, METAL1, x_input - 0.15, tracks[0] - 0.155, x_input + 0.15, tracks[0] + 0.155)

        # input from the bottom edge
        via(cell, x_input, tracks[0])
        vwire(cell, METAL2, x_input, 0.145, tracks[0])
        box(cell, METAL2, x_input - 0.2, 0, x_input + 0.2, 0.4)
        pins[own] = [(METAL2, pin_box(x_input, 0.2))]

        # nand devices on the inverter output
        nand_p = Mos(cell, "pmos", 2.0, 2, x_set, p_bottom)
        stack_low = Mos(cell, "nmos", 1.2, 2, x_set, n_top - 0.6)
        for k in (0, 2):
            stack_low.column(cell, k, 0.3)
            nand_p.column(cell, k, vdd_y + 0.3)
        for gate in stack_low.gates:
            strip(cell, GATPOLY, gate, n_top, p_bottom, 0.13)
        gate_bar(cell, stack_low, 0, 1, tracks[0], [x_set + sign * 0.51], reach=False)
        hwire(cell, METAL1, x_inverter, x_set + sign * 0.51, tracks[0])

        # nand devices on the other output
        stack_high = Mos(cell, "nmos", 1.0, 2, x_cross, n_top - 0.5)
        hold_p = Mos(cell, "pmos", 0.3, 1, x_cross + inward * 0.255, p_bottom)
        hold_p.column(cell, 1 if sign < 0 else 0, vdd_y + 0.3)
        stack_high.column(cell, 1, p_bottom)
        x_contact = x_cross + inward * 0.51
        for gate in stack_high.gates:
            strip(cell, GATPOLY, gate, n_top, cross_track, 0.13)
        strip(cell, GATPOLY, x_cross + inward * 0.255, cross_track, p_bottom, 0.13)
        gate_bar(cell, stack_high, 0, 1, cross_track, [x_contact], reach=False)
        box(cell, METAL1, x_contact - 0.15, cross_track - 0.155, x_contact + 0.15, cross_track + 0.155)
        via(cell, x_contact, cross_track)

        # stack node, both ends of the upper device joined below it
        stack_y = n_top - 0.9
        for k in (0, 2):
            stack_high.column(cell, k, stack_y)
        hwire(cell, METAL1, x_cross - 0.51, x_cross + 0.51, stack_y)
        stack_high.column(cell, outer, tracks[0])
        stack_low.column(cell, 1, tracks[0])
        hwire(cell, METAL1, x_set, stack_high.columns[outer], tracks[0])

        # output node
        nand_p.column(cell, 1, tracks[1])
        hwire(cell, METAL1, x_set, x_cross, tracks[1])

        # output to the other side's gates and to the top edge
        via(cell, x_cross, out_track)
        hwire(cell, METAL2, x_cross, -x_cross + sign * 0.51, out_track)
        x_out = x_cross + sign * 0.81
        via(cell, x_out, tracks[1])
        vwire(cell, METAL2, x_out, tracks[1], top - 0.145)
        box(cell, METAL2, x_out - 0.2, top - 0.4, x_out + 0.2, top)
        pins[out] = [(METAL2, pin_box(x_out, top - 0.2))]

    # wells and rails
    box(cell, NWELL, -edge, p_bottom - 0.31, edge, vdd_y + 0.6)
    rails(cell, pins, vdd_y, 0.0, vdd_y + 0.04, 0.15)
    return cell, finish(cell, pins)


def draw_clock_buffer(layout):
    cell = layout.create_cell("clock_buffer")
    pins = {}
    n_top = 2.3
    tracks = [n_top + 0.325 + 0.5 * k for k in range(4)]
    p_bottom = tracks[3] + 0.325
    vdd_y = p_bottom + 3.36
    top = vdd_y + 0.8

    def x(k):
        return 0.51 * k

    # devices as (first column, fingers, nmos width, pmos width)
    stages = {
        "ck": (0, 4, 4, 8),
        "ck_n": (5, 2, 2, 4),
        "clk_pass": (8, 2, 3, 6),
        "ckb": (11, 4, 2, 4),
        "ckd": (16, 4, 3.9, 7.8),
    }
    devices = {}
    for name, (first, fingers, width_n, width_p) in stages.items():
        centre = x(first + fingers / 2)
        nmos = Mos(cell, "nmos", width_n, fingers, centre, n_top - width_n / fingers)
        pmos = Mos(cell, "pmos", width_p, fingers, centre, p_bottom)
        devices[name] = (nmos, pmos)
        for k in range(fingers + 1):
            if name == "clk_pass" or k % 2:
                strip(cell, METAL1, x(first + k), n_top, p_bottom, 0.16)
            else:
                nmos.column(cell, k, 0.3)
                pmos.column(cell, k, vdd_y + 0.3)
        if name != "clk_pass":
            for gate in nmos.gates:
                strip(cell, GATPOLY, gate, n_top, p_bottom, 0.13)

    # inverter gates
    gate_bar(cell, devices["ck"][0], 0, 3, tracks[2], [x(4)], reach=False)
    hwire(cell, METAL1, x(4), x(6), tracks[2])
    gate_bar(cell, devices["ck_n"][0], 0, 1, tracks[1], [x(5)], reach=False)
    gate_bar(cell, devices["ckb"][0], 0, 3, tracks[0], [x(15)], reach=False)
    # one clk_pass contact for both inverters
    box(cell, GATPOLY, x(15), tracks[0] - 0.15, devices["ckd"][0].gates[3] + 0.065, tracks[0] + 0.15)

    # transmission gate, nmos gate to vdd and pmos gate to vss through neighbouring source columns
    gate_bar(cell, devices["clk_pass"][0], 0, 1, tracks[0], [x(11) - 0.17], pads=False)
    strip(cell, METAL1, x(11), tracks[0], p_bottom, 0.16)
    box(cell, METAL1, x(11) - 0.25, tracks[0] - 0.13, x(11) + 0.08, tracks[0] + 0.13)
    gate_bar(cell, devices["clk_pass"][1], 0, 1, tracks[3], [x(7) + 0.17], pads=False)
    strip(cell, METAL1, x(7), n_top, tracks[3], 0.16)
    box(cell, METAL1, x(7) - 0.08, tracks[3] - 0.13, x(7) + 0.25, tracks[3] + 0.13)

    # clk in, clk_pass across
    for k in (5, 8, 10):
        via(cell, x(k), tracks[1])
    box(cell, METAL1, x(5) - 0.195, tracks[1] - 0.145, x(5), tracks[1] + 0.145)
    hwire(cell, METAL2, x(5), x(10), tracks[1])
    vwire(cell, METAL2, x(8), 0.145, tracks[1])
    box(cell, METAL2, x(8) - 0.2, 0, x(8) + 0.2, 0.4)
    pins["clk"] = [(METAL2, pin_box(x(8), 0.2))]
    for k in (9, 15):
        via(cell, x(k), tracks[0])
    box(cell, METAL1, x(15), tracks[0] - 0.145, x(15) + 0.195, tracks[0] + 0.145)
    hwire(cell, METAL2, x(9), x(15), tracks[0])

    # outputs to the top edge, the same route for each
    for name, first in (("ck", 0), ("ckb", 11), ("ckd", 16)):
        hwire(cell, METAL1, x(first + 1), x(first + 3), tracks[3])
        via(cell, x(first + 2), tracks[3])
        vwire(cell, METAL2, x(first + 2), tracks[3], top - 0.145)
        box(cell, METAL2, x(first + 2) - 0.2, top - 0.4, x(first + 2) + 0.2, top)
        pins[name] = [(METAL2, pin_box(x(first + 2), top - 0.2))]

    # wells and rails
    box(cell, NWELL, x(0) - 0.46, p_bottom - 0.31, x(20) + 0.46, vdd_y + 0.6)
    rails(cell, pins, vdd_y, 0.0, vdd_y + 0.04, 0.15)
    return cell, finish(cell, pins)


def draw_cm_tie(layout):
    cell = layout.create_cell("cm_tie")
    width, height = 12.8, 30.1
    centre = width / 2
    left = 0.4
    pitch = 0.58
    resistor_pitch = 1.82
    active_x = centre - resistor_pitch / 2 - 0.5
    dummy_x = active_x - resistor_pitch

    def draw(layer, x1, y1, x2, y2, mirror=True):
        for a, b in ((x1, x2), (width - x2, width - x1))[: 1 + mirror]:
            box(cell, layer, a, y1, b, y2)

    def via1(x, y, mirror=True):
        draw(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)

    # the PCells used here are symmetric, so a shifted copy serves as the mirror image
    def put(pcell, x, y, mirror=True):
        place(cell, pcell, x, y)
        if mirror:
            place(cell, pcell, width - x - (pcell.bbox().left + pcell.bbox().right) / 1000, y)

    def column(x):
        return left + 0.15 + x * pitch

    # rails and wells
    vss = (7.3, 8.1)
    vdd = (24.84, 26.04)
    draw(METAL1, 0, vss[0], width, vss[1], False)
    draw(METAL1, 0, vdd[0], width, vdd[1], False)
    put(device(layout, "ptap1", w=f"{width - 0.6:.2f}u", l="0.5u"), 0.3, 7.5, False)
    put(device(layout, "ntap1", w=f"{width - 0.6:.2f}u", l="1u"), 0.3, 24.99, False)
    draw(NWELL, 0.09, 14.53, width - 0.09, 26.23, False)

    # series and shunt gates
    pmos = device(layout, "pmos", w="32u", l="0.2u", ng=8)
    nmos = device(layout, "nmos", w="16u", l="0.2u", ng=8)
    rows = [(nmos, 8.84, 2.0, "bottom"), (nmos, 12.1, 2.0, "bottom"),
            (pmos, 14.84, 4.0, "top"), (pmos, 20.1, 4.0, "top")]
    for pcell, y, tall, gate_side in rows:
        put(pcell, left, y)
        gate = y + tall + 0.22 if gate_side == "top" else y - 0.52
        source = y - 0.52 if gate_side == "top" else y + tall + 0.22
        draw(GATPOLY, left + 0.29, min(gate, y + tall + 0.15), left + 4.65, max(gate + 0.3, y - 0.15))
        draw(METAL1, left + 0.29, gate, centre, gate + 0.3)
        for finger in range(8):
            x = left + 0.44 + finger * pitch
            draw(CONT, x - 0.08, gate + 0.07, x + 0.08, gate + 0.23)
        draw(METAL1, left - 0.03, source, left + 4.97, source + 0.3)
        for k in range(0, 9, 2):
            x = column(k)
            draw(METAL1, x - 0.08, min(source, y), x + 0.08, max(source + 0.3, y + tall))
        for k in range(1, 9, 2):
            x = column(k)
            draw(METAL1, x - 0.105, y, x + 0.105, y + tall)
            for step in range(int((tall - 0.39) / 0.42) + 1):
                via1(x, y + 0.195 + step * 0.42)

    # drains to mid, sources to in and tie
    for k in range(1, 9, 2):
        draw(METAL2, column(k) - 0.145, 8.84, column(k) + 0.145, 26.97)
    draw(METAL2, left + 0.59, 26.67, active_x + 0.9, 26.97)
    draw(METAL2, column(0) - 0.145, 0, column(0) + 0.145, 14.62)
    draw(METAL2, column(0) - 0.2, 0, column(0) + 0.2, 0.5)
    via1(column(0), 14.47)
    draw(METAL2, column(8) - 0.145, 6.67, column(8) + 0.145, 19.88)
    via1(column(8), 11.21)
    via1(column(8), 19.73)

    # cal inverter
    put(device(layout, "pmos", w="4.8u", l="0.13u", ng=2), centre - 0.66, 16.44, False)
    put(device(layout, "nmos", w="2.4u", l="0.13u", ng=2), centre - 0.66, 12.74, False)
    draw(PSD, left + 5.0, 16.14, centre - 0.7, 19.14)  # closes a pSD gap narrower than its spacing rule
    for x in (centre - 0.32, centre + 0.19):
        draw(GATPOLY, x, 13.99, x + 0.13, 16.39, False)
        draw(GATPOLY, x, 18.9, x + 0.13, 19.36, False)
    draw(GATPOLY, centre - 0.32, 19.06, centre + 0.32, 19.36, False)
    draw(CONT, centre - 0.08, 19.13, centre + 0.08, 19.29, False)
    for bottom, top, bar in ((16.44, 18.84, 15.92), (12.74, 13.94, 12.22)):
        draw(METAL1, centre - 0.59, bar, centre + 0.73, bar + 0.3, False)
        for x in (centre - 0.51, centre + 0.51):
            draw(METAL1, x - 0.08, bar, x + 0.08, bottom, False)
        draw(METAL1, centre - 0.105, bottom, centre + 0.105, top, False)
        for step in range(int((top - bottom - 0.39) / 0.42) + 1):
            via1(centre, bottom + 0.195 + step * 0.42, False)
        via1(centre + 0.58, bar + 0.15, False)

    # cal, cal_n, supplies of the inverter
    draw(METAL2, centre - 0.725, 8.32, centre - 0.435, 19.36, False)
    via1(centre - 0.58, 8.47, False)
    via1(centre - 0.58, 19.21, False)
    draw(METAL2, centre - 0.145, 0, centre + 0.145, 8.62, False)
    draw(METAL2, centre - 0.2, 0, centre + 0.2, 0.5, False)
    via1(centre, 8.47, False)
    draw(METAL2, centre - 0.145, 11.58, centre + 0.145, 24.62, False)
    via1(centre, 11.73, False)
    via1(centre, 24.47, False)
    draw(METAL2, centre + 0.435, 15.92, centre + 0.725, 26.04, False)
    via1(centre + 0.58, 25.44, False)
    draw(METAL2, centre + 0.435, 7.3, centre + 0.725, 12.52, False)
    via1(centre + 0.58, 7.7, False)

    # rsil row with dummies, vcm below
    rsil = device(layout, "rsil", w="1u", l="6u")
    put(rsil, active_x, 0.6)
    put(rsil, dummy_x, 0.6)
    draw(METAL1, active_x + 0.02, 0.27, centre, 0.53)
    via1(centre + resistor_pitch / 2, 0.4, False)
    draw(METAL2, centre + resistor_pitch / 2 - 0.2, 0, centre + resistor_pitch / 2 + 0.2, 0.6, False)
    draw(METAL1, column(8) - 0.2, 6.67, active_x + 0.5, 6.93)
    via1(column(8), 6.8)
    draw(METAL1, dummy_x + 0.02, 6.67, dummy_x + 0.98, vss[0])
    draw(METAL1, dummy_x - 0.6, 0.27, dummy_x - 0.3, vss[0])
    draw(METAL1, dummy_x - 0.6, 0.27, dummy_x + 0.5, 0.53)

    # rppd row with dummies tied to a local substrate tie
    rppd = device(layout, "rppd", w="1u", l="2.3u")
    put(rppd, active_x, 27.1)
    put(rppd, dummy_x, 27.1)
    via1(active_x + 0.25, 26.82)
    via1(active_x + 0.75, 26.82)
    via1(active_x + 0.5, 29.68)
    draw(METAL2, active_x + 0.3, 29.5, active_x + 0.7, height)
    put(device(layout, "ptap1", w="0.5u", l="3.16u"), dummy_x - 1.1, 26.67)
    draw(METAL1, dummy_x - 1.02, 26.67, dummy_x - 0.68, 29.83)
    for y in (26.67, 29.53):
        draw(METAL1, dummy_x - 1.02, y, dummy_x + 0.5, y + 0.3)

    def pin(layer, x1, y1, x2, y2):
        return [(layer, kdb.Box(um(x1), um(y1), um(x2), um(y2)))]

    vcm = centre + resistor_pitch / 2
    return cell, {
        "vdd": pin(METAL1, 0, vdd[0], width, vdd[1]),
        "vss": pin(METAL1, 0, vss[0], width, vss[1]),
        "inp": pin(METAL2, column(0) - 0.2, 0, column(0) + 0.2, 0.5),
        "inn": pin(METAL2, width - column(0) - 0.2, 0, width - column(0) + 0.2, 0.5),
        "cal": pin(METAL2, centre - 0.2, 0, centre + 0.2, 0.5),
        "vcm": pin(METAL2, vcm - 0.2, 0, vcm + 0.2, 0.6),
        "xp": pin(METAL2, active_x + 0.3, 29.5, active_x + 0.7, height),
        "xn": pin(METAL2, width - active_x - 0.7, 29.5, width - active_x - 0.3, height),
    }


def put(core, leaf, x, y, mirror=None):
    """Place a leaf with its lower-left corner at (x, y), mirrored x to -x or y to -y, and return its pins in um."""
    cell, pins = leaf
    frame = cell.dbbox()
    if mirror == "x":
        trans = kdb.Trans(kdb.Trans.M90, um(x + frame.width()), um(y))
    elif mirror == "y":
        trans = kdb.Trans(kdb.Trans.M0, um(x), um(y + frame.height()))
    else:
        trans = kdb.Trans(um(x), um(y))
    core.insert(kdb.CellInstArray(cell.cell_index(), trans))
    return {name: shapes[0][1].transformed(trans).to_dtype(0.001) for name, shapes in pins.items()}


def centre(pin):
    return pin.center().x, pin.center().y


def route(cell, points, start=METAL2, end=METAL2):
    """Metal3 across and Metal4 up and down through points, with Via3 at the bends and vias down to start and end."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 == y2:
            hwire(cell, METAL3, x1, x2, y1)
        else:
            vwire(cell, METAL4, x1, y1, y2)
    for x, y in points[1:-1]:
        cut(cell, VIA3, x, y)
    for (x, y), (x_next, _), bottom in ((points[0], points[1], start), (points[-1], points[-2], end)):
        if bottom is None:
            continue
        if x == x_next:
            cut(cell, VIA3, x, y)
            if bottom == METAL2:
                box(cell, METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        if bottom == METAL2:
            cut(cell, VIA2, x, y)


def reach(cell, rail, x):
    """Metal1 from the nearer end of a rail to x."""
    box(cell, METAL1, x, rail.bottom, rail.left if x < rail.left else rail.right, rail.top)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(kdb.Text(name, kdb.Trans(um(x), um(y))))


def draw_slicer_core(layout):
    core = layout.create_cell("slicer_core")
    leaves = {name: draw(layout) for name, draw in (
        ("tie", draw_cm_tie), ("first", draw_first_stage), ("trim", draw_trim_array),
        ("second", draw_second_stage), ("latch", draw_sr_latch), ("clock", draw_clock_buffer))}
    frames = {name: leaf[0].dbbox() for name, leaf in leaves.items()}
    width = 2 * frames["trim"].width() + frames["first"].width()
    mid = width / 2

    # floorplan: the arrays abut the first stage on di, the latch sits on the second stage's vss rail
    row = frames["tie"].height() + 0.5
    tie = put(core, leaves["tie"], mid - frames["tie"].width() / 2, 0)
    trim_p = put(core, leaves["trim"], 0, row)
    first = put(core, leaves["first"], frames["trim"].width(), row)
    trim_n = put(core, leaves["trim"], width - frames["trim"].width(), row, mirror="x")
    second = put(core, leaves["second"], mid - frames["second"].width() / 2, row + frames["first"].height())
    # a gap of 0.1 um keeps the pSD of the two substrate ties apart
    joint = second["vss"].top
    latch = put(core, leaves["latch"], mid - frames["latch"].width() / 2, joint + 0.1)
    # 1.6 um keeps the buried layer under the clock buffer's well clear of its neighbours'
    clock_x = mid + frames["second"].width() / 2 + 1.6
    clock = put(core, leaves["clock"], clock_x, row + frames["first"].height() + 1.6, mirror="y")
    top = joint + 0.1 + frames["latch"].height()

    # supplies: vdd rails joined on the left edge, vss rails on the right edge
    left, right = -1.8, width + 1.8
    # rail bridges over the first stage
    for lower, upper in ((first["vdd"], second["vdd"]), (first["vdd"], clock["vdd"]), (second["vss"], latch["vss"])):
        span = (max(upper.left, first["vdd"].left), min(upper.right, first["vdd"].right))
        box(core, METAL1, span[0], lower.bottom, span[1], upper.top)
    box(core, METAL1, clock_x, clock["vss"].bottom, clock_x + 1.0, second["vss"].top)
    reach(core, second["vss"], clock_x + 1.0)
    vdd_rails, vss_rails = [tie["vdd"], trim_p["vdd"], latch["vdd"]], [tie["vss"], trim_n["vss"], clock["vss"]]
    for x, rails in ((left, vdd_rails), (right, vss_rails)):
        for rail in rails:
            reach(core, rail, x)
        inner = x + (1.0 if x < 0 else -1.0)
        box(core, METAL1, x, min(rail.bottom for rail in rails), inner, max(rail.top for rail in rails))

    # inputs to the first stage
    for name in ("xp", "xn"):
        (x_tie, y_tie), (x_first, y_first) = centre(tie[name]), centre(first[name])
        route(core, [(x_tie, y_tie), (x_first, y_tie), (x_first, y_first)])

    # di up to the second stage, clear of the xn and xp pins
    x_trunk = first["xn"].center().x + 0.6
    for name, x in (("di_p", 2 * mid - x_trunk), ("di_n", x_trunk)):
        (x_first, y_first), (x_second, y_second) = centre(first[name]), centre(second[name])
        route(core, [(x_first, y_first), (x, y_first), (x, y_second), (x_second, y_second)])

    # outputs to the latch, across the joint
    for name in ("out_p", "out_n"):
        x_second, x_latch = second[name].center().x, latch[name].center().x
        cut(core, VIA2, x_second, joint - 0.1)
        cut(core, VIA2, x_latch, joint + 0.2)
        box(core, METAL3, min(x_second, x_latch) - 0.145, joint - 0.2, max(x_second, x_latch) + 0.145, joint + 0.3)

    # clocks, ckd from the middle of one bar to both arrays
    for name, pins in (("ck", first), ("ckb", second)):
        (x_clock, y_clock), (x_pin, y_pin) = centre(clock[name]), centre(pins[name])
        route(core, [(x_clock, y_clock), (x_clock, y_pin), (x_pin, y_pin)])
    (x_left, y_pin), x_right = centre(trim_p["ckd"]), trim_n["ckd"].center().x
    bar, feed = row + 1.0, row + 3.0
    route(core, [(x_left, y_pin), (x_left, bar), (x_right, bar), (x_right, y_pin)])
    x_clock, y_clock = centre(clock["ckd"])
    route(core, [(x_clock, y_clock), (x_clock, feed), (mid, feed), (mid, bar)], end=METAL3)

    # trim enables to the side edges, the p-side half input on vss
    for side, pins, edge in (("p", trim_p, left + 0.145), ("n", trim_n, right - 0.145)):
        for k, name in enumerate(("en0", "en1", "en2", "en3", "en4", "half")):
            x, y = centre(pins[name])
            if side == "p" and name == "half":
                via(core, x, y)
                continue
            track = row - 1.0 - 0.6 * k
            route(core, [(x, y), (x, track), (edge, track)], end=None)
            label(core, METAL3, "half" if name == "half" else f"en_{side}{name[-1]}", edge, track)

    # clk to the top edge
    x_clock, y_clock = centre(clock["clk"])
    route(core, [(x_clock, y_clock), (x_clock, top - 0.145)], end=None)
    label(core, METAL4, "clk", x_clock, top - 0.145)

    # ports and probed nets
    label(core, METAL1, "vdd", left + 0.5, tie["vdd"].center().y)
    label(core, METAL1, "vss", right - 0.5, tie["vss"].center().y)
    for pins, names in ((tie, "inp inn vcm cal"), (latch, "q qb"), (first, "xp xn ck di_p di_n")):
        for name in names.split():
            label(core, METAL2, name, *centre(pins[name]))
    return core


def main():
    parser = argparse.ArgumentParser(description="Draw the slicer core from the SG13G2 PCells into one GDS file.")
    parser.add_argument("gds", help="GDS file to write, e.g. build/gds/slicer_core.gds")
    target = Path(parser.parse_args().gds)
    if target.suffix != ".gds":
        parser.error(f"{target}: the output must end in .gds")
    if not target.parent.is_dir():
        parser.error(f"{target.parent}: no such folder")

    load_kit()
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_slicer_core(layout)
    layout.write(str(target))


if __name__ == "__main__":
    main()
