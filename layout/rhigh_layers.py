# ==============================================================================
# rhigh_layers.py  Adds nSD and EXTBlock to Magic's rhigh cells
# ==============================================================================
# Run as: klayout -zz -r layout/rhigh_layers.py -rd gds=build/layout/preamp.gds
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0); the kit's PCell
# draws both over the same area as pSD (14/0), and so does this script.

import pya

path = gds  # noqa: F821, set by -rd
layout = pya.Layout()
layout.read(path)
psd = layout.layer(14, 0)
added = {"nSD": layout.layer(7, 0), "EXTBlock": layout.layer(111, 0)}

fixed = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = pya.Region(cell.shapes(psd))
    for index in added.values():
        cell.shapes(index).insert(region)
    fixed += 1

if fixed == 0:
    raise SystemExit(f"rhigh_layers: no rhigh cell in {path}")
layout.write(path)
print(f"rhigh_layers: nSD and EXTBlock added in {fixed} cells")
