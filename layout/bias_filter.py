"""Bias filter layout"""

import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Canvas, snap  # noqa: E402
from sg13_parts import fingers, length, mim_params, numbered, read_devices, stack, via12  # noqa: E402

NETLIST = "circuits/bias_filter.spice"
OUTPUT = "build/gds/bias_filter.gds"
CELL = "bias_filter"

SEGMENT_GAP = 1.0   # poly to poly: SalBlock and EXTBlock of neighbours stay apart (Sal.b, EXTB.b)
PIN_W = 0.8         # Metal3 port stubs


def chain(segments):
    """Check that the segments run end to end in their numbered order; return the two end nets."""
    for one, two in zip(segments, segments[1:]):
        if one.nets[1] != two.nets[0]:
            raise RuntimeError(f"{one.name} ends on {one.nets[1]} but {two.name} starts on {two.nets[0]}")
    return segments[0].nets[0], segments[-1].nets[1]


def segment_stack(c, segments, x0, y0, start="left"):
    """rhigh segments lying along x, stacked upwards from y0 with their bodies from x0, joined end
    to end by Metal1 at alternate sides. Returns for each segment its (left pad, right pad) and,
    for the chain, the side and pad of its first and last ends."""
    pads = []
    for k, dev in enumerate(segments):
        y = snap(y0 + k * (dev.w + SEGMENT_GAP))
        placed = c.pcell("rhigh", {"w": length(dev.w), "l": length(dev.l), "b": "0"}, x0 + dev.l, y, rotation=90)
        left, right = placed.boxes("Metal1")
        pads.append((left, right))
    side = start
    for k in range(len(segments) - 1):
        far = 1 if side == "left" else 0
        one, two = pads[k][far], pads[k + 1][far]
        c.rect("Metal1", min(one.x1, two.x1), one.y1, max(one.x2, two.x2), two.y2)
        side = "right" if side == "left" else "left"
    first = pads[0][0 if start == "left" else 1]
    last_side = "right" if side == "left" else "left"
    last = pads[-1][0 if last_side == "left" else 1]
    return pads, (start, first), (last_side, last)


def pin(c, net, x, y_from, y_edge):
    """A Metal3 port stub from y_from to the outline at y_edge, labelled at its end."""
    c.rect("Metal3", x - PIN_W / 2, y_from, x + PIN_W / 2, y_edge)
    c.label("Metal3", net, x, y_edge - 0.3 if y_edge > y_from else y_edge + 0.3)


