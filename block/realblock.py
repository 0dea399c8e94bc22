"""A real block through OpenROAD-flow-scripts as installed, then our sign-off (issue 14).

  python -m block.realblock [--design gcd gcdstep] [--platform udon_sc_hd sky130hd] [--report] [--threads N]

Per design and platform, in build/realblock/<design>/<platform>/: ORFS's own Makefile with
DESIGN_CONFIG=block/<design>/config.mk (synth, floorplan, place, CTS, route, final GDS); then on ORFS's merged
6_final.gds with the block's pin shapes drawn (6_final_drawn.gds: ORFS writes them on the pin purpose only): Magic
full DRC, the kit's KLayout deck, Magic extraction + netgen LVS against the routed
power-aware Verilog with the cells' CDL/spice, OpenSTA with ORFS's SPEF at four corners (setup and hold, power
at tt, SDF), a gate-level simulation of the routed netlist against the design's RTL, a PNG. Exit 0 only when
every step of every run passed, 1 otherwise, 2 on bad input. --report writes reports/realblock.md.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError, ToolMissing

from . import lvs, realblock_gls, realblock_views, results

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
BUILD = ROOT / "build" / "realblock"
DESIGNS = {"gcd": "gcd", "gcdstep": "gcd_step"}          # config folder -> top module
PLATFORMS = ("udon_sc_hd", "sky130hd")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
STEPS = ("orfs", "pwr_netlist", "magic_drc", "klayout_drc", "lvs", *(f"sta_{c}" for c in CORNERS), "gls", "png")


def _sh(cmd, cwd, env=None, timeout=3600):
    p = subprocess.run(cmd, cwd=cwd, env={**os.environ, **(env or {})}, capture_output=True, text=True,
                       timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def libs(platform: str, corner: str) -> list:
    """Liberty files of a corner: ours as the platform reads them (config.mk), or the kit's."""
    if platform == "sky130hd":
        return [kit.sc_hd() / "lib" / f"sky130_fd_sc_hd__{corner}.lib"]
    return [realblock_views.OUT / "lib" / f"{realblock_views.LIB_NAME}__{corner}.lib"]


def cell_spice(platform: str) -> list:
    """Netlists of the cells for the LVS reference: our CDLs (the kit's spice for the tap cell)."""
    ours = sorted((ROOT / "cells" / "cdl").glob("*.cdl")) if platform == "udon_sc_hd" else []
    return [*ours, kit.kit_spice()]


