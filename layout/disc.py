"""Discriminator layout"""

import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Box, Canvas, snap  # noqa: E402
from sg13_parts import UNIT_GAP, gate_contact, read_devices, stack, taps, vertical, via12  # noqa: E402

NETLIST = "circuits/disc.spice"
OUTPUT = "build/gds/disc.gds"
CELL = "disc"

TRACK_START, TRACK_PITCH, TRACK_W = 0.9, 0.6, 0.3
PIN_W = 0.8
TAP_CLEAR = 1.4   # NWell past an ntap1's Activ (NBL.b, as sg13_parts.WELL_EDGE)
WELL_SPACE = 1.8  # NWell to NWell of another net (NW.b1)


class Tracks:
    """Metal2 lines along a row on its gate side, nearest first, each drawn as far as its
    connections reach."""

    def __init__(self, edge, face, nets):
        self.face = face
        self.y = {net: snap(edge + face * (TRACK_START + k * TRACK_PITCH)) for k, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.outer = snap(edge + face * (TRACK_START + (len(nets) - 1) * TRACK_PITCH + TRACK_W / 2))

    def join(self, c, net, x, y_from):
        """A Metal1 stub from y_from to the line of net, with its via."""
        x = snap(x)
        y = self.y[net]
        c.rect("Metal1", x - 0.1, y_from, x + 0.1, y)
        via12(c, x, y)
        self.reach[net].append(x)

    def up(self, c, net, x):
        """A via from the line of net to Metal3 at x; its y."""
        x = snap(x)
        stack(c, "Metal2", "Metal3", x, self.y[net])
        self.reach[net].append(x)
        return self.y[net]

    def draw(self, c):
        for net, xs in self.reach.items():
            if xs:
                y = self.y[net]
                c.rect("Metal2", min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)


class Row:
    """Devices side by side with their Activs' far edges on one line; the far side holds the
    rail's Metal1 bus, the other side the gates and the tracks."""

    def __init__(self, face, far):
        self.face, self.far = face, far
        self.acts = []
        self.bus = None

    def near(self, act):
        return act.y2 if self.face > 0 else act.y1

    def to_bus(self, c, strip):
        c.rect("Metal1", strip.x1, self.far, strip.x2, self.far - self.face * 0.61)

    def make_bus(self, c, x1, x2):
        f = self.far - self.face * 0.6
        self.bus = c.rect("Metal1", x1, f, x2, f - self.face * 1.0)
        return self.bus


def mos_row(c, kind, places, x0, far, face, tracks):
    """places: (device, nets) from left to right, nets {"D", "G"} or None for a dummy of the
    device's size wholly on the rail. Each gate bar ends in a contact left of its Activ."""
    row = Row(face, far)
    x = x0
    for dev, nets in places:
        placed = c.pcell(kind, dev.unit_params(dev.ng), x, far, mirror=face < 0)
        act = placed.bbox("Activ")
        strips, gates = placed.boxes("Metal1"), placed.boxes("GatPoly")
        near = row.near(act)
        c.rect("GatPoly", act.x1 - 0.5, near + face * 0.15, gates[-1].x2, near + face * 0.60)
        gx, gy = snap(act.x1 - 0.35), snap(near + face * 0.40)
        gate_contact(c, gx, gy)
        for k, strip in enumerate(strips):
            if k % 2 == 0 or nets is None:
                row.to_bus(c, strip)
            else:
                tracks.join(c, nets["D"], strip.cx, near)
        if nets is None:
            c.rect("Metal1", gx - 0.13, gy, gx + 0.13, far - face * 0.61)
        else:
            tracks.join(c, nets["G"], gx, gy)
        row.acts.append(act)
        x = act.x2 + UNIT_GAP
    row.make_bus(c, row.acts[0].x1 - 0.6, row.acts[-1].x2 + 0.3)
    return row


def n_row(c, places, x0, far, face, tracks):
    row = mos_row(c, "nmos", places, x0, far, face, tracks)
    taps(c, "ptap1", row.bus.x1 + 0.3, row.bus.x2 - 0.3, min(row.bus.y1, row.bus.y2))
    return row


def p_well(c, row, net, tap_x):
    """An NWell over a PMOS row and an ntap1 at tap_x, level with the row's middle, tied to
    net's bus by a Metal1 column."""
    acts = row.acts
    mid = snap((max(a.y2 for a in acts) + min(a.y1 for a in acts)) / 2)
    tap = c.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, mid - 0.5).bbox("Activ")
    bus = row.bus
    c.rect("Metal1", tap.x1 + 0.08, tap.cy, tap.x2 - 0.08, bus.cy)
    if bus.x2 < tap.x2:
        row.bus = c.rect("Metal1", bus.x1, bus.y1, tap.x2 - 0.08, bus.y2)
    well = Box(min(min(a.x1 for a in acts) - 0.31, tap.x1 - TAP_CLEAR),
               min(min(a.y1 for a in acts) - 0.31, tap.y1 - TAP_CLEAR),
               max(max(a.x2 for a in acts) + 0.31, tap.x2 + TAP_CLEAR),
               max(max(a.y2 for a in acts) + 0.31, tap.y2 + TAP_CLEAR))
    c.rect("NWell", well.x1, well.y1, well.x2, well.y2)
    return well


