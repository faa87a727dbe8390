"""SG13G2 device rows, wires and taps on the kit's PCells"""

import re

from sg13_draw import METALS, Box, microns, read_subckt, snap


# Spacings used below (um); the kit's rule names in brackets
LINE_W, LINE_PITCH = 0.3, 0.6    # Metal2 lines beside a row of units (M2.a, M2.b with room)
UNIT_GAP = 1.0                   # Activ to Activ in a row of upright units: room for a gate contact
MIM_GAP = 1.44                   # MIM to MIM: Metal5 0.6 past each MIM (MIM.c) and 0.24 apart, the space
                                 # beside plates wider than 0.39 um over a run above 1 um (M5.e)
STRAP = 1.64                     # TopMetal1 straps at their minimum width (TM1.a)
WELL_EDGE = 1.4                  # NWell past a tap's Activ, so that its nBuLay lies inside the
                                 # nBuLay that the deck derives 1 um inside a wide NWell (NBL.b)


# ---- the netlist ----

def length(value):
    """um as a SPICE length for a PCell parameter."""
    return f"{round(value, 4):g}u"


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.w = microns(params["w"])
        self.l = microns(params["l"])
        self.ng = int(params.get("ng", "1"))

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def pins(self):
        """{"D", "G", "S", "B"} nets of a MOS."""
        return dict(zip("DGSB", self.nets))

    def units(self, unit):
        """How many units of width unit make this device; it must be a whole number."""
        count = self.w / unit
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise RuntimeError(f"{self.name}: w={self.w:g}u is no whole number of {unit:g}u units")
        return round(count)

    def unit_params(self, fingers=1, width=None):
        """PCell parameters of fingers fingers of this device's finger width (or of width)."""
        each = width if width is not None else self.finger
        return {"w": length(each * fingers), "l": length(self.l), "ng": str(fingers)}


def read_devices(netlist, cell):
    """(ports, {NAME: Device}) of one subcircuit."""
    ports, lines = read_subckt(netlist, cell)
    devices = {name.upper(): Device(name, nets, model, params) for name, nets, model, params in lines}
    return ports, devices


def numbered(devices, prefix):
    """The devices named prefix and a number, in numeric order."""
    found = [(int(m[1]), d) for name, d in devices.items() if (m := re.fullmatch(prefix + r"(\d+)", name))]
    return [d for _, d in sorted(found, key=lambda pair: pair[0])]


def unit_of(devices, what):
    """The one channel length and the narrowest finger of devices that share a unit."""
    lengths = {d.l for d in devices}
    if len(lengths) != 1:
        raise RuntimeError(f"the {what} must share one channel length; the netlist has {sorted(lengths)}")
    return min(d.finger for d in devices), lengths.pop()


def symmetric(groups):
    """A row of names from [(name, count)], the same read from either end as far as counts allow:
    half of each count on each side, in the order given from the outside in, and the odd ones
    left over in the middle (the first of them in the centre)."""
    side, odd = [], []
    for name, count in groups:
        side += [name] * (count // 2)
        if count % 2:
            odd.append(name)
    middle = odd[1:2] + odd[:1] + odd[2:] if len(odd) > 2 else odd
    return side + middle + side[::-1]


# ---- small drawing helpers ----

def level(layer):
    return METALS.index(layer)


def gate_contact(c, x, y):
    """A GatPoly to Metal1 contact centred at (x, y): poly 0.3 square, Metal1 0.26 by 0.16."""
    return c.via("GatPoly", "Metal1", x, y)


def via12(c, x, y, columns=1, rows=1):
    return c.via("Metal1", "Metal2", x, y, columns, rows)


def stack(c, bottom, top, x, y, columns=1):
    """A via stack from bottom to top metal, with pads that meet each metal's minimum area."""
    bottom, top = sorted((bottom, top), key=level)
    if bottom == top:
        return
    c.via(bottom, top, x, y, columns, columns)
    half = 0.35 if columns > 1 else 0.2
    for metal in METALS[level(bottom):level(top) + 1]:
        if metal not in ("TopMetal1", "TopMetal2"):
            c.rect(metal, x - half, y - half, x + half, y + half)


def vertical(c, x, y1, y2, width=0.4, layer="Metal3"):
    return c.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def horizontal(c, y, x1, x2, width=0.5, layer="Metal4"):
    return c.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def riser(c, x, y, layer, y_to, to_layer="Metal4"):
    """From a pin on layer at (x, y), a Metal3 vertical to y_to with a via there to to_layer."""
    x, y, y_to = snap(x), snap(y), snap(y_to)
    stack(c, layer, "Metal3", x, y)
    vertical(c, x, y, y_to)
    stack(c, "Metal3", to_layer, x, y_to)


def spread(x1, x2, step):
    """Points from x1 to x2 at most step apart, both ends included."""
    count = max(1, int((x2 - x1) / step) + 1)
    return [x1 + (x2 - x1) * n / (count - 1) for n in range(count)] if count > 1 else [(x1 + x2) / 2]


class Block:
    """What a builder drew: its extent and, for each net, the shapes to connect to it."""

    def __init__(self):
        self.pins = {}
        self.x1 = self.y1 = float("inf")
        self.x2 = self.y2 = float("-inf")

    def pin(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer, box))
        return box

    def grow(self, *boxes):
        for box in boxes:
            self.x1, self.y1 = min(self.x1, box.x1), min(self.y1, box.y1)
            self.x2, self.y2 = max(self.x2, box.x2), max(self.y2, box.y2)

    def get(self, net, layer=None):
        """The first shape of net (on layer)."""
        for found, box in self.pins[net]:
            if layer is None or found == layer:
                return box
        raise KeyError(f"no {layer} pin for {net}")


