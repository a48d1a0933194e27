import argparse
import os
import re
import sys

import klayout.db as db

LAYER_MAP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")

# the kit's map file puts the DIEAREA outline on prBoundary, which holds nothing else in the top cell
DIE_LAYER = db.LayerInfo(189, 4)

# KLayout gives each component's instance its DEF name in this property, and a via's none
NAME_PROPERTY = 1


def fail(message):
    sys.exit(f"merge.py: {message}")


def read(layout, path, load=None):
    try:
        layout.read(path, load or db.LoadLayoutOptions())
    except RuntimeError as error:
        fail(f"{path}: {str(error).splitlines()[0]}")
    return layout


arguments = argparse.ArgumentParser(description="GDS of a placed and routed block from its DEF and the cells' GDS")
arguments.add_argument("--def", dest="def_file", required=True)
arguments.add_argument("--lef", action="append", required=True)
arguments.add_argument("--gds", action="append", required=True)
arguments.add_argument("--out", required=True)
options = arguments.parse_args()

for path in [options.def_file, LAYER_MAP] + options.lef + options.gds:
    if not os.path.isfile(path):
        fail(f"{path}: not found")

# KLayout reads a DEF cut off after any complete section without an error, so the end line and the
# section counts are checked here and the component count after reading
with open(options.def_file, errors="replace") as handle:
    text = handle.read()
components = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;", text, re.M)
if not components or not re.search(r"^\s*END\s+DESIGN\s*\Z", text, re.M):
    fail(f"{options.def_file}: no COMPONENTS line or no END DESIGN at the end, the DEF is cut off or garbled")

# every section holds the statements its header counts, because KLayout reads a short section without an error
for name, count, body in re.findall(r"^\s*([A-Z]+)\s+(\d+)\s*;(.*?)^\s*END\s+\1\b", text, re.M | re.S):
    statements = [statement.split() for statement in body.split(";") if statement.strip()]
    if len(statements) != int(count) or any(words[0] != "-" for words in statements):
        fail(f"{options.def_file}: the {name} section is garbled or does not hold the {count} statements its header gives")

# a cell name found in two files is refused, because KLayout would keep both and rename one with a $1 suffix
cell_layouts = []
owner = {}
for path in options.gds:
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path}: not a GDS file")
    layout = read(db.Layout(), path)
    for cell in layout.each_cell():
        if cell.name in owner:
            fail(f"cell {cell.name} is in both {owner[cell.name]} and {path}")
        owner[cell.name] = path
    cell_layouts.append(layout)

# each macro's SIZE box in um, from the cell outlines of the LEF files read alone. The sizes come from
# the LEF, which the placer used, and not from the GDS boundary, because the DEF read below lets a cell
# without a LEF macro pass with only a warning.
outline_load = db.LoadLayoutOptions()
outline_config = outline_load.lefdef_config
outline_config.cell_outline_layer = "SIZE"
outline_config.produce_lef_pins = False
outline_config.produce_obstructions = False
outline_config.produce_lef_labels = False
outline_load.lefdef_config = outline_config
macros = {}
for path in options.lef:
    layout = read(db.Layout(), path, outline_load)
    size = layout.find_layer(db.LayerInfo("SIZE"))
    for cell in layout.each_cell():
        macros[cell.name] = cell.dbbox(size) if size is not None else db.DBox()

# the DEF read with the cells' GDS
load = db.LoadLayoutOptions()
config = load.lefdef_config
config.map_file = LAYER_MAP
config.macro_layouts = cell_layouts
config.instance_property_name = NAME_PROPERTY

# mode 2 takes every macro from the GDS and draws nothing from the LEF, so no abstract is left behind
config.macro_resolution_mode = 2

# KLayout looks for LEF files beside the DEF and resolves relative LEF paths from there, so both are avoided
config.read_lef_with_def = False
config.lef_files = [os.path.abspath(path) for path in options.lef]
load.lefdef_config = config
block = read(db.Layout(), options.def_file, load)

# top cell and die
tops = block.top_cells()
if len(tops) != 1 or not tops[0].name:
    fail(f"{options.def_file}: no DESIGN name, or more than one top cell after reading")
top = tops[0]
die_layer = block.find_layer(DIE_LAYER)
die = db.Region(top.shapes(die_layer)) if die_layer is not None else db.Region()
if die.area() <= 0:
    fail(f"{options.def_file}: no DIEAREA, or one that encloses nothing")
die_box = die.bbox().to_dtype(block.dbu)

# every component placed, with its cell's GDS and LEF macro, and inside the die, because KLayout
# draws a cell wherever the DEF puts it
placed = [instance for instance in top.each_inst() if instance.property(NAME_PROPERTY) is not None]
if len(placed) != int(components.group(1)):
    fail(f"{options.def_file}: COMPONENTS {components.group(1)} in the DEF but {len(placed)} placed components, "
         f"so one is unplaced or the section is garbled")
for instance in placed:
    name = instance.property(NAME_PROPERTY)
    cell = instance.cell.name
    if cell not in owner:
        fail(f"component {name}: cell {cell} has no GDS among the --gds files")
    if cell not in macros:
        fail(f"component {name}: cell {cell} has no LEF macro among the --lef files")
    if macros[cell].area() <= 0:
        fail(f"component {name}: the LEF macro of {cell} gives no SIZE, or one of zero area")
    box = macros[cell].transformed(instance.dcplx_trans)
    if not (db.Region(box.to_itype(block.dbu)) - die).is_empty():
        fail(f"component {name}: {cell} at ({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g}) um "
             f"reaches outside the die ({die_box.left:g}, {die_box.bottom:g}) to ({die_box.right:g}, {die_box.top:g}) um")

# written under another name first, so that a failed write leaves no GDS
save = db.SaveLayoutOptions()
save.format = "GDS2"
save.gds2_write_timestamps = False
partial = options.out + ".part"
try:
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    block.write(partial, save)
    os.replace(partial, options.out)
except (RuntimeError, OSError) as error:
    if os.path.exists(partial):
        os.remove(partial)
    fail(f"{options.out}: {str(error).splitlines()[0]}")
