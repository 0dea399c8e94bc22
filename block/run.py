"""Place and route the blocks and sign them off; times each step, writes JSON, fails closed.

  python -m block.run [--design nrbl32 allcells] [--standin] [--no-signoff] [--report]

Per design, in build/block/<design>/: OpenROAD (block/flow.tcl), KLayout GDS merge, Magic DRC, the kit's
KLayout DRC, Magic extraction + netgen LVS, OpenSTA at tt and ss; for nrbl32 also the transistor-level run
of the extracted register at tt and ss, the two at once (block/sim.py). When every design ran on our cells, "cells": every MACRO of
the committed LEF must be placed in some routed block (the masters of the DEF COMPONENTS, fill cells included;
build/block/cells.json). Exit 0 only when every check passed, 1 on any failure, 2 on bad input. --report writes
reports/block.md and reports/block.png from the results.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError
from udon_audit.lef import read_cell_lef

from . import lvs, netlist, report, results, sim, views

HERE = Path(__file__).resolve().parent
BUILD = views.ROOT / "build" / "block"
UTIL = {"nrbl32": 65, "allcells": 30}   # placement utilisation, percent
MIN_CORE_UM = 32.64                      # see flow.tcl: room for the met4/met5 straps
DONT_TOUCH = {"nrbl32": "phi1 phi2 phi1_g phi2_g clk", "allcells": "a clk"}
CHAIN = {"nrbl32": ["u_in", *(f"u_stage{k}" for k in range(netlist.STAGES)), "u_end"]}   # see flow.tcl


def _sh(cmd, cwd, env=None, timeout=900):
    p = subprocess.run(cmd, cwd=cwd, env={**os.environ, **(env or {})}, capture_output=True, text=True,
                       timeout=timeout)
    return p.returncode, p.stdout + p.stderr


class Run:
    """One design: each step appends its seconds and its verdict."""

    def __init__(self, design, v: views.Views, threads):
        self.design, self.v, self.threads = design, v, threads
        self.out = BUILD / design / ("standin" if v.standin else "mixed" if v.standin_cells else "ours")
        self.out.mkdir(parents=True, exist_ok=True)
        cells = ("kit stand-ins" if v.standin else "udon_sc_hd"
                 + (", kit stand-ins for " + " ".join(sorted(v.standin_cells)) if v.standin_cells else ""))
        self.res = {"design": design, "cells": cells,
                    "steps_s": {}, "checks": {}, "errors": []}

    def step(self, name, fn):
        t0 = time.monotonic()
        try:
            ok, figures = fn()
        except (eda.ToolFailed, subprocess.TimeoutExpired, OSError) as e:
            ok, figures = False, {"error": str(e)[-400:]}
        self.res["steps_s"][name] = round(time.monotonic() - t0, 2)
        self.res["checks"][name] = {"pass": bool(ok), **figures}
        print(f"block {self.design}: {name:10s} {'PASS' if ok else 'FAIL'} {self.res['steps_s'][name]:6.1f} s "
              + json.dumps({k: v for k, v in figures.items() if k != "steps_s"})[:160], file=sys.stderr)
        return ok

    # ------------------------------------------------------------ steps
    def verilog(self):
        if self.v.standin or self.v.standin_cells:
            netlist.write(self.out / "src", standin=self.v.standin or self.v.standin_cells)
            return self.out / "src" / f"{self.design}.v"
        return HERE / f"{self.design}.v"

    def pnr(self):
        p = kit.platform_dir("sky130hd")
        env = dict(DESIGN=self.design, VERILOG=str(self.verilog()), SDC=str(HERE / f"{self.design}.sdc"),
                   OUT=str(self.out), PLATFORM_DIR=str(p), TECH_LEF=str(self.v.tech_lef),
                   LEFS=" ".join(map(str, self.v.lefs)), LIBS=" ".join(map(str, self.v.libs["tt"])),
                   UTIL=str(UTIL[self.design]), MIN_CORE=str(MIN_CORE_UM), ADDITIONAL_SITES="unithddbl", TAP_CELL_NAME=views.TAP,
                   FILL_CELLS=" ".join(self.v.fills), DONT_TOUCH_NETS=DONT_TOUCH[self.design],
                   THREADS=str(self.threads), CHAIN=" ".join(CHAIN.get(self.design, [])))
        (self.out / "drt.rpt").unlink(missing_ok=True)
        rc, log = _sh([kit.require_tool("openroad"), "-no_splash", "-exit", str(HERE / "flow.tcl")], self.out, env)
        (self.out / "openroad.log").write_text(log)
        if rc != 0 or "STEP write" not in log:
            raise eda.ToolFailed(f"openroad rc={rc}: " + log.strip()[-300:])
        f = results.openroad(log, (self.out / "drt.rpt").read_text())
        self.res["placed"] = results.components((self.out / f"{self.design}.def").read_text())
        return f["drt_violations"] == 0, f

    def merge(self):
        from . import merge
        errors = merge.merge(self.out / f"{self.design}.def", self.design, [self.v.tech_lef, *self.v.lefs],
                             self.v.gds, self.v.lyt, self.gds)
        return not errors, {"errors": errors}

    def magic_drc(self):
        r = eda.magic_drc(self.gds, self.design)
        return r.clean, {"count": r.count, "first": r.errors[:5]}

    def klayout_drc(self):
        r = eda.klayout_drc(self.gds, self.design, threads=self.threads)
        return r.clean, {"count": r.count, "first": r.errors[:5]}

    def lvs(self):
        ext = eda.magic_extract(self.gds, self.design, self.out / f"{self.design}.lvs.spice", "lvs")
        ref = lvs.reference(self.out / f"{self.design}_pwr.v", self.v.spice, self.out / f"{self.design}.ref.spice")
        r = eda.netgen_lvs(ext, self.design, ref, self.design)
        (self.out / "lvs.out").write_text(r.report)
        return r.match, {"final": r.final}

    def sta(self, corner, sdc=None):
        env = dict(LIBS=" ".join(map(str, self.v.libs[corner])), VERILOG=str(self.out / f"{self.design}_routed.v"),
                   DESIGN=self.design, SDC=str(sdc or HERE / f"{self.design}.sdc"),
                   SPEF=str(self.out / f"{self.design}.spef"))
        rc, log = _sh([kit.require_tool("sta"), "-no_splash", "-exit", str(HERE / "sta.tcl")], self.out, env)
        (self.out / f"sta_{corner}.log").write_text(log)
        f = results.sta(log)
        return rc == 0 and results.sta_met(f), f

    # ------------------------------------------------------------ all
    def run(self, signoff=True):
        self.gds = self.out / f"{self.design}.gds"
        self.res["gds"] = str(self.gds)
        self.step("pnr", self.pnr)      # routed with violations: still signed off, for the figures
        ok = "placed" in self.res and self.step("merge", self.merge)
        if ok and signoff:
            for name, fn in (("magic_drc", self.magic_drc), ("klayout_drc", self.klayout_drc), ("lvs", self.lvs),
                             ("sta_tt", lambda: self.sta("tt")), ("sta_ss", lambda: self.sta("ss"))):
                self.step(name, fn)
            if self.design == "nrbl32":      # one ngspice each, the corners at once
                with ThreadPoolExecutor(len(sim.CORNERS)) as pool:
                    list(pool.map(lambda c: self.step(f"sim_{c}", lambda: sim.run(self.gds, self.out, self.v, c)),
                                  sim.CORNERS))
        self.res["pass"] = ok and all(c["pass"] for c in self.res["checks"].values())
        (self.out / "result.json").write_text(json.dumps(self.res, indent=1))
        return self.res


def coverage(lef: Path, runs: list) -> dict:
    """Every MACRO of the library's LEF against the cells placed in the routed blocks (their DEF COMPONENTS)."""
    library = list(read_cell_lef(lef).macros)
    placed = set().union(*(r.get("placed", {}) for r in runs))
    missing = [m for m in library if m not in placed]
    return {"pass": not missing, "lef": str(lef), "library": len(library), "missing": missing}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--design", nargs="+", default=list(netlist.DESIGNS), choices=list(netlist.DESIGNS))
    ap.add_argument("--standin", action="store_true", help="kit stand-in cells instead of ours")
    ap.add_argument("--mixed", action="store_true", help="ours where drawn, stand-ins for the rest (debug)")
    ap.add_argument("--cells-build", type=Path, default=views.ROOT / "build" / "cells",
                    help="folder of our built cell GDS (and LEF for --mixed)")
    ap.add_argument("--no-signoff", action="store_true", help="place and route only")
    ap.add_argument("--report", action="store_true", help="write reports/block.md and reports/block.png")
    ap.add_argument("--threads", type=int, default=min(2, os.cpu_count() or 1))
    a = ap.parse_args(argv)
    try:
        v = views.load(a.standin, a.cells_build, mixed=a.mixed).require()
        t0 = time.monotonic()
        runs = [Run(d, v, a.threads).run(not a.no_signoff) for d in a.design]
        cells = None
        if not v.standin and set(a.design) == set(netlist.DESIGNS):
            cells = coverage(netlist.LEF, runs)
            (BUILD / "cells.json").write_text(json.dumps(cells, indent=1))
            print(f"block: {cells['library'] - len(cells['missing'])} of the {cells['library']} MACROs of "
                  f"{netlist.LEF.name} placed in the routed blocks" + (f"; in none: {' '.join(cells['missing'])}"
                                                             if cells["missing"] else ""), file=sys.stderr)
        total = time.monotonic() - t0
        if a.report:
            report.write(runs, total, v, a.threads, cells)
    except InputError as e:
        print(f"block: {e}", file=sys.stderr)
        return 2
    verdicts = {r["design"]: r["pass"] for r in runs} | ({"cells": cells["pass"]} if cells else {})
    failed = [k for k, ok in verdicts.items() if not ok]
    print(f"block: {len(verdicts) - len(failed)} passed, {len(failed)} failed ({total:.0f} s)"
          + (f": {' '.join(failed)}" if failed else ""), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