def taps(c, kind, x1, x2, y, pitch=8.0):
    """ntap1 or ptap1 cells of 1 um, their Activ's bottom at y, spread from x1 to x2."""
    count = max(1, int((x2 - x1 - 1.0) // pitch) + 1)
    step = (x2 - x1 - 1.0) / (count - 1) if count > 1 else 0
    return [c.pcell(kind, {"w": "1u", "l": "1u"}, x1 + n * step, y) for n in range(count)]


# ---- device builders ----

def fingers(c, kind, dev, x0, y0, nets, gate_side="bottom", dummies=False, tap=None, count=None, drain_rows=2):
    """A multi-finger MOS (count fingers, by default the device's) with its Activ's lower left at
    (x0, y0). The gate bar (GatPoly with contacts under a Metal1 bar) runs along gate_side; the
    source strips join a Metal1 bus on the other side, where the dummy fingers, if any, are tied;
    the drains reach a Metal2 line across the middle of the fingers. nets: {"D", "G", "S"}.
    """
    b = Block()
    count = (count or dev.ng) + (2 if dummies else 0)
    placed = c.pcell(kind, dev.unit_params(count), x0, y0)
    act = placed.bbox("Activ")
    strips = placed.boxes("Metal1")
    gates = placed.boxes("GatPoly")
    if len(strips) != count + 1 or len(gates) != count:
        raise RuntimeError(f"{dev.name}: {len(strips)} strips and {len(gates)} gates for {count} fingers")
    live = gates[1:-1] if dummies else gates
    up = 1 if gate_side == "bottom" else -1      # from the gate side towards the bus side
    near = act.y1 if up > 0 else act.y2          # Activ edge on the gate side
    far = act.y2 if up > 0 else act.y1           # Activ edge on the bus side
    # gate bar
    c.rect("GatPoly", live[0].x1, near - up * 0.15, live[-1].x2, near - up * 0.60)
    for g in live:
        gate_contact(c, g.cx, near - up * 0.40)
    bar = c.rect("Metal1", live[0].cx - 0.13, near - up * 0.27, live[-1].cx + 0.13, near - up * 0.53)
    b.pin(nets["G"], "Metal1", bar)
    # source bus and source strips; the dummies' gates and diffusions on the bus
    bus = c.rect("Metal1", act.x1, far + up * 0.6, act.x2, far + up * 1.6)
    b.pin(nets["S"], "Metal1", bus)
    inner = strips[1:-1] if dummies else strips
    sources, drains = inner[::2], inner[1::2]
    for s in sources:
        c.rect("Metal1", s.x1, far, s.x2, far + up * 0.61)
    if dummies:
        for g, outer, next_ in ((gates[0], strips[0], strips[1]), (gates[-1], strips[-1], strips[-2])):
            if next_ in sources:  # a dummy beside a source: wholly on the bus
                c.rect("GatPoly", g.x1, far + up * 0.10, g.x2, far + up * 0.55)
                gate_contact(c, g.cx, far + up * 0.40)
                c.rect("Metal1", min(outer.x1, next_.x1), far, max(outer.x2, next_.x2), far + up * 0.61)
            else:  # beside a drain (an odd count of fingers): gate and both ends on the drain
                c.rect("GatPoly", g.x1, near - up * 0.10, g.x2, near - up * 0.55)
                gate_contact(c, g.cx, near - up * 0.40)
                c.rect("Metal1", min(outer.x1, next_.x1), near, max(outer.x2, next_.x2), near - up * 0.48)
    # drain line
    line = c.rect("Metal2", drains[0].x1 - 0.2, act.cy - 0.5, drains[-1].x2 + 0.2, act.cy + 0.5)
    b.pin(nets["D"], "Metal2", line)
    for s in drains:
        via12(c, s.cx, act.cy, 1, drain_rows)
    if tap:
        taps(c, tap, act.x1 + 1.3, act.x2 - 1.3, min(bus.y1, bus.y2), pitch=9.0)
    b.grow(placed.bbox(), bar, bus, line)
    b.act, b.bus, b.bar, b.line = act, bus, bar, line
    return b


def unit_row(c, kind, w, l, x0, y0, units, rail, rail_side, lines, gate_net, tap=None):
    """A row of one-finger units turned upright (channel length along y), Activs from (x0, y0).

    units: for each place, {"top": net, "bottom": net} of its two diffusions, or None for a dummy,
    tied wholly to rail. lines: {"top": [...], "bottom": [...]}, the nets of the Metal2 lines on
    each side, nearest first (None leaves a line's place empty); a diffusion on rail joins the
    Metal1 bus that lies beyond the lines on rail_side. The gates join a Metal1 line across the
    row's middle.
    """
    b = Block()
    params = {"w": length(w), "l": length(l), "ng": "1"}
    pitch = snap(w + UNIT_GAP)
    row = []
    for n, unit in enumerate(units):
        placed = c.pcell(kind, params, x0 + n * pitch + w, y0, rotation=90)
        act = placed.bbox("Activ")
        strips = sorted(placed.boxes("Metal1"), key=lambda s: s.y1)
        row.append((unit, act, strips[0], strips[-1]))
        b.grow(placed.bbox())
    first = row[0][1]
    gate_y = snap(first.cy)
    span = (row[0][1].x1 - 0.5, row[-1][1].x2 + 0.5)
    centres = {}
    for side, sign, edge in (("top", 1, first.y2), ("bottom", -1, first.y1)):
        nets = lines.get(side, [])
        for k, net in enumerate(nets):
            if net is not None:
                y = snap(edge + sign * (0.75 + k * LINE_PITCH))
                centres[net] = y
                b.pin(net, "Metal2", c.rect("Metal2", span[0], y - LINE_W / 2, span[1], y + LINE_W / 2))
        if side == rail_side:
            inner = edge + sign * (0.75 + len(nets) * LINE_PITCH if nets else 0.6)
            bus = c.rect("Metal1", span[0], inner, span[1], inner + sign * 1.0)
            b.pin(rail, "Metal1", bus)
            b.grow(bus)
            if tap:
                taps(c, tap, span[0] + 1.3, span[1] - 1.3, bus.y1)
    bus_edge = bus.y1 if rail_side == "top" else bus.y2
    pads = []
    for n, (unit, act, low, high) in enumerate(row):
        if unit is None:
            x = act.x1 - 0.30 if n == 0 else act.x2 + 0.30
            gate_contact(c, x, gate_y)
            # an outer Metal1 column joins both diffusions and the gate to the rail's bus
            c.rect("Metal1", x - 0.13, min(low.y1, bus_edge), x + 0.13, max(high.y2, bus_edge))
            for strip in (low, high):
                c.rect("Metal1", min(x - 0.13, strip.x1), strip.y1, max(x + 0.13, strip.x2), strip.y2)
            continue
        x = act.x2 + 0.30
        gate_contact(c, x, gate_y)
        pads.append(x)
        for strip, net, sign in ((high, unit["top"], 1), (low, unit["bottom"], -1)):
            target = bus_edge if net == rail else centres[net] + sign * LINE_W / 2
            c.rect("Metal1", act.cx - 0.15, strip.y1 if sign > 0 else strip.y2, act.cx + 0.15, target)
            if net != rail:
                via12(c, snap(act.cx), centres[net])
    gate = c.rect("Metal1", pads[0] - 0.13, gate_y - 0.13, pads[-1] + 0.13, gate_y + 0.13)
    b.pin(gate_net, "Metal1", gate)
    b.row, b.line_y, b.bus = row, centres, bus
    return b


def wide_row(c, kind, dev, x0, y0, units, rail, gate_net, line_ys, tap=None):
    """A row of one-finger units lying flat (channel length along x), sources left, drains right.

    units: the drain net of each place, or None for a dummy tied to rail. The sources join a
    Metal1 bus below the row, the gates a Metal1 line above it, the drains Metal2 lines across the
    row at line_ys {net: y}.
    """
    b = Block()
    params = dev.unit_params(1)
    pitch = snap(dev.l + 0.68 + 0.62)
    row = []
    for n, net in enumerate(units):
        placed = c.pcell(kind, params, x0 + n * pitch, y0)
        act = placed.bbox("Activ")
        strips = placed.boxes("Metal1")
        row.append((net, act, strips[0], strips[-1], placed.boxes("GatPoly")[0]))
        b.grow(placed.bbox())
    top, bottom = row[0][1].y2, row[0][1].y1
    left, right = row[0][1].x1, row[-1][1].x2
    bus = c.rect("Metal1", left, bottom - 0.8, right, bottom - 1.8)
    b.pin(rail, "Metal1", bus)
    if kind == "pmos":  # one pSD over the row: the units' own lie closer than pSD.b
        c.rect("pSD", left - 0.18, bottom - 0.3, right + 0.18, top + 0.3)
    if tap:
        taps(c, tap, left + 1.3, right - 1.3, bus.y1, pitch=9.0)
    live = [r for r in row if r[0] is not None]
    for net, act, source, drain, gate in row:
        if net is None:
            c.rect("GatPoly", gate.x1, bottom - 0.10, gate.x2, bottom - 0.55)
            for x in spread(gate.x1 + 0.3, gate.x2 - 0.3, 1.0):
                gate_contact(c, x, bottom - 0.40)
            c.rect("Metal1", source.x1, bottom - 0.81, drain.x2, bottom - 0.25)
            c.rect("Metal1", source.x1, bottom - 0.81, source.x2, bottom)
            c.rect("Metal1", drain.x1, bottom - 0.81, drain.x2, bottom)
            continue
        c.rect("Metal1", source.x1, bottom - 0.81, source.x2, bottom)
        c.rect("GatPoly", gate.x1, top + 0.10, gate.x2, top + 0.55)
        for x in spread(gate.x1 + 0.3, gate.x2 - 0.3, 1.0):
            gate_contact(c, x, top + 0.40)
        via12(c, drain.cx, line_ys[net], 1, 2)
    gl = c.rect("Metal1", live[0][4].x1 + 0.15, top + 0.27, live[-1][4].x2 - 0.15, top + 0.53)
    b.pin(gate_net, "Metal1", gl)
    for net, y in line_ys.items():
        b.pin(net, "Metal2", c.rect("Metal2", left, y - 0.5, right, y + 0.5))
    b.grow(bus, gl)
    b.row, b.bus, b.top, b.gate = row, bus, top, gl
    return b


def upright(c, kind, dev, x, y):
    """One one-finger device turned upright, its Activ from (x, y): diffusions at the bottom
    (low) and top (high), a gate contact right of the channel (pad, its Metal1)."""
    b = Block()
    placed = c.pcell(kind, dev.unit_params(1), x + dev.finger, y, rotation=90)
    b.act = placed.bbox("Activ")
    strips = sorted(placed.boxes("Metal1"), key=lambda s: s.y1)
    b.low, b.high = strips[0], strips[-1]
    gate = placed.boxes("GatPoly")[0]
    gx, gy = snap(b.act.x2 + 0.30), snap(gate.cy)
    gate_contact(c, gx, gy)
    b.pad = Box(gx - 0.13, gy - 0.08, gx + 0.13, gy + 0.08)
    b.grow(placed.bbox(), b.pad)
    return b


# ---- capacitors ----

def mim_params(side):
    return {"w": length(side), "l": length(side)}


def single_mim(c, dev, x, y):
    """One cap_cmim, its MIM's lower left at (x, y). Its top plate reaches, by a TopMetal1 strap
    and a TopVia1, an island of Metal5 right of the bottom plate."""
    b = Block()
    placed = c.pcell("cmim", mim_params(dev.w), x, y)
    mim, top, bottom = placed.bbox("MIM"), placed.boxes("TopMetal1")[0], placed.bbox("Metal5")
    cy = snap(mim.cy)
    island = c.rect("Metal5", bottom.x2 + 0.3, cy - 0.55, bottom.x2 + 1.4, cy + 0.55)
    ix = snap(island.cx)
    c.rect("TopVia1", ix - 0.21, cy - 0.21, ix + 0.21, cy + 0.21)
    c.rect("TopMetal1", top.x2 - 0.5, cy - STRAP / 2, ix + 0.65, cy + STRAP / 2)
    b.pin(dev.nets[0], "Metal5", island)
    b.pin(dev.nets[1], "Metal5", bottom)
    b.mim, b.bottom, b.island = mim, bottom, island
    b.grow(placed.bbox(), island)
    return b
