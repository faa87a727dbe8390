"""CSA core layout"""

import math
import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Canvas, snap  # noqa: E402
from sg13_parts import (LINE_PITCH, MIM_GAP, STRAP, WELL_EDGE, Block, fingers, horizontal,  # noqa: E402
                        mim_params, numbered, read_devices, riser, single_mim, spread, stack, symmetric,
                        unit_of, unit_row, upright, vertical, via12, wide_row)

NETLIST = "circuits/csa_core.spice"
OUTPUT = "build/gds/csa_core.gds"
CELL = "csa_core"
PIN_W = 0.8


def read_design():
    return read_devices(NETLIST, CELL)


def load_sequence(load, sink, pair):
    """The PMOS mirror's places from left to right: one load unit in the middle if their count is
    odd, the pair (diode, other single) beside it, then pairs of sink and of load units outwards."""
    middle = ["load"] if load % 2 else []
    rings = [pair]
    load -= len(middle)
    turn = "sink"
    while load > 1 or sink > 1:
        if (turn == "sink" and sink > 1) or load < 2:
            rings.append(("sink", "sink"))
            sink -= 2
        else:
            rings.append(("load", "load"))
            load -= 2
        turn = "load" if turn == "sink" else "sink"
    ends = ["load"] * load + ["sink"] * sink
    left = [a for a, _ in reversed(rings)]
    right = [b for _, b in rings]
    return ends[:len(ends) // 2] + left + middle + right + ends[len(ends) // 2:]


# ---- capacitors ----

def spread_rows(count, rows):
    """count rows out of rows, symmetric about the middle row: pairs one row either side of it
    first, then the middle row for an odd count, then pairs further out."""
    middle = (rows - 1) / 2
    pairs = [(int(middle - k), int(math.ceil(middle + k))) for k in (1, 2, 3, 4)]
    chosen = [r for pair in pairs for r in pair if 0 <= r < rows][:count - count % 2]
    if count % 2:
        chosen.append(int(middle))
    return sorted(chosen)


def mim_array(c, x0, y0, big, feedback, small, ring_net):
    """The MIM unit array: a column of small units, columns of big units, a ring of dummies.

    big: the big units (top and bottom nets from each); feedback: those of them that sit in the
    first big column, symmetric about the middle row; small: the small units, one a row, the odd
    one (alone on its bottom net) in the middle row. Dummies have both plates on ring_net.
    """
    b = Block()
    side = big[0].w
    side_small = snap(small[0].w)
    rows = len(small)
    pitch = side + MIM_GAP
    columns = -(-len(big) // rows)
    if columns * rows != len(big) or len({d.w for d in big}) > 1 or len({d.w for d in small}) > 1:
        raise RuntimeError(f"{len(big)} big units of one size must fill {rows} rows, one a small unit")
    # columns: 0 ring, 1 small units, 2 .. columns + 1 big units, columns + 2 ring
    xs = [0.0, pitch] + [pitch + side_small + MIM_GAP + k * pitch for k in range(columns + 1)]
    widths = [side, side_small] + [side] * (columns + 1)
    slots = {}
    odd = [d for d in small if sum(e.nets[1] == d.nets[1] for e in small) == 1]
    ranked = sorted(range(rows), key=lambda r: (abs(r - (rows - 1) / 2), r))
    for r, d in zip(ranked, odd + [d for d in small if d not in odd]):
        slots[1, r + 1] = d
    for r, d in zip(spread_rows(len(feedback), rows), feedback):
        slots[2, r + 1] = d
    others = iter(d for d in big if d not in feedback)
    for r in range(rows):
        for k in range(columns):
            if (2 + k, r + 1) not in slots:
                slots[2 + k, r + 1] = next(others)
    units = {}
    for col in range(columns + 3):
        for row in range(rows + 2):
            dev = slots.get((col, row))
            w = widths[col]
            placed = c.pcell("cmim", mim_params(w), x0 + xs[col], y0 + row * pitch + (side - w) / 2)
            nets = (dev.nets[0], dev.nets[1]) if dev else (ring_net, ring_net)
            units[col, row] = (placed.bbox("MIM"), placed.boxes("TopMetal1")[0], placed.bbox("Metal5"), nets, dev)
            b.grow(placed.bbox())
    # straps between neighbours on one net: TopMetal1 for top plates, Metal5 for bottom plates;
    # between two dummies a TopVia1 in the gap shorts their plates
    for (col, row), (mim, top, bottom, nets, dev) in units.items():
        for dc, dr in ((1, 0), (0, 1)):
            other = units.get((col + dc, row + dr))
            if not other:
                continue
            mim2, top2, bottom2, nets2, _ = other
            for k, layer, mine, theirs in ((0, "TopMetal1", top, top2), (1, "Metal5", bottom, bottom2)):
                if nets[k] != nets2[k] or (layer == "Metal5" and col == 1 and dev is not None):
                    continue  # the small units' bottom plates meet outside, away from the input's straps
                across = 2.0 if layer == "Metal5" else min(mine.h if dc else mine.w, theirs.h if dc else theirs.w, STRAP)
                if dc:
                    cy = (mine.cy + theirs.cy) / 2
                    c.rect(layer, mine.x2 - 0.3, cy - across / 2, theirs.x1 + 0.3, cy + across / 2)
                else:
                    cx = (mine.cx + theirs.cx) / 2
                    c.rect(layer, cx - across / 2, mine.y2 - 0.3, cx + across / 2, theirs.y1 + 0.3)
            if dev is None and other[4] is None:
                gx = snap((mim.x2 + mim2.x1) / 2 if dc else (mim.cx + mim2.cx) / 2)
                gy = snap((mim.cy + mim2.cy) / 2 if dc else (mim.y2 + mim2.y1) / 2)
                c.rect("TopVia1", gx - 0.21, gy - 0.21, gx + 0.21, gy + 0.21)
    b.units, b.pitch, b.rows, b.columns = units, pitch, rows, columns
    b.feedback = feedback
    return b


def mim_escapes(c, a, left_x, bottom_y, vss_row):
    """Wires out of the array: Metal4 stubs to left_x (bottom plates, the ring) and down to
    bottom_y (the input), and a TopMetal2 strip down to bottom_y (the big units' top plates)."""
    # the input: from the lowest small unit's top plate, through an island of Metal5 in its column
    mim, top, bottom, nets, _ = a.units[1, 1]
    cx = snap(mim.cx)
    island = c.rect("Metal5", cx - 0.55, bottom.y1 - 1.4, cx + 0.55, bottom.y1 - 0.3)
    iy = snap(island.cy)
    c.rect("TopMetal1", top.x1, iy - 0.65, top.x2, top.y1 + 0.5)
    c.rect("TopVia1", cx - 0.21, iy - 0.21, cx + 0.21, iy + 0.21)
    c.via("Metal4", "Metal5", cx, iy, 2, 2)
    a.pin(nets[0], "Metal4", c.rect("Metal4", cx - 0.4, bottom_y, cx + 0.4, iy + 0.35))
    # each small unit's bottom plate, left
    for row in range(1, a.rows + 1):
        mim, top, bottom, nets, _ = a.units[1, row]
        x, y = snap(mim.x1 - 0.3), snap(mim.cy)
        c.via("Metal4", "Metal5", x, y)
        c.rect("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        a.pin(nets[1], "Metal4", c.rect("Metal4", left_x, y - 0.3, x + 0.2, y + 0.3))
    # the bottom plates of the first big column, left: the lowest unit's, and each feedback unit's
    rows = [1] + [r for r in range(1, a.rows + 1) if a.units[2, r][4] in a.feedback and r != 1]
    for row in rows:
        mim, top, bottom, nets, dev = a.units[2, row]
        x, y = snap(mim.x1 - 0.3), snap(mim.cy + 3.3)
        c.via("Metal4", "Metal5", x, y)
        c.rect("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        a.pin(nets[1], "Metal4", c.rect("Metal4", left_x, y - 0.3, x + 0.2, y + 0.3))
    # the big units' top plates: a TopVia2 on the second column's lowest, TopMetal2 down
    mim, top, bottom, nets, _ = a.units[3, 1]
    x = snap(mim.cx)
    c.via("TopMetal1", "TopMetal2", x, snap(top.y1 + 1.0))
    a.pin(nets[0], "TopMetal2", c.rect("TopMetal2", x - 1.0, bottom_y, x + 1.0, top.y1 + 2.0))
    # the ring, from the gap above its left column's unit in vss_row
    mim, mim2 = a.units[0, vss_row][0], a.units[0, vss_row + 1][0]
    gx, gy = snap(mim.cx), snap((mim.y2 + mim2.y1) / 2)
    c.via("Metal4", "Metal5", gx, gy, 2, 2)
    a.pin(a.units[0, 0][3][0], "Metal4", c.rect("Metal4", left_x, gy - 0.5, gx + 0.4, gy + 0.5))


# ---- the core ----

class Core:
    """Places the blocks of csa_core and wires them; each step keeps what later steps need."""

    def __init__(self, devices):
        self.d = devices
        self.c = Canvas(CELL)
        d = devices
        self.vdd, self.vss = d["XM1"].pins["S"], d["XM2"].pins["S"]
        self.inp, self.fold = d["XM1"].pins["G"], d["XM1"].pins["D"]
        self.hiz, self.casc = d["XM3"].pins["D"], d["XM3"].pins["G"]
        self.boost, self.vbn = d["XMB"].pins["D"], d["XM2"].pins["G"]
        self.vbp, self.mid, self.vbn2 = d["XMNP"].pins["D"], d["XMSN"].pins["S"], d["XMN2"].pins["D"]
        self.out, self.pz = d["XMPZ1"].pins["D"], d["XMPZ1"].pins["S"]
        self.fb, self.vgf = d["XMF"].pins["D"], d["XMF"].pins["G"]

    def draw(self):
        self.input_row()
        self.mirror()
        self.middle()
        self.array()
        self.load()
        self.wires()
        self.pins()
        return self.c

    # the bottom: M1, Mf among its copies, the switch, the input line under them
    def input_row(self):
        c, d = self.c, self.d
        m1 = d["XM1"]
        self.y_row = y_row = 3.5
        # the lines under the Mf row: pz, then a VDD line that shields the input line below it
        bottom = [self.pz, None, self.vdd, None, self.inp]
        self.y_in = y_in = snap(y_row - 0.75 - bottom.index(self.inp) * LINE_PITCH)
        if m1.ng <= 64:
            b1 = fingers(c, "pmos", m1, 1.0, y_in + 0.40, m1.pins, "bottom", dummies=True, tap="ntap1")
            rows = [b1]
            c.rect("NWell", b1.act.x1 - 0.31, b1.act.y1 - 0.31, b1.act.x2 + 0.31, b1.bus.y2 + WELL_EDGE)
            self.m1_top = b1.bus.y2 + WELL_EDGE
            self.in_bar = b1.bar
        else:
            # two rows, their gate bars face each other under one Metal1 bar
            lower = -(-m1.ng // 2)
            a = fingers(c, "pmos", m1, 1.0, y_in + 2.2, m1.pins, "top", dummies=True, tap="ntap1", count=lower)
            b = fingers(c, "pmos", m1, 1.0, a.act.y2 + 1.6, m1.pins, "bottom", dummies=True, tap="ntap1",
                        count=m1.ng - lower)
            rows = [a, b]
            self.in_bar = c.rect("Metal1", min(a.bar.x1, b.bar.x1), a.bar.y1, max(a.bar.x2, b.bar.x2), b.bar.y2)
            xl = snap(min(a.act.x1, b.act.x1) - 0.55)
            for row in rows:
                c.rect("Metal2", xl - 0.25, row.line.y1, row.line.x1 + 0.5, row.line.y2)
            c.rect("Metal2", xl - 0.25, a.line.y1, xl + 0.25, b.line.y2)
            c.rect("NWell", a.act.x1 - 0.31, a.bus.y1 - WELL_EDGE, a.act.x2 + 0.31, b.bus.y2 + WELL_EDGE)
            self.m1_top = b.bus.y2 + WELL_EDGE
        self.m1 = rows
        right = max(row.act.x2 for row in rows)
        self.x_m1 = right
        # Mf in the middle of its copies, dummies at the ends, one n-well with the switch
        mf, copies = d["XMF"], numbered(d, "XMPZ")
        kinds = {"copy": {"top": self.out, "bottom": self.pz}, "mf": {"top": self.fb, "bottom": self.inp}}
        units = [None] + [kinds[k] for k in symmetric([("copy", len(copies)), ("mf", 1)])] + [None]
        bf = unit_row(c, "pmos", mf.w, mf.l, right + 4.0, y_row, units, mf.pins["B"], "top",
                      {"top": [self.out, None, self.fb], "bottom": bottom}, self.vgf, tap="ntap1")
        self.bf = bf
        # the shield from the left dummy's column, which is on VDD
        _, act, low, _ = bf.row[0]
        y_shield = bf.line_y[self.vdd]
        c.rect("Metal1", act.x1 - 0.43, y_shield - 0.15, act.x1 - 0.17, low.y2)
        via12(c, snap(act.x1 - 0.30), y_shield)
        self.y_out, self.y_fb, self.y_pz = bf.line_y[self.out], bf.line_y[self.fb], bf.line_y[self.pz]
        last = bf.row[-1][1]
        vbus = bf.get(self.vdd, "Metal1")
        well_right = last.x2 + 0.8
        c.rect("NWell", bf.row[0][1].x1 - 0.8, bf.row[0][1].y1 - 0.31, well_right,
               max(vbus.y2 + WELL_EDGE, last.y2 + 0.31))
        # the recovery switch on the substrate beside the well: drain on the input line,
        # source on the fb line, gate out to the boost track
        sw = upright(c, "nmos", d["XMSW"], well_right + 1.2, y_row + 1.5)
        c.rect("Metal1", sw.low.x1, y_in, sw.low.x2, sw.low.y2)
        via12(c, snap(sw.low.cx), y_in)
        c.rect("Metal1", sw.high.x1, sw.high.y1, sw.high.x2, self.y_fb)
        via12(c, snap(sw.high.cx), self.y_fb)
        self.x_gate = snap(sw.act.x2 + 1.5)
        self.y_gate = snap(sw.pad.cy)
        c.rect("Metal1", sw.pad.x1, sw.pad.y1, sw.pad.x2 + 0.6, sw.pad.y2)
        via12(c, snap(sw.pad.x2 + 0.45), self.y_gate)
        horizontal(c, self.y_gate, sw.pad.x2 + 0.45, self.x_gate, 0.3, "Metal2")
        self.x_switch = sw.act.x2
        # its substrate tie, taken up to the VSS track later
        tie = c.pcell("ptap1", {"w": "1u", "l": "1u"}, snap(self.x_gate + 2.0), sw.act.y1).bbox("Activ")
        self.switch_tie = tie
        self.x_switch = tie.x2
        # the row's VDD bus to M1's lowest, by a Metal1 column clear of M1's diffusions
        bus, xk = rows[0].bus, snap(right + 2.4)
        c.rect("Metal1", bus.x2 - 0.5, bus.y1, xk + 0.5, bus.y2)
        c.rect("Metal1", xk - 0.5, min(bus.y1, vbus.y1), xk + 0.5, max(bus.y2, vbus.y2))
        c.rect("Metal1", xk - 0.5, vbus.y1, vbus.x1 + 0.5, vbus.y2)
        # the input line, from M1's gate bar to beyond the row (to the array, later)
        line = bf.get(self.inp, "Metal2")
        if len(rows) == 1:
            c.rect("Metal2", self.in_bar.x1, line.y1, line.x1 + 0.5, line.y2)
            for x in spread(self.in_bar.x1 + 0.3, self.in_bar.x2 - 0.3, 4.0):
                via12(c, snap(x), snap(self.in_bar.cy))
        else:
            # on Metal2 from the bar's end, over the end dummies' Metal1
            xj, yb = snap(right + 1.0), snap(self.in_bar.cy)
            via12(c, snap(self.in_bar.x2 - 0.3), yb)
            c.rect("Metal2", self.in_bar.x2 - 0.45, yb - 0.15, xj + 0.15, yb + 0.15)
            c.rect("Metal2", xj - 0.15, line.cy, xj + 0.15, yb)
            c.rect("Metal2", xj - 0.15, line.y1, line.x1 + 0.5, line.y2)

    # above M1: the NMOS mirror, its references in the middle, drains down, VSS bus up
    def mirror(self):
        c, d = self.c, self.d
        m2, mnp, mbs = d["XM2"], d["XMNP"], d["XMBS"]
        unit, l = unit_of([m2, mnp, mbs], "NMOS mirror")
        drains = {"m2": self.fold, "np": self.vbp, "bs": self.boost}
        order = symmetric([("m2", m2.units(unit)), ("np", mnp.units(unit)), ("bs", mbs.units(unit))])
        units = [None] + [{"top": self.vss, "bottom": drains[k]} for k in order] + [None]
        bn = unit_row(c, "nmos", unit, l, 1.5, self.m1_top + 1.6 + 1.95, units, self.vss, "top",
                      {"bottom": [self.vbp, self.boost, self.fold]}, self.vbn, tap="ptap1")
        self.bn = bn
        # M1's drains to the mirror's drain line
        line, top = bn.get(self.fold, "Metal2"), self.m1[-1].line
        xj = snap(self.m1[-1].act.cx)
        c.rect("Metal2", xj - 0.5, top.cy, xj + 0.5, line.cy)

    # the middle row, left to right, above the NMOS mirror
    def middle(self):
        c, d = self.c, self.d
        base = snap(self.bn.bus.y2 + 3.0)
        x = 2.0
        self.b_cl = single_mim(c, d["XCL"], x + 0.6, base)
        x = self.b_cl.x2 + 2.5
        self.b3 = fingers(c, "nmos", d["XM3"], x, base + 3.0, d["XM3"].pins, "bottom")
        x = self.b3.x2 + 2.5
        self.bb = fingers(c, "pmos", d["XMB"], x + 0.5, base + 3.0, d["XMB"].pins, "bottom", tap="ntap1")
        bb = self.bb
        c.rect("NWell", bb.act.x1 - 0.6, bb.act.y1 - 0.31, bb.act.x2 + 0.6, bb.bus.y2 + WELL_EDGE)
        x = bb.x2 + 3.5
        self.b_cb = single_mim(c, d["XCB"], x + 0.6, base)
        x = self.b_cb.x2 + 2.5
        self.b_sn = fingers(c, "nmos", d["XMSN"], x, base + 3.0, d["XMSN"].pins, "bottom")
        x = self.b_sn.x2 + 2.5
        msns, mn2 = d["XMSNS"], d["XMN2"]
        unit, _ = unit_of([msns, mn2], "follower sink")
        if msns.finger != unit:
            raise RuntimeError("XMSNS's fingers must be the follower sink's unit")
        order = symmetric([(self.mid, msns.units(unit)), (self.vbn2, mn2.units(unit))])
        lines = {self.mid: base + 5.0 + unit * 0.25, self.vbn2: base + 5.0 + unit * 0.75}
        lines = {net: snap(y) for net, y in lines.items()}
        self.b_ss = wide_row(c, "nmos", msns, x, base + 5.0, [None] + order + [None], self.vss, self.vbn2, lines,
                             tap="ptap1")
        self.diode_jog(self.b_ss, order.index(self.vbn2) + 1, lines[self.vbn2])
        x = self.b_ss.x2 + 3.0
        self.b_sp = fingers(c, "pmos", d["XMSP"], x + 0.5, base + 3.0, d["XMSP"].pins, "bottom", tap="ntap1")
        sp = self.b_sp
        c.rect("NWell", sp.act.x1 - 0.6, sp.act.y1 - 0.31, sp.act.x2 + 0.6, sp.bus.y2 + WELL_EDGE)
        blocks = [self.b_cl, self.b3, self.bb, self.b_cb, self.b_sn, self.b_ss, sp]
        self.mid_top = max(b.y2 for b in blocks)
        self.mid_right = sp.x2

    def diode_jog(self, row, place, y_line):
        """A diode-connected unit of a wide row: its drain's Metal2 line up to the row's gate line."""
        gate = row.gate
        x = snap(row.row[place][3].cx)
        self.c.rect("Metal2", x - 0.15, y_line, x + 0.15, gate.cy + 0.1)
        via12(self.c, x, snap(gate.cy))

    # the MIM array right of everything else, its channel of verticals on its left
    def array(self):
        c, d = self.c, self.d
        big, feedback = numbered(d, "XCF") + numbered(d, "XCPZ"), numbered(d, "XCF")
        m4, unit = d["XM4"], unit_of([d[k] for k in ("XM4", "XMSPS", "XMPD", "XMPN")], "PMOS mirror")[0]
        count = sum(d[k].units(unit) for k in ("XM4", "XMSPS", "XMPD", "XMPN")) + 2
        load_right = 1.0 + count * snap(m4.l + 0.68 + 0.62)
        right = max(self.x_switch + 3.0, self.bn.x2, self.mid_right, load_right) + 1.0
        ax, ay = snap(right + 5.2), snap(self.y_pz + 2.5)
        self.a = a = mim_array(c, ax, ay, big, feedback, numbered(d, "XCI"), self.vss)
        self.left_x = left_x = ax - 4.2
        # out and fb apart, with plate_big between them
        self.x_out, self.x_pb, self.x_fb = left_x + 0.6, left_x + 1.4, left_x + 2.2
        # the ring joins VSS at the gap of its left column nearest the NMOS mirror's bus
        bus = self.bn.bus
        gaps = [(ay + (r + 1) * a.pitch - MIM_GAP / 2, r) for r in range(1, a.rows)]
        self.y_vss, row = min(gaps, key=lambda g: abs(g[0] - bus.cy))
        self.y_vss = snap(self.y_vss)
        mim_escapes(c, a, left_x, self.y_in, row)

    # tracks above the middle row, then the PMOS mirror along the top
    def load(self):
        c, d = self.c, self.d
        names = [self.vbp, self.mid, self.boost, self.fold, self.hiz]
        y = snap(self.mid_top + 2.0)
        self.tracks = {}
        for net in names:
            self.tracks[net] = y
            y = snap(y + 1.0)
        self.t_vdd = self.tracks[self.vdd] = snap(y + 0.3)
        m4, msps, mpd, mpn = d["XM4"], d["XMSPS"], d["XMPD"], d["XMPN"]
        unit, _ = unit_of([m4, msps, mpd, mpn], "PMOS mirror")
        if m4.finger != unit:
            raise RuntimeError("XM4's fingers must be the PMOS mirror's unit")
        drain = {"load": self.hiz, "sink": self.out, "diode": self.vbp, "other": self.vbn2}
        if mpd.units(unit) == 1 and mpn.units(unit) == 1:
            order = load_sequence(m4.units(unit), msps.units(unit), ("diode", "other"))
        else:
            order = symmetric([("load", m4.units(unit)), ("sink", msps.units(unit)),
                               ("diode", mpd.units(unit)), ("other", mpn.units(unit))])
        array_top = max(box.y2 for _, _, box, _, _ in self.a.units.values())
        yl = snap(max(self.t_vdd + 4.2, array_top - unit - 0.6))
        line_ys = {self.hiz: 0.14, self.out: 0.36, self.vbn2: 0.58, self.vbp: 0.80}
        line_ys = {net: snap(yl + unit * f) for net, f in line_ys.items()}
        self.bl = bl = wide_row(c, "pmos", m4, 1.0, yl, [None] + [drain[k] for k in order] + [None], self.vdd,
                                self.vbp, line_ys, tap="ntap1")
        c.rect("NWell", bl.row[0][1].x1 - 0.31, bl.bus.y1 - WELL_EDGE, bl.row[-1][1].x2 + 0.31, bl.top + 0.31)
        self.diode_jog(bl, order.index("diode") + 1, line_ys[self.vbp])
        if bl.x2 > self.left_x - 1.0:
            raise RuntimeError(f"the PMOS mirror reaches x = {bl.x2:.1f}, into the array's channel")

    def wires(self):
        c, d, a = self.c, self.d, self.a
        bn, bl, bf = self.bn, self.bl, self.bf
        tracks, t_vdd = self.tracks, self.t_vdd
        reach = {net: [] for net in tracks}

        def to_track(net, x, y, layer):
            riser(c, x, y, layer, tracks[net])
            reach[net].append(snap(x))

        vss_x = []

        def to_vss(x, y, layer):
            riser(c, x, y, layer, self.y_vss)
            vss_x.append(snap(x))

        # left of everything: the NMOS mirror's drain lines up, VDD from M1's buses to the top bus
        x_fold, x_vbp, x_boost, x_vdd = -1.0, -2.0, -3.0, -4.6
        for net, x in ((self.fold, x_fold), (self.vbp, x_vbp), (self.boost, x_boost)):
            line = bn.get(net, "Metal2")
            c.rect("Metal2", x - 0.3, line.y1, line.x1 + 0.5, line.y2)
        for net, x in ((self.fold, x_fold), (self.boost, x_boost)):
            to_track(net, x, bn.get(net, "Metal2").cy, "Metal2")
        vbp_line = bl.get(self.vbp, "Metal2")
        c.rect("Metal2", x_vbp - 0.3, vbp_line.y1, vbp_line.x1 + 0.5, vbp_line.y2)
        riser(c, x_vbp, bn.get(self.vbp, "Metal2").cy, "Metal2", vbp_line.cy, "Metal2")
        stack(c, "Metal3", "Metal4", x_vbp, tracks[self.vbp])
        reach[self.vbp].append(x_vbp)
        buses = [row.bus for row in self.m1] + [bl.bus]
        for bus in buses:
            c.rect("Metal1", x_vdd - 0.6, bus.y1, bus.x1 + 0.5, bus.y2)
            stack(c, "Metal1", "Metal3", x_vdd, snap(bus.cy), 2)
        vertical(c, x_vdd, min(b.cy for b in buses), max(b.cy for b in buses), 1.0)
        stack(c, "Metal3", "Metal4", x_vdd, t_vdd, 2)
        reach[self.vdd].append(x_vdd)

        # the middle row
        cl, b3, bb, cb, sn, ss, sp = self.b_cl, self.b3, self.bb, self.b_cb, self.b_sn, self.b_ss, self.b_sp
        to_track(self.vdd, cl.island.cx, cl.island.cy, "Metal5")
        x_hiz = snap(cl.bottom.x1 + 0.3)
        hiz_line = bl.get(self.hiz, "Metal2")
        to_track(self.hiz, x_hiz, cl.mim.cy, "Metal5")
        riser(c, x_hiz, tracks[self.hiz], "Metal4", hiz_line.cy, "Metal2")
        to_track(self.fold, b3.bus.x1 + 0.3, b3.bus.cy, "Metal1")
        to_track(self.hiz, b3.line.cx, b3.line.cy, "Metal2")
        to_track(self.vdd, bb.bus.x1 + 0.3, bb.bus.cy, "Metal1")
        to_track(self.fold, bb.bar.cx, bb.bar.cy, "Metal1")
        to_track(self.boost, bb.line.x2 - 0.3, bb.line.cy, "Metal2")
        to_track(self.boost, cb.island.cx, cb.island.cy, "Metal5")
        to_vss(snap(cb.bottom.x1 + 0.3), cb.mim.cy, "Metal5")
        to_track(self.hiz, sn.bar.x1 + 0.2, sn.bar.cy, "Metal1")
        # VDD at the drain line's right end, 0.3 um clear of hiz's riser beside it (M3.e: 0.24 um)
        to_track(self.vdd, snap(sn.line.x2 - 0.2), sn.line.cy, "Metal2")
        to_track(self.mid, sn.bus.x2 - 0.3, sn.bus.cy, "Metal1")
        mid_line, n2_line = ss.get(self.mid, "Metal2"), ss.get(self.vbn2, "Metal2")
        to_track(self.mid, mid_line.x1 + 0.5, mid_line.cy, "Metal2")
        # vbn2 straight up to the PMOS mirror's line, which reaches over if it ends short
        load_n2 = bl.get(self.vbn2, "Metal2")
        x_n2 = snap(n2_line.x2 - 0.5)
        if x_n2 > load_n2.x2 - 0.3:
            c.rect("Metal2", load_n2.x2 - 0.5, load_n2.y1, x_n2 + 0.3, load_n2.y2)
        riser(c, x_n2, n2_line.cy, "Metal2", load_n2.cy, "Metal2")
        to_vss(snap(ss.bus.x1 + 0.5), ss.bus.cy, "Metal1")
        to_track(self.mid, sp.bar.x1 + 0.2, sp.bar.cy, "Metal1")
        to_vss(snap(sp.line.x2 - 0.3), sp.line.cy, "Metal2")

        to_vss(snap(self.switch_tie.cx), snap(self.switch_tie.cy), "Metal1")

        # VSS: the NMOS mirror's bus up to the track, clear of the risers that end there
        nbus = bn.bus
        for x in spread(nbus.x1 + 1.0, nbus.x2 - 1.0, 8.0):
            if all(abs(x - other) > 1.5 for other in vss_x):
                to_vss(snap(x), nbus.cy, "Metal1")
        horizontal(c, self.y_vss, min(vss_x) - 0.5, a.get(self.vss, "Metal4").x2, 1.0)

        # the top bus down to the VDD track where VDD risers end
        for x in reach[self.vdd]:
            if bl.bus.x1 + 0.5 < x < bl.bus.x2 - 0.5:
                riser(c, x, t_vdd, "Metal4", bl.bus.cy, "Metal1")
        # the tracks, as far as their ends
        riser(c, self.x_gate, self.y_gate, "Metal2", tracks[self.boost])
        reach[self.boost].append(self.x_gate)
        for net, y in tracks.items():
            horizontal(c, y, min(reach[net]), max(reach[net]), 1.0 if net == self.vdd else 0.5)

        # out, fb and the bottom plates in the channel left of the array
        x_out, x_fb, x_pb = self.x_out, self.x_fb, self.x_pb
        out_line, fb_line = bf.get(self.out, "Metal2"), bf.get(self.fb, "Metal2")
        load_out = bl.get(self.out, "Metal2")
        for line, x in ((out_line, x_out), (fb_line, x_fb), (load_out, x_out)):
            c.rect("Metal2", line.x2 - 0.5, line.y1, x + 0.3, line.y2)
        riser(c, x_out, out_line.cy, "Metal2", load_out.cy, "Metal2")
        for _, box in a.pins[self.out]:
            stack(c, "Metal3", "Metal4", x_out, snap(box.cy))
        # MSP's source on Metal2, which no escape of the array uses
        y = snap(sp.bus.cy)
        stack(c, "Metal1", "Metal2", snap(sp.bus.x2 - 0.3), y)
        horizontal(c, y, sp.bus.x2 - 0.3, x_out, 0.4, "Metal2")
        stack(c, "Metal2", "Metal3", x_out, y)
        fb_ys = [snap(box.cy) for _, box in a.pins[self.fb]]
        riser(c, x_fb, fb_line.cy, "Metal2", max(fb_ys))
        for y in fb_ys:
            stack(c, "Metal3", "Metal4", x_fb, y)
        big_ys = [snap(box.cy) for _, box in a.pins["plate_big"]]
        vertical(c, x_pb, min(big_ys), max(big_ys))
        for y in big_ys:
            stack(c, "Metal3", "Metal4", x_pb, y)

        # the input line into the array, and pz to the array's TopMetal2
        in_line, in_pin = bf.get(self.inp, "Metal2"), a.get(self.inp, "Metal4")
        c.rect("Metal2", in_line.x2 - 0.5, in_line.y1, in_pin.x2, in_line.y2)
        shield = bf.get(self.vdd, "Metal2")
        c.rect("Metal2", shield.x2 - 0.5, shield.y1, in_pin.x2 + 0.5, shield.y2)
        stack(c, "Metal2", "Metal4", snap(in_pin.cx), snap(in_line.cy))
        pz_line, pz_pin = bf.get(self.pz, "Metal2"), a.get(self.pz, "TopMetal2")
        c.rect("Metal2", pz_line.x2 - 0.5, pz_line.y1, pz_pin.cx + 0.5, pz_line.y2)
        c.via("Metal2", "TopMetal2", snap(pz_pin.cx), snap(pz_line.cy))
        for metal in ("Metal2", "Metal3", "Metal4"):
            c.rect(metal, pz_pin.cx - 0.3, pz_line.cy - 0.3, pz_pin.cx + 0.3, pz_line.cy + 0.3)
        self.reach = reach

    def pins(self):
        """Metal3 stubs from each port's net to the outline, labelled with the port's name: the
        input at the bottom edge, every other port at the top edge."""
        c, a, bf = self.c, self.a, self.bf
        box = c.top.dbbox()
        top, bottom = snap(box.top), snap(box.bottom)
        # the input, down from its line between the switch and the array
        in_line = bf.get(self.inp, "Metal2")
        x = snap(self.left_x - 4.3)
        stack(c, "Metal2", "Metal3", x, snap(in_line.cy))
        self.stub(self.inp, x, in_line.cy, bottom)

        # VDD and boost up the left edge, beside the risers that feed them
        x_vdd, x_boost = -4.6, -3.0
        vertical(c, x_vdd, self.bl.bus.cy, top - 0.5, 1.0)
        self.stub(self.vdd, x_vdd, top - 1.0, top)
        vertical(c, x_boost, self.tracks[self.boost], top - 0.5)
        self.stub(self.boost, x_boost, top - 1.0, top)

        # casc from M3's gate bar, on Metal2 to a free column right of its drain riser
        bar, y = self.b3.bar, snap(self.b3.bar.cy)
        x_bar, x = snap(bar.x2 - 0.35), snap(bar.x2 + 1.65)
        stack(c, "Metal1", "Metal2", x_bar, y)
        horizontal(c, y, x_bar, x, 0.3, "Metal2")
        riser(c, x, y, "Metal2", top - 0.5, "Metal3")
        self.stub(self.casc, x, top - 1.0, top)

        # the Mf gates and the NMOS mirror's gates straight up from their lines
        line = bf.get(self.vgf, "Metal1")
        x = snap(line.x2 - 0.33)
        riser(c, x, line.cy, "Metal1", top - 0.5, "Metal3")
        self.stub(self.vgf, x, top - 1.0, top)
        line = self.bn.get(self.vbn, "Metal1")
        x = snap(line.x2 - 5.23)
        riser(c, x, line.cy, "Metal1", top - 0.5, "Metal3")
        self.stub(self.vbn, x, top - 1.0, top)

        # a column left of the array's channel: the injection plates from their Metal4
        # escapes, VSS from its track
        column = [snap(self.left_x - 4.7 + 1.6 * k) for k in range(3)]
        escapes = {net: [box for layer, box in a.pins[net] if layer == "Metal4"] for net in ("plate_big", "plate_small")}
        for net, x in zip(("plate_big", "plate_small"), column):
            escape = max(escapes[net], key=lambda b: b.cy)
            horizontal(c, escape.cy, x, escape.x1 + 0.3, escape.h, "Metal4")
            riser(c, x, escape.cy, "Metal4", top - 0.5, "Metal3")
            self.stub(net, x, top - 1.0, top)
        x = column[2]
        riser(c, x, self.y_vss, "Metal4", top - 0.5, "Metal3")
        self.stub(self.vss, x, top - 1.0, top)

        # out and fb, their verticals in the array's channel carried on to the top
        ends = {self.out: self.bl.get(self.out, "Metal2").cy, self.fb: max(box.cy for _, box in a.pins[self.fb])}
        for net, x in ((self.out, self.x_out), (self.fb, self.x_fb)):
            vertical(c, x, ends[net], top - 0.5)
            self.stub(net, x, top - 1.0, top)

        # pz up its TopMetal2 strip over its own units, down to Metal3 above the array
        strip = a.get(self.pz, "TopMetal2")
        x, y = snap(strip.cx), snap(top - 5.0)
        c.rect("TopMetal2", strip.x1, strip.y2 - 1.0, strip.x2, y + 1.0)
        stack(c, "TopMetal2", "Metal3", x, y)
        vertical(c, x, y, top - 0.5)
        self.stub(self.pz, x, top - 1.0, top)

    def stub(self, net, x, y, edge):
        """A pin: a Metal3 stub from (x, y) to the outline's edge at edge, labelled near that edge."""
        self.c.rect("Metal3", x - PIN_W / 2, y, x + PIN_W / 2, edge)
        self.c.label("Metal3", net, x, edge - 0.4 if edge > y else edge + 0.4)


KNOWN = re.compile(r"XM1|XM2|XM3|XM4|XMB|XMBS|XMNP|XMPD|XMPN|XMSPS|XMSN|XMSNS|XMN2|XMSP|XMF|XMPZ\d+"
                   r"|XMSW|XCF\d+|XCPZ\d+|XCI\d+|XCL|XCB")


def main():
    _, devices = read_design()
    strangers = sorted(name for name in devices if not KNOWN.fullmatch(name))
    if strangers:
        raise SystemExit(f"{NETLIST} has devices that this drawing does not place: {' '.join(strangers)}")
    c = Core(devices).draw()
    c.write(OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
