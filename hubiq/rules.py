"""Latch-up and DTMOS tie distances, well spacing across nets, MIM cover of matched groups and
wide-metal spacing on a GDS, printed as figures."""
import argparse
import json
import math
import os
import re
import sys

import numpy as np
import pya

LU_LIMIT = 20.0
SAMPLE_STEP = 0.05

# (name, least space in um) between n-wells and buried layers of different nets
WELL_RULES = [("nw_b1", 1.8), ("nbl_c", 3.2), ("nbl_d", 2.2)]
WELL_WINDOW = 10.0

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
LAYER_NAMES = ["Activ", "pSD", "NWell", "nBuLay", "GatPoly", "PolyRes", "Cont", "Metal1", "Via1", "Metal2",
               "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "MIM", "TopVia1", "TopMetal1", "TopVia2",
               "TopMetal2"]
METAL_STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
               "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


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


# nets with the channels cut

def inner_point(polygon):
    part = polygon.decompose_trapezoids()[0]
    points = list(part.each_point())
    return pya.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


class Nets:
    """Wells, taps, diffusion, poly and metal joined into nets, with the channels cut."""

    def __init__(self, regions, dbu):
        self.dbu = dbu
        self.l2n = pya.LayoutToNetlist("cell", dbu)
        diffusion = regions["Activ"] - regions["GatPoly"]
        p_diffusion = diffusion & regions["pSD"]
        n_diffusion = diffusion - regions["pSD"]
        self.layers = {
            "nwell": regions["NWell"],
            "nbl": self.buried_layer(regions),
            "ntap": n_diffusion & regions["NWell"],
            "ndiff": n_diffusion,
            "pdiff": p_diffusion,
            "poly": regions["GatPoly"] - regions["PolyRes"],
        }
        # a TopVia1 over MIM lands on the top plate, not on Metal5
        stack = {name: regions[name] for name in METAL_STACK}
        stack["TopVia1"] = regions["TopVia1"] - regions["MIM"]
        self.layers.update(stack)
        for name, region in self.layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for a, b in [("nwell", "nbl"), ("nwell", "ntap"), ("ntap", "Cont"), ("ndiff", "Cont"),
                     ("pdiff", "Cont"), ("poly", "Cont")] + list(zip(METAL_STACK, METAL_STACK[1:])):
            self.l2n.connect(self.layers[a], self.layers[b])
        self.l2n.extract_netlist()

    def buried_layer(self, regions):
        """nBuLay as the deck builds it: drawn, and grown under every n-well wider than about 3 um."""
        grown = regions["NWell"].sized(-round(1.495 / self.dbu)).sized(round(0.495 / self.dbu))
        return (grown + regions["nBuLay"]).merged()

    def net(self, layer, polygon):
        found = self.l2n.probe_net(self.layers[layer], inner_point(polygon))
        if found is None:
            raise RuleError(f"no net found on {layer} at {polygon.bbox().center()}")
        return found.cluster_id

    def polygons(self, layer):
        return [(polygon, self.net(layer, polygon)) for polygon in self.layers[layer].each()]


def polygon_distance(a, b, dbu, window):
    """Least distance between two polygons in um, 0 if they overlap, None beyond the window."""
    gap = int(round(window / dbu))
    if not a.bbox().enlarged(gap, gap).overlaps(b.bbox()):
        return None
    first, second = pya.Region(a), pya.Region(b)
    if not (first & second).is_empty():
        return 0.0
    pairs = first.separation_check(second, gap, False, pya.Region.Euclidian)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else None


# The kit's deck joins source and drain through the active under each gate, so every DTMOS well
# reads as one net there and NW.b1, NBL.c and NBL.d never fire between them. We stand in for it.
def well_spacing(nets, dbu):
    """Least space and violation count for each pair of wells or buried layers of different nets."""
    wells = nets.polygons("nwell")
    buried = nets.polygons("nbl")
    pairings = {
        "nw_b1": [(a, b) for i, a in enumerate(wells) for b in wells[i + 1:]],
        "nbl_c": [(a, b) for i, a in enumerate(buried) for b in buried[i + 1:]],
        "nbl_d": [(a, b) for a in buried for b in wells],
    }
    found = {}
    for name, limit in WELL_RULES:
        worst, violations = None, 0
        for (a, net_a), (b, net_b) in pairings[name]:
            if net_a == net_b:
                continue
            distance = polygon_distance(a, b, dbu, WELL_WINDOW)
            if distance is None:
                continue
            worst = distance if worst is None else min(worst, distance)
            violations += distance < limit - 1e-9
        found[name] = worst, violations
    return found


# DTMOS tie distance

def dtmos_wells(nets, regions):
    """The n-wells whose net is also the net of a PMOS gate inside them."""
    pmos_gates = regions["GatPoly"] & regions["Activ"] & regions["pSD"] & regions["NWell"]
    gate_nets = {}
    for gate in pmos_gates.each():
        well = next(iter(regions["NWell"].interacting(pya.Region(gate)).each()))
        gate_nets.setdefault(nets.net("nwell", well), set()).add(nets.net("poly", gate))
    return pya.Region([well for well, net in nets.polygons("nwell") if net in gate_nets.get(net, ())])


def dtmos_ties(nets, regions, dbu):
    """Largest distance from P+ inside a DTMOS well to a substrate tie, or None without such a well.
    Every DTMOS source is forward-biased into its well, an emitter of a vertical PNP."""
    wells = dtmos_wells(nets, regions)
    if wells.is_empty():
        return None
    emitters = regions["Activ"] & regions["pSD"] & wells
    ties = (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ outside an n-well)")
    segments = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], dtype=float) * dbu
    return max(distance_to_segments(sample_points(area, dbu), segments).max() for area in emitters.each())


