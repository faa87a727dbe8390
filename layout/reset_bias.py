"""Reset gate bias layout"""

import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Canvas, pya, snap  # noqa: E402
from sg13_parts import (LINE_PITCH, LINE_W, WELL_EDGE, Block, gate_contact, length, numbered, read_devices,  # noqa: E402
                        single_mim, spread, stack, taps, unit_of, unit_row, upright, vertical, via12)

NETLIST = "circuits/reset_bias.spice"
OUTPUT = "build/gds/reset_bias.gds"
CELL = "reset_bias"

# Activ to Activ in the NMOS row: the gate contact's poly keeps Gat.b (0.18) to the next unit's
# poly at 0.85, against the 1.0 of sg13_parts, which saves 16 um over 105 units
NMOS_GAP = 0.85
GATE_OFFSET = 0.8
REP_GAP = 2.6
PIN_W = 0.8


def read_design():
    return read_devices(NETLIST, CELL)


def chain_ends(devices, start, end):
    """For each device of a series chain from net start to net end, the nets of its (near, far)
    sides when neighbours share their far sides, then their near sides, and so on."""
    ends, net = [], start
    for k, dev in enumerate(devices):
        if net not in (dev.nets[0], dev.nets[2]):
            raise RuntimeError(f"{dev.name} does not continue the chain at {net}")
        other = dev.nets[2] if dev.nets[0] == net else dev.nets[0]
        ends.append((net, other) if k % 2 == 0 else (other, net))
        net = other
    if net != end:
        raise RuntimeError(f"the chain ends on {net}, not {end}")
    return ends


def split_gate_row(c, w, l, x0, y0, units, rail, lines, gate_ys):
    """A row of one-finger NMOS units turned upright, whose gates sit on two Metal1 lines.

    units: for each place {"top": net, "bottom": net, "gate": net}, or None for a dummy tied
    wholly to rail. A diffusion on a net of lines ({"top": [...], "bottom": [...]}, nearest
    first) joins its Metal2 line, one on rail the Metal1 bus below the bottom lines, and any other
    the same diffusion of its neighbour (a series chain). gate_ys: {net: y} of the gate lines.
    """
    b = Block()
    params = {"w": length(w), "l": length(l), "ng": "1"}
    pitch = snap(w + NMOS_GAP)
    row = []
    for n, unit in enumerate(units):
        placed = c.pcell("nmos", params, x0 + n * pitch + w, y0, rotation=90)
        act = placed.bbox("Activ")
        strips = sorted(placed.boxes("Metal1"), key=lambda s: s.y1)
        row.append((unit, act, strips[0], strips[-1]))
        b.grow(placed.bbox())
    first = row[0][1]
    span = (row[0][1].x1 - 0.5, row[-1][1].x2 + 0.5)
    centres = {}
    for side, sign, edge in (("top", 1, first.y2), ("bottom", -1, first.y1)):
        for k, net in enumerate(lines.get(side, [])):
            y = snap(edge + sign * (0.75 + k * LINE_PITCH))
            centres[net] = y
            b.pin(net, "Metal2", c.rect("Metal2", span[0], y - LINE_W / 2, span[1], y + LINE_W / 2))
    inner = snap(first.y1 - 0.75 - len(lines.get("bottom", [])) * LINE_PITCH)
    bus = c.rect("Metal1", span[0], inner, span[1], inner - 1.0)
    b.pin(rail, "Metal1", bus)
    taps(c, "ptap1", span[0] + 1.3, span[1] - 1.3, bus.y1)
    pads = {net: [] for net in gate_ys}
    for n, (unit, act, low, high) in enumerate(row):
        if unit is None:
            x = act.x1 - 0.30 if n == 0 else act.x2 + 0.30
            gate_contact(c, x, snap(first.cy))
            c.rect("Metal1", x - 0.13, bus.y2 - 0.1, x + 0.13, high.y2)
            for strip in (low, high):
                c.rect("Metal1", min(x - 0.13, strip.x1), strip.y1, max(x + 0.13, strip.x2), strip.y2)
            continue
        x, y = snap(act.x2 + 0.30), gate_ys[unit["gate"]]
        gate_contact(c, x, y)
        pads[unit["gate"]].append(x)
        for strip, net, sign in ((high, unit["top"], 1), (low, unit["bottom"], -1)):
            if net == rail:
                c.rect("Metal1", act.cx - 0.15, bus.y2 - 0.1, act.cx + 0.15, strip.y2)
            elif net in centres:
                c.rect("Metal1", act.cx - 0.15, strip.y1 if sign > 0 else strip.y2,
                       act.cx + 0.15, centres[net] + sign * LINE_W / 2)
                via12(c, snap(act.cx), centres[net])
    # links between neighbours that share a diffusion off the lines
    for n in range(len(row) - 1):
        here, there = row[n], row[n + 1]
        for side, k in (("top", 3), ("bottom", 2)):
            if here[0] is None or there[0] is None:
                continue
            net = here[0][side]
            if net not in centres and net != rail and net == there[0][side]:
                c.rect("Metal1", here[k].x1, here[k].y1, there[k].x2, here[k].y2)
    for net, xs in pads.items():
        y = gate_ys[net]
        b.pin(net, "Metal1", c.rect("Metal1", min(xs) - 0.13, y - 0.13, max(xs) + 0.13, y + 0.13))
    b.row, b.line_y, b.bus = row, centres, bus
    b.grow(bus)
    return b


