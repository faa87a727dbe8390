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

    def reach_to(self, net, x):
        """Carry the line of net as far as x; its y."""
        self.reach[net].append(snap(x))
        return self.y[net]

    def draw(self, c):
        for net, xs in self.reach.items():
            if xs:
                y = self.y[net]
                c.rect("Metal2", min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)


def facing_edge(tracks, count):
    """The Activ edge of a row that faces tracks across count lines of its own."""
    last = tracks.outer - tracks.face * TRACK_W / 2
    return snap(last + tracks.face * (TRACK_PITCH + TRACK_START + (count - 1) * TRACK_PITCH))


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
    device's size wholly on the rail."""
    row = Row(face, far)
    x = x0
    for dev, nets in places:
        placed = c.pcell(kind, dev.unit_params(dev.ng), x, far, mirror=face < 0)
        act = placed.bbox("Activ")
        strips, gates = placed.boxes("Metal1"), placed.boxes("GatPoly")
        near = row.near(act)
        # join the gates in a bar that ends in a contact left of the Activ
        c.rect("GatPoly", act.x1 - 0.5, near + face * 0.15, gates[-1].x2, near + face * 0.60)
        gx, gy = snap(act.x1 - 0.35), snap(near + face * 0.40)
        gate_contact(c, gx, gy)
        # take the sources to the bus and the drains to their line
        for k, strip in enumerate(strips):
            if k % 2 == 0 or nets is None:
                row.to_bus(c, strip)
            else:
                tracks.join(c, nets["D"], strip.cx, near)
        # tie a dummy's gate to the bus beside its Activ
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


def p_well(c, row, tap_x):
    """An NWell over a PMOS row and an ntap1 at tap_x, level with the row's middle, tied to the
    row's bus by a Metal1 column."""
    acts = row.acts
    mid = snap((max(a.y2 for a in acts) + min(a.y1 for a in acts)) / 2)
    tap = c.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, mid - 0.5).bbox("Activ")
    # tie the tap to the bus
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


