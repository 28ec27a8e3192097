"""Sequencer GDS with the supply labels of the section.

The routed block names its supplies VDD and VSS, and the section and the gate
netlist name them vccd and vssd, so the labels are renamed in a copy. The flow
puts each port's label on a pin shape that reaches past the end of its wire, and
the extraction reads only drawn metal, so the pin shapes are copied onto their
drawing layers too.
Run as: klayout -b -r flow/supply_labels.py -rd source=IN.gds -rd target=OUT.gds
"""

import klayout.db as db

names = {"VDD": "vccd", "VSS": "vssd"}
metals = [67, 68, 69, 70, 71, 72]
pin, drawing = 16, 20

# Rename the top cell's supply labels
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
renamed = 0
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text_string in names:
            shape.text_string = names[shape.text_string]
            renamed += 1
if renamed == 0:
    raise SystemExit("supply_labels: no VDD or VSS label in the top cell")

# Draw the pin shapes on their metal
copied = 0
for metal in metals:
    source_layer = layout.find_layer(metal, pin)
    if source_layer is None:
        continue
    target_layer = layout.layer(metal, drawing)
    for shape in top.shapes(source_layer).each():
        top.shapes(target_layer).insert(shape)
        copied += 1
if copied == 0:
    raise SystemExit("supply_labels: no pin shape in the top cell")
layout.write(target)
print(f"supply_labels: renamed {renamed} labels, drew {copied} pin shapes, wrote {target}")
