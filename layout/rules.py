#!/usr/bin/env python3
# ============================================================================
#  rules.py    latch-up and wide-line spacing margins of a GDS
# ============================================================================
"""Measures two of the kit's rules on a GDS and prints each as a margin in um.

    python3 layout/rules.py LAYOUT.gds [--lyp LAYER_PROPERTIES]

Positive margins are met. The layer numbers come from the kit's layer
properties ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp).
"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import numpy as np
import klayout.db as db

# ----------------------------------------------------------------------------
#  Rules
# ----------------------------------------------------------------------------

LATCHUP_REACH_UM = 20.0

# layer, width above, parallel run above, spacing
WIDE_SPACING = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# neighbours further than this beyond the spacing are not looked for
SEARCH_UM = 2.0

# edge and interior sampling of N+ shapes for the latch-up distance
EDGE_STEP_UM = 0.05
INTERIOR_STEP_UM = 0.5


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Layers
# ----------------------------------------------------------------------------

def default_lyp():
    root = os.environ.get("PDK_ROOT", "")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layers(path):
    """Maps each drawing layer name (Activ, Metal1, ...) to (layer, datatype)."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer properties {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if not name.endswith(".drawing") or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    needed = {"Activ", "pSD", "NWell", "Cont"} | {rule[0] for rule in WIDE_SPACING}
    missing = sorted(needed - set(layers))
    if missing:
        raise RuleError(f"layer properties {path} lack {', '.join(missing)}")
    return layers


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ----------------------------------------------------------------------------
#  LU.b: N+ outside an n-well within reach of a substrate tie
# ----------------------------------------------------------------------------

def sample_points(polygon, dbu):
    """Vertices, edge points and interior grid points of a polygon, in um."""
    points = []
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        steps = max(1, int(math.ceil(edge.length() * dbu / EDGE_STEP_UM)))
        for step in range(steps):
            fraction = step / steps
            points.append((x1 + fraction * (x2 - x1), y1 + fraction * (y2 - y1)))
    box = polygon.bbox()
    step = int(INTERIOR_STEP_UM / dbu)
    if box.width() > step or box.height() > step:
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
    return np.array(points, dtype=float) * dbu


def segments(shapes, dbu):
    rows = []
    for polygon in shapes.each():
        for edge in polygon.each_edge():
            rows.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def distance_to_segments(points, lines):
    """Smallest distance from each point to any segment, in um."""
    best = np.full(len(points), np.inf)
    for start in range(0, len(points), 2048):
        chunk = points[start:start + 2048]
        px = chunk[:, 0:1]
        py = chunk[:, 1:2]
        x1, y1, x2, y2 = (lines[:, k][None, :] for k in range(4))
        dx = x2 - x1
        dy = y2 - y1
        length = dx * dx + dy * dy
        t = np.where(length > 0, ((px - x1) * dx + (py - y1) * dy) / np.where(length > 0, length, 1), 0)
        t = np.clip(t, 0.0, 1.0)
        distance = np.hypot(px - (x1 + t * dx), py - (y1 + t * dy))
        best[start:start + len(chunk)] = distance.min(axis=1)
    return best


def latchup_margin(layout, top, layers):
    dbu = layout.dbu
    active = region(layout, top, layers, "Activ")
    implant = region(layout, top, layers, "pSD")
    well = region(layout, top, layers, "NWell")
    contact = region(layout, top, layers, "Cont")

    n_plus = (active - implant) - well
    ties = ((active & implant) - well).interacting(contact)
    if n_plus.is_empty():
        raise RuleError("no N+ area outside an n-well, so LU.b has nothing to measure")
    if ties.is_empty():
        return -math.inf, None

    lines = segments(ties, dbu)
    worst = 0.0
    where = None
    for polygon in n_plus.each():
        points = sample_points(polygon, dbu)
        # N+ and the ties are disjoint, so the edge distance is the distance
        distance = distance_to_segments(points, lines)
        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst = float(distance[index])
            where = tuple(points[index])
    return LATCHUP_REACH_UM - worst, where


# ----------------------------------------------------------------------------
#  Wide-line spacing
# ----------------------------------------------------------------------------

def wide_spacing_margin(layout, top, layers, name, width, run, spacing):
    """Smallest space beside lines wider than width over a run above run,
    less the spacing; None where no such pair lies within the search."""
    dbu = layout.dbu
    metal = region(layout, top, layers, name)
    half = int(round(width / 2 / dbu))
    best = None
    where = None
    # opening by half the width plus one grid step keeps parts wider than width
    wide_parts = metal.sized(-(half + 1)).sized(half + 1) & metal
    for polygon in metal.interacting(wide_parts).each():
        single = db.Region(polygon)
        wide = wide_parts & single
        search = int(round((spacing + SEARCH_UM) / dbu))
        others = (metal - single).interacting(wide.sized(search))
        if others.is_empty():
            continue
        pairs = wide.separation_check(others, search, False, db.Region.Euclidian, None,
                                      int(round(run / dbu)) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if best is None or distance < best:
                best = distance
                where = (pair.first.p1.x * dbu, pair.first.p1.y * dbu)
    if best is None:
        return None, None
    return best - spacing, where


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def measure(gds, lyp):
    layers = read_layers(lyp)
    layout, top = read_layout(gds)
    metals = sorted({rule[0] for rule in WIDE_SPACING})
    if all(region(layout, top, layers, name).is_empty() for name in metals):
        raise RuleError(f"no shape on {', '.join(metals)}, so the spacing has nothing to measure")
    results = {}
    results["lu_b"] = latchup_margin(layout, top, layers)
    wide = []
    for name, width, run, spacing in WIDE_SPACING:
        margin, where = wide_spacing_margin(layout, top, layers, name, width, run, spacing)
        wide.append((name, width, run, spacing, margin, where))
    results["wide"] = wide
    return results


def report(results):
    lines = []
    margin, where = results["lu_b"]
    lines.append(f"lu_b_margin_um = {margin:.3f}")
    if where is not None:
        lines.append(f"# farthest N+ point from a substrate tie at ({where[0]:.3f}, {where[1]:.3f}) um")

    worst = None
    for name, width, run, spacing, margin, where in results["wide"]:
        label = f"{name.lower()}_w{width:g}_run{run:g}"
        if margin is None:
            lines.append(f"# {label}: no line wider than {width:g} um with a neighbour within "
                         f"{spacing + SEARCH_UM:g} um over a run above {run:g} um")
            continue
        lines.append(f"# {label}: margin {margin:.3f} um against {spacing:g} um at "
                     f"({where[0]:.3f}, {where[1]:.3f}) um")
        if worst is None or margin < worst:
            worst = margin
    if worst is None:
        lines.append("wide_space_margin_um = none")
    else:
        lines.append(f"wide_space_margin_um = {worst:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--lyp", default=default_lyp())
    arguments = parser.parse_args(argv)
    try:
        results = measure(arguments.gds, arguments.lyp)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