def pair_row(c, sides, x, far, face, tracks):
    """One row of the input pair in one PCell: a dummy, half of each side's fingers (sides[0]
    first), a dummy. The dummies and every source strip are on the bus."""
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
    # take the sources and the dummies' diffusions to the bus, the drains to their lines
    owner = [None] + [first] * half + [second] * half + [None]
    for k, strip in enumerate(strips):
        if k % 2 or k in (0, count):
            row.to_bus(c, strip)
        else:
            tracks.join(c, owner[k].pins["D"], strip.cx, near)
    # join each side's gates, with one contact on its second gate from the row's end
    for dev, group in ((first, gates[1:half + 1]), (second, gates[half + 1:count - 1])):
        c.rect("GatPoly", group[0].x1, near + face * 0.15, group[-1].x2, near + face * 0.60)
        g = group[1] if dev is first else group[-2]
        gy = snap(near + face * 0.40)
        gate_contact(c, g.cx, gy)
        tracks.join(c, dev.pins["G"], g.cx, gy)
    # tie the dummy gates on the bus side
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
        self.top_pins, self.bottom_pins = [], []

    def draw(self):
        self.loads()
        self.pmos()
        self.pair()
        self.second()
        self.wires()
        self.pins()
        return self.c

    # place the loads along the bottom, diodes outside the cross-coupled pair, between dummies
    def loads(self):
        c, d = self.c, self.d
        far = 1.6
        loads = [d[k] for k in ("XMDIODEA", "XMCROSSB", "XMCROSSA", "XMDIODEB")]
        self.t_load = Tracks(far + max(dev.finger for dev in loads), 1, [self.na, self.nb])
        places = [(loads[0], None)] + [(dev, dev.pins) for dev in loads] + [(loads[-1], None)]
        self.n_load = n_row(c, places, 1.6, far, 1, self.t_load)

    # place the PMOS reference, tail and mirror above them, and the output PMOS in its VDDD well
    def pmos(self):
        c, d = self.c, self.d
        devs = [d[k] for k in ("XMPREF", "XMTAIL", "XMMIRA", "XMMIRB")]
        far = snap(self.t_load.outer + 0.3 + 1.6)
        self.t_p = Tracks(far + max(dev.finger for dev in devs), 1, [self.nd, self.nc, self.pref, self.hit, self.tail])
        self.p_row = mos_row(c, "pmos", [(dev, dev.pins) for dev in devs], 1.6, far, 1, self.t_p)
        self.p_well = p_well(c, self.p_row, self.p_row.acts[-1].x2 + 0.6)
        out = d["XMOUTP"]
        x = snap(self.p_well.x2 + WELL_SPACE + 0.31)
        self.out_row = mos_row(c, "pmos", [(out, out.pins)], x, far, 1, self.t_p)
        self.out_well = p_well(c, self.out_row, self.out_row.acts[0].x2 + 0.6)

    # place the input pair top left as a quad, its rows facing each other, in an NWell on tail
    def pair(self):
        c, d = self.c, self.d
        inp, inn = d["XMINP"], d["XMINN"]
        self.y_top_band = far = snap(self.t_p.outer + 0.3 + 1.6)
        nets = [self.na, self.nb, self.inn, self.inp]
        self.t_q1 = Tracks(far + inp.finger, 1, nets)
        self.q1 = pair_row(c, (inp, inn), 3.0, far, 1, self.t_q1)
        edge = facing_edge(self.t_q1, len(nets))
        self.t_q2 = Tracks(edge, -1, nets)
        self.q2 = pair_row(c, (inn, inp), 3.0, edge + inp.finger, -1, self.t_q2)
        # tap the well between the rows, on the source strip that parts the two sides
        strip = self.q1.middle
        a1, a2 = self.q1.acts[0], self.q2.acts[0]
        tap_y = snap((a1.y2 + a2.y1) / 2)
        c.pcell("ntap1", {"w": "1u", "l": "1u"}, strip.cx - 0.5, tap_y - 0.5)
        c.rect("Metal1", strip.x1, a1.y2, strip.x2, a2.y1)
        self.q_well = c.rect("NWell", a1.x1 - 0.31, a1.y1 - 0.31, a1.x2 + 0.31, a2.y2 + 0.31)
        if self.q_well.y1 < max(self.p_well.y2, self.out_well.y2) + WELL_SPACE:
            raise RuntimeError("the pair's NWell is too close to the VDD NWell")

    # place the bias mirror and output NMOS top right, facing the second stage's NMOS
    def second(self):
        c, d = self.c, self.d
        x0 = snap(self.q_well.x2 + 1.5)
        far = self.y_top_band
        lower = [d[k] for k in ("XMBIAS", "XMCOPY", "XMOUTN")]
        upper = [d[k] for k in ("XMSENSEA", "XMSENSEB")]
        nets = [self.ib, self.pref, self.hit, self.nd]
        self.t_s1 = Tracks(far + max(dev.finger for dev in lower), 1, nets)
        self.s1 = n_row(c, [(dev, dev.pins) for dev in lower], x0, far, 1, self.t_s1)
        edge = facing_edge(self.t_s1, 4)
        self.t_s2 = Tracks(edge, -1, [self.na, self.nb, self.nc, self.nd])
        self.s2 = n_row(c, [(dev, dev.pins) for dev in upper], x0, snap(edge + max(dev.finger for dev in upper)), -1,
                        self.t_s2)

    def bridge(self, x, y1, y2):
        """Metal2 between the vias of one net on neighbouring lines, whose pads lie too close."""
        if abs(y2 - y1) < 2 * TRACK_PITCH - 0.01:
            self.c.rect("Metal2", x - 0.2, y1, x + 0.2, y2)

    def wires(self):
        c = self.c
        q1, q2, t_q1, t_q2 = self.q1, self.q2, self.t_q1, self.t_q2
        tp, tl, t_s1, t_s2 = self.t_p, self.t_load, self.t_s1, self.t_s2
        n1, s1, s2 = self.n_load, self.s1, self.s2
        a1 = q1.acts[0]

        # join the pair's buses, and take the tail down to its line under them
        x = snap(a1.x2 - 0.2)
        for bus in (q1.bus, q2.bus):
            stack(c, "Metal1", "Metal3", x, snap(bus.cy))
        vertical(c, x, q1.bus.cy, q2.bus.cy)
        for x in (a1.x1 + 0.5, a1.x2 - 0.5):
            tp.join(c, self.tail, x, q1.bus.y1)

        # take inp and inn to the top
        for net, x in ((self.inp, 0.8), (self.inn, 2.0)):
            y1, y2 = t_q1.up(c, net, x), t_q2.up(c, net, x)
            vertical(c, x, y1, y2)
            self.bridge(x, y1, y2)
            self.top_pins.append((net, x, y2))

        # take na and nb from the pair down to the loads and to the second stage
        for net, x in ((self.na, self.q_well.x2 + 0.4), (self.nb, self.q_well.x2 + 1.1)):
            ys = [t.up(c, net, x) for t in (t_q2, t_q1, t_s2, tl)]
            vertical(c, x, min(ys), max(ys))

        # join the PMOS row's lines to the top right's
        first = s1.acts[0]
        for net, x, upper in ((self.pref, first.x1 + 1.3, t_s1), (self.nc, first.x1 + 2.3, t_s2),
                              (self.nd, first.x1 + 3.3, t_s2)):
            vertical(c, x, tp.up(c, net, x), upper.up(c, net, x))
        x = snap(s1.acts[-1].x2 + 0.6)
        self.bridge(x, t_s1.reach_to(self.nd, x), t_s2.reach_to(self.nd, x))

        # join the VSS buses, and take ib to the top
        x_vss = snap(n1.bus.x2 - 0.4)
        for row in (s1, s2):
            row.bus = c.rect("Metal1", row.bus.x1, row.bus.y1, x_vss + 0.4, row.bus.y2)
            stack(c, "Metal1", "Metal3", x_vss, snap(row.bus.cy))
        stack(c, "Metal1", "Metal3", x_vss, snap(n1.bus.cy))
        vertical(c, x_vss, n1.bus.cy, s2.bus.cy)
        self.bottom_pins.append((self.vss, x_vss, n1.bus.cy))
        x = snap(first.x1 + 4.2)
        self.top_pins.append((self.ib, x, t_s1.up(c, self.ib, x)))

        # take VSS, VDD, VDDD and hit to the bottom
        x = snap(n1.bus.x1 + 0.4)
        stack(c, "Metal1", "Metal3", x, snap(n1.bus.cy))
        self.bottom_pins.append((self.vss, x, n1.bus.cy))
        x = snap(n1.bus.x1 + 1.6)
        stack(c, "Metal1", "Metal3", x, snap(self.p_row.bus.cy))
        self.bottom_pins.append((self.vdd, x, self.p_row.bus.cy))
        # Run VDDD and hit down over the end dummy, away from the loads' drains.
        bus = self.out_row.bus
        x = snap(n1.acts[-1].x1 + 0.8)
        bus = c.rect("Metal1", bus.x1, bus.y1, x + 0.4, bus.y2)
        stack(c, "Metal1", "Metal3", x, snap(bus.cy))
        self.bottom_pins.append((self.vddd, x, bus.cy))
        x = snap(n1.acts[-1].cx)
        tp.up(c, self.hit, x)
        self.bottom_pins.append((self.hit, x, t_s1.up(c, self.hit, x)))

        for t in (tl, tp, t_q1, t_q2, t_s1, t_s2):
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
