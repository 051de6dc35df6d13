# ==============================================================================
# nelba_gm.py : transconductor layout from the kit's PCells
# ==============================================================================

import os

from rows import (GAP, GAP_HV, HALF_VIA, ROOT, TAP, WELL_ENCLOSURE, WIRE, Block, Canvas, Kit, draw_mos, draw_tap,
                  fingers, pya, read_subcircuits, short_dummy, tap, via_stack)

SCHEMATIC = os.path.join(ROOT, "spice/nelba_gm.spice")
OUTPUT = os.path.join(ROOT, "build/layout/nelba_gm.gds")


# ------------------------------------------------------------------------------
# Rows of a unit and of the select inverters
# ------------------------------------------------------------------------------

def unit_rows(kit, devices):
    finger = {name: fingers(kit, device) for name, device in devices.items()}
    placed = set()

    def take(name, k=None):
        placed.add(name)
        return finger[name] if k is None else [finger[name][k]]

    def interleave(p_side, n_side):
        # ABBA: p n n p p n n p
        order = []
        for k in range(0, len(p_side), 2):
            pair_p, pair_n = p_side[k:k + 2], n_side[k:k + 2]
            order += [pair_p[0], pair_n[0], pair_n[-1], pair_p[-1]] if len(pair_p) == 2 else [pair_p[0], pair_n[0]]
        return order

    p_tops = take("XMfpt") + take("XMcpt")
    n_tops = take("XMfnt") + take("XMcnt")
    fpb, fnb = take("XMfpb"), take("XMfnb")
    ptap, ntap = (lambda net: tap(kit, "ptap1", net)), (lambda net: tap(kit, "ntap1", net))

    rows = [
        # bottom: switches to vss, thick oxide
        {"items": take("XMlsp") + take("XMlsn") + take("XMdsw") + take("XMlsw") + [ptap("vss")]},
        {"items": take("XMsn1") + take("XMsn2") + take("XMap") + take("XMar") + take("XMbn") + take("XMbr")
         + [ptap("vss")]},
        {"items": take("XMlb") + [ptap("vss")]},
        {"items": take("XMtab2") + take("XMtbb2") + [ptap("vss")]},
        {"items": take("XMtab") + take("XMtbb") + [ptap("vss")]},
        # long load halves, p and n crossed over four rows
        {"items": take("XMcnb") + take("XMcpb") + [ptap("vss")], "load": True},
        {"items": [fpb[2], fnb[2], ptap("vss")], "load": True},
        {"items": [fnb[1], fpb[1], ptap("vss")], "load": True},
        {"items": [fpb[0], fnb[0], ptap("vss")], "load": True},
        # short load halves interdigitated, DDA tail tops either side
        {"items": take("XMtat") + take("XMtbt") + interleave(p_tops, n_tops)
         + take("XMtbt2") + take("XMtat2") + take("XMlt") + [ptap("vss")], "load": True},
        {"space": 4000, "mark": "ring"},
        # pair halves, one well a side
        {"items": take("XM2b") + take("XM2t") + [ntap("inn")], "well": "inn", "pair": True},
        {"items": take("XM1b") + take("XM1t") + [ntap("inp")], "well": "inp", "pair": True},
        # tail, drain switches and DDA mirror in the vdd well
        {"items": [ntap("vdd")] + take("XMts") + take("XMt") + take("XMsp1") + take("XMsp2") + [ntap("vdd")]
         + take("XMx") + take("XMxo") + take("XMxu"), "well": "vdd"},
    ]
    missing = set(devices) - placed
    assert not missing, f"devices not placed: {sorted(missing)}"
    return rows


def select_rows(kit, devices):
    nmos = [item for device in devices if device["model"].endswith("nmos") for item in fingers(kit, device)]
    pmos = [item for device in devices if device["model"].endswith("pmos") for item in fingers(kit, device)]
    return [
        {"items": nmos + [tap(kit, "ptap1", "vss")]},
        {"items": pmos + [tap(kit, "ntap1", "vdd")], "well": "vdd"},
    ]


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

SLOT_ORDER = ["X3", "X1", "X2", "X4"]
SPAN_NETS = ["inp", "inn", "outp", "outn", "senp", "senn", "vcm", "vbp", "vbn", "vgb", "cm", "vdd", "vss"]


