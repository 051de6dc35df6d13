# ==============================================================================
# abstract_cases.py : test layouts for the abstract LEF writer
# ==============================================================================

import os
import sys

import klayout.db as db

CELL = "abstract_case"
PORTS = "inp outp en vdd vss"

# ------------------------------------------------------------------------------
# Drawing (um)
# ------------------------------------------------------------------------------
# A 30 by 20 um macro with five pins on five metals, one leaf with its own
# boundary and label, and inner metal in both cells. Metal5 and TopMetal2
# stay empty.

PINS = [  # name, metal, pin rectangle, wire of drawn metal beneath
    ("inp",  10,  (0, 9.8, 1, 10.2),    (0, 9.8, 8, 10.2)),
    ("outp", 30,  (29, 4.8, 30, 5.2),   (20, 4.8, 30, 5.2)),
    ("en",   8,   (14.8, 0, 15.2, 1),   (14.8, 0, 15.2, 3)),
    ("vdd",  50,  (4, 19, 6, 20),       (4, 12, 6, 20)),
    ("vss",  126, (20, 17, 26, 20),     (20, 12, 26, 20)),
]
LEAF_METAL = [  # metal, rectangle in the leaf, which is placed at (8, 3)
    (8,  (0.5, 0.5, 10, 1)),
    (10, (0.5, 0.5, 1, 8)),
    (30, (2, 3, 11, 3.4)),
    (50, (3, 5, 3.4, 8.5)),
]
TOP_METAL = [(8, (2, 2, 6, 2.5))]

# one change each, with the failure that it must cause
VARIANTS = {
    "ok":          [],
    "stray_label": [("label", 30, "outp", (15, 6.2))],
    "extra_pin":   [("pin", 67, "rdy", (0, 15, 1, 15.4))],
    "two_metals":  [("pin", 30, "inp", (0, 12, 1, 12.4))],
}


def draw(variant):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    leaf = layout.create_cell("abstract_leaf")

    def box(cell, number, datatype, rect):
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*rect))

    def label(cell, number, name, x, y):
        cell.shapes(layout.layer(number, 25)).insert(db.DText(name, x, y))

    # leaf
    box(leaf, 189, 4, (0, 0, 12, 9))
    for number, rect in LEAF_METAL:
        box(leaf, number, 0, rect)
    label(leaf, 10, "inner", 0.75, 4)
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(8, 3))))

    # top cell
    box(top, 189, 4, (0, 0, 30, 20))
    for number, rect in TOP_METAL:
        box(top, number, 0, rect)
    for name, number, pin, wire in PINS:
        box(top, number, 0, wire)
        box(top, number, 2, pin)
        label(top, number, name, (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)

    for kind, number, name, where in VARIANTS[variant]:
        if kind == "pin":
            box(top, number, 0, where)
            box(top, number, 2, where)
            where = ((where[0] + where[2]) / 2, (where[1] + where[3]) / 2)
        label(top, number, name, *where)
    return layout, top


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def main(folder):
    os.makedirs(folder, exist_ok=True)
    for variant in VARIANTS:
        layout, top = draw(variant)
        layout.write(os.path.join(folder, f"abstract_{variant}.gds"))

        # every drawn metal shape, flattened, for the cover check
        if variant == "ok":
            with open(os.path.join(folder, "abstract_ok.shapes"), "w") as out:
                for number in sorted({entry[1] for entry in PINS} | {entry[0] for entry in LEAF_METAL + TOP_METAL}):
                    shapes = top.begin_shapes_rec(layout.find_layer(number, 0))
                    while not shapes.at_end():
                        rect = shapes.shape().dbbox().transformed(shapes.dtrans())
                        out.write(f"{number} {rect.left:g} {rect.bottom:g} {rect.right:g} {rect.top:g}\n")
                        shapes.next()

    for name, ports in (("ok", PORTS), ("no_pin", PORTS + " clk")):
        with open(os.path.join(folder, f"abstract_{name}.spice"), "w") as out:
            out.write(f"* abstract_{name}.spice : ports of the test macro\n\n.subckt {CELL} {ports}\n.ends {CELL}\n")


if __name__ == "__main__":
    main(sys.argv[1])
