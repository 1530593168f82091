import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
from vref_core_gen import DIODES, LENGTH, R1, R2_BELOW_TAP0, R3_BELOW_TAP0, SIZES, TAP_KIND, WIDTH  # noqa: E402

OUTPUT = ROOT / "build" / "gds" / "vref_core.gds"
GRID = 0.005

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0), "via1": (19, 0),
          "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0)}
LABEL = 25
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
PAD = {"m1": 0.31, "m2": 0.38, "m3": 0.38, "m4": 0.38, "m5": 0.38}
WIRE = {"m1": 0.2, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2}

# a finger is no wider than this, or than this many times its length where that is longer, so that
# only devices wide for their length are split
FINGER = 2.0
STRIP_PITCH = 0.86
TRACK = 0.6


def microns(text):
    text = str(text)
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """shapes in one cell, in microns"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """a horizontal or vertical segment; its ends reach far enough past a cut at either end"""
        half = (width or WIRE[layer]) / 2
        end = max(half, 0.15)
        if y1 == y2:
            self.box(layer, min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)
        else:
            self.box(layer, x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)

    def drop(self, layer, x, y1, y2):
        """a vertical wire from a bar at y1, which it does not overhang, to a cut at y2"""
        half, end = WIRE[layer] / 2, 0.15
        self.box(layer, x - half, y1, x + half, y2 + (end if y2 > y1 else -end))

    def via(self, x, y, low, high, bare=()):
        """cuts and landing pads from metal low up to metal high; no pad on the metals in bare,
        where the cut lands inside a wire"""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            if metal not in bare:
                self.square(metal, x, y, PAD[metal])
        for metal in levels[:-1]:
            self.square(CUTS[metal], x, y, 0.19)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror=False):
        trans = pya.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))
        return trans


class Placed:
    """a device cell where it was placed: pins as boxes in the parent's coordinates"""

    def __init__(self, device, trans):
        self.device = device
        self.trans = trans

    def pin(self, name):
        return self.trans * self.device.pins[name]

    def point(self, name, x=None):
        """a point on the middle line of a bar; x defaults to the bar's centre"""
        box = self.pin(name)
        return (box.center().x if x is None else x), box.center().y

    def strips(self):
        """x of the source and drain strips, in the parent's coordinates"""
        return [(self.trans * pya.DPoint(x, 0)).x for x in self.device.strips]


class Mos:
    """a kit MOS with its gate fingers joined by a poly bar and metal1 bars on source and drain;
    the active area starts at (0, 0), even strips are sources, odd ones drains. The source bar lies
    on the gate's side, or with diode on the far side, the drain bar then joined to the gate.
    A dummy has every strip and the gate on the source bar."""

    def __init__(self, layout, kind, w, l, ng, gate="bottom", drain=True, diode=False, dummy=False, far=False, reach=0.08):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.finger = w / ng
        self.pitch = l + 0.38
        far = far or diode
        style = f"{gate}{'_d' if drain else ''}{'_diode' if diode else ''}{'_dummy' if dummy else ''}{'_far' if far else ''}_{reach:g}"
        self.cell = layout.create_cell(f"{kind}_{w:g}_{l:g}_{ng}_{style}".replace(".", "p"))
        canvas = Canvas(layout, self.cell)
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        canvas.place(layout.create_cell(kind, "SG13_dev", params), 0, 0)

        self.strips = [index * self.pitch + 0.15 for index in range(ng + 1)]
        gates = [index * self.pitch + 0.34 + l / 2 for index in range(ng)]
        top = self.finger
        sources, drains = (self.strips, []) if dummy else (self.strips[0::2], self.strips[1::2])
        sign, edge = (-1, 0) if gate == "bottom" else (1, top)
        other = top if gate == "bottom" else 0
        self.pins = {}

        # gate: fingers, poly bar, contacts and a metal1 bar
        centre = edge + sign * 0.83
        for x in gates:
            canvas.box("poly", x - l / 2, edge + sign * 0.18, x + l / 2, centre)
            canvas.square("cont", x, centre, 0.16)
        canvas.box("poly", min(gates[0] - l / 2, gates[0] - 0.15), centre - 0.15, max(gates[-1] + l / 2, gates[-1] + 0.15), centre + 0.15)
        self.pins["g"] = pya.DBox(min(gates[0] - 0.2, gates[0] - 0.13), centre - 0.13, max(gates[-1] + 0.2, gates[-1] + 0.13), centre + 0.13)
        self._bar(canvas, self.pins["g"])

        near = (edge, edge + sign * 0.22, edge + sign * 0.48)
        outer = (other, other - sign * 0.22, other - sign * 0.48)
        self._strap(canvas, sources, *(outer if far else near), "s", reach)
        if drain and drains:
            self._strap(canvas, drains, *(near if far else outer), "d")
        if diode or dummy:
            bar, joined = self.pins["s" if dummy else "d"], self.pins["g"]
            self._bar(canvas, pya.DBox(min(bar.left, joined.left), min(bar.bottom, joined.bottom),
                                       max(bar.right, joined.right), max(bar.top, joined.top)))
        self.width = ng * self.pitch + 0.3

    def _bar(self, canvas, box):
        canvas.box("m1", box.left, box.bottom, box.right, box.top)

    def _strap(self, canvas, strips, edge, near, far, name, reach=0.08):
        for x in strips:
            canvas.box("m1", x - 0.08, edge, x + 0.08, near)
        box = pya.DBox(strips[0] - reach, min(near, far), strips[-1] + 0.08, max(near, far))
        if box.width() * box.height() < 0.1:
            box = pya.DBox(strips[0] - 0.2, box.bottom, strips[-1] + 0.2, box.top)
        self._bar(canvas, box)
        self.pins[name] = box


