# ==============================================================================
# nelba_gm.py : transconductor layout from the kit's PCells
# ==============================================================================

import os
import re
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice/nelba_gm.spice")
OUTPUT = os.path.join(ROOT, "build/layout/nelba_gm.gds")

# ------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "gatpoly": (5, 0),  "cont": (6, 0),     "metal1": (8, 0),
    "psd": (14, 0),    "via1": (19, 0),    "metal2": (10, 0),  "via2": (29, 0),
    "metal3": (30, 0), "nwell": (31, 0),   "via3": (49, 0),    "metal4": (50, 0),
    "via4": (66, 0),   "metal5": (67, 0),  "thickgateox": (44, 0),
}
TEXT_LAYERS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25),
               "metal4": (50, 25), "metal5": (67, 25)}

VIA = 190             # every cut layer from Via1 to Via4
HALF_VIA = VIA // 2
WIRE = 200            # Metal2 to Metal5 wires
TRACK_PITCH = 500
SPINE_PITCH = 500
CHANNEL_MARGIN = 600
GAP = 700             # Activ to Activ in a row, above pSD.b
GAP_HV = 1500         # around thick-oxide devices
EDGE = 600            # slice edge to first Activ
WELL_ENCLOSURE = 500
WELL_SPACING = 3000   # NWell to NWell on different nets, above NBL.c and NBL.d
TAP = "1u"


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def size_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text.strip())
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def read_subcircuits(path):
    """Devices and ports of every subcircuit, continuation lines joined."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "devices": [], "instances": []}
            circuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("xm"):
            params = dict(word.split("=") for word in words[6:])
            current["devices"].append({
                "name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                "model": words[5], "w": size_um(params["w"]), "l": size_um(params["l"]),
                "ng": int(params.get("ng", "1")),
            })
        elif current is not None and head.startswith("x"):
            current["instances"].append({"name": words[0], "nets": words[1:-1], "cell": words[-1]})
    return circuits


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y):
        self.box(layer, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*TEXT_LAYERS[layer])
        self.cell.shapes(index).insert(pya.Text(name, pya.Trans(x, y)))

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y)))


class Kit:
    """PCell variants and the geometry read back from them."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((box.bbox() for box in region.merged().each()), key=lambda b: b.left)

    def mos(self, model, w, l):
        pcell = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
                 "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
        key = (pcell, w, l)
        if key not in self.cache:
            cell = self.layout.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
            active = self.shapes(cell, "activ")[0]
            stripes = self.shapes(cell, "metal1")
            gate = self.shapes(cell, "gatpoly")[0]
            assert len(stripes) == 2 and active.bottom == 0 and active.left == 0, key
            self.cache[key] = {"cell": cell, "width": active.width(), "top": active.top,
                               "stripes": [s.center().x for s in stripes], "gate": gate,
                               "kind": pcell, "hv": pcell.endswith("HV")}
        return self.cache[key]

    def tap(self, kind, w=TAP, l=TAP):
        key = (kind, w, l)
        if key not in self.cache:
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l})
            active = self.shapes(cell, "activ")[0]
            metal = self.shapes(cell, "metal1")[0]
            self.cache[key] = {"cell": cell, "width": active.width(), "top": active.top,
                               "metal": metal, "kind": kind, "hv": False}
        return self.cache[key]


def draw_mos(canvas, device, x, y):
    """One finger with its gate contact above the Activ; returns its pin points."""
    canvas.place(device["cell"], x, y)
    top = y + device["top"]
    gate = device["gate"]
    gate_x = x + gate.center().x

    # gate contact
    canvas.box("gatpoly", x + gate.left, top, x + gate.right, top + 540)
    canvas.box("cont", gate_x - 80, top + 260, gate_x + 80, top + 420)
    canvas.box("metal1", gate_x - 200, top + 210, gate_x + 200, top + 470)

    # thick oxide over the contacted gate end
    if device["hv"]:
        canvas.box("thickgateox", x - 270, y - 520, x + device["width"] + 270, top + 840)

    # source and drain pads for Via1
    pins = {"g": (gate_x, top + 340)}
    for terminal, stripe in zip(("s", "d"), device["stripes"]):
        stripe_x = x + stripe
        canvas.box("metal1", stripe_x - 105, top - 440, stripe_x + 105, top)
        pins[terminal] = (stripe_x, top - 145)
    return pins


def draw_tap(canvas, tap, x, y):
    canvas.place(tap["cell"], x, y)
    metal = tap["metal"]
    return {"b": (x + metal.center().x, y + metal.center().y)}


def short_dummy(canvas, device, tap, pins, tap_pins, y):
    """Gate, source and drain of a dummy joined on Metal1 and to its tap."""
    top = y + device["top"]
    left = min(pins["s"][0], pins["d"][0]) - 80
    right = max(pins["s"][0], pins["d"][0]) + 80
    canvas.box("metal1", left, top - 290, right, top + 470)
    tap_x = tap_pins["b"][0]
    low = y + 30
    high = y + min(device["top"], tap["top"]) - 30
    canvas.box("metal1", min(tap_x, left), low, max(tap_x, right), high)


# ------------------------------------------------------------------------------
# Rows and their wiring
# ------------------------------------------------------------------------------
# Every row of devices has a channel above it with one Metal3 track for each
# net that the row touches. A pin rises on Metal2 to its track. Nets that
# reach several channels, or leave the block, get one Metal4 spine each.
# Tracks of the spanning nets run the whole block width, so that blocks placed
# side by side join on them.