class Run:
    """One design on one platform; each step records its seconds and verdict."""

    def __init__(self, design, platform, threads):
        self.design, self.top, self.platform, self.threads = design, DESIGNS[design], platform, threads
        self.out = BUILD / design / platform
        self.res = {"design": design, "top": self.top, "platform": platform, "steps_s": {}, "checks": {}}

    @property
    def results_dir(self):
        return self.out / "results" / self.platform / self.top / "base"

    def f(self, name):
        return self.results_dir / name

    def step(self, name, fn):
        t0 = time.monotonic()
        try:
            ok, figures = fn()
        except (eda.ToolFailed, InputError, subprocess.TimeoutExpired, OSError) as e:
            ok, figures = False, {"error": str(e)[-400:]}
        self.res["steps_s"][name] = round(time.monotonic() - t0, 2)
        self.res["checks"][name] = {"pass": bool(ok), **figures}
        print(f"realblock {self.design}/{self.platform}: {name:12s} {'PASS' if ok else 'FAIL'} "
              f"{self.res['steps_s'][name]:7.1f} s " + json.dumps(figures)[:200], file=sys.stderr, flush=True)
        return ok

    # ------------------------------------------------------------ steps
    def orfs(self):
        """ORFS as installed, from a clean work folder; its logs stay under build/."""
        subprocess.run(["rm", "-rf", str(self.out)], check=True)
        self.out.mkdir(parents=True)
        cmd = ["make", "-f", str(kit.flow_home() / "Makefile"), f"DESIGN_CONFIG={HERE / self.design / 'config.mk'}",
               f"PLATFORM={self.platform}", f"WORK_HOME={self.out}", f"NUM_CORES={self.threads}"]
        rc, log = _sh(cmd, self.out, {"TMPDIR": "/tmp"})
        (self.out / "orfs.log").write_text(log)
        if rc != 0 or not self.f("6_final.gds").is_file():
            raise eda.ToolFailed(f"ORFS make rc={rc}: " + _orfs_error(log))
        return True, self.metrics()

    def metrics(self):
        logs = self.out / "logs" / self.platform / self.top / "base"
        m = json.loads((logs / "6_report.json").read_text())
        route = json.loads((logs / "5_2_route.json").read_text())
        drc = self.out / "reports" / self.platform / self.top / "base" / "5_route_drc.rpt"
        per_class = {k.split(":", 1)[1]: v for k, v in m.items() if k.startswith("finish__design__instance__count__class:")}
        area_class = {k.split(":", 1)[1]: v for k, v in m.items() if k.startswith("finish__design__instance__area__class:")}
        logic = [c for c in per_class if c not in ("fill_cell", "tap_cell")]     # classes summed: no tap/fill
        count, area = sum(per_class[c] for c in logic), sum(area_class[c] for c in logic)
        return {"cells": count, "cell_area_um2": round(area, 2),
                "core_area_um2": m["finish__design__core__area"], "die_area_um2": m["finish__design__die__area"],
                "wirelength_um": route["detailedroute__route__wirelength"],
                "route_drc": route["detailedroute__route__drc_errors"],
                "route_drc_report_lines": len(drc.read_text().splitlines()) if drc.is_file() else None,
                "antenna_diodes": per_class.get("antenna_cell", 0),
                "cell_types": _cell_types(self.f("6_final.v").read_text())}

    def pwr_netlist(self):
        """The routed netlist with power pins and every physical cell (tap, fill), for LVS."""
        tcl = self.out / "write_pwr.tcl"
        tcl.write_text(f"read_db {self.f('6_final.odb')}\nwrite_verilog -include_pwr_gnd {self.f('6_final_pwr.v')}\n")
        rc, log = _sh([kit.require_tool("openroad"), "-no_splash", "-exit", str(tcl)], self.out)
        if rc != 0 or not self.f("6_final_pwr.v").is_file():
            raise eda.ToolFailed("openroad write_verilog: " + log.strip()[-300:])
        return True, {}

    def drawn_gds(self):
        """6_final.gds with the top cell's pin shapes also on the drawing layers (ORFS writes a block pin on the
        pin purpose, xx/16, only; it is metal: gcd's req_msg[10] route lands on its met3 pin in 0.23 um, and
        KLayout's m3.6 minimum area counted that stub without the pin)."""
        import klayout.db as db
        from .merge import _draw_block_pins
        out = self.out / "6_final_drawn.gds"
        if out.is_file() and out.stat().st_mtime >= self.f("6_final.gds").stat().st_mtime:
            return out
        ly = db.Layout()
        ly.read(str(self.f("6_final.gds")))
        _draw_block_pins(ly, ly.cell(self.top))
        ly.write(str(out))
        return out

    def magic_drc(self):
        gds = self.drawn_gds()
        r = eda.magic_drc(gds, self.top)
        return r.clean, {"count": r.count, "first": r.errors[:3], "where": _where(gds, r.errors)}

    def klayout_drc(self):
        gds = self.drawn_gds()
        r = eda.klayout_drc(gds, self.top, threads=self.threads)
        return r.clean, {"count": r.count, "first": r.errors[:3], "where": _where(gds, r.errors)}

    def lvs(self, gds=None, out=None):
        gds, out = gds or self.drawn_gds(), out or self.out / "lvs"
        out.mkdir(exist_ok=True)
        ext = eda.magic_extract(gds, self.top, out / f"{self.top}.lvs.spice", "lvs")
        ref = lvs.reference(self.f("6_final_pwr.v"), cell_spice(self.platform), out / f"{self.top}.ref.spice")
        r = eda.netgen_lvs(ext, self.top, ref, self.top)
        (out / "lvs.out").write_text(r.report)
        return r.match, {"final": r.final}

    def sta(self, corner):
        env = dict(LIBS=" ".join(map(str, libs(self.platform, corner))), VERILOG=str(self.f("6_final.v")),
                   DESIGN=self.top, SDC=str(self.f("6_final.sdc")), SPEF=str(self.f("6_final.spef")))
        if corner == CORNERS[0]:
            env.update(POWER="1", SDF=str(self.out / f"{self.top}_{corner}.sdf"))
        rc, log = _sh([kit.require_tool("sta"), "-no_splash", "-exit", str(HERE / "sta.tcl")], self.out, env)
        (self.out / f"sta_{corner}.log").write_text(log)
        f = results.sta(log)
        f["tns_ns"] = float(re.findall(r"^tns max (\S+)$", log, re.M)[-1])
        if "POWER" in env:
            tot = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100", log, re.M)
            if not tot:
                raise eda.ToolFailed("no Total line in report_power")
            f["power_mw"] = round(float(tot.group(1)) * 1e3, 4)
        return rc == 0 and results.sta_met(f), f

    def gls(self):
        sdf = self.out / f"{self.top}_{CORNERS[0]}.sdf"
        return realblock_gls.run(self.design, self.platform, self.f("6_final.v"), sdf if sdf.is_file() else None,
                                 self.out / "gls")

    def png(self):
        p = kit.platform_dir("sky130hd")
        png = self.out / f"{self.top}.png"
        rc, log = _sh([kit.require_tool("klayout"), "-zz", "-r", str(HERE / "png.py"), "-rd",
                       f"gds={self.f('6_final.gds')}", "-rd", f"lyp={p / 'sky130hd.lyp'}", "-rd", f"out={png}"],
                      self.out)
        return rc == 0 and png.is_file(), {"png": str(png)}

    # ------------------------------------------------------------ all
    def run(self, signoff=True):
        t0 = time.monotonic()
        ok = self.step("orfs", self.orfs)
        self.res["orfs_s"] = self.res["steps_s"]["orfs"]
        if ok and signoff:
            self.step("pwr_netlist", self.pwr_netlist)
            for name, fn in (("magic_drc", self.magic_drc), ("klayout_drc", self.klayout_drc), ("lvs", self.lvs),
                             *((f"sta_{c}", lambda c=c: self.sta(c)) for c in CORNERS),
                             ("gls", self.gls), ("png", self.png)):
                self.step(name, fn)
        self.res["total_s"] = round(time.monotonic() - t0, 1)
        self.res["pass"] = ok and all(c["pass"] for c in self.res["checks"].values())
        (self.out / "result.json").write_text(json.dumps(self.res, indent=1))
        return self.res


