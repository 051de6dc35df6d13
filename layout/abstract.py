# ==============================================================================
# abstract.py : abstract LEF of a drawn macro
# ==============================================================================

import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# ------------------------------------------------------------------------------
# Layers and pins
# ------------------------------------------------------------------------------

METALS = {                     # GDS layer number: LEF layer
    8:   "Metal1",
    10:  "Metal2",
    30:  "Metal3",
    50:  "Metal4",
    67:  "Metal5",
    126: "TopMetal1",
    134: "TopMetal2",
}
DRAWING  = 0
PIN      = 2
TEXT     = 25
BOUNDARY = (189, 4)            # prBoundary

PORTS = {                      # port: DIRECTION, USE
    "inp":    ("INPUT",  "ANALOG"),
    "inn":    ("INPUT",  "ANALOG"),
    "outp":   ("OUTPUT", "ANALOG"),
    "outn":   ("OUTPUT", "ANALOG"),
    "vcm":    ("OUTPUT", "ANALOG"),
    "ibias":  ("INPUT",  "ANALOG"),
    "en":     ("INPUT",  "SIGNAL"),
    "clk":    ("INPUT",  "SIGNAL"),
    "units0": ("INPUT",  "SIGNAL"),
    "units1": ("INPUT",  "SIGNAL"),
    "rdy":    ("OUTPUT", "SIGNAL"),
    "vdd":    ("INOUT",  "POWER"),
    "vss":    ("INOUT",  "GROUND"),
}


class Refused(Exception):
    pass


# ------------------------------------------------------------------------------
# Technology LEF and schematic
# ------------------------------------------------------------------------------

def read_tech(path):
    """DATABASE MICRONS and the least spacing of each routing layer, in um."""
    if not os.path.isfile(path):
        raise Refused(f"no technology LEF at {path}")
    text = re.sub(r"#[^\n]*", "", open(path).read())
    units = re.search(r"\bDATABASE\s+MICRONS\s+(\d+)\s*;", text)
    if not units:
        raise Refused(f"{path} gives no DATABASE MICRONS")
    spacing = {}
    for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        statements = [part.split() for part in body.split(";")]
        if ["TYPE", "ROUTING"] not in statements:
            continue
        values = []
        for words in statements:
            if words[:1] == ["SPACING"] and len(words) == 2:
                values.append(float(words[1]))
            elif words[:1] == ["SPACINGTABLE"] and "WIDTH" in words:
                # first row, the spacings of the narrowest wires
                row = words[words.index("WIDTH") + 2:]
                if "WIDTH" in row:
                    row = row[:row.index("WIDTH")]
                values += [float(word) for word in row]
        if values:
            spacing[name] = min(values)
    missing = [name for name in METALS.values() if name not in spacing]
    if missing:
        raise Refused(f"{path} has no routing layer with a spacing for {', '.join(missing)}")
    return int(units.group(1)), spacing


