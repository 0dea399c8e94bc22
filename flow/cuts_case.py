"""Cases of the c-cuts1 kind: a contact left with one cut where more fitted must fail `udon-audit yield --strict`.

    python -m flow.cuts_case --gds build/cells/udon_sc_hd.gds [--lef CELLS.lef]
                             [--case tests/fixtures/cases/c-cuts1] [--work build/cuts_case] [--json OUT.json]
    python -m flow.cuts_case --gds CELLS.gds --plant [--cell NAME ...] [--work DIR] [--json OUT.json]

Each entry of the case's damages.json names a cell, a via (licon or mcon) and a connection, in words or by
two cut boxes. A connection is the set of cuts joining one lower shape to one upper shape, found here on the
GDS with klayout.db (not with udon_audit.yield_geom, the code under test): for licon a source/drain island
(diffusion or tap less poly: a contact sits on one island, and a diffusion strip of several fingers is one
shape) or a poly shape, below li1; for mcon li1 below met1. The damage keeps one cut of the connection and
removes the others in a copy of the cell under --work; `udon-audit yield --strict` on the copy must exit 1
with a line naming the cell, the via and the kept cut's box, and the copy must score lower than the cell as
built. The undamaged cells must pass. Exit 0 when every entry is caught and the control passes, 1 otherwise,
2 on bad input (one line), a case with no entry among it.

An entry gives the connection either as "connection" (words, below: its first cut by x, then y, is kept) or
as "remove_um" and "keep_um" (the boxes [x1, y1, x2, y2] in um of the two cuts of a two-cut connection: the
first is removed, the second kept; c-cuts2). In words:
    QUANT [rail (NET) | NET rail] KIND [with N or more cuts] [whose cuts include x A-B, y C-D um]
QUANT: 'the' (exactly one connection matches), 'the leftmost' / 'rightmost' / 'lowest' / 'topmost' (one
extreme), 'any' (each match damaged in a copy of its own, each must be caught). KIND: 'source/drain',
'source', 'drain' or 'diffusion' (licon on a source/drain island), 'poly' or 'gate' (licon on poly), 'li1-met1'
(mcon), each followed by 'contact' or 'connection'; a bare 'contact' or 'connection' is any of the via's.
'rail (NET)': the upper shape is on the net labelled NET (udon_audit.nets). Only connections of two or more
cuts (or N) can be damaged.

--plant: no case; every licon and mcon connection of exactly two cuts in every cell of the GDS (or --cell),
each of its cuts removed in turn, every copy in one GDS with the undamaged cells and gated in one run: each
copy must be caught as above, each undamaged cell must pass. Exit 0 then, 1 otherwise.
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


def connections(layout, cell, via: str, nets=True) -> list[Connection]:
    """Every connection of `via` in the (flattened) cell: cuts grouped by the lower and upper shape they touch
    (with the labels of the upper shape's net, when `nets`)."""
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
    nets = CellNets(layout, cell) if nets else None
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
            names = nets.names(nets.net_at(upper_name, c.x * layout.dbu, c.y * layout.dbu)) if nets else set()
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


def damage(gds, cell_name, conn: Connection, out: Path, kept=None):
    """A copy of the cell (alone, flattened) with every cut of `conn` but `kept` (default its first) removed."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    cell.flatten(True)
    _remove(ly, cell, conn, conn.cuts[0] if kept is None else kept)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)


def _remove(ly, cell, conn, kept):
    shapes = cell.shapes(ly.layer(*CUT[conn.via][0]))
    drop = {b for b in conn.cuts if b != kept}
    gone = [s for s in shapes.each() if s.bbox() in drop]
    if len(gone) != len(conn.cuts) - 1:
        raise RuntimeError(f"{cell.name}: {len(gone)} of the {len(conn.cuts) - 1} cuts to remove found")
    for s in gone:
        shapes.erase(s)


def gate(gds, cells, lef=None, report=None):
    """`udon-audit yield --strict` on those cells: (exit code, stdout lines, last stderr line, {cell: (score,
    verdict)} from its JSON report, written to `report` or a scratch file)."""
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(report or Path(tmp) / "yield.json")
        out.unlink(missing_ok=True)
        cmd = [sys.executable, "-m", "udon_audit", "yield", "--strict", "--gds", str(gds), "--json", str(out),
               *(["--lef", str(lef)] if lef else []), *[a for c in cells for a in ("--cell", c)]]
        r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
        scores = {c["cell"]: (c["score"], c["verdict"]) for c in json.loads(out.read_text())["cells"]} \
            if out.is_file() else {}
    return r.returncode, r.stdout.splitlines(), (r.stderr.strip().splitlines() or [""])[-1], scores


def named(lines, cell, via, kept_um):
    """The gate's line naming this cell, via and cut, or None."""
    for line in lines:
        m = GATE_LINE.match(line)
        if m and m["cell"] == cell and m["via"] == via and \
                all(abs(float(m[k]) - v) <= GRID for k, v in zip(("x1", "y1", "x2", "y2"), kept_um)):
            return line
    return None


def _box(path, i, e, key):
    b = e.get(key)
    if not (isinstance(b, list) and len(b) == 4 and all(isinstance(v, (int, float)) for v in b)
            and b[0] < b[2] and b[1] < b[3]):
        raise InputError(f"{path}: damage {i}: {key} must be a box [x1, y1, x2, y2] in um")
    return tuple(float(v) for v in b)


def load(case: Path) -> list[dict]:
    path = require_file(Path(case) / "damages.json", "case file")
    try:
        entries = json.loads(path.read_text())["damages"]
        assert isinstance(entries, list)
    except (ValueError, KeyError, TypeError, AssertionError):
        raise InputError(f"{path}: not a JSON object with a 'damages' list") from None
    if not entries:
        raise InputError(f"{path}: the case holds no entry (its 'damages' list is empty)")
    for i, e in enumerate(entries, 1):
        boxes = isinstance(e, dict) and {"remove_um", "keep_um"} & e.keys()
        if not isinstance(e, dict) or not {"cell", "via"} <= e.keys() or \
                not (("connection" in e and not boxes) or ("connection" not in e and len(boxes) == 2)):
            raise InputError(f"{path}: damage {i} needs cell, via and connection, or cell, via, remove_um and keep_um")
        if e["via"] not in CUT:
            raise InputError(f"{path}: damage {i}: via '{e['via']}' is not one of {', '.join(CUT)}")
        if e.get("expect", "caught") != "caught":
            raise InputError(f"{path}: damage {i}: expect '{e['expect']}' (only 'caught' is known)")
        if "connection" in e:
            e["selector"] = parse(e["via"], e["connection"])
        else:
            e["selector"], e["remove"], e["keep"] = None, _box(path, i, e, "remove_um"), _box(path, i, e, "keep_um")
            e["connection"] = f"the connection of the cuts at {box_text(e['remove'])} and {box_text(e['keep'])}"
    return entries


def box_text(b):
    from udon_audit.yield_report import box_text as text
    return text(b)


def pick(layout, e, what) -> list[tuple]:
    """(connection, the cut it keeps) for each copy the entry makes (InputError when the entry matches none)."""
    conns = connections(layout, layout.cell(e["cell"]), e["via"], nets=e["selector"] is not None)
    if e["selector"] is not None:
        return [(c, c.cuts[0]) for c in select(conns, e["selector"], layout.dbu, what)]
    at = lambda box: [(c, b) for c in conns for b in c.cuts if _same(b, box, layout.dbu)]
    keep, remove = at(e["keep"]), at(e["remove"])
    if not keep or not remove:
        raise InputError(f"{what}: no {e['via']} cut of a connection at {box_text(e['keep' if not keep else 'remove'])}")
    (conn, kept), (other, _) = keep[0], remove[0]
    if other is not conn or len(conn.cuts) != 2:
        raise InputError(f"{what}: the two cuts are not the two cuts of one connection "
                         f"({len(conn.cuts)} cuts in the kept cut's connection)")
    return [(conn, kept)]


def _um(box, dbu):
    return [round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)]


