"""Test injection switches layout"""

import os
import re
import sys

# work from the project root, so that every path below is relative
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
os.chdir(os.path.join(HERE, ".."))

from sg13_draw import Box, Canvas, pya, read_subckt, snap  # noqa: E402
from sg13_parts import Device, gate_contact, vertical, via12  # noqa: E402

NETLIST = "circuits/inject.spice"
OUTPUT = "build/gds/inject.gds"
CELL = "inject"
KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
INVERTER = "sg13g2_inv_1"

PIN_W = 0.8
TAP_CLEAR = 1.4   # NWell past an ntap1's Activ (NBL.b, as sg13_parts.WELL_EDGE)
KNOWN = re.compile(r"XDRV[SB][AB]|XPASS[NP][SB]|XCLAMP[SB]")


def read_design():
    """{NAME: Device} of the switches and {NAME: {pin: net}} of the inverters. The inverter
    lines carry no w, which read_devices needs, so the lines are read here."""
    _, lines = read_subckt(NETLIST, CELL)
    switches, inverters = {}, {}
    for name, nets, model, params in lines:
        if not KNOWN.fullmatch(name.upper()):
            raise SystemExit(f"{NETLIST} has a device that this drawing does not place: {name}")
        if model == INVERTER:
            inverters[name.upper()] = dict(zip(("Y", "A", "VDD", "VSS"), nets))
        else:
            switches[name.upper()] = Device(name, nets, model, params)
    return switches, inverters


def kit_inverter(layout):
    """The kit's inverter copied whole under its own name; its pins {A: box, Y: box} on Metal1
    and its outline."""
    kit = pya.Layout()
    kit.read(KIT_GDS)
    source = kit.cell(INVERTER)
    cell = layout.create_cell(INVERTER)
    cell.copy_tree(source)
    shapes = [s.dbbox() for s in source.shapes(kit.layer(8, 2)).each()]
    pins = {}
    for text in source.shapes(kit.layer(8, 25)).each(pya.Shapes.STexts):
        point = pya.DPoint(text.dtext.x, text.dtext.y)
        for box in shapes:
            if box.contains(point):
                pins[text.dtext.string] = box
    return cell, pins, source.dbbox_per_layer(kit.layer(189, 4))


