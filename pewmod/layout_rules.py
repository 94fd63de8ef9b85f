"""Two of the ihp-sg13g2 rules measured on a drawn GDS: the substrate-tie distance and wide-metal spacing.

Usage: python3 -m pewmod.layout_rules LAYOUT.gds [--top CELL] [--layer-map sg13g2.lyp]
"""

import argparse
import bisect
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 256

WideRule = namedtuple("WideRule", "name layer width_um run_um space_um exclude")

# The width and the run must be exceeded, the space met or exceeded (the kit's rules M1.e, M1.f,
# Mn.e, Mn.f and TM2.bR). TopMetal2 leaves inductor windings out of the wide part.
WIDE_RULES = [
    WideRule("m1_e", "Metal1", 0.3, 1.0, 0.22, None),
    WideRule("m1_f", "Metal1", 10.0, 10.0, 0.6, None),
    *[WideRule(f"m{n}_e", f"Metal{n}", 0.39, 1.0, 0.24, None) for n in range(2, 6)],
    *[WideRule(f"m{n}_f", f"Metal{n}", 10.0, 10.0, 0.6, None) for n in range(2, 6)],
    WideRule("tm2_br", "TopMetal2", 5.0, 50.0, 5.0, "IND"),
]

FEOL_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub"]


class RuleError(Exception):
    """The check cannot run: missing or unreadable layout, top cell or layer map entry."""


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found (or pass --layer-map)")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    """Layer name (Activ.drawing, nSD.block, ...) to (layer, datatype), from a KLayout layer properties file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the layer map ({error.strerror})") from None
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<\s]+)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if not layers:
        raise RuleError(f"{path}: no layer entries")
    return layers


def layer_number(layers, name):
    full = name if "." in name else f"{name}.drawing"
    if full not in layers:
        raise RuleError(f"the layer map has no entry {full}")
    return layers[full]


def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the layout ({str(error).splitlines()[0]})") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells; name one with --top")
        cell = layout.cell(tops[0])
    return layout, cell


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius):
    """A polygon about the origin whose sides touch a circle of the radius: it holds the whole circle."""
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def grown(shapes, radius):
    """Every point within radius (dbu) of shapes."""
    if radius <= 0:
        return shapes.dup()
    result = shapes.minkowski_sum(disk(radius))
    result.merge()
    return result


# ---- LU.b

