"""Channel layout"""

import math
import os
import sys
from collections import namedtuple

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import LAYERS, Box, Canvas, microns, pya, read_subckt, snap  # noqa: E402
from sg13_parts import stack  # noqa: E402

NETLIST = "circuits/maaqfe_channel.spice"
OUTPUT = "build/gds/maaqfe_channel.gds"
CELL = "maaqfe_channel"

SIDE = 0.66          # a leaf to the channel's left and right edges
LEAF_GAP = 1.4       # leaves side by side in a row
PIN_W = 0.8
WIRE = 0.5           # signal wires, Metal3 across the gaps and Metal4 up and down
PITCH = 1.1          # signal tracks in a gap
STRAP = 2.0          # supply straps and the supply verticals
ZONE = 1.0           # at each side of a gap: a pin's stub carried on, and its via
POWER = ("VDD", "VSS", "VDDD")
SPACE = 0.25         # Metal3 and Metal4 wider than 0.39 um (Mn.e)

# Rows from the bottom edge up. Each leaf: its left edge (a number, "centre", "right" or
# "next" after the previous leaf), and the port whose pin must face the given edge, which
# decides whether the leaf is drawn upside down. A row's leaves share its top edge. The
# disc stands 6 um in, which leaves the VDD vertical and the lanes of vth and shaped beside it.
ROWS = [
    [("csa_core", SIDE, "in", "bottom")],
    [("shaper", "centre", "pz", "bottom")],
    [("bias_filter", "centre", "vbn", "top")],
    [("reset_bias", "centre", "vgf", "bottom")],
    [("disc", 6.0, "hit", "top"), ("bias_ref", "next", "ib_csa", "bottom"), ("inject", "next", "inj_small", "top")],
]

# Nets whose pins face more than one gap run up and down on Metal4 at the x of a named pin
# (leaf.port, or port.NAME for the channel's own pins on the top edge) plus an offset, or at
# a fixed x, from one gap to another (gaps are numbered from 0 above the bottom row).
VERTICALS = {
    "vgf": [("csa_core.vgf", 0.0, 0, 2)],
    "vbn": [("csa_core.vbn", 0.0, 0, 2)],
    "plate_small": [("csa_core.plate_small", 0.0, 0, 3)],
    "plate_big": [("csa_core.plate_big", 0.0, 0, 3)],
    "shaped": [("shaper.shaped", 0.0, 0, 3), ("port.shaped", 0.0, 3, 4)],
    "ib_shaper": [("shaper.ib", 0.0, 0, 3)],
    "ib_csa": [("bias_filter.ib", 1.2, 2, 3)],
    "vth": [("port.vth", 0.0, 3, 4)],
    "test_level": [("port.test_level", 0.0, 3, 4)],
    "VDD": [(1.3, 0.0, 0, 4)],
    "VSS": [("width", -1.3, 0, 4)],
}

# The channel's pins on the top edge, at the x of a named pin plus an offset; the supplies
# leave at both ends of their straps, and the input is csa_core's own pin on the bottom edge.
TOP_PINS = {
    "vth": (3.3, 0.0),
    "shaped": (4.6, 0.0),
    "hit": ("disc.hit", 0.0),
    "inj_small": ("inject.inj_small", 0.0),
    "inj_big": ("inject.inj_big", 0.0),
    "test_level": ("inject.test_level", 1.6),
}


# what a net meets in a gap: a leaf's pin, a channel pin on the top edge, or the end of a
# vertical ("pin", "port", "run"); side is the side of the gap that it comes from
Point = namedtuple("Point", "kind leaf port x side width")


# Resistor chains whose joins the top cell names as the schematic does. Sign-off's LVS merges
# series segments, which leaves their joins unnamed in the extracted channel, and the pulse
# bench sets the operating point of R2's joins by name.
NAMED_CHAINS = [("shaper", "XR2S")]

# metals and vias that join a leaf's wires, for finding which pieces of metal are one net;
# MIM and Vmim are left out, so that a capacitor's plates stay apart
WIRING = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
          "TopMetal1"]


