import os
import sys

import klayout.db as db

# kit GDS layers
BOUNDARY = (189, 4)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_cell: PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


def read_words(path):
    with open(path) as handle:
        return [line.split() for line in handle]


def site_size(lines, site):
    inside = False
    for words in lines:
        if words == ["SITE", site]:
            inside = True
        elif inside and words[:1] == ["SIZE"] and words[2:3] == ["BY"]:
            return float(words[1]), float(words[3])
        elif inside and words == ["END", site]:
            break
    return None


# site size from either LEF
def lef_site(lef, cell):
    lines = read_words(lef)
    site = None
    inside = False
    for words in lines:
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SITE"]:
            site = words[1]
            break
        elif inside and words == ["END", cell]:
            break
    if site is None:
        sys.exit(f"kit_cell: {cell} has no site in {lef}")

    size = site_size(lines, site)
    if size is None:
        kit_lef = os.path.join(kit_folder(), "lef", "sg13g2_stdcell.lef")
        if not os.path.isfile(kit_lef):
            sys.exit(f"kit_cell: no file {kit_lef}")
        size = site_size(read_words(kit_lef), site)
    if size is None:
        sys.exit(f"kit_cell: site {site} has no size in {lef} or the kit's LEF")
    return size


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# full-width band at height y
def full_width_band(shapes, left, right, y):
    slabs = []
    for polygon in shapes.each():
        for slab in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = slab.bbox()
            if box.left <= left and box.right >= right:
                slabs.append((box.bottom, box.top))
    slabs.sort()

    band = None
    for bottom, top in slabs:
        if band is not None and bottom <= band[1]:
            band = (band[0], max(band[1], top))
        elif bottom <= y:
            band = (bottom, top)
        else:
            break
    if band is None or band[1] < y:
        return None
    return band


# extent and side overhangs
def extents(figures, key, box, boundary, unit):
    figures[f"{key}_bottom"] = box.bottom * unit
    figures[f"{key}_top"] = box.top * unit
    figures[f"{key}_left_overhang"] = (boundary.left - box.left) * unit
    figures[f"{key}_right_overhang"] = (box.right - boundary.right) * unit


def main():
    if len(sys.argv) not in (2, 4):
        sys.exit("usage: kit_cell.py CELL [GDS LEF]")
    name = sys.argv[1]

    if len(sys.argv) == 4:
        gds, lef = sys.argv[2:]
    else:
        folder = kit_folder()
        gds = os.path.join(folder, "gds", "sg13g2_stdcell.gds")
        lef = os.path.join(folder, "lef", "sg13g2_stdcell.lef")
    for path in (gds, lef):
        if not os.path.isfile(path):
            sys.exit(f"kit_cell: no file {path}")

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"kit_cell: no cell {name} in {gds}")
    unit = layout.dbu

    boundary = region(layout, cell, BOUNDARY).bbox()
    if boundary.empty():
        sys.exit(f"kit_cell: {name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")

    figures = {}
    figures["site_width"], figures["site_height"] = lef_site(lef, name)
    figures["boundary_left"] = boundary.left * unit
    figures["boundary_bottom"] = boundary.bottom * unit
    figures["boundary_right"] = boundary.right * unit
    figures["boundary_top"] = boundary.top * unit

    # full-width rails and taps
    metal1 = region(layout, cell, METAL1)
    activ = region(layout, cell, ACTIV)
    edges = (
        ("vss_rail", metal1, boundary.bottom),
        ("vdd_rail", metal1, boundary.top),
        ("ptap", activ, boundary.bottom),
        ("ntap", activ, boundary.top),
    )
    for key, shapes, y in edges:
        band = full_width_band(shapes, boundary.left, boundary.right, y)
        if band is None:
            sys.exit(f"kit_cell: {name} has no {key} across the cell at y = {y * unit:.3f}")
        figures[f"{key}_bottom"] = band[0] * unit
        figures[f"{key}_top"] = band[1] * unit

    nwell = region(layout, cell, NWELL).bbox()
    if nwell.empty():
        sys.exit(f"kit_cell: {name} has no NWell")
    extents(figures, "nwell", nwell, boundary, unit)

    # PMOS pSD, not the tap's
    implant = db.Box()
    for polygon in region(layout, cell, PSD).each():
        box = polygon.bbox()
        if not box.bottom <= boundary.bottom <= box.top:
            implant += box
    if implant.empty():
        sys.exit(f"kit_cell: {name} has no pSD over its PMOS")
    extents(figures, "psd", implant, boundary, unit)

    for key, value in figures.items():
        print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    main()