def caught(name, via, kept_um, res, control):
    """A copy's verdict from its gate run: a line naming it and its kept cut, and a score below the cell's."""
    rc, lines, err, scores = res
    line = named(lines, name, via, kept_um) if rc == 1 else None
    score, before = scores.get(name, (None,))[0], control.get(name, (None,))[0]
    lower = None not in (score, before) and score < before
    why = line or "; ".join(ln for ln in lines if (m := GATE_LINE.match(ln)) and m["cell"] == name) or err \
        or "no line names a cut"
    if line and not lower:
        why = f"score {score}, not below the cell's {before}: {line}"
    return {"kept_um": kept_um, "kept": box_text(kept_um), "exit": rc, "score": score, "score_before": before,
            "caught": bool(line and lower), "line": why}


def run(gds, case=CASE, work=ROOT / "build" / "cuts_case", lef=None) -> dict:
    """Every entry applied and gated; the control run on the undamaged cells."""
    from udon_audit.context import read_gds
    entries, layout = load(case), read_gds(gds)
    cells = sorted({e["cell"] for e in entries})
    for c in cells:
        if layout.cell(c) is None:
            raise InputError(f"cell '{c}' of {case} not found in {gds}")
    picked = [pick(layout, e, f"{Path(case).name} damage {i}, {e['cell']} '{e['connection']}'")
              for i, e in enumerate(entries, 1)]          # every entry read before anything runs
    rc, lines, err, scores = gate(gds, cells, lef)
    control = {"cells": cells, "exit": rc, "pass": rc == 0, "lines": lines if rc else [], "stderr": err,
               "scores": {c: s for c, (s, _) in scores.items()}}
    out = []
    for i, (e, found) in enumerate(zip(entries, picked), 1):
        name, via = e["cell"], e["via"]
        copies = []
        for j, (conn, kept) in enumerate(found, 1):
            path = Path(work) / f"{i}_{name}_{j}.gds"
            damage(gds, name, conn, path, kept)
            copies.append({"cuts": len(conn.cuts), **caught(name, via, _um(kept, layout.dbu), gate(path, [name], lef),
                                                              scores)})
        out.append({"cell": name, "via": via, "connection": e["connection"], "copies": copies,
                    "caught": all(c["caught"] for c in copies)})
    return {"case": str(case), "gds": str(gds), "control": control, "entries": out,
            "pass": control["pass"] and all(e["caught"] for e in out)}


