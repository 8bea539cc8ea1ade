"""Draws the discriminator and the trim DAC from the kit's PCells into build/gds/."""

import argparse
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, PDK + "/ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, PDK + "/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python")
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {"poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_text": (8, 25),
          "via1": (19, 0), "metal2": (10, 0), "metal2_text": (10, 25), "via2": (29, 0),
          "metal3": (30, 0), "metal3_text": (30, 25), "nwell": (31, 0)}


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One top cell, PCell devices placed in it, and the script's own wires."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, x, y, text):
        self.top.shapes(self.layer[layer + "_text"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def device(self, kind, x, y, w, l, ng=1, flip=False):
        """A MOS PCell with its lower left active corner at (x, y), mirrored about y when flipped.

        Returns the x centres of its source/drain strips, its gate fingers (x1, x2) and the
        active span in y.
        """
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        trans = db.Trans(db.Trans.M0, um(x), um(y)) if flip else db.Trans(um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        metal = self.layout.layer(8, 0)
        poly = self.layout.layer(5, 0)
        strips = sorted({(shape.bbox().left + shape.bbox().right) / 2000 + x
                         for shape in cell.shapes(metal).each()})
        fingers = sorted({(shape.bbox().left / 1000 + x, shape.bbox().right / 1000 + x)
                          for shape in cell.shapes(poly).each()})
        finger_width = w / ng
        active = (y - finger_width, y) if flip else (y, y + finger_width)
        return {"strips": strips, "fingers": fingers, "active": active}

    def gate_contact(self, finger, edge, up=True):
        """Poly pad and contact on a gate past the active edge; returns the centre of its Metal1 pad.

        The pad widens only 0.18 um past the active, and its Metal1 starts 0.2 um past it, so that
        it clears the source and drain strips.
        """
        x1, x2 = finger
        centre = (x1 + x2) / 2
        sign = 1 if up else -1
        half = max((x2 - x1) / 2, 0.15)
        self.rect("poly", x1, edge, x2, edge + sign * 0.18)
        self.rect("poly", centre - half, edge + sign * 0.18, centre + half, edge + sign * 0.48)
        self.rect("cont", centre - 0.08, edge + sign * 0.25, centre + 0.08, edge + sign * 0.41)
        self.rect("metal1", centre - 0.18, edge + sign * 0.20, centre + 0.18, edge + sign * 0.46)
        return centre, edge + sign * 0.33

    def via1(self, x, y):
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.rect("metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via2(self, x, y):
        self.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def wire(self, layer, x1, y1, x2, y2, width=0.2):
        """A straight wire between two points, running half a width past each."""
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def strip(self, x, y1, y2):
        """Metal1 along a source or drain strip, extended to y1..y2."""
        self.rect("metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))

    def tap(self, kind, x, y, size=1.2):
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{size:g}u", "l": f"{size:g}u"})
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return x + size / 2, y + size / 2

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        return self.top.dbbox()


# trim DAC
# Unit sinks, the reference diodes and dummies share one two-row array of 1u/2u NMOS. Each row is
# symmetric about the centre column, with eight units of bit 4 on each side in each row, and bit 0
# and bit 1 in the centre. D is a reference diode, digits are bits, X a dummy.
DAC_UNIT = (2.0, 2.0)
DAC_PITCH = 3.0
DAC_STACK = 6
DAC_DIODES = 7
PAIR_ORDER = "43D42D43D4"


def dac_rows(diodes):
    """Two rows of roles, mirrored about their centre, padded with dummies to one length."""
    rows = []
    for row, centre in enumerate("01"):
        items = list("4" * 8 + "3" * 4 + "2" * 2 + "D" * ((diodes + 1 - row) // 2))
        if row == 1:
            items.append("1")
        left, right, singles = [], [], []
        for kind in PAIR_ORDER + "4321D" * 4:
            if items.count(kind) >= 2:
                items.remove(kind)
                items.remove(kind)
                left.insert(0, kind)
                right.append(kind)
        singles = items
        for index, kind in enumerate(singles):
            if index % 2:
                right.append(kind)
            else:
                left.insert(0, kind)
        rows.append(left + [centre] + right)
    width = max(len(row) for row in rows)
    padded = []
    for row in rows:
        extra = width - len(row)
        padded.append("X" + "X" * (extra // 2) + "".join(row) + "X" * (extra - extra // 2) + "X")
    return tuple(padded)


DAC_ROWS = dac_rows(DAC_DIODES)


def dac_bus(bit, row):
    """y of the Metal3 line of one bit, below row A or above row B."""
    top = 2 * DAC_UNIT[0] + 1.2
    return -0.95 - 0.6 * bit if row == 0 else top + 0.95 + 0.6 * bit


def draw_trim_dac(path):
    drawing = Drawing("trim_dac")
    width, length = DAC_UNIT
    columns = len(DAC_ROWS[0])
    # row A faces up from y = 0 and row B down from its top edge, with their gate lines between
    top = 2 * width + 1.2
    row_edge = {0: 0.0, 1: top}
    gate_bus = {0: (width + 0.20, width + 0.46), 1: (width + 0.74, width + 1.00)}
    gate_via = (width + 0.33, width + 0.87)
    supply_bus = {0: (-0.50, -0.24), 1: (top + 0.24, top + 0.50)}
    right = columns * DAC_PITCH

    for row, pattern in enumerate(DAC_ROWS):
        flip = row == 1
        low, high = supply_bus[row]
        drawing.rect("metal1", -0.6, low, right + 0.3, high)
        active_columns = [column for column, role in enumerate(pattern) if role != "X"]
        first = active_columns[0] * DAC_PITCH
        last = active_columns[-1] * DAC_PITCH
        bus_low, bus_high = gate_bus[row]
        drawing.rect("metal1", first + 1.34 - 0.18, bus_low, last + 2.61, bus_high)
        for column, role in enumerate(pattern):
            x = column * DAC_PITCH
            device = drawing.device("nmos", x, row_edge[row], width, length, flip=flip)
            source, drain = device["strips"]
            bottom, top = device["active"]
            gate_edge = bottom if flip else top
            gate_x, gate_y = drawing.gate_contact(device["fingers"][0], gate_edge, up=not flip)
            supply_side = (low, top) if flip else (bottom, high)
            drawing.strip(source, *supply_side)
            middle = (bottom + top) / 2
            if role == "X":
                # dummy: drain and gate to VSS
                drawing.strip(drain, *supply_side)
                drawing.via1(gate_x, gate_y)
                supply_y = (low + high) / 2
                drawing.wire("metal2", gate_x, gate_y, gate_x, supply_y)
                drawing.via1(gate_x, supply_y)
            elif role == "D":
                drawing.strip(drain, bottom if flip else top, bus_high if flip else bus_low)
            else:
                bit = int(role)
                drawing.via1(drain, middle)
                drawing.wire("metal2", drain, middle, drain, dac_bus(bit, row))
                drawing.via2(drain, dac_bus(bit, row))

    # the two gate lines are one net
    join_x = DAC_ROWS[0].index("D") * DAC_PITCH + 1.34
    for y in gate_via:
        drawing.via1(join_x, y)
    drawing.rect("metal2", join_x - 0.19, gate_via[0] - 0.19, join_x + 0.19, gate_via[1] + 0.19)
    # dummies facing each other across the gate lines share one Metal2 block, to avoid a notch
    for column in range(columns):
        if DAC_ROWS[0][column] == "X" and DAC_ROWS[1][column] == "X":
            x = column * DAC_PITCH + 1.34
            drawing.rect("metal2", x - 0.19, gate_via[0] - 0.19, x + 0.19, gate_via[1] + 0.19)

    # bit lines: below row A and above row B, joined at the right and run on to the switches
    switch_y = -5.2
    switch_pitch = 1.6
    join = [right + 0.5 + 0.6 * bit for bit in range(5)]
    switch_x = [right + 4.0 + switch_pitch * bit for bit in range(5)]
    for bit in range(5):
        low_y, high_y = dac_bus(bit, 0), dac_bus(bit, 1)
        drawing.wire("metal3", 0.0, low_y, switch_x[bit] + 0.15, low_y, 0.3)
        drawing.wire("metal3", 0.0, high_y, join[bit], high_y, 0.3)
        drawing.via2(join[bit], low_y)
        drawing.via2(join[bit], high_y)
        drawing.wire("metal2", join[bit], low_y, join[bit], high_y)

    # bit switches and sign steering in one row below the bit lines, joined by a Metal3 sum line
    steering = {"n": switch_x[-1] + switch_pitch, "p": switch_x[-1] + 2 * switch_pitch}
    sum_y = switch_y + 1.0
    drawing.wire("metal3", switch_x[0] + 0.66, sum_y, steering["p"] + 0.15, sum_y, 0.3)

    def sum_tap(x):
        drawing.strip(x, switch_y + 0.3, sum_y)
        drawing.via1(x, sum_y)
        drawing.via2(x, sum_y)

    for bit in range(5):
        device = drawing.device("nmos", switch_x[bit], switch_y, 0.3, 0.13)
        source, drain = device["strips"]
        gate_x, gate_y = drawing.gate_contact(device["fingers"][0], switch_y, up=False)
        drawing.label("metal1", gate_x, gate_y, f"TRIM{bit}")
        drawing.strip(source, switch_y + 0.3, switch_y + 0.45)
        drawing.via1(source, switch_y + 0.45)
        drawing.wire("metal2", source, switch_y + 0.45, source, dac_bus(bit, 0))
        drawing.via2(source, dac_bus(bit, 0))
        sum_tap(drain)

    gates = {}
    for side, name in (("n", "ITRIM_N"), ("p", "ITRIM_P")):
        device = drawing.device("nmos", steering[side], switch_y, 0.3, 0.13)
        source, drain = device["strips"]
        gate_x, gate_y = drawing.gate_contact(device["fingers"][0], switch_y, up=False)
        # the via sits below the pad, clear of the drain strip
        drawing.rect("metal1", gate_x - 0.18, gate_y, gate_x + 0.18, gate_y - 0.6)
        gates[side] = (gate_x, gate_y - 0.45)
        sum_tap(source)
        drawing.strip(drain, switch_y, switch_y + 0.75)
        drawing.label("metal1", drain, switch_y + 0.15, name)

    # sign inverter beside the steering pair, its two gates on one poly line contacted between them
    inverter_x = steering["p"] + 2.0
    nmos = drawing.device("nmos", inverter_x, switch_y, 0.3, 0.13)
    pmos = drawing.device("pmos", inverter_x, switch_y + 2.2, 0.6, 0.13)
    n_source, n_drain = nmos["strips"]
    p_source, p_drain = pmos["strips"]
    finger = nmos["fingers"][0]
    centre = (finger[0] + finger[1]) / 2
    link_y = switch_y + 1.25
    drawing.rect("poly", finger[0], switch_y + 0.3, finger[1], switch_y + 2.2)
    drawing.rect("poly", centre - 0.15, link_y - 0.23, centre + 0.15, link_y + 0.23)
    drawing.rect("cont", centre - 0.08, link_y - 0.08, centre + 0.08, link_y + 0.08)
    drawing.rect("metal1", centre - 0.18, link_y - 0.13, centre + 0.18, link_y + 0.13)
    drawing.via1(centre, link_y)
    # output: both drains to the right and up on Metal2
    out_x = inverter_x + 1.4
    for strip_x, y in ((n_drain, switch_y + 0.15), (p_drain, switch_y + 2.5)):
        drawing.via1(strip_x, y)
        drawing.wire("metal2", strip_x, y, out_x, y)
    drawing.wire("metal2", out_x, switch_y + 0.15, out_x, switch_y + 2.5)
    drawing.label("metal2", out_x, switch_y + 1.25, "sign_bar")
    drawing.strip(p_source, switch_y + 2.8, switch_y + 3.6)
    tap_x, tap_y = drawing.tap("ntap1", inverter_x - 0.5, switch_y + 3.3)
    drawing.rect("nwell", inverter_x - 0.8, switch_y + 1.9, inverter_x + 1.1, switch_y + 4.8)
    drawing.rect("metal1", tap_x - 0.3, switch_y + 3.45, p_source + 0.08, switch_y + 3.75)
    inverter_vdd = (tap_x, tap_y)

    # steering gates: TRIM_SIGN on the n side joins the inverter input, sign_bar on the p side its output
    route_y = switch_y - 1.35
    left_x = inverter_x - 0.5
    drawing.via1(*gates["n"])
    drawing.wire("metal2", centre, link_y, left_x, link_y)
    drawing.wire("metal2", left_x, link_y, left_x, route_y)
    drawing.wire("metal2", gates["n"][0], gates["n"][1], gates["n"][0], route_y)
    drawing.wire("metal2", gates["n"][0], route_y, left_x, route_y)
    drawing.label("metal2", gates["n"][0], route_y, "TRIM_SIGN")
    # the p gate steps right first, clear of the sum line's via at the steering source
    drawing.via1(*gates["p"])
    step_x = gates["p"][0] + 0.6
    drawing.wire("metal2", gates["p"][0], gates["p"][1], step_x, gates["p"][1])
    drawing.wire("metal2", step_x, gates["p"][1], step_x, switch_y + 1.9)
    drawing.wire("metal2", step_x, switch_y + 1.9, out_x, switch_y + 1.9)

    # VSS: the rows' supply lines, a line under the switch row and the inverter's source
    vss_y = switch_y - 1.6
    drawing.rect("metal1", -0.6, vss_y - 0.13, n_source + 0.08, vss_y + 0.13)
    drawing.rect("metal1", -0.6, vss_y, -0.35, supply_bus[1][1])
    drawing.strip(n_source, vss_y, switch_y)
    for x, y in ((-2.2, -1.0), (-2.2, 2.0)):
        tap_x, tap_y = drawing.tap("ptap1", x, y)
        drawing.rect("metal1", tap_x - 0.3, tap_y - 0.3, -0.35, tap_y + 0.3)
    # substrate ties under the array and the switch row, within the latch-up distance of every device
    for x in (6.0, 18.0, 30.0, 42.0, 54.0, 66.0):
        tap_x, tap_y = drawing.tap("ptap1", x - 0.6, -4.8)
        drawing.rect("metal1", tap_x - 0.15, tap_y, tap_x + 0.15, supply_bus[0][0] + 0.1)
    for x in (switch_x[1], steering["n"]):
        tap_x, tap_y = drawing.tap("ptap1", x - 0.6, vss_y - 1.9)
        drawing.rect("metal1", tap_x - 0.15, tap_y, tap_x + 0.15, vss_y)
    drawing.label("metal1", -0.47, 1.6, "VSS")

    # reference: eight VBP units in series above the array, the last drain onto the gate lines
    stack_y = dac_bus(4, 1) + 1.2
    stack_x = 0.0
    previous_drain = None
    drains = []
    gate_pads = []
    for index in range(DAC_STACK):
        device = drawing.device("pmos", stack_x + index * DAC_PITCH, stack_y, 2.0, 2.0)
        source, drain = device["strips"]
        gate_pads.append(drawing.gate_contact(device["fingers"][0], stack_y + 2.0))
        if previous_drain is None:
            drawing.strip(source, stack_y, stack_y + 2.0)
            vdd_source = source
        else:
            drawing.rect("metal1", previous_drain - 0.08, stack_y + 0.8, source + 0.08, stack_y + 1.2)
        drawing.strip(drain, stack_y, stack_y + 2.0)
        previous_drain = drain
        drains.append(drain)
    drawing.rect("metal1", gate_pads[0][0] - 0.18, stack_y + 2.2, gate_pads[-1][0] + 0.18, stack_y + 2.46)
    drawing.label("metal1", gate_pads[0][0], gate_pads[0][1], "VBP")
    tap_x, tap_y = drawing.tap("ntap1", stack_x - 2.2, stack_y + 0.4)
    drawing.rect("nwell", stack_x - 2.5, stack_y - 0.31, stack_x + DAC_STACK * DAC_PITCH, stack_y + 2.31)
    drawing.rect("metal1", tap_x - 0.3, tap_y - 0.3, vdd_source + 0.08, tap_y + 0.3)
    drawing.label("metal1", tap_x, tap_y, "VDD")
    # one VDD net: the stack's well tap to the inverter's, over the top on Metal2
    vdd_y = stack_y + 3.0
    drawing.via1(tap_x, tap_y)
    drawing.wire("metal2", tap_x, tap_y, tap_x, vdd_y)
    drawing.via1(inverter_vdd[0], inverter_vdd[1])
    drawing.wire("metal2", inverter_vdd[0], inverter_vdd[1], inverter_vdd[0] + 2.4, inverter_vdd[1])
    drawing.wire("metal2", inverter_vdd[0] + 2.4, inverter_vdd[1], inverter_vdd[0] + 2.4, vdd_y)
    drawing.wire("metal2", tap_x, vdd_y, inverter_vdd[0] + 2.4, vdd_y)
    far_x, far_y = drawing.tap("ntap1", stack_x + DAC_STACK * DAC_PITCH + 0.3, stack_y + 0.4)
    drawing.rect("nwell", stack_x, stack_y - 0.31, far_x + 0.9, stack_y + 2.31)
    drawing.via1(far_x, far_y)
    drawing.wire("metal2", far_x, far_y, far_x, vdd_y)
    reference_x = DAC_ROWS[1].index("D") * DAC_PITCH + 1.34
    route_y = stack_y - 0.35
    drawing.strip(drains[-1], stack_y, route_y)
    drawing.via1(drains[-1], route_y)
    drawing.wire("metal2", drains[-1], route_y, reference_x, route_y)
    drawing.wire("metal2", reference_x, route_y, reference_x, gate_via[1])
    drawing.via1(reference_x, gate_via[1])
    # VBN is a port with no device in this block
    drawing.rect("metal1", -2.2, 4.0, -1.6, 4.6)
    drawing.label("metal1", -1.9, 4.3, "VBN")
    drawing.write(path)
    return drawing


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=["trim_dac"])
    args = parser.parse_args(argv[1:])
    for cell in args.cells:
        drawing = {"trim_dac": draw_trim_dac}[cell](os.path.join(args.out, f"{cell}.gds"))
        box = drawing.top.dbbox()
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
