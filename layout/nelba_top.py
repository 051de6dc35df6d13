# ==============================================================================
# nelba_top.py : whole macro floorplan over the drawn leaves
# ==============================================================================

import os

from rows import (HALF_VIA, LAYERS, ROOT, TEXT_LAYERS, WIRE, Block, Canvas, Kit, fingers,
                  join_thick_oxide, join_wells, pya, read_subcircuits, via_stack, with_taps)

OUTPUT = os.path.join(ROOT, "build/layout/nelba_top.gds")
LEAF_GDS = os.path.join(ROOT, "build/layout/{}.gds")

LAYERS.update({"topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0),
               "topmetal2": (134, 0), "boundary": (189, 4), "metal3_pin": (30, 2)})
TEXT_LAYERS.update({"topmetal1": (126, 25), "topmetal2": (134, 25)})

um = 1000
EDGE_END = HALF_VIA + 50            # a strap from here ends on the left edge

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
# The bias block sits under the channel with its pins facing up, so that
# vcm, vgb, vbn and vbp rise straight from its spines. The transconductors
# are stacked right of the channel with their port stubs facing it, and the
# capacitors left of it. The power switch and logic are at the top left,
# their pins facing one band of straps along the top edge. Every pin of the
# macro is on Metal3 at the left edge.

VSS_LEFT = (500, 3500)              # TopMetal1 trunks
VDD_LEFT = (6000, 9000)
COLUMN_X = 14000                    # capacitors, logic and switches
BIAS_X, BIAS_Y = 250000, 20000      # lower left of the bias block
GM_X = 332000                       # transconductor origin
GM_Y = 193750                       # lowest transconductor origin
GM_PITCH = 140000
GM_ORDER = ["Xin", "Xdamp", "Xfb", "Xint"]   # bottom to top
CINT_Y = {"Xcbp": 215000, "Xclp": 375000}
LOGIC_Y = 640000
PWR_X = 125000
SWITCH_X = 180000
BAND = 742000                        # lowest strap of the top band
BAND_PITCH = 1000

# channel lines on Metal4; the bias lines keep their spines' x
SHIELDS = [262000, 267000, 272000, 297000]
CHANNEL = {"outp": 264000, "outn": 265000, "lpp": 269000, "lpn": 270000,
           "inp": 294000, "inn": 295000}

PAIRS = [("outp", "outn"), ("lpp", "lpn"), ("inp", "inn")]

SELECT_TRUNKS = {"u1": 535000, "u2": 536000, "u34": 537000}
VSS_RIGHT = (539500, 542500)
VDD_RIGHT = (545000, 548000)
WIDTH = 551000

# left-edge pins of the analog side, Metal3
PIN_Y = {"ibias": 181000, "vcm": 188000, "inp": 190000, "inn": 192000,
         "outp": 194000, "outn": 196000, "vss": 60000, "vdd": 70000}

# top band, lowest first: bp and lp lowest, so that no other strap crosses
# their rises from the channel, and the logic's outputs above them
BAND_NETS = ["outp", "outn", "lpp", "lpn", "pd", "hold", "vss", "vdd", "vddl", "rst_n",
             "logic_hold", "logic_rdy", "logic_u2", "logic_u34", "u1", "u2", "u34",
             "en", "rdy", "units1"]

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

PORT_TEXT = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3", (50, 25): "metal4",
             (67, 25): "metal5", (126, 25): "topmetal1", (134, 25): "topmetal2"}
LOGIC_NAMES = {"units[0]": "units0", "units[1]": "units1", "VDD": "vdd", "VSS": "vss"}


class Leaf:
    """A drawn leaf copied into the macro with its port labels read and
    removed, so that only the macro's own pins name nets."""

    def __init__(self, layout, name, source):
        other = pya.Layout()
        other.read(source)
        top = other.top_cell()
        self.bbox = top.bbox()
        self.ports = {}
        self.shapes = {}
        for index in other.layer_indexes():
            info = other.get_info(index)
            metal = PORT_TEXT.get((info.layer, info.datatype))
            if not metal:
                continue
            drawn = pya.Region(top.begin_shapes_rec(other.layer(*LAYERS[metal]))).merged()
            for shape in top.shapes(index).each():
                if shape.is_text():
                    port = LOGIC_NAMES.get(shape.text_string, shape.text_string)
                    position = pya.Point(shape.text_pos.x, shape.text_pos.y)
                    self.ports.setdefault(port, []).append((metal, position))
                    probe = pya.Region(pya.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
                    self.shapes.setdefault(port, []).append((metal, drawn.interacting(probe).bbox()))
        for cell in other.each_cell():
            for index in other.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)

    def point(self, port, trans):
        (metal, position), = self.ports[port]
        point = trans * position
        return point.x, point.y

    def shape(self, port, metal, trans):
        """The drawn shape under a port's label, in the macro's coordinates."""
        box, = [box for found, box in self.shapes[port] if found == metal]
        return trans * box


