# ==============================================================================
# latchup_cases.py : test layouts for the LU.b script
# ==============================================================================

import os
import sys

import klayout.db as db

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)

# ------------------------------------------------------------------------------
# Drawing (um)
# ------------------------------------------------------------------------------
# An N+ Activ strip 30 um by 1 um in a leaf cell placed at (10, 5), so that
# it runs from x = 10 to 40, and 1 um ties of P+ Activ with one contact,
# 0.7 um from either end.

STRIP = (0, 0, 30, 1)
LEFT_TIE = (8.3, 5, 9.3, 6)
RIGHT_TIE = (40.7, 5, 41.7, 6)

CASES = {                 # ties (box, contacted), strip in a well, strip drawn
    "ok":         ([(LEFT_TIE, True), (RIGHT_TIE, True)], False, True),
    "one_tie":    ([(LEFT_TIE, True)], False, True),
    "no_contact": ([(LEFT_TIE, True), (RIGHT_TIE, False)], False, True),
    "in_well":    ([], True, True),
    "no_tie":     ([], False, True),
    "no_activ":   ([], False, False),
}


def draw(ties, in_well, strip):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("latchup_case")
    leaf = layout.create_cell("latchup_leaf")

    def box(cell, layer, rect):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*rect))

    if strip:
        box(leaf, ACTIV, STRIP)
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(10, 5))))
    if in_well:
        box(top, NWELL, (8, 3, 42, 8))
    for (x1, y1, x2, y2), contacted in ties:
        box(top, ACTIV, (x1, y1, x2, y2))
        box(top, PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))
        if contacted:
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            box(top, CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
    return layout


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, case in CASES.items():
        draw(*case).write(os.path.join(folder, f"latchup_{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