def pair_row(c, sides, x, far, face, tail, tracks):
    """One row of the input pair in one PCell: a dummy, half of each side's fingers (sides[0]
    first), a dummy. The dummies and every source strip are on tail."""
    first, second = sides
    half = first.ng // 2
    if first.ng % 4 or second.ng != first.ng or first.w != second.w or first.l != second.l:
        raise RuntimeError("the pair's two devices must match, with a multiple of 4 fingers each")
    count = 2 * half + 2
    row = Row(face, far)
    placed = c.pcell("pmos", first.unit_params(count), x, far, mirror=face < 0)
    act = placed.bbox("Activ")
    strips, gates = placed.boxes("Metal1"), placed.boxes("GatPoly")
    row.acts.append(act)
    near = row.near(act)
    owner = [None] + [first] * half + [second] * half + [None]
    for k, strip in enumerate(strips):
        if k % 2 or k in (0, count):
            row.to_bus(c, strip)
        else:
            tracks.join(c, owner[k].pins["D"], strip.cx, near)
    # gate bars, each with one contact on its second gate from the row's end
    for dev, group in ((first, gates[1:half + 1]), (second, gates[half + 1:count - 1])):
        c.rect("GatPoly", group[0].x1, near + face * 0.15, group[-1].x2, near + face * 0.60)
        g = group[1] if dev is first else group[-2]
        gy = snap(near + face * 0.40)
        gate_contact(c, g.cx, gy)
        tracks.join(c, dev.pins["G"], g.cx, gy)
    # dummy gates on the bus side
    for g, outer, inner in ((gates[0], strips[0], strips[1]), (gates[-1], strips[-1], strips[-2])):
        c.rect("GatPoly", g.x1, far - face * 0.10, g.x2, far - face * 0.55)
        gate_contact(c, g.cx, snap(far - face * 0.40))
        c.rect("Metal1", min(outer.x1, inner.x1), far, max(outer.x2, inner.x2), far - face * 0.61)
    row.make_bus(c, act.x1 - 0.3, act.x2 + 0.3)
    row.middle = strips[half + 1]
    return row