def plant(gds, work=ROOT / "build" / "cuts_case", cells=None) -> dict:
    """Every connection of exactly two cuts in the cells, each cut removed in turn: one copy each, all in one
    GDS with the undamaged cells, gated in one run."""
    from udon_audit.context import read_gds
    layout, out = read_gds(gds), read_gds(gds)
    names = list(cells or sorted(layout.cell(i).name for i in layout.each_top_cell()))
    for n in names:
        if layout.cell(n) is None:
            raise InputError(f"cell '{n}' not found in {gds}")
    copies = []
    for name in names:
        for via in CUT:
            for conn in (c for c in connections(layout, layout.cell(name), via, nets=False) if len(c.cuts) == 2):
                for kept in conn.cuts:
                    copy = out.create_cell(f"{name}__plant{len(copies)}")
                    copy.copy_tree(out.cell(name))
                    copy.flatten(True)
                    _remove(out, copy, conn, kept)
                    copies.append({"cell": name, "copy": copy.name, "via": via,
                                   "removed_um": _um(next(b for b in conn.cuts if b != kept), layout.dbu),
                                   "kept_um": _um(kept, layout.dbu)})
    if not copies:
        raise InputError(f"no licon or mcon connection of two cuts in the {len(names)} cells of {gds}")
    path = Path(work) / "plant.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(path))
    res = gate(path, names + [c["copy"] for c in copies], report=Path(work) / "plant.json")
    scores = res[3]
    control = {"cells": len(names), "pass": sum(scores.get(n, (0, ""))[1] == "pass" for n in names),
               "failing": [n for n in names if scores.get(n, (0, ""))[1] != "pass"], "exit": res[0], "stderr": res[2]}
    for c in copies:
        c.update(caught(c["copy"], c["via"], c["kept_um"], res, {c["copy"]: scores.get(c["cell"], (None,))}))
    return {"gds": str(gds), "control": control, "copies": copies,
            "pass": not control["failing"] and all(c["caught"] for c in copies)}


