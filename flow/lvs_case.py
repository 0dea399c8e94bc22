"""Cases of the c-lvs1 kind: schematics damaged past the LVS setup's tolerance, or with ports swapped, must fail LVS.

    python -m flow.lvs_case --case DIR [--gds build/cells/udon_sc_hd.gds] [--work build/lvs_case] [--json OUT]
                            [-j N]

Each entry of DIR/damages.json names a file of cells/cdl and a line of it ("from") to be replaced ("to"); each is
applied alone to a copy of cells/cdl under --work (the layout, as built from source, is not changed). Then:
- the cell's own LVS (flow.signoff_layout.lvs: netgen against the damaged CDL, and the declared port order)
  must fail;
- where the entry's "expect" names blocks, the LVS of every routed block of this run whose reference holds the
  cell (build/block: allcells, nrbl32; build/realblock: gcd, gcd_step on udon_sc_hd) must fail too: its
  reference is rebuilt from the block's power-aware Verilog with the damaged CDLs, against the block's own
  extraction.
Controls: each damaged cell's LVS and each block's LVS with the undamaged CDLs must pass. A block whose
extraction is missing is an error (the blocks are routed earlier in the same CI run), not a skip.
Exit 0 when every damage is caught and every control passes, 1 otherwise, 2 on bad input (one line).
"""
import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError, require_file

ROOT = Path(__file__).resolve().parent.parent
CDL_DIR = ROOT / "cells" / "cdl"
B = ROOT / "build"
# routed blocks: name -> (extraction, power-aware Verilog, top cell)
BLOCKS = {
    "allcells": (B / "block/allcells/ours/allcells.lvs.spice", B / "block/allcells/ours/allcells_pwr.v", "allcells"),
    "nrbl32": (B / "block/nrbl32/ours/nrbl32.lvs.spice", B / "block/nrbl32/ours/nrbl32_pwr.v", "nrbl32"),
    "gcd": (B / "realblock/gcd/udon_sc_hd/lvs/gcd.lvs.spice",
            B / "realblock/gcd/udon_sc_hd/results/udon_sc_hd/gcd/base/6_final_pwr.v", "gcd"),
    "gcd_step": (B / "realblock/gcdstep/udon_sc_hd/lvs/gcd_step.lvs.spice",
                 B / "realblock/gcdstep/udon_sc_hd/results/udon_sc_hd/gcd_step/base/6_final_pwr.v", "gcd_step"),
}


def load(case: Path) -> list:
    f = require_file(case / "damages.json")
    try:
        damages = json.loads(f.read_text())["damages"]
    except (ValueError, KeyError, TypeError) as e:
        raise InputError(f"{f}: not a damages file ({e})")
    if not damages:
        raise InputError(f"{f}: the case holds no entry: nothing would be checked")
    for d in damages:
        if not all(isinstance(d.get(k), str) for k in ("id", "file", "from", "to", "expect")):
            raise InputError(f"{f}: each damage needs id, file, from, to and expect: {d}")
        src = ROOT / d["file"]
        if src.parent != CDL_DIR or not src.exists():
            raise InputError(f"{f}: {d['id']}: {d['file']} is not a schematic of cells/cdl")
        n = src.read_text().count(d["from"])
        if n != 1:
            raise InputError(f"{f}: {d['id']}: the line to damage occurs {n} times in {d['file']}, not once")
    return damages


def damaged_cdls(d: dict, work: Path) -> Path:
    """A copy of cells/cdl with the one damage applied."""
    out = work / d["id"] / "cdl"
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(CDL_DIR, out)
    f = out / Path(d["file"]).name
    f.write_text(f.read_text().replace(d["from"], d["to"]))
    return out


def blocks_holding(cell: str) -> list:
    """The routed blocks whose reference places cell (each block's extraction and Verilog must exist)."""
    from block.lvs import parse_verilog
    out = []
    for name, (ext, verilog, _) in BLOCKS.items():
        for f in (ext, verilog):
            if not f.exists():
                raise InputError(f"block {name}: {f} is missing (route the blocks first: python -m block.run, "
                                 "python -m block.realblock)")
        if any(master == cell for master, _, _ in parse_verilog(verilog.read_text())[2]):
            out.append(name)
    return out


