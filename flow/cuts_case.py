"""Cases of the c-cuts1 kind: a contact left with one cut where more fitted must fail `udon-audit yield --strict`.

    python -m flow.cuts_case --gds build/cells/udon_sc_hd.gds [--lef CELLS.lef]
                             [--case tests/fixtures/cases/c-cuts1] [--work build/cuts_case] [--json OUT.json]

Each entry of the case's damages.json names a cell, a via (licon or mcon) and a connection in words. A
connection is the set of cuts joining one lower shape to one upper shape, found here on the GDS with
klayout.db (not with udon_audit.yield_geom, the code under test): for licon a source/drain island
(diffusion or tap less poly: a contact sits on one island, and a diffusion strip of several fingers is one
shape) or a poly shape, below li1; for mcon li1 below met1. The damage keeps the connection's first cut (by x,
then y) and removes the others in a copy of the cell under --work; `udon-audit yield --strict` on the copy
must exit 1 with a line naming the cell, the via and the kept cut's box. The undamaged cells must pass.
Exit 0 when every entry is caught and the control passes, 1 otherwise, 2 on bad input (one line).

A connection is described as
    QUANT [rail (NET) | NET rail] KIND [with N or more cuts] [whose cuts include x A-B, y C-D um]
QUANT: 'the' (exactly one connection matches), 'the leftmost' / 'rightmost' / 'lowest' / 'topmost' (one
extreme), 'any' (each match damaged in a copy of its own, each must be caught). KIND: 'source/drain',
'source', 'drain' or 'diffusion' (licon on a source/drain island), 'poly' or 'gate' (licon on poly), 'li1-met1'
(mcon), each followed by 'contact' or 'connection'; a bare 'contact' or 'connection' is any of the via's.
'rail (NET)': the upper shape is on the net labelled NET (udon_audit.nets). Only connections of two or more
cuts (or N) can be damaged.
"""
import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from udon_audit import layers as L
from udon_audit.errors import InputError, require_file

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-cuts1"
GRID = 0.0025          # half the 5 nm grid: boxes in um compare within it
NUM = r"-?\d+(?:\.\d+)?"
DESCRIPTION = re.compile(
    r"(?P<quant>the leftmost|the rightmost|the lowest|the topmost|any|the)\s+"
    r"(?:rail \((?P<net>[^()\s]+)\)\s+|(?P<net2>[^()\s]+) rail\s+)?"
    r"(?P<kind>(?:source/drain|source|drain|diffusion|poly|gate|li1-met1) (?:contact|connection)|contact|connection)"
    r"(?:\s+with (?P<n>two|three|four|\d+) or more cuts)?"
    rf"(?:\s+whose cuts include x (?P<x1>{NUM})\s*-\s*(?P<x2>{NUM}),\s*y (?P<y1>{NUM})\s*-\s*(?P<y2>{NUM}) um)?", re.IGNORECASE)
KIND = {"source/drain": "sd", "source": "sd", "drain": "sd", "diffusion": "sd", "poly": "poly", "gate": "poly",
        "li1-met1": "li"}
COUNT = {"two": 2, "three": 3, "four": 4}
EXTREME = {"the leftmost": lambda b: b.left, "the rightmost": lambda b: -b.right,
           "the lowest": lambda b: b.bottom, "the topmost": lambda b: -b.top}
CUT = {"licon": (L.LICON, "li1"), "mcon": (L.MCON, "met1")}
GATE_LINE = re.compile(rf"(?P<cell>\S+): (?P<via>licon|mcon) single cut at x (?P<x1>{NUM})\.\.(?P<x2>{NUM}), "
                       rf"y (?P<y1>{NUM})\.\.(?P<y2>{NUM}) um")


@dataclass
class Selector:
    quant: str
    via: str
    lower: str
    net: str | None
    min_cuts: int
    box: tuple | None      # um


@dataclass
class Connection:
    via: str
    lower: str             # "sd", "poly" or "li"
    cuts: list             # kdb.Box, sorted by x then y
    nets: set              # labels on the upper shape's net


def parse(via: str, text: str) -> Selector:
    m = DESCRIPTION.fullmatch(" ".join(text.split()))
    if not m:
        raise InputError(f"cannot read connection '{text}' (see flow/cuts_case.py for the words it knows)")
    lower = KIND.get(m["kind"].lower().split()[0])      # None: any connection of the via
    if lower is not None and (lower == "li") != (via == "mcon"):
        raise InputError(f"connection '{text}' is not a {via} connection")
    n = m["n"] and m["n"].lower()
    box = tuple(float(m[k]) for k in ("x1", "y1", "x2", "y2")) if m["x1"] else None
    min_cuts = (COUNT.get(n) or int(n)) if n else 2
    if min_cuts < 2:
        raise InputError(f"connection '{text}': a damage needs a connection of two or more cuts")
    return Selector(m["quant"].lower(), via, lower, m["net"] or m["net2"], min_cuts, box)


