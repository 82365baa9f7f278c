"""Floorplan SVG of the built sky130 tile (floorplan.py TILE.mag OUT.svg)"""
import argparse
import os
import re
import sys

import klayout.db as db

REPOSITORY = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DEFAULT_TABLE = os.path.join(REPOSITORY, "sizer", "boosted_opamp.topology")

# lambda in um of the Magic technologies on this machine
LAMBDA = {"sky130A": 0.01, "sky130B": 0.01}

# drawing
SCALE = 4.0
MARGIN_LEFT = 70.0
MARGIN_RIGHT = 20.0
MARGIN_TOP = 34.0
MARGIN_BOTTOM = 64.0
FONT = 9.0
LINE = 11.0
CHARACTER = 0.7 * FONT

KINDS = {
    "transistor": {"fill": "#dae8f5", "stroke": "#3d6f9e", "legend": "transistor cell"},
    "compensation": {"fill": "#fbe4cc", "stroke": "#b45f06", "legend": "Cc unit"},
    "booster_compensation": {"fill": "#dcedd5", "stroke": "#38761d", "legend": "Cgb cell"},
}
MIM_FILL = "#6b4f1d"
CHANNEL_FILL = "#8e5aa8"
PIN_FILL = "#c0392b"


class FloorplanError(Exception):
    pass


def number(value):
    text = f"{value:.1f}"
    if text.endswith(".0"):
        text = text[:-2]
    return "0" if text == "-0" else text


def escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;").replace('"', "&quot;")


# place lines and capacitor roles
def read_table(path):
    if not os.path.isfile(path):
        raise FloorplanError(f"{path}: topology table not found")
    placements = []
    capacitors = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "place":
                if len(words) < 3:
                    raise FloorplanError(f"{path}: a place line needs a cell and a device: '{line.strip()}'")
                placements.append({"cell": words[1], "devices": words[2:]})
            elif words[0] == "capacitor":
                if len(words) < 3:
                    raise FloorplanError(f"{path}: a capacitor line needs a name and a role: '{line.strip()}'")
                capacitors[words[1]] = words[2]
    if not placements:
        raise FloorplanError(f"{path}: no place lines")
    for placement in placements:
        role = capacitors.get(placement["devices"][0], "transistor")
        if role not in KINDS:
            raise FloorplanError(f"{path}: capacitor {placement['devices'][0]} has the role {role}, which has no colour")
        placement["kind"] = role
    return placements


# technology, scale, use ids and pins of the .mag text
def read_magic_text(path):
    with open(path, "rb") as handle:
        raw = handle.read()
    try:
        lines = raw.decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise FloorplanError(f"{path}: not a Magic layout (not text)")
    if not lines or lines[0].strip() != "magic":
        raise FloorplanError(f"{path}: not a Magic layout (no 'magic' first line)")
    text = {"tech": None, "magscale": (1, 1), "uses": [], "pins": []}
    use = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] == "tech" and len(words) == 2:
            text["tech"] = words[1]
        elif words[0] == "magscale" and len(words) == 3:
            text["magscale"] = (int(words[1]), int(words[2]))
        elif words[0] == "use":
            if len(words) != 3:
                raise FloorplanError(f"{path}:{index + 1}: a use line without an instance id: '{line}'")
            use = {"cell": words[1], "id": words[2], "offset": None}
            text["uses"].append(use)
        elif words[0] == "array" and use is not None:
            raise FloorplanError(f"{path}:{index + 1}: arrayed use {use['id']} is not drawn by this script")
        elif words[0] == "transform" and use is not None:
            if len(words) != 7:
                raise FloorplanError(f"{path}:{index + 1}: a transform line that is not read: '{line}'")
            use["offset"] = (int(words[3]), int(words[6]))
            use = None
        elif words[0] == "port" and index > 0 and lines[index - 1].startswith("rlabel "):
            text["pins"].append(lines[index - 1].split()[-1])
    if text["tech"] not in LAMBDA:
        raise FloorplanError(f"{path}: technology {text['tech']} has no known lambda")
    for use in text["uses"]:
        if use["offset"] is None:
            raise FloorplanError(f"{path}: use {use['id']} has no transform line")
    return text


