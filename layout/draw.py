"""Draws the first MDAC stage's cells (comparator, ota, mdac) into build/layout/CELL.gds."""

import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Rules used below, um
CONT_SIZE = 0.16
VIA_SIZE = 0.19
STRIP = 0.16            # PCell source and drain strip width
GATE_GAP = 0.22         # gate bar's distance from the active edge
PAD = 0.30              # poly, M1 and M3 landing pads
M2_PAD = 0.38           # M2 pads that only carry a via stack, for the 0.144 um2 area rule
WIRE = 0.30             # M2 tracks and M3 verticals
TRACK_PITCH = 0.60
BAR_LOW, BAR_HIGH = -0.60, -0.31   # the bar that joins the outer strips, below the active
DEVICE_GAP = 1.20       # active to active, with the gate stack in the middle
RAIL = 0.42

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y, box):
    rect(cell, PIN[layer], *box)
    text_label(cell, layer, text, x, y)


def text_label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# Kit devices
# KLayout's Python module runs the kit's PCells. Each variant is written to a GDS of its
# own and read back, so the drawing itself stays in gdstk.
class Devices:
    def __init__(self, library):
        self.library = library
        self.cells = {}
        base = PDK / "libs.tech/klayout/python"
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
        import klayout.db  # noqa: E402
        import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev
        self.db = klayout.db

    def get(self, kind, **params):
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        layout = self.db.Layout()
        layout.technology_name = "sg13g2"
        variant = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        top = layout.create_cell(name)
        top.copy_tree(variant)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "device.gds"
            top.write(str(path))
            read = gdstk.read_gds(str(path))
        cell = next(one for one in read.cells if one.name == name)
        cell.flatten()
        self.library.add(cell)
        self.cells[name] = cell
        return cell


class Mos:
    """A kit MOS with its outer strips joined by an M1 bar, its inner strips by an M2 segment
    and its gates by a poly bar that ends in a contact stack beside the device."""

    def __init__(self, devices, kind, w, l, ng, outer, inner, gate):
        self.l, self.ng = l, ng
        self.outer, self.inner, self.gate = outer, inner, gate
        self.finger = max(snap(w / ng), 0.3)
        self.cell = devices.get(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)

        # Strip and gate places come from the PCell itself, because under 0.3 um it draws a
        # dog bone with its own spacing.
        self.strips = sorted({snap(polygon.bounding_box()[0][0] + CONT_SIZE / 2)
                              for polygon in self.cell.get_polygons(layer=CONT[0], datatype=CONT[1])})
        self.gates = sorted({snap(polygon.bounding_box()[0][0])
                             for polygon in self.cell.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])})
        self.width = max(polygon.bounding_box()[1][0] for polygon in self.cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]))

    def strip_x(self, k):
        return self.strips[k]

    def place(self, cell, x, base, flip):
        """Active from x to x + width, its outer edge on y = base, growing up, or down when flipped."""
        sign = -1 if flip else 1
        cell.add(gdstk.Reference(self.cell, (x, base), x_reflection=flip))
        rows = range(self.ng + 1)
        self.pins = []
        self.outer_bar(cell, x, base, sign, [k for k in rows if k % 2 == 0], self.outer)
        self.strip_line(cell, x, base + sign * self.finger / 2, [k for k in rows if k % 2 == 1], self.inner)

        # gate bar and its contact stack in the gap to the left
        bar_low = self.finger + GATE_GAP
        gate_x = x - DEVICE_GAP / 2
        for k in range(self.ng):
            left = x + self.gates[k]
            rect(cell, GATPOLY, left, base + sign * self.finger, left + self.l, base + sign * (bar_low + PAD))
        rect(cell, GATPOLY, gate_x - PAD / 2, base + sign * bar_low, x + self.gates[-1] + self.l,
             base + sign * (bar_low + PAD))
        gate_y = base + sign * (bar_low + PAD / 2)
        square(cell, CONT, gate_x, gate_y, CONT_SIZE)
        via_stack(cell, gate_x, gate_y, METAL1, METAL3)
        self.pins.append((self.gate, gate_x, gate_y, METAL3))

    def outer_bar(self, cell, x, base, sign, strips, net):
        """Strips down to the bar below the active, or on to the rail where the net is one."""
        low = BAR_LOW if net not in RAILS else -(RAIL_GAP + RAIL)
        for k in strips:
            xs = x + self.strip_x(k)
            rect(cell, METAL1, xs - STRIP / 2, base + sign * 0.1, xs + STRIP / 2, base + sign * low)
        if net not in RAILS:
            rect(cell, METAL1, x + self.strip_x(strips[0]) - 0.15, base + sign * BAR_LOW,
                 x + self.strip_x(strips[-1]) + 0.15, base + sign * BAR_HIGH)
            at = (x + self.strip_x(strips[-1]), base + sign * (BAR_LOW + BAR_HIGH) / 2)
            via_stack(cell, *at, METAL1, METAL3, m1_pad=False)
            self.pins.append((net, *at, METAL3))

    def strip_line(self, cell, x, y, strips, net, pin=0):
        """Strips joined on M2 across the active at height y."""
        for k in strips:
            xs = x + self.strip_x(k)
            rect(cell, METAL1, xs - 0.105, y - 0.215, xs + 0.105, y + 0.215)
            square(cell, VIA1, xs, y, VIA_SIZE)
        reach = max(0.15, 0.24 - (self.strip_x(strips[-1]) - self.strip_x(strips[0])) / 2)
        rect(cell, METAL2, x + self.strip_x(strips[0]) - reach, y - WIRE / 2,
             x + self.strip_x(strips[-1]) + reach, y + WIRE / 2)
        at = (x + self.strip_x(strips[pin]), y)
        square(cell, VIA2, *at, VIA_SIZE)
        square(cell, METAL3, *at, PAD)
        self.pins.append((net, *at, METAL3))

    def reach(self):
        """The outer edge of the gate stack, which the channel must clear."""
        return self.finger + GATE_GAP + PAD


class Gap:
    """Empty room in a row."""

    def __init__(self, width):
        self.width = width
        self.pins = []

    def place(self, cell, x, base, flip):
        pass

    def reach(self):
        return 0