def connections(layout, cell, via: str) -> list[Connection]:
    """Every connection of `via` in the (flattened) cell: cuts grouped by the lower and upper shape they touch."""
    import klayout.db as kdb
    from udon_audit.context import gds_region
    from udon_audit.nets import CellNets
    reg = lambda lay: gds_region(layout, cell, lay)
    if via == "licon":
        lowers = {"sd": (reg(L.DIFF) + reg(L.TAP)).merged() - reg(L.POLY), "poly": reg(L.POLY)}
    else:
        lowers = {"li": reg(L.LI1)}
    cut_layer, upper_name = CUT[via]
    upper = reg(L.LI1 if via == "licon" else L.MET1)
    idx = layout.find_layer(*cut_layer)
    cuts = [] if idx is None else sorted({s.bbox() for s in kdb.Region(cell.begin_shapes_rec(idx)).each()},
                                         key=lambda b: (b.left, b.bottom))
    nets = CellNets(layout, cell)
    groups = {}
    for cut in cuts:
        at = kdb.Region(cut)
        lower = [(k, tuple(r.interacting(at).each())) for k, r in lowers.items()]
        lower = [(k, p) for k, p in lower if p]
        top = tuple(upper.interacting(at).each())
        if len(lower) != 1 or not top:
            continue              # a cut that joins nothing (or two lower layers) is not a connection
        key = (*lower[0], top)
        if key not in groups:
            c = cut.center()
            names = nets.names(nets.net_at(upper_name, c.x * layout.dbu, c.y * layout.dbu))
            groups[key] = Connection(via, lower[0][0], [], names)
        groups[key].cuts.append(cut)
    return list(groups.values())


def _same(box, um, dbu):
    return all(abs(v * dbu - w) <= GRID for v, w in zip((box.left, box.bottom, box.right, box.top), um))


def select(conns, sel: Selector, dbu, what: str) -> list[Connection]:
    """The connections the selector picks (InputError when none, or when 'the' is not one)."""
    found = [c for c in conns if c.via == sel.via and sel.lower in (None, c.lower) and len(c.cuts) >= sel.min_cuts
             and (sel.net is None or sel.net in c.nets)
             and (sel.box is None or any(_same(b, sel.box, dbu) for b in c.cuts))]
    if found and sel.quant in EXTREME:
        key = lambda c: min(EXTREME[sel.quant](b) for b in c.cuts)
        best = min(map(key, found))
        found = [c for c in found if key(c) == best]
    if not found or (sel.quant != "any" and len(found) > 1):
        raise InputError(f"{what}: {len(found)} {sel.via} connections with {sel.min_cuts} or more cuts match"
                         f" ({'one or more' if sel.quant == 'any' else 'one'} needed)")
    return found


def damage(gds, cell_name, conn: Connection, out: Path):
    """A copy of the cell (alone, flattened) with every cut of `conn` but the first removed."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    cell.flatten(True)
    shapes = cell.shapes(ly.layer(*CUT[conn.via][0]))
    gone = [s for s in shapes.each() if s.bbox() in set(conn.cuts[1:])]
    if len(gone) != len(conn.cuts) - 1:
        raise RuntimeError(f"{cell_name}: {len(gone)} of the {len(conn.cuts) - 1} cuts to remove found")
    for s in gone:
        shapes.erase(s)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)


def gate(gds, cells, lef=None):
    """`udon-audit yield --strict` on those cells: (exit code, stdout lines, last stderr line)."""
    cmd = [sys.executable, "-m", "udon_audit", "yield", "--strict", "--gds", str(gds),
           *(["--lef", str(lef)] if lef else []), *[a for c in cells for a in ("--cell", c)]]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout.splitlines(), (r.stderr.strip().splitlines() or [""])[-1]


def named(lines, cell, via, kept_um):
    """The gate's line naming this cell, via and cut, or None."""
    for line in lines:
        m = GATE_LINE.match(line)
        if m and m["cell"] == cell and m["via"] == via and \
                all(abs(float(m[k]) - v) <= GRID for k, v in zip(("x1", "y1", "x2", "y2"), kept_um)):
            return line
    return None


