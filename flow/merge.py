# Utpix: the routed DEF merged with our cell GDS into one GDS (KLayout batch mode):
#   klayout -zz -r flow/merge.py -rd platform=DIR -rd def=X.def -rd top=NAME -rd out=X.gds
# The DEF is read with the kit's KLayout technology and layer map (copied into the
# platform by `ut platform`), so routing, vias and pin labels land on the kit's layers;
# each cell that the DEF names is then replaced by our GDS of that cell (platform/gds).
# Written for Utpix (not derived from ORFS's def2stream.py); exits 1 on any missing cell.
import glob
import os
import sys

import pya

platform = globals()["platform"]
def_path, top_name, out_path = globals()["def"], globals()["top"], globals()["out"]
tech = pya.Technology()
tech.load(os.path.join(platform, "klayout", "sg13g2.lyt"))
opts = tech.load_layout_options
cfg = opts.lefdef_config
cfg.map_file = os.path.join(platform, "klayout", "sg13g2.map")
cfg.lef_files = [os.path.join(platform, "lef", f) for f in ("sg13g2_tech.lef", "utpix_tech.lef", "utpix.lef")]
cfg.read_lef_with_def = False
# Our cells come from GDS, not from their LEF abstracts.
cfg.macro_resolution_mode = 2  # "always GDS": LEF macros become empty placeholder cells

ly = pya.Layout()
ly.read(def_path, opts)
top = ly.cell(top_name)
if top is None:
    print(f"merge: no top cell {top_name} in the DEF")
    sys.exit(1)

used = {inst.cell.name for inst in top.each_inst()}
errors = 0
for name in sorted(used):
    if name.startswith("VIA") or name.endswith("_DEF_FILL"):
        continue
    gds = os.path.join(platform, "gds", f"{name}.gds")
    if not os.path.exists(gds):
        print(f"merge: ERROR no GDS for cell {name}")
        errors += 1
        continue
    src = pya.Layout()
    src.read(gds)
    if src.dbu != ly.dbu:
        print(f"merge: ERROR {gds} dbu {src.dbu}, DEF dbu {ly.dbu}")
        errors += 1
        continue
    tgt = ly.cell(name)
    tgt.clear()
    tgt.copy_tree(src.cell(name))

for c in ly.each_cell():
    if c.cell_index() != top.cell_index() and c.is_empty() and not c.name.startswith("VIA"):
        print(f"merge: ERROR cell {c.name} is empty after the merge")
        errors += 1

result = pya.Layout()
result.dbu = ly.dbu
t = result.create_cell(top.name)
t.copy_tree(top)
result.write(out_path)
print(f"merge: wrote {out_path} ({len(used)} cell kinds, {errors} errors)")
sys.exit(1 if errors else 0)
