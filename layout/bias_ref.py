"""Bias reference layout"""

import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Box, Canvas, pya, snap  # noqa: E402
from sg13_parts import (LINE_PITCH, LINE_W, WELL_EDGE, Block, fingers, gate_contact, read_devices,  # noqa: E402
                        single_mim, stack, symmetric, taps, unit_of, unit_row, upright, vertical, via12)

NETLIST = "circuits/bias_ref.spice"
OUTPUT = "build/gds/bias_ref.gds"
CELL = "bias_ref"

TRUNK_PITCH = 1.0
SEGMENT_GAP = 1.0
PIN_W = 0.8


def read_design():
    return read_devices(NETLIST, CELL)


def lettered(devices, prefix):
    """The devices named prefix and one letter, in letter order."""
    return [devices[name] for name in sorted(devices) if re.fullmatch(prefix + "[A-Z]", name)]


def ring(centre, others):
    """A 3 by 3 grid, bottom row first, with centre in the middle and others around it."""
    if len(others) != 8:
        raise RuntimeError(f"{centre.name} needs eight units around it; the netlist has {len(others)}")
    places = iter(others)
    return [[centre if (row, col) == (1, 1) else next(places) for col in range(3)] for row in range(3)]


def centroid_array(c, grid, x0, y0, slots, gap=1.0):
    """A grid of multi-finger units with end dummies, their gates joined along each row.

    Above each row lies a channel of Metal2 tracks, one for each net of slots (nearest first); a
    unit's source bus reaches its track by a Metal1 column, its drain line by a Metal3 jog. Returns
    the tracks and the rows' gate bars as (net, y, x1, x2), and the array's extent.
    """
    tracks, bars = [], []
    y = y0
    x2 = x0
    for row in grid:
        if len({dev.pins["G"] for dev in row}) != 1:
            raise RuntimeError(f"the units of a row must share their gate: {[dev.name for dev in row]}")
        units = []
        x = x0
        for dev in row:
            unit = fingers(c, "nmos", dev, x, y, dev.pins, "bottom", dummies=True)
            units.append((dev, unit))
            x = unit.act.x2 + gap
        x2 = max(x2, units[-1][1].act.x2)
        bus = units[0][1].bus
        ys = [snap(bus.y2 + 0.6 + k * LINE_PITCH) for k in range(len(slots))]
        used = set()
        for dev, unit in units:
            source, drain = dev.pins["S"], dev.pins["D"]
            ys_s, ys_d = ys[slots.index(source)], ys[slots.index(drain)]
            xs = snap(unit.act.x1 + 1.0)
            c.rect("Metal1", xs - 0.15, unit.bus.y2 - 0.2, xs + 0.15, ys_s)
            via12(c, xs, ys_s)
            xd = snap(unit.act.cx)
            stack(c, "Metal2", "Metal3", xd, snap(unit.line.cy))
            vertical(c, xd, unit.line.cy, ys_d)
            stack(c, "Metal3", "Metal2", xd, ys_d)
            used |= {source, drain}
        left, right = units[0][1].act.x1, units[-1][1].act.x2
        for net, ty in zip(slots, ys):
            if net in used:
                c.rect("Metal2", left, ty - LINE_W / 2, right, ty + LINE_W / 2)
                tracks.append((net, ty, left, right))
        first, last = units[0][1].bar, units[-1][1].bar
        c.rect("Metal1", first.x1, first.y1, last.x2, first.y2)
        bars.append((row[0].pins["G"], snap(first.cy), first.x1, last.x2))
        y = snap(ys[-1] + 1.1)
    return tracks, bars, Box(x0, y0 - 0.6, x2, ys[-1] + LINE_W / 2)


def reach_trunk(c, layer, net, y, x_from, x_trunk, width):
    """A wire on layer from x_from to a trunk's x, and the stack up to its Metal3."""
    c.rect(layer, min(x_from, x_trunk) - 0.2, y - width / 2, max(x_from, x_trunk) + 0.2, y + width / 2)
    stack(c, layer, "Metal3", x_trunk, y)