class Filter:

    def __init__(self, ports, devices):
        self.c = Canvas(CELL)
        self.ports = ports
        self.mn = devices["XMNB"]
        self.segments = numbered(devices, "XRFN")
        self.cap = devices["XCFN"]
        self.ib, self.vbn = chain(self.segments)
        self.vss = self.mn.pins["S"]
        if self.mn.pins["D"] != self.ib or self.mn.pins["G"] != self.ib:
            raise RuntimeError("XMNB must be a diode on the resistor's first end")
        if self.cap.nets != [self.vbn, self.vss]:
            raise RuntimeError("XCFN must have its top plate on the resistor's last end and its bottom on VSS")

    def draw(self):
        c = self.c

        # resistor along the bottom, under the capacitor
        self.pads, (_, first), (last_side, last) = segment_stack(c, self.segments, 1.5, 1.0)
        top_segment = max(p.y2 for p in self.pads[-1])

        # capacitor over the middle of the resistor; the bottom plate on VSS shields it
        side = self.cap.w
        mx = snap(1.5 + (self.segments[0].l - side) / 2)
        placed = c.pcell("cmim", mim_params(side), mx, 1.6)
        mim, plate, bottom = placed.bbox("MIM"), placed.boxes("TopMetal1")[0], placed.bbox("Metal5")

        # reference diode above the resistor's left end
        mn = self.mn
        b = fingers(c, "nmos", mn, 3.0, top_segment + 4.0, {"D": self.ib, "G": self.ib, "S": self.vss},
                    "bottom", tap="ptap1")
        if b.x2 > bottom.x1 - 6.0:
            raise RuntimeError(f"XMNB reaches x = {b.x2:.1f}, into the capacitor")
        self.y_top = y_top = snap(max(bottom.y2, b.bus.y2 + 2.0) + 0.6)

        # diode: drain line down to the gate bar
        xd = snap(b.line.x2 - 0.35)
        c.rect("Metal1", b.bar.x1, b.bar.y1, xd + 0.2, b.bar.y2)
        c.rect("Metal2", xd - 0.2, b.bar.cy, xd + 0.2, b.line.cy)
        via12(c, xd, snap(b.bar.cy))

        # ib: the resistor's first end, out to the left and up to the gate bar
        x_ib = 0.5
        y_first = snap(first.cy)
        c.rect("Metal1", x_ib - 0.15, first.y1, first.x2, first.y2)
        via12(c, x_ib, y_first)
        c.rect("Metal2", x_ib - 0.2, y_first, x_ib + 0.2, b.bar.cy)
        xg = snap(b.bar.x1)
        c.rect("Metal1", xg - 0.2, b.bar.y1, b.bar.x2, b.bar.y2)
        c.rect("Metal2", x_ib - 0.2, b.bar.cy - 0.2, xg, b.bar.cy + 0.2)
        via12(c, xg, snap(b.bar.cy))

        # vbn: the resistor's last end to an island of Metal5 beside the plate on that side,
        # whose strap reaches the top plate
        y_vbn = snap(top_segment + 1.2)
        xl = snap(last.cx)
        via12(c, xl, snap(last.cy))
        c.rect("Metal2", xl - 0.2, last.cy, xl + 0.2, y_vbn + 0.2)
        if last_side == "left":
            island = c.rect("Metal5", bottom.x1 - 1.4, y_vbn - 0.55, bottom.x1 - 0.3, y_vbn + 0.55)
        else:
            island = c.rect("Metal5", bottom.x2 + 0.3, y_vbn - 0.55, bottom.x2 + 1.4, y_vbn + 0.55)
        x_island = snap(island.cx)
        c.rect("Metal2", min(xl, x_island) - 0.2, y_vbn - 0.2, max(xl, x_island) + 0.2, y_vbn + 0.2)
        stack(c, "Metal2", "Metal5", x_island, y_vbn)
        c.rect("TopVia1", x_island - 0.21, y_vbn - 0.21, x_island + 0.21, y_vbn + 0.21)
        if last_side == "left":
            c.rect("TopMetal1", x_island - 0.65, y_vbn - 0.82, plate.x1 + 0.5, y_vbn + 0.82)
        else:
            c.rect("TopMetal1", plate.x2 - 0.5, y_vbn - 0.82, x_island + 0.65, y_vbn + 0.82)

        # VSS: the diode's bus and the bottom plate, joined on Metal2 above the resistor
        y_vss = snap(b.bus.cy)
        x_rim = snap(bottom.x1 + 0.3)
        y_rim = snap(mim.cy)
        stack(c, "Metal2", "Metal5", x_rim, y_rim)
        x_bus = snap(b.bus.x2 - 0.5)
        stack(c, "Metal1", "Metal2", x_bus, y_vss)
        c.rect("Metal2", x_bus - 0.2, y_vss - 0.2, x_rim - 1.0, y_vss + 0.2)
        c.rect("Metal2", x_rim - 1.4, y_vss - 0.2, x_rim - 1.0, y_rim + 0.2)
        c.rect("Metal2", x_rim - 1.4, y_rim - 0.2, x_rim + 0.2, y_rim + 0.2)

        # ports on the top edge
        stack(c, "Metal2", "Metal3", xd, snap(b.line.cy))
        pin(c, self.ib, xd, b.line.cy, y_top)
        x_vss = snap(b.bus.x1 + 1.0)
        stack(c, "Metal1", "Metal3", x_vss, y_vss)
        pin(c, self.vss, x_vss, y_vss, y_top)
        pin(c, self.vbn, x_island, y_vbn, y_top)
        vdd = [p for p in self.ports if p not in (self.vss, self.ib, self.vbn)]
        for k, net in enumerate(vdd):
            # a port that no device uses: a stub of its own for the channel to land on
            pin(c, net, 1.0 + 1.5 * k, y_top - 2.0, y_top)
        return c


KNOWN = re.compile(r"XMNB|XRFN\d+|XCFN")


def main():
    ports, devices = read_devices(NETLIST, CELL)
    strangers = sorted(name for name in devices if not KNOWN.fullmatch(name))
    if strangers:
        raise SystemExit(f"{NETLIST} has devices that this drawing does not place: {' '.join(strangers)}")
    c = Filter(ports, devices).draw()
    c.write(OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
