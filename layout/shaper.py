"""Shaper layout"""

import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Canvas, snap  # noqa: E402
from sg13_parts import (MIM_GAP, STRAP, WELL_EDGE, fingers, length, mim_params, numbered, read_devices,  # noqa: E402
                        riser, stack, symmetric, unit_of, unit_row, vertical, via12)

NETLIST = "circuits/shaper.spice"
OUTPUT = "build/gds/shaper.gds"
CELL = "shaper"

SEGMENT_GAP = 1.0    # poly to poly: SalBlock and EXTBlock of neighbours stay apart (Sal.b, EXTB.b)
ISLAND_GAP = 4.0     # MIM to MIM under C2's row, for the top plates' island (TM1.b to the ring's plates)
TRACK_PITCH = 0.8
PIN_W = 0.8
X_VSS = 0.5          # the VSS pin's line, at the left edge


# ---- resistors ----

def chain(segments):
    """Check that the segments run end to end in the order given; return the two end nets."""
    for one, two in zip(segments, segments[1:]):
        if one.nets[1] != two.nets[0]:
            raise RuntimeError(f"{one.name} ends on {one.nets[1]} but {two.name} starts on {two.nets[0]}")
    return segments[0].nets[0], segments[-1].nets[1]


def segments_at(c, sizes, x0, y0):
    """rhigh segments of sizes [(w, l)] lying along x from x0, stacked upwards from y0;
    the (left, right) Metal1 pads of each."""
    pads, y = [], y0
    for w, l in sizes:
        placed = c.pcell("rhigh", {"w": length(w), "l": length(l), "b": "0"}, x0 + l, y, rotation=90)
        left, right = placed.boxes("Metal1")
        pads.append((left, right))
        y = snap(y + w + SEGMENT_GAP)
    return pads


def join(c, pads, start):
    """Join the rows of pads end to end by Metal1, the first starting at side start (0 left,
    1 right); the side where the last one ends."""
    side = start
    joints = []
    for one, two in zip(pads, pads[1:]):
        far = 1 - side
        a, b = one[far], two[far]
        joints.append(c.rect("Metal1", min(a.x1, b.x1), a.y1, max(a.x2, b.x2), b.y2))
        side = far
    return 1 - side, joints


def pad_to(c, pad, x, top="Metal3"):
    """Metal1 from a resistor pad along its row to x, and a via stack there."""
    c.rect("Metal1", min(pad.x1, x - 0.2), pad.y1, max(pad.x2, x + 0.2), pad.y2)
    stack(c, "Metal1", top, x, snap(pad.cy))


# ---- C2 ----

def plate_overhang(c, side):
    """How far the cmim PCell's top plate reaches past its MIM (negative inside); it varies with
    the side, because the PCell fits its plate to the grid of its vias."""
    probe = c.layout.create_cell("cmim", "SG13_dev", mim_params(side))
    box = probe.dbbox_per_layer(c.layer("TopMetal1"))
    c.layout.delete_cell(probe.cell_index())
    return snap((box.width() - side) / 2)


def c2_geometry(c, side):
    """The unit pitch and the height of the gap under C2's row."""
    overhang = plate_overhang(c, side)
    pitch = snap(max(side + MIM_GAP, side + 2 * overhang + 1.64))
    gap = snap(max(ISLAND_GAP, 2 * (overhang + 1.64 + 0.65)))
    return pitch, gap