class Disc:
    def __init__(self, devices):
        self.d = devices
        self.c = Canvas(CELL)
        d = devices
        self.vdd, self.vss, self.vddd = d["XMPREF"].pins["S"], d["XMBIAS"].pins["S"], d["XMOUTP"].pins["S"]
        self.ib, self.pref, self.tail = d["XMBIAS"].pins["D"], d["XMPREF"].pins["D"], d["XMTAIL"].pins["D"]
        self.inp, self.inn = d["XMINP"].pins["G"], d["XMINN"].pins["G"]
        self.na, self.nb = d["XMDIODEA"].pins["D"], d["XMDIODEB"].pins["D"]
        self.nc, self.nd, self.hit = d["XMSENSEA"].pins["D"], d["XMSENSEB"].pins["D"], d["XMOUTN"].pins["D"]
        self.verticals = []

    def draw(self):
        self.nmos()
        self.pmos()
        self.pair()
        self.wires()
        self.pins()
        return self.c

    # bottom band: the loads facing up, the bias mirror and second stage facing down on them
    def nmos(self):
        c, d = self.c, self.d
        x0, far = 1.6, 1.6
        loads = [d[k] for k in ("XMDIODEA", "XMCROSSB", "XMCROSSA", "XMDIODEB")]
        self.t_load = Tracks(far + max(dev.finger for dev in loads), 1, [self.na, self.nb])
        places = [(loads[0], None)] + [(dev, dev.pins) for dev in loads] + [(loads[-1], None)]
        self.n_load = n_row(c, places, x0, far, 1, self.t_load)
        far = snap(self.t_load.outer + 0.3 + 1.6)
        others = [d[k] for k in ("XMBIAS", "XMCOPY", "XMSENSEA", "XMSENSEB", "XMOUTN")]
        self.t_second = Tracks(far + max(dev.finger for dev in others), 1,
                               [self.ib, self.na, self.nb, self.pref, self.nc, self.nd, self.hit])
        self.n_second = n_row(c, [(dev, dev.pins) for dev in others], x0, far, 1, self.t_second)

    # middle band: the PMOS reference, tail and mirror facing down, and the output PMOS on VDDD
    def pmos(self):
        c, d = self.c, self.d
        x0 = 1.6
        devs = [d[k] for k in ("XMPREF", "XMTAIL", "XMMIRA", "XMMIRB")]
        high = max(dev.finger for dev in devs)
        nets = [self.tail, self.pref, self.nc, self.nd, self.hit]
        edge = snap(self.t_second.outer - TRACK_W / 2 + TRACK_PITCH + TRACK_START + (len(nets) - 1) * TRACK_PITCH)
        self.t_p = Tracks(edge, -1, nets)
        far = snap(edge + high)
        self.p_row = mos_row(c, "pmos", [(dev, dev.pins) for dev in devs], x0, far, -1, self.t_p)
        right = self.p_row.acts[-1].x2
        self.p_well = p_well(c, self.p_row, self.vdd, right + 0.6)
        out = d["XMOUTP"]
        x = snap(self.p_well.x2 + WELL_SPACE + 0.31)
        self.out_row = mos_row(c, "pmos", [(out, out.pins)], x, far, -1, self.t_p)
        self.out_well = p_well(c, self.out_row, self.vddd, self.out_row.acts[0].x2 + 0.6)

    # top band: the input pair as a quad, its rows facing each other, in an NWell on tail
    def pair(self):
        c, d = self.c, self.d
        inp, inn = d["XMINP"], d["XMINN"]
        far = snap(self.p_row.bus.y2 + 0.3 + 1.6)
        x0 = 3.0
        nets = [self.na, self.nb, self.inn, self.inp]
        self.t_q1 = Tracks(far + inp.finger, 1, nets)
        self.q1 = pair_row(c, (inp, inn), x0, far, 1, self.tail, self.t_q1)
        edge2 = snap(self.t_q1.outer - TRACK_W / 2 + TRACK_START + (len(nets) - 1) * TRACK_PITCH + TRACK_PITCH)
        self.t_q2 = Tracks(edge2, -1, nets)
        self.q2 = pair_row(c, (inn, inp), x0, edge2 + inp.finger, -1, self.tail, self.t_q2)
        # the well's tap between the rows, on the source strip that parts the two sides
        strip = self.q1.middle
        tap_y = snap((self.q1.acts[0].y2 + self.q2.acts[0].y1) / 2)
        tap = c.pcell("ntap1", {"w": "1u", "l": "1u"}, strip.cx - 0.5, tap_y - 0.5).bbox("Activ")
        c.rect("Metal1", strip.x1, self.q1.acts[0].y2, strip.x2, self.q2.acts[0].y1)
        a1, a2 = self.q1.acts[0], self.q2.acts[0]
        self.q_well = c.rect("NWell", a1.x1 - 0.31, a1.y1 - 0.31, a1.x2 + 0.31, a2.y2 + 0.31)
        if self.q_well.y1 < self.p_well.y2 + WELL_SPACE:
            raise RuntimeError("the pair's NWell is too close to the VDD NWell")
        self.tap = tap

    def vertical(self, net, x, y1, y2, width=0.4):
        x = snap(x)
        self.verticals.append((net, x, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width))
        return vertical(self.c, x, y1, y2, width)

    def bridge(self, x, y1, y2):
        """Metal2 between the vias of one net on neighbouring lines, whose pads lie too close."""
        if abs(y2 - y1) < 2 * TRACK_PITCH - 0.01:
            self.c.rect("Metal2", x - 0.2, y1, x + 0.2, y2)

    def wires(self):
        c = self.c
        q1, q2, t_q1, t_q2 = self.q1, self.q2, self.t_q1, self.t_q2
        tp, ts, tl = self.t_p, self.t_second, self.t_load
        a1 = q1.acts[0]

        # the pair's buses and the tail, down to its line under the PMOS row
        x = snap(a1.x2 - 0.2)
        for bus in (q1.bus, q2.bus):
            stack(c, "Metal1", "Metal3", x, snap(bus.cy))
        self.vertical(self.tail, x, q1.bus.cy, q2.bus.cy)
        x = snap(a1.x1 + 0.2)
        stack(c, "Metal1", "Metal3", x, snap(q1.bus.cy))
        self.vertical(self.tail, x, q1.bus.cy, tp.up(c, self.tail, x))

        # inp and inn to the top, na and nb down to the loads
        self.top_pins = []
        for net, x in ((self.inp, 0.8), (self.inn, 2.0)):
            y1, y2 = t_q1.up(c, net, x), t_q2.up(c, net, x)
            self.vertical(net, x, y1, y2)
            self.bridge(x, y1, y2)
            self.top_pins.append((net, x, y2))
        for net, x in ((self.na, a1.x2 + 1.2), (self.nb, a1.x2 + 2.4)):
            ys = [t.up(c, net, x) for t in (t_q2, t_q1, ts, tl)]
            self.vertical(net, x, min(ys), max(ys))

        # between the PMOS row and the second stage
        xs = {self.pref: 6.0, self.nc: 9.0, self.nd: 12.0}
        for net, x in xs.items():
            self.vertical(net, x, ts.up(c, net, x), tp.up(c, net, x))

        # the bottom pins: VSS, ib, hit
        self.bottom_pins = []
        n1, n2 = self.n_load, self.n_second
        x = snap(n1.bus.x1 + 0.4)
        for bus in (n1.bus, n2.bus):
            stack(c, "Metal1", "Metal3", x, snap(bus.cy))
        self.vertical(self.vss, x, n1.bus.cy, n2.bus.cy)
        self.bottom_pins.append((self.vss, x, n1.bus.cy))
        x = snap(n1.bus.x2 - 0.4)
        stack(c, "Metal1", "Metal3", x, snap(n1.bus.cy))
        self.bottom_pins.append((self.vss, x, n1.bus.cy))
        x = snap(n1.acts[0].cx)
        self.bottom_pins.append((self.ib, x, ts.up(c, self.ib, x)))
        x = snap(n1.acts[-1].cx)
        y = tp.up(c, self.hit, x)
        self.bridge(x, y, ts.up(c, self.hit, x))
        self.vertical(self.hit, x, y, n1.bus.cy)
        self.bottom_pins.append((self.hit, x, y))

        # VDD and VDDD up to the top
        x = snap(self.p_row.bus.x2 - 0.4)
        stack(c, "Metal1", "Metal3", x, snap(self.p_row.bus.cy))
        self.top_pins.append((self.vdd, x, self.p_row.bus.cy))
        bus = self.out_row.bus
        x = snap(bus.x2 - 0.4)
        stack(c, "Metal1", "Metal3", x, snap(bus.cy))
        self.top_pins.append((self.vddd, x, bus.cy))

        for t in (tl, ts, tp, t_q1, t_q2):
            t.draw(c)

    def pins(self):
        """Each port as a Metal3 stub to the top or bottom edge, labelled in the top cell."""
        c = self.c
        box = c.top.dbbox()
        top, bottom = snap(box.top + 0.5), snap(box.bottom - 0.5)
        for pins, edge in ((self.top_pins, top), (self.bottom_pins, bottom)):
            for net, x, y in pins:
                c.rect("Metal3", x - PIN_W / 2, y, x + PIN_W / 2, edge)
                c.label("Metal3", net, x, edge - 0.3 if edge == top else edge + 0.3)


KNOWN = re.compile(r"XMBIAS|XMCOPY|XMPREF|XMTAIL|XMINP|XMINN|XMDIODE[AB]|XMCROSS[AB]|XMSENSE[AB]"
                   r"|XMMIR[AB]|XMOUT[NP]")


def main():
    _, devices = read_devices(NETLIST, CELL)
    strangers = sorted(name for name in devices if not KNOWN.fullmatch(name))
    if strangers:
        raise SystemExit(f"{NETLIST} has devices that this drawing does not place: {' '.join(strangers)}")
    c = Disc(devices).draw()
    c.write(OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
