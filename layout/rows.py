# ==============================================================================
# rows.py : PCell rows, channels and spines shared by the leaf layouts
# ==============================================================================

import os
import re
import shutil
import sys
import tempfile

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import pya

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary directory and deletes them, so layout scripts running side by
# side each import it from a directory of their own.
tempfile.tempdir = tempfile.mkdtemp(prefix="nelba_pycells_")
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
TAPS_EVERY = 6        # devices between substrate or well ties, well inside LU.a and LU.b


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


def kit_instances(circuit, model):
    """Calls of a kit subcircuit such as rhigh or cap_cmim, which
    read_subcircuits keeps as instances: name, nets and parameters."""
    for inst in circuit["instances"]:
        words = inst["nets"] + [inst["cell"]]
        if model in words:
            at = words.index(model)
            yield inst["name"], words[:at], dict(word.split("=") for word in words[at + 1:])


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
# Fingers, taps and via stacks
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


# ------------------------------------------------------------------------------
# Taps, wells and thick oxide of mixed rows
# ------------------------------------------------------------------------------

def with_taps(items, kind, net, kit):
    result = [tap(kit, kind, net)]
    for start in range(0, len(items), TAPS_EVERY):
        result += items[start:start + TAPS_EVERY] + [tap(kit, kind, net)]
    return result


def join_wells(block):
    """One NWell over the consecutive rows of each well net.

    The pmosHV PCell draws its own NWell 0.62 um round the Activ, 0.12 um
    past the row's, so the joined well reaches 0.15 um further to avoid NW.b
    notches between fingers.
    """
    runs, previous = [], None
    for row in block.rows:
        if "items" not in row:
            continue
        well = row.get("well")
        if well:
            y1 = row["y"] - WELL_ENCLOSURE
            y2 = row["y"] + max(item["top"] for item in row["items"]) + WELL_ENCLOSURE
            if previous == well:
                runs[-1][1] = y2
            else:
                runs.append([y1, y2])
        previous = well
    for y1, y2 in runs:
        block.canvas.box("nwell", 0, y1 - 150, block.width, y2 + 150)


def join_thick_oxide(block):
    """One ThickGateOx over each run of thick-oxide devices in a row.

    The pmosHV PCell's own ThickGateOx reaches 0.62 um past the Activ, so
    neighbours 1.5 um apart leave gaps under TGO.e.
    """
    for row in block.rows:
        runs, run = [], []
        for item, x in row.get("placed", []):
            if item["hv"]:
                run.append((item, x))
            elif run:
                runs.append(run)
                run = []
        if run:
            runs.append(run)
        for run in runs:
            (_, x1), (last, x2) = run[0], run[-1]
            top = max(item["top"] for item, _ in run)
            block.canvas.box("thickgateox", x1 - 620, row["y"] - 620, x2 + last["width"] + 620, row["y"] + top + 840)



def via_stack(canvas, x, y, cuts):
    metals = {"via1": ("metal2",), "via2": ("metal2", "metal3"), "via3": ("metal3",)}
    for cut in cuts:
        canvas.cut(cut, x, y)
        for metal in metals[cut]:
            canvas.box(metal, x - 200, y - 200, x + 200, y + 200)


def finish(block, ports, label_y, output, note):
    """Port labels on Metal4 at label_y on their spines, the GDS written,
    and the cell's size printed."""
    for net in ports:
        block.canvas.text("metal4", net, block.spines[net], label_y)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    block.layout.write(output)
    bbox = block.cell.dbbox()
    print(f"{block.cell.name}: {bbox.width():.1f} um x {bbox.height():.1f} um, {note}")