def read_ports(path, cell):
    """Ports of the .subckt line of the cell, continuation lines joined."""
    if not os.path.isfile(path):
        raise Refused(f"no schematic at {path}")
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = [line.split()[2:] for line in lines
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(found) != 1:
        raise Refused(f"{path} holds {len(found)} .subckt {cell} lines, not one")
    ports = [word for word in found[0] if "=" not in word and word.lower() != "params:"]
    if not ports:
        raise Refused(f".subckt {cell} in {path} has no ports")
    return ports


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_layout(path, name, units):
    """Boundary, drawn metal and pins of the top cell, in LEF database units."""
    if not os.path.isfile(path):
        raise Refused(f"no layout at {path}")
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        raise Refused(f"{path} holds no cell {name}")
    top = layout.cell(name)

    # Coordinates are scaled to the LEF grid, which must hold them exactly.
    scale = layout.dbu * units
    if scale < 1 - 1e-9 or abs(scale - round(scale)) > 1e-9:
        raise Refused(f"the layout's grid of {layout.dbu:g} um is no multiple of the LEF's 1/{units} um")
    trans = db.ICplxTrans(round(scale))

    def index(number, datatype):
        return layout.find_layer(number, datatype)

    def own_shapes(number, datatype):
        found = index(number, datatype)
        return [] if found is None else list(top.shapes(found).each())

    def everything(number, datatype):
        found = index(number, datatype)
        region = db.Region() if found is None else db.Region(top.begin_shapes_rec(found))
        return region.transformed(trans).merged()

    # boundary
    outline = [shape for shape in own_shapes(*BOUNDARY) if not shape.is_text()]
    if len(outline) != 1 or not outline[0].polygon.is_box():
        raise Refused(f"{name} has {len(outline)} shapes on prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}, not one rectangle")
    boundary = outline[0].polygon.transformed(trans).bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise Refused(f"the boundary of {name} starts at ({boundary.left / units:g}, {boundary.bottom / units:g}), "
                      "not at the cell's origin")
    extent = top.bbox().transformed(trans)
    if not boundary.contains(extent.p1) or not boundary.contains(extent.p2):
        raise Refused(f"{name} reaches {extent.to_dtype(1 / units)}, outside its boundary {boundary.to_dtype(1 / units)}")

    metal = {number: everything(number, DRAWING) for number in METALS}
    rectangles, labels, faults = [], [], []
    for number, lef_name in METALS.items():
        for shape in own_shapes(number, PIN):
            if shape.is_text():
                continue
            polygon = shape.polygon.transformed(trans)
            box = polygon.bbox()
            where = f"{lef_name} pin shape at {box.to_dtype(1 / units)}"
            if not polygon.is_box():
                faults.append(f"the {where} is no rectangle")
            elif not (db.Region(box) - metal[number]).is_empty():
                faults.append(f"the {where} is not inside drawn {lef_name}")
            elif not sides(box, boundary):
                faults.append(f"the {where} does not touch the boundary")
            else:
                rectangles.append({"layer": number, "box": box, "names": set()})
        for shape in own_shapes(number, TEXT):
            if shape.is_text():
                point = shape.text.transformed(trans).trans.disp
                labels.append((shape.text.string, number, db.Point(point.x, point.y)))
    return boundary, metal, rectangles, labels, faults


def sides(box, boundary):
    """Sides of the boundary that the box touches from inside."""
    if not (boundary.contains(box.p1) and boundary.contains(box.p2)):
        return []
    return [side for side, touches in (("left", box.left == boundary.left), ("right", box.right == boundary.right),
                                       ("bottom", box.bottom == boundary.bottom), ("top", box.top == boundary.top))
            if touches]


def pins_of(rectangles, labels, ports, schematic, cell, units):
    """{port: rectangle}, once every pin, label and port agree."""
    faults = []
    for text, number, point in labels:
        holders = [rect for rect in rectangles if rect["layer"] == number and rect["box"].contains(point)]
        if not holders:
            faults.append(f"the label {text} on {METALS[number]} at ({point.x / units:g}, {point.y / units:g}) "
                          f"lies in no {METALS[number]} pin rectangle")
        for rect in holders:
            rect["names"].add(text)

    pins = {}
    for rect in rectangles:
        where = f"the {METALS[rect['layer']]} pin rectangle at {rect['box'].to_dtype(1 / units)}"
        if not rect["names"]:
            faults.append(f"{where} has no label")
        elif len(rect["names"]) > 1:
            faults.append(f"{where} carries the labels {', '.join(sorted(rect['names']))}")
        else:
            pins.setdefault(next(iter(rect["names"])), []).append(rect)
    for name, found in pins.items():
        layers = sorted({METALS[rect["layer"]] for rect in found})
        if len(layers) > 1:
            faults.append(f"the pin {name} is labelled on {' and '.join(layers)}")
        elif len(found) > 1:
            faults.append(f"the pin {name} has {len(found)} rectangles on {layers[0]}, and a pin is one rectangle")

    for port in ports:
        if port not in pins:
            faults.append(f"the port {port} of {cell} has no pin")
        if port not in PORTS:
            faults.append(f"the port {port} has no DIRECTION and USE in layout/abstract.py")
    for name in pins:
        if name not in ports:
            faults.append(f"the pin {name} is no port of .subckt {cell} in {schematic}")
    if faults:
        raise Refused("\n".join(faults))
    return {port: pins[port][0] for port in ports}


# ------------------------------------------------------------------------------
# Obstructions
# ------------------------------------------------------------------------------
# Every routing layer that carries metal is blocked over the whole boundary,
# because no wire of the level above may pass over the filter's nodes. Each
# pin keeps a clearance of its layer's least spacing on its own layer, so a
# wire can reach it across the boundary.

def obstructions(boundary, metal, pins, spacing, units):
    found = {}
    for number, lef_name in METALS.items():
        if metal[number].is_empty():
            continue
        clearance = round(spacing[lef_name] * units)
        region = db.Region(boundary)
        for rect in pins.values():
            if rect["layer"] == number:
                region -= db.Region(rect["box"].enlarged(clearance, clearance))
        pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_simple)
        boxes = []
        for polygon in pieces.each():
            if not polygon.is_box():
                raise Refused(f"the {lef_name} obstruction has a piece that is no rectangle")
            boxes.append(polygon.bbox())
        found[lef_name] = sorted(boxes, key=lambda box: (box.bottom, box.left))
    return found