def read_layout(path, lambda_um):
    options = db.LoadLayoutOptions()
    options.mag_lambda = lambda_um
    options.mag_dbu = 0.001
    options.mag_library_paths = [os.path.dirname(os.path.abspath(path))]
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise FloorplanError(f"{path}: KLayout could not read it ({str(error).split(' in Layout.read')[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def layer_index(layout, name):
    for index in layout.layer_indexes():
        if layout.get_info(index).name == name:
            return index
    return None


# KLayout's MAG reader drops the use ids, so each instance is matched to its
# use line by cell and offset
def instances(path, layout, top, text):
    unit = LAMBDA[text["tech"]] * text["magscale"][0] / text["magscale"][1]
    by_offset = {}
    for use in text["uses"]:
        key = (use["cell"], round(use["offset"][0] * unit / layout.dbu), round(use["offset"][1] * unit / layout.dbu))
        if key in by_offset:
            raise FloorplanError(f"{path}: uses {by_offset[key]} and {use['id']} of {use['cell']} lie on one another")
        by_offset[key] = use["id"]
    found = {}
    for instance in top.each_inst():
        cell = instance.cell
        if cell.is_ghost_cell() or cell.bbox().empty():
            raise FloorplanError(f"{path}: cell {cell.name} is empty or missing; its .mag must lie beside the tile")
        if instance.is_regular_array():
            raise FloorplanError(f"{path}: arrayed instance of {cell.name} is not drawn by this script")
        displacement = instance.trans.disp
        key = (cell.name, displacement.x, displacement.y)
        if key not in by_offset:
            raise FloorplanError(f"{path}: an instance of {cell.name} at {displacement} matches no use line")
        box = instance.dbbox()
        found[by_offset.pop(key)] = {"cell": cell.name, "box": (box.left, box.bottom, box.right, box.top)}
    if not found:
        raise FloorplanError(f"{path}: the layout places no instances")
    if by_offset:
        raise FloorplanError(f"{path}: use lines that KLayout did not place: {', '.join(sorted(by_offset.values()))}")
    return found


# instances onto the table's placements (CELL_DEVICE or CELL_DEVICE_UNIT)
def assign(path, table_path, placements, found):
    firsts = {(placement["cell"], placement["devices"][0]): placement for placement in placements}
    for placement in placements:
        placement["units"] = []
    for name in sorted(found):
        cell = found[name]["cell"]
        rest = name[len(cell) + 1:] if name.startswith(cell + "_") else ""
        match = re.fullmatch(r"(.+)_(\d+)", rest)
        if (cell, rest) in firsts:
            device, unit = rest, 0
        elif match and (cell, match.group(1)) in firsts:
            device, unit = match.group(1), int(match.group(2))
        else:
            raise FloorplanError(f"{path}: instance {name} of {cell} matches no place line of {table_path}")
        firsts[(cell, device)]["units"].append((unit, found[name]["box"]))
    for placement in placements:
        if not placement["units"]:
            raise FloorplanError(
                f"{path}: {table_path} places {placement['cell']} with {placement['devices'][0]}, which the layout does not")
        placement["units"].sort()


def outlines(region):
    shapes = []
    for polygon in region.each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        start = points.index(min(points))
        shapes.append(points[start:] + points[:start])
    return sorted(shapes)


def wrap(words, width):
    lines = []
    for word in words:
        if lines and (len(lines[-1]) + 1 + len(word)) * CHARACTER <= width:
            lines[-1] += " " + word
        else:
            lines.append(word)
    return lines


def nice_length(limit):
    length = 1.0
    while length * 10 <= limit:
        length *= 10
    for factor in (5, 2, 1):
        if length * factor <= limit:
            return length * factor
    return length


def render(tile_name, source_name, layout, top, placements, pins):
    dbu = layout.dbu
    tile = top.bbox()
    left, bottom, right, upper = tile.left * dbu, tile.bottom * dbu, tile.right * dbu, tile.top * dbu
    width_um = right - left
    height_um = upper - bottom
    width = MARGIN_LEFT + width_um * SCALE + MARGIN_RIGHT
    height = MARGIN_TOP + height_um * SCALE + MARGIN_BOTTOM

    def x_of(x):
        return MARGIN_LEFT + (x - left) * SCALE

    def y_of(y):
        return MARGIN_TOP + (upper - y) * SCALE

    def rect(box, style):
        x0, y0, x1, y1 = box
        return (f'<rect x="{number(x_of(x0))}" y="{number(y_of(y1))}" width="{number((x1 - x0) * SCALE)}" '
                f'height="{number((y1 - y0) * SCALE)}" {style}/>')

    def path(points):
        steps = " ".join(f"{number(x_of(x * dbu))},{number(y_of(y * dbu))}" for x, y in points)
        return f'<path d="M{steps}Z"/>'

    out = [
        f"<!-- Generated by tools/floorplan.py from the built layout {escape(source_name)}; do not edit. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{number(width)}" height="{number(height)}" '
        f'viewBox="0 0 {number(width)} {number(height)}" font-family="sans-serif" font-size="{number(FONT)}">',
        f'<rect x="0" y="0" width="{number(width)}" height="{number(height)}" fill="#ffffff"/>',
        f'<text x="{number(MARGIN_LEFT)}" y="20" font-size="12" font-weight="bold">'
        f"{escape(tile_name)}, {width_um:.2f} um x {height_um:.2f} um</text>",
    ]

    # tile outline
    out.append(rect((left, bottom, right, upper), 'fill="#f7f7f7" stroke="#000000" stroke-width="1"'))

    # one group of the merged outlines of some shapes
    def merged_group(shapes, fill, opacity, title):
        region = db.Region(shapes)
        region.merge()
        return ([f'<g fill="{fill}" fill-opacity="{opacity}"><title>{escape(title)}</title>']
                + [path(points) for points in outlines(region)] + ["</g>"])

    # channel metal2 of the tile itself
    metal2 = layer_index(layout, "metal2")
    if metal2 is not None:
        out.extend(merged_group(top.shapes(metal2), CHANNEL_FILL, "0.45", "metal2 tracks"))

    # placements
    for placement in placements:
        style = KINDS[placement["kind"]]
        title = " ".join([placement["cell"]] + placement["devices"])
        boxes = [box for _, box in placement["units"]]
        x0 = min(box[0] for box in boxes)
        y0 = min(box[1] for box in boxes)
        x1 = max(box[2] for box in boxes)
        y1 = max(box[3] for box in boxes)
        out.append(f"<g><title>{escape(title)}</title>")
        for box in boxes:
            out.append(rect(box, f'fill="{style["fill"]}" stroke="{style["stroke"]}" stroke-width="0.8"'))
        if len(boxes) > 1:
            out.append(rect((x0, y0, x1, y1), f'fill="none" stroke="{style["stroke"]}" stroke-width="1.6"'))
        cell_line = placement["cell"] if len(boxes) == 1 else f"{len(boxes)} x {placement['cell']}"
        lines = wrap(placement["devices"], (x1 - x0) * SCALE - 6)
        centre_x = x_of((x0 + x1) / 2)
        first_y = y_of((y0 + y1) / 2) - (len(lines) + 1) * LINE / 2 + LINE * 0.8
        out.append(f'<text x="{number(centre_x)}" text-anchor="middle">')
        for index, line in enumerate(lines):
            out.append(f'<tspan x="{number(centre_x)}" y="{number(first_y + index * LINE)}" '
                       f'font-weight="bold">{escape(line)}</tspan>')
        out.append(f'<tspan x="{number(centre_x)}" y="{number(first_y + len(lines) * LINE)}" '
                   f'fill="#555555">{escape(cell_line)}</tspan>')
        out.append("</text></g>")

    # MIM plates, drawn over the cells that hold them
    mimcap = layer_index(layout, "mimcap")
    if mimcap is not None:
        out.extend(merged_group(top.begin_shapes_rec(mimcap), MIM_FILL, "0.22", "MIM capacitor (mimcap)"))

    # Pins near the left edge are a few tenths of a um apart, so their names
    # go in a column in the margin with leaders to the marks
    column = sorted((pin for pin in pins if pin[1] - left < 5.0), key=lambda pin: (-pin[2], pin[0]))
    if column:
        spacing = LINE + 1
        middle = sum(y_of(pin[2]) for pin in column) / len(column)
        start = middle - (len(column) - 1) * spacing / 2
    out.append(f'<g font-size="{number(FONT)}">')
    for index, (name, x, y) in enumerate(column):
        label_y = start + index * spacing
        out.append(f'<polyline points="{number(x_of(x))},{number(y_of(y))} {number(MARGIN_LEFT - 8)},{number(y_of(y))} '
                   f'{number(MARGIN_LEFT - 14)},{number(label_y)}" fill="none" stroke="{PIN_FILL}" stroke-width="0.6"/>')
        out.append(f'<text x="{number(MARGIN_LEFT - 17)}" y="{number(label_y + 3)}" text-anchor="end" '
                   f'fill="{PIN_FILL}">{escape(name)}</text>')
    for name, x, y in sorted(pins):
        out.append(f'<circle cx="{number(x_of(x))}" cy="{number(y_of(y))}" r="2" fill="{PIN_FILL}"><title>pin {escape(name)}</title></circle>')
        if (name, x, y) not in column:
            out.append(f'<text x="{number(x_of(x) + 4)}" y="{number(y_of(y) - 3)}" fill="{PIN_FILL}">{escape(name)}</text>')
    out.append("</g>")

    # scale bar and legend
    bar = nice_length(width_um / 6)
    bar_y = MARGIN_TOP + height_um * SCALE + 24
    out.append(f'<g stroke="#000000" stroke-width="1.2" fill="none">'
               f'<polyline points="{number(MARGIN_LEFT)},{number(bar_y - 4)} {number(MARGIN_LEFT)},{number(bar_y)} '
               f'{number(MARGIN_LEFT + bar * SCALE)},{number(bar_y)} {number(MARGIN_LEFT + bar * SCALE)},{number(bar_y - 4)}"/></g>')
    out.append(f'<text x="{number(MARGIN_LEFT + bar * SCALE / 2)}" y="{number(bar_y + 12)}" text-anchor="middle">'
               f"{number(bar)} um</text>")
    entries = [(KINDS[kind]["fill"], KINDS[kind]["stroke"], "1", KINDS[kind]["legend"]) for kind in KINDS]
    entries += [(MIM_FILL, "none", "0.22", "MIM plate"), (CHANNEL_FILL, "none", "0.45", "metal2 track")]
    legend_x = MARGIN_LEFT + bar * SCALE + 40
    for fill, stroke, opacity, label in entries:
        out.append(f'<rect x="{number(legend_x)}" y="{number(bar_y - 8)}" width="14" height="10" fill="{fill}" '
                   f'fill-opacity="{opacity}" stroke="{stroke}"/>')
        out.append(f'<text x="{number(legend_x + 18)}" y="{number(bar_y + 1)}">{escape(label)}</text>')
        legend_x += 18 + len(label) * CHARACTER + 22
    out.append(f'<circle cx="{number(legend_x + 7)}" cy="{number(bar_y - 3)}" r="2" fill="{PIN_FILL}"/>')
    out.append(f'<text x="{number(legend_x + 18)}" y="{number(bar_y + 1)}">pin</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def floorplan(path, table_path):
    if not os.path.isfile(path):
        raise FloorplanError(f"{path}: no such file")
    placements = read_table(table_path)
    text = read_magic_text(path)
    layout, top = read_layout(path, LAMBDA[text["tech"]])
    found = instances(path, layout, top, text)
    assign(path, table_path, placements, found)

    pins = []
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, shape.text_dpos)
    for name in text["pins"]:
        if name not in labels:
            raise FloorplanError(f"{path}: pin {name} has no label that KLayout read")
        pins.append((name, labels[name].x, labels[name].y))
    if not pins:
        raise FloorplanError(f"{path}: the layout has no pins")
    return render(top.name, os.path.basename(path), layout, top, placements, pins)


def main():
    parser = argparse.ArgumentParser(description="Floorplan SVG of a built Magic tile")
    parser.add_argument("layout")
    parser.add_argument("svg")
    parser.add_argument("--topology", default=DEFAULT_TABLE)
    arguments = parser.parse_args()
    try:
        picture = floorplan(arguments.layout, arguments.topology)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    with open(arguments.svg, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
