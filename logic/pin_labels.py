# ==============================================================================
# pin_labels.py : routed GDS of nelba_ctrl with the schematic's port names
# ==============================================================================
# The flow labels a bus bit as units[0] and the supplies as VDD and VSS,
# while the subcircuit that LVS compares and the macro calls names them
# units0, vdd and vss. Only the top cell's pin texts are renamed.

import re
import sys

import klayout.db as db

flow_gds, spice, out_gds = sys.argv[1:4]
top_name = "nelba_ctrl"

# Ports of the schematic
ports = None
with open(spice) as channel:
    for line in channel:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == top_name:
            ports = words[2:]
if ports is None:
    sys.exit(f"pin_labels: no .subckt {top_name} in {spice}")


def schematic_name(label):
    """units[0] -> units0, VDD -> vdd, as the SPICE writer names them."""
    name = re.sub(r"\[(\d+)\]$", r"\1", label)
    return name.lower() if name in ("VDD", "VSS") else name


layout = db.Layout()
layout.read(flow_gds)
top = layout.cell(top_name)
if top is None:
    sys.exit(f"pin_labels: no cell {top_name} in {flow_gds}")

# Pin texts lie on the metals' pin datatype, 25 on IHP.
labelled = set()
renamed = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        text = shape.text
        name = schematic_name(text.string)
        if name not in ports:
            sys.exit(f"pin_labels: pin text {text.string} on {info} is no port of {top_name}")
        if name != text.string:
            text.string = name
            shape.text = text
            renamed += 1
        labelled.add(name)

missing = [port for port in ports if port not in labelled]
if missing:
    sys.exit(f"pin_labels: ports {' '.join(missing)} have no pin text in {flow_gds}")

layout.write(out_gds)
print(f"pin_labels: {renamed} pin texts renamed, {len(ports)} ports labelled in {out_gds}")
