# ------------------------------------------------------------------
# extblock.py
# Adds the EXTBlock layer over rppd bodies in a GDS
# ------------------------------------------------------------------
"""Magic writes rppd without its EXTBlock layer (111/0), so the kit's LVS
finds no resistor. EXTBlock is the resistor poly grown by 0.18 um, which
Magic already writes as pSD (14/0); every pSD shape that holds SalBlock
(28/0) is copied to EXTBlock.

    $PYTHON_EXE cells/extblock.py build/gds/hpf.gds
"""
import sys

import klayout.db as db

PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    salblock = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
    blocks = psd.merged().interacting(salblock)
    if blocks.is_empty():
        raise SystemExit(f"{path}: no rppd body found")
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(path)
    print(f"{path}: {blocks.count()} EXTBlock shapes")


if __name__ == "__main__":
    main(sys.argv[1])
