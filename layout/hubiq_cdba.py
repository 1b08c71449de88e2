#!/usr/bin/env python3
"""Draws hubiq_cdba with the SG13G2 PCells; devices and sizes are read from its schematic netlist."""
import math
import os
import re
import sys

KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_PATH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_PATH, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

CELL = "hubiq_cdba"
NETLIST = "build/spice/hubiq_cdba.spice"
GDS = "build/gds/hubiq_cdba.gds"
PORTS = ["vdd", "vss", "vcm", "ib", "p", "n", "z", "w"]
# the summing and integrating nodes are kept a track or a spine away from the output and the supplies
QUIET = {"p", "n", "z"}
LOUD = {"w", "vdd", "vss"}

# placement groups, rows from bottom to top; each group is interdigitated and ends in dummies
ROWS = [
    ["XM3 XM7 XM10 XM15 XM22 XM27", "XM5", "XM36", "XM23", "XM25", "XR1"],
    ["XM11 XM12", "XM28 XM29"],
    ["XM16 XM17", "XM30 XM31"],
    ["XM18 XM19", "XM32 XM33 XM34"],
    ["XM6 XM9 XM14", "XM21", "XM26"],
    ["XM1 XM2 XM4 XM35 XM8 XM13 XM20 XM24"],
]
# capacitors over the devices, rows from the top down
CAP_ROWS = [["XC4", "XC7", "XC5"], ["XC6", "XC8", "XC3", "XC1", "XC2"]]

# GDS layer/datatype from the kit's layer table (IHP SG13G2 KLayout layer properties, sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

GRID = 0.005
FINGER_GAP = 0.3      # PMOS pSD of neighbouring fingers must merge (pSD.b)
# wells of different gate nets: the ntap1 buried layer needs 3.2 um to another net's (NBL.c)
GROUP_GAP = {"nmos": 1.2, "pmos": 4.0, "res": 1.2}
TAP_OFFSET = 0.8      # ntap1's buried layer keeps 0.5 um off the P+ below (NBL.f)
TAP_WIDTH = 1.0       # an ntap1 narrower than 1 um breaks NBL.a
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STRAP_WIDTH = 0.2
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
VIA = 0.19
MIN_CHANNEL = 3.6     # keeps wells and ntap buried layers of stacked rows apart
CAP_MARGIN = 0.6      # Metal5 beyond MIM, drawn by the PCell


def snap(value):
    return round(value / GRID) * GRID


# netlist

def read_netlist(path):
    devices = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        value = {k: float(re.sub(r"u$", "", v)) for k, v in params.items() if k in ("w", "l")}
        value["ng"] = int(params.get("ng", 1))
        if int(params.get("m", 1)) != 1:
            sys.exit(f"{words[0]}: m other than 1 is not drawn")
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = "nmos" if model.endswith("nmos") else "pmos"
            devices[words[0]] = dict(kind=kind, d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3], **value)
        elif model == "cap_cmim":
            devices[words[0]] = dict(kind="cap", top=nodes[0], bottom=nodes[1], **value)
        elif model == "rppd":
            devices[words[0]] = dict(kind="res", a=nodes[0], b_net=nodes[1], bulk=nodes[2], **value)
        else:
            sys.exit(f"{words[0]}: model {model} is not drawn")
    return devices