class Pair(Mos):
    """A differential pair as one device with shared source strips and fingers in the order
    ABBA ABBA ABBA, so both halves share one centroid. Strips 0, 4, 8 and 12 are the first
    drain, strips 2, 6 and 10 the second, and each gate is contacted on its own fingers and
    joined on M1 above the active: the first at the left end, the second at the right."""

    def __init__(self, devices, w, l, ng, source, drains, gates):
        super().__init__(devices, "nmos", 2 * w, l, 2 * ng, drains[0], source, gates[0])
        self.source, self.drains, self.gate_nets = source, drains, gates
        self.active = self.width
        self.width = self.active + DEVICE_GAP

    def place(self, cell, x, base, flip):
        assert not flip
        cell.add(gdstk.Reference(self.cell, (x, base)))
        rows = range(self.ng + 1)
        self.pins = []
        self.outer_bar(cell, x, base, 1, [k for k in rows if k % 4 == 0], self.drains[0])
        self.strip_line(cell, x, base + self.finger * 0.3, [k for k in rows if k % 2 == 1], self.source)
        self.strip_line(cell, x, base + self.finger * 0.7, [k for k in rows if k % 4 == 2], self.drains[1], pin=1)

        # gate lines
        for side, net in enumerate(self.gate_nets):
            fingers = [k for k in range(self.ng) if (k % 4 in (0, 3)) == (side == 0)]
            y = base + self.finger + 0.45 + side * 0.60
            for k in fingers:
                left = x + self.gates[k]
                rect(cell, GATPOLY, left, base + self.finger, left + self.l, y + 0.15)
                square(cell, CONT, left + self.l / 2, y, CONT_SIZE)
            end = x - DEVICE_GAP / 2 if side == 0 else x + self.active + DEVICE_GAP / 2
            far = x + self.gates[fingers[side - 1]] + self.l / 2 + (PAD / 2 if side == 0 else -PAD / 2)
            rect(cell, METAL1, end, y - PAD / 2, far, y + PAD / 2)
            via_stack(cell, end, y, METAL1, METAL3)
            self.pins.append((net, end, y, METAL3))

    def reach(self):
        return self.finger + 0.45 + 0.60 + PAD


class Cap:
    """A kit cmim with its bottom plate out on an M5 tab at the top left and its top plate on
    a TopMetal1 tab at the top right, each going on to an M4 vertical."""

    def __init__(self, devices, size, top, bottom):
        self.size, self.top, self.bottom = size, top, bottom
        self.cell = devices.get("cmim", w=f"{size:g}u", l=f"{size:g}u")
        self.width = size + 1.2
        self.height = size + 2.4

    def place(self, cell, x, y, rail_y):
        """MIM from (x, y) to (x + size, y + size)."""
        s = self.size
        cell.add(gdstk.Reference(self.cell, (x, y)))
        rect(cell, METAL5, x, y + s + 0.6, x + 1.0, y + s + 1.6)
        bottom = (x + 0.5, y + s + 1.1)
        square(cell, VIA4, *bottom, VIA_SIZE)
        top = (x + s - 1.15, y + s + 1.75)
        rect(cell, TOPMETAL1, x + s - 1.97, y + s - 1.0, x + s - 0.33, y + s + 2.4)
        square(cell, TOPVIA1, *top, 0.42)
        square(cell, METAL5, *top, 1.0)
        square(cell, VIA4, *top, VIA_SIZE)
        self.pins = []
        for net, (px, py) in ((self.bottom, bottom), (self.top, top)):
            if net == "vssa":
                # The stack sits low in the rail so that its M2 pad clears the bar stacks above.
                low_y = rail_y - 0.08
                rect(cell, METAL4, px - WIRE / 2, py - PAD / 2, px + WIRE / 2, low_y + PAD / 2)
                via_stack(cell, px, low_y, METAL1, METAL4, m1_pad=False)
            else:
                rect(cell, METAL4, px - WIRE / 2, py - PAD / 2, px + WIRE / 2, py + PAD / 2)
                self.pins.append((net, px, py, METAL4))


