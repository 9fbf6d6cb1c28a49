"""Control block GDS stream."""

import argparse
import os
import sys

import klayout.db as db

TOP = "grims12t_ctrl"
PIN, DRAWING = 16, 20


def main():
    pdk = os.environ["PDK_ROOT"]
    ap = argparse.ArgumentParser(
        description="Stream the routed grims12t_ctrl DEF to GDS, with the cells' own GDS in place of their LEF "
                    "abstracts. Layers follow the kit's LEF/DEF map, and pin shapes are copied to drawing so that each "
                    "pin is metal. Run from the project root with a Python that has klayout.db; exits 1 when a cell "
                    "has no layout or the top cell is missing.")
    ap.add_argument("--def", dest="def_file", default=f"build/ctrl/{TOP}.def")
    ap.add_argument("--out", default=f"build/ctrl/{TOP}.gds")
    ap.add_argument("--tech-lef", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    ap.add_argument("--lef", nargs="+", required=True, help="the site LEF and every cell's LEF (blocks/ctrl/ctrl.mk)")
    ap.add_argument("--gds", nargs="+", required=True, help="every cell's GDS")
    ap.add_argument("--map", default=f"{pdk}/sky130A/libs.tech/klayout/tech/sky130A.map")
    args = ap.parse_args()

    # Read the cells' layouts
    cells = []
    for path in args.gds:
        lib = db.Layout()
        lib.read(path)
        cells.append(lib)

    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.map_file = args.map
    cfg.read_lef_with_def = False
    cfg.lef_files = [os.path.abspath(p) for p in [args.tech_lef] + args.lef]  # else taken from the DEF folder
    cfg.macro_resolution_mode = 0  # LEF abstracts only where no layout is given
    cfg.macro_layouts = cells
    cfg.produce_labels = True
    cfg.produce_pins = True
    cfg.dbu = 0.001

    layout = db.Layout()
    layout.read(args.def_file, opts)
    top = layout.cell(TOP)
    if top is None:
        sys.exit(f"ERROR: no cell {TOP} in {args.def_file}")

    # Copy pins to drawing, because the map puts DEF pins on xx/16 alone
    for info in list(layout.layer_infos()):
        if info.datatype == PIN:
            drawing = layout.layer(db.LayerInfo(info.layer, DRAWING))
            top.shapes(drawing).insert(top.shapes(layout.layer(info)))

    # Refuse cells without layout
    used = {layout.cell(i).name for i in top.called_cells()}
    empty = sorted(name for name in used if layout.cell(name).is_empty())
    if empty:
        sys.exit(f"ERROR: cells with no layout: {', '.join(empty)}")

    # Keep the top cell's tree
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False  # the same DEF gives the same bytes
    layout.write(args.out, save)
    layers = sorted((layout.get_info(i).layer, layout.get_info(i).datatype)
                    for i in layout.layer_indexes() if not top.begin_shapes_rec(i).at_end())
    print(f"wrote {args.out}: top {TOP}, cells {', '.join(sorted(used))}")
    print("layers " + " ".join(f"{l}/{d}" for l, d in layers))


if __name__ == "__main__":
    main()