def main():
    circuits = read_subcircuits(SCHEMATIC)
    unit_circuit = circuits["nelba_gm_unit"]
    top_circuit = circuits["nelba_gm"]
    ports = top_circuit["ports"]

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("nelba_gm")
    canvas = Canvas(layout, top)

    # unit slice
    devices = {device["name"]: device for device in unit_circuit["devices"]}
    unit = Block(layout, kit, "nelba_gm_unit", unit_rows(kit, devices),
                 span=SPAN_NETS, leave=["on", "onb", "vdd", "vss"]).build()

    # units side by side
    instances = {inst["name"]: dict(zip(unit_circuit["ports"], inst["nets"]))
                 for inst in top_circuit["instances"]}
    for slot, name in enumerate(SLOT_ORDER):
        canvas.place(unit.cell, slot * unit.width, 0)
    array_right = len(SLOT_ORDER) * unit.width
    last = (len(SLOT_ORDER) - 1) * unit.width

    # dummies at both ends of the pair and load rows
    left_edge, right_edge = 0, array_right
    ring_taps = []
    for row in unit.rows:
        if not (row.get("pair") or row.get("load")):
            continue
        y = row["y"]
        mos = [(item, x) for item, x in row["placed"] if "stripes" in item]
        tap_kind = "ntap1" if row.get("pair") else "ptap1"
        first, first_x = mos[0]
        end_item, end_x = row["placed"][-1]
        for side, model_item in (("left", first), ("right", mos[-1][0])):
            tie = kit.tap(tap_kind)
            if side == "left":
                dummy_x = first_x - GAP - model_item["width"]
                tap_x = dummy_x - GAP - tie["width"]
                extent = (tap_x, first_x)
            else:
                dummy_x = last + end_x + end_item["width"] + GAP
                tap_x = dummy_x + model_item["width"] + GAP
                extent = (last + end_x, tap_x + tie["width"])
            pins = draw_mos(canvas, model_item, dummy_x, y)
            tap_pins = draw_tap(canvas, tie, tap_x, y)
            short_dummy(canvas, model_item, tie, pins, tap_pins, y)
            left_edge = min(left_edge, extent[0])
            right_edge = max(right_edge, extent[1])
            if row.get("pair"):
                well = next(w for w in unit.wells if w[0] <= y <= w[1])
                canvas.box("nwell", extent[0] - WELL_ENCLOSURE, well[0], extent[1] + WELL_ENCLOSURE, well[1])
            else:
                ring_taps.append((tap_x, y, tie))

    # ptap left of the first slice in the substrate rows without end dummies,
    # so that their first devices have a tie within 20 um at every point (LU.b)
    for row in unit.rows:
        if "items" not in row or row.get("well") or row.get("load"):
            continue
        first, first_x = row["placed"][0]
        tie = kit.tap("ptap1")
        tap_x = first_x - (GAP_HV if first["hv"] else GAP) - tie["width"]
        draw_tap(canvas, tie, tap_x, row["y"])
        left_edge = min(left_edge, tap_x)
        ring_taps.append((tap_x, row["y"], tie))

    # ptap ring round the substrate devices
    ring_left = left_edge - 1500 - 1000
    ring_right = right_edge + 1500
    ring_bottom = -1500
    ring_top = unit.marks["ring"] - 500
    length = ring_right + 1000 - ring_left
    bar = kit.tap("ptap1", w=f"{length / 1000:g}u", l=TAP)
    canvas.place(bar["cell"], ring_left, ring_bottom)
    canvas.place(bar["cell"], ring_left, ring_top)
    side_length = ring_top - ring_bottom - 1000 - 2 * 400
    side = kit.tap("ptap1", w=TAP, l=f"{side_length / 1000:g}u")
    for x in (ring_left, ring_right):
        canvas.place(side["cell"], x, ring_bottom + 1000 + 400)
        canvas.box("metal1", x + 80, ring_bottom + 500, x + 920, ring_top + 500)
    for tap_x, y, tie in ring_taps:
        x1, x2 = (ring_left + 500, tap_x + 500) if tap_x < 0 else (tap_x + 500, ring_right + 500)
        canvas.box("metal1", x1, y + 200, x2, y + 800)

    # ring to the vss spines
    for slot in range(len(SLOT_ORDER)):
        sx = slot * unit.width + unit.spines["vss"]
        top_y = ring_top + 500
        canvas.box("metal4", sx - WIRE // 2, max(unit.tracks["vss"]), sx + WIRE // 2, top_y + HALF_VIA + 50)
        for yy in (ring_bottom + 500, top_y):
            via_stack(canvas, sx, yy, ("via1", "via2", "via3"))

    # select inverters, right of the ring
    select_devices = [device for device in top_circuit["devices"]]
    select = Block(layout, kit, "nelba_gm_select", select_rows(kit, select_devices),
                   leave=["u1", "u1b", "u2", "u2b", "u34", "u34b", "vdd", "vss"]).build()
    select_x = ring_right + 1000 + 3000
    canvas.place(select.cell, select_x, 0)

    # Metal5 buses below the ring
    bus_nets = ["vss", "vdd", "u1", "u1b", "u2", "u2b", "u34", "u34b"]
    bus_y = {net: ring_bottom - 1500 - k * 800 for k, net in enumerate(bus_nets)}
    drops = []
    for slot, name in enumerate(SLOT_ORDER):
        nets = instances[name]
        for port in ("on", "onb", "vdd", "vss"):
            drops.append((nets[port], slot * unit.width + unit.spines[port]))
    for net in select.spines:
        drops.append((net, select_x + select.spines[net]))
    for net, sx in drops:
        y = bus_y[net]
        canvas.box("metal4", sx - WIRE // 2, y - HALF_VIA - 50, sx + WIRE // 2, 0)
        canvas.cut("via4", sx, y)
    for net, y in bus_y.items():
        xs = [sx for n, sx in drops if n == net]
        canvas.box("metal5", min(xs) - 300, y - 150, max(xs) + 300, y + 150)
        if net in ports:
            canvas.text("metal5", net, min(xs) - 150, y)

    # port labels on Metal3 stubs left of the first unit
    for net in ports:
        if net in bus_y:
            continue
        y = unit.tracks[net][0]
        canvas.box("metal3", -2000, y - WIRE // 2, 300, y + WIRE // 2)
        canvas.text("metal3", net, -1000, y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    bbox = top.dbbox()
    print(f"nelba_gm: {bbox.width():.1f} um x {bbox.height():.1f} um, unit {unit.width / 1000:.1f} um wide")


if __name__ == "__main__":
    main()
