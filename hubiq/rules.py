"""Latch-up tie distance and wide-metal spacing on a GDS, printed as figures."""
import argparse
import math
import os
import re
import sys

import numpy as np
import pya

LU_LIMIT = 20.0
SAMPLE_STEP = 0.05

# (layer, width above, parallel run above, least space, search window), all in um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22, 1.0),
    ("Metal1", 10.0, 10.0, 0.6, 1.0),
    ("Metal2", 0.39, 1.0, 0.24, 1.0),
    ("Metal2", 10.0, 10.0, 0.6, 1.0),
    ("Metal3", 0.39, 1.0, 0.24, 1.0),
    ("Metal3", 10.0, 10.0, 0.6, 1.0),
    ("Metal4", 0.39, 1.0, 0.24, 1.0),
    ("Metal4", 10.0, 10.0, 0.6, 1.0),
    ("Metal5", 0.39, 1.0, 0.24, 1.0),
    ("Metal5", 10.0, 10.0, 0.6, 1.0),
    ("TopMetal2", 5.0, 50.0, 5.0, 5.0),
]
LAYER_NAMES = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def default_layer_table():
    root = os.environ.get("KLAYOUT_PATH") or os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    return os.path.join(root, "tech", "sg13g2.lyp")


def read_layer_table(path):
    """Layer and datatype of each drawing layer, from the kit's layer properties
    (IHP SG13G2 KLayout layer properties, sg13g2.lyp)."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no layer map")
    text = open(path, encoding="utf-8").read()
    found = {}
    for name, layer, datatype in re.findall(
            r"<name>\s*([A-Za-z0-9]+)\.drawing\s*</name>\s*<source>\s*(\d+)/(\d+)", text):
        found.setdefault(name, (int(layer), int(datatype)))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"{path}: no drawing layer for {', '.join(missing)}")
    return found


def load(gds, cell_name, layer_table):
    if not os.path.isfile(gds):
        raise RuleError(f"{gds}: no such GDS")
    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleError(f"{gds}: unreadable ({error})") from error
    if not layout.has_cell(cell_name):
        raise RuleError(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    regions = {}
    for name in LAYER_NAMES:
        index = layout.find_layer(*layer_table[name])
        region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


# LU.b

def sample_points(polygon, dbu):
    """Points on a grid of SAMPLE_STEP over a polygon, its corners included."""
    points = [np.array([[p.x, p.y] for p in polygon.each_point_hull()], dtype=float) * dbu]
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        xs = np.linspace(box.left, box.right, max(2, math.ceil(box.width() * dbu / SAMPLE_STEP) + 1))
        ys = np.linspace(box.bottom, box.top, max(2, math.ceil(box.height() * dbu / SAMPLE_STEP) + 1))
        grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        if not part.is_box():
            grid = np.array([g for g in grid if part.inside(pya.Point(round(g[0]), round(g[1])))])
        if len(grid):
            points.append(grid * dbu)
    return np.vstack(points)


def distance_to_segments(points, segments):
    """Least distance from each point to a set of segments (x0, y0, x1, y1)."""
    best = np.full(len(points), np.inf)
    start, vector = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length2 = np.maximum((vector ** 2).sum(axis=1), 1e-18)
    for chunk in range(0, len(points), 20000):
        p = points[chunk:chunk + 20000, None, :]
        t = np.clip(((p - start) * vector).sum(axis=2) / length2, 0.0, 1.0)
        nearest = start + t[..., None] * vector
        best[chunk:chunk + 20000] = np.sqrt(((p - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def latch_up(regions, dbu):
    outside = regions["Activ"] - regions["NWell"]
    n_plus = outside - regions["pSD"]
    ties = outside & regions["pSD"]
    areas = list(n_plus.each())
    if not areas:
        raise RuleError("no N+ area outside an n-well: LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ outside an n-well)")
    segments = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], dtype=float) * dbu
    worst, violations = 0.0, 0
    for area in areas:
        far = distance_to_segments(sample_points(area, dbu), segments).max()
        worst = max(worst, far)
        violations += far > LU_LIMIT
    return worst, violations


# wide-metal spacing

def borders(edge, polygons):
    """True where the edge lies on the boundary of one of the polygons."""
    mid = pya.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    norm = math.hypot(dx, dy) or 1.0
    for side in (1, -1):
        probe = pya.Point(round(mid.x - side * 2 * dy / norm), round(mid.y + side * 2 * dx / norm))
        for polygon in polygons:
            if polygon.bbox().contains(probe) and polygon.inside(probe):
                return True
    return False


def wide_spacing(region, dbu, width, run, space, window):
    half = int(round(width / 2 / dbu))
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return None, 0
    polygons = list(wide.each())
    pairs = region.space_check(int(round((space + window) / dbu)), False, pya.Region.Projection,
                         None, int(round(run / dbu)) + 1, None)
    worst, violations = None, 0
    for pair in pairs.each():
        if not (borders(pair.first, polygons) or borders(pair.second, polygons)):
            continue
        distance = pair.distance() * dbu
        worst = distance if worst is None else min(worst, distance)
        violations += distance < space - 1e-9
    return worst, violations


def check_netlist(path, cell_name):
    """The extracted netlist that the other benches simulate must come from the same cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell_name)}\b", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(open(path).read()):
        raise RuleError(f"{path}: no subcircuit {cell_name}")


