# ==============================================================================
# nelba_pwr.py : power switch layout from the kit's PCells
# ==============================================================================

import os

from rows import (HALF_VIA, ROOT, WIRE, Block, Kit, finish, fingers, join_thick_oxide, join_wells,
                  kit_instances, pya, read_subcircuits, size_um, with_taps)

SCHEMATIC = os.path.join(ROOT, "spice/nelba_pwr.spice")
OUTPUT = os.path.join(ROOT, "build/layout/nelba_pwr.gds")

TOP_LAYERS = {"topvia1": (125, 0), "topmetal1": (126, 0)}

GATE_OFFSET = 650     # pmosHV gate contact, left of the Activ
CAP_MARGIN = 1000     # MIM to the cell's right and bottom edge
CAP_SPACE = 2000      # MIM to MIM
TOP_WIRE = 1640       # TopMetal1, TM1.a
TOP_VIA = 420         # TopVia1, TV1.a
STRAP = 800           # Metal5 straps in the strip above the plates

# threshold chain, in drawing order, so that dlyb takes the lowest track
CHAIN = ["XMtn", "XMt2n", "XMt3n", "XMrd", "XMtp", "XMt2p", "XMt3p"]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_caps(circuit):
    return [{"name": name, "plus": nets[0], "minus": nets[1],
             "w": size_um(params["w"]), "l": size_um(params["l"])}
            for name, nets, params in kit_instances(circuit, "cap_cmim")]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

GATE_CELLS = {}


def offset_gate(layout, item):
    """pmosHV with its gate contact moved left into the gap.

    At l = 0.4 um the PCell is 1.08 um wide, too narrow for three Metal2
    risers at 0.21 um spacing, so a GatPoly bar carries the gate over the
    source to a contact beside the device. Every row must start with a tap.
    """
    key = item["cell"].cell_index()
    if key not in GATE_CELLS:
        gate, top = item["gate"], item["top"]
        wrapper = layout.create_cell(f"{item['cell'].name}_gate")
        wrapper.insert(pya.CellInstArray(item["cell"].cell_index(), pya.Trans()))
        poly = layout.layer(5, 0)
        wrapper.shapes(poly).insert(pya.Box(gate.left, top, gate.right, top + 540))
        wrapper.shapes(poly).insert(pya.Box(-GATE_OFFSET - 200, top + 200, gate.right, top + 540))
        GATE_CELLS[key] = {"cell": wrapper, "gate": pya.Box(-GATE_OFFSET - 200, gate.bottom, -GATE_OFFSET + 200, gate.top)}
    return dict(item, **GATE_CELLS[key])


def halves(items):
    middle = (len(items) + 1) // 2
    return [items[:middle], items[middle:]]


def device_rows(layout, kit, devices):
    """Rows from the bottom: the other gates under the MIM stack, then the
    threshold chain's NMOS and PMOS facing each other across one channel,
    then the delay channels with the dly end nearest the chain.

    The first inverter's output moves on a few nA while the ramp crosses its
    threshold, and each fF on dlyb added about 0.3 us to D at ss, 0.9 V, 0 C.
    """
    named = {device["name"]: device for device in devices}
    items = {name: fingers(kit, device) for name, device in named.items()}
    for name, device in named.items():
        if device["model"] == "sg13_hv_pmos":
            items[name] = [offset_gate(layout, item) for item in items[name]]

    chain = {"sg13_hv_nmos": [], "sg13_hv_pmos": []}
    for name in CHAIN:
        chain[named[name]["model"]] += items.pop(name)
    rest = {}
    for name, found in items.items():
        rest.setdefault((named[name]["model"], named[name]["b"]), []).extend(found)
    expected = {("sg13_hv_nmos", "vss"), ("sg13_hv_pmos", "vdd"), ("sg13_lv_pmos", "vddl")}
    assert set(rest) <= expected and {named[name]["b"] for name in CHAIN} == {"vss", "vdd"}, sorted(rest)

    rows = [{"items": with_taps(part, "ptap1", "vss", kit)} for part in halves(rest[("sg13_hv_nmos", "vss")])]
    rows += [{"items": with_taps(part, "ntap1", "vdd", kit), "well": "vdd"}
             for part in halves(rest[("sg13_hv_pmos", "vdd")])]
    rows += [{"items": with_taps(chain["sg13_hv_nmos"], "ptap1", "vss", kit)},
             {"items": with_taps(chain["sg13_hv_pmos"], "ntap1", "vdd", kit), "well": "vdd"}]

    # long delay channels, one a row, with a tap strip across the middle
    delay = rest[("sg13_lv_pmos", "vddl")][::-1]
    width = max(item["width"] for item in delay)
    strip = dict(kit.tap("ntap1", w=f"{width / 1000:g}u"), nets={"b": "vddl"})
    singles = [{"items": [item], "well": "vddl"} for item in delay]
    middle = len(singles) // 2
    return rows + singles[:middle] + [{"items": [strip], "well": "vddl"}] + singles[middle:]