class Drawing(Canvas):
    def __init__(self):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        super().__init__(layout, layout.create_cell("vref_core"))
        self.devices = {}
        self.kit = {}

    def device(self, kind, size, **style):
        """the cell of a device of size (w, l) from SIZES, drawn once for each style"""
        w, l = (microns(value) for value in size)
        ng = style.pop("ng", None) or fingers(size)
        key = (kind, w, l, ng, tuple(sorted(style.items())))
        if key not in self.devices:
            self.devices[key] = Mos(self.layout, kind, w, l, ng, **style)
        return self.devices[key]

    def mos(self, kind, size, x, y, mirror=False, **style):
        """a device with its active area's lower left corner at x, y"""
        device = self.device(kind, size, **style)
        return Placed(device, self.place(device.cell, x, y, mirror))

    def pcell(self, kind, params, x, y, mirror=False):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.kit:
            self.kit[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.place(self.kit[key], x, y, mirror)

    def tie(self, kind, x, y, w, h):
        """a substrate (ptap1) or well (ntap1) tie with its lower left corner at x, y"""
        self.pcell(kind, {"w": f"{w:g}u", "l": f"{h:g}u"}, x, y)

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


class StripRow:
    """rppd strips standing side by side, bodies from y0 upwards, each string in series by alternate
    top and bottom links on its own metal2 tracks; dummies have both heads on VSS tracks"""

    def __init__(self, drawing, strips, xs, y0, strings):
        width = microns(WIDTH)
        tallest = max(length for _, length in strips)
        self.top = {name: y0 + tallest + 1.0 + index * TRACK for index, name in enumerate(strings + ["VSS"])}
        self.bottom = {name: y0 - 1.0 - index * TRACK for index, name in enumerate(strings + ["VSS"])}
        self.left, self.right = xs[0] - 1.0, xs[-1] + width + 1.0
        heads = []
        for (name, length), x in zip(strips, xs):
            drawing.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y0)
            centre = x + width / 2
            heads.append(((centre, y0 - 0.28), (centre, y0 + length + 0.28)))

        self.nodes = {}
        for name in strings:
            members = [index for index, (string, _) in enumerate(strips) if string == name]
            points = []
            for order, index in enumerate(members):
                bottom, top = heads[index]
                if order == 0:
                    points.append([(bottom, self.bottom[name])])
                side = order % 2 == 0
                head = top if side else bottom
                track = (self.top if side else self.bottom)[name]
                if order + 1 < len(members):
                    head_next = heads[members[order + 1]][0 if not side else 1]
                    points.append([(head, track), (head_next, track)])
                else:
                    points.append([(head, track)])
            for group in points:
                for (x, y), track in group:
                    drawing.wire("m1", x, y, x, track)
                    drawing.via(x, track, "m1", "m2")
                xs_group = [x for (x, _), _ in group]
                drawing.wire("m2", min(xs_group), group[0][1], max(xs_group), group[0][1])
            self.nodes[name] = [(min(x for (x, _), _ in group), max(x for (x, _), _ in group), group[0][1]) for group in points]

        for (name, _), (bottom, top) in zip(strips, heads):
            if name == "dummy":
                for (x, y), track in ((bottom, self.bottom["VSS"]), (top, self.top["VSS"])):
                    drawing.wire("m1", x, y, x, track)
                    drawing.via(x, track, "m1", "m2")
        for track in (self.top["VSS"], self.bottom["VSS"]):
            drawing.wire("m2", self.left, track, self.right, track)
        drawing.wire("m3", self.left, self.bottom["VSS"], self.left, self.top["VSS"])
        for track in (self.top["VSS"], self.bottom["VSS"]):
            drawing.via(self.left, track, "m2", "m3")


def fingers(size):
    w, l = (microns(value) for value in size)
    return max(1, math.ceil(w / (FINGER * max(1.0, l)) - 1e-9))


