"""Magic extraction with parasitics (mode "pex": R and C, extresist) into build/char/<cell>.spice.

Why pex: the cells' poly gates and li1 straps carry resistance that the C-only "rc" mode drops;
extraction costs the same (0.5 s per cell) either way.
CLI: python -m characterization.extract [--mode pex|rc] [CELL ...]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from .cellset import BUILD, Cell, gds_of, select

CHAR = BUILD / "char"
MODE = "pex"


def netlist_path(cell: Cell, mode: str = MODE) -> Path:
    sub = "kit/" if cell.is_kit else ""
    return CHAR / f"{sub}{cell.short}{'' if mode == MODE else '.' + mode}.spice"


def extract(cell: Cell, mode: str = MODE, gds: Path | None = None, force: bool = False) -> Path:
    """The extracted netlist; re-extracted when missing, older than the GDS, or force."""
    gds = Path(gds or gds_of(cell))
    out = netlist_path(cell, mode)
    if not force and out.exists() and out.stat().st_mtime >= gds.stat().st_mtime:
        return out
    return eda.magic_extract(gds, cell.name, out, mode)


def extract_all(cells, mode: str = MODE) -> dict:
    with ThreadPoolExecutor(max_workers=8) as pool:
        return dict(zip([c.short for c in cells], pool.map(lambda c: extract(c, mode, force=True), cells)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mode", default=MODE, choices=["pex", "rc"])
    ap.add_argument("cells", nargs="*", help="short names (inv_1) or kit:inv_1; default all of ours")
    a = ap.parse_args(argv)
    try:
        for short, path in extract_all(select(a.cells), a.mode).items():
            print(f"{short}: {path}")
    except InputError as e:
        print(f"extract: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
