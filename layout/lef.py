"""LEF abstract of a drawn cell, from its port labels and its metal."""

import klayout.db as db

# lef names and gds numbers of the kit's metals (libs.tech/klayout/tech/sg13g2.map)
METALS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25

DIRECTIONS = {"input", "output", "inout"}
USES = {"signal", "analog", "power", "ground"}


def write_lef(layout, cell, path, ports):
    """Write a LEF 5.8 abstract of cell to path.

    ports maps each port name to its direction and use, as in {"vcc": "inout power",
    "vtune": "input analog"}. Every port needs a text of its name on (metal, 25) over a pin
    shape on (metal, 2), both in cell itself; the PIN is that shape on its own metal. All other
    metal of the cell, its subcells included, is an obstruction.
    """
    dbu = layout.dbu
    outline = cell.bbox()
    pins = {name: find_pins(layout, cell, name) for name in ports}

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / dbu)} ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        # the geometry stays in the cell's own coordinates, as in the gds, and ORIGIN moves
        # its lower-left corner to 0,0
        f"  ORIGIN {number(-outline.left, dbu)} {number(-outline.bottom, dbu)} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {number(outline.width(), dbu)} BY {number(outline.height(), dbu)} ;",
    ]

    # pins
    for name, kind in ports.items():
        direction, use = parse_kind(name, kind)
        lines += [f"  PIN {name}", f"    DIRECTION {direction.upper()} ;", f"    USE {use.upper()} ;", "    PORT"]
        for metal, region in pins[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += shape_lines(region, dbu, "        ")
        lines += ["    END", f"  END {name}"]

    # obstructions
    obstructions = []
    for metal, gds in METALS.items():
        index = layout.find_layer(gds, DRAWING)
        if index is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(index)).merged()
        for regions in pins.values():
            if metal in regions:
                metal_region -= regions[metal]
        if metal_region.is_empty():
            continue
        obstructions.append(f"    LAYER {metal} ;")
        obstructions += shape_lines(metal_region, dbu, "      ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def find_pins(layout, cell, name):
    """Pin shapes of one port by metal, each under a text of the port's name."""
    found = {}
    for metal, gds in METALS.items():
        texts, shapes = layout.find_layer(gds, TEXT), layout.find_layer(gds, PIN)
        if texts is None:
            continue
        spots = [shape.text.trans.disp for shape in cell.shapes(texts).each(db.Shapes.STexts)
                 if shape.text.string == name]
        if not spots:
            continue
        candidates = db.Region(cell.shapes(shapes)).merged() if shapes is not None else db.Region()
        region = db.Region()
        for spot in spots:
            under = [polygon for polygon in candidates.each() if polygon.inside(db.Point(spot))]
            if not under:
                raise ValueError(f"{cell.name}: the label {name} on {metal} lies on no pin shape")
            region.insert(under)
        found[metal] = region.merged()
    if not found:
        raise ValueError(f"{cell.name}: port {name} has no label")
    return found


def parse_kind(name, kind):
    words = kind.lower().split()
    if len(words) != 2 or words[0] not in DIRECTIONS or words[1] not in USES:
        raise ValueError(f"port {name}: '{kind}' is not a direction and a use")
    return words


def shape_lines(region, dbu, indent):
    """Rectangles where the region is Manhattan, polygons where it is not."""
    lines = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if polygon.is_box():
            box = polygon.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(number(value, dbu) for value in corners)} ;")
        else:
            points = " ".join(f"{number(point.x, dbu)} {number(point.y, dbu)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def number(value, dbu):
    """Database units in microns, with no trailing zeros."""
    text = f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text