# MIM cover of matched groups

def read_groups(path, cell_name):
    """Matched groups and the gate boxes of their devices, as the layout script writes them."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no matched-group file")
    try:
        data = json.load(open(path))
        if data["cell"] != cell_name:
            raise RuleError(f"{path}: groups of {data['cell']}, not {cell_name}")
        groups = {}
        for group in data["groups"]:
            devices = {name: [tuple(float(v) for v in box) for box in boxes]
                       for name, boxes in group["devices"].items()}
            if len(devices) < 2 or any(not boxes or any(len(b) != 4 for b in boxes) for boxes in devices.values()):
                raise RuleError(f"{path}: group {group['name']} needs two devices with gate boxes")
            groups[group["name"]] = devices
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    return groups


def mim_cover(groups, regions, dbu):
    """Share of each device's gate area under MIM in percent, and the largest spread within a group."""
    gates = regions["GatPoly"] & regions["Activ"]
    spread, covers = 0.0, {}
    for name, devices in groups.items():
        shares = []
        for device, boxes in devices.items():
            area = pya.Region()
            for x0, y0, x1, y1 in boxes:
                area.insert(pya.DBox(x0, y0, x1, y1).to_itype(dbu))
            area.merge()
            if (area - gates).area() > 0.01 * area.area():
                raise RuleError(f"group {name}: the gate boxes of {device} do not lie on gates of the GDS")
            shares.append(100.0 * (area & regions["MIM"]).area() / area.area())
            covers[device] = shares[-1]
        spread = max(spread, max(shares) - min(shares))
    return spread, covers


def check_netlist(path, cell_name):
    """The extracted netlist that the other benches simulate must come from the same cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell_name)}\b", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(open(path).read()):
        raise RuleError(f"{path}: no subcircuit {cell_name}")


def measure(gds, cell_name, layer_table_path, groups_path=None):
    dbu, regions = load(gds, cell_name, read_layer_table(layer_table_path))
    groups = read_groups(groups_path or os.path.splitext(gds)[0] + ".groups.json", cell_name)
    figures, notes = {}, []
    worst, violations = latch_up(regions, dbu)
    figures["lub_worst_um"] = round(worst, 3)
    figures["lub_violations"] = violations

    nets = Nets(regions, dbu)
    for name, (worst, violations) in well_spacing(nets, dbu).items():
        if worst is None:
            notes.append(f"{name}: no pair of different nets within {WELL_WINDOW:g} um")
        else:
            figures[f"{name}_space_um"] = round(worst, 4)
        figures[f"{name}_violations"] = violations
    worst = dtmos_ties(nets, regions, dbu)
    if worst is None:
        notes.append("no DTMOS well (an n-well on the net of a PMOS gate inside it)")
    else:
        figures["dtmos_tie_worst_um"] = round(worst, 3)

    if groups:
        spread, covers = mim_cover(groups, regions, dbu)
        figures["mim_cover_diff_pct"] = round(spread, 2)
        notes.append("MIM cover: " + ", ".join(f"{name} {share:.1f}%" for name, share in covers.items()))
    else:
        notes.append("no matched group")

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


# text cases: "rect LAYER x0 y0 x1 y1" in um, after "cell NAME"; "gate GROUP DEVICE x0 y0 x1 y1"
# adds a gate box of a device to a matched group of the groups file

def numbers(words, path, number):
    try:
        x0, y0, x1, y1 = (float(w) for w in words)
    except ValueError as error:
        raise RuleError(f"{path}:{number}: bad coordinate") from error
    if x1 <= x0 or y1 <= y0:
        raise RuleError(f"{path}:{number}: empty rectangle")
    return x0, y0, x1, y1


def read_case(path):
    cell, rects, gates = None, [], {}
    for number, line in enumerate(open(path), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "cell" and len(words) == 2:
            cell = words[1]
        elif words[0] == "rect" and len(words) == 6 and words[1] in LAYER_NAMES:
            rects.append((words[1],) + numbers(words[2:], path, number))
        elif words[0] == "gate" and len(words) == 7:
            gates.setdefault(words[1], {}).setdefault(words[2], []).append(numbers(words[3:], path, number))
        elif words[0] != "expect":
            raise RuleError(f"{path}:{number}: cannot read '{line.strip()}'")
    if cell is None or not rects:
        raise RuleError(f"{path}: needs a cell line and at least one rect")
    return cell, rects, gates


def expectations(path):
    found = {}
    for line in open(path):
        words = line.split("#", 1)[0].split()
        if words and words[0] == "expect":
            found[words[1]] = float(words[2])
    return found


def write_case(path, gds, layer_table_path):
    """The case as a GDS, and its groups file beside it."""
    cell_name, rects, gates = read_case(path)
    table = read_layer_table(layer_table_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, x0, y0, x1, y1 in rects:
        cell.shapes(layout.layer(*table[layer])).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(gds)
    groups = [dict(name=name, devices=devices) for name, devices in gates.items()]
    with open(os.path.splitext(gds)[0] + ".groups.json", "w") as stream:
        json.dump(dict(cell=cell_name, groups=groups), stream)
    return cell_name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="hubiq_cdba")
    parser.add_argument("--layers", default=default_layer_table(), help="the kit's layer properties file")
    parser.add_argument("--netlist", help="extracted netlist that must hold the cell")
    parser.add_argument("--groups", help="matched groups of the cell (default: beside the GDS, .groups.json)")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            check_netlist(args.netlist, args.cell)
        figures, notes = measure(args.gds, args.cell, args.layers, args.groups)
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
