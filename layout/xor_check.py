"""Layout XOR check"""

# usage: xor_check.py A.gds CELL_A B.gds CELL_B [x y]
# CELL_B's geometry, flattened and moved by (-x, -y) um, must equal CELL_A's on every layer.

import sys

import pya


def flat_regions(path, cell_name, dx=0.0, dy=0.0):
    layout = pya.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"xor: {path} has no cell {cell_name}")
    shift = pya.ICplxTrans(1.0, 0, False, pya.DVector(-dx, -dy) * (1 / layout.dbu))
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region.transformed(shift)
    return regions


def main():
    if len(sys.argv) not in (5, 7):
        raise SystemExit("usage: xor_check.py A.gds CELL_A B.gds CELL_B [x y]")
    path_a, cell_a, path_b, cell_b = sys.argv[1:5]
    dx, dy = (float(v) for v in sys.argv[5:7]) if len(sys.argv) == 7 else (0.0, 0.0)
    a = flat_regions(path_a, cell_a)
    b = flat_regions(path_b, cell_b, dx, dy)
    differing = []
    for key in sorted(set(a) | set(b)):
        left, right = a.get(key, pya.Region()), b.get(key, pya.Region())
        count = (left ^ right).count()
        if count:
            differing.append(f"{key[0]}/{key[1]}: {count}")
    if differing:
        print(f"xor {cell_a} against {cell_b} in {path_b}: differs on " + ", ".join(differing))
        sys.exit(1)
    print(f"xor {cell_a} against {cell_b} in {path_b}: equal on {len(a)} layers")


if __name__ == "__main__":
    main()