def interleave(names, devices):
    """Mirror-symmetric interdigitation; odd leftovers go to the centre."""
    half, centre = [], []
    for order, name in enumerate(names):
        count = devices[name]["ng"]
        half += [((k + 0.5) / (count // 2), order, name) for k in range(count // 2)]
        if count % 2:
            centre.append(name)
    first = [name for _, _, name in sorted(half)]
    return first + centre + first[::-1]


# drawing helpers

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, label, x, y):
        self.top.shapes(self.index[layer]).insert(pya.DText(label, snap(x), snap(y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))

    def bounds(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return [p.bbox().to_dtype(self.layout.dbu) for p in region.merged().each()]


def um(value):
    return f"{value:.3f}u".replace(".000u", "u")


# rows

def finger_shape(drawing, kind, w, l):
    """Active, source and drain strips and gate of one single-finger PCell."""
    cell = drawing.pcell(kind, w=um(w), l=um(l), ng="1")
    strips = sorted(drawing.bounds(cell, "Metal1"), key=lambda b: b.left)
    return dict(cell=cell, active=drawing.bounds(cell, "Activ")[-1], strips=strips,
                gate=drawing.bounds(cell, "GatPoly")[0])


def build_row(drawing, devices, groups):
    """Fingers, straps and tap strips of one row in local coordinates (y = 0 at the active bottom)."""
    kinds = {devices[n]["kind"] for g in groups for n in g.split()}
    mos = "pmos" if "pmos" in kinds else "nmos"
    if mos == "pmos" and kinds != {"pmos"}:
        sys.exit(f"row {groups}: PMOS shares a row only with PMOS")
    row = dict(kind=mos, fingers=[], resistors=[], straps=[], taps=[], wells=[])
    x = 0.0
    for number, group in enumerate(groups):
        names = group.split()
        if devices[names[0]]["kind"] == "res":
            res = devices[names[0]]
            row["resistors"].append(dict(name=names[0], x=x, **res))
            x += res["l"] + 0.43 * 2 + GROUP_GAP["res"]
            continue
        if mos == "nmos":
            tap_net = "vss"
            for name in names:
                if devices[name]["b"] != "vss":
                    sys.exit(f"{name}: NMOS bulk must be vss")
        else:
            tap_net = devices[names[0]]["g"]
            for name in names:
                dev = devices[name]
                if dev["g"] != tap_net or dev["b"] != tap_net:
                    sys.exit(f"{name}: a PMOS well holds DTMOS devices of one gate net ({tap_net})")
        sequence = interleave(names, devices)
        ends = len(sequence) > 1 or number in (0, len(groups) - 1)
        if ends:
            sequence = [None] + sequence + [None]
        start = x
        for position, name in enumerate(sequence):
            ref = devices[name or sequence[1 if position == 0 else -2]]
            w, l = ref["w"] / ref["ng"], ref["l"]
            if w < 0.3 or abs(w * 100 - round(w * 100)) > 1e-6:
                # the PCell drops the contacts of such a finger and KLayout goes on
                sys.exit(f"{name or 'dummy'}: finger width {w:.4f} um is under 0.3 um or off the 10 nm grid")
            shape = finger_shape(drawing, mos, w, l)
            nets = dict(d=tap_net, g=tap_net, s=tap_net) if name is None else \
                {t: devices[name][t] for t in "dgs"}
            row["fingers"].append(dict(name=name or "dummy", x=x, w=w, l=l, nets=nets,
                                       shape=shape, tap=tap_net))
            x += shape["active"].width() + FINGER_GAP
        row["taps"].append(dict(net=tap_net, x0=start - 1.5, x1=x - FINGER_GAP + 0.3))
        if mos == "pmos":
            row["wells"].append(dict(net=tap_net, x0=start - 1.5, x1=x - FINGER_GAP))
        x += GROUP_GAP[mos] - FINGER_GAP
    if mos == "nmos":
        row["taps"] = [dict(net="vss", x0=row["taps"][0]["x0"], x1=x)]
    row["width"] = x
    row["height"] = max([f["w"] for f in row["fingers"]] + [1.2])
    row["tap_y"] = row["height"] + TAP_OFFSET

    # straps: every terminal off the tap net rises on Metal2 to its track
    for finger in row["fingers"]:
        shape, w = finger["shape"], finger["w"]
        for terminal, strip in zip("sd", shape["strips"]):
            net = finger["nets"][terminal]
            if net != finger["tap"]:
                row["straps"].append(dict(net=net, x=finger["x"] + strip.center().x, y=max(0.3, w - 0.45)))
        gate = finger["nets"]["g"]
        if gate != finger["tap"]:
            row["straps"].append(dict(net=gate, x=finger["x"] + shape["gate"].center().x, y=w + 0.28))
    for res in row["resistors"]:
        row["straps"].append(dict(net=res["a"], x=res["x"] + 0.15, y=0.5))
        row["straps"].append(dict(net=res["b_net"], x=res["x"] + res["l"] + 0.71, y=0.5))
    for tap in row["taps"]:
        row["straps"].append(dict(net=tap["net"], x=tap["x0"] + 0.5, y=row["tap_y"] + TAP_WIDTH / 2))
    return row


def draw_row(drawing, row, y0):
    tap_y = y0 + row["tap_y"]
    for finger in row["fingers"]:
        shape, x, w = finger["shape"], finger["x"], finger["w"]
        drawing.place(shape["cell"], x, y0)
        gate = shape["gate"]
        gx = x + gate.center().x
        top = y0 + w
        drawing.box("GatPoly", x + gate.left, top, x + gate.right, top + 0.43)
        drawing.square("Cont", gx, top + 0.28, 0.16)
        drawing.box("Metal1", gx - 0.15, top + 0.13, gx + 0.15, top + 0.43)
        if finger["nets"]["g"] == finger["tap"]:
            drawing.box("Metal1", gx - 0.14, top + 0.13, gx + 0.14, tap_y + 0.2)
        for terminal, strip in zip("sd", shape["strips"]):
            if finger["nets"][terminal] == finger["tap"]:
                drawing.box("Metal1", x + strip.left, y0 + strip.top - 0.1, x + strip.right, tap_y + 0.2)
    for res in row["resistors"]:
        cell = drawing.pcell("rppd", w=um(res["w"]), l=um(res["l"]), b="0")
        # turned on its side: the contact heads sit at the left and right ends
        drawing.place(cell, res["x"] + 0.43 + res["l"], y0, rotation=1)
    for tap in row["taps"]:
        length = tap["x1"] - tap["x0"]
        cell = drawing.pcell("ptap1" if row["kind"] == "nmos" else "ntap1", w=um(TAP_WIDTH), l=um(snap(length)))
        drawing.place(cell, tap["x0"] + snap(length), tap_y, rotation=1)
    for well in row["wells"]:
        drawing.box("NWell", well["x0"] - 0.6, y0 - 0.6, well["x1"] + 0.6, tap_y + TAP_WIDTH + 0.6)
    for strap in row["straps"]:
        x, y = strap["x"], y0 + strap["y"]
        drawing.box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        drawing.square("Via1", x, y, VIA)
        drawing.box("Metal2", x - STRAP_WIDTH / 2, y - 0.145, x + STRAP_WIDTH / 2, strap["track_y"] + 0.145)
        drawing.square("Via2", x, strap["track_y"], VIA)


def pack_tracks(spans):
    """Left-edge channel assignment in three bands (quiet, other, loud) with an empty track
    between quiet and loud nets; returns a track index for each net and the track count."""
    index, base = {}, 0
    bands = [{n: s for n, s in spans.items() if n in QUIET},
             {n: s for n, s in spans.items() if n not in QUIET | LOUD},
             {n: s for n, s in spans.items() if n in LOUD}]
    for number, band in enumerate(bands):
        if not band:
            continue
        if number == 2 and bands[0] and not bands[1]:
            base += 1
        ends = []
        for net, (x0, x1) in sorted(band.items(), key=lambda item: item[1][0]):
            for track, end in enumerate(ends):
                if end + 0.5 < x0:
                    ends[track], index[net] = x1, base + track
                    break
            else:
                index[net] = base + len(ends)
                ends.append(x1)
        base += len(ends)
    return index, base


class Spines:
    """Metal4 verticals that join a net's tracks across rows and reach the capacitor plates."""

    def __init__(self, x0, x1):
        self.x0, self.taken, self.nets = x0, {}, {}
        self.slots = int((x1 - x0) / SPINE_PITCH)

    def clash(self, net, slot):
        neighbours = {self.taken.get(slot - 1), self.taken.get(slot + 1)}
        return (net in QUIET and neighbours & LOUD) or (net in LOUD and neighbours & QUIET)

    def claim(self, net, x, rightwards=False):
        steps = (x - self.x0) / SPINE_PITCH
        want = math.ceil(steps) if rightwards else int(round(steps))
        for offset in range(self.slots + 1):
            for slot in (want + offset,) if rightwards else (want + offset, want - offset):
                if 0 <= slot <= self.slots and slot not in self.taken and not self.clash(net, slot):
                    self.taken[slot] = net
                    position = snap(self.x0 + slot * SPINE_PITCH)
                    self.nets.setdefault(net, []).append(position)
                    return position
        sys.exit(f"no room for a Metal4 spine of {net}")


def main(netlist=NETLIST, gds=GDS):
    devices = read_netlist(netlist)
    placed = [n for row in ROWS for g in row for n in g.split()] + [n for r in CAP_ROWS for n in r]
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    twice = sorted({n for n in placed if placed.count(n) > 1})
    if missing or unknown or twice:
        sys.exit(f"placement groups and netlist differ: not placed {missing}, not in the netlist {unknown}, "
                 f"placed twice {twice}")

    drawing = Drawing()
    rows = [build_row(drawing, devices, groups) for groups in ROWS]
    width = max(row["width"] for row in rows)
    for row in rows:
        shift = (width - row["width"]) / 2
        for item in row["fingers"] + row["resistors"] + row["straps"]:
            item["x"] += shift
        for item in row["taps"] + row["wells"]:
            item["x0"] += shift
            item["x1"] += shift

    # capacitors claim spines first: the bottom plate's under the plate, the top plate's beside it
    spines = Spines(-2.0, width + 2.0)
    caps = []
    for cap_row in CAP_ROWS:
        x = 0.0
        for name in cap_row:
            cap = dict(name=name, x=x, **devices[name])
            cap["bottom_x"] = spines.claim(cap["bottom"], x + CAP_MARGIN + cap["w"] / 2)
            cap["top_x"] = spines.claim(cap["top"], x + cap["w"] + 2 * CAP_MARGIN + 1.0, rightwards=True)
            caps.append(cap)
            x = cap["top_x"] + 2.5
    row_nets = [{s["net"] for s in row["straps"]} for row in rows]
    cap_nets = {c["top"] for c in caps} | {c["bottom"] for c in caps}
    for net in sorted(set.union(*row_nets)):
        if net not in spines.nets and (net in cap_nets or sum(net in n for n in row_nets) > 1):
            xs = sorted(s["x"] for row in rows for s in row["straps"] if s["net"] == net)
            spines.claim(net, xs[len(xs) // 2])

    # tracks, then rows stacked with their channels
    y = 0.0
    tracks = {}
    for row in rows:
        spans = {}
        for strap in row["straps"]:
            x0, x1 = spans.get(strap["net"], (strap["x"], strap["x"]))
            spans[strap["net"]] = (min(x0, strap["x"]), max(x1, strap["x"]))
        for net in spans:
            for x in spines.nets.get(net, []):
                spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        spans = {net: (x0 - 0.3, x1 + 0.3) for net, (x0, x1) in spans.items()}
        index, count = pack_tracks(spans)
        channel = max(count * TRACK_PITCH + 0.6, MIN_CHANNEL)
        bottom = row["tap_y"] + TAP_WIDTH + 0.9
        row["y0"] = y + 0.6
        for net, (x0, x1) in spans.items():
            track_y = row["y0"] + bottom + 0.3 + index[net] * TRACK_PITCH
            tracks.setdefault(net, []).append((x0, x1, track_y))
            for strap in row["straps"]:
                if strap["net"] == net:
                    strap["track_y"] = track_y
        y = row["y0"] + bottom + channel
    height = y

    for row in rows:
        draw_row(drawing, row, row["y0"])
    for net, pieces in tracks.items():
        for x0, x1, track_y in pieces:
            drawing.box("Metal3", x0, track_y - TRACK_WIDTH / 2, x1, track_y + TRACK_WIDTH / 2)

    # capacitors, the top plate reached through a TopMetal1 tab
    cap_y = height
    for cap_row in CAP_ROWS:
        size = max(devices[n]["w"] for n in cap_row)
        cap_y -= size + 2 * CAP_MARGIN + 3.0
        for cap in caps:
            if cap["name"] in cap_row:
                cap["y"] = cap_y
    joins = {}
    for cap in caps:
        x0, y0 = cap["x"] + CAP_MARGIN, cap["y"] + CAP_MARGIN
        drawing.place(drawing.pcell("cmim", w=um(cap["w"]), l=um(cap["l"])), x0, y0)
        bottom_vias = [y0 + 1.0, y0 + cap["l"] / 2, y0 + cap["l"] - 1.0]
        for via_y in bottom_vias:
            drawing.square("Via4", cap["bottom_x"], via_y, VIA)
        joins.setdefault((cap["bottom"], cap["bottom_x"]), []).extend(bottom_vias)
        tab_y = y0 + cap["l"] / 2
        drawing.box("TopMetal1", x0 + cap["w"] - 2.0, tab_y - 0.82, cap["top_x"] + 0.82, tab_y + 0.82)
        drawing.square("TopVia1", cap["top_x"], tab_y, 0.42)
        drawing.square("Metal5", cap["top_x"], tab_y, 1.0)
        drawing.square("Via4", cap["top_x"], tab_y, VIA)
        joins.setdefault((cap["top"], cap["top_x"]), []).append(tab_y)

    for net, xs in spines.nets.items():
        for x in xs:
            ys = list(joins.get((net, x), []))
            for x0, x1, track_y in tracks.get(net, []):
                if x0 <= x <= x1:
                    drawing.square("Via3", x, track_y, VIA)
                    ys.append(track_y)
            if len(ys) < 2 and not joins.get((net, x)):
                continue
            drawing.box("Metal4", x - SPINE_WIDTH / 2, min(ys) - 0.15, x + SPINE_WIDTH / 2, max(ys) + 0.15)

    # ports on their Metal3 tracks, in the schematic's order
    for port in PORTS:
        if port not in tracks:
            sys.exit(f"port {port} has no track")
        x0, x1, track_y = min(tracks[port], key=lambda t: t[0])
        drawing.box("Metal3.pin", x0, track_y - TRACK_WIDTH / 2, x0 + 1.0, track_y + TRACK_WIDTH / 2)
        drawing.text("Metal3.text", port, x0 + 0.5, track_y)

    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    drawing.layout.write(gds)
    bbox = drawing.top.dbbox()
    print(f"{gds}: {bbox.width():.1f} x {bbox.height():.1f} um, "
          f"{sum(len(r['fingers']) for r in rows)} fingers, {len(caps)} capacitors")


if __name__ == "__main__":
    main(*sys.argv[1:3])