def measure(gds, cell_name, layer_table_path):
    dbu, regions = load(gds, cell_name, read_layer_table(layer_table_path))
    figures, notes = {}, []
    worst, violations = latch_up(regions, dbu)
    figures["lub_worst_um"] = round(worst, 3)
    figures["lub_violations"] = violations
    total = 0
    for layer, width, run, space, window in WIDE_RULES:
        name = f"{layer.lower()}_{'wide10' if width >= 10 else 'wide'}_space_um"
        worst, violations = wide_spacing(regions[layer], dbu, width, run, space, window)
        total += violations
        if worst is None:
            notes.append(f"{layer}: no line wider than {width} um with a neighbour within "
                         f"{space + window:g} um over {run:g} um")
        else:
            figures[name] = round(worst, 4)
    figures["spacing_violations"] = total
    return figures, notes


# text cases: one rectangle a line, "rect LAYER x0 y0 x1 y1" in um, after "cell NAME"

def read_case(path):
    cell, rects = None, []
    for number, line in enumerate(open(path), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "cell" and len(words) == 2:
            cell = words[1]
        elif words[0] == "rect" and len(words) == 6 and words[1] in LAYER_NAMES:
            try:
                x0, y0, x1, y1 = (float(w) for w in words[2:])
            except ValueError as error:
                raise RuleError(f"{path}:{number}: bad coordinate") from error
            if x1 <= x0 or y1 <= y0:
                raise RuleError(f"{path}:{number}: empty rectangle")
            rects.append((words[1], x0, y0, x1, y1))
        elif words[0] != "expect":
            raise RuleError(f"{path}:{number}: cannot read '{line.strip()}'")
    if cell is None or not rects:
        raise RuleError(f"{path}: needs a cell line and at least one rect")
    return cell, rects


def expectations(path):
    found = {}
    for line in open(path):
        words = line.split("#", 1)[0].split()
        if words and words[0] == "expect":
            found[words[1]] = float(words[2])
    return found


def write_case(path, gds, layer_table_path):
    cell_name, rects = read_case(path)
    table = read_layer_table(layer_table_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, x0, y0, x1, y1 in rects:
        cell.shapes(layout.layer(*table[layer])).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(gds)
    return cell_name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="hubiq_cdba")
    parser.add_argument("--layers", default=default_layer_table(), help="the kit's layer properties file")
    parser.add_argument("--netlist", help="extracted netlist that must hold the cell")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            check_netlist(args.netlist, args.cell)
        figures, notes = measure(args.gds, args.cell, args.layers)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
