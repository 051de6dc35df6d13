# ==============================================================================
# nelba_bias.py : bias block layout from the kit's PCells
# ==============================================================================

import math
import os

from rows import EDGE, GAP, HALF_VIA, ROOT, WIRE, Block, Canvas, Kit, finish, fingers, kit_instances, pya, read_subcircuits, tap

SCHEMATIC = os.path.join(ROOT, "spice/nelba_bias.spice")
OUTPUT = os.path.join(ROOT, "build/layout/nelba_bias.gds")

TIE_RUN = 36000         # device run between ties, so that every point is within 20 um of one (LU.a, LU.b)
ROW_WIDTH = 170000      # longest row of a split group
GATE_BAR = 100          # gate bars above the Activ, above Gat.d
SIDE = 800              # room for a gate contact left of a short finger
TIE_BUS = (-650, -400)  # Metal1 from a string's tie to its s end, below the units
RES_SPACE = 1200        # rhigh body to body
BANK_GAP = 3000         # block edge to the first resistor
BUS_PITCH = 600         # Metal3 buses below the block


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_resistors(circuit):
    resistors = []
    for name, nets, params in kit_instances(circuit, "rhigh"):
        resistors.append({"name": name, "nets": nets[:2], "bulk": nets[2],
                          "w": params["w"], "l": params["l"], "b": params.get("b", "0")})
    return resistors


def strings(circuit):
    """Series strings of a finger array, each from the s port to the d port."""
    assert circuit["ports"] == ["d", "g", "s"], circuit["ports"]
    used, result = set(), []
    starts = [device for device in circuit["devices"] if "s" in (device["d"], device["s"])]
    for first in starts:
        chain, device, net = [], first, "s"
        while True:
            used.add(device["name"])
            far = device["d"] if device["s"] == net else device["s"]
            chain.append(device)
            if far == "d":
                break
            net = far
            device = next(dv for dv in circuit["devices"]
                          if dv["name"] not in used and net in (dv["d"], dv["s"]))
        assert all(device["b"] == "s" and device["g"] == "g" for device in chain), chain
        result.append(chain)
    assert len(used) == len(circuit["devices"]), "devices outside the strings"
    return result


def chains(resistors):
    """Resistors in series, each chain in order from an end not shared with another."""
    count = {}
    for res in resistors:
        for net in res["nets"]:
            count[net] = count.get(net, 0) + 1
    left, result = list(resistors), []
    while left:
        first = next(res for res in left if any(count[net] == 1 for net in res["nets"]))
        net = first["nets"][0] if count[first["nets"][0]] == 1 else first["nets"][1]
        chain, res = [], first
        while res:
            left.remove(res)
            near, far = (res["nets"][0], res["nets"][1]) if res["nets"][0] == net else (res["nets"][1], res["nets"][0])
            chain.append(dict(res, left=near, right=far))
            net = far
            res = next((other for other in left if net in other["nets"] and count[net] == 2), None)
        result.append(chain)
    return sorted(result, key=len)


# ------------------------------------------------------------------------------
# Finger strings
# ------------------------------------------------------------------------------
# One cell a string of an array: units side by side from the s end, neighbours
# joined by a Metal1 jumper, or by a Metal2 hop where a tie sits between them.
# A poly bar above the Activ joins the gates. The tie sits below the units and
# a Metal1 bus joins it to the s end, which is the units' bulk net.

