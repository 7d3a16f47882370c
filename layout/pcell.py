"""Write one of the kit's PCells to a GDS file: pcell.py NAME OUT.gds key=value ...

Run under the kit's KLayout Python ($PYTHON_EXE), one PCell a process."""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's library imports pya)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# read the PCell name, the output file and the parameters
name, out = sys.argv[1], sys.argv[2]
params = dict(arg.split("=", 1) for arg in sys.argv[3:])

# instantiate the PCell in a top cell of its own and flatten it
layout = db.Layout()
layout.dbu = 0.001
lib = db.Library.library_by_name("SG13_dev")
decl = lib.layout().pcell_declaration(name)
values = {p.name: p.default for p in decl.get_parameters()}
values.update(params)
pcell = layout.create_cell(name, "SG13_dev", values)
if pcell is None:
    sys.exit(f"pcell.py: the kit has no PCell {name}")
top = layout.create_cell(sys.argv[2].rsplit("/", 1)[-1].split(".")[0])
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)
layout.write(out)