def c2_array(c, units, x0, y0, ring):
    """C2's units in the middle row of a ring of dummies whose plates are on ring. Neighbours on
    one net are strapped, bottom plates on Metal5 and top plates on TopMetal1. The last unit's
    top plate reaches an island of Metal5 in the wide gap under the row, and the first unit's
    bottom plate a via stack at its lower left."""
    side = units[0].w
    if any(d.w != side or d.l != side for d in units):
        raise RuntimeError("C2's units must be squares of one size")
    n = len(units)
    pitch, gap = c2_geometry(c, side)
    rows = [y0, snap(y0 + side + gap), snap(y0 + side + gap + pitch)]
    cells = {}
    for col in range(n + 2):
        for row in range(3):
            dev = units[col - 1] if row == 1 and 1 <= col <= n else None
            placed = c.pcell("cmim", mim_params(side), x0 + col * pitch, rows[row])
            cells[col, row] = (placed.bbox("MIM"), placed.boxes("TopMetal1")[0], placed.bbox("Metal5"), dev)

    def via_in_gap(x, y):
        c.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    for (col, row), (mim, top, bottom, dev) in cells.items():
        right = cells.get((col + 1, row))
        if right and (dev is None) == (right[3] is None):
            mim2, top2, bottom2, _ = right
            cy = mim.cy
            c.rect("Metal5", bottom.x2 - 0.3, cy - 1.0, bottom2.x1 + 0.3, cy + 1.0)
            c.rect("TopMetal1", top.x2 - 0.3, cy - STRAP / 2, top2.x1 + 0.3, cy + STRAP / 2)
            if dev is None:
                via_in_gap(snap((mim.x2 + mim2.x1) / 2), snap(cy))
        above = cells.get((col, row + 1))
        # the ring's right column stays open over the vg line
        if above and dev is None and above[3] is None and not (row == 0 and col == n + 1):
            mim2, top2, bottom2, _ = above
            cx = mim.cx
            c.rect("Metal5", cx - 1.0, bottom.y2 - 0.3, cx + 1.0, bottom2.y1 + 0.3)
            c.rect("TopMetal1", cx - STRAP / 2, top.y2 - 0.3, cx + STRAP / 2, top2.y1 + 0.3)
            via_in_gap(snap(cx), snap((mim.y2 + mim2.y1) / 2))

    # the top plates' island
    mim, top, bottom, _ = cells[n, 1]
    x, y = snap(mim.cx), snap(rows[0] + side + gap / 2)
    c.rect("Metal5", x - 0.55, y - 0.55, x + 0.55, y + 0.55)
    via_in_gap(x, y)
    c.rect("TopMetal1", x - STRAP / 2, y - 0.65, x + STRAP / 2, top.y1 + 0.5)
    stack(c, "Metal2", "Metal5", x, y)
    # the bottom plates
    mim = cells[1, 1][0]
    rim = (snap(mim.x1 + 0.5), snap(mim.y1 - 0.3))
    stack(c, "Metal2", "Metal5", *rim)
    outline = (min(b[2].x1 for b in cells.values()), min(b[2].y1 for b in cells.values()),
               max(b[2].x2 for b in cells.values()), max(b[2].y2 for b in cells.values()))
    return cells, (x, y), rim, outline


# ---- the shaper ----