def string_item(layout, kit, chain, tie_kind, nets, cache={}):
    key = tuple((device["model"], device["w"], device["l"]) for device in chain)
    if key not in cache:
        cell = layout.create_cell(f"nelba_bias_string{len(cache)}")
        canvas = Canvas(layout, cell)
        tie = kit.tap(tie_kind)
        units = [kit.mos(*unit) for unit in key]
        top = units[0]["top"]
        assert all(unit["top"] == top for unit in units)

        x, run, ties, placed = 0, 0, [], []
        for unit in units:
            if placed and run + GAP + unit["width"] > TIE_RUN:
                x += GAP
                canvas.place(tie["cell"], x, -tie["top"])
                ties.append(x)
                x += tie["width"]
                run = 0
            if placed:
                x += GAP
                run += GAP
            canvas.place(unit["cell"], x, 0)
            placed.append((unit, x, len(ties)))
            x += unit["width"]
            run += unit["width"]

        # jumpers and hops
        for (unit_a, xa, tie_a), (unit_b, xb, tie_b) in zip(placed, placed[1:]):
            right, left = xa + unit_a["stripes"][1], xb + unit_b["stripes"][0]
            if tie_a == tie_b:
                canvas.box("metal1", right - 80, 0, left + 80, top)
            else:
                for sx in (right, left):
                    canvas.box("metal1", sx - 105, top - 440, sx + 105, top)
                    canvas.cut("via1", sx, top // 2)
                canvas.box("metal2", right - HALF_VIA - 50, top // 2 - WIRE // 2,
                           left + HALF_VIA + 50, top // 2 + WIRE // 2)

        # gates
        first, last = placed[0], placed[-1]
        canvas.box("gatpoly", first[1] + first[0]["gate"].left, top + GATE_BAR,
                   last[1] + last[0]["gate"].right, top + 540)

        # ties to the s end
        source = first[1] + first[0]["stripes"][0]
        if ties:
            canvas.box("metal1", source - 105, TIE_BUS[0], source + 105, 0)
            canvas.box("metal1", source - 105, TIE_BUS[0], ties[-1] + tie["metal"].right, TIE_BUS[1])

        cache[key] = {"cell": cell, "width": x, "top": top, "hv": False, "kind": units[0]["kind"],
                      "stripes": [source, last[1] + last[0]["stripes"][1]],
                      "gate": pya.Box(first[1] + first[0]["gate"].left, first[0]["gate"].bottom,
                                      first[1] + first[0]["gate"].right, first[0]["gate"].top)}
    return dict(cache[key], nets=nets)


def side_gate(layout, item, cache={}):
    """A short or narrow finger with its gate contact moved left of the Activ.

    Above a minimum-length gate the contact has no poly to sit in, and on a
    narrow finger the gate's Metal2 riser has no room between the source and
    drain risers.
    """
    key = item["cell"].cell_index()
    if key not in cache:
        gate, top = item["gate"], item["top"]
        cell = layout.create_cell(f"{item['cell'].name}_side")
        canvas = Canvas(layout, cell)
        canvas.place(item["cell"], SIDE, 0)
        canvas.box("gatpoly", SIDE + gate.left, top, SIDE + gate.right, top + 540)
        canvas.box("gatpoly", SIDE // 2 - 200, top + GATE_BAR, SIDE + gate.right, top + 540)
        cache[key] = {"cell": cell, "width": item["width"] + SIDE,
                      "stripes": [SIDE + x for x in item["stripes"]],
                      "gate": pya.Box(SIDE // 2 - 200, gate.bottom, SIDE // 2 + 200, gate.top)}
    return dict(item, **cache[key])


def with_gate_room(items, layout):
    return [side_gate(layout, item) if item["gate"].width() < 300
            or item["stripes"][1] - item["stripes"][0] < 2 * (WIRE + 210) else item for item in items]


def array_items(layout, kit, circuit, nets, tie_kind):
    ports = dict(zip(circuit["ports"], nets))
    return [string_item(layout, kit, chain, tie_kind, {"d": ports["d"], "g": ports["g"], "s": ports["s"]})
            for chain in strings(circuit)]


# ------------------------------------------------------------------------------
# Orders and rows
# ------------------------------------------------------------------------------

def interleave(groups):
    """Groups spread evenly along a mirror-symmetric sequence, so that each
    group with an even count has its centroid at the middle."""
    slots = []
    for index, group in enumerate(groups):
        half = len(group) // 2
        slots += [((k + 0.5) / half, index) for k in range(half)]
    first = [index for _, index in sorted(slots)]
    middle = [index for index, group in enumerate(groups) if len(group) % 2]
    order = first + middle + first[::-1]
    taken = [iter(group) for group in groups]
    return [next(taken[index]) for index in order]


def tied(items, kind, net, kit):
    result = [tap(kit, kind, net)]
    run = 0
    for item in items:
        if run and run + GAP + item["width"] > TIE_RUN:
            result.append(tap(kit, kind, net))
            run = 0
        result.append(item)
        run += item["width"] + (GAP if run else 0)
    return result + [tap(kit, kind, net)]


def width(items):
    return 2 * EDGE + sum(item["width"] for item in items) + GAP * (len(items) - 1)


def split(items, kind, net, kit, well=None):
    """Rows of nearly equal length with ties, from one sequence."""
    for count in range(1, len(items) + 1):
        size = math.ceil(len(items) / count)
        rows = [{"items": tied(items[k:k + size], kind, net, kit)} for k in range(0, len(items), size)]
        if max(width(row["items"]) for row in rows) <= ROW_WIDTH:
            break
    for row in rows:
        if well:
            row["well"] = well
    return rows


def block_rows(layout, kit, circuits):
    circuit = circuits["nelba_bias"]
    devices = {device["name"]: device for device in circuit["devices"]}
    arrays = [inst for inst in circuit["instances"] if inst["cell"] in circuits]
    placed = set()

    def take(names):
        placed.update(names)
        return with_gate_room([item for name in names for item in fingers(kit, devices[name])], layout)

    nmos = {name for name, device in devices.items() if device["model"].endswith("nmos")}
    pmos = set(devices) - nmos
    substrate = {devices[name]["b"] for name in nmos}
    assert len(substrate) == 1, substrate
    substrate = substrate.pop()

    # n-finger composites on the diode's line, grouped by the drain of their top
    n_arrays = [inst for inst in arrays if circuits[inst["cell"]]["devices"][0]["model"].endswith("nmos")]
    p_arrays = [inst for inst in arrays if inst not in n_arrays]
    line = {inst["nets"][1] for inst in n_arrays}
    assert len(line) == 1, line
    line = line.pop()
    tops = [name for name in sorted(nmos) if devices[name]["g"] == line and devices[name]["s"] != substrate]
    group_of = {devices[name]["s"]: devices[name]["d"] for name in tops}
    bottoms = [name for name in sorted(nmos) if devices[name]["g"] == line and devices[name]["s"] == substrate]
    drains = list(dict.fromkeys(devices[name]["d"] for name in tops))

    top_groups = [take([name for name in tops if devices[name]["d"] == drain]) for drain in drains]
    string_groups = [[item for inst in n_arrays if group_of[inst["nets"][0]] == drain
                      for item in array_items(layout, kit, circuits[inst["cell"]], inst["nets"], "ptap1")]
                     for drain in drains]
    single_groups = [take([name for name in bottoms if group_of[devices[name]["d"]] == drain])
                     for drain in drains]

    # other composites of the same geometry: the OTA's mirror and output sink
    top_size = (devices[tops[0]]["w"] / devices[tops[0]]["ng"], devices[tops[0]]["l"])
    unit = circuits[n_arrays[0]["cell"]]["devices"][0]
    bottom_size = (unit["w"], unit["l"])

    def same(name, size):
        device = devices[name]
        return name in nmos and name not in placed and (device["w"] / device["ng"], device["l"]) == size

    other_tops = take([name for name in devices if same(name, top_size)])
    other_bottoms = take([name for name in devices if same(name, bottom_size)])

    # replica OTA pair, two half-width fingers a side, ABBA
    pair = [name for name in devices if name in nmos and name not in placed and devices[name]["s"] in drains]
    assert len(pair) == 2, pair
    halves = [fingers(kit, dict(devices[name], ng=2 * devices[name]["ng"])) for name in pair]
    placed.update(pair)
    pair_items = [halves[0][0], halves[1][0], halves[1][1], halves[0][1]]

    small = take([name for name in devices if name in nmos and name not in placed])

    # p side: the vbp diode's strings with the p-fingers that it feeds
    p_line = {inst["nets"][1] for inst in p_arrays}
    assert len(p_line) == 1, p_line
    p_line = p_line.pop()
    p_unit = circuits[p_arrays[0]["cell"]]["devices"][0]
    diode = [item for inst in p_arrays
             for item in array_items(layout, kit, circuits[inst["cell"]], inst["nets"], "ntap1")]
    fed = take([name for name in sorted(pmos) if devices[name]["g"] == p_line
                and (devices[name]["w"] / devices[name]["ng"], devices[name]["l"]) == (p_unit["w"], p_unit["l"])])
    well = {inst["nets"][2] for inst in p_arrays}.pop()

    wells = {}
    for name in devices:
        if name in pmos and name not in placed:
            wells.setdefault(devices[name]["b"], []).append(name)

    # bottom to top: strings either side of the singles, tops, the rest of the
    # substrate devices, then one well net after another
    strings_order = interleave(string_groups)
    string_rows = split(strings_order, "ptap1", substrate, kit)
    middle = len(string_rows) // 2
    rows = string_rows[:middle]
    rows += split(interleave(single_groups + [other_bottoms]), "ptap1", substrate, kit)
    rows += string_rows[middle:]
    rows += split(interleave(top_groups) + other_tops, "ptap1", substrate, kit)
    rows += split(small + pair_items, "ptap1", substrate, kit)
    rows += split(interleave([diode, fed]), "ntap1", well, kit, well=well)
    for bulk, names in sorted(wells.items(), key=lambda item: item[0] != well):
        rows += split(take(names), "ntap1", bulk, kit, well=bulk)

    missing = set(devices) - placed
    assert not missing, f"devices not placed: {sorted(missing)}"
    return rows, substrate


# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------
# rhigh units in one row right of the block, both terminals at their foot.
# Neighbours in a chain share a Metal1 jumper. Dummies at the divider's ends
# are shorted to the substrate net. Nets that the block also uses drop on
# Metal2 to Metal3 buses below the block, which meet the Metal4 spines.

def draw_bank(block, resistor_chains, substrate, block_nets):
    layout, canvas = block.layout, block.canvas
    cells = {}

    def unit(res):
        key = (res["w"], res["l"], res["b"])
        if key not in cells:
            cell = layout.create_cell("rhigh", "SG13_dev", {"w": res["w"], "l": res["l"], "b": res["b"]})
            metal = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
            cells[key] = (cell, sorted((box.bbox() for box in metal.each()), key=lambda box: box.left))
        return cells[key]

    sequence = [(res, False) for chain in resistor_chains[:-1] for res in chain]
    divider = resistor_chains[-1]
    dummy = dict(divider[0], left=substrate, right=substrate)
    sequence += [(dummy, True)] + [(res, False) for res in divider] + [(dummy, True)]
    assert all(res["bulk"] == substrate for res, _ in sequence)

    x, y = block.width + BANK_GAP, 1000
    drops, seen, previous = [], set(), None
    for res, is_dummy in sequence:
        cell, pads = unit(res)
        canvas.place(cell, x, y)
        left, right = pads[0].moved(x, y), pads[1].moved(x, y)
        if previous and previous[0]["right"] == res["left"]:
            canvas.box("metal1", previous[1].left, left.bottom, left.right, left.top)
        if is_dummy:
            canvas.box("metal1", left.left, left.bottom, right.right, left.top)
            drops.append((substrate, left.center()))
            seen.add(substrate)
        for net, pad in ((res["left"], left), (res["right"], right)):
            if net in block_nets and net not in seen:
                drops.append((net, pad.center()))
                seen.add(net)
        previous = (res, right)
        x += cell.bbox().width() + RES_SPACE

    # drops to the buses, buses to the spines
    bus_y = {net: -1000 - k * BUS_PITCH for k, net in enumerate(sorted(seen))}
    for net, point in drops:
        canvas.cut("via1", point.x, point.y)
        canvas.box("metal2", point.x - WIRE // 2, bus_y[net] - HALF_VIA - 50,
                   point.x + WIRE // 2, point.y + HALF_VIA + 50)
        canvas.cut("via2", point.x, bus_y[net])
    for net, by in bus_y.items():
        sx = block.spines[net]
        canvas.box("metal4", sx - WIRE // 2, by - HALF_VIA - 50, sx + WIRE // 2, 0)
        canvas.cut("via3", sx, by)
        xs = [sx] + [point.x for other, point in drops if other == net]
        canvas.box("metal3", min(xs) - HALF_VIA - 50, by - WIRE // 2, max(xs) + HALF_VIA + 50, by + WIRE // 2)


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def main():
    circuits = read_subcircuits(SCHEMATIC)
    circuit = circuits["nelba_bias"]
    ports = circuit["ports"]

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)

    rows, substrate = block_rows(layout, kit, circuits)
    resistors = read_resistors(circuit)
    block_nets = {net for device in circuit["devices"] for net in (device["d"], device["g"], device["s"], device["b"])}
    block_nets |= {net for inst in circuit["instances"] if inst["cell"] in circuits for net in inst["nets"]}
    bank_nets = {net for res in resistors for net in res["nets"] if net in block_nets} | {substrate}

    block = Block(layout, kit, "nelba_bias", rows, leave=list(ports) + sorted(bank_nets)).build()
    draw_bank(block, chains(resistors), substrate, block_nets)

    finish(block, ports, 500, OUTPUT, f"{len(rows)} rows")


if __name__ == "__main__":
    main()
