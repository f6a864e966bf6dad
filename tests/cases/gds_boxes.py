"""Merged shapes of one layer."""

import sys

import klayout.db as db


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: gds_boxes.py FILE.gds CELL LAYER/DATATYPE")
    source, name, spec = argv[1:]
    layer, datatype = (int(part) for part in spec.split("/"))

    # Print each merged shape as its box in um
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"gds_boxes: no cell {name}")
    region = db.Region(cell.shapes(layout.layer(layer, datatype))).merged()
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))
    for box in boxes:
        scaled = box.to_dtype(layout.dbu)
        print(f"{scaled.left:.3f} {scaled.bottom:.3f} {scaled.right:.3f} {scaled.top:.3f}")


if __name__ == "__main__":
    main(sys.argv)
