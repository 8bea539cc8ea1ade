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

    def turned_device(self, kind, x, y, w, l):
        """A one-finger MOS PCell turned a quarter left, its lower left active corner at (x, y).

        Its gate then runs along x. Returns the y centres of its source and drain rows, the
        gate's span in y and the active span in x.
        """
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        trans = db.Trans(db.Trans.R90, um(x + w), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        metal = self.layout.layer(8, 0)
        poly = self.layout.layer(5, 0)
        rows = sorted({(shape.bbox().left + shape.bbox().right) / 2000 + y
                       for shape in cell.shapes(metal).each()})
        gate = cell.bbox_per_layer(poly)
        return {"rows": rows, "gate": (gate.left / 1000 + y, gate.right / 1000 + y),
                "active": (x, x + w)}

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

    def via_stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def gate_bar(self, fingers, edge, up=True, contacts=None):
        """One poly bar across the ends of several gate fingers, contacted under a Metal1 bus.

        Returns the y of the bus centre.
        """
        sign = 1 if up else -1
        left = min(finger[0] for finger in fingers)
        right = max(finger[1] for finger in fingers)
        self.rect("poly", left, edge + sign * 0.16, right, edge + sign * 0.52)
        if contacts is None:
            contacts = [(finger[0] + finger[1]) / 2 for finger in fingers]
        for x in contacts:
            self.rect("cont", x - 0.08, edge + sign * 0.25, x + 0.08, edge + sign * 0.41)
        self.rect("metal1", min(contacts) - 0.18, edge + sign * 0.20, max(contacts) + 0.18, edge + sign * 0.46)
        return edge + sign * 0.33

    def wire(self, layer, x1, y1, x2, y2, width=0.2):
        """A straight wire between two points, running half a width past each."""
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def strip(self, x, y1, y2):
        """Metal1 along a source or drain strip, extended to y1..y2."""
        self.rect("metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))

    def tap(self, kind, x, y, size=1.2, height=None):
        """A well or substrate tie, size wide and height (or size) tall, its lower left at (x, y)."""
        height = size if height is None else height
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{size:g}u", "l": f"{height:g}u"})
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return x + size / 2, y + height / 2

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        return self.top.dbbox()


# trim DAC
# Unit sinks, reference diodes and dummies are 2u/2u fingers in four rows, each row two chains of
# six fingers with a break at the centre column. Neighbouring fingers share a drain strip, so the
# units come in pairs; the outer pairs of every row are bit 4, and every other bit sits at its
# own point mirror about the array's centre. D is a reference diode, digits are bits, X a dummy.
DAC_ROWS = ("X44DD0D3344X", "X4433X12244X", "X44221X3344X", "X4433DDDD44X")
DAC_UNITS = {"D": 7, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}
DAC_UNIT = (2.0, 2.0)
DAC_CHAIN = 6
DAC_BREAK = 0.30
DAC_STACK = 6
# Rows 0 and 2 face up and rows 1 and 3 face down onto them, each pair across one poly bar. The
# bar keeps clear of the centre dummies' gates in rows 1 and 2: it hangs off row 0 and row 3, and
# the fingers of the middle rows are run out to it.
DAC_ROW_Y = (0.0, 2.82, 5.44, 8.26)
DAC_BAR_ROW = (0, 3)
DAC_SUPPLY = ((-0.44, -0.18), (5.00, 5.26), (10.44, 10.70))
# source and drain strips of the left and right chain
DAC_STRIPS = ("SSDSDSD", "DSDSDSS")
# bit lines over each row, at these heights above its lower edge, joined on Metal2 above a strip
# of the right chain and run down to the switches: a VSS strip, or for bit 1 its own centre drains
DAC_LINE = {4: 0.1, 3: 0.7, 2: 1.3, 1: 1.9}
DAC_JOIN = {1: 0, 2: 3, 3: 5, 4: 6}


def dac_gate_bar(drawing, fingers, edge, up):
    """A poly bar across the gate ends, contacted at every finger, 0.3 um wide to save height.

    Returns the y of its Metal1 line, which keeps 0.18 um from the strips' ends.
    """
    sign = 1 if up else -1
    drawing.rect("poly", fingers[0][0], edge + sign * 0.16, fingers[-1][1], edge + sign * 0.46)
    for finger in fingers:
        centre = (finger[0] + finger[1]) / 2
        drawing.rect("cont", centre - 0.08, edge + sign * 0.23, centre + 0.08, edge + sign * 0.39)
    centres = [(finger[0] + finger[1]) / 2 for finger in (fingers[0], fingers[-1])]
    drawing.rect("metal1", centres[0] - 0.18, edge + sign * 0.18, centres[1] + 0.18, edge + sign * 0.44)
    return edge + sign * 0.31


def draw_dac_array(drawing):
    """The four rows, their gate and supply lines, and the bit lines.

    Returns the bit 0 drain, the top of each bit's join, the join's x and the gate lines' y.
    """
    for kind, count in DAC_UNITS.items():
        assert sum(row.count(kind) for row in DAC_ROWS) == count, f"{count} of {kind} wanted"
    width, length = DAC_UNIT
    lines = {}
    dummies = {}
    bit0 = None
    centre_dummies = []
    bars = [{}, {}]
    reach = [[], []]
    right_strips = []
    for row, pattern in enumerate(DAC_ROWS):
        bottom = DAC_ROW_Y[row]
        flip = row % 2 == 1
        gate_edge = bottom if flip else bottom + width
        outer_edge = bottom + width if flip else bottom
        supply = DAC_SUPPLY[(row + 1) // 2]
        supply_far = supply[1] if flip else supply[0]
        pair = row // 2
        bar_edge = DAC_ROW_Y[DAC_BAR_ROW[pair]] + (0.0 if DAC_BAR_ROW[pair] % 2 else width)
        bar_sign = -1 if DAC_BAR_ROW[pair] % 2 else 1
        gate_middle = bar_edge + bar_sign * 0.31
        middle = bottom + width / 2
        x = 0.0
        for side, kinds in enumerate(DAC_STRIPS):
            roles = pattern[side * DAC_CHAIN:(side + 1) * DAC_CHAIN]
            device = drawing.device("nmos", x, outer_edge if flip else bottom, DAC_CHAIN * width,
                                    length, ng=DAC_CHAIN, flip=flip)
            x = device["strips"][-1] + 0.15 + DAC_BREAK
            if side:
                right_strips = device["strips"]
            else:
                left_end = sum(device["fingers"][0]) / 2 - 0.2
            for index, (strip_x, kind) in enumerate(zip(device["strips"], kinds)):
                if kind == "S":
                    drawing.strip(strip_x, outer_edge, supply_far)
                    continue
                neighbours = {roles[finger] for finger in (index - 1, index)
                              if 0 <= finger < DAC_CHAIN}
                assert len(neighbours) == 1, f"row {row} shares a drain strip between {neighbours}"
                role = neighbours.pop()
                if role == "X":
                    drawing.strip(strip_x, outer_edge, supply_far)
                elif role == "D":
                    drawing.strip(strip_x, gate_edge, gate_middle)
                else:
                    drawing.via1(strip_x, middle)
                    if role == "0":
                        bit0 = (strip_x, middle)
                        continue
                    line_y = bottom + DAC_LINE[int(role)]
                    drawing.wire("metal2", strip_x, middle, strip_x, line_y)
                    lines.setdefault((row, int(role)), []).append(strip_x)
            for index, (finger, role) in enumerate(zip(device["fingers"], roles)):
                column = side * DAC_CHAIN + index
                if role == "X" and row == 0:
                    # row 0's dummies take their gate from row 1's across the gap, so that the
                    # VBP stack can sit close under the row
                    assert DAC_ROWS[1][column] == "X"
                    drawing.rect("poly", finger[0], gate_edge, finger[1], DAC_ROW_Y[1])
                    continue
                if role == "X":
                    if 0 < column < len(pattern) - 1:
                        assert 0 < row < 3
                        centre_dummies.append(finger)
                    bus = dummies.setdefault((row + 1) // 2, {})
                    bus.setdefault(finger, []).append((outer_edge, flip))
                    continue
                bars[pair][finger] = True
                if row != DAC_BAR_ROW[pair]:
                    reach[pair].append((finger, gate_edge))

    # dummy gates to the supply line outside their row; the two middle rows share one contact
    # over each end dummy, and one in the centre break for their centre dummies, whose pads
    # would reach the facing row's gates
    centre = dummies[1].pop(centre_dummies[0])[0][0], dummies[1].pop(centre_dummies[1])[0][0]
    left, right = centre_dummies
    pad_x = (left[1] + right[0]) / 2
    drawing.rect("poly", left[1] - 0.3, centre[0] + 0.08, pad_x + 0.15, centre[0] + 0.26)
    drawing.rect("poly", pad_x - 0.15, centre[1] - 0.26, right[0] + 0.3, centre[1] - 0.08)
    drawing.rect("poly", pad_x - 0.15, centre[0] + 0.08, pad_x + 0.15, centre[1] - 0.08)
    bus_y = sum(DAC_SUPPLY[1]) / 2
    drawing.rect("cont", pad_x - 0.08, bus_y - 0.08, pad_x + 0.08, bus_y + 0.08)
    for bus, fingers in dummies.items():
        for finger, edges in fingers.items():
            if len(edges) == 1:
                drawing.gate_contact(finger, edges[0][0], up=edges[0][1])
                continue
            low, high = sorted(edge for edge, _ in edges)
            centre = (finger[0] + finger[1]) / 2
            drawing.rect("poly", finger[0], low, finger[1], high)
            middle = (low + high) / 2
            drawing.rect("cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)

    # one poly bar for each facing pair, contacted at every finger under one Metal1 line
    gate_lines = []
    for pair, fingers in enumerate(bars):
        row = DAC_BAR_ROW[pair]
        up = row % 2 == 0
        edge = DAC_ROW_Y[row] + (width if up else 0.0)
        fingers = sorted(fingers)
        gate_y = dac_gate_bar(drawing, fingers, edge, up)
        gate_right = sum(fingers[-1]) / 2 + 0.18
        drawing.rect("metal1", left_end, gate_y - 0.13, gate_right, gate_y + 0.13)
        gate_lines.append(gate_y)
        sign = 1 if up else -1
        for finger, finger_edge in reach[pair]:
            drawing.rect("poly", finger[0], finger_edge, finger[1], edge + sign * 0.18)

    # substrate tie along the left end, over all three VSS lines. The tie under the switches lies
    # up to 28 um from the left chains, and LU.b allows 20 um from any part of N+ active to a tie.
    tie_left = -0.8
    drawing.tap("ptap1", tie_left, DAC_SUPPLY[0][0], 0.36, DAC_SUPPLY[-1][1] - DAC_SUPPLY[0][0])
    right = right_strips[-1] + 0.15
    for low, high in DAC_SUPPLY:
        drawing.rect("metal1", tie_left + 0.1, low, right, high)  # from the tie's Metal1
    drawing.label("metal1", 0.5, sum(DAC_SUPPLY[0]) / 2, "VSS")
    # the supply lines join on Metal2 over a VSS strip of the left chains
    vss_x = 7.29
    for low, high in DAC_SUPPLY[1:]:
        drawing.via1(vss_x, (low + high) / 2)
    # no Metal1 pad on the lowest line, which would come too close to the stack's strips
    low_y = sum(DAC_SUPPLY[0]) / 2
    drawing.rect("via1", vss_x - 0.095, low_y - 0.095, vss_x + 0.095, low_y + 0.095)
    drawing.rect("metal2", vss_x - 0.19, low_y - 0.19, vss_x + 0.19, low_y + 0.19)
    drawing.wire("metal2", vss_x, sum(DAC_SUPPLY[0]) / 2, vss_x, sum(DAC_SUPPLY[-1]) / 2)

    # bit lines on Metal3, none where a row's only drains of a bit lie under the join
    joins = {bit: right_strips[index] for bit, index in DAC_JOIN.items()}
    tops = {}
    for (row, bit), xs in lines.items():
        y = DAC_ROW_Y[row] + DAC_LINE[bit]
        tops[bit] = max(tops.get(bit, y), y)
        points = sorted(set(xs + [joins[bit]]))
        if len(points) == 1:
            continue
        drawing.wire("metal3", points[0], y, points[-1], y, 0.3)
        for x in points:
            drawing.via2(x, y)
    return bit0, tops, joins, gate_lines


def draw_trim_dac(path):
    drawing = Drawing("trim_dac")
    bit0, tops, joins, gate_lines = draw_dac_array(drawing)

    # VBP stack under the left chains, its well flush with the array's edge, reference outermost
    stack_top = -0.62
    stack = drawing.device("pmos", 0.31, stack_top - 2.0, DAC_STACK * 2.0, 2.0, ng=DAC_STACK)
    reference_x, vdd_x = stack["strips"][0], stack["strips"][-1]
    bus_y = dac_gate_bar(drawing, stack["fingers"], stack_top - 2.0, False)
    drawing.label("metal1", (stack["fingers"][0][0] + stack["fingers"][0][1]) / 2, bus_y, "VBP")
    # up to the gate lines over the end dummies, clear of the strips' ends
    riser_x = sum(stack["fingers"][0]) / 2
    drawing.via1(reference_x, -1.9)
    drawing.wire("metal2", reference_x, -1.9, riser_x, -1.9)
    drawing.wire("metal2", riser_x, -1.9, riser_x, gate_lines[-1])
    for y in gate_lines:
        drawing.via1(riser_x, y)

    # well tap and the sign inverter's PMOS beside the stack, in the same well
    tap_x, tap_y = drawing.tap("ntap1", vdd_x + 0.65, -2.6)
    drawing.rect("metal1", vdd_x - 0.08, tap_y - 0.15, tap_x, tap_y + 0.15)
    drawing.label("metal1", tap_x, tap_y, "VDD")
    switch_y = -1.50
    pmos = drawing.device("pmos", tap_x + 1.1, switch_y, 0.6, 0.13)
    p_source, p_drain = pmos["strips"]
    p_gate = drawing.gate_contact(pmos["fingers"][0], switch_y, up=False)
    drawing.rect("metal1", tap_x - 0.15, tap_y, tap_x + 0.15, -1.05)
    drawing.rect("metal1", tap_x - 0.15, -1.30, p_source + 0.08, -1.05)
    well_right = p_drain + 0.46
    drawing.rect("nwell", 0.0, stack_top - 2.31, well_right, -0.59)

    # sign inverter's NMOS and the steering pair, their gates on one Metal1 line
    def switch(x):
        device = drawing.device("nmos", x, switch_y, 0.3, 0.13)
        return device["strips"], drawing.gate_contact(device["fingers"][0], switch_y, up=False)

    (n_drain, n_source), _ = switch(well_right + 0.35)
    (itrim_n, sum_n), sign_gate = switch(well_right + 1.55)
    (sum_p, itrim_p), bar_gate = switch(well_right + 2.75)
    drawing.rect("metal1", p_gate[0] - 0.18, -1.96, sign_gate[0] + 0.18, -1.70)
    drawing.label("metal1", *sign_gate, "TRIM_SIGN")
    for x, name in ((itrim_n, "ITRIM_N"), (itrim_p, "ITRIM_P")):
        drawing.rect("metal1", x - 0.155, switch_y - 0.005, x + 0.155, switch_y + 0.305)
        drawing.label("metal1", x, switch_y + 0.15, name)
    # sign_bar: the drains joined on Metal1 over the gap, then under the row to the p side's gate
    drawing.via1(p_drain, -1.2)
    drawing.strip(n_drain, switch_y, -0.88)
    drawing.rect("metal1", p_drain - 0.08, -1.10, n_drain + 0.08, -0.88)
    drawing.wire("metal2", p_drain, -1.2, p_drain, -2.5)
    drawing.wire("metal2", p_drain, -2.5, bar_gate[0], -2.5)
    drawing.rect("metal1", bar_gate[0] - 0.18, -2.69, bar_gate[0] + 0.18, -1.70)
    drawing.via1(bar_gate[0], -2.5)
    # the NMOS source rises to the array's lowest VSS line
    vss_y = sum(DAC_SUPPLY[0]) / 2
    drawing.via1(n_source, switch_y + 0.15)
    drawing.wire("metal2", n_source, switch_y + 0.15, n_source, vss_y)
    drawing.via1(n_source, vss_y)

    # bit switches, their drains on the sum line above the row
    sum_strips = [sum_n, sum_p]
    sources = {}
    # bits 2 and 3 with their sources under the joins, bits 0 and 1 between, bit 4 turned round
    places = {2: joins[2] - 0.15, 0: joins[2] + 1.06, 1: joins[2] + 2.26, 3: joins[3] - 0.15,
              4: joins[4] - 0.66}
    for bit, x in places.items():
        (source, drain), gate = switch(x)
        if bit == 4:
            source, drain = drain, source
        drawing.label("metal1", *gate, f"TRIM{bit}")
        drawing.via1(source, switch_y + 0.15)
        sources[bit] = source
        sum_strips.append(drain)
    for x in sum_strips:
        drawing.strip(x, switch_y + 0.3, -0.76)
    drawing.rect("metal1", min(sum_strips) - 0.08, -1.0, max(sum_strips) + 0.08, -0.76)

    # bits 2 to 4 drop straight onto their switches, bits 0 and 1 step right on Metal3
    for bit in (2, 3, 4):
        assert abs(sources[bit] - joins[bit]) < 1e-6
        drawing.wire("metal2", joins[bit], switch_y + 0.15, joins[bit], tops[bit])
    for bit, start, track_y in ((1, (joins[1], tops[1]), -0.55), (0, bit0, -1.15)):
        drawing.wire("metal2", start[0], start[1], start[0], track_y)
        drawing.via2(start[0], track_y)
        drawing.wire("metal3", start[0], track_y, sources[bit], track_y, 0.3)
        drawing.via2(sources[bit], track_y)
        drawing.wire("metal2", sources[bit], track_y, sources[bit], switch_y + 0.15)

    # substrate tie under the switches, on the lowest VSS line
    tie_x, tie_y = drawing.tap("ptap1", (sources[1] + sources[3]) / 2 - 0.6, -3.05)
    drawing.via1(tie_x, tie_y)
    drawing.wire("metal2", tie_x, tie_y, tie_x, vss_y)
    drawing.via1(tie_x, vss_y)

    # VBN is a port with no device in this block
    drawing.rect("metal1", sources[3] + 1.0, -3.05, sources[3] + 1.5, -2.55)
    drawing.label("metal1", sources[3] + 1.25, -2.80, "VBN")
    drawing.write(path)
    return drawing


# discriminator
# The VBN sinks and the drive_low sink face each other in two rows across one poly bar. The OTA's
# PMOS sit above them: the tail and the cascoded mirror in the VDD well, the mirror at its right end
# next to the input pair, which has its own well on the tail, so that mirror and cmp run only a few
# um to the folded cascodes below the pair.
VBN_TOP = 2.68
NMOS_Y = 4.6
PMOS_Y = 7.0
TAIL_X = 6.4
MIRROR_X = 13.6
MIRROR_Y = 8.2
CASCODE_Y = 9.2
CMP_LINE_Y = NMOS_Y + 0.75
# VBP crosses over the mirror on Metal2 to the keep current's riser
VBP_Y = 10.95
VDD_TAP_X = 7.6
WELL_RIGHT = 17.77


def bar_pads(drawing, contacts, edge, up=True):
    """Poly around each contact of a gate bar, since a finger under 0.21 um long leaves the
    contact short of its 0.07 um enclosure at the bar's ends."""
    sign = 1 if up else -1
    for x in contacts:
        drawing.rect("poly", x - 0.15, edge + sign * 0.16, x + 0.15, edge + sign * 0.52)


def draw_vbn_array(drawing, nets):
    """Both rows of 1u/2u VBN units, their gate bar, the VSS rails and the sinks' outputs."""
    sinks = drawing.device("nmos", 17.36, 0.0, 4.0, 2.0, ng=4)
    fingers = sinks["fingers"]
    bus_y = drawing.gate_bar(fingers, 1.0)
    drawing.label("metal1", fingers[0][0] + 1.0, bus_y, "VBN")
    nets["VBN"] = (sum(fingers[0]) / 2, bus_y)

    # VSS rails below and above, joined at the left
    right = 27.5
    drawing.rect("metal1", -0.6, -0.50, right, -0.24)
    drawing.rect("metal1", -0.6, VBN_TOP + 0.24, right, VBN_TOP + 0.50)
    drawing.rect("metal1", -0.6, -0.50, -0.35, VBN_TOP + 0.50)
    drawing.label("metal1", -0.47, 1.3, "VSS")
    for x in (sinks["strips"][1], sinks["strips"][3]):
        drawing.strip(x, -0.50, 0.0)

    # sinks, ABBA: ITRIM_P on the outer drains, ITRIM_N in the middle
    p_left, p_right = sinks["strips"][0], sinks["strips"][4]
    n_x = sinks["strips"][2]
    drawing.via1(p_left, 0.21)
    drawing.via1(p_right, 0.21)
    drawing.wire("metal2", p_left, 0.21, p_right, 0.21)
    drawing.via_stack(n_x, 0.80)
    nets["ITRIM_N"] = (n_x, 0.80)

    # the comparator's drive_low sink XMN8 lies in the second row over the sinks, drive_low at its
    # left end, where it rises on Metal3 straight to the band
    sink = drawing.device("nmos", 17.36, VBN_TOP, 1.0, 8.0, flip=True)
    drive_x, vss_x = sink["strips"]
    drawing.strip(vss_x, VBN_TOP, VBN_TOP + 0.50)
    drawing.via_stack(drive_x, VBN_TOP - 0.5)
    nets["drive_low"] = (drive_x, VBN_TOP - 0.5)
    return right


def draw_folded_cascodes(drawing, nets):
    """XMN4 on ITRIM_P and XMN3 on ITRIM_N, their sources on the two Metal3 lines from the sinks."""
    p_x, n_x = 20.51, nets["ITRIM_N"][0]
    cmp_cascode = drawing.device("nmos", p_x - 0.15, NMOS_Y, 0.5, 0.25)
    mirror_cascode = drawing.device("nmos", n_x - 0.15, NMOS_Y, 0.5, 0.25)
    # one contact, over XMN3, so that cmp can leave XMN4 upwards across the bar
    contact_x = sum(mirror_cascode["fingers"][0]) / 2
    bus_y = drawing.gate_bar(cmp_cascode["fingers"] + mirror_cascode["fingers"], NMOS_Y + 0.5,
                             contacts=[contact_x])
    bar_pads(drawing, [contact_x], NMOS_Y + 0.5)
    drawing.label("metal1", contact_x, bus_y, "VCN")

    # ITRIM_P and ITRIM_N on Metal3 from the sinks up to the input pair
    drawing.via2(p_x, 0.21)
    drawing.via_stack(p_x, NMOS_Y + 0.21)
    drawing.via_stack(n_x, NMOS_Y + 0.21)
    nets["ITRIM_P"] = (p_x, 0.21)

    # cmp leaves to the left on Metal2 above the source pads, mirror below the row
    cmp_x = cmp_cascode["strips"][1]
    drawing.strip(cmp_x, NMOS_Y + 0.4, CMP_LINE_Y)
    drawing.via1(cmp_x, CMP_LINE_Y)
    nets["cmp_line"] = (cmp_x, CMP_LINE_Y)
    mirror_x = mirror_cascode["strips"][1]
    drawing.strip(mirror_x, NMOS_Y - 1.155, NMOS_Y)
    drawing.via1(mirror_x, NMOS_Y - 1.0)
    nets["mirror_line"] = (mirror_x, NMOS_Y - 1.0)


def draw_input_pair(drawing, nets):
    """ABBA pair with a dummy at each end in its own well on tail, and its tail device XMP0."""
    p_x, n_x = nets["ITRIM_P"][0], nets["ITRIM_N"][0]
    pair_x = n_x - 0.15 - 2 * 0.88
    pair = drawing.device("pmos", pair_x, PMOS_Y, 8.0, 0.5, ng=4)
    dummies = [drawing.device("pmos", pair_x - 1.48, PMOS_Y, 2.0, 0.5),
               drawing.device("pmos", pair_x + 4.12, PMOS_Y, 2.0, 0.5)]
    strips = pair["strips"]
    assert abs(strips[0] - p_x) < 1e-6 and abs(strips[2] - n_x) < 1e-6
    top = PMOS_Y + 2.0

    # gates: CSAOUT on the outer fingers from above, VTH on the inner ones from below
    outer = [pair["fingers"][0], pair["fingers"][3]]
    inner = [pair["fingers"][1], pair["fingers"][2]]
    pads = [drawing.gate_contact(finger, top) for finger in outer]
    drawing.rect("metal1", pads[0][0] - 0.18, top + 0.20, pads[-1][0] + 0.18, top + 0.46)
    drawing.label("metal1", pads[0][0], pads[0][1], "CSAOUT")
    pads = [drawing.gate_contact(finger, PMOS_Y, up=False) for finger in inner]
    drawing.rect("metal1", pads[0][0] - 0.18, PMOS_Y - 0.46, pads[-1][0] + 0.18, PMOS_Y - 0.20)
    drawing.label("metal1", pads[0][0], pads[0][1], "VTH")

    # dummies: gate, source and drain all on tail
    tail_strips = [strips[1], strips[3]]
    for dummy in dummies:
        first, second = dummy["strips"]
        drawing.gate_contact(dummy["fingers"][0], PMOS_Y, up=False)
        drawing.rect("metal1", first - 0.08, PMOS_Y - 0.46, second + 0.08, PMOS_Y - 0.20)
        drawing.strip(first, PMOS_Y - 0.46, PMOS_Y)
        drawing.strip(second, PMOS_Y - 0.46, PMOS_Y)
        tail_strips += [first, second]

    # tail device XMP0: two VBP fingers, VDD strips down to the rail
    tail = drawing.device("pmos", TAIL_X, PMOS_Y, 4.0, 2.0, ng=2)
    vdd_left, tail_x, vdd_right = tail["strips"]
    pads = [drawing.gate_contact(finger, top) for finger in tail["fingers"]]
    drawing.rect("metal1", pads[0][0] - 0.18, top + 0.20, pads[-1][0] + 0.18, top + 0.46)
    drawing.label("metal1", pads[0][0], pads[0][1], "VBP")
    # VBP rises at the right pad and crosses the mirror to the keep current's riser
    vbp_x, vbp_y = pads[-1]
    drawing.via_stack(vbp_x, vbp_y)
    drawing.via2(vbp_x, VBP_Y)
    drawing.wire("metal3", vbp_x, vbp_y, vbp_x, VBP_Y)
    nets["VBP"] = (vbp_x, VBP_Y)
    for x in (vdd_left, vdd_right):
        drawing.strip(x, nets["vdd_rail"][0], PMOS_Y)

    # straps: tail low, ITRIM_P in the middle, ITRIM_N high
    tail_y = PMOS_Y + 0.35
    for x in tail_strips + [tail_x]:
        drawing.via1(x, tail_y)
    drawing.wire("metal2", tail_x, tail_y, max(tail_strips), tail_y)
    drawing.via_stack(p_x, PMOS_Y + 1.0)
    drawing.via1(strips[4], PMOS_Y + 1.0)
    drawing.wire("metal2", p_x, PMOS_Y + 1.0, strips[4], PMOS_Y + 1.0)
    drawing.via_stack(n_x, PMOS_Y + 1.65)
    drawing.wire("metal3", p_x, nets["ITRIM_P"][1], p_x, PMOS_Y + 1.0)
    drawing.wire("metal3", n_x, nets["ITRIM_N"][1], n_x, PMOS_Y + 1.65)
    drawing.label("metal3", p_x, 3.6, "ITRIM_P")
    drawing.label("metal3", n_x, 3.6, "ITRIM_N")

    # well on tail, tied above the pair at its left
    left = pair_x - 1.48 - 0.31
    right = pair_x + 4.12 + 1.18 + 0.31
    tap_x, tap_y = drawing.tap("ntap1", left + 0.62, top + 0.8)
    drawing.rect("nwell", left, PMOS_Y - 0.31, right, tap_y + 0.84)
    nets["tail_well"] = right
    drawing.via_stack(tap_x, tap_y)
    drawing.via2(tap_x, tail_y)
    drawing.wire("metal3", tap_x, tail_y, tap_x, tap_y)


def draw_mirror(drawing, nets):
    """PMOS mirror XMP3/XMP4 and its cascodes XMP5/XMP6 beside the input pair, so that mirror
    and cmp reach the folded cascodes in a few um.

    The mirror is one finger a side on a shared VDD strip, since two fingers of 0.175 um are off
    the 10 nm grid that narrow PCell fingers need. Each cascode is two fingers standing on its
    own mirror drain.
    """
    mirror = drawing.device("pmos", MIRROR_X, MIRROR_Y, 0.7, 0.7, ng=2)
    source_a, vdd_x, source_b = mirror["strips"]
    top = MIRROR_Y + 0.35
    cascode_a = drawing.device("pmos", source_a - 0.78, CASCODE_Y, 1.0, 0.25, ng=2)
    cascode_b = drawing.device("pmos", source_b - 0.78, CASCODE_Y, 1.0, 0.25, ng=2)
    mirror_left, middle_a, mirror_right = cascode_a["strips"]
    cmp_left, middle_b, cmp_right = cascode_b["strips"]
    assert abs(middle_a - source_a) < 1e-6 and abs(middle_b - source_b) < 1e-6
    for x in (source_a, source_b):
        drawing.strip(x, top, CASCODE_Y)
    # one pSD over the block, since the gaps between the PCells' own pSD are under pSD.b
    psd = drawing.layout.layer(14, 0)
    drawing.top.shapes(psd).insert(db.Box(um(cascode_a["strips"][0] - 0.33), um(MIRROR_Y),
                                          um(cascode_b["strips"][-1] + 0.33), um(CASCODE_Y + 0.8)))

    # mirror gates on one bar below, contacted left of the active under the left A drain
    gate_y = MIRROR_Y - 0.34
    gate_x = mirror_left
    drawing.rect("poly", gate_x - 0.15, MIRROR_Y - 0.52, mirror["fingers"][1][1], MIRROR_Y - 0.16)
    drawing.rect("cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    drawing.via_stack(gate_x, gate_y)
    rail = nets["vdd_rail"]
    drawing.strip(vdd_x, rail[0], MIRROR_Y)

    # cascode gates on one bar above
    fingers = cascode_a["fingers"] + cascode_b["fingers"]
    bus_y = drawing.gate_bar(fingers, CASCODE_Y + 0.5)
    bar_pads(drawing, [(x1 + x2) / 2 for x1, x2 in fingers], CASCODE_Y + 0.5)
    drawing.label("metal1", fingers[0][1], bus_y, "VCP")

    # mirror: A drains joined on Metal2 in the gap, down to the gate on Metal3 and on to XMN3
    mirror_y = top + 0.35
    for x in (mirror_left, mirror_right):
        drawing.strip(x, mirror_y - 0.155, CASCODE_Y)
        drawing.via1(x, mirror_y)
    drawing.wire("metal2", mirror_left, mirror_y, mirror_right, mirror_y)
    drawing.via2(gate_x, mirror_y)
    mirror_line = nets["mirror_line"]
    drawing.via2(gate_x, mirror_line[1])
    drawing.wire("metal3", gate_x, mirror_y, gate_x, mirror_line[1])
    drawing.wire("metal2", gate_x, mirror_line[1], mirror_line[0], mirror_line[1])

    # cmp: B drains joined across the pair, down on Metal3 to XMN4's line and up to the band
    cmp_y = CASCODE_Y + 0.25
    drawing.via1(cmp_left, cmp_y)
    drawing.via1(cmp_right, cmp_y)
    drawing.wire("metal2", cmp_left, cmp_y, cmp_right, cmp_y)
    cmp_line = nets["cmp_line"]
    drawing.via2(cmp_right, cmp_y)
    drawing.via2(cmp_right, cmp_line[1])
    drawing.wire("metal3", cmp_right, cmp_y, cmp_right, cmp_line[1])
    drawing.wire("metal2", cmp_right, cmp_line[1], cmp_line[0], cmp_line[1])
    nets["cmp_top"] = (cmp_right, cmp_y)

    # VDD well over the tail device and the mirror, tied above the tail
    tap_x, tap_y = drawing.tap("ntap1", VDD_TAP_X, 9.9)
    drawing.rect("nwell", TAIL_X - 0.31, PMOS_Y - 0.31, WELL_RIGHT, tap_y + 0.84)
    nets["vdd_tap"] = (tap_x, tap_y)
    drawing.via_stack(tap_x, tap_y)
    drawing.via_stack(tap_x, sum(rail) / 2)
    drawing.wire("metal3", tap_x, tap_y, tap_x, sum(rail) / 2)


# comparator band
# The comparator's small devices sit in one band above the OTA: PMOS on a row facing NMOS across
# a channel of gate lines, with a channel of drain lines on the outer side of each row. Lines are
# Metal2 and are given by hand, several nets to a line where they do not overlap. Nets leave a
# channel on Metal3, from a line or straight from a strip. The PMOS row has four wells: middle
# (XMP9), VDD (XMP8, XMP7), cmp (XMP10) and VDD again (the decision mirror, the inverter and the
# hysteresis switch).
TRACK = 0.6


class Band:
    """Two facing rows of small devices and their channels, drawn from a placement table."""

    def __init__(self, drawing, left, base, channels):
        self.drawing = drawing
        self.left = left
        self.channels = channels
        self.track_y = {}
        self.points = {}
        self.direct = {}
        self.right_gates = set()
        self.poly_gates = set()
        self.vdd_rail = (base, base + 0.26)
        self.p_row = self.lay_tracks("p", base + 0.76, -1) + 0.1

    def lay_tracks(self, channel, first, order):
        """Places the channel's lines from first outwards; returns the y just past the last."""
        tracks = self.channels[channel]
        if order < 0:
            tracks = list(reversed(tracks))
        y = first
        for nets in tracks:
            for net in nets:
                self.track_y[(channel, net)] = y
            y += TRACK
        return y

    def connect(self, channel, net, x, y_direct, edge):
        """Runs a strip or riser at x from edge to the net's line, or puts a via stack at y_direct."""
        key = (channel, net)
        if key not in self.track_y:
            self.drawing.via_stack(x, y_direct)
            self.direct.setdefault(net, []).append((x, y_direct))
            return
        y = self.track_y[key]
        near = [other for other in self.points.get(key, []) if abs(other - x) < 0.2]
        self.points.setdefault(key, []).append(x)
        self.drawing.rect("metal1", x - 0.08, min(edge, y), x + 0.08, max(edge, y))
        # two gates almost in line share one via, since overlapping vias break V1.a
        if not near:
            self.drawing.via1(x, y)

    def place_pmos(self, devices):
        """Rows of (w, l, ng, strip nets, gate net, gap), ("tap", net, gap) or ("well", net, gap),
        which starts the next NWell; gates face up."""
        x = self.left
        placed = []
        self.wells = []
        top = self.p_row + 0.3
        for item in devices:
            x += item[-1]
            if item[0] == "well":
                self.wells.append([item[1], x, x])
                continue
            if item[0] == "tap":
                tap_x, tap_y = self.drawing.tap("ntap1", x, self.p_row)
                placed.append(("tap", tap_x, item[1]))
                x += 1.2
                top = max(top, self.p_row + 1.2)
                self.wells[-1][2] = x
                continue
            w, l, ng, strips, gate, _ = item
            device = self.drawing.device("pmos", x, self.p_row, w * ng, l, ng=ng)
            placed.append((device, strips, gate))
            x = device["strips"][-1] + 0.15
            top = max(top, self.p_row + max(w, 0.3))
            self.wells[-1][2] = x
        self.p_right = x
        self.p_top = top
        for net, left, right in self.wells:
            self.drawing.rect("nwell", left - 0.31, self.p_row - 0.31, right + 0.31, top + 0.31)
        self.n_row = self.lay_tracks("g", top + 0.91, 1) + 0.2
        for entry in placed:
            if entry[0] == "tap":
                _, tap_x, net = entry
                self.strip_out("p", tap_x, self.p_row + 0.6, self.p_row + 0.6, net)
                continue
            device, strips, gate = entry
            height = max(device["active"][1] - device["active"][0], 0.3)
            for strip_x, net in zip(device["strips"], strips):
                # run 0.1 um into the device, since the strips of a narrow finger start 0.02 um in
                self.strip_out("p", strip_x, self.p_row + 0.1, self.p_row + height / 2, net)
            self.gate(device, self.p_row + height, gate, True)
        return placed

    def place_nmos(self, devices, height, clearance=0.0):
        """Like place_pmos, hanging from a top edge height above the row's lowest point, with
        clearance more room between the row and its outer channel."""
        self.n_top = self.n_row + height
        end = self.lay_tracks("n", self.n_top + 0.5 + clearance, 1)
        self.vss_rail = (end - 0.1, end + 0.16)
        x = self.left
        placed = []
        for item in devices:
            x += item[-1]
            if item[0] == "tap":
                tap_x, tap_y = self.drawing.tap("ptap1", x, self.n_top - 1.2)
                self.strip_out("n", tap_x, tap_y, tap_y, "VSS")
                x += 1.2
                continue
            w, l, ng, strips, gate, _ = item
            bottom = self.n_top - max(w, 0.3)
            device = self.drawing.device("nmos", x, bottom, w * ng, l, ng=ng)
            placed.append(device)
            x = device["strips"][-1] + 0.15
            for strip_x, net in zip(device["strips"], strips):
                self.strip_out("n", strip_x, self.n_top - 0.1, (bottom + self.n_top) / 2, net)
            self.gate(device, bottom, gate, False)
        self.n_right = x
        return placed

    def strip_out(self, channel, x, edge, middle, net):
        """A source or drain strip out to its rail, to its line in the outer channel, or a via stack."""
        if net is None:
            return
        rail_net, rail = ("VDD", self.vdd_rail) if channel == "p" else ("VSS", self.vss_rail)
        if net == rail_net:
            self.drawing.strip(x, rail[0] if channel == "p" else rail[1], edge)
            return
        self.connect(channel, net, x, middle, edge)

    def gate(self, device, edge, net, up):
        """Gate contact (one bar when there are several fingers) and a Metal1 riser to its line."""
        fingers = device["fingers"]
        if len(fingers) > 1:
            # a thin poly bar with one contact, so that the gate carries little poly and no Metal1
            # bus lies along the row under other nets' links
            sign = 1 if up else -1
            for x1, x2 in fingers:
                self.drawing.rect("poly", x1, edge, x2, edge + sign * 0.32)
            self.drawing.rect("poly", fingers[0][0], edge + sign * 0.16, fingers[-1][1],
                              edge + sign * 0.32)
            finger = fingers[-1] if net in self.right_gates else fingers[0]
            x = (finger[0] + finger[1]) / 2
            bar_pads(self.drawing, [x], edge, up=up)
            self.drawing.rect("cont", x - 0.08, edge + sign * 0.25, x + 0.08, edge + sign * 0.41)
            self.drawing.rect("metal1", x - 0.18, edge + sign * 0.20, x + 0.18, edge + sign * 0.46)
            bus_y = edge + sign * 0.33
        elif net in self.poly_gates:
            x1, x2 = fingers[0]
            x = (x1 + x2) / 2
            bus_y = self.track_y[("g", net)]
            self.drawing.rect("poly", x1, edge, x2, bus_y)
            # the second device of the pair meets the first one's contact
            if any(abs(other - x) < 0.2 for other in self.points.get(("g", net), [])):
                return
            self.drawing.rect("poly", x - 0.15, bus_y - 0.15, x + 0.15, bus_y + 0.15)
            self.drawing.rect("cont", x - 0.08, bus_y - 0.08, x + 0.08, bus_y + 0.08)
            self.drawing.rect("metal1", x - 0.18, bus_y - 0.13, x + 0.18, bus_y + 0.13)
        else:
            x, bus_y = self.drawing.gate_contact(fingers[0], edge, up=up)
        self.connect("g", net, x, None, bus_y)

    def link(self, net, x, reach=(), channels="pgn"):
        """A Metal3 line at x through the net's lines in the channels given, its via stacks at x
        and the points y given."""
        ys = list(reach)
        for (channel, name), y in self.track_y.items():
            if name == net and channel in channels and (channel, name) in self.points:
                self.points[(channel, name)].append(x)
                self.drawing.via2(x, y)
                ys.append(y)
        ys += [y for at_x, y in self.direct.get(net, []) if abs(at_x - x) < 1e-6]
        self.drawing.wire("metal3", x, min(ys), x, max(ys), 0.2)

    def finish(self, rail_left=None):
        spans = {}
        for (channel, net), xs in self.points.items():
            y = self.track_y[(channel, net)]
            spans.setdefault((channel, y), []).append((min(xs), max(xs), net))
            # thin lines, filled out to the pads' width between vias too close to leave a legal notch
            if max(xs) - min(xs) > 1e-6:
                self.drawing.wire("metal2", min(xs), y, max(xs), y, 0.2)
            ordered = sorted(xs)
            for first, second in zip(ordered, ordered[1:]):
                if 1e-6 < second - first < 0.59:
                    self.drawing.wire("metal2", first, y, second, y, 0.38)
        for (channel, y), items in spans.items():
            items.sort()
            for (_, end, net), (start, _, other) in zip(items, items[1:]):
                assert start - end >= 0.6, f"{net} and {other} overlap on a line at y={y:.2f}"
        right = max(self.p_right, self.n_right) + 0.3
        rail_left = self.left - 0.6 if rail_left is None else rail_left
        self.drawing.rect("metal1", rail_left, self.vdd_rail[0], right, self.vdd_rail[1])
        self.drawing.rect("metal1", rail_left, self.vss_rail[0], right, self.vss_rail[1])
        return right


# the keep PMOS's well stays 1.8 um above the input pair's (NW.b1)
BAND_BASE = 12.8
BAND_LEFT = 0.1
# NWells of different nets keep 1.8 um of PWell between them (NW.b1)
WELL_GAP = 1.8 + 0.62

BAND_PMOS = [
    ("well", "middle", 0.0),
    (1.0, 0.5, 3, ["middle", "drive_low", "middle", "drive_low"], "drive_low", 0.0),  # XMP9A-C
    ("tap", "middle", 0.3),
    ("well", "VDD", WELL_GAP),
    (0.15, 2.0, 1, ["VDD", "middle"], "middle", 0.0),  # XMP8
    (0.15, 2.0, 2, ["VDD", "FB_OUT", "VDD"], "cmp", 0.3),  # XMP7A/B
    ("well", "cmp", WELL_GAP),
    ("tap", "cmp", 0.0),
    (1.0, 0.5, 2, ["follower_p", "cmp", "follower_p"], "drive_low", 0.3),  # XMP10A/B
    # 0.6 um past the well gap, so that the longer XMN11/XMN12 below clear XMN9
    ("well", "VDD", WELL_GAP + 0.6),
    (0.45, 0.3, 3, [None, "VDD", None, "VDD"], "follower_n", 0.0),  # XMP11, XMP12A/B
    (0.15, 0.13, 1, ["VDD", None], "decision", 0.3),  # XMP14
    # XMPH, its strips wired by hand, far enough off XMP14 for the pSD gap (pSD.b)
    (0.15, 0.13, 1, [None, None], "DISC", 0.36 + 0.31),
]
# NMOS: (w, l, ng, strips, gate, (own strip, PMOS device, its strip) to stand over, or a gap)
BAND_NMOS = [
    (1.0, 0.5, 1, ["middle", "FB_IN"], "FB_IN", (0, "XMP8", 1)),  # XMN7
    ("tap", "VSS", 1.6),
    (1.0, 0.5, 1, ["cmp", "follower_n"], "FB_IN", (0, "XMP10", 1)),  # XMN9
    # XMN11, XMN12A/B
    (0.6, 1.2, 3, ["follower_p", "VSS", "decision", "VSS"], "follower_p", (3, "XMP11", 3)),
    (0.3, 0.13, 1, ["VSS", "DISC"], "decision", (1, "XMP14", 1)),  # XMN14
    ("tap", "VSS", 0.3),
]
BAND_PMOS_NAMES = ["XMP9", "XMP8", "XMP7", "XMP10", "XMP11", "XMP14", "XMPH"]
_OFFSETS = {}


def strip_offsets(kind, w, l, ng):
    """x of a PCell's source and drain strips from its corner."""
    key = (kind, w, l, ng)
    if key not in _OFFSETS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": ng})
        metal = layout.layer(8, 0)
        _OFFSETS[key] = sorted({(shape.bbox().left + shape.bbox().right) / 2000
                                for shape in cell.shapes(metal).each()})
    return _OFFSETS[key]


def band_nmos(pmos_strips):
    """The NMOS row's gaps, each device standing over its PMOS partner where one is given."""
    rows = []
    x = BAND_LEFT
    for item in BAND_NMOS:
        if item[0] == "tap":
            rows.append(item)
            x += item[-1] + 1.2
            continue
        w, l, ng, nets, gate, place = item
        offsets = strip_offsets("nmos", w, l, ng)
        if isinstance(place, tuple):
            own, partner, strip = place
            gap = pmos_strips[partner][strip] - offsets[own] - x
        else:
            gap = place
        assert gap > 0.3 - 1e-6, (nets, gap)
        rows.append((w, l, ng, nets, gate, gap))
        x += gap + offsets[-1] + 0.15
    return rows


def draw_comparator(drawing, nets):
    """Loop amplifier, followers, decision mirrors, inverter and hysteresis in the band above the
    OTA."""
    band = Band(drawing, BAND_LEFT, BAND_BASE, {
        "p": [["middle", "FB_OUT", "follower_p"], ["drive_low"]],
        "g": [["drive_low", "follower_n"], ["FB_IN", "follower_p", "DISC"],
              ["middle", "cmp", "decision"]],
        "n": []})
    # XMP7's gate leaves from its right finger, nearer XMP10
    band.right_gates = {"cmp"}
    # the inverter's gates share one poly line across the channel, contacted on the decision
    # line, so that no Metal1 riser runs beside the DISC link
    band.poly_gates = {"decision"}
    placed = band.place_pmos(BAND_PMOS)
    devices = [entry[0] for entry in placed if entry[0] != "tap"]
    taps = {entry[2]: entry[1] for entry in placed if entry[0] == "tap"}
    pmos_devices = dict(zip(BAND_PMOS_NAMES, devices))
    pmos = {name: device["strips"] for name, device in pmos_devices.items()}
    nmos_devices = band.place_nmos(band_nmos(pmos), 1.0, clearance=0.6)
    mn7, mn9, mn12, mn14 = [device["strips"] for device in nmos_devices]
    mp9, mp10, mp11, mp14 = (pmos[name] for name in ("XMP9", "XMP10", "XMP11", "XMP14"))
    draw_keep_currents(drawing, band, nets, mp11[0], mn9[1])
    draw_hysteresis(drawing, band, nets, pmos_devices["XMPH"])

    # links between the channels, each at a strip of its net
    band.link("middle", mn7[0])
    band.link("FB_IN", mn7[1])
    band.link("drive_low", mp9[3])
    band.link("cmp", mp10[1])
    band.link("cmp", taps["cmp"])
    band.link("follower_n", mn9[1])
    band.link("follower_p", mn12[0])
    band.link("decision", mn12[2], channels="g")
    # DISC leaves XMP14 just under the row, above XMKP's gate
    disc_x, disc_y = mp14[1], band.p_row - 0.25
    drawing.strip(disc_x, disc_y, band.p_row + 0.1)
    drawing.via_stack(disc_x, disc_y)
    band.link("DISC", disc_x, [disc_y])
    draw_decision_row(drawing, band, pmos_devices)
    # cmp straight up from the cascodes, drive_low straight up from its sink
    cmp_x, cmp_y = nets["cmp_top"]
    band.link("cmp", cmp_x, [cmp_y], channels="g")
    drive_x, drive_y = nets["drive_low"]
    band.link("drive_low", drive_x, [drive_y], channels="g")
    band.finish(-0.6)

    drawing.label("metal2", pmos["XMP7"][1], band.track_y[("p", "FB_OUT")], "FB_OUT")
    drawing.label("metal2", (mn7[1] + mn9[0]) / 2, band.track_y[("g", "FB_IN")], "FB_IN")
    drawing.label("metal2", mp14[1] + 0.4, band.track_y[("g", "DISC")], "DISC")

    # the band's first VDD well joins the OTA's, tied by its tap
    well_left = pmos["XMP8"][0] - 0.15 - 0.31
    well_right = pmos["XMP7"][-1] + 0.15 + 0.31
    drawing.rect("nwell", well_left, PMOS_Y, well_right, band.p_row)
    return band


def draw_decision_row(drawing, band, devices):
    """The PMOS side of decision and XMP11's diode, kept off the channel.

    XMP11's drain joins its own gate contact in Metal1, and XMP12's drain reaches the top of
    XMP14's gate on Metal2 just over the row and runs on to XMPH's drain, so that decision crosses
    neither follower line. XMP14's poly runs on across the channel to XMN14 and meets the NMOS
    side there.
    """
    mirror = devices["XMP11"]
    top = band.p_row + max(mirror["active"][1] - mirror["active"][0], 0.3)
    follower_x = mirror["strips"][0]
    contact_x = sum(mirror["fingers"][0]) / 2
    bus = (top + 0.20, top + 0.46)
    drawing.strip(follower_x, band.p_row + 0.1, bus[1])
    drawing.rect("metal1", follower_x - 0.08, bus[0], contact_x, bus[1])

    decision_x = mirror["strips"][2]
    inverter = devices["XMP14"]
    gate_x, gate_y = drawing.gate_contact(inverter["fingers"][0], band.p_row + 0.3)
    drawing.via1(decision_x, band.p_row + 0.225)
    drawing.wire("metal2", decision_x, band.p_row + 0.225, decision_x, gate_y, 0.38)
    drawing.wire("metal2", decision_x, gate_y, gate_x, gate_y)
    drawing.via1(gate_x, gate_y)

    # the via sits low on XMPH's strip, clear of its gate pad
    switch_x = devices["XMPH"]["strips"][0]
    drawing.wire("metal2", gate_x, gate_y, switch_x, gate_y)
    drawing.wire("metal2", switch_x, band.p_row + 0.15, switch_x, gate_y, 0.38)
    drawing.via1(switch_x, band.p_row + 0.15)


def draw_keep_currents(drawing, band, nets, follower_p_x, follower_n_x):
    """XMKN over the NMOS row on follower_n and XMKP under the PMOS row on follower_p.

    Their long gates do not fit in the rows without pulling the mirror strips apart, so each one
    lies along its row with its drain on a follower strip or line, and only the static gate lines
    (VBN and VBP, brought up from the OTA on Metal3) run any distance.
    """
    # XMKN: drain on XMN9's follower_n strip, source up to the VSS rail
    # the poly clears the ends of the row's gates by 0.19 um
    keep_y = band.n_top + 0.48
    # the PCell's drain strip lies l + 0.59 um right of its corner
    length = 10.0
    keep = drawing.device("nmos", follower_n_x - length - 0.59, keep_y, 0.15, length)
    source_x, drain_x = keep["strips"]
    assert abs(drain_x - follower_n_x) < 1e-6
    drawing.strip(drain_x, band.n_top - 0.1, keep_y + 0.28)
    drawing.strip(source_x, keep_y + 0.02, band.vss_rail[1])

    # its gate contact hangs into the gap between the tap and XMN9, onto the VBN riser
    gate_x = follower_n_x - 6.9
    gate_y = keep_y - 0.29
    drawing.rect("poly", gate_x - 0.15, keep_y - 0.45, gate_x + 0.15, keep_y)
    drawing.rect("cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    drawing.rect("metal1", gate_x - 0.18, gate_y - 0.13, gate_x + 0.18, gate_y + 0.13)
    drawing.via_stack(gate_x, gate_y)
    bus_x, bus_y = nets["VBN"]
    drawing.via_stack(gate_x, bus_y)
    drawing.wire("metal3", gate_x, bus_y, gate_x, gate_y)
    drawing.wire("metal1", gate_x, bus_y, bus_x, bus_y, 0.26)

    # XMKP: at the left end of the VDD well, drain up to the follower_p line under XMP11's drain
    # strip, which does not come down, and source down to the VDD rail
    keep_y = band.vdd_rail[1] + 0.34
    keep = drawing.device("pmos", follower_p_x - 0.15, keep_y, 0.15, 3.0)
    drain_x, source_x = keep["strips"]
    drawing.strip(drain_x, keep_y + 0.02, band.track_y[("p", "follower_p")])
    drawing.via1(drain_x, band.track_y[("p", "follower_p")])
    band.points[("p", "follower_p")].append(drain_x)
    drawing.strip(source_x, band.vdd_rail[0], keep_y + 0.28)
    # the well runs on to the row well's end, where the hysteresis source's well joins it
    drawing.rect("nwell", drain_x - 0.46, keep_y - 0.31, band.p_right + 0.31, band.p_row)

    # the gate leaves on poly along the top of the device, above the drain pad and under the VDD
    # strip beside it, to a contact left of both in the gap between the wells and below the
    # follower_p line, where the VBP riser lands
    finger = keep["fingers"][0]
    gate_x = drain_x - 1.21
    gate_y = keep_y + 0.1
    drawing.rect("poly", finger[0] + 0.1, keep_y + 0.3, finger[0] + 0.4, keep_y + 0.58)
    drawing.rect("poly", gate_x - 0.15, keep_y + 0.40, finger[0] + 0.4, keep_y + 0.58)
    drawing.rect("poly", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, keep_y + 0.58)
    drawing.rect("cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    drawing.rect("metal1", gate_x - 0.18, gate_y - 0.13, gate_x + 0.18, gate_y + 0.13)
    drawing.via_stack(gate_x, gate_y)
    drawing.via2(gate_x, VBP_Y)
    drawing.wire("metal3", gate_x, VBP_Y, gate_x, gate_y)
    drawing.wire("metal2", nets["VBP"][0], VBP_Y, gate_x, VBP_Y)
    # XMPHS takes VBP from this riser
    nets["VBP"] = (gate_x, VBP_Y)


def draw_hysteresis(drawing, band, nets, switch):
    """XMPHS at the band's right end, turned so that its gate runs along x, its drain row just
    under the switch XMPH.

    Lying along the row, XMPHS would not fit beside XMKP, so it stands on its end across the VDD
    rail, clear of the input pair's well (NW.b1). Its drain row meets XMPH's source strip straight
    above, so hysteresis_source is hardly more than the two devices' own metal.
    """
    switch_x = switch["strips"][1]
    x = switch_x - 0.15
    assert x - 0.31 >= nets["tail_well"] + 1.8
    # its active 0.23 um under the row's, its poly 0.46 um under XMPH's gate
    bottom = band.p_row - 0.23 - 2.93
    source = drawing.turned_device("pmos", x, bottom, 1.0, 2.25)
    source_y, drain_y = source["rows"]
    right = source["active"][1]
    drawing.strip(switch_x, drain_y, band.p_row + 0.1)

    # source row up to the VDD rail, which crosses the gate
    drawing.rect("metal1", x + 0.3, source_y - 0.08, right, band.vdd_rail[0])
    drawing.rect("metal1", band.p_right, band.vdd_rail[0], right, band.vdd_rail[1])

    # gate from the left under the rail, on Metal2 from XMKP's VBP riser
    gate_y = bottom + 0.6
    assert source["gate"][0] + 0.15 <= gate_y <= band.vdd_rail[0] - 0.5
    drawing.rect("poly", x - 0.48, gate_y - 0.15, x - 0.18, gate_y + 0.15)
    drawing.rect("cont", x - 0.41, gate_y - 0.08, x - 0.25, gate_y + 0.08)
    drawing.rect("metal1", x - 0.46, gate_y - 0.18, x - 0.20, gate_y + 0.18)
    drawing.via1(x - 0.33, gate_y)
    riser_x = nets["VBP"][0]
    drawing.via2(riser_x, gate_y)
    drawing.wire("metal2", riser_x, gate_y, x - 0.33, gate_y)

    # well tap below, its buried layer 2.2 um from the pair's well (NBL.d)
    tap_x = nets["tail_well"] + 2.2 + 0.24
    tap_y = bottom - 0.3 - 1.2
    drawing.tap("ntap1", tap_x, tap_y)
    drawing.rect("metal1", tap_x + 0.18, tap_y + 1.0, right, source_y)

    # One well from the tap up to the row's top, as wide as the pair's well and the tap allow and at
    # least past the device's own well (no notch, NBL.b), since the extraction puts part of the
    # fringe of metal near a well edge on the substrate.
    drawing.rect("nwell", nets["tail_well"] + 1.82, tap_y - 0.24, max(tap_x + 1.44, right + 0.31),
                 band.p_top + 0.31)


def draw_discriminator(path):
    drawing = Drawing("discriminator")
    nets = {"vdd_rail": (6.40, 6.66)}
    draw_vbn_array(drawing, nets)
    draw_folded_cascodes(drawing, nets)
    draw_input_pair(drawing, nets)
    draw_mirror(drawing, nets)
    band = draw_comparator(drawing, nets)
    drawing.rect("metal1", TAIL_X - 0.4, nets["vdd_rail"][0], MIRROR_X + 1.9, nets["vdd_rail"][1])
    # the band's rails: VDD from the mirror well's tap, VSS down the left edge on Metal3
    drawing.rect("metal1", nets["vdd_tap"][0] - 0.15, nets["vdd_tap"][1], nets["vdd_tap"][0] + 0.15,
                 band.vdd_rail[1])
    vss_top = sum(band.vss_rail) / 2
    drawing.via_stack(-0.475, 2.0)
    drawing.via_stack(-0.475, vss_top)
    drawing.wire("metal3", -0.475, 2.0, -0.475, vss_top)
    drawing.label("metal1", TAIL_X, sum(nets["vdd_rail"]) / 2, "VDD")

    # substrate ties on the upper VSS rail, at the left edge and over the sinks
    tap_x, tap_y = drawing.tap("ptap1", 0.3, NMOS_Y)
    drawing.rect("metal1", tap_x - 0.15, VBN_TOP + 0.24, tap_x + 0.15, tap_y)
    tap_x, tap_y = drawing.tap("ptap1", 24.6, NMOS_Y)
    drawing.rect("metal1", tap_x - 0.15, VBN_TOP + 0.24, tap_x + 0.15, tap_y)
    drawing.write(path)
    return drawing


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=["trim_dac"])
    args = parser.parse_args(argv[1:])
    for cell in args.cells:
        draw = {"trim_dac": draw_trim_dac, "discriminator": draw_discriminator}[cell]
        drawing = draw(os.path.join(args.out, f"{cell}.gds"))
        box = drawing.top.dbbox()
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