# ------------------------------------------------------------------------------
# Wells, caps and ports
# ------------------------------------------------------------------------------


def top_box(block, layer, x1, y1, x2, y2):
    index = block.layout.layer(*TOP_LAYERS[layer])
    block.cell.shapes(index).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via4(block, x, y):
    block.canvas.cut("via4", x, y)
    block.canvas.box("metal5", x - 200, y - 200, x + 200, y + 200)


def extend_spine(block, net, y):
    x = block.spines[net]
    ys = block.tracks[net] + [y]
    block.canvas.box("metal4", x - WIRE // 2, min(ys) - HALF_VIA - 50, x + WIRE // 2, max(ys) + HALF_VIA + 50)
    return x


def draw_caps(block, caps):
    """MIMs stacked over the lower right of the rows, the widest at the
    bottom, on one plate of the common net. The threshold chain's short rows
    sit at the left, clear of the plate.

    The top plates' nets cross just above the stack: Metal4 spine, Via4, a
    Metal5 strap, TopVia1 and TopMetal1 down into the plate.
    """
    layout, canvas = block.layout, block.canvas
    minus = {cap["minus"] for cap in caps}
    assert len(minus) == 1, "one bottom-plate net"
    minus = minus.pop()

    caps = sorted(caps, key=lambda cap: -cap["w"])
    right, y = block.width - CAP_MARGIN, CAP_MARGIN
    for cap in caps:
        width, height = round(cap["w"] * 1000), round(cap["l"] * 1000)
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"})
        canvas.place(cell, right - width, y)
        cap["box"] = pya.Box(right - width, y, right, y + height)
        y = cap["box"].top + CAP_SPACE
    plate = pya.Box(min(c["box"].left for c in caps) - 600, CAP_MARGIN - 600, right + 600,
                    max(c["box"].top for c in caps) + 600)
    canvas.box("metal5", plate.left, plate.bottom, plate.right, plate.top)

    # bottom plate to the spine of its net
    x = block.spines[minus]
    y = plate.bottom + 1000
    extend_spine(block, minus, y)
    via4(block, x, y)
    if not plate.contains(pya.Point(x, y)):
        canvas.box("metal5", min(x, plate.right - 1000), y - 200, max(x, plate.left + 1000), y + 200)

    # top plates from the strip
    strip = plate.top + 1500
    # 1 um clear of the plate keeps TM1.b to the lower top plates
    side = plate.left - 1000 - TOP_WIRE // 2
    assert side > TOP_WIRE // 2, "no room left of the plate"
    for level, cap in enumerate(reversed(caps)):
        net = cap["plus"]
        strap_y = strip + level * (STRAP + 1000)
        spine_x = extend_spine(block, net, strap_y)
        via4(block, spine_x, strap_y)
        box = cap["box"]
        if level == 0:
            # top of the stack: straight down into the plate
            via_x = box.center().x
            drop = [(via_x - TOP_WIRE // 2, box.top - 2000, via_x + TOP_WIRE // 2, strap_y)]
        else:
            # lower plates: down the left side, then in
            via_x = side
            drop = [(via_x - TOP_WIRE // 2, box.center().y - TOP_WIRE // 2, via_x + TOP_WIRE // 2, strap_y),
                    (via_x, box.center().y - TOP_WIRE // 2, box.left + 2000, box.center().y + TOP_WIRE // 2)]
        canvas.box("metal5", min(spine_x, via_x) - STRAP // 2, strap_y - STRAP // 2,
                   max(spine_x, via_x) + STRAP // 2, strap_y + STRAP // 2)
        top_box(block, "topvia1", via_x - TOP_VIA // 2, strap_y - TOP_VIA // 2,
                via_x + TOP_VIA // 2, strap_y + TOP_VIA // 2)
        top_box(block, "topmetal1", via_x - TOP_WIRE // 2, strap_y - TOP_WIRE // 2,
                via_x + TOP_WIRE // 2, strap_y + TOP_WIRE // 2)
        for x1, y1, x2, y2 in drop:
            top_box(block, "topmetal1", x1, y1, x2, y2)
    return plate


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def main():
    circuit = read_subcircuits(SCHEMATIC)["nelba_pwr"]
    ports = circuit["ports"]

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)

    block = Block(layout, kit, "nelba_pwr", device_rows(layout, kit, circuit["devices"]), leave=ports).build()
    join_wells(block)
    join_thick_oxide(block)
    draw_caps(block, read_caps(circuit))

    # ports at the foot of their spines
    finish(block, ports, 300, OUTPUT, f"{len(block.rows)} rows")


if __name__ == "__main__":
    main()