def flat_segment(c, params, x, y):
    """An rppd segment turned to lie flat, its poly's lower left at (x, y)."""
    probe = Canvas("probe").pcell("rppd", params, 0, 0, rotation=90).bbox("GatPoly")
    return c.pcell("rppd", params, x - probe.x1, y - probe.y1, rotation=90)


def narrow_upright(c, kind, dev, x, y):
    """upright() for a finger under 0.3 um, whose poly ends closer to the channel than the
    dog-bone Activ: the gate contact moves in onto the poly's end to avoid a notch (Gat.b)."""
    b = Block()
    placed = c.pcell(kind, dev.unit_params(1), x + dev.finger, y, rotation=90)
    b.act = placed.bbox("Activ")
    strips = sorted(placed.boxes("Metal1"), key=lambda s: s.y1)
    b.low, b.high = strips[0], strips[-1]
    gate = placed.boxes("GatPoly")[0]
    gx, gy = snap(min(b.act.x2 + 0.30, gate.x2 + 0.12)), snap(gate.cy)
    gate_contact(c, gx, gy)
    b.pad = Box(gx - 0.13, gy - 0.08, gx + 0.13, gy + 0.08)
    b.grow(placed.bbox(), b.pad)
    return b


def chain_ends(devices, start, end):
    """For each device of a series chain from net start to net end, its (top, bottom) nets when
    neighbours share their bottoms, then their tops, and so on: the first device's top is start."""
    ends, net = [], start
    for k, dev in enumerate(devices):
        other = dev.nets[2] if dev.nets[0] == net else dev.nets[0]
        if net not in (dev.nets[0], dev.nets[2]):
            raise RuntimeError(f"{dev.name} does not continue the chain at {net}")
        ends.append((net, other) if k % 2 == 0 else (other, net))
        net = other
    if net != end:
        raise RuntimeError(f"the chain ends on {net}, not {end}")
    return ends