class Tree:
    """a binary switch tree, one row a level with the leaves below; a switch is one device of each
    half of every group, source on the child, drain on the parent. Each row has, from the bottom, the
    nmos gate tracks (VSS, hi, lo), the nmos, the parent tracks, the pmos and the pmos gate tracks
    (rail, hi, lo), where the rail is VTRIM under the bit inverters and the well's net under a tree with
    a well. A well on X is tied to the force root; a well on VTRIM takes the inverters' rail across.
    hi carries the bit and lo its inverse. Children come up on metal3 lanes, two a group in every
    column by level parity."""

    LANE = 0.6

    def __init__(self, drawing, x0, y0, groups, bits, nmos_on_hi, well=None):
        self.drawing, self.groups, self.bits, self.x0 = drawing, groups, bits, x0
        self.levels = len(bits)
        count = 2 ** self.levels
        devices = [(kind, size) for _, halves in groups for kind, size in halves]
        nmos = [size for kind, size in devices if kind == "nmos"]
        pmos = [size for kind, size in devices if kind == "pmos"]
        finger = {kind: max((microns(size[0]) / fingers(size) for size in sizes), default=0)
                  for kind, sizes in (("nmos", nmos + [SIZES["inverter_n"]]), ("pmos", pmos + [SIZES["inverter_p"]]))}

        # rows
        self.nmos_y = 2.9
        tracks = self.nmos_y + finger["nmos"] + 1.0
        self.parent_y = {name: tracks + index * TRACK for index, (name, _) in enumerate(groups)}
        self.pmos_y = tracks + (len(groups) - 1) * TRACK + 0.9
        above = self.pmos_y + finger["pmos"] + 1.5
        self.a_y = {"VSS": 0.3, "hi": 0.9, "lo": 1.5}
        self.b_y = {"rail": above, "hi": above + TRACK, "lo": above + 2 * TRACK}
        self.height = above + 2 * TRACK + 0.6
        self.rows = [y0 + level * self.height for level in range(self.levels)]

        # columns, the group's devices start at its offset; ties every few columns
        self.offsets, x = {}, 0.9
        for name, halves in groups:
            self.offsets[name] = x
            x += max(fingers(size) * (microns(size[1]) + 0.38) for _, size in halves) + 1.3
        self.pitch = x - 0.9
        every = max(1, int(28 // self.pitch))
        # the pin's inverter, then the one that drives hi
        inverter = max(fingers(size) * (microns(size[1]) + 0.38) for size in (SIZES["inverter_n"], SIZES["inverter_p"]))
        self.inverters = (x0 + 3.4, x0 + 3.4 + inverter + 1.0)
        self.left = self.inverters[1] + 3.4
        self.columns, self.ties, x = [], [], self.left + 0.4
        for column in range(count):
            if column % every == 0:
                self.ties.append(x)
                x += 2.6
            self.columns.append(x)
            x += self.pitch
        self.ties.append(x)
        self.right = x + 3.8
        self.top = self.rows[-1] + self.height
        self.nmos_on_hi, self.well = nmos_on_hi, well
        self.roots = {}

    def draw(self, leaves):
        """leaves: the y of the metal2 track that carries each leaf under its column"""
        self.leaf_y = leaves
        for level in range(self.levels):
            self._row(level)
        self._inverters()
        self._supplies()
        if self.well:
            self._well()

    def lane(self, column, group, level):
        return self.columns[column] + self.offsets[group] - self.LANE * (level % 2)

    def _row(self, level):
        drawing, base, well = self.drawing, self.rows[level], self.well
        width = 2 ** level
        for name in ("hi", "lo"):
            drawing.wire("m2", self.left, base + self.a_y[name], self.right - 0.4, base + self.a_y[name])
            drawing.wire("m2", self.left, base + self.b_y[name], self.right - 0.4, base + self.b_y[name])
        parents = {}
        for index in range(2 ** self.levels // width):
            column, value = index * width, index % 2
            for group, halves in self.groups:
                x = self.columns[column] + self.offsets[group]
                lane = self.lane(column, group, level)
                tops = []
                for kind, size in halves:
                    n = kind == "nmos"
                    hi = self.nmos_on_hi(value) == n
                    if n:
                        device = drawing.mos(kind, size, x - 0.15, base + self.nmos_y, reach=0.8)
                    else:
                        device = drawing.mos(kind, size, x - 0.15, base + self.pmos_y + device_finger(size), mirror=True, reach=0.8)
                    # gate to its track, drain to the parent track, source from the lane
                    gx, gy = device.point("g", device.pin("g").left + 0.2)
                    track = base + (self.a_y if n else self.b_y)["hi" if hi else "lo"]
                    drawing.drop("m1", gx, gy, track)
                    drawing.via(gx, track, "m1", "m2", bare=("m2",))
                    dx, dy = device.point("d")
                    parent = base + self.parent_y[group]
                    drawing.drop("m1", dx, dy, parent)
                    drawing.via(dx, parent, "m1", "m2", bare=("m2",))
                    parents.setdefault((index // 2, group), []).append(dx)
                    sx, sy = device.point("s", lane)
                    drawing.via(lane, sy, "m1", "m3")
                    tops.append(sy)
                start = self.leaf_y[column] if level == 0 else self.rows[level - 1] + self.parent_y[group]
                drawing.wire("m3", lane, start, lane, max(tops))
                drawing.via(lane, start, "m2", "m3", bare=("m2",))

        # parent tracks, each running to the lane that carries it up
        for (index, group), xs in parents.items():
            up = self.lane(index * 2 * width, group, level + 1)
            y = base + self.parent_y[group]
            drawing.wire("m2", min(xs + [up]), y, max(xs + [up]), y)
            if level == self.levels - 1:
                self.roots[group] = (up, y)

        # substrate and well ties
        for x in self.ties:
            drawing.tie("ptap1", x + 0.5, base + self.nmos_y, 0.6, 0.6)
            drawing.wire("m1", x + 0.8, base + self.nmos_y + 0.3, x + 0.8, base + self.a_y["VSS"])
            drawing.via(x + 0.8, base + self.a_y["VSS"], "m1", "m2", bare=("m2",))
            if well:
                drawing.tie("ntap1", x + 0.3, base + self.pmos_y, 1.0, 1.0)
                drawing.wire("m1", x + 0.8, base + self.pmos_y + 0.5, x + 0.8, base + self.b_y["rail"])
                drawing.via(x + 0.8, base + self.b_y["rail"], "m1", "m2", bare=("m2",))
        drawing.wire("m2", self.x0, base + self.a_y["VSS"], self.right - 0.4, base + self.a_y["VSS"])
        if well:
            start = self.x0 if well == "VTRIM" else self.left
            drawing.wire("m2", start, base + self.b_y["rail"], self.right - 0.4, base + self.b_y["rail"])

    def _inverters(self):
        """the pin drives the first inverter onto lo, which drives the second onto hi"""
        drawing = self.drawing
        first, second = self.inverters
        for level, pin in enumerate(self.bits):
            base = self.rows[level]
            out = base + self.parent_y[self.groups[0][0]]
            for x, gate, drain in ((first, "hi", "lo"), (second, "lo", "hi")):
                n = drawing.mos("nmos", SIZES["inverter_n"], x - 0.15, base + self.nmos_y, reach=0.8)
                p_y = base + self.pmos_y + device_finger(SIZES["inverter_p"])
                p = drawing.mos("pmos", SIZES["inverter_p"], x - 0.15, p_y, mirror=True, reach=0.8)
                for device, bands, supply in ((n, self.a_y, "VSS"), (p, self.b_y, "rail")):
                    gx, gy = device.point("g", device.pin("g").left + 0.2)
                    drawing.drop("m1", gx, gy, base + bands[gate])
                    drawing.via(gx, base + bands[gate], "m1", "m2", bare=("m2",))
                    if x == first:
                        drawing.wire("m2", x - 1.4, base + bands[gate], gx, base + bands[gate])
                    sx, sy = device.point("s", x - 0.6)
                    drawing.drop("m1", sx, sy, base + bands[supply])
                    drawing.via(sx, base + bands[supply], "m1", "m2", bare=("m2",))

                # drains to the output's tracks, which run on into the tree
                dx = n.point("d")[0]
                for device in (n, p):
                    drawing.drop("m1", dx, device.point("d")[1], out)
                drawing.via(dx, out, "m1", "m3")
                drawing.wire("m3", dx, base + self.a_y[drain], dx, base + self.b_y[drain])
                for bands in (self.a_y, self.b_y):
                    drawing.via(dx, base + bands[drain], "m2", "m3", bare=("m2",))
                    drawing.wire("m2", dx, base + bands[drain], self.left, base + bands[drain])

            # the pin
            drawing.wire("m3", first - 1.4, base + self.a_y["hi"], first - 1.4, base + self.b_y["hi"])
            for track in (self.a_y["hi"], self.b_y["hi"]):
                drawing.via(first - 1.4, base + track, "m2", "m3", bare=("m2",))
            drawing.label("m2", pin, first - 1.4, base + self.a_y["hi"])

            # both inverters in one well on VTRIM
            drawing.tie("ntap1", first - 2.5, base + self.pmos_y, 1.0, 1.0)
            drawing.box("nwell", first - 2.8, base + self.pmos_y - 0.35, second + 1.0, base + self.pmos_y + 1.35)
            drawing.wire("m1", first - 2.0, base + self.pmos_y + 0.5, first - 2.0, base + self.b_y["rail"])
            drawing.via(first - 2.0, base + self.b_y["rail"], "m1", "m2", bare=("m2",))
            drawing.wire("m2", self.x0, base + self.b_y["rail"], second + 0.4, base + self.b_y["rail"])

    def _supplies(self):
        """VTRIM and VSS up the left side, into every row's supply tracks"""
        drawing = self.drawing
        self.supplies = {}
        for name, x, bands, key in (("VTRIM", self.x0 + 0.3, self.b_y, "rail"), ("VSS", self.x0 + 0.9, self.a_y, "VSS")):
            drawing.wire("m3", x, self.rows[0] + bands[key], x, self.rows[-1] + bands[key])
            for base in self.rows:
                drawing.via(x, base + bands[key], "m2", "m3", bare=("m2",))
            self.supplies[name] = (x, self.rows[-1] + bands[key])

    def _well(self):
        """one n-well under every row's pmos, joined by a spine at the right, tied to the force root"""
        drawing = self.drawing
        bottom = self.rows[0] + self.pmos_y - 0.4
        for base in self.rows:
            drawing.box("nwell", self.left, base + self.pmos_y - 0.4, self.right, base + self.b_y["rail"] - 0.1)
        top = self.rows[-1] + self.b_y["rail"] - 0.1
        drawing.box("nwell", self.right - 1.2, bottom, self.right, top)
        x = self.right - 0.6
        drawing.wire("m3", x, self.rows[0] + self.b_y["rail"], x, self.rows[-1] + self.b_y["rail"])
        for base in self.rows:
            drawing.via(x, base + self.b_y["rail"], "m2", "m3", bare=("m2",))
        if self.well != "VTRIM":
            root = self.roots[self.groups[0][0]]
            drawing.via(root[0], self.rows[-1] + self.b_y["rail"], "m2", "m3", bare=("m2",))

    def exit(self, group):
        """the root's lane, run up past the top row; returns its end"""
        x, y = self.roots[group]
        self.drawing.wire("m3", x, y, x, self.top + 0.5)
        self.drawing.via(x, y, "m2", "m3", bare=("m2",))
        return x, self.top + 0.5


def device_finger(size):
    return microns(size[0]) / fingers(size)


def makeup(prefix, counts):
    strips, units = counts
    return [(prefix, LENGTH["strip"])] * strips + [(prefix, LENGTH["unit"])] * units


def interleave(strings):
    """members of several strings spread evenly along one row, strips first, then the shorter pieces"""
    keyed = []
    for order, members in enumerate(strings):
        for length in sorted({length for _, length in members}, key=lambda value: -microns(value)):
            same = [member for member in members if member[1] == length]
            keyed += [(-microns(length), (index + 0.5) / len(same), order, member) for index, member in enumerate(same)]
    return [member for *_, member in sorted(keyed)]


def positions(strips, x0):
    """body left edges: strips of one length abut their salicide blocks, a change of length needs more room"""
    xs, x = [], x0
    for index, (_, length) in enumerate(strips):
        if index:
            x += STRIP_PITCH if length == strips[index - 1][1] else 1.4
        xs.append(x)
    return xs


def tap_row(drawing, tree, name, kind, y0):
    """the tapped part of a string, one piece between each pair of columns, leaf 0 at the left"""
    pieces = len(tree.columns) - 1
    centres = [tree.columns[index] + tree.pitch for index in range(pieces)]
    centres = [centres[0] - tree.pitch] + centres + [centres[-1] + tree.pitch]
    strips = [("dummy", LENGTH[kind])] + [(name, LENGTH[kind])] * pieces + [("dummy", LENGTH[kind])]
    width = microns(WIDTH)
    row = StripRow(drawing, [(string, microns(length)) for string, length in strips], [x - width / 2 for x in centres], y0, [name])
    nodes = row.nodes[name]
    lanes = [[tree.lane(column, group, 0) for group, _ in tree.groups] for column in range(len(tree.columns))]
    first, last = nodes[0], nodes[-1]
    drawing.wire("m2", min(lanes[0]) - 1.0, first[2], first[0], first[2])
    drawing.wire("m2", last[1], last[2], max(lanes[-1]) + 1.0, last[2])
    row.ends = (min(lanes[0]) - 1.0, first[2]), (max(lanes[-1]) + 1.0, last[2])
    return row, [node[2] for node in nodes]


def diode_array(drawing, x0, y0):
    """M1 in the centre of a square of diode units, the M2 units around it and a ring of dummies; a band
    of metal2 tracks (A, d2, VSS) between unit rows, substrate ties between unit columns"""
    core = round(math.sqrt(DIODES + 1))
    assert core * core == DIODES + 1 and core % 2, "M1 and the M2 units must fill an odd square"
    side = core + 2
    nets = [["d2" if 0 < row < side - 1 and 0 < column < side - 1 else "VSS" for column in range(side)] for row in range(side)]
    nets[side // 2][side // 2] = "A"

    unit = Mos(drawing.layout, "nmos", *(microns(value) for value in SIZES["diode"]), fingers(SIZES["diode"]), gate="top", diode=True)
    gap = 2.2
    pitch_x = unit.width + gap
    band = ["A", "d2", "VSS"]
    band_height = len(band) * TRACK + 1.4
    pitch_y = unit.finger + 0.96 + 0.48 + band_height
    band_y = lambda row: y0 + row * pitch_y - 0.48 - 0.7 - (len(band) - 1) * TRACK  # noqa: E731
    tracks = {}
    right = x0 + side * pitch_x
    for row in range(side + 1):
        for index, name in enumerate(band):
            y = band_y(row) + index * TRACK
            tracks.setdefault(name, []).append(y)
            drawing.wire("m2", x0 - 2.0, y, right + 1.6, y)
    for row in range(side):
        y = y0 + row * pitch_y
        for column in range(side):
            x = x0 + column * pitch_x
            placed = Placed(unit, drawing.place(unit.cell, x, y))
            gx, gy = placed.point("g")
            track = band_y(row + 1) + band.index(nets[row][column]) * TRACK
            drawing.drop("m1", gx, gy, track)
            drawing.via(gx, track, "m1", "m2", bare=("m2",))
            sx, sy = placed.point("s", placed.pin("s").left + 0.1)
            vss = band_y(row) + band.index("VSS") * TRACK
            drawing.drop("m1", sx, sy, vss)
            drawing.via(sx, vss, "m1", "m2", bare=("m2",))
        for column in range(side + 1):
            x = x0 + column * pitch_x - gap / 2 - 0.3
            drawing.tie("ptap1", x, y, 0.6, 0.6)
            drawing.drop("m1", x + 0.3, y + 0.3, band_y(row) + band.index("VSS") * TRACK)
            drawing.via(x + 0.3, band_y(row) + band.index("VSS") * TRACK, "m1", "m2", bare=("m2",))

    # join the bands: VSS at the left, A and d2 at the right
    joins = {"VSS": x0 - 0.6, "A": right + 0.4, "d2": right + 1.0}
    for name, x in joins.items():
        drawing.wire("m3", x, min(tracks[name]), x, max(tracks[name]))
        for y in tracks[name]:
            drawing.via(x, y, "m2", "m3", bare=("m2",))
    ends = {name: (x, max(tracks[name])) for name, x in joins.items()}
    ends["VSS"] = (joins["VSS"], sorted(tracks["VSS"])[1])
    ends["vss_track"] = min(tracks["VSS"])
    return ends, right + 1.6


def bias_sinks(drawing, x0, y0, vss_y, vss_from):
    """MNB1, the bias diode, and MNB2, which sinks the cascode bias; sources down to a VSS track"""
    size = SIZES["bias_sink"]
    mnb1 = drawing.mos("nmos", size, x0, y0, gate="top", diode=True)
    mnb2 = drawing.mos("nmos", size, x0 + mnb1.device.width + 2.0, y0, gate="top", far=True)
    nbias_y = y0 + mnb1.device.finger + 1.8
    for device in (mnb1, mnb2):
        sx, sy = device.point("s", device.pin("s").left + 0.1)
        drawing.drop("m1", sx, sy, vss_y)
        drawing.via(sx, vss_y, "m1", "m2", bare=("m2",))
        gx, gy = device.point("g")
        drawing.drop("m1", gx, gy, nbias_y)
        drawing.via(gx, nbias_y, "m1", "m2", bare=("m2",))
    drawing.wire("m2", mnb1.point("g")[0], nbias_y, mnb2.point("g")[0] + 1.2, nbias_y)
    tie = x0 + mnb1.device.width + 2.0 + mnb2.device.width + 1.0
    drawing.wire("m2", vss_from, vss_y, tie + 0.6, vss_y)
    drawing.tie("ptap1", tie, y0, 0.6, 0.6)
    drawing.drop("m1", tie + 0.3, y0 + 0.3, vss_y)
    drawing.via(tie + 0.3, vss_y, "m1", "m2", bare=("m2",))
    dx, dy = mnb2.point("d", mnb2.pin("d").left + 0.2)
    drawing.via(dx, dy, "m1", "m3")
    return {"VSS": (x0 - 1.0, vss_y), "NBIAS": (mnb2.point("g")[0] + 1.2, nbias_y), "vcp": (dx, dy), "right": tie + 0.6}


def follower(drawing, tree):
    """MPF left of the top row of a tree, in its own well on VTRIM with the tie at its left, its drain
    on the row's VSS track carried out to it; returns the centres of the gate bar and of the tie"""
    device = drawing.device("pmos", SIZES["rail_follower"], reach=1.55)
    vss_y = tree.rows[-1] + tree.a_y["VSS"]
    x = tree.x0 - 2.0 - device.width
    y = vss_y - device.pins["d"].center().y
    mpf = Placed(device, drawing.place(device.cell, x, y))
    drawing.tie("ntap1", x - 1.8, y, 1.0, 1.0)
    drawing.box("m1", x - 1.4, mpf.pin("s").bottom, x - 1.2, y + 0.5)
    drawing.box("nwell", x - 2.1, y - 0.31, x + device.width + 0.31, y + max(device.finger, 1.0) + 0.31)
    dx, _ = mpf.point("d")
    drawing.via(dx, vss_y, "m1", "m2", bare=("m2",))
    drawing.wire("m2", dx, vss_y, tree.x0, vss_y)
    return mpf.point("g"), (x - 1.3, y + 0.5)


def interdigitate(counts):
    """a symmetric order of unit pairs: half of each count on either side, odd ones in the middle"""
    left, remaining = [], {name: count // 2 for name, count in counts.items()}
    while any(remaining.values()):
        for name in counts:
            if remaining[name]:
                left.append(name)
                remaining[name] -= 1
    middle = [name for name, count in counts.items() if count % 2]
    return left + middle + left[::-1]


def pmos_block(drawing, x0, y0):
    """the mirror in one interdigitated row with a dummy at either end, its drain tracks, then the
    cascodes, the cascode bias and the VTRIM source; the whole block in one n-well on VDD with ties
    below the mirror"""
    mirror_w, mirror_l = (microns(value) for value in SIZES["mirror"])
    leg_w = microns(SIZES["bias_leg"][0])
    pairs = 1
    while leg_w / (2 * pairs) > FINGER + 1e-9:
        pairs += 1
    finger = leg_w / (2 * pairs)
    counts = {"F": round(mirror_w / (2 * finger)), "F2": round(mirror_w / (2 * finger)), "E": round(mirror_w / (2 * finger)), "NBIAS": pairs}
    assert abs(counts["F"] * 2 * finger - mirror_w) < 1e-6, "the mirror width must be a whole number of leg fingers"
    order = interdigitate(counts)

    dummy = drawing.mos("pmos", (f"{2 * finger:g}u", f"{mirror_l:g}u"), x0, y0, ng=2, dummy=True)
    main_x = x0 + dummy.device.width + 0.8
    mirror = drawing.mos("pmos", (f"{2 * finger * len(order):g}u", f"{mirror_l:g}u"), main_x, y0, ng=2 * len(order), drain=False)
    end_x = main_x + mirror.device.width + 0.8
    dummy2 = drawing.mos("pmos", (f"{2 * finger:g}u", f"{mirror_l:g}u"), end_x, y0, ng=2, dummy=True)
    right = end_x + dummy2.device.width

    # sources and dummies on one VDD bar, the gates on PG
    source = mirror.pin("s")
    drawing.box("m1", dummy.pin("s").left, source.bottom, dummy2.pin("s").right, source.top)
    gate = mirror.pin("g")
    drawing.label("m1", "PG", gate.center().x, gate.center().y)
    drawing.label("m1", "VDD", source.center().x, source.center().y)

    # drain tracks, then the cascode gate tracks
    names = ["F", "F2", "E", "NBIAS", "vcp", "NG"]
    track = {name: y0 + finger + 0.9 + index * TRACK for index, name in enumerate(names)}
    spans = {name: [] for name in names}
    strips = mirror.strips()
    for index, name in enumerate(order):
        x = strips[2 * index + 1]
        drawing.drop("m1", x, y0 + finger, track[name])
        drawing.via(x, track[name], "m1", "m2", bare=("m2",))
        spans[name].append(x)

    # cascodes and the bias diode above the tracks
    row_y = track["NG"] + 1.6
    x = main_x
    cascodes = {}
    for name, source_net, gate_net in (("MPC1", "F", "vcp"), ("MPC2", "F2", "vcp"), ("MPC3", "E", "NG")):
        device = drawing.mos("pmos", SIZES["cascode"], x + 0.65, row_y, reach=0.8)
        gx, gy = device.point("g")
        drawing.drop("m1", gx, gy, track[gate_net])
        drawing.via(gx, track[gate_net], "m1", "m2", bare=("m2",))
        spans[gate_net].append(gx)
        lane = x + 0.8 - 0.6
        sx, sy = device.point("s", lane)
        drawing.via(lane, sy, "m1", "m3")
        drawing.wire("m3", lane, sy, lane, track[source_net])
        drawing.via(lane, track[source_net], "m2", "m3", bare=("m2",))
        spans[source_net].append(lane)
        cascodes[name] = device
        x += device.device.width + 2.4
    mpb = drawing.mos("pmos", SIZES["cascode_bias"], x + 0.65, row_y, gate="top", diode=True, reach=0.8)
    vdd_lane = x + 0.2
    gx, gy = mpb.point("g")
    drawing.via(gx, gy, "m1", "m3")
    drawing.wire("m3", gx, gy, gx, track["vcp"])
    drawing.via(gx, track["vcp"], "m2", "m3", bare=("m2",))
    spans["vcp"].append(gx)
    x += mpb.device.width + 2.4

    # MPT, its gate bar fed from the mirror's on metal3
    mpt = drawing.mos("pmos", SIZES["rail_source"], x + 0.65, row_y, reach=0.8)
    mpt_lane = x + 0.2
    bar = mpt.pin("g")
    pg_x = bar.left + 0.3
    for y in (gate.center().y, bar.center().y):
        drawing.via(pg_x, y, "m1", "m3")
    drawing.wire("m3", pg_x, gate.center().y, pg_x, bar.center().y)

    for name in names:
        xs = spans[name] or [main_x]
        drawing.wire("m2", min(xs) - 0.3, track[name], max(xs) + 0.3, track[name])
    for name in ("F", "E", "NG"):
        drawing.label("m2", name, min(spans[name]), track[name])

    # well ties under the gate bar, on a VDD rail joined to the source bar and to the sources of MPB and MPT
    rail = gate.bottom - 2.2
    ties = [dummy.pin("s").left + 0.4]
    while ties[-1] + 25 < right:
        ties.append(ties[-1] + 25)
    if right - 1.4 - ties[-1] > 4:
        ties.append(right - 1.4)
    for x in ties:
        drawing.tie("ntap1", x - 0.5, rail - 0.5, 1.0, 1.0)
        drawing.via(x, rail, "m1", "m2")
    drawing.wire("m2", ties[0], rail, ties[-1], rail, 0.4)
    for x in (dummy.pin("s").center().x, dummy2.pin("s").center().x):
        drawing.via(x, source.center().y, "m1", "m2")
        drawing.wire("m2", x, rail, x, source.center().y)
    for lane, device in ((vdd_lane, mpb), (mpt_lane, mpt)):
        _, sy = device.point("s", lane)
        drawing.via(lane, sy, "m1", "m3")
        drawing.wire("m3", lane, sy, lane, rail)
        drawing.via(lane, rail, "m2", "m3", bare=("m2",))

    top = max(device.pin("d").top for device in list(cascodes.values()) + [mpt])
    top = max(top, mpb.pin("g").top)
    edge = max(right, mpb.pin("g").right, mpt.pin("d").right)
    drawing.box("nwell", x0 - 1.0, rail - 1.0, edge + 1.0, top + 0.6)
    return {"A": cascodes["MPC1"], "B": cascodes["MPC2"], "X": cascodes["MPC3"], "NBIAS": (min(spans["NBIAS"]), track["NBIAS"]), "VTRIM": mpt.point("d"),
            "vcp": (max(spans["vcp"]), track["vcp"]), "top": top, "right": right}


def route(drawing, start, end, low=("m2", "m2")):
    """metal4 across from start at its height, then metal5 up or down to end; each end is (x, y) and
    is stacked down to its own metal"""
    (x1, y1), (x2, y2) = start, end
    drawing.via(x1, y1, low[0], "m4")
    drawing.wire("m4", x1, y1, x2, y1)
    if abs(y1 - y2) > 1e-6:
        drawing.via(x2, y1, "m4", "m5")
        drawing.wire("m5", x2, y1, x2, y2)
        drawing.via(x2, y2, low[1], "m5")
    elif low[1] == "m5":
        drawing.via(x2, y2, "m4", "m5")
    else:
        drawing.via(x2, y2, low[1], "m4")


def lift(drawing, point, height):
    """metal2 straight up from a metal1 bar, to start a route clear of its neighbours"""
    x, y = point
    drawing.via(x, y, "m1", "m2")
    drawing.wire("m2", x, y, x, y + height)
    return x, y + height


def build():
    drawing = Drawing()
    slope_bits = [f"SLOPE{bit}" for bit in range(4)]
    mag_bits = [f"MAG{bit}" for bit in range(5)]

    # main resistor row: R1a, R1b and the parts of R2 and R3 below tap 0
    names = ["r1a", "r1b", "r2", "r3"]
    strings = [makeup("r1a", R1), makeup("r1b", R1), makeup("r2", R2_BELOW_TAP0), makeup("r3", R3_BELOW_TAP0)]
    members = interleave(strings)
    members = [("dummy", members[0][1])] + members + [("dummy", members[-1][1])]
    main = StripRow(drawing, [(name, microns(length)) for name, length in members], positions(members, 60.0), 0.0, names)
    starts, ends = {}, {}
    for index, name in enumerate(names):
        first, last = main.nodes[name][0], main.nodes[name][-1]
        starts[name] = (main.left - 0.8 - index * TRACK, first[2])
        ends[name] = (main.right + (index + 1) * TRACK, last[2])
        drawing.wire("m2", starts[name][0], first[2], first[0], first[2])
        drawing.wire("m2", last[1], last[2], ends[name][0], last[2])
    for y in (main.top["VSS"], main.bottom["VSS"]):
        drawing.wire("m2", main.right, y, main.right + (len(names) + 1) * TRACK, y)
    for name in ("r1a", "r1b", "r3"):
        x, y = ends[name]
        vss = main.top["VSS"] if y > 0 else main.bottom["VSS"]
        drawing.wire("m3", x, y, x, vss)
        drawing.via(x, y, "m2", "m3", bare=("m2",))
        drawing.via(x, vss, "m2", "m3", bare=("m2",))

    # switch trees over their taps
    tap_y = 25.0
    tree_y = tap_y + max(microns(LENGTH[kind]) for kind in TAP_KIND.values()) + 4.0
    slope = Tree(drawing, 0.0, tree_y, [("s", [("nmos", SIZES["slope_switch"]), ("pmos", SIZES["slope_switch_p"])])],
                 slope_bits, lambda value: value == 0, well="VTRIM")
    mag = Tree(drawing, slope.right + 3.0, tree_y, [("f", [("nmos", SIZES["force_n"]), ("pmos", SIZES["force_p"])]),
                                                    ("k", [("nmos", SIZES["sense_n"]), ("pmos", SIZES["sense_p"])])],
               mag_bits, lambda value: value == 1, well="X")
    r2_taps, slope_leaves = tap_row(drawing, slope, "r2", TAP_KIND["slope"], tap_y)
    r3_taps, mag_leaves = tap_row(drawing, mag, "r3", TAP_KIND["mag"], tap_y)
    slope.draw(slope_leaves)
    mag.draw(mag_leaves)
    tap_x, tap_top = slope.exit("s")
    drawing.label("m3", "TAP", tap_x, tap_top)
    vref_x, vref_top = mag.exit("k")
    drawing.label("m3", "VREF", vref_x, vref_top)
    x_x, x_top = mag.exit("f")

    # diodes, bias sinks and the pmos block above the trees
    upper = mag.top + 6.0
    diodes, diodes_right = diode_array(drawing, 3.0, upper)
    sinks = bias_sinks(drawing, diodes_right + 3.0, upper, diodes["vss_track"], diodes_right - 0.5)
    block = pmos_block(drawing, sinks["right"] + 5.0, upper + 2.0)

    # A, B and d2 down the right side of the diodes to the main row
    xa, xd2 = diodes["A"][0], diodes["d2"][0]
    xb = xd2 + TRACK
    drawing.wire("m5", xa, starts["r1a"][1], xa, diodes["A"][1])
    drawing.via(*diodes["A"], "m3", "m5")
    route(drawing, starts["r1a"], (xa, starts["r1a"][1]), ("m2", "m5"))
    a_point = block["A"].point("d")
    route(drawing, a_point, (xa, a_point[1]), ("m1", "m5"))
    drawing.label("m4", "A", starts["r1a"][0], starts["r1a"][1])
    drawing.wire("m5", xd2, main.bottom["VSS"] - 1.0, xd2, diodes["d2"][1])
    drawing.via(*diodes["d2"], "m3", "m5")
    below = main.bottom["VSS"] - 1.0
    drawing.via(*ends["r2"], "m2", "m3", bare=("m2",))
    drawing.wire("m3", ends["r2"][0], ends["r2"][1], ends["r2"][0], below)
    route(drawing, (ends["r2"][0], below), (xd2, below), ("m3", "m5"))
    b_point = lift(drawing, block["B"].point("d"), 1.5)
    drawing.wire("m5", xb, starts["r1b"][1], xb, b_point[1])
    route(drawing, starts["r1b"], (xb, starts["r1b"][1]), ("m2", "m5"))
    route(drawing, b_point, (xb, b_point[1]), ("m2", "m5"))
    route(drawing, r2_taps.ends[1], (xb, r2_taps.ends[1][1]), ("m2", "m5"))

    # the string tails to tap 0 of their tap rows, X from the force root to MPC3
    route(drawing, starts["r2"], r2_taps.ends[0])
    route(drawing, starts["r3"], r3_taps.ends[0])
    x_point = lift(drawing, block["X"].point("d"), 3.0)
    route(drawing, x_point, (x_x, x_top), ("m2", "m3"))

    # MPF beside the top row of the magnitude trees, its gate on X from the force root
    mpf_gate, mpf_tie = follower(drawing, mag)
    route(drawing, (x_x, x_top), mpf_gate, ("m3", "m1"))

    # bias
    drawing.label("m2", "NBIAS", *sinks["NBIAS"])
    route(drawing, sinks["NBIAS"], block["NBIAS"])
    route(drawing, sinks["vcp"], block["vcp"], ("m3", "m2"))

    # VSS along the gap between the main row and the tap rows
    vss_y = tap_y - 2.5
    vss_points = [(slope.supplies["VSS"][0], slope.rows[0] + slope.a_y["VSS"]), (mag.supplies["VSS"][0], mag.rows[0] + mag.a_y["VSS"]),
                  (main.left, main.top["VSS"]), (r2_taps.left, r2_taps.bottom["VSS"]), (r3_taps.right, r3_taps.bottom["VSS"])]
    for x, y in vss_points:
        drawing.wire("m3", x, y, x, vss_y)
        drawing.via(x, vss_y, "m3", "m4")
    xs = [x for x, _ in vss_points] + [diodes["VSS"][0]]
    drawing.wire("m4", min(xs), vss_y, max(xs), vss_y)
    drawing.label("m4", "VSS", min(xs), vss_y)
    drawing.via(*diodes["VSS"], "m3", "m5")
    drawing.wire("m5", diodes["VSS"][0], vss_y, diodes["VSS"][0], diodes["VSS"][1])
    drawing.via(diodes["VSS"][0], vss_y, "m4", "m5")

    # VTRIM over the trees from the inverters' spines and the follower's tie to the drain of MPT
    vtrim_y = mag.top + 2.0
    drawing.via(*mpf_tie, "m1", "m3")
    for x, y in (slope.supplies["VTRIM"], mag.supplies["VTRIM"], mpf_tie):
        drawing.wire("m3", x, y, x, vtrim_y)
        drawing.via(x, vtrim_y, "m3", "m4")
    start = (slope.supplies["VTRIM"][0], vtrim_y)
    route(drawing, start, block["VTRIM"], ("m3", "m1"))
    drawing.label("m4", "VTRIM", *start)

    drawing.save(OUTPUT)


build()