def _orfs_error(log: str) -> str:
    errs = re.findall(r"^(?:\[ERROR.*|Error.*|ERROR:.*|make: \*\*\*.*)$", log, re.M)
    return " | ".join(errs[:3])[:400] if errs else log.strip()[-300:]


def _where(gds, errors) -> dict:
    """{"rule @ cell": count}: the masters whose placed box holds each DRC error's centre ("top": none)."""
    import klayout.db as db
    if not errors:
        return {}
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    boxes = [(i.dbbox(), ly.cell(i.cell_index).name) for i in top.each_inst()
             if not ly.cell(i.cell_index).name.startswith("VIA")]
    out = {}
    for e in errors:
        b = e["box"] or [0, 0, 0, 0]
        p = db.DPoint((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        cells = sorted({n for box, n in boxes if box.contains(p)}) or ["top"]
        key = f"{e['rule'][:60]} @ {'/'.join(cells)}"
        out[key] = out.get(key, 0) + 1
    return most_frequent(out)


def most_frequent(counts: dict, n=5) -> dict:
    """The n entries of {key: count} with the largest counts, largest first (ties in their given order)."""
    return dict(sorted(counts.items(), key=lambda kv: -kv[1])[:n])


def _cell_types(verilog: str) -> dict:
    found = re.findall(r"^\s*((?:udon|sky130)_\w+__\w+)\s+\S+\s*\(", verilog, re.M)
    return {c: found.count(c) for c in sorted(set(found))}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--design", nargs="+", default=["gcd"], choices=list(DESIGNS))
    ap.add_argument("--platform", nargs="+", default=list(PLATFORMS), choices=PLATFORMS)
    ap.add_argument("--no-signoff", action="store_true", help="ORFS only")
    ap.add_argument("--report", action="store_true", help="write reports/realblock.md and the PNGs")
    ap.add_argument("--threads", type=int, default=min(2, os.cpu_count() or 1))
    ap.add_argument("--jobs", type=int, default=1, help="design/platform runs at once (their runtimes then overlap)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        if "udon_sc_hd" in a.platform:
            if not (ROOT / "build" / "cells" / "udon_sc_hd.gds").is_file():
                raise InputError("build/cells/udon_sc_hd.gds is missing: run `make cells` first")
            characterized = realblock_views.make(jobs=a.threads)
            print(f"realblock: views in {time.monotonic() - t0:.0f} s; Liberty made for: "
                  f"{' '.join(characterized) or 'none'}", file=sys.stderr)
        with ThreadPoolExecutor(max(1, a.jobs)) as pool:
            runs = list(pool.map(lambda dp: Run(*dp, a.threads).run(not a.no_signoff),
                                 [(d, p) for d in a.design for p in a.platform]))
    except (InputError, ToolMissing) as e:
        print(f"realblock: {e}", file=sys.stderr)
        return 2
    except eda.ToolFailed as e:
        print(f"realblock: {e}", file=sys.stderr)
        return 1
    total = time.monotonic() - t0
    if a.report:
        from . import realblock_report
        realblock_report.write(runs, total, a.threads, characterized if "udon_sc_hd" in a.platform else None)
    failed = [f"{r['design']}/{r['platform']}" for r in runs if not r["pass"]]
    print(f"realblock: {len(runs) - len(failed)} passed, {len(failed)} failed ({total:.0f} s)"
          + (f": {' '.join(failed)}" if failed else ""), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
