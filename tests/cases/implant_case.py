"""Small layouts for the implant finishing step."""

import sys

import klayout.db as db

BOUNDARY = (235, 4)
NSDM = (93, 44)
PSDM = (94, 20)

# Each case is a cell outline and the implants Magic would have derived
CASES = {
    "plain": ((1.44, 3.33), [(NSDM, (0.23, 0.165, 1.21, 0.965)), (PSDM, (0.23, 1.925, 1.21, 3.175))]),
    "tap": ((0.48, 3.33), [(PSDM, (0.01, 0.225, 0.47, 0.925)), (NSDM, (0.01, 2.405, 0.47, 3.105))]),
    "strip_exact": ((0.48, 3.33), [(PSDM, (0.01, 0.19, 0.47, 1.285))]),
    "strip_short": ((0.48, 3.33), [(PSDM, (0.01, 0.185, 0.47, 0.925))]),
    "strip_short_top": ((0.48, 3.33), [(NSDM, (0.01, 2.405, 0.47, 3.145))]),
    "straddle": ((1.44, 3.33), [(PSDM, (0.2, 1.6, 0.5, 2.0))]),
    "tall": ((1.44, 3.335), []),
    "no_boundary": (None, [(NSDM, (0.23, 0.165, 1.21, 0.965))]),
}


def main(argv):
    if len(argv) != 3 or argv[2] not in CASES:
        raise SystemExit(f"usage: implant_case.py OUT.gds {'|'.join(CASES)}")
    target, case = argv[1], argv[2]
    outline, implants = CASES[case]

    # Draw the case cell
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    if outline is not None:
        cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, *outline))
    for layer, box in implants:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv)
