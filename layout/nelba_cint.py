# ==============================================================================
# nelba_cint.py : integrating capacitor layout from the kit's MIM PCell
# ==============================================================================

import os

from rows import LAYERS, ROOT, TAP, TEXT_LAYERS, Canvas, Kit, kit_instances, pya, read_subcircuits, size_um

SCHEMATIC = os.path.join(ROOT, "spice/nelba_cint.spice")
OUTPUT = os.path.join(ROOT, "build/layout/nelba_cint.gds")

# top metals, which rows.py does not carry
LAYERS.update({"topvia1": (125, 0), "topmetal1": (126, 0)})
TEXT_LAYERS["topmetal1"] = (126, 25)

# ------------------------------------------------------------------------------
# Rules and spacings (nm)
# ------------------------------------------------------------------------------

PLATE = 600           # Metal5 bottom plate beyond the MIM, as the PCell draws it
COLUMN_GAP = 4000     # MIM to MIM across columns
ROW_GAP = 12000       # MIM to MIM across rows, room for the column straps
STRAP = 6000
STRAP_SPLIT = 2000    # half the space between the two straps of a column
METAL5_CLEAR = 2000   # Metal5 strap end to the other net's plate
TOP_CLEAR = 2000      # TopMetal1 strap end to the other unit's MIM (MIM.e)
OVERLAP = 1000        # TopMetal1 strap into a top plate
BUS = 6000
BUS_CLEAR = 3000      # MIM edge to its bus
RING_CLEAR = 3000
TOP_VIA = 420
TOP_VIA_PITCH = 1000
TOP_VIA_MARGIN = 600  # above TV1.c and TV1.d


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_units(circuit):
    return [{"name": name, "top": nets[0], "bottom": nets[1],
             "w": size_um(params["w"]), "l": size_um(params["l"])}
            for name, nets, params in kit_instances(circuit, "cap_cmim")]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def top_vias(canvas, x1, y1, x2, y2):
    """TopVia1 array filling a box, centred."""
    x1, y1, x2, y2 = x1 + TOP_VIA_MARGIN, y1 + TOP_VIA_MARGIN, x2 - TOP_VIA_MARGIN, y2 - TOP_VIA_MARGIN
    columns = (x2 - x1 - TOP_VIA) // TOP_VIA_PITCH + 1
    rows = (y2 - y1 - TOP_VIA) // TOP_VIA_PITCH + 1
    assert columns > 0 and rows > 0, (x1, y1, x2, y2)
    left = x1 + (x2 - x1 - (columns - 1) * TOP_VIA_PITCH - TOP_VIA) // 2
    bottom = y1 + (y2 - y1 - (rows - 1) * TOP_VIA_PITCH - TOP_VIA) // 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * TOP_VIA_PITCH, bottom + j * TOP_VIA_PITCH
            canvas.box("topvia1", x, y, x + TOP_VIA, y + TOP_VIA)


def strap(canvas, x1, x2, metal5=None, topmetal1=None):
    """Metal5 and TopMetal1 pieces of one net over the same x span, joined where they overlap."""
    if metal5:
        canvas.box("metal5", x1, metal5[0], x2, metal5[1])
    if topmetal1:
        canvas.box("topmetal1", x1, topmetal1[0], x2, topmetal1[1])
    if metal5 and topmetal1:
        top_vias(canvas, x1, max(metal5[0], topmetal1[0]), x2, min(metal5[1], topmetal1[1]))


