# ----------------------------------------------------------------------------
# merge.py      routed DEF to GDS with the cells' own layouts
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db


def arguments():
    parser = argparse.ArgumentParser(
        prog="merge.py",
        description="Write the GDS of a routed block from its DEF, putting in each master's GDS layout.")
    parser.add_argument("--def", dest="design", required=True, help="routed DEF")
    parser.add_argument("--lef", action="append", required=True, help="LEF file, technology first (repeated)")
    parser.add_argument("--gds", action="append", required=True, help="GDS of the masters (repeated)")
    parser.add_argument("--map", required=True, help="the kit's LEF/DEF to GDS layer map")
    parser.add_argument("--out", required=True, help="GDS to write")
    return parser.parse_args()


def missing(paths):
    return [path for path in paths if not pathlib.Path(path).is_file()]


# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

# The DEF reader is told that every macro is FOREIGN, so it draws no LEF
# abstract and takes each master from the GDS files, cell by name. A master
# missing from them would come out as an empty cell, which is refused below.
def read(options):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(pathlib.Path(options.map).resolve())
    config.lef_files = [str(pathlib.Path(path).resolve()) for path in options.lef]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(pathlib.Path(path).resolve()) for path in options.gds]
    config.dbu = 0.001

    load = db.LoadLayoutOptions()
    load.lefdef_config = config
    layout = db.Layout()
    layout.read(options.design, load)
    return layout


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def top_cell(layout):
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"expected one top cell, found {names}")
    return tops[0]


def masters(layout, top):
    names = set()
    for instance in top.each_inst():
        names.add(layout.cell(instance.cell_index).name)
    return names


def empty_masters(layout, names):
    return sorted(name for name in names if layout.cell(name).bbox().empty())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    options = arguments()
    absent = missing([options.design, options.map, *options.lef, *options.gds])
    if absent:
        print(f"merge: missing input {', '.join(absent)}", file=sys.stderr)
        return 1

    try:
        layout = read(options)
        top = top_cell(layout)
    except (RuntimeError, ValueError) as error:
        print(f"merge: {options.design}: {error}", file=sys.stderr)
        return 1

    names = masters(layout, top)
    if not names:
        print(f"merge: {top.name} places no cell", file=sys.stderr)
        return 1
    empty = empty_masters(layout, names)
    if empty:
        print(f"merge: no layout in the GDS files for {', '.join(empty)}", file=sys.stderr)
        return 1

    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    layout.write(str(partial), save)
    partial.replace(out)
    print(f"merge: {out} holds {top.name} and the {len(names)} cells it places")
    return 0


if __name__ == "__main__":
    sys.exit(main())
