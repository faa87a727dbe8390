"""SG13G2 PCell drawing helpers"""

import atexit
import os
import re
import shutil
import sys
import tempfile

_LIB = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_LIB, os.path.join(_LIB, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402

# Give the kit's PCell library a temporary folder of this process's own: it writes and
# deletes its preprocessed modules there by fixed names, so two drawings that start
# together (the sign-off's fault builds) removed each other's files in the shared /tmp.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

GRID = 0.005

# (layer, datatype) of the drawing layers used here; labels go on purpose 25 of a metal
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL_PURPOSE = 25


def snap(value):
    """value in um, on the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


class Box:
    """A rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def w(self):
        return self.x2 - self.x1

    @property
    def h(self):
        return self.y2 - self.y1

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Placed:
    """One PCell instance in the top cell, with its shapes in top-cell um."""

    def __init__(self, canvas, cell, trans):
        self.canvas, self.cell, self.trans = canvas, cell, trans

    def boxes(self, layer):
        """The merged shapes of layer as boxes of their extents, left to right, then bottom to top."""
        layout = self.canvas.layout
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = pya.Region(self.cell.begin_shapes_rec(index)).merged()
        found = []
        for polygon in region.each():
            box = (self.trans * polygon.bbox().to_dtype(layout.dbu))
            found.append(Box(box.left, box.bottom, box.right, box.top))
        return sorted(found, key=lambda b: (round(b.x1, 3), round(b.y1, 3)))

    def bbox(self, layer=None):
        boxes = self.boxes(layer) if layer else None
        if layer:
            return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))
        box = self.trans * self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)


class Canvas:
    """A layout with one top cell, the PCells that it places, and its drawn shapes and labels."""

    def __init__(self, top):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self._made = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def pcell(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place the PCell name with params (strings with units, as in SPICE) at (x, y)."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._made:
            variant = self.layout.create_cell(name, "SG13_dev", dict(params))
            if variant is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self._made[key] = variant
        cell = self._made[key]
        trans = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID / 2 or y2 - y1 < GRID / 2:
            raise ValueError(f"empty {layer} rectangle at ({x1}, {y1})")
        self.top.shapes(self.layer(layer)).insert(pya.DBox(x1, y1, x2, y2))
        return Box(x1, y1, x2, y2)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via_stack PCell from layer bottom to layer top, centred at (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y):
        """A net label on purpose 25 of a metal."""
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(index).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def write(self, path):
        # prefix every sub-cell with the top's name, so that leaves read into one layout
        # keep their own PCell variants apart (nmos$1 of one leaf is not another's)
        for cell in self.layout.each_cell():
            if cell.cell_index() != self.top.cell_index() and not cell.name.startswith(self.top.name + "_"):
                self.layout.rename_cell(cell.cell_index(), f"{self.top.name}_{cell.name}")
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(path, options)


def read_subckt(path, name):
    """(ports, [(instance, [nets], model, {param: text})]) of one .subckt in a SPICE file."""
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "xXmM":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append((words[0], plain[:-1], plain[-1], params))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


def microns(text):
    """A SPICE length with an optional u or n, in um."""
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([un]?)", text.strip().lower())
    if not match:
        raise ValueError(f"can't read the length {text}")
    value = float(match[1])
    return {"u": value, "n": value / 1000, "": value * 1e6}[match[2]]