class CapArray:
    """Unit cmims in one row, in the order given: "a" and "b" the two capacitors, "d" a
    dummy with its plates on vssa. The top plates of a and b share a TopMetal1 strap above
    the row, which goes down to M4 over the first real unit, and the bottom plates come out
    below it, a on an M3 line and b on an M4 line further down, so that b's drops cross a's
    line on another layer. A mirrored array is the same drawing turned left to right, so
    that the two sides of a differential stage see exactly the same wiring."""

    bodies = {}

    def __init__(self, devices, size, order, top, a, b, mirrored=False, gap=1.0):
        self.size, self.order, self.top, self.a, self.b, self.gap = size, order, top, a, b, gap
        self.mirrored = mirrored
        self.library = devices.library
        self.cell = devices.get("cmim", w=f"{size:g}u", l=f"{size:g}u")
        self.pitch = size + 1.2 + gap
        self.width = len(order) * self.pitch + 1.2
        self.height = size + 7.2

    def place(self, cell, x, y, rail_y):
        """The row's lower left corner at (x, y)."""
        body, pins = self.body(snap(rail_y - y))
        pins = [({"top": self.top, "a": self.a, "b": self.b}[role], px, py, layer) for role, px, py, layer in pins]
        if self.mirrored:
            cell.add(gdstk.Reference(body, (x + self.width, y), rotation=math.pi, x_reflection=True))
            self.pins = [(net, x + self.width - px, y + py, layer) for net, px, py, layer in pins]
        else:
            cell.add(gdstk.Reference(body, (x, y)))
            self.pins = [(net, x + px, y + py, layer) for net, px, py, layer in pins]

    def body(self, rail_y):
        """The drawing with its lower left corner at the origin, and its pins by role."""
        key = (self.size, self.order, self.gap, rail_y)
        if key in CapArray.bodies:
            return CapArray.bodies[key]
        cell = gdstk.Cell(f"caparray_{len(CapArray.bodies)}")
        self.library.add(cell)
        s = self.size
        units = [(1.2 + k * self.pitch, 4.2, kind) for k, kind in enumerate(self.order)]
        line_a, line_b = 2.4, 1.6
        for ux, uy, kind in units:
            cell.add(gdstk.Reference(self.cell, (ux, uy)))
            rect(cell, TOPMETAL1, ux + s - 1.97, uy + s - 1.0, ux + s - 0.33, uy + s + (2.4 if kind == "d" else 2.95))
            if kind == "d":
                # A dummy's plates go to the vssa rail. Left floating, they had no DC path
                # and the extracted stage's operating point was a singular matrix.
                square(cell, TOPVIA1, ux + s - 1.15, uy + s + 1.75, 0.42)
                rect(cell, METAL5, ux + s - 1.65, uy + s + 0.5, ux + s - 0.65, uy + s + 3.0)
                square(cell, VIA4, ux + s - 1.15, uy + s + 2.6, VIA_SIZE)
                rect(cell, METAL4, ux + s - 1.15 - WIRE / 2, uy + s + 2.6 - PAD / 2, ux + s - 1.15 + WIRE / 2,
                     rail_y - 0.08 + PAD / 2)
                via_stack(cell, ux + s - 1.15, rail_y - 0.08, METAL1, METAL4, m1_pad=False)
                continue
            rect(cell, METAL5, ux, uy - 1.6, ux + 1.0, uy - 0.6)
            square(cell, VIA4, ux + 0.5, uy - 1.1, VIA_SIZE)
            end = line_a if kind == "a" else line_b
            rect(cell, METAL4, ux + 0.35, end - PAD / 2, ux + 0.65, uy - 0.95)
            if kind == "a":
                square(cell, VIA3, ux + 0.5, line_a, VIA_SIZE)
        real = [(ux, uy) for ux, uy, kind in units if kind != "d"]
        xs_a = [ux + 0.5 for ux, uy, kind in units if kind == "a"]
        xs_b = [ux + 0.5 for ux, uy, kind in units if kind == "b"]
        top_y = real[0][1] + s

        # top plate strap, its way down to M4, and the bottom plate lines
        rect(cell, TOPMETAL1, real[0][0] + s - 1.97, top_y + 1.31, real[-1][0] + s - 0.33, top_y + 2.95)
        end = real[0][0] + s - 1.15
        square(cell, TOPVIA1, end, top_y + 2.13, 0.42)
        square(cell, METAL5, end, top_y + 2.13, 1.0)
        square(cell, VIA4, end, top_y + 2.13, VIA_SIZE)
        left, right = 0.6, self.width - 0.6
        rect(cell, METAL3, left - PAD / 2, line_a - PAD / 2, max(xs_a) + PAD / 2, line_a + PAD / 2)
        rect(cell, METAL4, min(xs_b) - PAD / 2, line_b - PAD / 2, right + PAD / 2, line_b + PAD / 2)
        square(cell, VIA3, left, line_a, VIA_SIZE)
        pins = [("top", end, top_y + 2.13, METAL4), ("a", left, line_a, METAL4), ("b", right, line_b, METAL4)]
        CapArray.bodies[key] = (cell, pins)
        return cell, pins


STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def via_stack(cell, x, y, bottom, top, m1_pad=True):
    """Vias from bottom to top metal, with pads large enough for the area rule on their own."""
    low, high = STACK.index(bottom), STACK.index(top)
    for k in range(low, high + 1):
        if STACK[k] is METAL1:
            if m1_pad:
                square(cell, METAL1, x, y, PAD)
        elif STACK[k] is METAL3 and k == high:
            square(cell, METAL3, x, y, PAD)
        else:
            square(cell, STACK[k], x, y, M2_PAD)
    for k in range(low, high):
        square(cell, VIAS[k], x, y, VIA_SIZE)


RAILS = {"vdda", "vssa"}
RAIL_GAP = 0.82


def row(cell, devices, x0, base, flip):
    x = x0
    for device in devices:
        device.place(cell, x + DEVICE_GAP, base, flip)
        x += DEVICE_GAP + device.width
    return x + DEVICE_GAP


def rail_with_taps(cell, name, x0, x1, base, flip):
    """The M1 rail beyond a row, with substrate (vssa) or well (vdda) taps under it."""
    sign = -1 if flip else 1
    low, high = base - sign * (RAIL_GAP + RAIL), base - sign * RAIL_GAP
    rect(cell, METAL1, x0, low, x1, high)
    y = (low + high) / 2
    rect(cell, ACTIV, x0 + 0.3, y - 0.15, x1 - 0.3, y + 0.15)
    if name == "vssa":
        rect(cell, PSD, x0 + 0.27, y - 0.18, x1 - 0.27, y + 0.18)
    x = x0 + 0.5
    while x + 0.5 < x1:
        square(cell, CONT, x, y, CONT_SIZE)
        x += 0.36
    return (low, high)


def channel(cell, nets, parts, y0, ports, comb, named=()):
    """Horizontal M2 tracks, one a net, and a vertical from each terminal:
    M3 from the devices, M4 from the capacitors, which lands on an M3 pad at its track."""
    tracks = track_places(nets, y0)
    verticals = list(vertical_wires(parts, tracks))

    # Each track runs only as far as its last vertical, and a port's track on to its comb
    # pad, to keep the coupling between neighbouring tracks small.
    for net, y in tracks.items():
        xs = [x for name, x, *_ in verticals if name == net]
        if net in ports and net not in RAILS:
            xs.append(comb[net])
            via_stack(cell, comb[net], y, METAL2, METAL3)
            square(cell, METAL3, comb[net], y, M2_PAD)
            label(cell, METAL2, net, comb[net], y, (comb[net] - PAD / 2, y - WIRE / 2, comb[net] + PAD / 2, y + WIRE / 2))
        elif net in named:
            text_label(cell, METAL2, net, min(xs), y)
        rect(cell, METAL2, min(xs) - PAD / 2, y - WIRE / 2, max(max(xs) + PAD / 2, min(xs) + 0.35), y + WIRE / 2)
    vias = []
    for net, x, low, high, layer, _ in verticals:
        rect(cell, layer, x - WIRE / 2, low, x + WIRE / 2, high)
        if not any(net == other and abs(x - x2) < VIA_SIZE + 0.22 for other, x2 in vias):
            vias.append((net, x))
            square(cell, VIA2, x, tracks[net], VIA_SIZE)
        if layer is METAL4:
            square(cell, VIA3, x, tracks[net], VIA_SIZE)
            square(cell, METAL3, x, tracks[net], M2_PAD)
    check_spacing(verticals)

    # Verticals of one net that come close are joined on M3 where they run side by side.
    metal3 = metal3_shapes(verticals)
    for i, (net, x, low, high, width) in enumerate(metal3):
        for other, x2, low2, high2, width2 in metal3[i + 1:]:
            if net == other and 0 < abs(x - x2) < (width + width2) / 2 + 0.21 and max(low, low2) < min(high, high2):
                rect(cell, METAL3, x, max(low, low2), x2, min(high, high2))
    return tracks


