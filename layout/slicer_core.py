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

# di pins of first_stage sit at this height, and the arrays are placed to meet them
DI_HEIGHT = 6.85

# units per trim bit
UNITS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}

# trim tile pitch and the lower edge of a tile below the di strap
TILE = 1.67
TILE_EDGE = -2.9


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


def drop(cell, x, y):
    """Via1 from a vertical 0.16 um Metal1 lane onto a horizontal 0.2 um Metal2 track."""
    cut(cell, VIA1, x, y)
    box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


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
    pair = device(layout, "nmos", w=f"{1.5 * len(pattern)}u", l="0.4u", ng=2 * len(pattern))
    dummy = device(layout, "nmos", w="0.75u", l="0.4u", ng=1)
    tail = device(layout, "nmos", w="1.5u", l="0.13u", ng=2)
    precharge = device(layout, "pmos", w="1u", l="0.13u", ng=2)

    width, height = 16.52, 8.92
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
            box(cell, GATPOLY, a, y_row + 0.85, b, y_row + 2.3)
            poly_contact(cell, (a + b) / 2, y_row + 2.335, pad=(WIRE, WIRE))
        else:
            box(cell, GATPOLY, a, y_row + 0.85, b, y_row + 2.8)
            poly_contact(cell, (a + b) / 2, y_row + 2.825, pad=(WIRE, WIRE))
    xp_gates = [(a + b) / 2 for k, (a, b) in enumerate(gates) if pattern[k // 2] == "A"]
    xn_gates = [(a + b) / 2 for k, (a, b) in enumerate(gates) if pattern[k // 2] == "B"]
    # gate straps one wire (0.29 um) tall, so that neither is a wide line and 0.2 um between them holds
    for y, gates_x in ((y_row + 2.335, xp_gates), (y_row + 2.825, xn_gates)):
        box(cell, METAL1, min(gates_x) - 0.15, y - WIRE / 2, max(gates_x) + 0.15, y + WIRE / 2)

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
            # a drain on the upper bus runs on above its short finger
            if y > high - 0.1:
                box(cell, METAL1, centres[k] - 0.08, y_row + 0.5, centres[k] + 0.08, y)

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
    for name, x, y in (("xp", mid - 2.46, y_row + 2.335), ("xn", mid + 2.46, y_row + 2.825)):
        via(cell, x, y, width=0.21)
        pins[name] = [(METAL2, box(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2))]
    return cell, pins


def draw_trim_tile(layout, variant):
    """unit and its own nand below the di strap at y = 0, the unit's diffusion from x = 0; a unit is
    one finger from di to vdd, and the pedestal tile has two fingers about a drain on di and is
    driven by an inverter of ckd"""
    cell = layout.create_cell("trim_tile" if variant == "unit" else f"trim_tile_{variant}")

    # unit, drain up to the strap
    if variant == "pedestal":
        place(cell, device(layout, "pmos", w="0.36u", l="0.14u", ng=2), 0, -0.66)
    else:
        # the channel of 0.18 um lies between the contact pads of a minimum finger
        place(cell, device(layout, "pmos", w="0.18u", l="0.14u", ng=1), 0, -0.66)
        # pSD over the whole unit slot, so no sliver is left where a second finger would sit
        box(cell, PSD, -0.18, -0.97, 1.64, 0)
    x_di = 0.73 if variant == "pedestal" else 0.15
    box(cell, METAL1, x_di - 0.08, -0.64, x_di + 0.08, 0)

    # gate net: the fingers joined under the unit, straight down to the drains of the nand
    box(cell, GATPOLY, 0.37, -1.115, 1.09, -0.76)
    box(cell, CONT, 0.65, -1.045, 0.81, -0.885)
    box(cell, METAL1, 0.64, -2.62, 0.81, -0.835)

    # vdd lanes on both sides of the gate net, joined by the vdd rail
    box(cell, METAL1, 0.07, -1.395 if variant == "pedestal" else -1.7, 0.23, -0.38 if variant == "pedestal" else -1.105)
    box(cell, METAL1, 1.21, -1.7, 1.39, -0.38)
    for x in (0.15, 1.3):
        cut(cell, VIA1, x, -1.25)
        box(cell, METAL1, x - 0.105, -1.395, x + 0.105, -1.105)
    box(cell, METAL2, 0, -1.35, TILE, -1.15)
    if variant != "pedestal":
        # the right column is the unit's source
        cut(cell, VIA1, 0.73, -0.5)
        box(cell, METAL1, 0.57, -0.645, 0.89, -0.355)
        box(cell, METAL2, 0.63, -1.3, 0.83, -0.355)

    # nand: keeper and clocked pmos about one drain, clocked nmos into the foot
    if variant == "pedestal":
        place(cell, device(layout, "pmos", w="0.15u", l="0.13u", ng=1), 0.57, -1.72)
    else:
        place(cell, device(layout, "pmos", w="0.3u", l="0.13u", ng=2), 0, -1.72)
    place(cell, device(layout, "nmos", w="0.15u", l="0.13u", ng=1), 0.57, -2.64)
    box(cell, PSD, -0.18, -1.2, 1.64, -0.88)
    box(cell, PSD, -0.18, -0.2, 1.64, 0)

    # ckd through both clocked gates, contacted between the devices
    box(cell, GATPOLY, 0.94, -2.24, 1.07, -1.82)
    box(cell, GATPOLY, 0.94, -2.18, 1.46, -1.88)
    box(cell, CONT, 1.23, -2.11, 1.39, -1.95)
    box(cell, METAL1, 1.09, -2.135, 1.53, -1.925)
    cut(cell, VIA1, 1.31, -2.03)
    box(cell, METAL2, 0, -2.13, TILE, -1.93)

    # enable and foot lanes down to the tile's lower edge
    if variant != "pedestal":
        box(cell, GATPOLY, 0.37, -2.18, 0.5, -1.82)
        box(cell, GATPOLY, 0.05, -2.18, 0.5, -1.88)
        box(cell, CONT, 0.12, -2.11, 0.28, -1.95)
        box(cell, METAL1, 0.12, TILE_EDGE, 0.28, -1.9)
    box(cell, METAL1, 1.21, TILE_EDGE, 1.37, -2.36)
    return cell


def draw_foot(cell, layout, x, y_top, width, fingers, x_gate, x_drain, y_rail):
    """nmos of one bit from its foot to vss, gates joined above it and contacted at x_gate, drains out to x_drain"""
    nmos = device(layout, "nmos", w=f"{width:g}u", l="0.13u", ng=fingers)
    tall = max(width / fingers, 0.3)
    place(cell, nmos, x, y_top - tall)
    metal, gates = columns(nmos, x, y_top - tall)
    box(cell, GATPOLY, min(x_gate - 0.15, gates[0][0]), y_top + 0.07, gates[-1][1], y_top + 0.37)
    box(cell, CONT, x_gate - 0.08, y_top + 0.14, x_gate + 0.08, y_top + 0.3)
    box(cell, METAL1, x_gate - 0.105, y_top + 0.075, x_gate + 0.105, y_top + 0.365)
    for a, b in metal[0::2]:
        box(cell, METAL1, a, y_rail, b, y_top - tall + 0.02)
    drains = metal[1::2]
    if x_drain > drains[-1][1]:
        for a, b in drains:
            box(cell, METAL1, a, y_top, b, y_top + 0.77)
        box(cell, METAL1, drains[0][0], y_top + 0.57, x_drain + 0.08, y_top + 0.77)
    return y_top + 0.22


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
    tiles = {variant: draw_trim_tile(layout, variant) for variant in ("unit", "pedestal")}
    rows = {False: units_row(False), True: units_row(True)}
    names = {"h": "half", 0: "en0", 1: "en1", 2: "en2", 3: "en3", 4: "en4"}
    pins = {}

    # across: jumpers and the outer well tie, 17 tile slots, the inner well tie; up: the di strap at y_strap
    # a disabled bit's foot floats, and any switching net beside it pumps it past the supply, so each
    # channel holds the enables next to the tiles, facing the ckd straps, and then every foot after a
    # vss shield; a foot beside the straps would be lifted by each ckd edge and slow its units' gates
    shared = [(bit, "en") for bit in (1, 2, 3, 4)] + [(bit, kind) for bit in (1, 2, 3, 4) for kind in ("shield", "foot")]
    x_vss = 0.35
    jumpers = {net: x_vss + 0.42 * (k + 1) for k, net in enumerate(shared)}
    x_tiles = 5.6
    slot_x = [x_tiles + TILE * slot for slot in range(len(rows[False]))]
    x_inner = slot_x[-1] + 1.46
    width = x_inner + 1.54
    y_strap = 10.65
    bottom_rail, top_rail = (0, 0.6), (y_strap + 8.08, y_strap + 8.68)
    # the lower channel starts a track lower, so that the feet's lanes rising to it end clear of the gate nets
    tracks = {(upper, net): y_strap + (3.1 + 0.42 * k if upper else -3.52 - 0.42 * k)
              for upper in (False, True) for k, net in enumerate(shared)}

    # tiles, the upper row mirrored about the strap
    for upper, row in rows.items():
        for slot, bit in enumerate(row):
            if bit is not None:
                tile = tiles["pedestal" if bit == "q" else "unit"]
                mirror = kdb.Trans.M0 if upper else kdb.Trans.R0
                cell.insert(kdb.CellInstArray(tile.cell_index(), kdb.Trans(mirror, um(slot_x[slot]), um(y_strap))))

    # well, well ties at both ends and vdd; the inner tie stays below the strap, because its buried
    # layer must keep 1.5 um from the one under the first stage's tie
    box(cell, NWELL, x_tiles - 1.54, y_strap - 2.03, width, y_strap + 2.03)
    x_outer_tie, x_inner_tie = x_tiles - 1.3, x_inner + 0.78
    for x, y_low, y_high in ((x_outer_tie, y_strap - 1.5, y_strap + 1.5), (x_inner_tie, y_strap - 1.5, y_strap - 0.24)):
        place(cell, device(layout, "ntap1", w="0.52u", l=f"{y_high - y_low:.2f}u"), x, y_low)
        box(cell, METAL1, x, y_low, x + 0.52, y_high)
    # the upper vdd rail meets the first stage's vdd rail at the edge, above the di pin
    box(cell, METAL1, x_inner_tie, y_strap + 0.9, x_inner_tie + 0.52, y_strap + 2.17)
    box(cell, METAL1, x_inner_tie, y_strap + 1.57, width, y_strap + 2.17)
    for side in (-1, 1):
        y = y_strap + side * 1.25
        box(cell, METAL2, x_outer_tie, y - 0.1, x_inner_tie + 0.52, y + 0.1)
        for x in (x_outer_tie + 0.26, x_inner_tie + 0.26):
            via(cell, x, y, width=0.21)
    pins["vdd"] = [(METAL1, box(cell, METAL1, 0, y_strap - 0.3, x_outer_tie + 0.26, y_strap + 0.3))]

    # vss rails with substrate ties, joined at the outer edge and at the inner edge to the first stage's rail
    box(cell, METAL1, 0, bottom_rail[0], width, bottom_rail[1])
    box(cell, METAL1, 0.05, top_rail[0], width - 0.6, top_rail[1])
    place(cell, device(layout, "ptap1", w=f"{width - 1:.2f}u", l="0.3u"), 0.5, 0.15)
    place(cell, device(layout, "ptap1", w=f"{width - 1.6:.2f}u", l="0.3u"), 0.5, top_rail[0] + 0.15)
    box(cell, METAL1, width - 0.6, 0, width, y_strap - 5.89)
    vwire(cell, METAL3, x_vss, 0.3, top_rail[0] + 0.3, width=0.2)
    for y in (0.3, top_rail[0] + 0.3):
        via(cell, x_vss, y)
        cut(cell, VIA2, x_vss, y)
        box(cell, METAL2, x_vss - 0.2, y - 0.2, x_vss + 0.2, y + 0.2)
        box(cell, METAL3, x_vss - 0.1, y - 0.145, x_vss + 0.1, y + 0.145)
    pins["vss"] = [(METAL1, kdb.Box(0, 0, um(width), um(0.6)))]

    # di strap between the rows, to the pin in Metal2
    box(cell, METAL1, x_tiles + 0.07, y_strap - 0.08, x_inner + 0.445, y_strap + 0.08)
    via(cell, x_inner + 0.3, y_strap)
    box(cell, METAL2, x_inner + 0.155, y_strap - 0.105, width, y_strap + 0.105)
    box(cell, METAL2, width - 0.4, y_strap - 0.105, width, y_strap + 0.56)
    pins["di"] = [(METAL2, kdb.Box(um(width - 0.4), um(y_strap + 0.16), um(width), um(y_strap + 0.56)))]

    # ckd: both straps fed from their middle by one riser, itself fed from the inner edge over a shield
    y_feed = tracks[False, (2, "shield")]
    x_riser = slot_x[len(slot_x) // 2] - 0.105
    hwire(cell, METAL3, x_riser, width - 0.145, y_feed)
    vwire(cell, METAL4, x_riser, y_feed, y_strap + 2.03)
    cut(cell, VIA3, x_riser, y_feed)
    for y in (y_strap - 2.03, y_strap + 2.03):
        cut(cell, VIA2, x_riser, y)
        cut(cell, VIA3, x_riser, y)
        box(cell, METAL3, x_riser - 0.19, y - 0.19, x_riser + 0.19, y + 0.19)
    pins["ckd"] = [(METAL3, box(cell, METAL3, width - 0.4, y_feed - 0.2, width, y_feed + 0.2))]

    # feet under the lower channel; the single-tile bits have theirs under the tile, the others
    # between the tile lanes, each with a gate lane and a drain lane up to its tracks
    y_top = bottom_rail[1] + 0.8
    gates = {}
    for bit, slot in (("h", 0), (0, len(slot_x) - 1)):
        x = slot_x[slot]
        y_gate = draw_foot(cell, layout, x + 0.57, y_top, 0.15, 1, x + 0.2, x + 1.29, bottom_rail[1] - 0.05)
        box(cell, METAL1, x + 0.12, y_gate, x + 0.28, y_strap + TILE_EDGE)
        box(cell, METAL1, x + 1.21, y_top - 0.05, x + 1.37, y_strap + TILE_EDGE)
        gates[bit] = (x + 0.2, y_gate)
    ends = {}
    for bit, gate_slot, drain_slot, fingers, finger in ((4, 1, 3, 4, 0.6), (3, 4, 5, 2, 0.6), (2, 6, 7, 1, 0.6), (1, 8, 9, 1, 0.3)):
        x_gate, x_drain = slot_x[gate_slot] + 0.745, slot_x[drain_slot] + 0.745
        y_gate = draw_foot(cell, layout, x_gate + 0.3, y_top, finger * fingers, fingers, x_gate, x_drain, bottom_rail[1] - 0.05)
        gates[bit] = (x_gate, y_gate)
        for kind, x, y in (("en", x_gate, y_gate), ("foot", x_drain, y_top + 0.67)):
            y_track = tracks[False, (bit, kind)]
            box(cell, METAL1, x - 0.08, y, x + 0.08, y_track)
            drop(cell, x, y_track)
            ends.setdefault((False, (bit, kind)), []).append(x)

    # enable pins at the lower edge, under the gate contacts
    for bit, (x, y) in gates.items():
        via(cell, x, y, width=0.21)
        box(cell, METAL2, x - 0.1, 0, x + 0.1, y + 0.145)
        pins[names[bit]] = [(METAL2, kdb.Box(um(x - 0.2), 0, um(x + 0.2), um(0.4)))]

    # tile lanes to the channel tracks; the pedestal's foot lane runs on to the upper vss rail
    for upper, row in rows.items():
        side = 1 if upper else -1
        edge = y_strap - side * TILE_EDGE
        for slot, bit in enumerate(row):
            if bit == "q":
                x = slot_x[slot] + 1.29
                box(cell, METAL1, x - 0.08, edge, x + 0.08, top_rail[0] + 0.05)
            if bit not in (1, 2, 3, 4):
                continue
            for kind, offset in (("en", 0.2), ("foot", 1.29)):
                x, y_track = slot_x[slot] + offset, tracks[upper, (bit, kind)]
                if not upper and slot == 1 and kind == "en":
                    # the half tile's foot floats on a few fF beside this lane, so the enable steps over
                    # under the tile to its foot's gate lane in the middle of the slot, and a vss lane
                    # takes its place beside the half tile's foot
                    x_middle, _ = gates[bit]
                    if abs(x_middle - (slot_x[slot] + 0.745)) > 1e-6:
                        raise SystemExit("slicer_core: the foot beside the half tile has moved")
                    y_jog = edge - 0.1
                    box(cell, METAL1, x - 0.08, y_jog - 0.08, x + 0.08, edge)
                    box(cell, METAL1, x - 0.08, y_jog - 0.08, x_middle + 0.08, y_jog + 0.08)
                    box(cell, METAL1, x_middle - 0.08, y_track, x_middle + 0.08, y_jog + 0.08)
                    box(cell, METAL1, x - 0.08, bottom_rail[1] - 0.05, x + 0.08, y_jog - 0.28)
                    continue
                box(cell, METAL1, x - 0.08, edge, x + 0.08, y_track)
                drop(cell, x, y_track)
                ends.setdefault((upper, (bit, kind)), []).append(x)

    # tracks out to the jumpers at the outer edge, which join the two channels; the shields run the
    # length of their channel from the vss line
    for upper in (False, True):
        end = max(x for (side, _), xs in ends.items() if side == upper for x in xs)
        for net in shared:
            if net[1] == "shield":
                y = tracks[upper, net]
                box(cell, METAL2, x_vss - 0.145, y - 0.1, end + 0.145, y + 0.1)
                cut(cell, VIA2, x_vss, y)
                cut(cell, VIA2, jumpers[net], y)
    for (upper, net), xs in ends.items():
        y = tracks[upper, net]
        box(cell, METAL2, jumpers[net] - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
        cut(cell, VIA2, jumpers[net], y)
    for net, x in jumpers.items():
        box(cell, METAL3, x - 0.1, tracks[False, net] - 0.145, x + 0.1, tracks[True, net] + 0.145)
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
        nand_p = Mos(cell, "pmos", 1.5 if out == "q" else 2.0, 2, x_set, p_bottom)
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

        # output to the other side's gates and to the top edge; qb crosses in Metal3, clear of q's
        # Metal2 below it, because a rising q kicks an undriven qb above the supply through any coupling
        via(cell, x_cross, out_track)
        x_far = -x_cross + sign * 0.51
        if out == "q":
            hwire(cell, METAL2, x_cross, x_far, out_track)
        else:
            for x in (x_cross, x_far):
                box(cell, METAL2, x - 0.145 - 0.26 * (x < 0), out_track - 0.145, x + 0.145 + 0.26 * (x > 0), out_track + 0.145)
                cut(cell, VIA2, x, out_track)
            hwire(cell, METAL3, x_cross, x_far, out_track)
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
    # the transmission gate's fingers are the tallest: 2.25 um nmos over the vss rail, 4.5 um pmos
    n_top = 3.05
    tracks = [n_top + 0.325 + 0.5 * k for k in range(4)]
    p_bottom = tracks[3] + 0.325
    vdd_y = p_bottom + 4.86
    top = vdd_y + 0.8

    def x(k):
        return 0.51 * k

    # devices as (first column, nmos fingers, pmos fingers, nmos width, pmos width)
    stages = {
        "ck": (0, 4, 4, 4, 8),
        "ck_n": (5, 2, 2, 2, 4),
        "clk_pass": (8, 2, 2, 4.5, 9),
        "ckb": (11, 4, 4, 2, 4),
        "ckd": (16, 3, 6, 5.1, 10.2),
    }
    devices = {}
    for name, (first, n_fingers, p_fingers, width_n, width_p) in stages.items():
        nmos = Mos(cell, "nmos", width_n, n_fingers, x(first + n_fingers / 2), n_top - width_n / n_fingers)
        pmos = Mos(cell, "pmos", width_p, p_fingers, x(first + p_fingers / 2), p_bottom)
        devices[name] = (nmos, pmos)
        for k in range(p_fingers + 1):
            if name == "clk_pass" or k % 2:
                strip(cell, METAL1, x(first + k), n_top, p_bottom, 0.16)
            else:
                if k <= n_fingers:
                    nmos.column(cell, k, 0.3)
                pmos.column(cell, k, vdd_y + 0.3)
        if name != "clk_pass":
            for gate in nmos.gates:
                strip(cell, GATPOLY, gate, n_top, p_bottom, 0.13)
            # pmos fingers beyond the nmos reach down to the input bar
            for gate in pmos.gates[len(nmos.gates):]:
                strip(cell, GATPOLY, gate, tracks[0] - 0.15, p_bottom, 0.13)

    # inverter gates
    gate_bar(cell, devices["ck"][0], 0, 3, tracks[2], [x(4)], reach=False)
    hwire(cell, METAL1, x(4), x(6), tracks[2])
    gate_bar(cell, devices["ck_n"][0], 0, 1, tracks[1], [x(5)], reach=False)
    gate_bar(cell, devices["ckb"][0], 0, 3, tracks[0], [x(15)], reach=False)
    # one clk_pass contact for both inverters
    box(cell, GATPOLY, x(15), tracks[0] - 0.15, devices["ckd"][1].gates[-1] + 0.065, tracks[0] + 0.15)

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
        hwire(cell, METAL1, x(first + 1), x(first + stages[name][2] - 1), tracks[3])
        via(cell, x(first + 2), tracks[3])
        vwire(cell, METAL2, x(first + 2), tracks[3], top - 0.145)
        box(cell, METAL2, x(first + 2) - 0.2, top - 0.4, x(first + 2) + 0.2, top)
        pins[name] = [(METAL2, pin_box(x(first + 2), top - 0.2))]

    # wells and rails
    box(cell, NWELL, x(0) - 0.46, p_bottom - 0.31, x(22) + 0.46, vdd_y + 0.6)
    rails(cell, pins, vdd_y, 0.0, vdd_y + 0.04, 0.15)
    return cell, finish(cell, pins)


def draw_cm_tie(layout):
    cell = layout.create_cell("cm_tie")
    left = 0.4
    pitch = 0.58
    # series gate outside, shunt gate 0.26 um beside it, each 2.62 um wide in four fingers, and 1 um
    # left to the centre column of the cal inverter
    shunt_x = left + 2.62 + 0.26
    centre = shunt_x + 2.62 + 1.0
    width, height = 2 * centre, 30.1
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

    def column(x0, k):
        return x0 + 0.15 + k * pitch

    # rails and wells
    vss = (7.3, 8.1)
    vdd = (24.84, 26.04)
    draw(METAL1, 0, vss[0], width, vss[1], False)
    draw(METAL1, 0, vdd[0], width, vdd[1], False)
    put(device(layout, "ptap1", w=f"{width - 0.6:.2f}u", l="0.5u"), 0.3, 7.5, False)
    put(device(layout, "ntap1", w=f"{width - 0.6:.2f}u", l="1u"), 0.3, 24.99, False)
    draw(NWELL, 0.09, 13.79, width - 0.09, 26.23, False)

    # series and shunt gates side by side, nmos row below and pmos row above one source bar each;
    # the series gates take the outer gate track, which passes under the shunt's
    pmos = device(layout, "pmos", w="32u", l="0.2u", ng=4)
    nmos = device(layout, "nmos", w="16u", l="0.2u", ng=4)
    source = 13.58
    for pcell, y, tall, gate_side in ((nmos, 9.36, 4.0, "bottom"), (pmos, 14.1, 8.0, "top")):
        for x0, track, out in ((left, 1, 0), (shunt_x, 0, 4)):
            put(pcell, x0, y)
            gate = y + tall + 0.22 + 0.52 * track if gate_side == "top" else y - 0.52 - 0.52 * track
            draw(GATPOLY, x0 + 0.29, min(gate, y + tall + 0.15), x0 + 2.33, max(gate + 0.3, y - 0.15))
            draw(METAL1, x0 + 0.29, gate, centre, gate + 0.3)
            for finger in range(4):
                x = x0 + 0.44 + finger * pitch
                draw(CONT, x - 0.08, gate + 0.07, x + 0.08, gate + 0.23)
            # the source bar reaches past column out, where a via drops to inp or tie
            x1, x2 = column(x0, 0) - 0.08, column(x0, 4) + 0.08
            draw(METAL1, min(x1, column(x0, out) - 0.18), source, max(x2, column(x0, out) + 0.18), source + 0.3)
            for k in range(0, 5, 2):
                x = column(x0, k)
                draw(METAL1, x - 0.08, min(source, y), x + 0.08, max(source + 0.3, y + tall))
            for k in (1, 3):
                x = column(x0, k)
                draw(METAL1, x - 0.105, y, x + 0.105, y + tall)
                for step in range(int((tall - 0.39) / 0.42) + 1):
                    via1(x, y + 0.195 + step * 0.42)

    # drains to mid, sources to in and tie
    for x0 in (left, shunt_x):
        for k in (1, 3):
            draw(METAL2, column(x0, k) - 0.145, 9.36, column(x0, k) + 0.145, 26.97)
    draw(METAL2, column(left, 1) - 0.145, 26.67, active_x + 0.9, 26.97)
    draw(METAL2, column(left, 0) - 0.145, 0, column(left, 0) + 0.145, source + 0.3)
    draw(METAL2, column(left, 0) - 0.2, 0, column(left, 0) + 0.2, 0.5)
    via1(column(left, 0), source + 0.15)
    tie = column(shunt_x, 4)
    draw(METAL2, tie - 0.145, 6.67, tie + 0.145, source + 0.3)
    via1(tie, source + 0.15)

    # cal inverter, below and above the well edge between the rows
    put(device(layout, "pmos", w="4.8u", l="0.13u", ng=2), centre - 0.66, 15.7, False)
    put(device(layout, "nmos", w="2.4u", l="0.13u", ng=2), centre - 0.66, 12.0, False)
    for x in (centre - 0.32, centre + 0.19):
        draw(GATPOLY, x, 13.25, x + 0.13, 15.65, False)
        draw(GATPOLY, x, 18.16, x + 0.13, 18.62, False)
    draw(GATPOLY, centre - 0.32, 18.32, centre + 0.32, 18.62, False)
    draw(CONT, centre - 0.08, 18.39, centre + 0.08, 18.55, False)
    draw(METAL1, centre - 0.725, 18.32, centre + 0.15, 18.62, False)
    for bottom, top, bar in ((15.7, 18.1, 15.18), (12.0, 13.2, 11.48)):
        draw(METAL1, centre - 0.59, bar, centre + 0.73, bar + 0.3, False)
        for x in (centre - 0.51, centre + 0.51):
            draw(METAL1, x - 0.08, bar, x + 0.08, bottom, False)
        draw(METAL1, centre - 0.105, bottom, centre + 0.105, top, False)
        for step in range(int((top - bottom - 0.39) / 0.42) + 1):
            via1(centre, bottom + 0.195 + step * 0.42, False)
        via1(centre + 0.58, bar + 0.15, False)

    # cal to the inner nmos track, the outer pmos track and the inverter, its pin stepping aside below the
    # tracks so that cal_n can run down the centre to the outer nmos track; supplies of the inverter
    draw(METAL2, centre - 0.145, 0, centre + 0.145, 8.0, False)
    draw(METAL2, centre - 0.2, 0, centre + 0.2, 0.5, False)
    draw(METAL2, centre - 0.725, 7.71, centre + 0.145, 8.0, False)
    draw(METAL2, centre - 0.725, 7.71, centre - 0.435, 23.14, False)
    for y in (8.99, 18.47, 22.99):
        via1(centre - 0.58, y, False)
    draw(METAL2, centre - 0.145, 8.32, centre + 0.145, 22.62, False)
    via1(centre, 8.47, False)
    via1(centre, 22.47, False)
    draw(METAL2, centre + 0.435, 15.18, centre + 0.725, 26.04, False)
    via1(centre + 0.58, 25.44, False)
    draw(METAL2, centre + 0.435, 7.3, centre + 0.725, 11.78, False)
    via1(centre + 0.58, 7.7, False)

    # rsil row with dummies, vcm below
    rsil = device(layout, "rsil", w="1u", l="6u")
    put(rsil, active_x, 0.6)
    put(rsil, dummy_x, 0.6)
    draw(METAL1, active_x + 0.02, 0.27, centre, 0.53)
    via1(centre + resistor_pitch / 2, 0.4, False)
    draw(METAL2, centre + resistor_pitch / 2 - 0.2, 0, centre + resistor_pitch / 2 + 0.2, 0.6, False)
    draw(METAL1, tie - 0.2, 6.67, active_x + 0.5, 6.93)
    via1(tie, 6.8)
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
        "inp": pin(METAL2, column(left, 0) - 0.2, 0, column(left, 0) + 0.2, 0.5),
        "inn": pin(METAL2, width - column(left, 0) - 0.2, 0, width - column(left, 0) + 0.2, 0.5),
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
    trim_y = row + leaves["first"][1]["di_p"][0][1].center().y / 1000 - leaves["trim"][1]["di"][0][1].center().y / 1000
    tie = put(core, leaves["tie"], mid - frames["tie"].width() / 2, 0)
    trim_p = put(core, leaves["trim"], 0, trim_y)
    first = put(core, leaves["first"], frames["trim"].width(), row)
    trim_n = put(core, leaves["trim"], width - frames["trim"].width(), trim_y, mirror="x")
    second = put(core, leaves["second"], mid - frames["second"].width() / 2, row + frames["first"].height())
    # a gap of 0.1 um keeps the pSD of the two substrate ties apart
    joint = second["vss"].top
    latch = put(core, leaves["latch"], mid - frames["latch"].width() / 2, joint + 0.1)
    # 1.6 um keeps the buried layer under the clock buffer's well clear of its neighbours'
    clock_x = mid + max(frames["second"].width(), frames["latch"].width()) / 2 + 1.6
    trim_top = trim_y + frames["trim"].height()
    clock = put(core, leaves["clock"], clock_x, trim_top + 1.6, mirror="y")
    top = joint + 0.1 + frames["latch"].height()

    # supplies: vdd rails joined on the left edge, vss rails on the right edge
    left, right = -1.8, width + 1.8
    # rail bridges over the first stage, and up beside the clock buffer
    for lower, upper in ((first["vdd"], second["vdd"]), (second["vss"], latch["vss"])):
        span = (max(upper.left, first["vdd"].left), min(upper.right, first["vdd"].right))
        box(core, METAL1, span[0], lower.bottom, span[1], upper.top)
    box(core, METAL1, mid + 6.0, first["vdd"].bottom, mid + 6.4, clock["vdd"].top)
    box(core, METAL1, mid + 6.0, clock["vdd"].bottom, clock["vdd"].left + 0.5, clock["vdd"].top)
    box(core, METAL1, clock_x - 0.9, second["vss"].bottom, clock_x - 0.1, clock["vss"].top)
    box(core, METAL1, clock_x - 0.9, clock["vss"].bottom, clock_x, clock["vss"].top)
    box(core, METAL1, second["vss"].right, second["vss"].bottom, clock_x - 0.1, latch["vss"].top)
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

    # clocks: ckb and ckd step in to drop beside trim_n's edge, ckd enters the first stage well clear
    # of the di_n trunk and feeds one bar between the arrays' feeds from its middle
    # each clock route has a mirror image about the centre line, joined to it, so that ck, ckb
    # and ckd couple alike to di_p and di_n: an extra 0.2 fF from ckb to one di alone is an offset
    # of about 1 mV and lengthens that side's steps
    def mirrored(points):
        return [(round(2 * mid - x, 4), y) for x, y in points]

    (x_clock, y_clock), (x_pin, y_pin) = centre(clock["ck"]), centre(first["ck"])
    ck_path = [(x_clock, y_clock), (x_clock, y_pin), (x_pin, y_pin)]
    route(core, ck_path)
    route(core, mirrored(ck_path[:-1]) + [(x_pin, y_pin)], start=None, end=None)
    (x_clock, y_clock), (x_pin, y_pin) = centre(clock["ckb"]), centre(second["ckb"])
    ckb_path = [(x_clock, y_clock), (x_clock, trim_top + 0.45), (mid + 6.75, trim_top + 0.45), (mid + 6.75, y_pin),
                (x_pin, y_pin)]
    route(core, ckb_path)
    route(core, mirrored(ckb_path[:-1]) + [(x_pin, y_pin)], start=None, end=None)
    (x_left, bar), x_right = centre(trim_p["ckd"]), trim_n["ckd"].center().x
    hwire(core, METAL3, x_left, x_right, bar)
    x_clock, y_clock = centre(clock["ckd"])
    step, feed = row + 8.4, row + 3.0
    ckd_path = [(x_clock, y_clock), (x_clock, trim_top + 1.2), (mid + 7.75, trim_top + 1.2), (mid + 7.75, step),
                (mid + 4.4, step), (mid + 4.4, feed), (mid, feed)]
    route(core, ckd_path + [(mid, bar)], end=METAL3)
    route(core, mirrored(ckd_path), start=None, end=None)

    # trim enables and half inputs to the side edges
    for side, pins, edge in (("p", trim_p, left + 0.145), ("n", trim_n, right - 0.145)):
        for k, name in enumerate(("en0", "en1", "en2", "en3", "en4", "half")):
            x, y = centre(pins[name])
            track = trim_y - 1.0 - 0.6 * k
            route(core, [(x, y), (x, track), (edge, track)], end=None)
            label(core, METAL3, f"half_{side}" if name == "half" else f"en_{side}{name[-1]}", edge, track)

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