class Block:
    def __init__(self, layout, kit, name, rows, span=(), leave=()):
        self.layout = layout
        self.kit = kit
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.rows = rows
        self.span = set(span)
        self.leave = set(leave)
        self.tracks = {}      # net -> list of track y
        self.spines = {}      # net -> spine x
        self.marks = {}       # named heights of the stack
        self.wells = []       # (y1, y2, net)

    def row_width(self, row):
        width, previous = EDGE, None
        for item in row["items"]:
            if previous is not None:
                width += GAP_HV if (item["hv"] or previous["hv"]) else GAP
            width += item["width"]
            previous = item
        return width + EDGE

    def build(self):
        canvas = self.canvas
        widths = [self.row_width(row) for row in self.rows if "items" in row]
        self.width = max(widths)

        channels = []
        y = 1000
        well_below = None
        for row in self.rows:
            if "space" in row:
                self.marks[row["mark"]] = y + row["space"] // 2
                y += row["space"]
                continue

            # wells on different nets keep NBL.c and NBL.d apart
            well = row.get("well")
            if well and well_below and well_below[1] != well:
                y = max(y, well_below[0] + WELL_SPACING + WELL_ENCLOSURE)

            # devices
            x = EDGE
            pins, tops, previous, placed = [], [], None, []
            for item in row["items"]:
                if previous is not None:
                    x += GAP_HV if (item["hv"] or previous["hv"]) else GAP
                if item["kind"] in ("ntap1", "ptap1"):
                    points = draw_tap(canvas, item, x, y)
                    pins.append((item["nets"]["b"], points["b"]))
                    tops.append(y + item["top"])
                else:
                    points = draw_mos(canvas, item, x, y)
                    for terminal in ("s", "d", "g"):
                        pins.append((item["nets"][terminal], points[terminal]))
                    tops.append(y + item["top"] + 540)
                placed.append((item, x))
                x += item["width"]
                previous = item
            row["y"], row["placed"] = y, placed
            if well:
                well_top = y + max(item["top"] for item in row["items"]) + WELL_ENCLOSURE
                self.wells.append((y - WELL_ENCLOSURE, well_top, well))
                well_below = (well_top, well)

            # channel
            nets = []
            for net, _ in pins:
                if net not in nets:
                    nets.append(net)
            base = max(tops) + CHANNEL_MARGIN + TRACK_PITCH // 2
            track_y = {net: base + k * TRACK_PITCH for k, net in enumerate(nets)}
            channels.append((pins, track_y))
            row["tracks"] = track_y
            for net, ty in track_y.items():
                self.tracks.setdefault(net, []).append(ty)
            y = base + (len(nets) - 1) * TRACK_PITCH + TRACK_PITCH // 2 + CHANNEL_MARGIN
        self.height = y + 1000

        # spines, each on its own slot near the middle of its pins
        wanted = [net for net, ys in self.tracks.items() if len(ys) > 1 or net in self.leave]
        centres = {}
        for pins, _ in channels:
            for net, (px, _) in pins:
                centres.setdefault(net, []).append(px)
        slots = list(range(EDGE, self.width - EDGE + 1, SPINE_PITCH))
        for net in sorted(wanted, key=lambda n: sum(centres[n]) / len(centres[n])):
            goal = sum(centres[net]) / len(centres[net])
            slot = min((s for s in slots if s not in self.spines.values()), key=lambda s: abs(s - goal))
            self.spines[net] = slot

        # pins up to their tracks
        for pins, track_y in channels:
            extent = {}
            for net, (px, py) in pins:
                ty = track_y[net]
                canvas.cut("via1", px, py)
                canvas.box("metal2", px - WIRE // 2, py - HALF_VIA - 50, px + WIRE // 2, ty + HALF_VIA + 50)
                canvas.cut("via2", px, ty)
                extent.setdefault(net, []).append(px)
            for net, ty in track_y.items():
                xs = extent[net] + ([self.spines[net]] if net in self.spines else [])
                if net in self.span:
                    x1, x2 = 0, self.width
                else:
                    x1, x2 = min(xs) - HALF_VIA - 50, max(xs) + HALF_VIA + 50
                    x2 = max(x2, x1 + 800)
                canvas.box("metal3", x1, ty - WIRE // 2, x2, ty + WIRE // 2)
                if net in self.spines:
                    canvas.cut("via3", self.spines[net], ty)

        for net, sx in self.spines.items():
            ys = self.tracks[net]
            low = 0 if net in self.leave else min(ys) - HALF_VIA - 50
            canvas.box("metal4", sx - WIRE // 2, low, sx + WIRE // 2, max(ys) + HALF_VIA + 50)

        # wells over the whole block width
        for y1, y2, net in self.wells:
            canvas.box("nwell", 0, y1, self.width, y2)
        return self


# ------------------------------------------------------------------------------
# Rows of a unit and of the select inverters
# ------------------------------------------------------------------------------

def fingers(kit, device, tag=None):
    """The fingers of one device, each a single-finger PCell on the same nets."""
    result = []
    for k in range(device["ng"]):
        item = dict(kit.mos(device["model"], device["w"] / device["ng"], device["l"]))
        item["nets"] = {"d": device["d"], "g": device["g"], "s": device["s"]}
        item["name"] = f"{device['name']}.{k}"
        result.append(item)
    return result


def tap(kit, kind, net):
    item = dict(kit.tap(kind))
    item["nets"] = {"b": net}
    return item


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


def via_stack(canvas, x, y, cuts):
    metals = {"via1": ("metal2",), "via2": ("metal2", "metal3"), "via3": ("metal3",)}
    for cut in cuts:
        canvas.cut(cut, x, y)
        for metal in metals[cut]:
            canvas.box(metal, x - 200, y - 200, x + 200, y + 200)


if __name__ == "__main__":
    main()
