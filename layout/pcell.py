# One kit PCell to GDS

# Run by core.py as: klayout -zz -nn sg13g2.lyt -r pcell.py -rd device=nmosHV -rd w=4e-6
# -rd l=0.6e-6 -rd ng=2 -rd name=CELL -rd out=FILE. The PCell is flattened into one
# cell of the given name, so that several can be read side by side.
import pya

# Collect the parameters
params = {"w": float(w), "l": float(l)}
if device in ("nmosHV", "pmosHV"):
    params["ng"] = int(ng)

# Make the variant and flatten it
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", params)
if variant is None:
    raise RuntimeError(f"pcell: the kit has no PCell {device}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(-1, True)

# Write the cell alone
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out, options)
print(f"pcell: {name} written")
