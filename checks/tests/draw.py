import sys

import pya


def layer(layout, text):
    number, datatype = text.split("/")
    return layout.layer(int(number), int(datatype))


def points(layout, values):
    units = [round(float(value) / layout.dbu) for value in values]
    return [pya.Point(x, y) for x, y in zip(units[0::2], units[1::2])]


# Lines in um: cell NAME, box LAYER/DATATYPE X1 Y1 X2 Y2,
# polygon LAYER/DATATYPE X Y X Y ..., place CELL X Y
def draw(source, target):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = None
    with open(source) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                kind, values = words[0], words[1:]
                if kind == "cell" and len(values) == 1:
                    if layout.cell(values[0]) is not None:
                        raise ValueError(f"cell {values[0]} is drawn twice")
                    cell = layout.create_cell(values[0])
                elif cell is None:
                    raise ValueError("no cell line before it")
                elif kind == "box" and len(values) == 5:
                    lower, upper = points(layout, values[1:])
                    cell.shapes(layer(layout, values[0])).insert(pya.Box(lower, upper))
                elif kind == "polygon" and len(values) >= 7 and len(values) % 2:
                    cell.shapes(layer(layout, values[0])).insert(pya.Polygon(points(layout, values[1:])))
                elif kind == "place" and len(values) == 3:
                    child = layout.cell(values[0])
                    if child is None:
                        raise ValueError(f"no cell {values[0]} drawn before it")
                    offset = points(layout, values[1:])[0]
                    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(offset)))
                else:
                    raise ValueError("not a cell, box, polygon or place line")
            except ValueError as error:
                raise ValueError(f"{source}:{number}: {error}: {line.strip()}")
    layout.write(target)


try:
    draw(cases, gds)
except Exception as error:
    print(f"draw: {error}", file=sys.stderr)
    sys.exit(1)
sys.exit(0)
