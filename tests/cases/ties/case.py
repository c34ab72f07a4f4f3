# Write one test layout for tech/tie_reach.py.
# Run: klayout -zz -r tests/cases/ties/case.py -rd output=FILE -rd boxes="LAYER X0 Y0 X1 Y1;..."
# LAYER is ptap (Activ under pSD) or nact (Activ alone); corners in um.
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ties_case")
activ = layout.layer(*ACTIV)
psd = layout.layer(*PSD)
for entry in globals()["boxes"].split(";"):
    kind, *corners = entry.split()
    box = db.DBox(*map(float, corners))
    top.shapes(activ).insert(box)
    if kind == "ptap":
        top.shapes(psd).insert(box.enlarged(0.03, 0.03))
    elif kind != "nact":
        raise SystemExit(f"case: unknown kind {kind}")
layout.write(globals()["output"])
