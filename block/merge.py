"""Merge a routed DEF with the cell GDS files into one GDS (after ORFS util/def2stream.py, with klayout.db).

The DEF is read with the platform's KLayout layer map; every cell it places is emptied and filled again from
the GDS files (ours from build/cells, the kit's tap/fill cells read from $PDK_ROOT). Fails closed: a placed
cell with no GDS, or an orphan cell, is an error.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(def_file: Path, top: str, lefs: list[Path], gds_files: list[Path], lyt: Path, out: Path) -> list[str]:
    tech = db.Technology()
    tech.load(str(lyt))
    opts = tech.load_layout_options
    opts.lefdef_config.lef_files = [str(Path(f).resolve()) for f in lefs]
    opts.lefdef_config.read_lef_with_def = True
    ly = db.Layout()
    ly.read(str(def_file), opts)
    if not ly.has_cell(top):
        return [f"DEF {def_file} has no top cell {top}"]
    top_idx = ly.cell(top).cell_index()
    placed = {ly.cell(i).name for i in ly.cell(top_idx).each_child_cell()}
    for c in ly.each_cell():   # keep the top, the DEF vias (VIA_*); empty every cell so the GDS fills it
        if c.cell_index() != top_idx and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    _draw_block_pins(ly, ly.cell(top_idx))
    result = db.Layout()
    result.dbu = ly.dbu
    result.create_cell(top).copy_tree(ly.cell(top_idx))
    errors = [f"placed cell {c.name} has no GDS" for c in result.each_cell()
              if c.is_empty() and c.name in placed]
    errors += [f"orphan cell {c.name}" for c in result.each_cell() if c.name != top and c.parent_cells() == 0]
    result.write(str(out))
    return errors


# met1..met5: the DEF reader puts the block's pin shapes on the pin purpose (xx/16) only; they are metal.
PIN_TO_DRAWING = {(n, 16): (n, 20) for n in range(68, 73)}


def _draw_block_pins(ly, top):
    """Copy the top cell's pin shapes onto the drawing layer (the router counts them as metal, e.g. for the
    met3 minimum area of a pin's landing)."""
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        drawing = PIN_TO_DRAWING.get((info.layer, info.datatype))
        if drawing:
            top.shapes(ly.layer(*drawing)).insert(top.shapes(li))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--def", dest="def_file", type=Path, required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--lef", type=Path, action="append", required=True)
    ap.add_argument("--gds", type=Path, action="append", required=True)
    ap.add_argument("--lyt", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    for f in [a.def_file, a.lyt, *a.lef, *a.gds]:
        if not f.is_file():
            print(f"merge: input not found: {f}", file=sys.stderr)
            return 2
    errors = merge(a.def_file, a.top, a.lef, a.gds, a.lyt, a.out)
    for e in errors:
        print(f"merge: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
