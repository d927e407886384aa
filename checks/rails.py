import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import pya

ROW = 3.78
RAIL_HALF_WIDTH = 0.22
METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PURPOSES = ["drawing", "pin"]
BOUNDARY = "prBoundary.boundary"
GDS_HEADER = b"\x00\x06\x00\x02"


class Refusal(Exception):
    pass


def argument(name):
    value = globals().get(name)
    if value is None or value == "":
        raise Refusal(f"no {name} given, use -rd {name}=...")
    return value


def kit_layers():
    root = os.environ.get("PDK_ROOT", "")
    if root == "":
        raise Refusal("PDK_ROOT is not set, so the kit's layer properties can't be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


# LAYER NUMBERS

def layer_numbers(path, wanted):
    if not os.path.isfile(path):
        raise Refusal(f"no layer properties file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise Refusal(f"{path}: {error}")

    numbers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        if name not in wanted:
            continue
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise Refusal(f"{path}: cannot read the source '{source}' of {name}")
        pair = (int(match.group(1)), int(match.group(2)))
        if numbers.get(name, pair) != pair:
            raise Refusal(f"{path}: {name} is given twice with different numbers")
        numbers[name] = pair

    for name in wanted:
        if name not in numbers:
            raise Refusal(f"{path} has no layer {name}")
    return numbers


# LAYOUT

def read_layout(path):
    if not os.path.isfile(path):
        raise Refusal(f"no GDS file {path}")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise Refusal(f"{path} is not a GDS file, it does not begin with a HEADER record")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Refusal(f"{path}: {error}")
    return layout


def micrometres(units, dbu):
    digits = max(3, -math.floor(math.log10(dbu) + 1e-9))
    return f"{units * dbu:.{digits}f}"


def in_units(value, dbu, what):
    units = round(value / dbu)
    if abs(units * dbu - value) > 1e-9:
        raise Refusal(f"the {what} of {value} um is not a whole number of database units ({dbu} um)")
    return units


def boundary_box(layout, cell, pair):
    index = layout.find_layer(*pair)
    shapes = [] if index is None else list(cell.shapes(index).each())
    if len(shapes) != 1:
        raise Refusal(f"{cell.name} has {len(shapes)} {BOUNDARY} shapes on {pair[0]}/{pair[1]}, not one")
    polygon = shapes[0].polygon
    if polygon is None or not polygon.is_box():
        raise Refusal(f"the {BOUNDARY} of {cell.name} is not a rectangle")
    return polygon.bbox()


# RAIL BANDS

def bands(layout, cell, boundary):
    row = in_units(ROW, layout.dbu, "row height")
    half = in_units(RAIL_HALF_WIDTH, layout.dbu, "rail half-width")
    if boundary.height() <= 0 or boundary.height() % row:
        raise Refusal(f"{cell.name} is {micrometres(boundary.height(), layout.dbu)} um high, "
                      f"not a whole number of {ROW} um rows")

    # The bands run past the boundary to the cell's full extent, because
    # metal beyond the sides lies over the rails of the next cell.
    extent = cell.bbox() + boundary
    found = []
    for step in range(boundary.height() // row + 1):
        centre = boundary.bottom + step * row
        band = pya.Region(pya.Box(extent.left, centre - half, extent.right, centre + half))
        found.append((centre, band))
    return found


def shapes_over(layout, cell, pair, rails):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            polygon = polygon.transformed(shapes.trans())
            region = pya.Region(polygon)
            centres = [centre for centre, band in rails if (region & band).area() > 0]
            if centres:
                found.append((polygon.bbox(), centres))
        shapes.next()
    return sorted(found, key=lambda item: (item[0].bottom, item[0].left, item[0].top, item[0].right))


# CHECK

def main():
    path = argument("gds")
    name = argument("cell")
    wanted = [f"{metal}.{purpose}" for metal in METALS for purpose in PURPOSES]
    numbers = layer_numbers(globals().get("layers") or kit_layers(), wanted + [BOUNDARY])

    layout = read_layout(path)
    cell = layout.cell(name)
    if cell is None:
        raise Refusal(f"{path} has no cell {name}")
    rails = bands(layout, cell, boundary_box(layout, cell, numbers[BOUNDARY]))

    um = lambda units: micrometres(units, layout.dbu)
    count = 0
    for layer in wanted:
        number, datatype = numbers[layer]
        for box, centres in shapes_over(layout, cell, numbers[layer], rails):
            count += 1
            heights = ", ".join(um(centre) for centre in centres)
            print(f"{name}: {layer} {number}/{datatype} box {um(box.left)} {um(box.bottom)} "
                  f"{um(box.right)} {um(box.top)} lies over the rail at y = {heights}")

    if count:
        shapes = "1 shape of Metal2 or above lies" if count == 1 else f"{count} shapes of Metal2 or above lie"
        print(f"{name}: {shapes} over the rails")
        return 1
    print(f"{name}: no Metal2 or higher metal over the {len(rails)} rails")
    return 0


try:
    status = main()
except Refusal as error:
    print(f"rails: {error}", file=sys.stderr)
    status = 2
except Exception as error:
    print(f"rails: crashed: {type(error).__name__}: {error}", file=sys.stderr)
    status = 2
sys.stdout.flush()
sys.stderr.flush()
sys.exit(status)
