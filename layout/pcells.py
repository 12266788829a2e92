# Runs inside klayout -zz with KLAYOUT_PATH set to the kit's klayout folder.
# Reads a JSON list of {"name", "pcell", "params"} (the global spec) and writes
# one plain cell of each name to the GDS file named by the global out.
import json

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
names = []
for item in json.load(open(spec)):
    # IHP's PCells are made one at a time, each copied to a plain cell
    variant = layout.create_cell(item["pcell"], "SG13_dev", item["params"])
    if variant is None:
        raise RuntimeError(f"the kit has no PCell {item['pcell']}")
    target = layout.create_cell(item["name"])
    target.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    if target.bbox().empty():
        raise RuntimeError(f"the PCell {item['pcell']} drew nothing for {item['name']}")
    names.append(item["name"])
options = pya.SaveLayoutOptions()
options.clear_cells()
for name in names:
    options.add_cell(layout.cell(name).cell_index())
layout.write(out, options)
