# Run from the project root: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py
import os
import sys

import pya

sys.path.insert(0, "layout")
from core_sizes import FIXED_MIM_UM  # noqa: E402

OUT = os.path.join("build", "layout", "pcells.gds")

# CELL NAME, PCELL, PARAMETERS
CELLS = [
    ("pair_unit", "nmos", {"w": "10u", "l": "0.13u", "ng": "5"}),
    ("kick", "nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("dummy", "nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("switch0", "nmos", {"w": "12u", "l": "0.13u", "ng": "6"}),
    ("switch1", "nmos", {"w": "24u", "l": "0.13u", "ng": "12"}),
    ("switch2", "nmos", {"w": "48u", "l": "0.13u", "ng": "24"}),
    ("mim_fixed", "cmim", {"w": f"{FIXED_MIM_UM}u", "l": f"{FIXED_MIM_UM}u"}),
    ("mim_trim0", "cmim", {"w": "3.5u", "l": "3.5u"}),
    ("mim_trim1", "cmim", {"w": "4.9u", "l": "4.9u"}),
    ("mim_trim2", "cmim", {"w": "6.9u", "l": "6.9u"}),
    ("tap_pair", "ptap1", {"w": "0.78u", "l": "18.9u"}),
    ("tap_switch", "ptap1", {"w": "27u", "l": "0.78u"}),
]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# One PCell at a time, each copied into a plain cell of its own name
for name, pcell, params in CELLS:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"pcells: SG13_dev has no PCell {pcell}")
    plain = layout.create_cell(name)
    plain.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
