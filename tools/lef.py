import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

MACRO = "iso_baseline"

# PORTS
PORTS = {
    "in": ("INPUT", "ANALOG"),
    "out": ("OUTPUT", "ANALOG"),
    "vref": ("INPUT", "ANALOG"),
    "code0": ("INPUT", "SIGNAL"),
    "code1": ("INPUT", "SIGNAL"),
    "code2": ("INPUT", "SIGNAL"),
    "init": ("INPUT", "SIGNAL"),
    "ibp": ("INPUT", "ANALOG"),
    "ibn": ("INPUT", "ANALOG"),
    "ibl": ("INPUT", "ANALOG"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}

# LAYERS
# Names from the sky130 technology LEF; GDS numbers from sky130A.map. Width and spacing in nm.
METALS = {
    "li1": (67, 170, 170),
    "met1": (68, 140, 140),
    "met2": (69, 140, 140),
    "met3": (70, 300, 300),
    "met4": (71, 300, 300),
    "met5": (72, 1600, 1600),
}
DRAWING = 20
TEXT_TYPES = (5, 16)  # label and pin


class AbstractError(Exception):
    pass


def schematic_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise AbstractError(f"{path}: no .subckt {name}")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def top_cell(layout, name):
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise AbstractError(f"expected the one top cell {name}, found {found}")
    return tops[0]


def metal_region(layout, cell, number):
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    found = {}
    for metal, (number, _, _) in METALS.items():
        for datatype in TEXT_TYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.setdefault(text.string.lower(), []).append((metal, text.trans.disp))
    return found


def shapes_under(layout, cell, number, point):
    """Drawn shapes on the layer that hold the point, the top cell's own ahead of its children's."""
    probe = db.Box(point, point).enlarged(1, 1)
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return db.Region()
    own = db.Region([shape.polygon for shape in cell.shapes(index).each_touching(probe) if shape.polygon])
    own = own.interacting(db.Region(probe))
    if not own.is_empty():
        return own.merged()
    return db.Region(cell.begin_shapes_rec_touching(index, probe)).interacting(db.Region(probe)).merged()


def pieces(region):
    """Rectangles, and polygons where an edge is not Manhattan."""
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            yield part.bbox() if part.is_box() else part


# ABSTRACT
def abstract(gds, schematic):
    layout = db.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise AbstractError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
    cell = top_cell(layout, MACRO)
    box = cell.bbox()

    ports = schematic_ports(schematic, MACRO)
    if sorted(ports) != sorted(PORTS):
        raise AbstractError(f"{schematic}: ports of {MACRO} are {' '.join(ports)}, the abstract knows {' '.join(PORTS)}")

    # PINS
    # Labels that name no port are inner nets (dif, ref, vcm and the like) and get no PIN.
    found = labels(layout, cell)
    pins = {}
    for port in ports:
        if port not in found:
            raise AbstractError(f"{gds}: port {port} has no label in the top cell")
        shapes = {}
        for metal, point in found[port]:
            under = shapes_under(layout, cell, METALS[metal][0], point)
            if under.is_empty():
                raise AbstractError(f"{gds}: the label {port} at {point.to_dtype(layout.dbu)} lies on no {metal}")
            shapes[metal] = shapes.get(metal, db.Region()) + under
        pins[port] = {metal: region.merged() for metal, region in shapes.items()}

    # OBSTRUCTIONS
    # Gaps narrower than two spacings and a wire are filled, since no route fits through them, and every pin
    # keeps a spacing of clear metal around it.
    blocked = {}
    for metal, (number, width, space) in METALS.items():
        region = metal_region(layout, cell, number).merged()
        if region.is_empty():
            continue
        fill = space + width // 2
        region = region.sized(fill).sized(-fill) & db.Region(box)
        for shapes in pins.values():
            if metal in shapes:
                region -= shapes[metal].sized(space)
        if not region.is_empty():
            blocked[metal] = region.merged()
    return box, pins, blocked


# LEF TEXT
def um(value):
    return f"{value / 1000:.3f}"


def shape_line(shape, indent):
    if isinstance(shape, db.Box):
        return f"{indent}RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;"
    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in shape.each_point())
    return f"{indent}POLYGON {points} ;"


def lef_text(box, pins, blocked):
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {MACRO}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {MACRO} ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]
    for port, shapes in pins.items():
        direction, use = PORTS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            if metal in shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += [shape_line(shape, "        ") for shape in pieces(shapes[metal])]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        if metal in blocked:
            lines.append(f"    LAYER {metal} ;")
            lines += [shape_line(shape, "      ") for shape in pieces(blocked[metal])]
    lines += ["  END", f"END {MACRO}", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the LEF abstract of {MACRO} from its GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("--schematic", type=Path, default=Path("cells") / f"{MACRO}.spice")
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"lef: {arguments.gds} is missing (make layout writes it)", file=sys.stderr)
        return 1
    try:
        box, pins, blocked = abstract(arguments.gds, arguments.schematic)
    except (AbstractError, OSError, RuntimeError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    arguments.lef.parent.mkdir(parents=True, exist_ok=True)
    arguments.lef.write_text(lef_text(box, pins, blocked))
    count = sum(1 for region in blocked.values() for _ in pieces(region))
    print(f"lef: {MACRO} {um(box.width())} by {um(box.height())} um, {len(pins)} pins, "
          f"{count} obstruction shapes on {' '.join(blocked)} -> {arguments.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
