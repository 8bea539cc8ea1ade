"""Latch-up reach of a drawn block: how far each part of its N+ active lies from a substrate tie."""

import argparse
import math
import sys

import numpy as np

from .waveform import MeasureError

# LU.b of the kit's layout rules, asked of every part of the N+ active
REACH_UM = 20.0
GRID_UM = 0.05

# layers of the kit (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def box_distance(xs, ys, box):
    """Distance from points to an axis-parallel box (x1, y1, x2, y2), zero inside it."""
    x1, y1, x2, y2 = box
    dx = np.maximum(np.maximum(x1 - xs, xs - x2), 0.0)
    dy = np.maximum(np.maximum(y1 - ys, ys - y2), 0.0)
    return np.hypot(dx, dy)


def farthest(nplus, ties, grid=GRID_UM):
    """The part of N+ active farthest from its nearest tie: (distance, x, y), in um.

    Each box is sampled on a grid of the given pitch, edges included, so the true worst lies at
    most grid / sqrt(2) beyond the returned distance.
    """
    if not ties:
        raise MeasureError("the layout has no substrate tie")
    if not nplus:
        raise MeasureError("the layout has no N+ active outside the wells")
    worst = (-1.0, 0.0, 0.0)
    for x1, y1, x2, y2 in nplus:
        if x2 <= x1 or y2 <= y1:
            raise MeasureError(f"empty N+ box {(x1, y1, x2, y2)}")
        xs = np.linspace(x1, x2, max(2, math.ceil((x2 - x1) / grid) + 1))
        ys = np.linspace(y1, y2, max(2, math.ceil((y2 - y1) / grid) + 1))
        xs, ys = np.meshgrid(xs, ys)
        nearest = np.min([box_distance(xs, ys, tie) for tie in ties], axis=0)
        index = np.unravel_index(np.argmax(nearest), nearest.shape)
        if nearest[index] > worst[0]:
            worst = (float(nearest[index]), float(xs[index]), float(ys[index]))
    return worst


def within_reach(nplus, ties, reach=REACH_UM, grid=GRID_UM):
    """True when no part of the N+ active can lie beyond the reach, the grid's error included."""
    distance = farthest(nplus, ties, grid)[0]
    return distance + grid / math.sqrt(2) <= reach


def read_gds(path):
    """N+ active and substrate ties of a GDS's top cell, as boxes in um (needs KLayout's module)."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: {error}") from error
    top = layout.top_cell()
    if top is None:
        raise MeasureError(f"{path}: no top cell")

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            raise MeasureError(f"{path}: no layer {pair[0]}/{pair[1]}")
        return db.Region(top.begin_shapes_rec(index))

    active, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    scale = layout.dbu

    def boxes(found):
        result = []
        for polygon in found.each():
            for part in polygon.decompose_trapezoids():
                if not part.is_box():
                    raise MeasureError(f"{path}: N+ active or tie is not rectilinear at {part.bbox()}")
                box = part.bbox()
                result.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
        return result

    return boxes(active - psd - nwell), boxes((active & psd) - nwell)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        nplus, ties = read_gds(path)
        distance, x, y = farthest(nplus, ties)
        verdict = "met" if within_reach(nplus, ties) else "MISSED"
        print(f"{path}: farthest N+ active {distance:.2f} um from a substrate tie at ({x:.2f}, {y:.2f}),"
              f" {len(ties)} ties, limit {REACH_UM:g} um: {verdict}")
        if verdict != "met":
            status = 1
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