def via_pads(c, x, y, bottom="Metal1"):
    """A via stack from bottom to Metal3, its Metal2 and Metal3 pads at their minimum area."""
    x, y = snap(x), snap(y)
    c.via(bottom, "Metal3", x, y)
    for metal in ("Metal2", "Metal3"):
        c.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def gate_via(c, x, y):
    """A gate contact at (x, y) with a via stack to Metal3; its Metal1 pad is stretched to
    Metal1's minimum area."""
    gate_contact(c, x, y)
    c.rect("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    via_pads(c, x, y)


def switch(c, kind, dev, gate_x, far, face):
    """One switch with its gate contact at gate_x, left of the Activ on the side away from far,
    where its Activ ends. Returns (Activ, strips, gate contact's y)."""
    placed = c.pcell(kind, dev.unit_params(dev.ng), gate_x + 0.35, far, mirror=face < 0)
    act = placed.bbox("Activ")
    strips, gates = placed.boxes("Metal1"), placed.boxes("GatPoly")
    near = act.y2 if face > 0 else act.y1
    c.rect("GatPoly", act.x1 - 0.5, near + face * 0.15, gates[-1].x2, near + face * 0.60)
    gy = snap(near + face * 0.40)
    gate_via(c, gate_x, gy)
    return act, strips, gy


class Inject:
    def __init__(self, switches, inverters):
        self.d, self.inv = switches, inverters
        self.c = Canvas(CELL)
        d = switches
        self.vdd, self.vss = d["XPASSPS"].pins["B"], d["XCLAMPS"].pins["S"]
        self.vddd = inverters["XDRVSB"]["VDD"]
        self.level = d["XPASSNS"].pins["S"]
        self.plate_small, self.plate_big = d["XPASSNS"].pins["D"], d["XPASSNB"].pins["D"]
        self.top_pins, self.bottom_pins = [], []

    def draw(self):
        self.drivers()
        self.nmos()
        self.pmos()
        self.wires()
        self.pins()
        return self.c

    # abut the inverters in one row, flipped so that VDDD runs along the bottom and VSS on top
    def drivers(self):
        c = self.c
        cell, pins, outline = kit_inverter(c.layout)
        self.y_base = y0 = 0.8
        self.y_rail = snap(y0 + outline.height())
        self.pin = {}
        for n, name in enumerate(("XDRVSB", "XDRVSA", "XDRVBB", "XDRVBA")):
            trans = pya.DCplxTrans(1.0, 0, True, n * outline.width(), self.y_rail)
            c.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
            for pin, box in pins.items():
                moved = trans * box
                self.pin[name, pin] = Box(moved.left, moved.bottom, moved.right, moved.top)
        self.row_right = 4 * outline.width()
        self.y_in = snap(self.pin["XDRVSB", "A"].cy)
        self.y_high = snap(self.pin["XDRVSB", "Y"].y2 - 0.27)
        self.y_low = snap(self.pin["XDRVSB", "Y"].y1 + 0.4)
        # join each first inverter's output to the second's input on Metal2
        for first, second in (("XDRVSB", "XDRVSA"), ("XDRVBB", "XDRVBA")):
            y, a = self.pin[first, "Y"], self.pin[second, "A"]
            via_pads(c, y.cx, self.y_high)
            via12(c, snap(a.cx), self.y_in)
            c.rect("Metal2", y.cx - 0.2, self.y_high - 0.15, a.cx + 0.15, self.y_high + 0.15)
            c.rect("Metal2", a.cx - 0.15, self.y_in - 0.1, a.cx + 0.15, self.y_high + 0.15)
        for second in ("XDRVSA", "XDRVBA"):
            via_pads(c, self.pin[second, "Y"].cx, self.y_low)

    def gate_x(self, net):
        """x of the inverter output that drives net."""
        for (name, pin), box in self.pin.items():
            if pin == "Y" and self.inv[name]["Y"] == net:
                return snap(box.cx)
        raise RuntimeError(f"no inverter drives {net}")

    # place the NMOS switches above the VSS rail, each gate contact straight above its driver's output
    def nmos(self):
        c, d = self.c, self.d
        self.y_level = snap(self.y_rail + 0.22 + 0.5)
        far = snap(self.y_level + 0.5)
        self.n = {}
        for name in ("XCLAMPS", "XPASSNS", "XCLAMPB", "XPASSNB"):
            dev = d[name]
            self.n[name] = switch(c, "nmos", dev, self.gate_x(dev.pins["G"]), far, 1)
        self.n_far = far
        self.n_near = max(act.y2 for act, _, _ in self.n.values())

    # place the PMOS halves of the pass gates facing the NMOS row across the plate lines
    def pmos(self):
        c, d = self.c, self.d
        self.y_plate = {self.plate_small: snap(self.n_near + 1.0), self.plate_big: snap(self.n_near + 1.6)}
        near = snap(self.n_near + 2.6)
        devs = [d["XPASSPS"], d["XPASSPB"]]
        far = snap(near + max(dev.w for dev in devs))
        self.p = {}
        for dev in devs:
            self.p[dev.name.upper()] = switch(c, "pmos", dev, self.gate_x(dev.pins["G"]), far, -1)
        self.p_far = far
        acts = [act for act, _, _ in self.p.values()]
        tap = c.pcell("ntap1", {"w": "1u", "l": "1u"}, max(a.x2 for a in acts) + 0.9, far - 1.0).bbox("Activ")
        c.rect("NWell", min(a.x1 for a in acts) - 0.31, tap.y1 - TAP_CLEAR, tap.x2 + TAP_CLEAR, tap.y2 + TAP_CLEAR)
        self.tap = tap

    def wires(self):
        c, d = self.c, self.d
        y_plate = self.y_plate
        reach = {net: [] for net in y_plate}
        level_x = []

        # take the NMOS sources to the VSS rail or the level line, the drains up to the plate lines
        for name, (act, strips, gy) in self.n.items():
            dev = d[name]
            for k, strip in enumerate(strips):
                if k % 2 == 0 and dev.pins["S"] == self.vss:
                    c.rect("Metal1", strip.x1, self.y_rail, strip.x2, act.y1)
                elif k % 2 == 0:
                    c.rect("Metal1", strip.x1, self.y_level - 0.1, strip.x2, act.y1)
                    via12(c, snap(strip.cx), self.y_level)
                    level_x.append(strip.cx)
                else:
                    net = dev.pins["D"]
                    c.rect("Metal1", strip.cx - 0.1, act.y2, strip.cx + 0.1, y_plate[net])
                    via12(c, snap(strip.cx), y_plate[net])
                    reach[net].append(strip.cx)

        # take the PMOS sources to the level bus above, the drains down to the plate lines
        p_acts = [act for act, _, _ in self.p.values()]
        x_level = snap(max(act.x2 for act, _, _ in self.n.values()) + 0.5)
        bus = c.rect("Metal1", min(a.x1 for a in p_acts) - 0.6, self.p_far + 0.6, x_level + 0.3, self.p_far + 1.6)
        for name, (act, strips, gy) in self.p.items():
            net = d[name].pins["D"]
            for k, strip in enumerate(strips):
                if k % 2 == 0:
                    c.rect("Metal1", strip.x1, act.y2, strip.x2, bus.y1)
                else:
                    c.rect("Metal1", strip.cx - 0.1, y_plate[net], strip.cx + 0.1, act.y1)
                    via12(c, snap(strip.cx), y_plate[net])
                    reach[net].append(strip.cx)

        # take each driver's output up to its switches' gates
        for name in ("XDRVSB", "XDRVBB", "XDRVSA", "XDRVBA"):
            net = self.inv[name]["Y"]
            ends = [gy for dev_name, (_, _, gy) in {**self.n, **self.p}.items() if self.d[dev_name].pins["G"] == net]
            x = self.gate_x(net)
            start = self.y_high if name in ("XDRVSB", "XDRVBB") else self.y_low
            vertical(c, x, start, max(ends))

        # join the level's NMOS line, its PMOS bus and its pin
        c.rect("Metal2", min(level_x) - 0.2, self.y_level - 0.15, x_level + 0.2, self.y_level + 0.15)
        via_pads(c, x_level, self.y_level, "Metal2")
        via_pads(c, x_level, snap(bus.cy))
        self.top_pins.append((self.level, x_level, self.y_level))

        # draw the plate lines and take each plate up to the top
        x_small = snap(self.n["XPASSNS"][0].x1 + 0.15)
        x_big = snap(self.p["XPASSPB"][0].x2 + 0.2)
        for net, x in ((self.plate_small, x_small), (self.plate_big, x_big)):
            reach[net].append(x)
            y = y_plate[net]
            c.rect("Metal2", min(reach[net]) - 0.2, y - 0.15, max(reach[net]) + 0.2, y + 0.15)
            via_pads(c, x, y, "Metal2")
            self.top_pins.append((net, x, y))

        # tie the PMOS well's tap to VDD at the top
        x = snap(self.tap.cx)
        via_pads(c, x, snap(self.tap.cy))
        self.top_pins.append((self.vdd, x, self.tap.cy))

        # take the inputs, VDDD and VSS to the bottom, VSS's rail carried past the row
        for name in ("XDRVSB", "XDRVBB"):
            a = self.pin[name, "A"]
            via_pads(c, a.cx, self.y_in)
            self.bottom_pins.append((self.inv[name]["A"], snap(a.cx), self.y_in))
        a, y = self.pin["XDRVSA", "A"], self.y_base
        x = snap(a.cx - 0.2)
        via_pads(c, x, y)
        self.bottom_pins.append((self.vddd, x, y))
        x = snap(max(self.row_right, x_level - 0.2) + 0.6)
        c.rect("Metal1", self.row_right - 0.5, self.y_rail - 0.22, x + 0.3, self.y_rail + 0.22)
        via_pads(c, x, self.y_rail)
        self.bottom_pins.append((self.vss, x, self.y_rail))

    def pins(self):
        """Each port as a Metal3 stub to the top or bottom edge, labelled in the top cell."""
        c = self.c
        box = c.top.dbbox()
        top, bottom = snap(box.top + 0.3), snap(box.bottom - 0.3)
        for pins, edge in ((self.top_pins, top), (self.bottom_pins, bottom)):
            for net, x, y in pins:
                c.rect("Metal3", x - PIN_W / 2, y, x + PIN_W / 2, edge)
                c.label("Metal3", net, x, edge - 0.3 if edge == top else edge + 0.3)


def write(c, path):
    """The top's tree only; PCell variants carry the top's name, the kit's cell keeps its own."""
    for cell in c.layout.each_cell():
        keep = cell.cell_index() == c.top.cell_index() or cell.name == INVERTER or cell.name.startswith(CELL + "_")
        if not keep:
            c.layout.rename_cell(cell.cell_index(), f"{CELL}_{cell.name}")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(c.top.cell_index())
    c.layout.write(path, options)


def main():
    switches, inverters = read_design()
    c = Inject(switches, inverters).draw()
    write(c, OUTPUT)
    box = c.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