# ------------------------------------------------------------------------------
# LEF and pin table
# ------------------------------------------------------------------------------

def lef_text(cell, units, boundary, pins, blocked, source):
    digits = len(str(units)) - 1

    def um(value):
        return f"{value / units:.{digits}f}"

    def rect(box):
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    lines = [f"# {cell}.lef : abstract of {cell}, written by layout/abstract.py from {source}",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             "UNITS",
             f"  DATABASE MICRONS {units} ;",
             "END UNITS",
             "",
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
             "  SYMMETRY X Y ;"]
    for name, pin in pins.items():
        direction, use = PORTS[name]
        lines += [f"  PIN {name}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;",
                  "    PORT",
                  f"      LAYER {METALS[pin['layer']]} ;",
                  f"        {rect(pin['box'])}",
                  "    END",
                  f"  END {name}"]
    lines.append("  OBS")
    for lef_name, boxes in blocked.items():
        lines.append(f"    LAYER {lef_name} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def pin_table(pins, boundary, units):
    rows = ["| Pin | Metal | x (um) | y (um) | Edge |", "|---|---|---|---|---|"]
    for name, pin in pins.items():
        box = pin["box"]
        rows.append(f"| {name} | {METALS[pin['layer']]} | {(box.left + box.right) / 2 / units:.3f} | "
                    f"{(box.bottom + box.top) / 2 / units:.3f} | {', '.join(sides(box, boundary))} |")
    return "\n".join(rows)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the abstract LEF of a drawn macro.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--schematic", help="SPICE file with the cell's .subckt line (default spice/CELL.spice)")
    args = parser.parse_args()
    schematic = args.schematic or os.path.join(ROOT, "spice", f"{args.cell}.spice")

    try:
        units, spacing = read_tech(TECH_LEF)
        ports = read_ports(schematic, args.cell)
        boundary, metal, rectangles, labels, faults = read_layout(args.gds, args.cell, units)
        if faults:
            raise Refused("\n".join(faults))
        pins = pins_of(rectangles, labels, ports, schematic, args.cell, units)
        blocked = obstructions(boundary, metal, pins, spacing, units)
        text = lef_text(args.cell, units, boundary, pins, blocked, args.gds)
    except Refused as error:
        # A stale LEF from an earlier run must not pass for this layout's.
        if os.path.exists(args.lef):
            os.remove(args.lef)
        for line in str(error).splitlines():
            print(f"abstract.py: {line}", file=sys.stderr)
        return 1

    folder = os.path.dirname(os.path.abspath(args.lef))
    os.makedirs(folder, exist_ok=True)
    partial = args.lef + ".partial"
    with open(partial, "w") as out:
        out.write(text)
    os.replace(partial, args.lef)
    print(pin_table(pins, boundary, units))
    return 0


if __name__ == "__main__":
    sys.exit(main())