class Leaf:
    """One leaf cell read from its own GDS, its pins from the labels on its Metal3 stubs."""

    def __init__(self, layout, name):
        self.name = name
        path = f"build/gds/{name}.gds"
        probe = pya.Layout()
        probe.read(path)
        names = {cell.name for cell in probe.each_cell()}
        clashes = names & {cell.name for cell in layout.each_cell()}
        if clashes:
            raise SystemExit(f"{path} has cells that an earlier leaf has too: {' '.join(sorted(clashes))}")
        layout.read(path)
        self.cell = layout.cell(name)
        if self.cell is None:
            raise SystemExit(f"{path} has no cell {name}")
        self.cells = {layout.cell(n).cell_index() for n in names}
        box = self.cell.dbbox()
        self.bbox = Box(box.left, box.bottom, box.right, box.top)
        self.ports = read_subckt(f"circuits/{name}.spice", name)[0]
        self.pins = self.read_pins(layout)

    def read_pins(self, layout):
        text_layer = layout.find_layer(30, 25)
        metal = layout.find_layer(30, 0)
        pins = []
        for shape in self.cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            for stub in self.cell.shapes(metal).each_overlapping(pya.DBox(point, point)):
                box = stub.dbbox()
                edge = ("top" if abs(box.top - self.bbox.y2) < 1e-3 else
                        "bottom" if abs(box.bottom - self.bbox.y1) < 1e-3 else None)
                if edge:
                    pins.append((shape.dtext.string, Box(box.left, box.bottom, box.right, box.top), edge))
                    break
            else:
                raise SystemExit(f"{self.name}: the label {shape.dtext.string} is on no stub at the top or bottom edge")
        missing = set(self.ports) - {port for port, _, _ in pins}
        if missing:
            raise SystemExit(f"{self.name} brings no pin of {' '.join(sorted(missing))} to its outline")
        return pins

    def place(self, x, y_top, flip):
        """Put the leaf with its outline's left edge at x and its top edge at y_top."""
        b = self.bbox
        if flip:
            self.trans = pya.DTrans(pya.DTrans.M0, x - b.x1, y_top + b.y1)
        else:
            self.trans = pya.DTrans(x - b.x1, y_top - b.y2)
        self.flip = flip
        self.outline = self.moved(b)

    def moved(self, box):
        corners = [self.trans * pya.DPoint(x, y) for x, y in ((box.x1, box.y1), (box.x2, box.y2))]
        return Box(corners[0].x, corners[0].y, corners[1].x, corners[1].y)

    def facing(self, port):
        """The edge, top or bottom, of the pin of port as the leaf is drawn."""
        return next(edge for name, _, edge in self.pins if name == port)


