# ABUTMENT ARRAYS
# Taps, one bias cell and buffers abutted at the fixed pitch, as instances of
# the cells' own GDS, with every port labelled in the top cell.
# Run: klayout -zz -r layout/array.py -rd name=ectile_array_3 -rd gds=build/gds
#        -rd output=build/gds/ectile_array_3.gds
# With -rd describe=1 it prints the placement and writes nothing; with
# -rd placement=FILE (lines "CELL X_UM") it checks that placement instead.

import klayout.db as db

TAP = "ectile_tap"
BIAS = "ectile_bias"
BUFFER = "ectile_cmlbuf_1"
X2 = "ectile_cmlbuf_2"
X4 = "ectile_cmlbuf_4"
X8 = "ectile_cmlbuf_8"
BUFFERS = (BUFFER, X2, X4, X8)
PITCH_UM = 0.48
BOUNDARY = (189, 4)
TEXT_PURPOSE = 25

# X1 count of each array.  SPAN of them share the bias cell's span between
# two taps: the most that LU.b as worded allows (tech/tie_reach.py, held by
# tests/array.test); the rest follow in a span of their own.
ARRAYS = {"ectile_array_3": 3}
SPAN = 2

# Rails, VBN and IREF are labelled once, on the bias cell, so the array is
# fed at that end and the far cells see the rails' resistance.
SHARED = ("VBN", "VDD", "VSS")

# The larger drives, cell by cell, each between two taps: X2 and X4
# together pass the five-X1 reach.  The X8 ties itself under VSS and stands
# beyond the bias cell, so that it is the tail farthest from the feed.
ROWS = {"ectile_array_2_4_8": (TAP, X2, TAP, X4, TAP, BIAS, TAP, X8, TAP)}


class Failure(Exception):
    pass


def option(key, default=None):
    value = globals().get(key, default)
    if value is None:
        raise Failure(f"array: -rd {key}=... is required")
    return value


# CELLS
def read_cells(layout, folder, cells):
    for cell_name in cells:
        path = f"{folder}/{cell_name}.gds"
        part = db.Layout()
        try:
            part.read(path)
        except RuntimeError as error:
            raise Failure(f"array: cannot read {path}: {error}")
        tops = [cell.name for cell in part.top_cells()]
        if tops != [cell_name]:
            raise Failure(f"array: {path} holds top cells {tops}, expected [{cell_name}]")
        if abs(part.dbu - layout.dbu) > 1e-12:
            raise Failure(f"array: {path} has dbu {part.dbu}, expected {layout.dbu}")
        layout.read(path)
    boundary = layout.layer(*BOUNDARY)
    widths = {}
    heights = set()
    for cell_name in cells:
        box = db.Region(layout.cell(cell_name).begin_shapes_rec(boundary)).bbox()
        if box.empty() or box.left != 0 or box.bottom != 0:
            raise Failure(f"array: {cell_name} has no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]} from the origin")
        widths[cell_name] = box.width()
        heights.add(box.height())
    if len(heights) != 1:
        raise Failure(f"array: row heights differ: {sorted(heights)} dbu")
    return widths


# PLACEMENT
def row_cells(name):
    if name in ARRAYS:
        rest = ARRAYS[name] - SPAN
        return [TAP, BIAS] + [BUFFER] * min(SPAN, ARRAYS[name]) + [TAP] + ([BUFFER] * rest + [TAP] if rest > 0 else [])
    if name in ROWS:
        return list(ROWS[name])
    raise Failure(f"array: unknown array {name}; known: {' '.join(sorted({**ARRAYS, **ROWS}))}")


def planned(name, widths):
    row = row_cells(name)
    placement = []
    x = 0
    for cell_name in row:
        placement.append((cell_name, x))
        x += widths[cell_name]
    return placement


def read_placement(path, layout):
    placement = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2 or fields[0] not in (TAP, BIAS) + BUFFERS:
                raise Failure(f"array: {path}:{number}: expected CELL X_UM, got {line.strip()!r}")
            try:
                x = round(float(fields[1]) / layout.dbu)
            except ValueError:
                raise Failure(f"array: {path}:{number}: {fields[1]!r} is no number")
            placement.append((fields[0], x))
    return placement


# Each cell starts where the one before it ends, on a whole pitch.
def check(placement, widths, dbu):
    pitch = round(PITCH_UM / dbu)
    if not placement or placement[0][0] != TAP or placement[-1][0] != TAP:
        raise Failure("array: a row starts and ends with a tap")
    # The rails and VBN are labelled on the bias cell alone.
    biases = sum(1 for cell_name, x in placement if cell_name == BIAS)
    if biases != 1:
        raise Failure(f"array: a row holds one bias cell, where it is fed, not {biases}")
    for cell_name, x in placement:
        if cell_name not in widths:
            raise Failure(f"array: {cell_name} is not a cell of this array")
    expected = 0
    for index, (cell_name, x) in enumerate(placement):
        if x > expected:
            raise Failure(f"array: gap of {(x - expected) * dbu:.3f} um before {cell_name} at index {index}")
        if x < expected:
            raise Failure(f"array: overlap of {(expected - x) * dbu:.3f} um at {cell_name}, index {index}")
        if x % pitch or widths[cell_name] % pitch:
            raise Failure(f"array: {cell_name} at index {index} is off the {PITCH_UM} um pitch")
        expected = x + widths[cell_name]
    return expected


# LABELS
def cell_labels(layout, cell_name):
    labels = []
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != TEXT_PURPOSE:
            continue
        for shape in layout.cell(cell_name).shapes(layer).each():
            if shape.is_text():
                labels.append((shape.text_string, layer, shape.text.trans.disp))
    return labels


def place(layout, name, placement):
    top = layout.create_cell(name)
    buffer_index = 0
    for cell_name, x in placement:
        top.insert(db.CellInstArray(layout.cell(cell_name).cell_index(), db.Trans(x, 0)))
        if cell_name in BUFFERS:
            buffer_index += 1
        for text, layer, disp in cell_labels(layout, cell_name):
            if cell_name in BUFFERS and text not in SHARED:
                label = f"{text}_{buffer_index}"
            elif cell_name == BIAS:
                label = text
            else:
                continue
            top.shapes(layer).insert(db.Text(label, db.Trans(disp + db.Vector(x, 0))))
    return top


# RUN
def main():
    name = option("name")
    layout = db.Layout()
    layout.dbu = 0.001
    if globals().get("placement"):
        row = read_placement(globals()["placement"], layout)
        widths = read_cells(layout, option("gds"), sorted({cell_name for cell_name, x in row}))
    else:
        widths = read_cells(layout, option("gds"), sorted(set(row_cells(name))))
        row = planned(name, widths)
    width = check(row, widths, layout.dbu)
    if globals().get("describe"):
        for cell_name, x in row:
            print(f"cell {cell_name} {x * layout.dbu:.3f} {widths[cell_name] * layout.dbu:.3f}")
        print(f"width {width * layout.dbu:.3f}")
        return
    output = option("output")
    top = place(layout, name, row)
    layout.write(output)
    drives = [cell_name.rsplit("_", 1)[1] for cell_name, x in row if cell_name in BUFFERS]
    print(f"array: {name}: {len(row)} cells, {width * layout.dbu:.3f} um wide, "
          f"buffers X{' X'.join(drives)} -> {output}")


main()
