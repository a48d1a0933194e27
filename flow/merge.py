import argparse
import os
import re
import sys

import klayout.db as db

LAYER_MAP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")


# orientations whose placed box swaps the macro's width and height
ORIENTATIONS = {"N": False, "S": False, "FN": False, "FS": False, "E": True, "W": True, "FE": True, "FW": True}


def fail(message):
    sys.exit(f"merge.py: {message}")


def read_def(path):
    with open(path, errors="replace") as handle:
        text = handle.read()

    # KLayout reads a DEF cut off after any complete section without an error, so the end line and the counts are checked here
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design or not re.search(r"^\s*END\s+DESIGN\b", text, re.M):
        fail(f"{path}: no DESIGN or END DESIGN line, the DEF is cut off or garbled")

    # section counts
    sections = {}
    for section in re.finditer(r"^\s*([A-Z]+)\s+(\d+)\s*;(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        name, count, body = section.groups()
        statements = [statement.split() for statement in body.split(";") if statement.strip()]
        if len(statements) != int(count) or any(words[0] != "-" for words in statements):
            fail(f"{path}: the {name} section is garbled or does not hold the {count} statements its header gives")
        sections[name] = statements
    if "COMPONENTS" not in sections or any(len(words) < 3 for words in sections["COMPONENTS"]):
        fail(f"{path}: no complete COMPONENTS section")

    # the die and each component's place, in DEF units
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^\s*DIEAREA((?:\s*\(\s*-?\d+\s+-?\d+\s*\))+)\s*;", text, re.M)
    if not units or not die:
        fail(f"{path}: no UNITS DISTANCE MICRONS or DIEAREA line")
    corners = [(int(x), int(y)) for x, y in re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", die.group(1))]
    components = []
    for words in sections["COMPONENTS"]:
        place = None
        for index, word in enumerate(words):
            if word in ("PLACED", "FIXED", "COVER") and words[index - 1] == "+" and len(words) > index + 5 \
                    and words[index + 1] == "(" and words[index + 4] == ")":
                try:
                    place = (int(words[index + 2]), int(words[index + 3]), words[index + 5])
                except ValueError:
                    pass
        if place is None or place[2] not in ORIENTATIONS:
            fail(f"{path}: component {words[1]} is not placed")
        components.append((words[1], words[2], place))
    return design.group(1), int(units.group(1)), corners, components


arguments = argparse.ArgumentParser(description="GDS of a placed and routed block from its DEF and the cells' GDS")
arguments.add_argument("--def", dest="def_file", required=True)
arguments.add_argument("--lef", action="append", required=True)
arguments.add_argument("--gds", action="append", required=True)
arguments.add_argument("--out", required=True)
options = arguments.parse_args()

for path in [options.def_file, LAYER_MAP] + options.lef + options.gds:
    if not os.path.isfile(path):
        fail(f"{path}: not found")

design, units, corners, components = read_def(options.def_file)

# a cell name found in two files is refused, because KLayout would keep both and rename one with a $1 suffix
cell_layouts = []
owner = {}
for path in options.gds:
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: {str(error).splitlines()[0]}")
    for cell in layout.each_cell():
        if cell.name in owner:
            fail(f"cell {cell.name} is in both {owner[cell.name]} and {path}")
        owner[cell.name] = path
    cell_layouts.append(layout)

# each macro's size in um, None when its LEF gives none
macros = {}
for path in options.lef:
    with open(path, errors="replace") as handle:
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", handle.read(), re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            macros[name] = (float(size.group(1)), float(size.group(2))) if size else None

# components against the GDS and LEF, and each inside the die, because KLayout draws a cell
# wherever the DEF puts it
die = db.Region(db.Polygon([db.Point(x, y) for x, y in corners]) if len(corners) > 2
                else db.Box(*corners[0], *corners[1]) if len(corners) == 2 else db.Box())
if die.is_empty():
    fail(f"{options.def_file}: the DIEAREA encloses nothing")
for instance, cell, (x, y, orientation) in components:
    if cell not in owner:
        fail(f"component {instance}: cell {cell} has no GDS among the --gds files")
    if cell not in macros:
        fail(f"component {instance}: cell {cell} has no LEF macro among the --lef files")
    if macros[cell] is None:
        fail(f"component {instance}: the LEF macro of {cell} gives no SIZE")
    width, height = (round(size * units) for size in macros[cell])
    if ORIENTATIONS[orientation]:
        width, height = height, width
    if not (db.Region(db.Box(x, y, x + width, y + height)) - die).is_empty():
        box = die.bbox()
        fail(f"component {instance}: {cell} at ({x / units:g}, {y / units:g}) {orientation} reaches outside the die "
             f"({box.left / units:g}, {box.bottom / units:g}) to ({box.right / units:g}, {box.top / units:g}) um")

# the DEF read with the cells' GDS
load = db.LoadLayoutOptions()
config = load.lefdef_config
config.map_file = LAYER_MAP
config.macro_layouts = cell_layouts

# mode 2 takes every macro from the GDS and draws nothing from the LEF, so no abstract is left behind
config.macro_resolution_mode = 2

# KLayout looks for LEF files beside the DEF and resolves relative LEF paths from there, so both are avoided
config.read_lef_with_def = False
config.lef_files = [os.path.abspath(path) for path in options.lef]
load.lefdef_config = config

block = db.Layout()
try:
    block.read(options.def_file, load)
except RuntimeError as error:
    fail(f"{options.def_file}: {str(error).splitlines()[0]}")

# every component placed
top = block.cell(design)
if top is None or not top.is_top():
    fail(f"{options.def_file}: no top cell {design} after reading")
placed = sum(instance.size() for instance in top.each_inst() if instance.cell.name in owner)
if placed != len(components):
    fail(f"{options.def_file}: {len(components)} components in the DEF, {placed} cell instances in the GDS")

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