def place(canvas, leaf, trans):
    canvas.cell.insert(pya.CellInstArray(leaf.cell.cell_index(), trans))
    return trans * leaf.bbox


# ------------------------------------------------------------------------------
# Hold switches and power-down clamps of the core
# ------------------------------------------------------------------------------

def switch_block(layout, kit):
    circuit = read_subcircuits(os.path.join(ROOT, "spice/nelba_bpf.spice"))["nelba_bpf"]
    devices = circuit["devices"]
    nmos = [item for device in devices if device["model"].endswith("nmos") for item in fingers(kit, device)]
    pmos = [item for device in devices if device["model"].endswith("pmos") for item in fingers(kit, device)]
    assert {device["b"] for device in devices} == {"vss", "vdd"}, devices
    nmos.sort(key=lambda item: item["hv"])
    rows = [{"items": with_taps(nmos, "ptap1", "vss", kit)},
            {"items": with_taps(pmos, "ntap1", "vdd", kit), "well": "vdd"}]
    ports = ["outp", "outn", "lpp", "lpn", "hold", "pd", "vdd", "vss"]
    block = Block(layout, kit, "nelba_switch", rows, leave=ports).build()
    join_wells(block)
    join_thick_oxide(block)
    return block


# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

class Straps:
    def __init__(self, canvas):
        self.canvas = canvas
        self.length = {}

    def count(self, net, length):
        self.length[net] = self.length.get(net, 0) + abs(length)

    def horizontal(self, net, y, x1, x2, layer="metal3", width=WIRE):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.canvas.box(layer, x1 - HALF_VIA - 50, y - width // 2, x2 + HALF_VIA + 50, y + width // 2)
        self.count(net, x2 - x1)

    def vertical(self, net, x, y1, y2, layer="metal4", width=WIRE):
        y1, y2 = min(y1, y2), max(y1, y2)
        self.canvas.box(layer, x - width // 2, y1 - HALF_VIA - 50, x + width // 2, y2 + HALF_VIA + 50)
        self.count(net, y2 - y1)

    def via(self, name, x, y):
        self.canvas.cut(name, x, y)

    def top_via1(self, x, y):
        """Metal4 to TopMetal1 at one point, with the pads the rules need."""
        self.canvas.cut("via4", x, y)
        self.canvas.box("metal5", x - 310, y - 310, x + 310, y + 310)
        self.canvas.box("topvia1", x - 210, y - 210, x + 210, y + 210)
        self.canvas.box("topmetal1", x - 820, y - 820, x + 820, y + 820)

    def top_via2(self, x, y):
        self.canvas.box("topmetal1", x - 950, y - 950, x + 950, y + 950)
        self.canvas.box("topvia2", x - 450, y - 450, x + 450, y + 450)
        self.canvas.box("topmetal2", x - 1000, y - 1000, x + 1000, y + 1000)

    def up_to_topmetal1(self, x, y):
        """Metal3 up to TopMetal1, a trunk or a pad."""
        self.canvas.cut("via3", x, y)
        self.canvas.box("metal4", x - 200, y - 200, x + 200, y + 200)
        self.top_via1(x, y)


def pin(canvas, net, y, x2, height=WIRE):
    """A Metal3 pin at the left edge, from x = 0 to x2."""
    canvas.box("metal3", 0, y - height // 2, x2, y + height // 2)
    canvas.box("metal3_pin", 0, y - height // 2, 1000, y + height // 2)
    canvas.text("metal3", net, 500, y)


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def main():
    circuits = read_subcircuits(os.path.join(ROOT, "spice/nelba_top.spice"))
    ports = circuits["nelba_top"]["ports"]
    core = read_subcircuits(os.path.join(ROOT, "spice/nelba_bpf.spice"))["nelba_bpf"]
    gm_ports = read_subcircuits(os.path.join(ROOT, "spice/nelba_gm.spice"))["nelba_gm"]["ports"]
    core_nets = {inst["name"]: dict(zip(gm_ports, inst["nets"]))
                 for inst in core["instances"] if inst["cell"] == "nelba_gm"}

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("nelba_top")
    canvas = Canvas(layout, top)
    straps = Straps(canvas)

    leaves = {name: Leaf(layout, name, LEAF_GDS.format(name))
              for name in ("nelba_gm", "nelba_cint", "nelba_bias", "nelba_pwr", "nelba_ctrl")}
    switch = switch_block(layout, kit)

    # bias, mirrored so that its pins face up
    bias = leaves["nelba_bias"]
    bias_trans = pya.Trans(pya.Trans.M0, pya.Vector(BIAS_X, BIAS_Y + bias.bbox.top))
    bias_box = place(canvas, bias, bias_trans)
    bias_pin = {net: bias.point(net, bias_trans) for net in bias.ports}
    bias_top = bias_pin["vbp"][1]

    # transconductors
    gm = leaves["nelba_gm"]
    gm_trans = {name: pya.Trans(GM_X, GM_Y + k * GM_PITCH) for k, name in enumerate(GM_ORDER)}
    for name in GM_ORDER:
        place(canvas, gm, gm_trans[name])
    assert GM_Y + gm.bbox.bottom > bias_box.top + 3000, "bias block under the lowest transconductor"

    # capacitors
    cint = leaves["nelba_cint"]
    cint_trans = {name: pya.Trans(COLUMN_X, y) for name, y in CINT_Y.items()}
    for name in CINT_Y:
        place(canvas, cint, cint_trans[name])

    # logic, power switch and hold switches along the top band
    logic = leaves["nelba_ctrl"]
    logic_trans = pya.Trans(COLUMN_X, LOGIC_Y)
    logic_box = place(canvas, logic, logic_trans)
    top_edge = logic_box.top
    pwr = leaves["nelba_pwr"]
    pwr_trans = pya.Trans(pya.Trans.M0, pya.Vector(PWR_X, top_edge))
    pwr_box = place(canvas, pwr, pwr_trans)
    switch_trans = pya.Trans(pya.Trans.M0, pya.Vector(SWITCH_X, top_edge))
    switch_box = switch_trans * switch.cell.bbox()
    canvas.cell.insert(pya.CellInstArray(switch.cell.cell_index(), switch_trans))
    assert pwr_box.right + 3000 < switch_box.left and switch_box.right + 3000 < min(CHANNEL.values()) - 10000

    track = {net: BAND + k * BAND_PITCH for k, net in enumerate(BAND_NETS)}
    band_top = track[BAND_NETS[-1]] + 2000
    height = band_top + 12000

    # ------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------
    line_x = dict(CHANNEL)
    for net in ("vcm", "vgb", "vbn", "vbp", "pd"):
        line_x[net] = bias_pin[net][0]
    taps = {net: [] for net in line_x}       # y of every connection on a line

    # transconductor stubs
    for name in GM_ORDER:
        trans = gm_trans[name]
        nets = core_nets[name]
        for port in ("inp", "inn", "outp", "outn", "senp", "senn", "vcm", "vbp", "vbn", "vgb"):
            net = nets[port]
            net = {"sbpp": "outp", "sbpn": "outn", "slpp": "lpp", "slpn": "lpn"}.get(net, net)
            x_stub, y = gm.point(port, trans)
            x = line_x[net]
            straps.horizontal(net, y, x, x_stub)
            straps.via("via3", x, y)
            taps[net].append(y)

    # bias lines rise from their spines
    for net in ("vcm", "vgb", "vbn", "vbp", "pd"):
        taps[net].append(bias_top)

    # capacitors: p and n buses to their lines on TopMetal1
    for name, (plus, minus) in {"Xcbp": ("outp", "outn"), "Xclp": ("lpp", "lpn")}.items():
        box = cint_trans[name] * cint.bbox
        for net, port in ((plus, "p"), (minus, "n")):
            _, y = cint.point(port, cint_trans[name])
            x = line_x[net]
            canvas.box("topmetal1", box.right - 6000, y - 3000, x + 820, y + 3000)
            straps.top_via1(x, y)
            straps.count(net, x - box.right)
            taps[net].append(y)

    # macro pins of the analog side
    for net in ("vcm", "inp", "inn", "outp", "outn"):
        y = PIN_Y[net]
        x = line_x[net]
        straps.horizontal(net, y, EDGE_END, x)
        straps.via("via3", x, y)
        pin(canvas, net, y, x)
        taps[net].append(y)

    # bp, lp and pd reach the top band
    for net in ("outp", "outn", "lpp", "lpn", "pd"):
        taps[net].append(track[net])

    # the two lines of a pair run over the same length
    for plus, minus in PAIRS:
        taps[plus] = taps[minus] = taps[plus] + taps[minus]
    for net, x in line_x.items():
        straps.vertical(net, x, min(taps[net]), max(taps[net]))

    # vss shields between the pairs, tied at the band
    shield_low = PIN_Y["outn"] + 1000
    for x in SHIELDS:
        canvas.box("metal4", x - WIRE // 2, shield_low, x + WIRE // 2, track["vss"] + HALF_VIA + 50)
        straps.via("via3", x, track["vss"])

    # ------------------------------------------------------------------
    # Bias pins other than its lines
    # ------------------------------------------------------------------
    assert PIN_Y["ibias"] + 3500 < GM_Y + gm.bbox.bottom

    # ibias to its pin
    x, _ = bias_pin["ibias"]
    y = PIN_Y["ibias"]
    straps.vertical("ibias", x, bias_top, y)
    straps.via("via3", x, y)
    straps.horizontal("ibias", y, EDGE_END, x)
    pin(canvas, "ibias", y, x)

    # rsrc joined to rsen
    y = PIN_Y["ibias"]
    for net in ("rsrc", "rsen"):
        straps.vertical("rsrc", bias_pin[net][0], bias_top, y)
        straps.via("via3", bias_pin[net][0], y)
    straps.horizontal("rsrc", y, bias_pin["rsrc"][0], bias_pin["rsen"][0])

    # bias supplies to the right trunks
    for net, y, trunk in (("vdd", y + 1500, VDD_RIGHT), ("vss", y + 2500, VSS_RIGHT)):
        x = bias_pin[net][0]
        straps.vertical(net, x, bias_top, y)
        straps.via("via3", x, y)
        trunk_x = sum(trunk) // 2
        straps.horizontal(net, y, x, trunk_x)
        straps.up_to_topmetal1(trunk_x, y)

    # ------------------------------------------------------------------
    # Transconductor buses to the right trunks
    # ------------------------------------------------------------------
    for name in GM_ORDER:
        trans = gm_trans[name]
        for net in ("vss", "vdd", "u1", "u2", "u34"):
            bus = gm.shape(net, "metal5", trans)
            x_end, y = bus.right, bus.center().y
            if net in SELECT_TRUNKS:
                x = SELECT_TRUNKS[net]
                canvas.box("metal5", x_end, y - 150, x + 150, y + 150)
                straps.via("via4", x, y)
            else:
                x = sum(VSS_RIGHT if net == "vss" else VDD_RIGHT) // 2
                canvas.box("metal5", x_end, y - 150, x + 310, y + 150)
                canvas.box("metal5", x - 310, y - 310, x + 310, y + 310)
                canvas.box("topvia1", x - 210, y - 210, x + 210, y + 210)
    lowest = min(gm.point(net, gm_trans[GM_ORDER[0]])[1] for net in SELECT_TRUNKS)
    for net, x in SELECT_TRUNKS.items():
        straps.vertical(net, x, lowest, track[net])
        straps.via("via3", x, track[net])

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------
    trunk_low = PIN_Y["vss"] - 2000
    for x1, x2 in (VSS_LEFT, VDD_LEFT):
        canvas.box("topmetal1", x1, trunk_low, x2, band_top + 8000)
    for x1, x2 in (VSS_RIGHT, VDD_RIGHT):
        canvas.box("topmetal1", x1, PIN_Y["ibias"] - 2000, x2, band_top + 8000)

    # the two trunks of each supply joined on TopMetal2 above the band
    for net, y, trunks in (("vss", band_top + 3000, (VSS_LEFT, VSS_RIGHT)),
                           ("vdd", band_top + 7000, (VDD_LEFT, VDD_RIGHT))):
        xs = [sum(trunk) // 2 for trunk in trunks]
        canvas.box("topmetal2", xs[0] - 1000, y - 1000, xs[1] + 1000, y + 1000)
        for x in xs:
            straps.top_via2(x, y)

    # supply pins
    for net, trunk in (("vss", VSS_LEFT), ("vdd", VDD_LEFT)):
        x = sum(trunk) // 2
        y = PIN_Y[net]
        straps.up_to_topmetal1(x, y)
        pin(canvas, net, y, x + 200, height=1000)

    # capacitors' substrate rings to the left vss trunk
    for name in CINT_Y:
        box = cint_trans[name] * cint.bbox
        x = sum(VSS_LEFT) // 2
        y = box.center().y
        canvas.box("metal1", x - 200, y - 500, box.left + 1000, y + 500)
        via_stack(canvas, x, y, ("via1", "via2"))
        straps.up_to_topmetal1(x, y)

    # logic's vss ring from the left trunk on TopMetal2
    vss_ring = logic.shape("vss", "topmetal1", logic_trans)
    y = logic_box.bottom + 55000
    assert vss_ring.bottom < y < vss_ring.top
    x1, x2 = sum(VSS_LEFT) // 2, vss_ring.center().x
    canvas.box("topmetal2", x1 - 1000, y - 1000, x2 + 1000, y + 1000)
    straps.top_via2(x1, y)
    straps.top_via2(x2, y)

    # ------------------------------------------------------------------
    # Top band
    # ------------------------------------------------------------------
    ends = {net: [] for net in BAND_NETS}    # x of every rise into a strap

    def rise(net, x, y):
        straps.vertical(net, x, y, track[net])
        straps.via("via3", x, track[net])
        ends[net].append(x)

    for net in ("en", "u1", "u2", "u34", "vddl", "pd", "vss", "vdd", "hold", "rst_n",
                "logic_hold", "logic_u2", "logic_u34", "logic_rdy", "rdy"):
        x, y = pwr.point(net, pwr_trans)
        rise(net, x, y)
    for net in ("outp", "outn", "lpp", "lpn", "hold", "pd", "vdd", "vss"):
        x = switch_trans * pya.Point(switch.spines[net], 0)
        rise(net, x.x, top_edge)
    for net in ("outp", "outn", "lpp", "lpn", "pd"):
        straps.via("via3", line_x[net], track[net])
        ends[net].append(line_x[net])
    for x in SHIELDS:
        ends["vss"].append(x)
    for net, x in SELECT_TRUNKS.items():
        ends[net].append(x)

    # logic pins: top edge on Metal2, left and right edges on Metal3
    for port, net in (("units1", "units1"), ("u2", "logic_u2"), ("u34", "logic_u34")):
        x, y = logic.point(port, logic_trans)
        canvas.box("metal2", x - 100, y - 300, x + 100, top_edge + 600)
        straps.via("via2", x, top_edge + 400)
        canvas.box("metal3", x - 200, top_edge + 200, x + 200, top_edge + 600)
        straps.via("via3", x, top_edge + 400)
        rise(net, x, top_edge + 400)
    for port, net, x in (("hold", "logic_hold", logic_box.right + 2000),
                         ("rdy", "logic_rdy", logic_box.right + 3000),
                         ("rst_n", "rst_n", logic_box.left - 2000)):
        _, y = logic.point(port, logic_trans)
        straps.horizontal(net, y, logic_box.right if x > logic_box.right else logic_box.left, x)
        straps.via("via3", x, y)
        rise(net, x, y)
    for port in ("clk", "units0"):
        _, y = logic.point(port, logic_trans)
        canvas.box("metal3", 0, y - 100, logic_box.left + 300, y + 100)
        pin(canvas, port, y, logic_box.left)

    # vddl onto the logic's outer ring from above, on TopMetal2
    x = logic_box.left + 30000
    y = track["vddl"]
    straps.up_to_topmetal1(x, y)
    straps.top_via2(x, y + 3000)
    canvas.box("topmetal1", x - 950, y - 950, x + 950, y + 3950)
    canvas.box("topmetal2", x - 1000, logic_box.top - 6000, x + 1000, y + 4000)
    ends["vddl"].append(x)

    # supplies of the band to the left trunks
    for net, trunk in (("vss", VSS_LEFT), ("vdd", VDD_LEFT)):
        x = sum(trunk) // 2
        straps.up_to_topmetal1(x, track[net])
        ends[net].append(x)

    # pins of the logic side
    for net in ("en", "rdy", "units1"):
        ends[net].append(EDGE_END)
        pin(canvas, net, track[net], 2000)

    for net, xs in ends.items():
        assert len(xs) >= 2, net
        straps.horizontal(net, track[net], min(xs), max(xs))

    # ------------------------------------------------------------------
    # Boundary, ports and output
    # ------------------------------------------------------------------
    canvas.box("boundary", 0, 0, WIDTH, height)
    labelled = sorted(shape.text_string for index in layout.layer_indexes()
                      for shape in top.shapes(index).each() if shape.is_text())
    assert labelled == sorted(ports), (labelled, ports)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"nelba_top: {WIDTH / um:.1f} um x {height / um:.1f} um, {WIDTH * height / 1e12:.3f} mm2")
    for plus, minus in PAIRS:
        print(f"  {plus} {straps.length[plus] / um:.1f} um, {minus} {straps.length[minus] / um:.1f} um of strap")



if __name__ == "__main__":
    main()
