"""reports/yield_kit.md and reports/yield_udon.md, each with its digest (.json beside it, which README
figures read), written from a fresh run of the `udon-audit yield` command each report names.

    python -m flow.yield_reports [kit] [udon] [--check]

--check writes into build/figures/ and compares with the committed files (exit 1 naming each that differs);
the CI stage `figures` runs it. udon needs build/cells/udon_sc_hd.gds (`make cells`).
"""
import argparse
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "reports"
KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
# name: (title, the command as the report prints it, list every cell)
RUNS = {
    "kit": ("the kit's sky130_fd_sc_hd library (GDS read from the kit, not copied)",
            f"udon-audit yield --gds {KIT_GDS} --json build/yield_kit.json", False),
    "udon": ("our udon_sc_hd cells (built by `make cells`), with the strict gate of CI's yield stage",
             "udon-audit yield --strict --gds build/cells/udon_sc_hd.gds --lef cells/views/udon_sc_hd.lef "
             "--json build/audit/yield.json", True),
}


def run(name: str, out_json: Path) -> dict:
    """Run the report's command (its --json redirected to out_json); the report it wrote."""
    args = RUNS[name][1].split()[2:]
    args[args.index("--json") + 1] = str(out_json)
    args = [os.path.expandvars(a) for a in args]
    r = subprocess.run([sys.executable, "-m", "udon_audit", "yield", *args], cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode not in (0, 1):
        raise RuntimeError(f"udon-audit yield exit {r.returncode}: {r.stderr.strip()[-500:]}")
    return json.loads(out_json.read_text())


def _short(cell):
    return cell.split("__", 1)[1] if cell.startswith(("udon_sc_hd__", "sky130_fd_sc_hd__")) else cell


def quartiles(xs) -> dict:
    """{"min", "p10", "median", "max"} of the values xs (in any order): the figures the reports quote."""
    return dict(zip(("min", "p10", "median", "max"),
                    (min(xs), sorted(xs)[len(xs) // 10], statistics.median(xs), max(xs))))


def digest(name: str, rep: dict) -> dict:
    """The figures the Markdown report and the README quote, from the command's JSON."""
    cells = rep["cells"]
    single = [s for c in cells for s in c["single_cut"]]
    avoid = [s for s in single if s["second_cut_fits"]]
    kinds = sorted({s["joins"] for s in single})
    return {
        "command": RUNS[name][1], "threshold": rep["threshold"],
        "cells": len(cells), "pass": rep["summary"]["pass"], "fail": rep["summary"]["fail"],
        "rules": len(rep["rules"]), "margins_um": sorted({r["margin_um"] for r in rep["rules"]}),
        "score": {k: round(v, 2) for k, v in quartiles([c["score"] for c in cells]).items()},
        "margin_share": {k: round(v, 4) for k, v in quartiles([c["margin_share"] for c in cells]).items()},
        "fail_on_margin_alone": sum(c["verdict"] == "fail" and c["cut_share"] == 1 for c in cells),
        "connections": {v: {k: sum(c["connections"][v][k] for c in cells) for k in ("connections", "multi_cut")}
                        for v in ("licon", "mcon")},
        "single_cut": {k: sum(s["joins"] == k for s in single) for k in kinds},
        "avoidable_single_cut": {k: sum(s["joins"] == k for s in avoid) for k in kinds},
        "cells_with_avoidable": sum(c["avoidable_single_cut"] > 0 for c in cells),
        "two_fit_if_moved": sum(c["two_fit_if_moved"] for c in cells),
        "fits_if_grown": sum(c["fits_if_grown"] for c in cells),
        "cells_fits_if_grown": sum(c["fits_if_grown"] > 0 for c in cells),
        "relaxed_pairs": {r["rule"]: sum(c["relaxed"][r["rule"]]["pairs"] for c in cells) for r in rep["rules"]},
        "cells_listed": [_row(c) for c in cells
                         if RUNS[name][2] or c["verdict"] == "fail" or c["avoidable_single_cut"]],
    }


def _row(c):
    li, mc = c["connections"]["licon"], c["connections"]["mcon"]
    return {"cell": _short(c["cell"]), "score": c["score"], "C": c["cut_share"], "M": c["margin_share"],
            "licon": f"{li['multi_cut']}/{li['connections']}", "mcon": f"{mc['multi_cut']}/{mc['connections']}",
            "single": len(c["single_cut"]), "avoidable": c["avoidable_single_cut"],
            "pairs": sum(v["pairs"] for v in c["relaxed"].values()), "verdict": c["verdict"]}


def markdown(name: str, d: dict) -> str:
    title, command, every = RUNS[name]
    tot = lambda k: sum(d[k].values())
    joins = lambda k: ", ".join(f"{j} {n}" for j, n in d[k].items() if n)
    fig = lambda q, f: " / ".join(f.format(q[k]) for k in ("min", "p10", "median", "max"))
    out = [f"# udon-audit yield on {title}", "",
           "Written by `python -m flow.yield_reports` from the JSON of this command (CI stage `figures` runs it",
           "again and compares this file and its digest beside it, which the README's figures read):", "",
           f"    {command}", "",
           f"Rules: udon_audit/relaxed_rules.tsv, {d['rules']} rules, kit value from PDKMaster + margin "
           f"{' / '.join(f'{m:g}' for m in d['margins_um'])} um. Score = 100 x C x M (C: share of licon/mcon "
           "connections with two or more cuts or no room for a second; M: 1 - edge length in relaxed-rule pairs / "
           f"perimeter checked; udon_audit/yield_report.py). Threshold {d['threshold']:g}.", "",
           "## Verdict", "",
           f"**{d['pass']} pass, {d['fail']} fail** of {d['cells']} cells; {d['fail_on_margin_alone']} fail on "
           "M alone (C = 1).", "",
           f"- Score min / p10 / median / max: {fig(d['score'], '{:.1f}')}.",
           f"- M min / p10 / median / max: {fig(d['margin_share'], '{:.4f}')}.", "",
           "## Connections", "", "| via | connections | with >= 2 cuts | share |", "|---|---|---|---|"]
    out += [f"| {v} | {x['connections']} | {x['multi_cut']} | "
            f"{x['multi_cut'] / x['connections']:.3f} |" for v, x in d["connections"].items() if x["connections"]]
    out += ["", f"Single-cut connections: {tot('single_cut')} ({joins('single_cut')}); a second cut of the same "
            f"size would fit (an avoidable single cut) in {tot('avoidable_single_cut')} of them"
            + (f" ({joins('avoidable_single_cut')})" if tot("avoidable_single_cut") else "")
            + f", in {d['cells_with_avoidable']} cells: inside both shapes with the kit Magic deck's enclosures, at "
            "the cut spacing, on the same source/drain island as the cut (another island is another node). "
            f"Single cuts where two cuts fit if the one moves: {d['two_fit_if_moved']}. Reported, not gated: "
            f"{d['fits_if_grown']} single cuts in {d['cells_fits_if_grown']} cells where a second would fit if the li1 "
            "(licon) or met1 (mcon) above grew over both (`--strict` fails a cell on the first two kinds only).", "",
            "## " + ("Every cell" if every else "Cells that fail or have an avoidable single cut"), "",
            "| cell | score | C | M | licon >= 2 cuts | mcon >= 2 cuts | single cuts | avoidable | relaxed pairs "
            "| verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    out += [f"| {r['cell']} | {r['score']:.1f} | {r['C']:.2f} | {r['M']:.2f} | {r['licon']} | {r['mcon']} | "
            f"{r['single']} | {r['avoidable']} | {r['pairs']} | {r['verdict']} |" for r in d["cells_listed"]]
    out += ["", "## Edge pairs closer than the relaxed rule (projection metrics)", "", "| rule | pairs |", "|---|---|"]
    out += [f"| {r} | {n} |" for r, n in sorted(d["relaxed_pairs"].items(), key=lambda x: -x[1]) if n]
    return "\n".join(out) + "\n"


def write(name: str, folder: Path, build: Path) -> list:
    d = digest(name, run(name, build / f"yield_{name}.full.json"))
    md, js = folder / f"yield_{name}.md", folder / f"yield_{name}.json"
    md.write_text(markdown(name, d))
    js.write_text(json.dumps(d, indent=1) + "\n")
    return [md, js]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("names", nargs="*", help=f"of {', '.join(RUNS)} (default: all)")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    if set(a.names) - set(RUNS):
        ap.error(f"unknown report {', '.join(sorted(set(a.names) - set(RUNS)))} (known: {', '.join(RUNS)})")
    build = ROOT / "build" / "figures"
    build.mkdir(parents=True, exist_ok=True)
    bad = []
    for name in a.names or RUNS:
        try:
            files = write(name, build if a.check else REPORTS, build)
        except (RuntimeError, OSError, ValueError) as e:
            print(f"yield_reports {name}: {e}", file=sys.stderr)
            return 2
        for f in files:
            ref = REPORTS / f.name
            same = ref.exists() and ref.read_text() == f.read_text()
            bad += [] if same or not a.check else [f"{ref} differs from a fresh run (see {f})"]
            print(f"{'wrote' if not a.check else 'same ' if same else 'DIFFERS'} {ref if not a.check else f}")
    print("\n".join(bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
