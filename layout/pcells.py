# Kit device cells for the int1 layout

import json
import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    wanted = json.loads(open(sys.argv[1]).read())
    library = pya.Library.library_by_name("SG13_dev")
    layout = pya.Layout()
    holder = layout.create_cell("pcells")

    # make each variant once, one PCell at a time
    for name, (pcell, params) in sorted(wanted.items()):
        print(f"pcells: {name}", flush=True)
        declaration = library.layout().pcell_declaration(pcell)
        variant = layout.add_pcell_variant(library, declaration.id(), params)
        flat = layout.create_cell(name)
        flat.copy_tree(layout.cell(variant))
        holder.insert(pya.CellInstArray(flat.cell_index(), pya.Trans()))

    # keep only the flattened copies
    for cell in list(layout.each_cell()):
        if cell.name not in wanted and cell.name != "pcells":
            layout.delete_cell(cell.cell_index())
    layout.write(sys.argv[2])


main()
