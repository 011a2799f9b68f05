#!/usr/bin/env python3
"""Our own measurement of LU.b and the wide-line spacing rules on a GDS: layout_rules.py GDS [TOPCELL]."""
import pathlib
import sys

import gdstk
import numpy as np

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
TIE_REACH = 20.0

# (layer name, GDS layer, width above which a line is wide, parallel run above which it counts, space)
WIDE_RULES = [("M1.e", (8, 0), 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"M{n}.e", (layer, 0), 0.39, 1.0, 0.24) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))]
WIDE_RULES += [(f"M{n}.f", (layer, 0), 10.0, 10.0, 0.6) for n, layer in ((1, 8), (2, 10), (3, 30), (4, 50), (5, 67))]
WIDE_RULES += [("TM2.bR", (134, 0), 5.0, 50.0, 5.0)]

GRID = 0.001


class Unreadable(Exception):
    pass


def load(path, top=None):
    """The top cell's polygons by (layer, datatype), flattened."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unreadable(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain RuntimeError or OSError on a broken stream
        raise Unreadable(f"{path} is no readable GDS: {error}") from None
    tops = library.top_level()
    if top:
        tops = [cell for cell in tops if cell.name == top]
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells{' named ' + top if top else ''}, not one")
    cell = tops[0].copy(tops[0].name + "_flat").flatten()
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return tops[0].name, shapes


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


# LU.b

def latchup(shapes):
    """N+ Activ outside NWell farther than TIE_REACH from every contacted p+ tap outside NWell."""
    activ, psd, wells = shapes.get(ACTIV, []), shapes.get(PSD, []), shapes.get(NWELL, [])
    outside = gdstk.boolean(activ, wells, "not", precision=GRID)
    nplus = gdstk.boolean(outside, psd, "not", precision=GRID)
    pplus = gdstk.boolean(outside, psd, "and", precision=GRID)
    contacts = shapes.get(CONT, [])
    ties = [tap for tap in pplus if gdstk.boolean([tap], contacts, "and", precision=GRID)]
    if not nplus:
        return [], "no N+ Activ outside NWell"
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.01, precision=GRID) if ties else []
    beyond = gdstk.boolean(nplus, reach, "not", precision=GRID)
    found = []
    for part in beyond:
        if part.area() > GRID * GRID:
            (x0, y0), (x1, y1) = part.bounding_box()
            found.append(f"LU.b: N+ Activ at ({x0:.2f}, {y0:.2f})-({x1:.2f}, {y1:.2f}) lies over {TIE_REACH:g} um "
                         "from every substrate tie")
    return found, f"{len(nplus)} N+ areas, {len(ties)} substrate ties"


# wide-line spacing

def edges(polygons):
    """Axis-parallel edges as rows (position, low, high, normal), split into vertical and horizontal."""
    vertical, horizontal = [], []
    for polygon in polygons:
        points = polygon.points
        if polygon.area() <= 0:
            continue
        if signed_area(points) < 0:
            points = points[::-1]
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            if abs(x0 - x1) < GRID / 2 and abs(y0 - y1) >= GRID / 2:
                # counter-clockwise, so the outside lies to the right of travel
                vertical.append((x0, min(y0, y1), max(y0, y1), 1 if y1 > y0 else -1))
            elif abs(y0 - y1) < GRID / 2 and abs(x0 - x1) >= GRID / 2:
                horizontal.append((y0, min(x0, x1), max(x0, x1), 1 if x1 < x0 else -1))
            elif abs(x0 - x1) >= GRID / 2 and abs(y0 - y1) >= GRID / 2:
                raise Unreadable(f"an edge at ({x0:.3f}, {y0:.3f}) is neither horizontal nor vertical")
    return np.array(vertical, float).reshape(-1, 4), np.array(horizontal, float).reshape(-1, 4)


def signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))


def on_boundary(wide, boundary):
    """The parts of the wide line's edges that are edges of the merged metal too."""
    kept = []
    for position, low, high, normal in wide:
        same = boundary[(np.abs(boundary[:, 0] - position) < GRID / 2) & (boundary[:, 3] == normal)]
        for _, other_low, other_high, _ in same:
            start, end = max(low, other_low), min(high, other_high)
            if end - start > GRID / 2:
                kept.append((position, start, end, normal))
    return np.array(kept, float).reshape(-1, 4)


def facing(wide, boundary, space, run):
    """Pairs of a wide edge and a metal edge that faces it closer than space over more than run."""
    found = []
    order = np.argsort(boundary[:, 0])
    boundary = boundary[order]
    for position, low, high, normal in wide:
        if normal > 0:
            first, last = np.searchsorted(boundary[:, 0], [position + GRID / 2, position + space - GRID / 2])
        else:
            first, last = np.searchsorted(boundary[:, 0], [position - space + GRID / 2, position - GRID / 2])
        near = boundary[first:last]
        near = near[near[:, 3] == -normal]
        overlap = np.minimum(near[:, 2], high) - np.maximum(near[:, 1], low)
        for other, length in zip(near[overlap > run], overlap[overlap > run]):
            found.append((position, other[0], max(low, other[1]), length))
    return found


def wide_spacing(shapes):
    findings, checked = [], []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = merge(shapes.get(layer, []))
        if not metal:
            continue
        checked.append(rule)
        half = width / 2 + 2 * GRID
        core = gdstk.offset(metal, -half, join="miter", precision=GRID)
        wide = gdstk.offset(core, half, join="miter", precision=GRID) if core else []
        if not wide:
            continue
        metal_vertical, metal_horizontal = edges(metal)
        wide_vertical, wide_horizontal = edges(wide)
        for axis, wide_edges, metal_edges in (("x", wide_vertical, metal_vertical), ("y", wide_horizontal, metal_horizontal)):
            for position, other, start, length in facing(on_boundary(wide_edges, metal_edges), metal_edges, space, run):
                gap = abs(other - position)
                where = (min(position, other), start) if axis == "x" else (start, min(position, other))
                findings.append(f"{rule}: space {gap:.3f} um beside a line wider than {width:g} um, over a "
                                f"{length:.2f} um run at ({where[0]:.2f}, {where[1]:.2f}); at least {space:g} um")
    return list(dict.fromkeys(findings)), checked


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: layout_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        name, shapes = load(argv[1], argv[2] if len(argv) == 3 else None)
        latch, counted = latchup(shapes)
        spacing, checked = wide_spacing(shapes)
    except Unreadable as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for line in latch + spacing:
        print(line)
    print(f"layout_rules: {name}: LU.b {len(latch)} violations ({counted}); wide-line spacing "
          f"{len(spacing)} violations ({', '.join(checked) or 'no metal'})")
    return 1 if latch or spacing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