def plant_text(result) -> str:
    c, copies = result["control"], result["copies"]
    rows = [f"NOT CAUGHT: {cp['cell']} {cp['via']} cut at {box_text(cp['removed_um'])} removed, "
            f"{cp['kept']} kept: exit {cp['exit']}, {cp['line']}" for cp in copies if not cp["caught"]]
    rows += [f"control FAILS: {n}" for n in c["failing"]]
    per = {v: (sum(cp["caught"] for cp in copies if cp["via"] == v), sum(cp["via"] == v for cp in copies))
           for v in CUT}
    rows.append(f"plant: {sum(cp['caught'] for cp in copies)} of {len(copies)} copies caught ("
                + ", ".join(f"{v} {a}/{b}" for v, (a, b) in per.items()) + f"; {len(copies) // 2} two-cut "
                f"connections), control: {c['pass']} of {c['cells']} undamaged cells pass: "
                f"{'ok' if result['pass'] else 'FAILED'}")
    return "\n".join(rows)


def text(result) -> str:
    c = result["control"]
    rows = [f"control: udon-audit yield --strict on the undamaged {', '.join(c['cells'])}: exit {c['exit']}"
            f" ({'passes' if c['pass'] else 'FAILS'})", *(f"    {ln}" for ln in c["lines"])]
    for i, e in enumerate(result["entries"], 1):
        rows.append(f"damage {i}: {e['cell']} {e['via']} '{e['connection']}': {len(e['copies'])} cop"
                    f"{'y' if len(e['copies']) == 1 else 'ies'}, {'caught' if e['caught'] else 'NOT CAUGHT'}")
        for cp in e["copies"]:
            rows.append(f"    {cp['cuts']} cuts -> 1 at {cp['kept']}: exit {cp['exit']}, score {cp['score']} "
                        f"(as built {cp['score_before']}), {'caught' if cp['caught'] else 'NOT CAUGHT'}: {cp['line']}")
    n = sum(e["caught"] for e in result["entries"])
    rows.append(f"{Path(result['case']).name}: {n} of {len(result['entries'])} damages caught, control "
                f"{'passes' if c['pass'] else 'fails'}: {'ok' if result['pass'] else 'FAILED'}")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="flow.cuts_case", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, help="the built library GDS (only read)")
    ap.add_argument("--lef", help="its LEF, passed to the gate (pins name the connections)")
    ap.add_argument("--case", default=str(CASE), help="folder holding damages.json")
    ap.add_argument("--plant", action="store_true", help="no case: every two-cut connection, each cut removed in turn")
    ap.add_argument("--cell", action="append", default=[], help="with --plant: the cells (default all)")
    ap.add_argument("--work", default=str(ROOT / "build" / "cuts_case"), help="damaged copies go here")
    ap.add_argument("--json", help="write the result here")
    a = ap.parse_args(argv)
    try:
        require_file(a.gds, "GDS")
        if a.cell and not a.plant:
            raise InputError("--cell goes with --plant")
        result = plant(Path(a.gds), Path(a.work), a.cell) if a.plant else run(Path(a.gds), Path(a.case),
                                                                              Path(a.work), a.lef)
    except InputError as e:
        print(f"flow.cuts_case: {e}", file=sys.stderr)
        return 2
    print(plant_text(result) if a.plant else text(result))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(result, indent=1))
    return 0 if result["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