class ResetBias:
    """Places the blocks of reset_bias and wires them; each step keeps what later steps need."""

    def __init__(self, devices):
        self.d = d = devices
        self.c = Canvas(CELL)
        self.vss, self.ngate = d["XMND"].pins["S"], d["XMND"].pins["D"]
        self.ib, self.copy_mid = d["XMNC"].pins["D"], d["XMNR"].pins["D"]
        self.in_copy, self.vdd = d["XMREP"].pins["D"], d["XMREP"].pins["S"]
        self.vgf = d["XMNSC"].pins["D"]

    def draw(self):
        self.nmos_row()
        self.mf_row()
        self.replica()
        self.capacitor()
        self.wires()
        self.pins()
        return self.c

    # the diode, replica, cascode and series units in one row, the series chain in the middle
    def nmos_row(self):
        c, d = self.c, self.d
        series = [d["XMNSC"]] + numbered(d, "XMNS")
        groups = [d["XMNC"], d["XMNRC"], d["XMNR"], d["XMND"]]
        unit, l = unit_of(groups + series, "NMOS row")
        for dev in series:
            if dev.units(unit) != 1:
                raise RuntimeError(f"{dev.name} must be one unit of the series chain")
        # the diode's and the replica's units with their drains up, the cascodes' with their sources up
        kinds = {
            "XMND": {"top": self.ngate, "bottom": self.vss},
            "XMNR": {"top": self.copy_mid, "bottom": self.vss},
            "XMNC": {"top": self.ngate, "bottom": self.ib},
            "XMNRC": {"top": self.copy_mid, "bottom": self.in_copy},
        }
        for name, sides in kinds.items():
            pins = d[name].pins
            if {pins["D"], pins["S"]} != set(sides.values()):
                raise RuntimeError(f"{name} is no longer between {' and '.join(sides.values())}")
        side = []
        for dev in groups:
            side += [dev.name.upper()] * (dev.units(unit) // 2)
        odd = [dev.name.upper() for dev in groups if dev.units(unit) % 2]
        chain = chain_ends(series, self.vgf, self.vss)
        places = [{"bottom": near, "top": far, "gate": dev.pins["G"]} for dev, (near, far) in zip(series, chain)]
        units = [None]
        units += [dict(kinds[name], gate=d[name].pins["G"]) for name in side]
        units += places
        units += [dict(kinds[name], gate=d[name].pins["G"]) for name in odd + side[::-1]]
        units += [None]
        y_row = 4.6
        gate_ys = {self.ngate: snap(y_row + (l + 0.68) / 2 + GATE_OFFSET),
                   self.ib: snap(y_row + (l + 0.68) / 2 - GATE_OFFSET)}
        lines = {"top": [self.ngate, self.copy_mid], "bottom": [self.vgf, self.in_copy, self.ib]}
        self.bn = bn = split_gate_row(c, unit, l, 1.5, y_row, units, self.vss, lines, gate_ys)
        # the gate lines to their drain lines, in gaps beside a diode and a cascode unit
        diode = next(n for n, u in enumerate(units) if u and u["top"] == self.ngate and u["bottom"] == self.vss)
        cascode = next(n for n, u in enumerate(units) if u and u["bottom"] == self.ib)
        for n, net in ((diode, self.ngate), (cascode, self.ib)):
            act = bn.row[n][1]
            x = snap(act.x2 + 0.5)
            c.rect("Metal1", x - 0.13, min(gate_ys[net], bn.line_y[net]), x + 0.13, max(gate_ys[net], bn.line_y[net]))
            via12(c, x, bn.line_y[net])
        self.nmos_top = bn.line_y[self.copy_mid] + LINE_W / 2

    # the Mf copies, upright as csa_core draws Mf, on one n-well with the replica
    def mf_row(self):
        c, d = self.c, self.d
        copies = numbered(d, "XMF")
        unit, l = unit_of(copies, "Mf copies")
        mf = copies[0]
        for dev in copies:
            if dev.pins != mf.pins:
                raise RuntimeError(f"{dev.name} differs from {mf.name} in its nets")
        count = sum(dev.units(unit) for dev in copies)
        cells = [None] + [{"top": mf.pins["D"], "bottom": mf.pins["S"]}] * count + [None]
        y = snap(self.nmos_top + 1.5 + 0.75)
        # right-aligned over the NMOS row, so that the capacitor beside them is near
        width = len(cells) * snap(unit + 1.0) + REP_GAP + self.d["XMREP"].w + 1.5
        x0 = snap(self.bn.row[-1][1].x2 - width)
        self.bf = bf = unit_row(c, "pmos", unit, l, x0, y, cells, mf.pins["B"], "top",
                                {"top": [mf.pins["D"]], "bottom": [mf.pins["S"]]}, mf.pins["G"], tap="ntap1")
        # diode connection: the gate line up to the vgf line, beside the middle copy
        act = bf.row[len(cells) // 2][1]
        x = snap(act.x2 + 0.5)
        gy = snap(act.cy)
        c.rect("Metal1", act.x2 + 0.17, gy - 0.13, x + 0.13, gy + 0.13)
        c.rect("Metal1", x - 0.13, gy - 0.13, x + 0.13, bf.line_y[self.vgf])
        via12(c, x, bf.line_y[self.vgf])
        self.mf_right = bf.row[-1][1].x2

    # the replica of M1, diode-connected, upright beside the copies in their well
    def replica(self):
        c, d = self.c, self.d
        rep = d["XMREP"]
        if rep.ng != 1:
            raise RuntimeError("XMREP is drawn as one finger")
        bf = self.bf
        line, vbus = bf.get(self.in_copy, "Metal2"), bf.bus
        first = bf.row[0][1]
        x = snap(self.mf_right + REP_GAP)
        self.br = br = upright(c, "pmos", rep, x, first.y1)
        # drain and gate down to the copies' in_copy line, source up to their VDD bus
        c.rect("Metal2", line.x2 - 0.5, line.y1, br.pad.x2 + 0.6, line.y2)
        for xv in spread(br.act.x1 + 0.5, br.act.x2 - 0.5, 3.0):
            xv = snap(xv)
            c.rect("Metal1", xv - 0.15, line.cy, xv + 0.15, br.low.y2)
            via12(c, xv, snap(line.cy))
            c.rect("Metal1", xv - 0.15, br.high.y1, xv + 0.15, vbus.y2)
        xg = snap(br.pad.x2 + 0.3)
        c.rect("Metal1", br.pad.x1, br.pad.y1, xg + 0.13, br.pad.y2)
        c.rect("Metal1", xg - 0.13, line.cy, xg + 0.13, br.pad.y2)
        via12(c, xg, snap(line.cy))
        right = xg + 1.0
        c.rect("Metal1", vbus.x2 - 0.5, vbus.y1, right, vbus.y2)
        taps(c, "ntap1", br.act.x1, br.act.x2, vbus.y1)
        top = vbus.y2 + WELL_EDGE
        c.rect("NWell", first.x1 - 0.8, first.y1 - 0.31, right, top)
        self.upper_right = right

    # the 1 pF filter capacitor at the right end, its top plate on vgf
    def capacitor(self):
        c, d = self.c, self.d
        cap = d["XCF"]
        right = max(self.upper_right, self.bn.row[-1][1].x2 + 0.5)
        x = snap(right + 2.0)
        if cap.nets != [self.vgf, self.vdd]:
            raise RuntimeError(f"XCF must lie between {self.vgf} and {self.vdd}, top plate first")
        self.bc = single_mim(c, cap, x + 0.6, snap(self.bn.bus.y1 + 0.6))

    def wires(self):
        c, bn, bf, bc = self.c, self.bn, self.bf, self.bc
        # vgf: the NMOS row's line up to the copies' line, and on to the capacitor's island
        x_vgf = snap(bf.row[1][1].x1 - 0.2)
        y_from, y_to = bn.line_y[self.vgf], bf.line_y[self.vgf]
        stack(c, "Metal2", "Metal3", x_vgf, y_from)
        vertical(c, x_vgf, y_from, y_to)
        stack(c, "Metal3", "Metal2", x_vgf, y_to)
        island = bc.get(self.vgf, "Metal5")
        line = bn.get(self.vgf, "Metal2")
        xi = snap(island.cx)
        c.rect("Metal2", line.x2 - 0.5, line.y1, xi + 0.2, line.y2)
        stack(c, "Metal2", "Metal3", xi, snap(line.cy))
        vertical(c, xi, line.cy, island.cy)
        stack(c, "Metal3", "Metal5", xi, snap(island.cy))
        # in_copy: the NMOS row's line up to the copies' line
        x_in = snap(x_vgf + 1.2)
        y_from, y_to = bn.line_y[self.in_copy], bf.line_y[self.in_copy]
        stack(c, "Metal2", "Metal3", x_in, y_from)
        vertical(c, x_in, y_from, y_to)
        stack(c, "Metal3", "Metal2", x_in, y_to)
        # VDD: the capacitor's bottom plate to the well's bus
        bus = bf.bus
        xb, yb = snap(bc.bottom.x1 + 0.3), snap(bus.cy)
        if yb > bc.bottom.y2 - 0.3:
            raise RuntimeError("the capacitor's bottom plate does not reach up to the VDD bus")
        stack(c, "Metal5", "Metal1", xb, yb)
        c.rect("Metal1", bus.x2 - 0.5, bus.y1, xb + 0.2, bus.y2)

    def pins(self):
        """Metal3 stubs from each port's net to the outline, labelled with the port's name."""
        c, bn, bf = self.c, self.bn, self.bf
        box = c.top.dbbox()
        # bottom: VSS at both ends of the NMOS row, ib beside the left one
        left, right = bn.row[0][1].x1, bn.row[-1][1].x2
        for x, net in ((left + 3.0, self.vss), (left + 5.0, self.ib), (right - 3.0, self.vss)):
            x = snap(x)
            if net == self.vss:
                y = snap(bn.bus.cy)
                stack(c, "Metal1", "Metal3", x, y, 2)
            else:
                y = bn.line_y[net]
                stack(c, "Metal2", "Metal3", x, y)
            self.stub(net, x, y, box.bottom)
        # top: VDD from the well's bus, vgf from the copies' line
        vbus = bf.bus
        for x in (bf.row[0][1].x1 + 1.5, self.br.act.cx):
            x = snap(x)
            stack(c, "Metal1", "Metal3", x, snap(vbus.cy), 2)
            self.stub(self.vdd, x, vbus.cy, box.top)
        x = snap(bf.row[len(bf.row) // 2][1].x1 - 2.0)
        stack(c, "Metal2", "Metal3", x, bf.line_y[self.vgf])
        self.stub(self.vgf, x, bf.line_y[self.vgf], box.top)

    def stub(self, net, x, y, edge):
        """A pin: a Metal3 stub from (x, y) to the outline's edge at edge, labelled near that edge."""
        self.c.rect("Metal3", x - PIN_W / 2, y, x + PIN_W / 2, edge)
        self.c.label("Metal3", net, x, edge - 0.4 if edge > y else edge + 0.4)


KNOWN = re.compile(r"XMND|XMNC|XMNR|XMNRC|XMREP|XMNSC|XMNS\d+|XMF\d+|XCF")


def main():
    _, devices = read_design()
    strangers = sorted(name for name in devices if not KNOWN.fullmatch(name))
    if strangers:
        raise SystemExit(f"{NETLIST} has devices that this drawing does not place: {' '.join(strangers)}")
    c = ResetBias(devices).draw()
    # lower left of the outline at the origin
    box = c.top.bbox()
    c.top.transform(pya.Trans(-box.left, -box.bottom))
    c.write(OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
