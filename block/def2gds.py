"""Merge the routed DEF with the cells' own GDS: CELLS="..." python block/def2gds.py DEF GDS (KLayout's Python)."""

import os
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        print("usage: def2gds.py DEF OUT_GDS", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    tech_lef = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    layer_map = os.path.join(root, "sky130A/libs.tech/klayout/tech/sky130A.map")
    names = sorted(os.environ.get("CELLS", "").split())
    if not names:
        print("error: CELLS names no cell", file=sys.stderr)
        return 1
    cell_gds = [f"build/gds/{name}.gds" for name in names]
    cell_lef = [f"build/lef/{name}.lef" for name in names]
    for path in [source, tech_lef, layer_map, "build/lef/detrak12t.lef"] + cell_gds + cell_lef:
        if not os.path.isfile(path):
            print(f"error: no file {path}", file=sys.stderr)
            return 1

    # the cells' own layouts replace their LEF abstracts
    macros = []
    for path in cell_gds:
        layout = db.Layout()
        layout.read(path)
        macros.append(layout)

    config = db.LEFDEFReaderConfiguration()
    config.map_file = layer_map
    # LEF paths are read relative to the DEF, so they are made absolute
    config.lef_files = [os.path.abspath(path) for path in [tech_lef, "build/lef/detrak12t.lef"] + cell_lef]
    config.macro_resolution_mode = 2
    config.macro_layouts = macros
    config.produce_net_names = True
    config.produce_pin_names = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    merged = db.Layout()
    merged.read(source, options)
    tops = merged.top_cells()
    if len(tops) != 1:
        print(f"error: {source} gave {len(tops)} top cells", file=sys.stderr)
        return 1
    missing = [c.name for c in merged.each_cell() if c.name.startswith("detrak__") and c.is_empty()]
    if missing:
        print(f"error: cells without layout: {' '.join(sorted(missing))}", file=sys.stderr)
        return 1
    # no clock time in the library header, so that two runs give the same bytes
    saving = db.SaveLayoutOptions()
    saving.gds2_write_timestamps = False
    merged.write(target, saving)
    print(f"wrote {target}: top cell {tops[0].name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