def track_places(nets, y0):
    """Track heights, one a net, where None leaves a track empty to part two sensitive nets
    and a tuple puts nets that never meet, one at each end, on one track."""
    return {net: y0 + (k + 0.5) * TRACK_PITCH for k, entry in enumerate(nets)
            for net in (entry if isinstance(entry, tuple) else [entry]) if net}


def verticals_clear(nets, parts, y0):
    tracks = track_places(nets, y0)
    try:
        check_spacing(list(vertical_wires(parts, tracks)))
    except SystemExit:
        return False
    return True


def vertical_wires(parts, tracks):
    for part in parts:
        for net, x, y, layer in part.pins:
            if net in RAILS and net not in tracks:
                continue
            yield net, x, min(y, tracks[net]) - PAD / 2, max(y, tracks[net]) + PAD / 2, layer, tracks[net]


def metal3_shapes(verticals):
    """The M3 of every vertical: the wire itself, or for an M4 vertical its pad at the track."""
    return [(net, x, low, high, WIRE) for net, x, low, high, layer, _ in verticals if layer is METAL3] + \
        [(net, x, y - M2_PAD / 2, y + M2_PAD / 2, M2_PAD) for net, x, _, _, layer, y in verticals if layer is METAL4]


def check_spacing(verticals, space=0.21):
    """Verticals of different nets must not come closer than space. On M3 an M4 vertical is
    only its landing pad at the track."""
    metal3 = metal3_shapes(verticals)
    metal4 = [(net, x, low, high, WIRE) for net, x, low, high, layer, _ in verticals if layer is METAL4]
    for wires in (metal3, metal4):
        for i, (net, x, low, high, width) in enumerate(wires):
            for other, x2, low2, high2, width2 in wires[i + 1:]:
                if net != other and abs(x - x2) < (width + width2) / 2 + space - 1e-6 \
                        and low < high2 + space and low2 < high + space:
                    raise SystemExit(f"verticals of {net} at x = {x:.3f} and {other} at x = {x2:.3f} collide")