class Channel:
    def __init__(self):
        self.c = Canvas(CELL)
        self.layout = self.c.layout
        ports, instances = read_subckt(NETLIST, CELL)
        unplaced = set(ports) - set(TOP_PINS) - set(POWER) - {"in"}
        if unplaced:
            raise SystemExit(f"no pin on the outline for {' '.join(sorted(unplaced))}")
        self.instances = [(leaf, name, nets, params) for name, nets, leaf, params in instances]
        self.nets = {}
        for name, nets, leaf, _ in instances:
            self.nets[leaf] = nets
        self.leaves = {}
        for row in ROWS:
            for leaf, *_ in row:
                if not os.path.exists(f"build/gds/{leaf}.gds"):
                    raise SystemExit(f"build/gds/{leaf}.gds is missing; make gds draws every leaf")
                self.leaves[leaf] = Leaf(self.layout, leaf)
                print(f"read {leaf:12s} {len(self.leaves[leaf].pins)} pins")
        self.leaf_cells = set().union(*(leaf.cells for leaf in self.leaves.values()))
        self.shapes = {"Metal3": [], "Metal4": []}
        self.ends = {}
        self.vias = []

    def net(self, leaf, port):
        ports = self.leaves[leaf].ports
        return self.nets[leaf][ports.index(port)]

    # ---- floorplan ----

    def floorplan(self):
        self.place_rows()
        self.collect_gaps()
        self.assign_tracks()
        self.stack_rows()

    def place_rows(self):
        """Each leaf's left edge and orientation; the width is the widest leaf's and the sides'."""
        widest = max(self.leaves[name].bbox.w for row in ROWS for name, *_ in row)
        self.width = math.ceil((widest + 2 * SIDE) * 10 - 1e-6) / 10
        for row in ROWS:
            x = SIDE
            for name, left, port, edge in row:
                leaf = self.leaves[name]
                if left == "centre":
                    x = (self.width - leaf.bbox.w) / 2
                elif left == "right":
                    x = self.width - SIDE - leaf.bbox.w
                elif left == "next":
                    x = x + LEAF_GAP
                else:
                    x = left
                leaf.left = snap(x)
                leaf.flip = leaf.facing(port) != edge
                x = leaf.left + leaf.bbox.w
            if x > self.width - SIDE + 1e-6:
                raise SystemExit(f"row {[name for name, *_ in row]} reaches x = {x:.2f}, past the outline")

    def collect_gaps(self):
        """What each net meets in each gap. Gap k lies above row k; the top gap's upper side is
        the top edge."""
        self.gaps = [{} for _ in ROWS]
        for k, row in enumerate(ROWS):
            for name, *_ in row:
                leaf = self.leaves[name]
                for port, box, edge in leaf.pins:
                    up = (edge == "top") != leaf.flip
                    if not up and k == 0:
                        continue
                    x = snap(leaf.left + box.cx - leaf.bbox.x1)
                    point = Point("pin", name, port, x, "below" if up else "above", snap(box.w))
                    self.gaps[k if up else k - 1].setdefault(self.net(name, port), []).append(point)
        for port in TOP_PINS:
            point = Point("port", "port", port, self.anchor(TOP_PINS[port]), "above", PIN_W)
            self.gaps[-1].setdefault(port, []).append(point)
        for net, runs in VERTICALS.items():
            for anchor, offset, low, high in runs:
                x = self.anchor((anchor, offset))
                self.gaps[low].setdefault(net, []).append(Point("run", None, net, x, "above", WIRE))
                self.gaps[high].setdefault(net, []).append(Point("run", None, net, x, "below", WIRE))
        for k, gap in enumerate(self.gaps):
            for net, points in gap.items():
                if net not in POWER and len({(p.leaf, p.port, p.x) for p in points}) < 2:
                    raise SystemExit(f"{net} reaches gap {k} only at {points}; give it a vertical")

    def assign_tracks(self):
        """One track for each net that changes x in a gap: nets reached from below only at the
        bottom, then the supplies, then nets reached from both sides, then those reached from
        above only, so that pins' short jogs on Metal4 cross no other net's jog."""
        self.tracks = []
        for gap in self.gaps:
            order = []
            for net, points in gap.items():
                xs = {point.x for point in points}
                sides = {point.side for point in points}
                if net not in POWER and len(xs) == 1:
                    continue
                rank = 1 if net in POWER else (0 if sides == {"below"} else 3 if sides == {"above"} else 2)
                order.append((rank, min(xs), net))
            heights, y = {}, ZONE + 0.3
            for _, _, net in sorted(order):
                wide = STRAP if net in POWER else WIRE
                heights[net] = snap(y + wide / 2)
                y += wide + PITCH - WIRE
            self.tracks.append((heights, snap(y - (PITCH - WIRE) + 0.3 + ZONE)))

    def stack_rows(self):
        y = 0.0
        self.row_y = []
        for k, row in enumerate(ROWS):
            top = snap(y + max(self.leaves[name].bbox.h for name, *_ in row))
            for name, *_ in row:
                leaf = self.leaves[name]
                leaf.place(leaf.left, top, leaf.flip)
                print(f"placed {name:12s} at x {leaf.outline.x1:7.2f} y {leaf.outline.y1:7.2f}"
                      f"{', upside down' if leaf.flip else ''}")
            self.row_y.append((y, top))
            y = snap(top + self.tracks[k][1])
        self.height = y

    def anchor(self, spec):
        where, offset = spec
        if isinstance(where, (int, float)):
            return snap(where + offset)
        if where == "width":
            return snap(self.width + offset)
        leaf, port = where.split(".")
        if leaf == "port":
            return snap(self.anchor(TOP_PINS[port]) + offset)
        found = [point.x for gap in self.gaps for points in gap.values() for point in points
                 if point.kind == "pin" and point.leaf == leaf and point.port == port]
        if not found:
            raise SystemExit(f"no pin {where} to run a wire from")
        return snap(found[0] + offset)

    # ---- drawing ----

    def draw(self):
        for leaf in self.leaves.values():
            self.c.top.insert(pya.DCellInstArray(leaf.cell.cell_index(), leaf.trans))
        for k, gap in enumerate(self.gaps):
            self.wire_gap(k, gap)
        self.verticals()
        self.pins()
        for leaf, prefix in NAMED_CHAINS:
            self.name_joins(leaf, prefix)
        self.check_spacing()

    def gap_edges(self, k):
        bottom = self.row_y[k][1]
        top = self.row_y[k + 1][0] if k + 1 < len(ROWS) else self.height
        return bottom, top

    def wire_gap(self, k, gap):
        c = self.c
        bottom, top = self.gap_edges(k)
        heights = self.tracks[k][0]
        for net, points in gap.items():
            y_track = None
            if net in heights:
                y_track = snap(bottom + heights[net])
                if net in POWER:
                    self.add("Metal3", net, c.rect("Metal3", 0.0, y_track - STRAP / 2, self.width, y_track + STRAP / 2))
                else:
                    xs = [point.x for point in points]
                    self.add("Metal3", net, c.rect("Metal3", min(xs) - WIRE / 2, y_track - WIRE / 2,
                                                   max(xs) + WIRE / 2, y_track + WIRE / 2))
            vias = []
            for kind, name, port, x, side, width in points:
                if kind == "run":
                    continue
                edge = self.height if kind == "port" else (
                    self.leaves[name].outline.y2 if side == "below" else self.leaves[name].outline.y1)
                inward = 1 if side == "below" else -1
                self.add("Metal3", net, c.rect("Metal3", x - width / 2, edge, x + width / 2,
                                               edge + inward * (ZONE - 0.1)))
                y = snap(edge + inward * (ZONE - 0.45))
                self.via(net, x, y)
                vias.append(y)
                if y_track is not None:
                    self.add("Metal4", net, c.rect("Metal4", x - WIRE / 2, min(y, y_track) - 0.2, x + WIRE / 2,
                                                   max(y, y_track) + 0.2))
                    self.via(net, x, y_track, 2 if net in POWER else 1)
            if y_track is None:
                # one x on both sides: a straight Metal4 wire from via to via, which a vertical
                # that ends in this gap reaches too
                x = points[0].x
                self.ends[k, net] = (min(vias), max(vias))
                if len(vias) > 1:
                    self.add("Metal4", net, c.rect("Metal4", x - WIRE / 2, min(vias) - 0.2, x + WIRE / 2,
                                                   max(vias) + 0.2))

    def verticals(self):
        c = self.c
        for net, runs in VERTICALS.items():
            wide = STRAP if net in POWER else WIRE
            columns = 2 if net in POWER else 1
            for anchor, offset, low, high in runs:
                x = self.anchor((anchor, offset))
                ends = [self.run_end(low, net, "above"), self.run_end(high, net, "below")]
                self.add("Metal4", net, c.rect("Metal4", x - wide / 2, ends[0][0] - 0.3, x + wide / 2, ends[1][0] + 0.3))
                for y, on_track in ends:
                    if on_track:
                        self.via(net, x, y, columns)
                for k in range(low + 1, high):
                    if net in POWER and net in self.tracks[k][0]:
                        self.via(net, x, self.track_y(k, net), columns)

    def run_end(self, k, net, side):
        """Where a vertical ends in gap k: on the net's track, or, where the net keeps one x,
        at the farthest via of the pins there. side: the side of the gap that it leaves by."""
        if net in self.tracks[k][0]:
            return self.track_y(k, net), True
        low, high = self.ends[k, net]
        return (low if side == "above" else high), False

    def track_y(self, k, net):
        return snap(self.gap_edges(k)[0] + self.tracks[k][0][net])

    def pins(self):
        c = self.c
        for port in TOP_PINS:
            x = self.anchor(TOP_PINS[port])
            c.label("Metal3", port, x, self.height - 0.4)
        for net in POWER:
            for k in range(len(ROWS)):
                if net in self.tracks[k][0]:
                    y = self.track_y(k, net)
                    c.label("Metal3", net, 0.5, y)
                    c.label("Metal3", net, self.width - 0.5, y)
        core = self.leaves["csa_core"]
        for port, box, edge in core.pins:
            if port == "in":
                stub = core.moved(box)
                c.rect("Metal3", stub.x1, stub.y1, stub.x2, stub.y2)
                c.label("Metal3", "in", stub.cx, stub.y1 + 0.4)

    def via(self, net, x, y, columns=1):
        """A Metal3 to Metal4 via, unless the net has one on the same spot of its wires already."""
        if any(n == net and abs(x - vx) < 0.45 and abs(y - vy) < 0.45 for n, vx, vy in self.vias):
            return
        self.vias.append((net, x, y))
        stack(self.c, "Metal3", "Metal4", x, y, columns)

    def name_joins(self, name, prefix):
        """Label each join of the chain of segments named prefix and a number in leaf name,
        on its Metal1, with the net name that the flat extraction gives it."""
        leaf = self.leaves[name]
        layout = self.layout
        _, devices = read_subckt(f"circuits/{name}.spice", name)
        chain = sorted(((int(d[0][len(prefix):]), d) for d in devices
                        if d[0].upper().startswith(prefix) and d[0][len(prefix):].isdigit()), key=lambda p: p[0])
        chain = [d for _, d in chain]
        if not chain:
            raise SystemExit(f"{name} has no segments {prefix}1 and on")
        model, width = chain[0][2], microns(chain[0][3]["w"])
        instance = next(inst for leaf_name, inst, _, _ in self.instances if leaf_name == name)
        prefix_net = instance.lower() + "_"

        # the segments as drawn, each with its two Metal1 heads; dummies have both on one net
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, leaf.cell, []))
        layers = {metal: l2n.make_layer(layout.layer(*LAYERS[metal]), metal) for metal in WIRING}
        for lower, upper in zip(WIRING, WIRING[1:]):
            l2n.connect(layers[lower])
            l2n.connect(layers[lower], layers[upper])
        l2n.connect(layers[WIRING[-1]])
        l2n.extract_netlist()

        def net_at(metal, point):
            net = l2n.probe_net(layers[metal], point)
            return net.cluster_id if net else None

        segments = []
        poly, metal1 = layout.layer(*LAYERS["GatPoly"]), layout.layer(*LAYERS["Metal1"])
        for inst in leaf.cell.each_inst():
            if model not in inst.cell.name:
                continue
            body = pya.Region(inst.cell.begin_shapes_rec(poly)).bbox().to_dtype(layout.dbu)
            if abs(min(body.width(), body.height()) - width) > 0.01:
                continue
            heads = [inst.dcplx_trans * p.bbox().to_dtype(layout.dbu).center()
                     for p in pya.Region(inst.cell.begin_shapes_rec(metal1)).merged().each()]
            nets = [net_at("Metal1", h) for h in heads]
            if len(heads) == 2 and nets[0] != nets[1]:
                segments.append(list(zip(nets, heads)))
        if len(segments) != len(chain):
            raise SystemExit(f"{name}: {len(segments)} live {model} segments of w={width:g}u drawn, "
                             f"{len(chain)} in {prefix}1 on")

        # walk from the pin of the chain's last net, labelling each join on the way
        last = chain[-1][1][1]
        stub = next(box for port, box, _ in leaf.pins if port == last)
        net = net_at("Metal3", pya.DPoint(stub.cx, stub.cy))
        for device in reversed(chain):
            here = [s for s in segments if net in (s[0][0], s[1][0])]
            if len(here) != 1:
                raise SystemExit(f"{name}: the {prefix} segments do not form one chain from {last}")
            segments.remove(here[0])
            near, far = here[0] if here[0][0][0] == net else here[0][::-1]
            if device is not chain[-1]:
                point = leaf.trans * near[1]
                self.c.label("Metal1", prefix_net + device[1][1], point.x, point.y)
            net = far[0]

    def add(self, layer, net, box):
        self.shapes[layer].append((net, box))

    def check_spacing(self):
        """Channel wires of different nets on one metal must keep their distance."""
        for layer, shapes in self.shapes.items():
            for i, (net_a, a) in enumerate(shapes):
                for net_b, b in shapes[i + 1:]:
                    if net_a == net_b:
                        continue
                    dx = max(a.x1 - b.x2, b.x1 - a.x2)
                    dy = max(a.y1 - b.y2, b.y1 - a.y2)
                    if dx < SPACE and dy < SPACE:
                        raise SystemExit(f"{layer}: {net_a} {a} and {net_b} {b} are too close")

    def write(self, path):
        # the channel's own via stacks get the channel's prefix; the leaves keep their names,
        # so that each placed leaf can be compared with its own GDS
        for cell in self.layout.each_cell():
            index = cell.cell_index()
            if index != self.c.top.cell_index() and index not in self.leaf_cells:
                if not cell.name.startswith(CELL + "_"):
                    self.layout.rename_cell(index, f"{CELL}_{cell.name}")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(self.c.top.cell_index())
        self.layout.write(path, options)


def main():
    channel = Channel()
    channel.floorplan()
    channel.draw()
    channel.write(OUTPUT)
    area = channel.width * channel.height
    print(f"wrote {OUTPUT}: {channel.width:.2f} x {channel.height:.2f} um, {area:.0f} um2")


if __name__ == "__main__":
    main()
