# DEF TO GDS
# The way ORFS's util/def2stream.py does it: read the routed DEF with the
# technology LEF and the cell LEFs, empty each cell that the DEF made from
# its LEF, and read the cell's own GDS into it.
#   klayout -zz -r block/def2gds.py -rd def=... -rd lefs="..." -rd gds="..." \
#       -rd map=... -rd top=... -rd out=...
# The kit's layer map gives wires datatype 0, pins datatype 2 and pin
# labels datatype 25, as build/gds/ectile_cmlbuf_1.gds has them.

import os
import sys

import pya


def fail(message):
    print(f"[ERROR] def2gds: {message}")
    sys.exit(1)


def argument(name):
    value = globals().get(name, "")
    if not value:
        fail(f"no -rd {name}")
    return value


def convert():
    # The LEF/DEF reader takes relative paths from the DEF's folder.
    source, top_name, target = argument("def"), argument("top"), argument("out")
    lefs = [os.path.abspath(path) for path in argument("lefs").split()]
    cells = argument("gds").split()
    for path in [source, argument("map"), *lefs, *cells]:
        if not os.path.isfile(path):
            fail(f"{path} is missing")

    # READ THE DEF
    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.abspath(argument("map"))
    config.read_lef_with_def = False
    config.lef_files = lefs
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_lef_pins = False
    config.produce_via_geometry = True
    config.produce_pins = True
    config.produce_labels = True
    config.produce_net_names = False
    config.produce_inst_names = False
    layout = pya.Layout()
    layout.read(source, options)
    top = layout.cell(top_name)
    if top is None:
        fail(f"{source} has no design {top_name}")

    # EMPTY THE LEF CELLS
    # Via cells that the DEF reader made keep their shapes.
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()

    # READ THE CELLS' GDS
    for path in cells:
        layout.read(path)

    # TOP ONLY
    result = pya.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    errors = 0
    for cell in result.each_cell():
        if cell.is_empty():
            print(f"[ERROR] def2gds: cell {cell.name} has no GDS")
            errors += 1
    if errors:
        sys.exit(1)
    labels = sum(1 for layer in result.layer_indexes() for shape in result.top_cell().shapes(layer).each() if shape.is_text())
    if labels == 0:
        fail("the block has no pin label")
    result.write(target)
    print(f"def2gds: {target} with {sum(1 for _ in result.each_cell())} cells and {labels} pin labels")


convert()
