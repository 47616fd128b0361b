"""Draws the first MDAC stage's cells (comparator, ota, mdac) into build/layout/CELL.gds."""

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
BOUNDARY = (189, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Rules used below, um
CONT_SIZE = 0.16
VIA_SIZE = 0.19
STRIP = 0.16            # PCell source and drain strip width
STRIP_START = 0.07      # first strip's left edge from the active edge
FINGER_START = 0.34     # first gate's left edge from the active edge
GATE_PITCH_ADD = 0.38   # strip pitch is the gate length plus this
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
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.outer, self.inner, self.gate = outer, inner, gate
        self.finger = snap(w / ng)
        self.pitch = l + GATE_PITCH_ADD
        self.width = ng * self.pitch + 0.30
        self.cell = devices.get(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def strip_x(self, k):
        return STRIP_START + STRIP / 2 + k * self.pitch

    def place(self, cell, x, base, flip):
        """Active from x to x + width, its outer edge on y = base, growing up, or down when flipped."""
        sign = -1 if flip else 1
        cell.add(gdstk.Reference(self.cell, (x, base), x_reflection=flip))
        rows = range(self.ng + 1)
        outer = [k for k in rows if k % 2 == 0]
        inner = [k for k in rows if k % 2 == 1]

        # outer strips, down to the bar (or the rail, where the outer net is a rail)
        low = BAR_LOW if self.outer not in RAILS else -(RAIL_GAP + RAIL)
        for k in outer:
            xs = x + self.strip_x(k)
            rect(cell, METAL1, xs - STRIP / 2, base, xs + STRIP / 2, base + sign * low)
        if self.outer not in RAILS:
            rect(cell, METAL1, x + self.strip_x(outer[0]) - 0.15, base + sign * BAR_LOW,
                 x + self.strip_x(outer[-1]) + 0.15, base + sign * BAR_HIGH)
            self.outer_at = (x + self.strip_x(outer[-1]), base + sign * (BAR_LOW + BAR_HIGH) / 2)
            via_stack(cell, *self.outer_at, top=METAL3, bottom=METAL1, long=False)

        # inner strips, joined on M2 across the middle of the active
        middle = base + sign * self.finger / 2
        for k in inner:
            xs = x + self.strip_x(k)
            rect(cell, METAL1, xs - 0.105, middle - 0.215, xs + 0.105, middle + 0.215)
            square(cell, VIA1, xs, middle, VIA_SIZE)
        reach = max(0.15, 0.24 - (inner[-1] - inner[0]) * self.pitch / 2)
        rect(cell, METAL2, x + self.strip_x(inner[0]) - reach, middle - WIRE / 2,
             x + self.strip_x(inner[-1]) + reach, middle + WIRE / 2)
        self.inner_at = (x + self.strip_x(inner[0]), middle)
        square(cell, VIA2, *self.inner_at, VIA_SIZE)
        square(cell, METAL3, *self.inner_at, PAD)

        # gate bar and its contact stack in the gap to the left
        bar_low = self.finger + GATE_GAP
        gate_x = x - DEVICE_GAP / 2
        first = x + FINGER_START
        for k in range(self.ng):
            left = first + k * self.pitch
            rect(cell, GATPOLY, left, base + sign * (self.finger + 0.18), left + self.l, base + sign * (bar_low + PAD))
        rect(cell, GATPOLY, gate_x - PAD / 2, base + sign * bar_low, first + (self.ng - 1) * self.pitch + self.l,
             base + sign * (bar_low + PAD))
        self.gate_at = (gate_x, base + sign * (bar_low + PAD / 2))
        square(cell, CONT, *self.gate_at, CONT_SIZE)
        via_stack(cell, *self.gate_at, top=METAL3, bottom=METAL1, long=True)

    def reach(self):
        """The outer edge of the gate stack, which the channel must clear."""
        return self.finger + GATE_GAP + PAD


def via_stack(cell, x, y, top, bottom, long):
    layers = [METAL1, METAL2, METAL3]
    for layer in layers[layers.index(bottom):layers.index(top) + 1]:
        if layer is METAL2:
            square(cell, METAL2, x, y, M2_PAD)
        elif layer is METAL1 and long:
            square(cell, METAL1, x, y, PAD)
        elif layer is METAL3:
            square(cell, METAL3, x, y, PAD)
    if layers.index(bottom) <= 0 < layers.index(top):
        square(cell, VIA1, x, y, VIA_SIZE)
    if layers.index(bottom) <= 1 < layers.index(top):
        square(cell, VIA2, x, y, VIA_SIZE)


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


def channel(cell, nets, rows, x0, x1, y0, ports):
    """Horizontal M2 tracks, one a net, from x0 to x1, and an M3 vertical from each terminal."""
    tracks = {net: y0 + (k + 0.5) * TRACK_PITCH for k, net in enumerate(nets)}
    verticals = list(vertical_wires(rows, tracks))

    # Each track runs only as far as its last vertical, and a port's track on to the left
    # edge, to keep the coupling between neighbouring tracks small.
    for net, y in tracks.items():
        xs = [x for name, x, _, _ in verticals if name == net]
        left = x0 if net in ports else min(xs) - PAD / 2
        rect(cell, METAL2, left, y - WIRE / 2, max(xs) + PAD / 2, y + WIRE / 2)
        if net in ports:
            label(cell, METAL2, net, x0 + 0.2, y, (x0, y - WIRE / 2, x0 + 0.6, y + WIRE / 2))
    for net, x, low, high in verticals:
        rect(cell, METAL3, x - WIRE / 2, low, x + WIRE / 2, high)
        square(cell, VIA2, x, tracks[net], VIA_SIZE)
    check_spacing(verticals, 0.21)
    return tracks


def verticals_clear(nets, devices, y0):
    tracks = {net: y0 + (k + 0.5) * TRACK_PITCH for k, net in enumerate(nets)}
    try:
        check_spacing(list(vertical_wires(devices, tracks)), 0.21)
    except SystemExit:
        return False
    return True


def vertical_wires(devices, tracks):
    for device in devices:
        for net, at in ((device.gate, device.gate_at), (device.inner, device.inner_at),
                        (device.outer, getattr(device, "outer_at", None))):
            if net in RAILS:
                continue
            x, y = at
            yield net, x, min(y, tracks[net]) - PAD / 2, max(y, tracks[net]) + PAD / 2


def check_spacing(verticals, space):
    """Vertical M3 wires of different nets must not come closer than space."""
    for i, (net, x, low, high) in enumerate(verticals):
        for other, x2, low2, high2 in verticals[i + 1:]:
            if net == other:
                continue
            if abs(x - x2) < WIRE + space - 1e-6 and low < high2 + space and low2 < high + space:
                raise SystemExit(f"M3 verticals of {net} at x = {x:.3f} and {other} at x = {x2:.3f} collide")


def comparator(devices):

    # n row, mirror-symmetric about the footer
    nmos = [
        Mos(devices, "nmos", 0.5, 0.13, 1, "vssa", "outp", "xa"),
        Mos(devices, "nmos", 2, 0.13, 2, "sa", "xa", "xb"),
        Mos(devices, "nmos", 4, 0.5, 4, "ssrc", "sa", "inp"),
        Mos(devices, "nmos", 0.89, 0.5, 1, "ssrc", "sa", "refn"),
        Mos(devices, "nmos", 8, 0.13, 4, "vssa", "ssrc", "latch"),
        Mos(devices, "nmos", 0.89, 0.5, 1, "ssrc", "sb", "refp"),
        Mos(devices, "nmos", 4, 0.5, 4, "ssrc", "sb", "inn"),
        Mos(devices, "nmos", 2, 0.13, 2, "sb", "xb", "xa"),
        Mos(devices, "nmos", 0.5, 0.13, 1, "vssa", "outn", "xb"),
    ]
    # p row, flipped so that its gates face the channel
    pmos = [
        Mos(devices, "pmos", 1, 0.13, 1, "vdda", "outp", "xa"),
        Mos(devices, "pmos", 0.3, 0.13, 1, "vdda", "sa", "latch"),
        Mos(devices, "pmos", 0.5, 0.13, 1, "vdda", "xa", "latch"),
        Mos(devices, "pmos", 1, 0.13, 1, "vdda", "xa", "xb"),
        Mos(devices, "pmos", 1, 0.13, 1, "vdda", "xb", "xa"),
        Mos(devices, "pmos", 0.5, 0.13, 1, "vdda", "xb", "latch"),
        Mos(devices, "pmos", 0.3, 0.13, 1, "vdda", "sb", "latch"),
        Mos(devices, "pmos", 1, 0.13, 1, "vdda", "outn", "xb"),
    ]
    nets = ["inp", "inn", "refp", "refn", "ssrc", "sa", "sb", "xa", "xb", "outp", "outn", "latch"]
    ports = {"inp", "inn", "refp", "refn", "latch", "outp", "outn"}

    return two_rows("comparator", nmos, pmos, nets, ports)


def two_rows(name, nmos, pmos, nets, ports):
    """An n row on the vssa rail and a flipped p row under the vdda rail, with the routing
    channel between them."""
    cell = gdstk.Cell(name)
    channel_low = max(device.reach() for device in nmos) + 0.4
    channel_high = channel_low + len(nets) * TRACK_PITCH
    p_base = channel_high + 0.4 + max(device.reach() for device in pmos)
    n_width = sum(DEVICE_GAP + device.width for device in nmos) + DEVICE_GAP
    p_width = sum(DEVICE_GAP + device.width for device in pmos) + DEVICE_GAP
    width = snap(max(n_width, p_width))
    row(cell, nmos, snap((width - n_width) / 2), 0, False)

    # The p row slides along the n row until no M3 vertical of one meets one of the other.
    for step in range(400):
        shift = snap((width - p_width) / 2 + (step // 2 + 1) * 0.05 * (-1) ** step) if step else snap((width - p_width) / 2)
        trial = gdstk.Cell("trial")
        row(trial, pmos, shift, p_base, True)
        if verticals_clear(nets, nmos + pmos, channel_low):
            break
    else:
        raise SystemExit(f"{name}: no p row position clears the M3 verticals")
    width = snap(max(width, shift + p_width))
    row(cell, pmos, shift, p_base, True)

    # rails, taps and the n well
    vss = rail_with_taps(cell, "vssa", 0, width, 0, False)
    vdd = rail_with_taps(cell, "vdda", 0, width, p_base, True)
    rect(cell, NWELL, 0, p_base - max(device.reach() for device in pmos) + 0.1, width, max(vdd) + 0.4)
    label(cell, METAL1, "vssa", 0.3, sum(vss) / 2, (0, min(vss), 0.6, max(vss)))
    label(cell, METAL1, "vdda", 0.3, sum(vdd) / 2, (0, min(vdd), 0.6, max(vdd)))

    channel(cell, nets, nmos + pmos, 0, width, channel_low, ports)
    return cell


CELLS = {"comparator": comparator}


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
