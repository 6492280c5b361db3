"""Add the EXTBlock layer that Magic leaves out of its GDS around rppd resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)
# gaps under the kit's EXTBlock space (EXTB.b) are filled
CLOSE = 0.16


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = layout.find_layer(*PSD)
    if psd is None:
        return 0
    iterator = top.begin_shapes_rec(psd)
    flat = db.Region()
    while not iterator.at_end():
        owner = layout.cell(iterator.cell_index())
        if owner.name.startswith("rppd"):
            flat.insert(iterator.shape().polygon.transformed(iterator.trans()))
        iterator.next()
    if flat.is_empty():
        return 0
    grow = round(CLOSE / layout.dbu)
    flat = flat.sized(grow).merged().sized(-grow)
    top.shapes(layout.layer(*EXTBLOCK)).insert(flat)
    layout.write(path)
    return flat.count()


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: {add_extblock(path)} EXTBlock shapes")
