"""`udon-audit yield`: a machine-readable yield (DFM) report per cell.

    udon-audit yield --gds CELLS.gds [--lef CELLS.lef] [--cell NAME ...] [--margin-um M]
                     [--threshold T] [--strict] [--json OUT.json]

Per cell it lists every licon and mcon connection (a distinct pair of connected shapes: source/drain
or tap to li and poly to li for licon, li to met1 for mcon) with its number of cuts, the share of
connections with two or more cuts, every single-cut connection with its coordinates and whether a
second cut would fit (same size, centred anywhere on the 5 nm grid, in line with the cut or diagonal to it,
at the cut spacing, inside both shapes with the enclosures and away from gates / diffusion as the kit's
Magic sign-off deck asks: udon_audit/magic_rules.py; spacings Euclidean as the decks measure them, a
one-direction enclosure corner by corner as Magic checks it: udon_audit/yield_room.py), and every edge pair
closer than the relaxed rule table
(udon_audit/relaxed_rules.tsv: kit value from PDKMaster + margin), found with klayout.db checks.

Score (0..100) = 100 * C * M
    C, cut share:    connections that have two or more cuts, or one cut and no room for a second,
                     divided by all licon + mcon connections (1 when there are none). A single cut
                     where a second one fits is an avoidable via-failure risk; one where it does not
                     fit is listed but not charged (fixing it means a bigger cell, not a DFM edit).
    M, margin share: 1 - (length of edges in relaxed-rule edge pairs, merged per rule) /
                     (perimeter of the layers each rule checks, summed over the rules).
                     It is a critical-area proxy: edge length drawn closer than kit rule + margin.
Threshold: 80 (--threshold). The kit's own sky130_fd_sc_hd cells, which the foundry ships at minimum
rules, keep M high enough (margin 0.01 um) that no cell fails on kit-like margins alone; a cell of inv_1's
size fails as soon as it adds one avoidable single cut (C = 6/7). The kit's own figures (M's minimum, its
avoidable single cuts, the cells below 80): reports/yield_kit.md. 
--strict (the gate for our own cells, issue 1: "double cuts wherever they fit"): a cell also fails on any
single cut where a second cut fits beside it, or where two cuts fit in its connection if it moves
(reported as two_fit_if_moved with the two centres as moved_at_um, not charged in the score), each printed
on a line of its own: the cell, the via, the cut's box in um and where the cuts fit. Without it the score and threshold alone decide (the kit
library's report). Reported, neither charged nor gated: fits_if_grown, a single cut where a second fits beside
it if the li1 (licon) or met1 (mcon) above grows over both (udon_audit/yield_geom.py _grown_hint).
Exit 0 when every cell passes, 1 otherwise, 2 on bad input.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from .errors import InputError, require_file

DEFAULT_THRESHOLD = 80.0
TOP_LAYER_LEF = {"li": "li1", "m1": "met1"}


def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("--gds", required=True, help="cell library GDS")
    p.add_argument("--lef", help="cell LEF: cells default to its MACROs; pins name connections")
    p.add_argument("--cell", action="append", default=[], help="cell to check (repeatable; default all)")
    p.add_argument("--margin-um", type=float, default=None,
                   help="margin added to every kit rule (default: the table's per-rule margin)")
    p.add_argument("--threshold", type=float, default=DEFAULT_THRESHOLD, help="pass score, 0..100")
    p.add_argument("--strict", action="store_true",
                   help="our cells' gate: a cell also fails on any licon or mcon connection with one cut where "
                        "a second cut fits, beside it or with the cut moved (exit 1, one line per such cut: "
                        "cell, via, box in um)")
    p.add_argument("--json", help="write the full report here")


def run(args) -> int:
    from . import yield_rules as yr
    t0 = time.perf_counter()
    if not 0 <= args.threshold <= 100:
        raise InputError(f"--threshold must be between 0 and 100, not {args.threshold}")
    layout, names, lef = _inputs(args)
    rules = yr.load_rules(margin_um=args.margin_um)
    cuts = {v: yr.cut_rules(v) for v in ("licon", "mcon")}
    t_rules = time.perf_counter()
    cells = []
    for i, name in enumerate(names, 1):
        rep = cell_report(layout.cell(name), rules, cuts, args.threshold, lef, args.strict)
        cells.append(rep)
        print(f"yield [{i}/{len(names)}] {name}: score {rep['score']:.1f} {rep['verdict']}", file=sys.stderr)
    t_end = time.perf_counter()
    report = {
        "gds": str(Path(args.gds).resolve()),
        "threshold": args.threshold,
        "strict": args.strict,
        "score": "100 * C * M (see udon_audit/yield_report.py)",
        "rules": [dict(rule=r.rule, layers=list(r.layers), kind=r.kind, kit_um=r.kit_um,
                       margin_um=r.margin_um, relaxed_um=r.relaxed_um) for r in rules],
        "cells": cells,
        "summary": {"cells": len(cells), "pass": sum(c["verdict"] == "pass" for c in cells),
                    "fail": sum(c["verdict"] == "fail" for c in cells),
                    "seconds_rules": round(t_rules - t0, 2), "seconds_cells": round(t_end - t_rules, 2),
                    "seconds_total": round(t_end - t0, 2)},
    }
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(report, indent=1))
    print(text_report(report))
    for line in avoidable_lines(report) if args.strict else ():
        print(line)
    return 0 if report["summary"]["fail"] == 0 else 1


def _inputs(args):
    from .context import read_gds
    gds = Path(args.gds)
    layout = read_gds(gds)
    lef = None
    if args.lef:
        from .lef import read_cell_lef
        lef = read_cell_lef(require_file(args.lef, "LEF"))
    names = list(args.cell) or (sorted(lef.macros) if lef else
                                sorted(layout.cell(i).name for i in layout.each_top_cell()))
    if not names:
        raise InputError(f"no cells in {gds}")
    for n in names:
        if layout.cell(n) is None:
            raise InputError(f"cell '{n}' not found in {gds}")
        if layout.cell(n).bbox().empty():       # nothing drawn: a score of 100 would say nothing was checked
            raise InputError(f"cell '{n}' in {gds} holds no shape: nothing to score")
        if lef and n not in lef.macros:
            raise InputError(f"cell '{n}' not found in {args.lef}")
    return layout, names, lef


def cell_report(cell, rules, cuts, threshold, lef=None, strict=False) -> dict:
    """The cell's report; its verdict is the score against the threshold, and with `strict` no avoidable
    single cut as well."""
    from .yield_geom import CellLayers, connections, relaxed_pairs
    cl = CellLayers(cell)
    conns = connections(cl, cuts["licon"], cuts["mcon"])
    pins = _pin_lookup(cl, lef.macros[cell.name]) if lef else (lambda cn: None)
    shares = {}
    for via in ("licon", "mcon"):
        mine = [c for c in conns if c.via == via]
        multi = sum(len(c.cuts) >= 2 for c in mine)
        shares[via] = {"connections": len(mine), "multi_cut": multi,
                       "share_multi_cut": round(multi / len(mine), 4) if mine else None}
    single = [{"via": c.via, "joins": f"{c.bottom}-{c.top}", "pin": pins(c),
               "cut_um": _box_um(cl, c.cuts[0]), "second_cut_fits": c.second_cut_fits,
               "room_um": c.room, "two_fit_if_moved": c.two_fit_moved, "moved_room_um": c.moved_room,
               "moved_at_um": c.moved_at,
               "fits_if_grown": c.fits_if_grown, "grown_at_um": c.grown_at}
              for c in conns if len(c.cuts) == 1]
    ok = sum(len(c.cuts) >= 2 or not c.second_cut_fits for c in conns)
    cut_share = ok / len(conns) if conns else 1.0

    relaxed, flagged, perimeter = {}, 0, 0
    for r in rules:
        ep = relaxed_pairs(cl, r)
        flagged += ep.edges().merged().length()
        perimeter += sum(cl[name].perimeter() for name in set(r.layers))
        relaxed[r.rule] = relaxed_summary([[*_box_um(cl, e.bbox()), cl.um(e.distance())] for e in ep.each()],
                                          r.kit_um)
    margin_share = 1 - flagged / perimeter if perimeter else 1.0
    raw = 100 * cut_share * margin_share
    score = round(raw, 2)
    avoidable = sum(s["second_cut_fits"] for s in single)
    moved = sum(s["two_fit_if_moved"] and not s["second_cut_fits"] for s in single)
    grown = sum(s["fits_if_grown"] and not (s["second_cut_fits"] or s["two_fit_if_moved"]) for s in single)
    ok = raw >= threshold and not (strict and avoidable + moved)      # the unrounded score: 79.995 fails
    return {"cell": cell.name, "score": score, "verdict": "pass" if ok else "fail",
            "cut_share": round(cut_share, 4), "margin_share": round(margin_share, 4),
            "connections": shares, "single_cut": single, "avoidable_single_cut": avoidable,
            "two_fit_if_moved": moved, "fits_if_grown": grown, "relaxed": relaxed}


def relaxed_summary(pairs, kit_um) -> dict:
    """One rule's edge pairs ([x1, y1, x2, y2, distance] um): how many, how many below the kit value, and the
    smallest distance (None without pairs)."""
    return {"pairs": len(pairs), "below_kit": sum(p[4] < kit_um - 1e-9 for p in pairs),
            "min_um": min((p[4] for p in pairs), default=None), "edge_pairs": pairs}


def _box_um(cl, b):
    return [cl.um(b.left), cl.um(b.bottom), cl.um(b.right), cl.um(b.top)]


def box_text(b):
    """[x1, y1, x2, y2] um as 'x x1..x2, y y1..y2 um'."""
    return f"x {b[0]:g}..{b[2]:g}, y {b[1]:g}..{b[3]:g} um"


def avoidable_lines(report) -> list[str]:
    """One line per avoidable single cut: the cell, the via, the cut's box and where a second cut fits
    (beside it, or where two fit when it moves)."""
    return [f"{c['cell']}: {s['via']} single cut at {box_text(s['cut_um'])} ({s['joins']}"
            f"{', pin ' + s['pin'] if s['pin'] else ''}): " +
            (f"a second cut fits, centred in {box_text(s['room_um'])}" if s["second_cut_fits"] else
             f"two cuts fit if it moves, centred in {box_text(s['moved_room_um'])}")
            for c in report["cells"] for s in c["single_cut"] if s["second_cut_fits"] or s["two_fit_if_moved"]]


def _pin_lookup(cl, macro):
    """Name a connection by the LEF pin whose port shapes touch its top shape."""
    import klayout.db as kdb
    regions = {}
    for pin in macro.pins.values():
        for lay, shapes in pin.ports:
            for s in shapes:
                regions.setdefault(lay, []).append((pin.name, kdb.Region(s.to_polygon(cl.dbu))))

    def name(cn):
        top = kdb.Region(cn.top_shape)
        hits = sorted({n for n, r in regions.get(TOP_LAYER_LEF[cn.top], []) if not (r & top).is_empty()})
        return ",".join(hits) or None
    return name


def text_report(report) -> str:
    out = ["relaxed rule table (kit values from PDKMaster c4m-pdk-sky130):",
           f"  {'rule':22} {'layers':15} {'kind':9} {'kit':>6} {'margin':>6} {'relaxed':>7}"]
    for r in report["rules"]:
        out.append(f"  {r['rule']:22} {','.join(r['layers']):15} {r['kind']:9} {r['kit_um']:6.3f} "
                   f"{r['margin_um']:6.3f} {r['relaxed_um']:7.3f}")
    out.append(f"{'cell':40} {'score':>6} {'C':>5} {'M':>5} {'licon>=2':>9} {'mcon>=2':>9} "
               f"{'1cut':>5} {'fits':>4} {'relaxed':>7} {'<kit':>4}  verdict")
    for c in report["cells"]:
        li, mc = c["connections"]["licon"], c["connections"]["mcon"]
        npairs = sum(v["pairs"] for v in c["relaxed"].values())
        nbelow = sum(v["below_kit"] for v in c["relaxed"].values())
        out.append(f"{c['cell']:40} {c['score']:6.1f} {c['cut_share']:5.2f} {c['margin_share']:5.2f} "
                   f"{_frac(li):>9} {_frac(mc):>9} {len(c['single_cut']):5d} {c['avoidable_single_cut']:4d} "
                   f"{npairs:7d} {nbelow:4d}  {c['verdict']}")
    s = report["summary"]
    gate = f"threshold {report['threshold']}" + (", no avoidable single cut (--strict)" if report["strict"] else "")
    out.append(f"{gate}: {s['pass']} pass, {s['fail']} fail of {s['cells']} cells "
               f"in {s['seconds_total']} s (rules {s['seconds_rules']} s, cells {s['seconds_cells']} s)")
    return "\n".join(out)


def _frac(share):
    return f"{share['multi_cut']}/{share['connections']}"


class _Parser(argparse.ArgumentParser):
    def error(self, message):   # one line, exit 2
        raise InputError(message)


def main(argv=None) -> int:
    """Stand-alone entry (`python -m udon_audit.yield_report`); `udon-audit yield` uses run()."""
    p = _Parser(prog="udon-audit yield", description=__doc__.split("\n")[0])
    add_arguments(p)
    try:
        return run(p.parse_args(argv))
    except InputError as e:
        print(f"udon-audit yield: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
