"""Measures two of the kit's layout rules on a drawn GDS: the substrate-tie
distance of N+ areas (LU.b) and the space beside wide metal lines."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

import klayout.db as db

# GDS layers of SG13G2
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_LIMIT_UM = 20.0
SAMPLE_STEP_UM = 0.1


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float   # lines wider than this
    run_um: float     # over a common run longer than this
    space_um: float   # need at least this space


WIDE_RULES = (
    WideRule("m1_wide", ("Metal1",), 0.30, 1.0, 0.22),
    WideRule("m2_m5_wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("m1_m5_wide10", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    WideRule("tm2_wide", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class LayoutRuleError(Exception):
    pass


def load(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutRuleError(f"cannot read {path}: {error}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise LayoutRuleError(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutRuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.b
def sample_points(region, step):
    """Vertices, edge points and an inner grid of every polygon, in dbu."""
    points = []
    step = max(1, int(round(step)))
    for polygon in region.each():
        for point in polygon.each_point_hull():
            points.append((point.x, point.y))
        for edge in polygon.each_edge():
            length = edge.length()
            count = max(1, length // step)
            for k in range(1, count):
                points.append((edge.p1.x + (edge.p2.x - edge.p1.x) * k / count,
                               edge.p1.y + (edge.p2.y - edge.p1.y) * k / count))
        box = polygon.bbox()
        for x in range(box.left + step // 2, box.right, step):
            for y in range(box.bottom + step // 2, box.top, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
    return np.array(points, dtype=float)


def distance_to_edges(points, edges):
    """Shortest distance from each point to a set of segments, in dbu."""
    ax, ay, bx, by = (edges[:, k] for k in range(4))
    dx, dy = bx - ax, by - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    best = np.full(len(points), np.inf)
    for start in range(0, len(points), 2048):
        chunk = points[start:start + 2048]
        px = chunk[:, 0:1]
        py = chunk[:, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        gap = np.hypot(px - ax - t * dx, py - ay - t * dy)
        best[start:start + 2048] = gap.min(axis=1)
    return best


def lu_b(layout, top, step_um=SAMPLE_STEP_UM):
    """Largest distance in um from any part of an N+ area outside a well to a
    contacted P+ substrate tie, and where it is; None with no N+ area."""
    activ = flat(layout, top, ACTIV)
    if activ is None or activ.is_empty():
        raise LayoutRuleError("no Activ (1/0) in the layout, so LU.b cannot be measured")
    psd = flat(layout, top, PSD) or db.Region()
    nwell = flat(layout, top, NWELL) or db.Region()
    cont = flat(layout, top, CONT) or db.Region()

    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if n_plus.is_empty():
        return None, None
    if ties.is_empty():
        raise LayoutRuleError("N+ areas outside a well but no contacted substrate tie")

    points = sample_points(n_plus, step_um / layout.dbu)
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges()], dtype=float)
    distance = distance_to_edges(points, edges)
    worst = int(np.argmax(distance))
    where = (points[worst][0] * layout.dbu, points[worst][1] * layout.dbu)
    return float(distance[worst]) * layout.dbu, where


# WIDE METAL SPACING
def wide_space(layout, top, rule):
    """Smallest space in um beside the rule's wide lines over its run, and the
    count of spaces under the rule's limit; None where no line is that wide or
    no neighbour lies within reach."""
    smallest = None
    violations = 0
    run = int(round(rule.run_um / layout.dbu)) + 1
    reach = int(round(max(4 * rule.space_um, 2.0) / layout.dbu))
    limit = rule.space_um / layout.dbu
    half = int(round(rule.width_um / 2 / layout.dbu)) + 1
    for name in rule.layers:
        metal = flat(layout, top, METALS[name])
        if metal is None or metal.is_empty():
            continue
        wide = metal.sized(-half).sized(half) & metal
        for part in wide.each():
            piece = db.Region(part)
            others = metal.not_interacting(piece)
            pairs = piece.separation_check(others, reach, False, db.Region.Projection,
                                           None, run, None)
            for pair in pairs.each():
                space = pair.distance()
                smallest = space if smallest is None else min(smallest, space)
                if space < limit - 0.5:
                    violations += 1
    return (None if smallest is None else smallest * layout.dbu), violations


def measure(path, cell=None):
    layout, top = load(path, cell)
    if flat(layout, top, METALS["Metal1"]) is None:
        raise LayoutRuleError("no Metal1 (8/0) in the layout")
    figures = {}
    failures = []

    distance, where = lu_b(layout, top)
    figures["lu_b_max_distance_um"] = distance
    if distance is not None and distance > LU_LIMIT_UM:
        failures.append(f"LU.b: N+ at ({where[0]:.2f}, {where[1]:.2f}) lies {distance:.2f} um "
                        f"from the nearest substrate tie (limit {LU_LIMIT_UM:g} um)")

    for rule in WIDE_RULES:
        space, violations = wide_space(layout, top, rule)
        figures[f"{rule.name}_min_space_um"] = space
        figures[f"{rule.name}_violations"] = violations
        if violations:
            failures.append(f"{rule.name}: {violations} space(s) under {rule.space_um:g} um beside "
                            f"lines wider than {rule.width_um:g} um over a run above {rule.run_um:g} um")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="top cell, where the file holds several")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            figures, failures = measure(path, args.cell)
        except LayoutRuleError as error:
            print(f"{path}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"# {path}")
        for name, value in figures.items():
            if value is None:
                text = "none"
            elif isinstance(value, int):
                text = str(value)
            else:
                text = f"{value:.3f}"
            print(f"{name} = {text}")
        for failure in failures:
            print(f"FAIL {failure}")
        if failures:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