class Reference:
    """Places the blocks of bias_ref and wires them; each step keeps what later steps need."""

    def __init__(self, devices):
        self.d = d = devices
        self.c = Canvas(CELL)
        mn1 = d["XMN1"]
        self.vss, self.ngate = mn1.pins["S"], mn1.pins["D"]
        self.mn2 = lettered(d, "XMN2")
        self.mc2 = lettered(d, "XMC2")
        self.rtop, self.mid = self.mn2[0].pins["S"], self.mn2[0].pins["D"]
        self.cgate, self.pgate = d["XMC1"].pins["D"], self.mc2[0].pins["D"]
        self.vdd = d["XMP2A"].pins["S"]
        self.sense = d["XMSENSE"].pins["D"]
        self.arm = d["XMINVP"].pins["D"]

    def draw(self):
        self.resistor()
        self.arrays()
        self.mirror()
        self.startup()
        self.trunks()
        self.pins()
        return self.c

    # the reference resistor along the bottom: segments in series, a dummy at each end
    def resistor(self):
        c = self.c
        chain = self.resistor_chain()
        width = chain[0].w
        dummy = chain[0]
        rows = [None] + chain[::-1] + [None]
        self.y_vss_bus = 1.0
        y = snap(self.y_vss_bus + 1.0 + 1.2)
        x0 = 2.0
        heads = []
        for seg in rows:
            dev = seg or dummy
            params = {"w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "b": "0"}
            placed = flat_segment(c, params, x0, y)
            metal = placed.boxes("Metal1")
            heads.append((seg, metal[0], metal[-1], placed.bbox("GatPoly")))
            y = snap(y + width + SEGMENT_GAP)
        left = min(h[1].x1 for h in heads)
        right = max(h[2].x2 for h in heads)
        # serpentine links, rtop end first
        real = heads[1:-1][::-1]
        for k in range(len(real) - 1):
            upper, lower = real[k], real[k + 1]
            side = 2 if k % 2 == 0 else 1
            c.rect("Metal1", upper[side].x1, lower[side].y1, upper[side].x2, upper[side].y2)
        top_seg, bottom_seg = real[0], real[-1]
        # the low end is the side that the last link leaves free
        low_end = 1 if (len(real) - 2) % 2 == 0 else 2
        # VSS bus, dummies and low end
        bus = c.rect("Metal1", left - 1.2, self.y_vss_bus, right + 1.2, self.y_vss_bus + 1.0)
        self.r_bus = bus
        taps(c, "ptap1", left, right, bus.y1, pitch=9.0)
        xl, xr = snap(left - 0.7), snap(right + 0.7)
        top_dummy = heads[-1]
        c.rect("Metal1", xl - 0.25, bus.y1, xl + 0.25, top_dummy[1].y2)
        c.rect("Metal1", xr - 0.25, bus.y1, xr + 0.25, top_dummy[2].y2)
        for seg, lh, rh, _ in (heads[0], heads[-1]):
            c.rect("Metal1", xl - 0.25, lh.y1, lh.x2, lh.y2)
            c.rect("Metal1", rh.x1, rh.y1, xr + 0.25, rh.y2)
        end = bottom_seg[low_end]
        column = xl - 0.25 if low_end == 1 else xr + 0.25
        c.rect("Metal1", column, end.y1, end.x2 if low_end == 1 else end.x1, end.y2)
        # high end, for the rtop trunk
        head = top_seg[1]
        self.r_top = (snap(head.cx), snap(head.cy))
        via12(c, snap(head.cx), snap(head.cy))
        self.r_top_y = max(h[3].y2 for h in heads)

    def resistor_chain(self):
        """The resistor's segments from rtop to VSS, in series order."""
        segments = {name: dev for name, dev in self.d.items() if re.fullmatch("XR1[A-Z]", name)}
        chain, net = [], self.rtop
        while segments:
            step = [dev for dev in segments.values() if net in dev.nets[:2]]
            if len(step) != 1:
                raise RuntimeError(f"the resistor's segments do not form one chain at {net}")
            dev = step[0]
            del segments[dev.name.upper()]
            chain.append(dev)
            net = dev.nets[1] if dev.nets[0] == net else dev.nets[0]
        if net != self.vss or len({(dev.w, dev.l) for dev in chain}) != 1:
            raise RuntimeError("the resistor must run from rtop to VSS in segments of one size")
        return chain

    # MN1 and the MN2 units, then the cascodes, as two 3 by 3 arrays side by side
    def arrays(self):
        c, d = self.c, self.d
        y0 = snap(self.r_top_y + 4.0)
        x0 = 1.5
        slots_n = [self.ngate, self.mid, self.vss, self.rtop]
        slots_c = [self.ngate, self.mid, self.cgate, self.pgate]
        self.n_tracks, self.n_bars, self.n_box = centroid_array(c, ring(d["XMN1"], self.mn2), x0, y0, slots_n)
        self.trunk_order = [self.vss, self.rtop, self.ngate, self.mid, self.cgate, self.pgate]
        x_trunk = snap(self.n_box.x2 + 1.2)
        self.trunk_x = {net: snap(x_trunk + k * TRUNK_PITCH) for k, net in enumerate(self.trunk_order)}
        xc = snap(x_trunk + len(self.trunk_order) * TRUNK_PITCH + 0.4)
        self.c_tracks, self.c_bars, self.c_box = centroid_array(c, ring(d["XMC1"], self.mc2), xc, y0, slots_c)
        self.reach = {net: [] for net in self.trunk_order}
        for tracks, bars, box, side in ((self.n_tracks, self.n_bars, self.n_box, "x2"),
                                        (self.c_tracks, self.c_bars, self.c_box, "x1")):
            for net, y, x1, x2 in tracks:
                reach_trunk(c, "Metal2", net, y, x2 if side == "x2" else x1, self.trunk_x[net], LINE_W)
                self.reach[net].append(y)
            for net, y, x1, x2 in bars:
                reach_trunk(c, "Metal1", net, y, x2 if side == "x2" else x1, self.trunk_x[net], 0.26)
                self.reach[net].append(y)
        # substrate ties below and above the arrays
        self.tie_y = snap(y0 - 2.2)
        tie = c.rect("Metal1", self.n_box.x1, self.tie_y - 0.5, self.c_box.x2, self.tie_y + 0.5)
        for box in (self.n_box, self.c_box):
            taps(c, "ptap1", box.x1 + 0.5, box.x2 - 0.5, tie.y1, pitch=9.0)
        top = snap(max(self.n_box.y2, self.c_box.y2) + 0.9)
        upper = c.rect("Metal1", self.n_box.x1, top - 0.5, self.c_box.x2, top + 0.5)
        for box in (self.n_box, self.c_box):
            taps(c, "ptap1", box.x1 + 0.5, box.x2 - 0.5, upper.y1, pitch=9.0)
        for y in (self.tie_y, top):
            stack(c, "Metal1", "Metal3", self.trunk_x[self.vss], y)
            self.reach[self.vss].append(y)
        self.array_top = upper.y2

    # the PMOS mirror: branches, outputs and the sense copy in one row of upright units
    def mirror(self):
        c, d = self.c, self.d
        units = [dev for dev in d.values() if dev.model.endswith("pmos") and dev.pins["G"] == self.pgate]
        unit, l = unit_of(units, "PMOS mirror")
        counts = {}
        for dev in units:
            counts[dev.pins["D"]] = counts.get(dev.pins["D"], 0) + dev.units(unit)
        outputs = sorted((n for n in counts if n not in (self.cgate, self.pgate, self.sense)), reverse=True)
        order = symmetric([(self.sense, counts[self.sense])] + [(n, counts[n]) for n in outputs]
                          + [(self.cgate, counts[self.cgate]), (self.pgate, counts[self.pgate])])
        # the lines under the row, nearest first; arm and VSS serve the start-up at the row's right
        self.outputs = outputs
        lines = [self.cgate, self.pgate, self.sense, self.arm] + outputs + [self.vss]
        y_row = snap(self.array_top + 0.75 + 0.5 + len(lines) * LINE_PITCH)
        cells = [None] + [{"top": self.vdd, "bottom": net} for net in order] + [None]
        row = unit_row(c, "pmos", unit, l, 1.5, y_row, cells, self.vdd, "top", {"bottom": lines}, self.pgate,
                       tap="ntap1")
        self.row = row
        # diode connection of the pgate units
        place = order.index(self.pgate) + 1
        act = row.row[place][1]
        x = snap(act.x2 + 0.5)
        c.rect("Metal1", x - 0.13, row.line_y[self.pgate], x + 0.13, snap(act.cy) + 0.13)
        c.rect("Metal1", act.x2 + 0.17, snap(act.cy) - 0.13, x + 0.13, snap(act.cy) + 0.13)
        via12(c, x, row.line_y[self.pgate])
        self.lines = {net: row.get(net, "Metal2") for net in lines}
        self.row_right = row.row[-1][1].x2

    # start-up: the kick and the inverter's PMOS in the row's well, the rest under the lines
    def startup(self):
        c, d = self.c, self.d
        row, lines = self.row, self.lines
        y_row = row.row[0][1].y1
        x = snap(self.row_right + 1.2)
        inv_p = upright(c, "pmos", d["XMINVP"], x, y_row)
        kick = upright(c, "pmos", d["XMKICK"], snap(inv_p.act.x2 + 1.4), y_row)
        well_right = kick.act.x2 + 1.2
        bus = row.bus
        c.rect("Metal1", bus.x2 - 0.5, bus.y1, well_right, bus.y2)
        c.rect("NWell", row.row[0][1].x1 - 0.8, row.row[0][1].y1 - 0.31, well_right,
               max(bus.y2 + WELL_EDGE, row.row[0][1].y2 + 0.31))
        self.line_points = {net: snap(line.cy) for net, line in lines.items()}
        for dev, unit in ((d["XMINVP"], inv_p), (d["XMKICK"], kick)):
            c.rect("Metal1", unit.high.x1, unit.high.y1, unit.high.x2, bus.y1 + 0.1)
            xd = snap(unit.act.cx)
            c.rect("Metal1", xd - 0.15, lines[dev.pins["D"]].cy, xd + 0.15, unit.low.y2)
            via12(c, xd, self.line_points[dev.pins["D"]])
        # inverter and kick gates down to the sense line
        self.gate_down(inv_p, self.sense)
        self.gate_down(kick, self.sense)
        self.kick_x2 = kick.pad.x2 + 0.33
        self.startup_nmos()
        # lines out to the start-up devices
        for net, line in lines.items():
            lines[net] = c.rect("Metal2", line.x2 - 0.5, line.y1, self.startup_x2, line.y2)

    def startup_nmos(self):
        """The inverter's NMOS, the hold stack and the sense capacitor right of the arrays."""
        c, d, points = self.c, self.d, self.line_points
        lowest = min(line.y1 for line in self.lines.values())
        x = snap(max(self.c_box.x2 + 1.8, self.kick_x2 + 0.5))
        hold = sorted((dev for name, dev in d.items() if re.fullmatch(r"XMHOLD\d+", name)),
                      key=lambda dev: int(dev.name[6:]))
        inv_n = d["XMINVN"]
        top = snap(lowest - 1.2)
        unit = upright(c, "nmos", inv_n, snap(x + 0.6), snap(top - inv_n.l - 0.68))
        # inverter NMOS up to its lines
        self.up_to(unit.high, snap(unit.act.cx), inv_n.pins["S"])
        xa = snap(unit.act.x1 - 0.5)
        c.rect("Metal1", xa - 0.15, unit.low.y1, unit.low.x2, unit.low.y2)
        self.up_to(Box(xa - 0.15, unit.low.y1, xa + 0.15, unit.low.y2), xa, inv_n.pins["D"])
        self.gate_up(unit, inv_n.pins["G"])
        # hold stack, joined at alternate ends
        x = snap(unit.pad.x2 + 1.0)
        units = []
        for dev in hold:
            units.append(narrow_upright(c, "nmos", dev, x, snap(top - dev.l - 0.74)))
            x = snap(units[-1].act.x2 + 1.2)
        chain = chain_ends(hold, self.sense, self.vss)
        for k, (dev, unit) in enumerate(zip(hold, units)):
            high, low = chain[k]
            if k == 0 or k == len(hold) - 1:
                self.up_to(unit.high, snap(unit.act.cx), high)
            if k + 1 < len(hold):
                here, there = (unit.low, units[k + 1].low) if k % 2 == 0 else (unit.high, units[k + 1].high)
                c.rect("Metal1", here.x1, here.y1, there.x2, here.y2)
        first, last = units[0].pad, units[-1].pad
        gate = c.rect("Metal1", first.x1, first.y1, last.x2, last.y2)
        self.gate_up(units[-1], hold[0].pins["G"])
        # substrate tie on the VSS line
        tie = c.pcell("ptap1", {"w": "1u", "l": "1u"}, snap(units[-1].pad.x2 + 0.9), snap(top - 3.0)).bbox("Activ")
        self.up_to(tie, snap(tie.cx), self.vss)
        self.startup_x2 = tie.x2 + 0.6
        # sense capacitor, top plate up to the sense line
        cap = d["XCSENSE"]
        mim = single_mim(c, cap, snap(self.c_box.x2 + 2.6), snap(self.tie_y + 1.6))
        island = mim.get(cap.nets[0], "Metal5")
        xi = snap(island.cx)
        stack(c, "Metal5", "Metal3", xi, snap(island.cy))
        vertical(c, xi, island.cy, points[cap.nets[0]])
        stack(c, "Metal3", "Metal2", xi, points[cap.nets[0]])
        # bottom plate to the tie bus
        bottom = mim.get(cap.nets[1], "Metal5")
        xb = snap(bottom.x1 + 0.3)
        stack(c, "Metal5", "Metal1", xb, snap(bottom.y1 + 0.3))
        c.rect("Metal1", self.c_box.x2 - 1.0, self.tie_y - 0.5, xb + 0.2, self.tie_y + 0.5)
        c.rect("Metal1", xb - 0.2, self.tie_y, xb + 0.2, bottom.y1 + 0.5)
        self.startup_x2 = max(self.startup_x2, mim.x2)
        if gate.y1 < mim.y2 + 1.0 or units[0].act.y1 < mim.y2 + 1.0:
            raise RuntimeError("the hold stack reaches down into the sense capacitor")

    def up_to(self, strip, x, net):
        """A Metal1 column at x from strip up to the line of net."""
        y = self.line_points[net]
        self.c.rect("Metal1", x - 0.15, strip.y1, x + 0.15, y)
        via12(self.c, x, y)

    def gate_up(self, unit, net):
        """An upright unit's gate pad by a Metal1 column right of it up to the line of net."""
        c = self.c
        x = snap(unit.pad.x2 + 0.2)
        c.rect("Metal1", unit.pad.x1, unit.pad.y1, x + 0.13, unit.pad.y2)
        c.rect("Metal1", x - 0.13, unit.pad.y1, x + 0.13, self.line_points[net])
        via12(c, x, self.line_points[net])

    def gate_down(self, unit, net):
        """An upright unit's gate pad by a Metal1 column right of it to the line of net."""
        c = self.c
        x = snap(unit.pad.x2 + 0.2)
        c.rect("Metal1", unit.pad.x1, unit.pad.y1, x + 0.13, unit.pad.y2)
        c.rect("Metal1", x - 0.13, self.line_points[net], x + 0.13, unit.pad.y2)
        via12(c, x, self.line_points[net])

    def trunks(self):
        c, reach, x = self.c, self.reach, self.trunk_x
        # resistor ends
        xr, yr = self.r_top
        c.rect("Metal2", xr - 0.2, yr - 0.5, x[self.rtop] + 0.2, yr + 0.5)
        stack(c, "Metal2", "Metal3", x[self.rtop], yr)
        reach[self.rtop].append(yr)
        y_bus = snap(self.r_bus.cy)
        stack(c, "Metal1", "Metal3", x[self.vss], y_bus)
        reach[self.vss].append(y_bus)
        # mirror lines
        for net in (self.cgate, self.pgate, self.vss):
            y = self.line_points[net]
            stack(c, "Metal2", "Metal3", x[net], y)
            reach[net].append(y)
        for net, ys in reach.items():
            vertical(c, x[net], min(ys), max(ys))

    def pins(self):
        """Metal3 stubs from each port's net to the outline, labelled with the port's name."""
        c = self.c
        box = c.top.dbbox()
        bus = self.row.bus
        busy = list(self.trunk_x.values())
        free = [x for x in (snap(self.row.row[0][1].x1 + 2.0 + k * 4.0) for k in range(16))
                if all(abs(x - other) > 1.5 for other in busy)]
        for net, x in zip(self.outputs, free[1:]):
            y = self.line_points[net]
            stack(c, "Metal2", "Metal3", x, y)
            self.stub(net, x, y, box.top)
        for x in (free[0], free[-1]):
            stack(c, "Metal1", "Metal3", x, snap(bus.cy), 2)
            self.stub(self.vdd, x, bus.cy, box.top)
        x = self.trunk_x[self.vss]
        self.stub(self.vss, x, self.r_bus.cy, box.bottom)

    def stub(self, net, x, y, edge):
        """A pin: a Metal3 stub from (x, y) to the outline's edge at edge, labelled near that edge."""
        self.c.rect("Metal3", x - PIN_W / 2, y, x + PIN_W / 2, edge)
        self.c.label("Metal3", net, x, edge - 0.4 if edge > y else edge + 0.4)


KNOWN = re.compile(r"XMN1|XMN2[A-Z]|XMC1|XMC2[A-Z]|XMP[12][A-Z]|XMO(CSA|SHAPER|DISC|RESET)\d+|XMSENSE"
                   r"|XMKICK|XMINVP|XMINVN|XMHOLD\d+|XCSENSE|XR1[A-Z]")


def main():
    _, devices = read_design()
    strangers = sorted(name for name in devices if not KNOWN.fullmatch(name))
    if strangers:
        raise SystemExit(f"{NETLIST} has devices that this drawing does not place: {' '.join(strangers)}")
    c = Reference(devices).draw()
    # lower left of the outline at the origin
    box = c.top.bbox()
    c.top.transform(pya.Trans(-box.left, -box.bottom))
    c.write(OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
