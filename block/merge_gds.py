"""Merge the routed DEF with the cells' GDS into one GDS (KLayout), as
$FLOW_HOME/util/def2stream.py does: read the DEF (routing, vias, pins) with the
tech + cell LEF, drop the LEF abstracts of the cells, and instance the real
cells from build/gds/<cell>.gds instead.

    .venv/bin/python block/merge_gds.py DEF TECH_LEF CELL_LEF GDS_DIR OUT.gds TOP

Block pins get a shape on the pin datatype and a label on both the pin and the
label datatype (Magic makes a port of a label on the pin datatype).
"""
import pathlib
import sys

import klayout.db as db

# sky130 GDS numbers of the routing layers: (drawing, pin, label); cuts: drawing only
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}


def layer_map_text():
    lines = []
    for name, gl in METALS.items():
        lines.append(f"{name} NET,SPNET,VIA,FILL {gl} 20")
        lines.append(f"{name} PIN {gl} 16")
        lines.append(f"NAME {name}/PIN {gl} 5")
    for name, (gl, dt) in CUTS.items():
        lines.append(f"{name} NET,SPNET,VIA {gl} {dt}")
    lines.append("DIEAREA ALL 235 4")
    return "\n".join(lines) + "\n"


def merge(def_path, tech_lef, cell_lef, gds_dir, out, top):
    out = pathlib.Path(out).resolve()
    map_file = out.with_suffix(".map")
    map_file.write_text(layer_map_text())
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(map_file)
    cfg.lef_files = [str(pathlib.Path(p).resolve()) for p in (tech_lef, cell_lef)]
    cfg.read_lef_with_def = False
    cfg.produce_cell_outlines = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_lef_pins = False    # the LEF abstracts are replaced by the GDS anyway
    cfg.produce_lef_labels = False
    layout = db.Layout()
    layout.read(str(def_path), opt)
    top_cell = layout.cell(top)
    if top_cell is None:
        sys.exit(f"block/merge_gds.py: {def_path} has no design {top}")

    # label every block pin on the pin datatype too, so Magic sees a port
    for name, gl in METALS.items():
        lbl = layout.find_layer(gl, 5)
        if lbl is None:
            continue
        pin = layout.layer(gl, 16)
        for s in top_cell.shapes(lbl).each():
            if s.is_text():
                top_cell.shapes(pin).insert(s.text)

    # replace the LEF abstracts by the cells' own layout (cells named as their GDS top cell)
    missing = []
    for ci in list(top_cell.each_child_cell()):
        child = layout.cell(ci)
        gds = pathlib.Path(gds_dir) / f"{child.name}.gds"
        if child.name.startswith("VIA_") or child.name.startswith(top):
            continue  # generated vias from the DEF stay
        if not gds.is_file():
            missing.append(str(gds))
            continue
        child.clear()
        src = db.Layout()
        src.read(str(gds))
        if abs(src.dbu - layout.dbu) > 1e-12:
            sys.exit(f"block/merge_gds.py: {gds}: dbu {src.dbu} differs from the DEF's {layout.dbu}")
        src_top = src.cell(child.name)
        if src_top is None:
            sys.exit(f"block/merge_gds.py: {gds} has no top cell {child.name}")
        child.copy_tree(src_top)
    if missing:
        sys.exit("block/merge_gds.py: cells without GDS: " + ", ".join(missing))

    # write only the top cell and what it uses
    final = db.Layout()
    final.dbu = layout.dbu
    final.create_cell(top).copy_tree(top_cell)
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False   # same inputs, same bytes
    final.write(str(out), save)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit(__doc__)
    merge(*sys.argv[1:])