def load(case: Path) -> list[dict]:
    path = require_file(Path(case) / "damages.json", "case file")
    try:
        entries = json.loads(path.read_text())["damages"]
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{path}: not a JSON object with a 'damages' list") from None
    for i, e in enumerate(entries, 1):
        if not isinstance(e, dict) or not {"cell", "via", "connection"} <= e.keys():
            raise InputError(f"{path}: damage {i} needs cell, via and connection")
        if e["via"] not in CUT:
            raise InputError(f"{path}: damage {i}: via '{e['via']}' is not one of {', '.join(CUT)}")
        if e.get("expect", "caught") != "caught":
            raise InputError(f"{path}: damage {i}: expect '{e['expect']}' (only 'caught' is known)")
        e["selector"] = parse(e["via"], e["connection"])
    return entries


def run(gds, case=CASE, work=ROOT / "build" / "cuts_case", lef=None) -> dict:
    """Every entry applied and gated; the control run on the undamaged cells."""
    from udon_audit.context import read_gds
    from udon_audit.yield_report import box_text
    entries, layout = load(case), read_gds(gds)
    cells = sorted({e["cell"] for e in entries})
    for c in cells:
        if layout.cell(c) is None:
            raise InputError(f"cell '{c}' of {case} not found in {gds}")
    picked = [select(connections(layout, layout.cell(e["cell"]), e["selector"].via), e["selector"], layout.dbu,
                     f"{Path(case).name} damage {i}, {e['cell']} '{e['connection']}'")
              for i, e in enumerate(entries, 1)]          # every entry read before anything runs
    rc, lines, err = gate(gds, cells, lef)
    control = {"cells": cells, "exit": rc, "pass": rc == 0, "lines": lines if rc else [], "stderr": err}
    out = []
    for i, (e, found) in enumerate(zip(entries, picked), 1):
        name, via = e["cell"], e["selector"].via
        copies = []
        for j, conn in enumerate(found, 1):
            path = Path(work) / f"{i}_{name}_{j}.gds"
            damage(gds, name, conn, path)
            kept = [round(v * layout.dbu, 4) for v in (conn.cuts[0].left, conn.cuts[0].bottom,
                                                         conn.cuts[0].right, conn.cuts[0].top)]
            rc, lines, err = gate(path, [name], lef)
            line = named(lines, name, via, kept) if rc == 1 else None
            other = "; ".join(ln for ln in lines if GATE_LINE.match(ln))
            copies.append({"cuts": len(conn.cuts), "kept_um": kept, "kept": box_text(kept), "exit": rc,
                           "caught": line is not None, "line": line or other or err or "no line names a cut"})
        out.append({"cell": name, "via": via, "connection": e["connection"], "copies": copies,
                    "caught": all(c["caught"] for c in copies)})
    return {"case": str(case), "gds": str(gds), "control": control, "entries": out,
            "pass": control["pass"] and all(e["caught"] for e in out)}


def text(result) -> str:
    c = result["control"]
    rows = [f"control: udon-audit yield --strict on the undamaged {', '.join(c['cells'])}: exit {c['exit']}"
            f" ({'passes' if c['pass'] else 'FAILS'})", *(f"    {ln}" for ln in c["lines"])]
    for i, e in enumerate(result["entries"], 1):
        rows.append(f"damage {i}: {e['cell']} {e['via']} '{e['connection']}': {len(e['copies'])} cop"
                    f"{'y' if len(e['copies']) == 1 else 'ies'}, {'caught' if e['caught'] else 'NOT CAUGHT'}")
        for cp in e["copies"]:
            rows.append(f"    {cp['cuts']} cuts -> 1 at {cp['kept']}: exit {cp['exit']}, "
                        f"{'caught' if cp['caught'] else 'NOT CAUGHT'}: {cp['line']}")
    n = sum(e["caught"] for e in result["entries"])
    rows.append(f"{Path(result['case']).name}: {n} of {len(result['entries'])} damages caught, control "
                f"{'passes' if c['pass'] else 'fails'}: {'ok' if result['pass'] else 'FAILED'}")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="flow.cuts_case", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, help="the built library GDS (only read)")
    ap.add_argument("--lef", help="its LEF, passed to the gate (pins name the connections)")
    ap.add_argument("--case", default=str(CASE), help="folder holding damages.json")
    ap.add_argument("--work", default=str(ROOT / "build" / "cuts_case"), help="damaged copies go here")
    ap.add_argument("--json", help="write the result here")
    a = ap.parse_args(argv)
    try:
        require_file(a.gds, "GDS")
        result = run(Path(a.gds), Path(a.case), Path(a.work), a.lef)
    except InputError as e:
        print(f"flow.cuts_case: {e}", file=sys.stderr)
        return 2
    print(text(result))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(result, indent=1))
    return 0 if result["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
