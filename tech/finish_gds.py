"""Implant bands and standard-cell marker for a row cell."""

import re
import sys

import klayout.db as db

NSDM = (93, 44)
PSDM = (94, 20)
AREAID_SC = (81, 4)
BOUNDARY = (235, 4)


def template(path):
    """Read the numbers of the row template."""
    values = {}
    pattern = re.compile(r"^\s*variable\s+(\w+)\s+(-?[0-9.]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    for key in ("row_height", "implant_split", "implant_bottom", "implant_top", "tap_implant_strip"):
        if key not in values:
            raise SystemExit(f"finish_gds: {key} missing from {path}")
    return values


def islands(region, label, own_low, own_high, other_low, other_high, width, strip, name):
    """Widen each implant that lies in the other half to the cell width."""
    result = db.Region()
    for polygon in region.each_merged():
        box = polygon.bbox()
        if box.bottom >= own_low and box.top <= own_high:
            continue
        if box.bottom >= other_low and box.top <= other_high:
            # Keep a strip of the band on both sides, or it meets a neighbour's band only at a corner
            if box.bottom - other_low < strip or other_high - box.top < strip:
                raise SystemExit(f"finish_gds: {name} has {label} at {box} leaving less than the implant strip")
            result.insert(db.Box(0, box.bottom, width, box.top))
            continue
        raise SystemExit(f"finish_gds: {name} has {label} across the implant split at {box}")
    return result


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: finish_gds.py TEMPLATE IN.gds OUT.gds CELL")
    template_path, source, target, name = argv[1:]
    numbers = template(template_path)

    # Read Magic's layout
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise SystemExit(f"finish_gds: cannot read {source}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"finish_gds: no cell {name} in {source}")
    dbu = layout.dbu
    to_dbu = lambda um: int(round(um / dbu))

    # Take the cell outline from the boundary
    outline = db.Region(cell.shapes(layout.layer(*BOUNDARY)))
    if outline.is_empty():
        raise SystemExit(f"finish_gds: {name} has no boundary on {BOUNDARY}")
    frame = outline.bbox()
    if frame.left != 0 or frame.bottom != 0 or frame.top != to_dbu(numbers["row_height"]):
        raise SystemExit(f"finish_gds: {name} outline {frame} is not a row cell")
    width = frame.right

    # Split the derived implants by half
    nsdm_layer = layout.layer(*NSDM)
    psdm_layer = layout.layer(*PSDM)
    derived_n = db.Region(cell.shapes(nsdm_layer))
    derived_p = db.Region(cell.shapes(psdm_layer))
    split = to_dbu(numbers["implant_split"])
    bottom = to_dbu(numbers["implant_bottom"])
    top = to_dbu(numbers["implant_top"])
    strip = to_dbu(numbers["tap_implant_strip"])
    p_islands = islands(derived_p, "psdm", split, top, bottom, split, width, strip, name)
    n_islands = islands(derived_n, "nsdm", bottom, split, split, top, width, strip, name)

    # Draw full-width bands with the tap islands swapped
    band_n = db.Region(db.Box(0, bottom, width, split))
    band_p = db.Region(db.Box(0, split, width, top))
    nsdm = ((band_n - p_islands) + n_islands).merged()
    psdm = ((band_p - n_islands) + p_islands).merged()
    if not (nsdm & psdm).is_empty():
        raise SystemExit(f"finish_gds: nsdm and psdm overlap in {name}")
    cell.shapes(nsdm_layer).clear()
    cell.shapes(psdm_layer).clear()
    cell.shapes(nsdm_layer).insert(nsdm)
    cell.shapes(psdm_layer).insert(psdm)

    # Mark the whole outline as a standard cell
    marker = layout.layer(*AREAID_SC)
    cell.shapes(marker).clear()
    cell.shapes(marker).insert(frame)

    layout.write(target)
    print(f"finish_gds: {name} {width * dbu:.3f} um wide, {nsdm.count()} nsdm and {psdm.count()} psdm shapes")


if __name__ == "__main__":
    main(sys.argv)
