# Writes the kit's npn13G2 PCell at each Nx into one GDS for Magic.
# Run as: klayout -b -r layout/npn13g2.py -rd output=build/layout/npn13g2.gds -rd nx=3,4
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

counts = [int(word) for word in nx.split(",")]  # noqa: F821  (set by -rd)
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("npn13g2_cells")

# one PCell at a time, each renamed so Magic finds it by Nx
for number, count in enumerate(counts):
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if variant is None:
        sys.exit(f"no npn13G2 PCell for Nx={count}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = f"npn13G2_nx{count}"
    top.insert(pya.CellInstArray(static.cell_index(), pya.Trans(0, number * 20000)))

layout.cleanup()
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)  # noqa: F821
layout.write(output)  # noqa: F821