def slide(center, fits):
    """The first offset from center, alternating left and right in 50 nm steps, that fits."""
    for step in range(800):
        offset = snap(center + (step // 2 + 1) * 0.05 * (-1) ** step) if step else snap(center)
        if fits(offset):
            return offset
    raise SystemExit("no position clears the verticals")


def slide_right(start, fits):
    for step in range(400):
        if fits(snap(start + step * 0.05)):
            return snap(start + step * 0.05)
    raise SystemExit("no position clears the verticals")


def rows_and_channel(name, nmos, pmos, nets, ports, caps=(), above=(), named=(), shields=()):
    """An n row on the vssa rail and a flipped p row under the vdda rail, with the routing
    channel between them, any capacitors in a row below the vssa rail and any sub-cells
    above the vdda rail, left or right of the rows. A shield (net, first, second) is a
    vertical of net midway between the sub-cells' pins of the other two nets, from its
    track up to the higher of those pins."""
    cell = gdstk.Cell(name)
    caps = list(caps)

    # Port comb: each port and each rail ends in an M3 pad of its own left of the rows, where
    # the level above can reach it.
    combed = list(ports) + [net for net in ("vssa", "vdda") if net not in ports]
    comb = {net: -COMB_PITCH * (len(combed) - k) for k, net in enumerate(combed)}
    margin = COMB_PITCH * (len(combed) + 1)
    channel_low = max(device.reach() for device in nmos) + 0.4
    channel_high = channel_low + len(nets) * TRACK_PITCH
    p_reach = max(device.reach() for device in pmos)
    p_base = channel_high + 0.4 + p_reach
    n_width = sum(DEVICE_GAP + device.width for device in nmos) + DEVICE_GAP
    p_width = sum(DEVICE_GAP + device.width for device in pmos) + DEVICE_GAP
    width = snap(max(n_width, p_width))
    row(cell, nmos, snap((width - n_width) / 2), 0, False)
    scratch = gdstk.Cell("scratch")
    rail_y = -(RAIL_GAP + RAIL / 2)

    floor = p_base + RAIL_GAP + RAIL + 2.0
    instances = place_above(cell, above, -margin - 10.0, width + 4.0, floor)
    for net, first, second in shields:
        ends = [(x, y) for part in instances for pin, x, y, _ in part.pins if pin in (first, second)]
        instances.append(Shield(net, snap(sum(x for x, y in ends) / len(ends)), max(y for x, y in ends)))

    # The p row, then the capacitor row, slide until no vertical meets another. The comb
    # pads count as verticals too, since a p row that slides left can reach them.
    tracks = track_places(nets, channel_low)
    pads = [Tie(net, comb[net], tracks[net]) for net in ports if net not in RAILS]

    def p_fits(offset):
        row(scratch, pmos, offset, p_base, True)
        return verticals_clear(nets, nmos + pmos + instances + pads, channel_low)
    shift = slide((width - p_width) / 2, p_fits)
    row(cell, pmos, shift, p_base, True)
    width = snap(max(width, shift + p_width))

    # Each capacitor in turn takes the first place right of the last that clears.
    # The row is centred on the n row's and sub-cells' pins of the top plate nets.
    tops = [x for part in nmos + instances for net, x, *_ in part.pins if net in {cap.top for cap in caps}]
    center = (min(tops) + max(tops)) / 2 if tops else width / 2
    x = center - sum(cap.width + CAP_GAP for cap in caps) / 2
    for k, cap in enumerate(caps):
        def cap_fits(offset):
            cap.place(scratch, offset + 0.6, rail_y - RAIL / 2 - 2.0 - cap.height, rail_y)
            return verticals_clear(nets, nmos + pmos + instances + pads + caps[:k + 1], channel_low)
        x = slide_right(x, cap_fits)
        cap.place(cell, x + 0.6, rail_y - RAIL / 2 - 2.0 - cap.height, rail_y)
        x += cap.width + CAP_GAP
    caps_right = x + 0.6 - CAP_GAP if caps else 0

    # A rail that a gate needs reaches the channel through a tie at the right end.
    ties = []
    for net in sorted(RAILS & set(nets)):
        ties.append(Tie(net, width + 0.75, rail_y if net == "vssa" else p_base + RAIL_GAP + RAIL / 2))
        ties[-1].place(cell)
        width += 1.5

    # rails, taps and the n well
    # The vssa rail runs on over the capacitor row, whose dummies it holds.
    vss = rail_with_taps(cell, "vssa", -margin, max(width, caps_right), 0, False)
    vdd = rail_with_taps(cell, "vdda", -margin, width, p_base, True)
    rect(cell, NWELL, -margin, p_base - p_reach + 0.1, width, max(vdd) + 0.4)
    for net, (low, high) in (("vssa", vss), ("vdda", vdd)):
        label(cell, METAL1, net, comb[net], (low + high) / 2, (-margin, low, width, high))
        via_stack(cell, comb[net], (low + high) / 2, METAL1, METAL3, m1_pad=False)
        square(cell, METAL3, comb[net], (low + high) / 2, M2_PAD)

    channel(cell, nets, nmos + pmos + instances + caps + ties, channel_low, ports, comb, named)
    tracks = track_places(nets, channel_low)
    COMBS[name] = [(net, comb[net], tracks[net]) for net in combed if net not in RAILS]
    COMBS[name] += [("vssa", comb["vssa"], sum(vss) / 2), ("vdda", comb["vdda"], sum(vdd) / 2)]
    return cell


COMBS = {}
COMB_PITCH = 1.0


class Instance:
    """A sub-cell placed with its origin at (x, y), its M3 pads as pins on the nets given.
    A turned one is mirrored about the diagonal, so that its comb faces down."""

    def __init__(self, cell, nets, x, y, turned=False):
        self.pins = [(nets[port], x + py, y + px, METAL3) if turned else (nets[port], x + px, y + py, METAL3)
                     for port, px, py in COMBS[cell.name]]


def place_above(cell, above, left, right, floor):
    """Sub-cells on the floor given, right to left from left and left to right from right.
    A "turned" one goes on the right with its comb facing down, so that its pads sit right
    above the channel's end. Its lowest pad comes first, as its wider part overhangs the
    rows well above the floor."""
    instances = []
    for sub, nets, side in above:
        (x0, y0), (x1, y1) = sub.bounding_box()
        if side == "left":
            x = left - x1
            left = x + x0 - 10.0
        elif side == "right":
            x = right - x0
            right = x + x1 + 10.0
        else:
            lowest = min(py for port, px, py in COMBS[sub.name])
            x, y = snap(right - lowest), snap(floor - x0)
            right = x + y1 + 10.0
            instances.append(Instance(sub, nets, x, y, turned=True))
            cell.add(gdstk.Reference(sub, (x, y), rotation=math.pi / 2, x_reflection=True))
            continue
        instances.append(Instance(sub, nets, snap(x), snap(floor - y0)))
        cell.add(gdstk.Reference(sub, (snap(x), snap(floor - y0))))
    return instances


class Tie:
    """An M3 vertical from a rail to its track."""

    def __init__(self, net, x, y):
        self.pins = [(net, x, y, METAL3)]

    def place(self, cell):
        via_stack(cell, *self.pins[0][1:3], METAL1, METAL3, m1_pad=False)


class Shield:
    """An M3 vertical that only ends on its track."""

    def __init__(self, net, x, y):
        self.pins = [(net, x, y, METAL3)]


CAP_GAP = 3.0


class Mirrored(Mos):
    """A Mos drawn mirrored left to right, with its gate stack in the gap to its right."""

    def place(self, cell, x, base, flip):
        scratch = gdstk.Cell("mirrored")
        super().place(scratch, 0, base, flip)
        scratch.flatten()
        turned = scratch.copy("mirrored", translation=(x + self.width, 0), rotation=math.pi, x_reflection=True)
        cell.add(*turned.polygons)
        self.pins = [(net, snap(x + self.width - px), py, layer) for net, px, py, layer in self.pins]


def comparator(devices):

    # Both rows are mirror images about the middle, the b side drawn with Mirrored devices,
    # so that every a net sees the same wiring as its b twin. A femtofarad more on one
    # latch node than on its twin shifts the threshold by 20 mV or more.
    twin = {"sa": "sb", "xa": "xb", "xa_cross": "xb_cross", "outp": "outn", "inp": "inn", "refn": "refp"}
    twin.update({b: a for a, b in twin.items()})

    def half(kind, *devices_a, middle=()):
        side_a = [Mos(devices, kind, *device) for device in devices_a]
        side_b = [Mirrored(devices, kind, w, l, ng, *(twin.get(net, net) for net in nets))
                  for w, l, ng, *nets in reversed(devices_a)]
        return side_a + list(middle) + side_b

    # The gates of the cross-coupled pair are routed as xa_cross and xb_cross, on a track
    # of their own, and join xa and xb where the two cross in the middle.
    nmos = half("nmos", (0.5, 0.13, 1, "vssa", "outp", "xa"), (2, 0.13, 2, "sa", "xa", "xb_cross"),
                (4, 0.5, 4, "ssrc", "sa", "inp"), (0.89, 0.5, 1, "ssrc", "sa", "refn"),
                (4, 0.13, 2, "vssa", "ssrc", "latch"))

    # Each side's own nodes share a track with their twins, one at each end, so that no
    # track lies between an a net and its b twin. Every other pair sits between quiet
    # tracks, because Magic couples M2 tracks up to 8 um apart, to the nearest facing edge.
    nets = ["ssrc", ("sa", "sb"), "vssa", "inp", "inn", "refn", "outp", "outn", "refp",
            ("xa", "xb"), ("xb_cross", "xa_cross"), "vdda", "latch"]
    ports = ["inp", "vssa", "inn", "refp", "refn", "latch", "outp", "vdda", "outn"]
    channel_low = max(device.reach() for device in nmos) + 0.4
    tracks = track_places(nets, channel_low)

    # The p row keeps to the middle only where no vertical meets another or the crossing,
    # so the gap in its middle is widened in 0.1 um steps until it does.
    for step in range(80):
        pmos = half("pmos", (1, 0.13, 1, "vdda", "outp", "xa"), (0.3, 0.13, 1, "vdda", "sa", "latch"),
                    (0.5, 0.13, 1, "vdda", "xa", "latch"), (1, 0.13, 1, "vdda", "xa", "xb_cross"),
                    middle=[Gap(0.1 * step)])
        cell = rows_and_channel("comparator", nmos, pmos, nets, ports)
        pins = {(net, round(x, 3), round(y, 3)) for part in nmos + pmos for net, x, y, _ in part.pins}
        middle = snap(sum(x for _, x, _ in pins) / len(pins))
        if any((twin.get(net, net), round(2 * middle - x, 3), y) not in pins for net, x, y in pins):
            continue
        crossing = cross_over(middle, tracks["xa"], tracks["xa_cross"])
        try:
            check_spacing(list(vertical_wires(nmos + pmos, tracks)) + crossing)
        except SystemExit:
            continue
        break
    else:
        raise SystemExit("comparator: no p row gap keeps the b side the mirror image of the a side")

    # xa goes up to its cross track on M3 left of the middle, and xb over it on M4
    low, high = tracks["xa"], tracks["xa_cross"]
    ends = {net: (min(x for name, x, _ in pins if name == net), max(x for name, x, _ in pins if name == net))
            for net in ("xa", "xb", "xa_cross", "xb_cross")}
    rect(cell, METAL2, ends["xa"][1], low - WIRE / 2, middle - CROSS + WIRE / 2, low + WIRE / 2)
    rect(cell, METAL2, middle - CROSS - WIRE / 2, high - WIRE / 2, ends["xa_cross"][0], high + WIRE / 2)
    rect(cell, METAL3, middle - CROSS - WIRE / 2, low - PAD / 2, middle - CROSS + WIRE / 2, high + PAD / 2)
    for y in (low, high):
        square(cell, VIA2, middle - CROSS, y, VIA_SIZE)
    rect(cell, METAL2, ends["xb_cross"][1], high - WIRE / 2, middle - 3 * CROSS, high + WIRE / 2)
    rect(cell, METAL2, middle + CROSS, low - WIRE / 2, ends["xb"][0], low + WIRE / 2)
    via_stack(cell, middle - 3 * CROSS, high, METAL2, METAL4)
    via_stack(cell, middle + CROSS, low, METAL2, METAL4)
    rect(cell, METAL4, middle - 3 * CROSS - WIRE / 2, high - WIRE / 2, middle + CROSS + WIRE / 2, high + WIRE / 2)
    rect(cell, METAL4, middle + CROSS - WIRE / 2, low - WIRE / 2, middle + CROSS + WIRE / 2, high + WIRE / 2)

    # Every port and rail track runs the whole length of the rows, as its twin does. A rail
    # track also runs on to its tie beyond the right end, under any other tie's M3.
    left = min(x for _, x, _ in pins) - PAD / 2
    right = max(x for _, x, _ in pins) + PAD / 2
    ties = cell.bounding_box()[1][0] - 0.6
    for net, y in tracks.items():
        if net in ports:
            rect(cell, METAL2, left, y - WIRE / 2, ties if net in RAILS else right, y + WIRE / 2)
    return cell


CROSS = 0.3


def cross_over(middle, low, high):
    """The M3 of the crossing in the middle, as verticals for the spacing check."""
    return [("xa", middle - CROSS, low - PAD / 2, high + PAD / 2, METAL3, low),
            ("xb", middle - 3 * CROSS, high - M2_PAD / 2 - 0.05, high + M2_PAD / 2 + 0.05, METAL3, high),
            ("xb", middle + CROSS, low - M2_PAD / 2 - 0.05, low + M2_PAD / 2 + 0.05, METAL3, low)]


def ota(devices):
    def n(w, l, ng, outer, inner, gate):
        return Mos(devices, "nmos", w, l, ng, outer, inner, gate)

    def p(w, l, ng, outer, inner, gate):
        return Mos(devices, "pmos", w, l, ng, outer, inner, gate)

    # n row: the core, mirror-symmetric about the input pair, then the CMFB switches
    nmos = [
        n(2, 2, 1, "vssa", "sp", "vbn"),
        n(10, 2, 2, "sp", "outp", "vbnc"),
        n(1, 0.5, 1, "dp", "fp", "vdda"),
        n(4, 1, 2, "vssa", "tail", "vcmref"),
        Pair(devices, 30, 0.5, 6, "tail", ("dn", "dp"), ("inp", "inn")),
        n(4, 1, 2, "vssa", "tail", "cmfb"),
        n(1, 0.5, 1, "dn", "fn", "vdda"),
        n(10, 2, 2, "sn", "outn", "vbnc"),
        n(2, 2, 1, "vssa", "sn", "vbn"),
        # refresh
        n(0.3, 0.13, 1, "rtp", "vcmref", "phr"),
        n(0.15, 0.13, 1, "rtp", "rtp", "phrb"),
        n(0.3, 0.13, 1, "rbp", "vcm", "phr"),
        n(0.3, 0.13, 1, "rbn", "vcm", "phr"),
        n(0.15, 0.13, 1, "rtn", "rtn", "phrb"),
        n(0.3, 0.13, 1, "rtn", "vcmref", "phr"),
        # transfer
        n(0.3, 0.13, 1, "rtp", "cmfb", "pht"),
        n(0.3, 0.13, 1, "rbp", "outp", "pht"),
        n(0.3, 0.13, 1, "cmfb", "cmfb", "phtb"),
        n(0.3, 0.13, 1, "rbn", "outn", "pht"),
        n(0.3, 0.13, 1, "rtn", "cmfb", "pht"),
        # preset
        n(1.2, 0.13, 1, "rtp", "vcmref", "preset"),
        n(2.4, 0.13, 1, "rbp", "vcm", "preset"),
        n(1.2, 0.13, 1, "rtp", "cmfb", "preset"),
        n(2.4, 0.13, 1, "rbp", "outp", "preset"),
        n(2.4, 0.13, 1, "rbn", "outn", "preset"),
        n(1.2, 0.13, 1, "rtn", "cmfb", "preset"),
        n(2.4, 0.13, 1, "rbn", "vcm", "preset"),
        n(1.2, 0.13, 1, "rtn", "vcmref", "preset"),
    ]
    pmos = [
        p(160, 1, 40, "vdda", "fp", "vbp"),
        p(16, 0.25, 4, "fp", "outp", "vbpc"),
        p(16, 0.25, 4, "fn", "outn", "vbpc"),
        p(160, 1, 40, "vdda", "fn", "vbp"),
        p(0.3, 0.13, 1, "rbp", "vcm", "phrb"),
        p(0.3, 0.13, 1, "rbp", "outp", "phtb"),
        p(2.4, 0.13, 1, "rbp", "vcm", "presetb"),
        p(2.4, 0.13, 1, "rbp", "outp", "presetb"),
        p(2.4, 0.13, 1, "rbn", "outn", "presetb"),
        p(2.4, 0.13, 1, "rbn", "vcm", "presetb"),
        p(0.3, 0.13, 1, "rbn", "outn", "phtb"),
        p(0.3, 0.13, 1, "rbn", "vcm", "phrb"),
    ]
    caps = [
        Cap(devices, 14.1, "outp", "vssa"),
        Cap(devices, 8.1, "cmfb", "outp"),
        Cap(devices, 5.7, "rtp", "rbp"),
        Cap(devices, 5.7, "rtn", "rbn"),
        Cap(devices, 8.1, "cmfb", "outn"),
        Cap(devices, 14.1, "outn", "vssa"),
    ]

    # Tracks of the n row's own nets come first and those of the p row last, so that the
    # verticals of the two rows meet only on the shared tracks in the middle.
    # Each net of a differential pair has mirrored neighbours or empty tracks beside it.
    nets = ["vbn", "vbnc", "vdda", "phr", "pht", "preset", "sp", "sn", "rtp", "vcmref", "rtn", None,
            "dn", None, "inp", None, "tail", None, "inn", None, "dp", None,
            "fp", None, "outp", None, "cmfb", None, "outn", None, "fn", None, "rbp", "vcm", "rbn", None,
            "vbpc", "vbp", "phrb", "phtb", "presetb"]
    # comb order: the supplies part the inputs from each other and from the outputs
    ports = ["inp", "vssa", "inn", "vdda", "vbn", "outp", "vbnc", "vbp", "vbpc", "vcmref", "outn", "vcm",
             "phr", "phrb", "pht", "phtb", "preset", "presetb"]
    # internal nets that the testbenches probe keep their names through extraction
    named = ["tail", "dn", "dp", "fn", "fp", "sp", "sn", "cmfb"]
    return rows_and_channel("ota", nmos, pmos, nets, ports, caps, named=named)


STDCELLS = PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_GAP = 1.2           # between standard cells, for the output pin's jog
TAP = 2.2               # tap region left of the row


def decode(library, gates):
    """Kit standard cells in one row with taps at its left end. Each pin gets an M3 pad, the
    output's on an M2 jog into the gap to its right, because the pins are too close for
    M3 verticals of their own."""
    cell = gdstk.Cell("decode")
    kit = {one.name: one for one in gdstk.read_gds(str(STDCELLS)).cells}
    COMBS["decode"] = []
    x = TAP
    for kind, pins in gates:
        std = kit[kind]
        if std.name not in {one.name for one in library.cells}:
            library.add(std)
        cell.add(gdstk.Reference(std, (x, 0)))
        shapes = {label.text: label.origin for label in std.labels}
        boxes = [polygon.bounding_box() for polygon in std.get_polygons(layer=PIN[METAL1][0], datatype=PIN[METAL1][1])]
        right = std.bounding_box()[1][0] - 0.24
        for port, net in pins.items():
            (x0, y0), (x1, y1) = next(box for box in boxes if box[0][0] <= shapes[port][0] <= box[1][0]
                                      and box[0][1] <= shapes[port][1] <= box[1][1])
            px, py = snap(x + (x0 + x1) / 2), snap((y0 + y1) / 2)
            if port == "Y":
                py = y1 - 0.3
                square(cell, VIA1, px, py, VIA_SIZE)
                jog = x + right + STD_GAP / 2
                rect(cell, METAL2, px - 0.19, py - WIRE / 2, jog + 0.19, py + WIRE / 2)
                px = jog
            else:
                square(cell, VIA1, px, py, VIA_SIZE)
            # Narrow tall pads, as the input pins of the nand3 are only 0.555 um apart.
            for layer in (METAL2, METAL3):
                rect(cell, layer, px - 0.13, py - 0.28, px + 0.13, py + 0.28)
            square(cell, VIA2, px, py, VIA_SIZE)
            COMBS["decode"].append((net, px, py))
        x += right + STD_GAP

    # rails through the gaps, an n tap and a substrate tap at the left end, and one n well
    well = [polygon.bounding_box() for polygon in kit[gates[0][0]].get_polygons(layer=NWELL[0], datatype=NWELL[1])]
    rect(cell, NWELL, 0, min(box[0][1] for box in well), x, max(box[1][1] for box in well))
    for net, y in (("vssa", 0.0), ("vdda", 3.78)):
        rect(cell, METAL1, 0, y - 0.22, x, y + 0.22)
        rect(cell, ACTIV, 0.3, y - 0.15, TAP - 0.5, y + 0.15)
        if net == "vssa":
            rect(cell, PSD, 0.27, y - 0.18, TAP - 0.47, y + 0.18)
        stack = 0.6 if net == "vssa" else 1.4
        for contact in (0.55, 0.91, 1.27):
            square(cell, CONT, contact, y, CONT_SIZE)
        via_stack(cell, stack, y, METAL1, METAL3, m1_pad=False)
        square(cell, METAL3, stack, y, M2_PAD)
        COMBS["decode"].append((net, stack, y))
    return cell


def mdac(devices):
    switches = [
        ("vinp", "bsp", "ps", 2, 1), ("vinp", "bfp", "ps", 2, 1), ("bfp", "voutp", "pa", 2, 1),
        ("bsp", "vrefp", "up", 2, 1), ("bsp", "vrefn", "dn", 2, 1),
        ("bsp", "bsn", "mid", 2, 1),
        ("bsn", "vrefp", "dn", 2, 1), ("bsn", "vrefn", "up", 2, 1),
        ("bfn", "voutn", "pa", 2, 1), ("vinn", "bfn", "ps", 2, 1), ("vinn", "bsn", "ps", 2, 1),
    ]

    # Top-plate T switches, mirrored about the summing nodes' halves in the middle. The
    # middle node is the outer net of every device, so that its strips part each summing
    # node from its output.
    switches += [
        ("tpm", "voutn", "pse", 16, 8), ("tpm", "vcm", "pseb", 1, 1), ("tpm", "tp", "pse", 16, 8),
        ("tnm", "tn", "pse", 16, 8), ("tnm", "vcm", "pseb", 1, 1), ("tnm", "voutp", "pse", 16, 8),
    ]

    # Transmission gates, the n device in the n row and the p device, twice as wide, above
    # it. The top-plate switches go last, at the end next to the OTA's inputs.
    # A pull's gate goes to the far end of the channel from its partner's, so the pull has an
    # empty slot after it in the n row and before it in the p row, to keep the two gate
    # stacks from lining up.
    nmos, pmos = [], []
    for a, b, enable, wn, ng in switches:
        if b == "vcm":
            pmos.append(Gap(0.6))
        nmos.append(Mos(devices, "nmos", wn, 0.13, ng, a, b, enable))
        pmos.append(Mos(devices, "pmos", 2 * wn, 0.13, ng, a, b, {"pseb": "pse"}.get(enable, enable + "b")))
        if b == "vcm":
            nmos.append(Gap(0.6))

    # Power-down clamps on the bottom plates go at both ends of the n row. The gap keeps
    # their gate line off the tn vertical.
    clamps = [Mos(devices, "nmos", 0.15, 0.13, 1, "vssa", plate, "pdl") for plate in ("bsp", "bfp", "bfn", "bsn")]
    nmos = clamps[:2] + nmos + [Gap(2.4)] + clamps[2:]

    # Cs and Cf of each side as four 50 fF units each, in common centroid between dummies.
    # Each array has one a and one b unit beside a dummy, and the tp array is the tn array
    # mirrored, so that Cs and Cf couple the same to their summing node. Each top plate
    # goes down at the array's inner end, under the OTA's inputs.
    order = "dbaababbad"
    caps = [CapArray(devices, 5.775, order, "tp", "bsn", "bfn", mirrored=True),
            CapArray(devices, 5.775, order, "tn", "bsp", "bfp")]

    # comparators and decode on the left, the OTA turned at the right end, all above the switches
    latch, amplifier = comparator(devices), ota(devices)
    gates = decode(devices.library, [
        ("sg13g2_nand2_1", dict(Y="upb", A="pa", B="dh")),
        ("sg13g2_inv_1", dict(Y="up", A="upb")),
        ("sg13g2_nand3_1", dict(Y="midb", A="pa", B="dl", C="dhn")),
        ("sg13g2_inv_1", dict(Y="mid", A="midb")),
        ("sg13g2_nand2_1", dict(Y="dnb", A="pa", B="dln")),
        ("sg13g2_inv_1", dict(Y="dn", A="dnb")),
        ("sg13g2_nand3_1", dict(Y="pdn", A="preset", B="pse", C="psb")),
        ("sg13g2_inv_1", dict(Y="pdl", A="pdn")),
    ])
    devices.library.add(latch, amplifier, gates)
    supplies = {"vdda": "vdda", "vssa": "vssa"}
    above = [
        (latch, dict(supplies, inp="vinp", inn="vinn", refp="vrefp", refn="vrefn", latch="pseb",
                      outp="dh", outn="dhn"), "left"),
        (latch, dict(supplies, inp="vinp", inn="vinn", refp="vrefn", refn="vrefp", latch="pseb",
                      outp="dl", outn="dln"), "left"),
        (gates, {net: net for net, *_ in COMBS["decode"]}, "left"),
        (amplifier, dict(supplies, inp="tp", inn="tn", outp="voutp", outn="voutn", vbn="vbn", vbnc="vbnc",
                         vbp="vbp", vbpc="vbpc", vcmref="vcmref", vcm="vcm", phr="ps", phrb="psb", pht="pa",
                         phtb="pab", preset="preset", presetb="presetb"), "turned"),
    ]

    # Each summing node's track has an empty track on one side and its T switch's middle
    # node on the other, quiet nets beyond, the same on both sides, and the outputs further up.
    nets = ["vssa", "preset", "presetb", "dh", "dhn", "dl", "dln",
            "ps", "pse", "pa", "up", "dn", "mid", "vinp", "vinn", "vrefp", "vrefn", "bsp", "bsn", "bfp", "bfn",
            "vcm", "vbn", "vbnc", None, "tn", "tnm", "vdda", "tpm", "tp", None, "vbp", "vbpc", "vcmref",
            None, "voutp", None, "voutn", None, "psb", "pseb", "pab", "upb", "dnb", "midb", "pdn", "pdl"]
    ports = ["vinp", "vinn", "voutp", "voutn", "vrefp", "vrefn", "vcm", "ps", "psb", "pse", "pseb", "pa", "pab",
             "preset", "presetb", "vbn", "vbnc", "vbp", "vbpc", "vcmref", "dl", "dh"]
    # The OTA's tn and voutp pads are 3.6 um apart, and their verticals ran side by side
    # down to the channel with nothing between them, so a vdda vertical parts them.
    shields = [("vdda", "tn", "voutp")]
    return rows_and_channel("mdac", nmos, pmos, nets, ports, caps, above, shields=shields)


CELLS = {"comparator": comparator, "ota": ota, "mdac": mdac}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        devices = Devices(library)
        library.add(draw(devices))
        library.write_gds(str(folder / f"{name}.gds"))
        print(f"{folder / name}.gds")


if __name__ == "__main__":
    main(sys.argv)