class Shaper:
    """Places the blocks of the shaper and wires them; each step keeps what later steps need."""

    def __init__(self, devices):
        self.c = Canvas(CELL)
        d = self.d = devices
        msh = d["XMSH"]
        self.vdd, self.vg, self.ga = msh.pins["S"], msh.pins["G"], msh.pins["D"]
        self.vss, self.ib = d["XMSK"].pins["S"], d["XMNB"].pins["D"]
        self.vbp, self.shaped = d["XMPD"].pins["D"], d["XMSF"].pins["S"]
        self.r1 = sorted((dev for name, dev in d.items() if re.fullmatch(r"XR1[A-Z]+", name)), key=lambda x: x.name)
        self.r2 = numbered(d, "XR2S")
        self.c2 = numbered(d, "XCF")
        self.pz, r1_end = chain(self.r1)
        r2_start, self.fb = chain(self.r2)
        if r1_end != self.vg or r2_start != self.vg:
            raise RuntimeError("R1 must end and R2 must start on XMSH's gate")
        if any(u.nets != [self.vg, self.fb] for u in self.c2):
            raise RuntimeError("every C2 unit must have its top plate on vg and its bottom on R2's far end")
        msf = d["XMSF"].pins
        if (msf["D"], msf["G"]) != (self.vdd, self.ga):
            raise RuntimeError("XMSF must follow ga from VDD")

    def draw(self):
        self.resistor_r1()
        self.band()
        self.tracks()
        self.resistor_r2()
        self.wires()
        self.pins()
        return self.c

    # R1 along the bottom, its vg end under R2's
    def resistor_r1(self):
        c, r1, r2 = self.c, self.r1, self.r2
        self.x_r = 1.5
        self.x_end = snap(self.x_r + r2[0].l)
        start = 1 if len(r1) % 2 == 0 else 0
        x0 = snap(self.x_end - r1[0].l)
        self.r1_pads = segments_at(c, [(s.w, s.l) for s in r1], x0, 1.0)
        last, _ = join(c, self.r1_pads, start)
        if last != 1:
            raise RuntimeError("R1 must end on the right")
        self.pz_pad = self.r1_pads[0][start]
        self.r1_vg_pad = self.r1_pads[-1][1]
        self.y_band = snap(self.r1_pads[-1][1].y2 + 2.5)

    # the devices and C2, left to right: follower, NMOS row, C2, PMOS mirror, XMSH
    def band(self):
        c, d = self.c, self.d
        yb = self.y_band
        vss, ib, vbp, ga, shaped, vdd, vg = self.vss, self.ib, self.vbp, self.ga, self.shaped, self.vdd, self.vg

        # the NMOS units; the follower's gate bar on the ga line
        mnb, msk, mnp, mss = d["XMNB"], d["XMSK"], d["XMNP"], d["XMSS"]
        unit, l = unit_of([mnb, msk, mnp, mss], "NMOS units")
        y_nm = snap(yb + 2.8)
        lines = [ib, vbp, shaped, ga]
        y_ga = snap(y_nm - 0.75 - lines.index(ga) * 0.6)
        msf = d["XMSF"]
        self.sf = sf = fingers(c, "nmos", msf, 2.0, y_ga + 0.40, msf.pins, "bottom")
        self.x_shaped = snap(sf.x2 + 1.0)
        # the follower's substrate tie, on the VSS pin's line at its left: the NMOS row's ties
        # alone leave its far end over 20 um from a tie (LU.b)
        tie = c.pcell("ptap1", {"w": "1u", "l": "1u"}, X_VSS - 0.5, snap(sf.act.cy - 0.5)).bbox("Activ")
        stack(c, "Metal1", "Metal3", snap(tie.cx), snap(tie.cy))
        drains = {"nb": ib, "np": vbp, "sk": ga, "ss": shaped}
        order = symmetric([("nb", mnb.units(unit)), ("np", mnp.units(unit)), ("sk", msk.units(unit)),
                           ("ss", mss.units(unit))])
        units = [None] + [{"top": vss, "bottom": drains[k]} for k in order] + [None]
        self.nm = nm = unit_row(c, "nmos", unit, l, self.x_shaped + 2.0, y_nm, units, vss, "top",
                                {"bottom": lines}, ib, tap="ptap1")
        # XMNB's drain line up to the gate line
        _, act, _, _ = nm.row[order.index("nb") + 1]
        xj, gate = snap(act.x2 + 0.30), nm.get(ib, "Metal1")
        c.rect("Metal2", xj - 0.15, nm.line_y[ib], xj + 0.15, gate.cy)
        via12(c, xj, snap(gate.cy))
        nm_right = nm.row[-1][1].x2
        self.x_ga_nm, self.x_vbp_nm, self.x_fb_nm = snap(nm_right + 1.5), snap(nm_right + 2.5), snap(nm_right + 3.5)

        # C2, its island on the mirror's vg line
        side = self.c2[0].w
        _, gap = c2_geometry(c, side)
        y_spine = snap(yb + 0.6 + side + gap / 2)
        x_c2 = snap(self.x_fb_nm + 1.6)
        self.cells, self.island, self.c2_rim, c2_box = c2_array(c, self.c2, x_c2, snap(y_spine - gap / 2 - side), vss)
        self.c2_box = c2_box
        self.x_vbp_mr = snap(c2_box[2] + 1.0)

        # the 10:1 PMOS mirror, XMSH1 in the middle
        mpd, msh1 = d["XMPD"], d["XMSH1"]
        unit_p, l_p = unit_of([mpd, msh1], "PMOS mirror")
        order = symmetric([("pd", mpd.units(unit_p)), ("sh1", msh1.units(unit_p))])
        drains = {"pd": vbp, "sh1": msh1.pins["D"]}
        units = [None] + [{"top": vdd, "bottom": drains[k]} for k in order] + [None]
        y_mr = snap(y_spine + 0.75 + 0.6)
        self.mr = mr = unit_row(c, "pmos", unit_p, l_p, self.x_vbp_mr + 2.0, y_mr, units, vdd, "top",
                                {"bottom": [vbp, vg]}, vbp, tap="ntap1")
        first, last = mr.row[0][1], mr.row[-1][1]
        c.rect("NWell", first.x1 - 0.8, first.y1 - 0.31, last.x2 + 0.8, mr.bus.y2 + WELL_EDGE)
        _, act, _, _ = mr.row[order.index("pd") + 1]
        xj, gate = snap(act.x2 + 0.30), mr.get(vbp, "Metal1")
        c.rect("Metal2", xj - 0.15, mr.line_y[vbp], xj + 0.15, gate.cy)
        via12(c, xj, snap(gate.cy))
        self.x_ga_sh = snap(last.x2 + 2.6)

        # XMSH, its gate bar just above the vg line
        msh = d["XMSH"]
        self.sh = sh = fingers(c, "pmos", msh, self.x_ga_sh + 2.0, y_spine + 1.3, msh.pins, "bottom",
                               dummies=True, tap="ntap1")
        c.rect("NWell", sh.act.x1 - 0.31, sh.act.y1 - 0.31, sh.act.x2 + 0.31, sh.bus.y2 + WELL_EDGE)
        self.y_spine = y_spine
        self.x_vg = snap(max(self.x_end + 1.3, sh.x2 + 2.0))
        self.band_top = max(c2_box[3], mr.bus.y2 + WELL_EDGE, sh.bus.y2 + WELL_EDGE, nm.bus.y2 + 1.2, sf.y2)

    def tracks(self):
        y = snap(self.band_top + 1.0)
        self.t = {}
        for net in (self.vbp, self.vdd, self.ga, self.fb, self.vss):
            self.t[net] = y
            y = snap(y + TRACK_PITCH)
        self.tracks_top = y

    # R2 along the top, a dummy at each end of its stack
    def resistor_r2(self):
        c, r2 = self.c, self.r2
        sizes = [(r2[0].w, r2[0].l)] + [(s.w, s.l) for s in r2] + [(r2[-1].w, r2[-1].l)]
        self.r2_pads = pads = segments_at(c, sizes, self.x_r, snap(self.tracks_top + 0.8))
        last, joints = join(c, pads[1:-1], 1)
        # name R2's middle nodes, which the benches hint for Newton
        for segment, joint in zip(self.r2, joints):
            c.label("Metal1", segment.nets[1], joint.cx, joint.cy)
        self.r2_vg_pad = pads[1][1]
        self.r2_fb_pad = pads[-2][last]
        self.x_fb = snap(self.x_vg + 1.6) if last == 1 else -1.5
        # the dummies: both ends on a Metal2 line along the segment, and the left one to VSS
        for left, right in (pads[0], pads[-1]):
            y = snap(left.cy)
            via12(c, snap(left.cx), y)
            via12(c, snap(right.cx), y)
            c.rect("Metal2", left.cx - 0.2, y - 0.2, right.cx + 0.2, y + 0.2)
            pad_to(c, left, X_VSS)
        self.y_top_dummy = snap(pads[-1][0].cy)

    def wires(self):
        c, t = self.c, self.t
        sf, nm, mr, sh = self.sf, self.nm, self.mr, self.sh
        vdd, vss, ga, vbp, vg, fb, shaped = self.vdd, self.vss, self.ga, self.vbp, self.vg, self.fb, self.shaped

        # ga: the NMOS row's line to the follower's gate bar and to the track
        line = nm.get(ga, "Metal2")
        xb = snap(sf.bar.x2 - 0.15)
        c.rect("Metal2", xb - 0.15, line.y1, line.x1 + 0.5, line.y2)
        via12(c, xb, snap(line.cy))
        c.rect("Metal2", line.x2 - 0.5, line.y1, self.x_ga_nm + 0.2, line.y2)
        riser(c, self.x_ga_nm, line.cy, "Metal2", t[ga], "Metal2")
        # XMSH's drain line out to the left, then straight up to the top edge
        y_drain = snap(sh.line.cy)
        c.rect("Metal2", self.x_ga_sh - 0.2, y_drain - 0.2, sh.line.x1 + 0.5, y_drain + 0.2)
        stack(c, "Metal2", "Metal3", self.x_ga_sh, y_drain)
        stack(c, "Metal3", "Metal2", self.x_ga_sh, t[ga])
        c.rect("Metal2", self.x_ga_nm, t[ga] - 0.2, self.x_ga_sh, t[ga] + 0.2)

        # vbp: NMOS row to the mirror over C2
        line = nm.get(vbp, "Metal2")
        c.rect("Metal2", line.x2 - 0.5, line.y1, self.x_vbp_nm + 0.2, line.y2)
        riser(c, self.x_vbp_nm, line.cy, "Metal2", t[vbp], "Metal2")
        line = mr.get(vbp, "Metal2")
        c.rect("Metal2", self.x_vbp_mr - 0.2, line.y1, line.x1 + 0.5, line.y2)
        riser(c, self.x_vbp_mr, line.cy, "Metal2", t[vbp], "Metal2")
        c.rect("Metal2", self.x_vbp_nm, t[vbp] - 0.2, self.x_vbp_mr, t[vbp] + 0.2)

        # vg: one Metal2 line from C2's island through the mirror to XMSH's bar and the resistors
        x_island, y = self.island
        line = mr.get(vg, "Metal2")
        c.rect("Metal2", x_island - 0.2, line.y1, self.x_vg + 0.2, line.y2)
        xb = snap(sh.bar.x2 - 0.2)
        c.rect("Metal2", xb - 0.15, line.cy, xb + 0.15, sh.bar.cy)
        via12(c, xb, snap(sh.bar.cy))
        stack(c, "Metal2", "Metal3", self.x_vg, self.y_spine)
        pad_to(c, self.r1_vg_pad, self.x_vg)
        pad_to(c, self.r2_vg_pad, self.x_vg)
        vertical(c, self.x_vg, self.r1_vg_pad.cy, self.r2_vg_pad.cy)

        # fb: C2's bottom plates out to the left under the ring, up to the track, and R2's far end
        x, y = self.c2_rim
        c.rect("Metal2", self.x_fb_nm - 0.2, y - 0.2, x, y + 0.2)
        riser(c, self.x_fb_nm, y, "Metal2", t[fb], "Metal2")
        c.rect("Metal2", min(self.x_fb_nm, self.x_fb), t[fb] - 0.2, max(self.x_fb_nm, self.x_fb), t[fb] + 0.2)
        stack(c, "Metal2", "Metal3", self.x_fb, t[fb])
        pad_to(c, self.r2_fb_pad, self.x_fb)

        # VDD: the follower's drain, the mirror's and XMSH's buses
        self.x_vdd = x_vdd = snap(sf.line.x1 + 0.28)
        stack(c, "Metal2", "Metal3", x_vdd, snap(sf.line.cy))
        stack(c, "Metal3", "Metal2", x_vdd, t[vdd])
        reach = [x_vdd]
        for bus in (mr.bus, sh.bus):
            x = snap(bus.cx)
            riser(c, x, bus.cy, "Metal1", t[vdd], "Metal2")
            reach.append(x)
        c.rect("Metal2", min(reach), t[vdd] - 0.2, max(reach), t[vdd] + 0.2)

        # shaped: the follower's source bus to the NMOS row's line
        bus, line = sf.bus, nm.get(shaped, "Metal2")
        c.rect("Metal1", bus.x2 - 0.5, bus.y1, self.x_shaped + 0.2, bus.y2)
        stack(c, "Metal1", "Metal3", self.x_shaped, snap(bus.cy))
        c.rect("Metal2", self.x_shaped - 0.2, line.y1, line.x1 + 0.5, line.y2)
        stack(c, "Metal2", "Metal3", self.x_shaped, snap(line.cy))

        # VSS: the NMOS row's bus and C2's ring to the track, the track to the left edge
        x = snap(nm.bus.cx)
        riser(c, x, nm.bus.cy, "Metal1", t[vss], "Metal2")
        mim = self.cells[len(self.c2) + 1, 2][0]
        x_ring = snap(mim.cx)
        riser(c, x_ring, snap(mim.y2 + 0.3), "Metal5", t[vss], "Metal2")
        c.rect("Metal2", 0.3, t[vss] - 0.2, x_ring, t[vss] + 0.2)
        stack(c, "Metal2", "Metal3", X_VSS, t[vss])

    def pins(self):
        c, nm = self.c, self.nm
        box = c.top.dbbox()
        y0, y1 = min(0.0, box.bottom), box.top

        def pin(net, x, y_from, up):
            edge = y1 if up else y0
            c.rect("Metal3", x - PIN_W / 2, y_from, x + PIN_W / 2, edge)
            c.label("Metal3", net, x, edge - 0.4 if up else edge + 0.4)

        pin(self.vss, X_VSS, self.y_top_dummy, False)
        pin(self.vdd, self.x_vdd, self.t[self.vdd], False)
        pin(self.shaped, self.x_shaped, self.sf.bus.cy, False)
        line = nm.get(self.ib, "Metal2")
        x_ib = snap(nm.row[0][1].cx)
        stack(c, "Metal2", "Metal3", x_ib, snap(line.cy))
        pin(self.ib, x_ib, line.cy, False)
        x_pz = snap(self.pz_pad.cx)
        stack(c, "Metal1", "Metal3", x_pz, snap(self.pz_pad.cy))
        pin(self.pz, x_pz, self.pz_pad.cy, False)
        pin(self.ga, self.x_ga_sh, self.sh.line.cy, True)
        pin(self.fb, self.x_fb, self.t[self.fb], True)


KNOWN = re.compile(r"XMNB|XMSK|XMNP|XMSS|XMSF|XMSH|XMPD|XMSH1|XR1[A-Z]+|XR2S\d+|XCF\d+")


def main():
    _, devices = read_devices(NETLIST, CELL)
    strangers = sorted(name for name in devices if not KNOWN.fullmatch(name))
    if strangers:
        raise SystemExit(f"{NETLIST} has devices that this drawing does not place: {' '.join(strangers)}")
    c = Shaper(devices).draw()
    c.write(OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
