"""Test objects for double-height (5.44 um) cells: two unit rows per cell row (kit taps and kit inv_1
stacked: R0 below, MX above). flow.signoff_layout uses them for every 5.44 um cell of the catalog.

    python -m flow.signoff_double [CELL ...] [--work DIR]     (one JSON line per cell; exit 1 on a failure)
"""
import argparse
import json
import sys
from pathlib import Path

from udon_audit.errors import InputError

from . import signoff_layout as S

ROW = S.ROW


def array_gds(gds: Path, cell: str, out: Path, kind: str) -> str:
    """kind 'taps': tap|cell|tap (taps stacked on both unit rows); kind 'abut': pairs between
    taps (C|C, C|C(MY), C(MY)|C, inv_1|C, C|inv_1), and a second double row flipped MX on top.
    Writes the test object to out; returns its top cell name."""
    import klayout.db as db
    src = S._read_lib(gds, [cell])
    ly = db.Layout()
    ly.dbu = 0.001
    top = place(ly, S.copy_cells(ly, src, [cell]), cell, kind)
    out.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return top.name


def place(ly, cells: dict, cell: str, kind: str):
    """The top cell `<kind>_<cell>` of ly (array_gds's object) over cells (signoff_layout.copy_cells)."""
    import klayout.db as db
    w = {n: S._width(ly, c) for n, c in cells.items() if n in (cell, S.TAP, S.KIT_INV)}
    tap = (S.TAP, False)
    if kind == "taps":
        row, drows = [tap, (cell, False), tap], [0]
    else:
        pairs = [((cell, False), (cell, False)), ((cell, False), (cell, True)), ((cell, True), (cell, False)),
                 ((S.KIT_INV, False), (cell, False)), ((cell, False), (S.KIT_INV, False))]
        row, drows = [tap] + [c for p in pairs for c in (*p, tap)], [0, 1]
    top = ly.create_cell(f"{kind}_{cell}")

    def put(n, my, x, y_base, flip):
        # flip: mirrored about x (MX) with its top edge at y_base; my: mirrored about y
        if flip:
            t = db.Trans(db.Trans.R180, x + w[n], y_base) if my else db.Trans(db.Trans.M0, x, y_base)
        else:
            t = db.Trans(db.Trans.M90, x + w[n], y_base) if my else db.Trans(x, y_base)
        top.insert(db.CellInstArray(cells[n].cell_index(), t))

    for d in drows:
        x = 0
        for n, my in row:
            if n == cell:             # double row d: upright at 2*ROW*d, or flipped with top at 4*ROW
                put(n, my, x, 4 * ROW if d else 0, bool(d))
            else:                     # unit rows 2d and 2d+1: R0 on even rows, MX on odd rows
                for k in (2 * d, 2 * d + 1):
                    put(n, my, x, (k + 1) * ROW if k % 2 else k * ROW, bool(k % 2))
            x += w[n]
    return top


def signoff(cell, gds: Path, work: Path):
    """flow.signoff_layout.signoff: it sends 5.44 um cells to array_gds above."""
    return S.signoff(cell, gds, work)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow.signoff_double")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--work", default="build/signoff")
    a = ap.parse_args(argv)
    from cells import build, catalog
    try:
        specs = [catalog.lookup(n) for n in a.cells] if a.cells else \
            [s for s in catalog.CELLS.values() if round(s.height_um * 1000) == 2 * ROW]
        work = Path(a.work).resolve()
        build.build([s.name for s in specs], work / "cells_dbl")
        gds = work / "cells_dbl" / "udon_sc_hd.gds"
        rows = [signoff(s.name, gds, work / s.name) for s in specs]
    except InputError as e:
        print(f"flow.signoff_double: {e}", file=sys.stderr)
        return 2
    for r in rows:
        print(json.dumps(r))
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