def block_lvs(name: str, cdl_dir: Path, work: Path) -> tuple:
    from block.lvs import reference
    ext, verilog, top = BLOCKS[name]
    work.mkdir(parents=True, exist_ok=True)
    ref = reference(verilog, [*sorted(cdl_dir.glob("*.cdl")), kit.kit_spice()], work / f"{name}.ref.spice")
    r = eda.netgen_lvs(ext, top, ref, top)
    (work / f"{name}.lvs.out").write_text(r.report)
    return r.match, r.final


def run(case: Path, gds: Path, work: Path, jobs: int) -> dict:
    from flow import signoff_layout
    damages = load(case)
    require_file(gds)
    work.mkdir(parents=True, exist_ok=True)
    jobs_list = []      # (label, damage id or None, expected match, thunk)
    cells = {Path(d["file"]).stem for d in damages}
    holding = {c: blocks_holding(c) for c in cells}
    for c in sorted(cells):
        jobs_list.append((f"{c} cell", None, True, lambda c=c: _cell(signoff_layout, c, gds, work / "control", CDL_DIR)))
    for b in sorted({b for bs in holding.values() for b in bs}):
        jobs_list.append((f"block {b}", None, True, lambda b=b: block_lvs(b, CDL_DIR, work / "control")))
    for d in damages:
        cdl, cell = damaged_cdls(d, work), Path(d["file"]).stem
        jobs_list.append((f"{cell} cell", d["id"], False,
                          lambda c=cell, cdl=cdl, d=d: _cell(signoff_layout, c, gds, work / d["id"], cdl)))
        for b in holding[cell]:
            judged = "block" in d["expect"]
            jobs_list.append((f"block {b}", d["id"], False if judged else None,
                              lambda b=b, cdl=cdl, d=d: block_lvs(b, cdl, work / d["id"])))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(lambda j: j[3](), jobs_list))
    rows = []
    for (label, did, want, _), (match, final) in zip(jobs_list, outcomes):
        ok = want is None or match == want
        rows.append({"damage": did or "control", "lvs": label, "match": match, "expected_match": want, "ok": ok,
                     "final": final})
    return {"case": str(case), "rows": rows, "ok": all(r["ok"] for r in rows)}


def _cell(signoff_layout, cell, gds, work, cdl_dir) -> tuple:
    work.mkdir(parents=True, exist_ok=True)
    r = signoff_layout.lvs(cell, gds, work, cdl_dir)
    return r["match"], r["final"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow.lvs_case", description=__doc__.splitlines()[0])
    ap.add_argument("--case", type=Path, required=True)
    ap.add_argument("--gds", type=Path, default=B / "cells" / "udon_sc_hd.gds")
    ap.add_argument("--work", type=Path, default=B / "lvs_case")
    ap.add_argument("--json", type=Path)
    ap.add_argument("-j", "--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        res = run(a.case, a.gds, a.work, a.jobs)
    except (InputError, eda.ToolFailed) as e:
        print(f"lvs case: {e}", file=sys.stderr)
        return 2
    for r in res["rows"]:
        verdict = "match" if r["match"] else "FAIL"
        want = {True: "must match", False: "must fail", None: "not judged"}[r["expected_match"]]
        print(f"{r['damage']:22} {r['lvs']:32} LVS {verdict:5} ({want}) {'ok' if r['ok'] else 'NOT CAUGHT' if r['expected_match'] is False else 'CONTROL FAILS'}"
              f"  {r['final'][:160]}")
    n = [r for r in res["rows"] if r["damage"] != "control" and r["expected_match"] is False]
    print(f"{Path(a.case).name}: {sum(r['ok'] for r in n)} of {len(n)} damaged LVS runs failed as they must, "
          f"controls {'pass' if all(r['ok'] for r in res['rows'] if r['damage'] == 'control') else 'FAIL'}: "
          f"{'ok' if res['ok'] else 'FAILED'}")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(res, indent=1))
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
