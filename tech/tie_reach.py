# LU.B AS ITS WORDING READS
# "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie
# is 20.00 um": every point of N+ active must lie within LU.b of a ptap.
# The kit's deck flags an N+ active only where no part of it comes near a
# ptap (study/tap_reach.txt), so a long or far diffusion passes it; this
# check reads every portion.
#
# Run: klayout -zz -r tech/tie_reach.py -rd gds=FILE [-rd top=CELL]
# Prints name = value lines and one "far = X Y" line per N+ portion beyond
# the reach (the centre of its box, um).  Exit 0 when there is none, 1 when
# there is, 2 when the check cannot run.
#
# The ptaps grow by a 256-sided polygon inside the circle of LU.b, whose
# inner radius is LU.b less 1.5 nm, so a portion within that of the limit
# is flagged too; no portion beyond the limit passes.
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

SIDES = 256


class Failure(Exception):
    pass


# KIT LAYERS AND RULE
def deck_folder():
    if not os.environ.get("PDK_ROOT"):
        raise Failure("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    if not folder.is_dir():
        raise Failure(f"kit DRC rule decks {folder} are missing")
    return folder


def deck_layers(folder):
    text = (folder / "layers_def.drc").read_text(encoding="utf-8")
    layers = {}
    for name in ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block"):
        match = re.search(rf"^{name}\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)
        if not match:
            raise Failure(f"layers_def.drc has no {name}")
        layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


def deck_rule(folder):
    table = json.loads((folder / "sg13g2_tech_default.json").read_text(encoding="utf-8"))
    value = table.get("drc_rules", {}).get("LU_b")
    if not isinstance(value, (int, float)) or value <= 0:
        raise Failure("sg13g2_tech_default.json has no usable LU_b")
    return float(value)


# LAYOUT
def read_top(path, top_name):
    if not Path(path).is_file():
        raise Failure(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise Failure(f"{path} is unreadable: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise Failure(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"{path} holds {len(tops)} top cells; name one with -rd top=")
    return layout, tops[0]


# The deck's derivations (ihp-sg13g2.drc): pwell is the chip less
# PWell:block and NWell, ptap is pSD active in it, and N+ active is active
# outside pSD and nSD:block in it.
def regions(layout, top, layers):
    def layer(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()

    chip = db.Region(top.bbox())
    pwell = chip - layer("pwell_block") - layer("nwell_drw")
    activ = layer("activ_drw")
    psd = layer("psd_drw")
    ptap = (activ & psd) & pwell
    nact = (activ - (psd + layer("nsd_block"))) & pwell
    return ptap, nact


def circle(radius_dbu):
    # vertices on the circle; the sides then lie inside it
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                                round(radius_dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def far_portions(layout, ptap, nact, reach_um):
    reach = db.Region()
    for polygon in ptap.each():
        reach.insert(polygon.minkowski_sum(circle(reach_um / layout.dbu), False))
    beyond = nact - reach.merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in beyond.each()]


# MAIN
def main():
    path = globals().get("gds")
    if not path:
        raise Failure("-rd gds=FILE is required")
    folder = deck_folder()
    layers = deck_layers(folder)
    lu_b = deck_rule(folder)
    layout, top = read_top(path, globals().get("top"))
    ptap, nact = regions(layout, top, layers)
    if nact.is_empty():
        raise Failure(f"{top.name} holds no N+ active")
    if ptap.is_empty():
        raise Failure(f"{top.name} holds no ptap")
    boxes = far_portions(layout, ptap, nact, lu_b)
    print(f"tie_reach: {top.name} in {path}")
    print(f"lu_b_um = {lu_b:g}")
    print(f"ptaps = {ptap.count()}")
    print(f"nact = {nact.count()}")
    print(f"far_portions = {len(boxes)}")
    for box in sorted(boxes, key=lambda b: (b.center().x, b.center().y)):
        print(f"far = {box.center().x:.3f} {box.center().y:.3f}")
    if boxes:
        print(f"tie_reach: {len(boxes)} N+ portions of {top.name} lie beyond LU.b of every ptap")
    return 1 if boxes else 0


if __name__ == "__main__":
    try:
        code = main()
    except Failure as error:
        print(f"tie_reach: {error}", file=sys.stderr)
        code = 2
    sys.exit(code)