def tie_distance(layout, cell, layers):
    """Violations and the largest distance (um) from any part of N+ Activ outside NWell to a substrate tie."""
    dbu = layout.dbu
    activ, psd, nsd_block, nwell, pwell_block, digisub = (
        region(layout, cell, layer_number(layers, name)) for name in FEOL_LAYERS)

    # regions as the kit's deck derives them
    chip = db.Region(cell.bbox())
    digisub_rim = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_rim
    n_active = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell

    if n_active.is_empty():
        return 0, 0.0
    limit = round(TIE_DISTANCE_UM / dbu)
    if ties.is_empty():
        return n_active.count(), math.inf

    outside = n_active - grown(ties, limit)
    violations = n_active.interacting(outside).count() if not outside.is_empty() else 0

    # largest distance by bisection on the grown ties, to one database unit
    low, high = 0, limit
    if violations:
        box = cell.bbox()
        high = math.ceil(math.hypot(box.width(), box.height())) + 1
    elif (n_active - ties).is_empty():
        return 0, 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if (n_active - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * dbu


# ---- wide-metal spacing

def _left_normal(edge):
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    return -dy / length, dx / length


def _direction(edge):
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    return round(dx / length, 9), round(dy / length, 9)


def _free_run(metal, gap_points, start, end, along, origin):
    """Longest stretch of [start, end] (dbu along the edge) where no metal lies inside the gap."""
    inside = metal & db.Region(db.Polygon([db.Point(round(x), round(y)) for x, y in gap_points]))
    blocked = []
    for polygon in inside.each():
        offsets = [(point.x - origin[0]) * along[0] + (point.y - origin[1]) * along[1]
                   for point in polygon.each_point_hull()]
        blocked.append((min(offsets), max(offsets)))
    best, position = 0.0, start
    for low, high in sorted(blocked) + [(end, end)]:
        if low > position:
            best = max(best, min(low, end) - position)
        position = max(position, high)
        if position >= end:
            break
    return best


def wide_spacing(layout, cell, layers, rule):
    """Violations and the smallest space (um) beside a wide part with a parallel run over the rule's."""
    dbu = layout.dbu
    metal = region(layout, cell, layer_number(layers, rule.layer))
    exclude = region(layout, cell, layer_number(layers, rule.exclude)) if rule.exclude else db.Region()
    half = round(rule.width_um / dbu / 2)
    wide = (metal - exclude).sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, math.inf
    space, run, window = rule.space_um / dbu, rule.run_um / dbu, 2 * rule.space_um / dbu

    # facing edges: antiparallel, the other metal on the wide part's outer side
    targets = wide.edges() & metal.edges()
    groups = {}
    for edge in metal.edges().each():
        normal = _left_normal(edge)
        groups.setdefault(_direction(edge), []).append((normal, edge))
    sorted_groups = {}
    for key, members in groups.items():
        normal = members[0][0]
        keyed = sorted(((normal[0] * e.p1.x + normal[1] * e.p1.y, e) for _, e in members), key=lambda item: item[0])
        sorted_groups[key] = (normal, [k for k, _ in keyed], [e for _, e in keyed])

    markers, smallest = db.Region(), math.inf
    for edge in targets.each():
        along = (edge.dx() / edge.length(), edge.dy() / edge.length())
        outward = _left_normal(edge)
        opposite = (round(-along[0], 9) + 0.0, round(-along[1], 9) + 0.0)
        if opposite not in sorted_groups:
            continue
        normal, keys, candidates = sorted_groups[opposite]
        position = normal[0] * edge.p1.x + normal[1] * edge.p1.y
        first = bisect.bisect_left(keys, position - window)
        last = bisect.bisect_right(keys, position)
        origin = (edge.p1.x, edge.p1.y)
        for other in candidates[first:last]:
            distance = outward[0] * (other.p1.x - origin[0]) + outward[1] * (other.p1.y - origin[1])
            if not 0 < distance < window:
                continue
            offsets = sorted((along[0] * (p.x - origin[0]) + along[1] * (p.y - origin[1])) for p in (other.p1, other.p2))
            start, end = max(0.0, offsets[0]), min(edge.length(), offsets[1])
            if end - start <= run:
                continue
            corners = [(origin[0] + along[0] * t + outward[0] * h, origin[1] + along[1] * t + outward[1] * h)
                       for t, h in ((start, 0), (end, 0), (end, distance), (start, distance))]
            if _free_run(metal, corners, start, end, along, origin) <= run:
                continue
            smallest = min(smallest, distance)
            if distance < space:
                markers.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in corners]))
    markers.merge()
    return markers.count(), smallest * dbu


def check(path, top=None, layer_map=None):
    """Rule figures in order, as (name, value) pairs, and the total count of violations."""
    layers = read_layer_map(layer_map or default_layer_map())
    for name in FEOL_LAYERS + [rule.layer for rule in WIDE_RULES] + ["IND"]:
        layer_number(layers, name)
    layout, cell = read_layout(path, top)

    figures, violations = [], 0
    count, worst = tie_distance(layout, cell, layers)
    figures += [("lu_b_violations", count), ("lu_b_worst_um", worst)]
    violations += count
    for rule in WIDE_RULES:
        count, worst = wide_spacing(layout, cell, layers, rule)
        figures += [(f"{rule.name}_violations", count), (f"{rule.name}_min_space_um", worst)]
        violations += count
    return figures, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a drawn ihp-sg13g2 GDS")
    parser.add_argument("layout")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--layer-map", help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    arguments = parser.parse_args(argv)
    try:
        figures, violations = check(arguments.layout, arguments.top, arguments.layer_map)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if violations:
        print(f"layout_rules: {violations} violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