def ptap_ring(canvas, kit, left, bottom, right, top):
    """Ring of ptap1 bars, inner edges on the given box; returns the bottom bar's Metal1 centre."""
    left, bottom = left - 1000, bottom - 1000
    bar = kit.tap("ptap1", w=f"{(right + 1000 - left) / 1000:g}u", l=TAP)
    canvas.place(bar["cell"], left, bottom)
    canvas.place(bar["cell"], left, top)
    side = kit.tap("ptap1", w=TAP, l=f"{(top - bottom - 1000 - 2 * 400) / 1000:g}u")
    for x in (left, right):
        canvas.place(side["cell"], x, bottom + 1000 + 400)
        canvas.box("metal1", x + 80, bottom + 500, x + 920, top + 500)
    return (left + right + 1000) // 2, bottom + 500


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def main():
    circuit = read_subcircuits(SCHEMATIC)["nelba_cint"]
    units = read_units(circuit)
    first, second = units[0]["top"], units[0]["bottom"]
    halves = {net: [unit for unit in units if unit["top"] == net] for net in (first, second)}
    ground = [port for port in circuit["ports"] if port not in (first, second)]
    sizes = {(unit["w"], unit["l"]) for unit in units}
    assert len(units) % 4 == 0 and len(halves[first]) == len(halves[second]) == len(units) // 2, units
    assert all({unit["top"], unit["bottom"]} == {first, second} for unit in units), units
    assert len(sizes) == 1 and len(ground) == 1, (sizes, ground)
    width_um, length_um = sizes.pop()

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("nelba_cint")
    canvas = Canvas(layout, top)
    mim = layout.create_cell("cmim", "SG13_dev", {"w": f"{width_um:g}u", "l": f"{length_um:g}u"})
    width, length = round(width_um * 1000), round(length_um * 1000)

    # two rows, halves in a checkerboard
    # Mirroring the array about the middle of the row gap swaps the halves,
    # so that p and n get the same plates, straps and bus taps.
    columns = len(units) // 2
    queues = {net: list(members) for net, members in halves.items()}
    slots = {}
    for row in range(2):
        for column in range(columns):
            unit = queues[first if (column + row) % 2 == 0 else second].pop(0)
            x, y = column * (width + COLUMN_GAP), row * (length + ROW_GAP)
            canvas.place(mim, x, y)
            slots[column, row] = unit

    # straps across the row gap, lower unit's bottom plate to upper top plate and back
    gap_low, gap_high = length, length + ROW_GAP
    for column in range(columns):
        centre = column * (width + COLUMN_GAP) + width // 2
        strap(canvas, centre - STRAP_SPLIT - STRAP, centre - STRAP_SPLIT,
              metal5=(gap_low, gap_high - PLATE - METAL5_CLEAR),
              topmetal1=(gap_low + TOP_CLEAR, gap_high + OVERLAP))
        strap(canvas, centre + STRAP_SPLIT, centre + STRAP_SPLIT + STRAP,
              metal5=(gap_low + PLATE + METAL5_CLEAR, gap_high),
              topmetal1=(gap_low - OVERLAP, gap_high - TOP_CLEAR))

    # buses, first net below the array and second above
    array_right = columns * (width + COLUMN_GAP) - COLUMN_GAP
    array_top = 2 * length + ROW_GAP
    below = (-BUS_CLEAR - BUS, -BUS_CLEAR)
    above = (array_top + BUS_CLEAR, array_top + BUS_CLEAR + BUS)
    for net, span in ((first, below), (second, above)):
        canvas.box("topmetal1", -PLATE, span[0], array_right + PLATE, span[1])
        canvas.text("topmetal1", net, array_right // 2, (span[0] + span[1]) // 2)

    # bus taps, from the top plate where it is on the bus net, else from the bottom plate
    for column in range(columns):
        centre = column * (width + COLUMN_GAP) + width // 2
        x1, x2 = centre - STRAP // 2, centre + STRAP // 2
        if slots[column, 0]["top"] == first:
            strap(canvas, x1, x2, topmetal1=(below[0], OVERLAP))
        else:
            strap(canvas, x1, x2, metal5=(below[0], 0), topmetal1=below)
        if slots[column, 1]["top"] == second:
            strap(canvas, x1, x2, topmetal1=(array_top - OVERLAP, above[1]))
        else:
            strap(canvas, x1, x2, metal5=(array_top, above[1]), topmetal1=above)

    # ptap ring
    label = ptap_ring(canvas, kit, -PLATE - RING_CLEAR, below[0] - RING_CLEAR,
                      array_right + PLATE + RING_CLEAR, above[1] + RING_CLEAR)
    canvas.text("metal1", ground[0], *label)

    # lower left corner at the origin
    bbox = top.bbox()
    top.transform(pya.Trans(-bbox.left, -bbox.bottom))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    size = top.dbbox()
    print(f"nelba_cint: {size.width():.2f} um x {size.height():.2f} um, {size.area():.0f} um2, "
          f"{len(units)} units of {width_um:g} um x {length_um:g} um")


if __name__ == "__main__":
    main()
