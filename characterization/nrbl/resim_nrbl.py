"""Re-simulate the NRBL stage arcs and compare with the committed Liberty (as characterization.resim
does for the logic cells).

The Liberty figures come from an 8-stage register in an interactive ngspice session, read back from
wrdata waveforms, median over stages 2..7 (liberty_nrbl.py). Here: a plain batch deck (.tran and
.meas, no session) of a register of RESIM_STAGES stages at the same nominal clocks and load, and
one stage of each kind measured: an odd stage (nrbl_stage, CK = PHI1) and an even one
(nrbl_stage_mirrored, CK = PHI2). CK -> Q rise and fall delay (50 % to 50 % of the clock height)
and the Q transitions (20-80 %) must land within TOL of the Liberty values.
nrbl_in: its CK -> Q rise (Q = stage 1's boot node, a reduced-swing level): a first run finds the
level Q holds when its phase ends, a second measures the delay (50 % of that level) and the 20-80 %
rise. nrbl_end has no arcs (loads only); the acceptance walk covers it.
CLI: python -m characterization.nrbl.resim_nrbl [--corner tt] [--lib-dir cells/views/lib]   (exit 1 on failure)
"""
import argparse
import re
import sys
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError

from .. import libformat
from ..corners import corner as get_corner
from . import register, run

TOL = 0.10
RESIM_STAGES = 6
STAGES = {3: "nrbl_stage", 4: "nrbl_stage_mirrored"}     # stage number -> cell (odd: PHI1)
TABLES = {("rising_edge", "cell_rise"): "d_rise", ("rising_edge", "rise_transition"): "t_rise",
          ("falling_edge", "cell_fall"): "d_fall", ("falling_edge", "fall_transition"): "t_fall"}


def deck(nets: dict, corner_name: str, n: int = RESIM_STAGES, in_level: float | None = None) -> str:
    """Stage measures and the level nrbl_in's Q holds (lvl_in); with in_level, nrbl_in's arc instead."""
    c, t = get_corner(corner_name), run.nominal(corner_name)
    pwl = lambda pts: "pwl(" + " ".join(f"{x:.9g}" for x in pts) + ")"
    src = {"PHI1": t.clock_pwl(1, n), "PHI2": t.clock_pwl(0, n), "SIN": t.sin_pwl(n)}
    circuit = register.netlist(nets, n, c.vdd)
    for name, pts in src.items():
        circuit, k = re.subn(rf"^V{name} (\S+) 0 pwl\(0 0 1n 0\)$", rf"V{name} \1 0 {pwl(pts)}", circuit, flags=re.M)
        if k != 1:
            raise InputError(f"register netlist has no source V{name} to drive")
    vc, tmax = t.vclk, t.stop(n) / register.FINE_TMAX_DIV
    meas = ""
    if in_level is not None:
        up, lo, hi = t.start(0), 0.2 * in_level, 0.8 * in_level
        meas += (f".meas tran d_in trig v(phi2) val={vc / 2:.4g} td={up:.9g} rise=1 "
                 f"targ v(b1) val={in_level / 2:.4g} td={up:.9g} rise=1\n"
                 f".meas tran t_in trig v(b1) val={lo:.4g} td={up:.9g} rise=1 targ v(b1) val={hi:.4g} td={up:.9g} rise=1\n")
    else:
        meas += f".meas tran lvl_in find v(b1) at={t.start(1):.9g}\n"
    for k in STAGES if in_level is None else ():
        ck, up, down = register.clock_of_phase(k), t.start(k), t.start(k) + t.tr + t.th
        meas += (f".meas tran d_rise{k} trig v({ck}) val={vc / 2:.4g} td={up:.9g} rise=1 "
                 f"targ v(o{k}) val={vc / 2:.4g} td={up:.9g} rise=1\n"
                 f".meas tran t_rise{k} trig v(o{k}) val={0.2 * vc:.4g} td={up:.9g} rise=1 "
                 f"targ v(o{k}) val={0.8 * vc:.4g} td={up:.9g} rise=1\n"
                 f".meas tran d_fall{k} trig v({ck}) val={vc / 2:.4g} td={down:.9g} fall=1 "
                 f"targ v(o{k}) val={vc / 2:.4g} td={down:.9g} fall=1\n"
                 f".meas tran t_fall{k} trig v(o{k}) val={0.8 * vc:.4g} td={down:.9g} fall=1 "
                 f"targ v(o{k}) val={0.2 * vc:.4g} td={down:.9g} fall=1\n")
    return (f"* NRBL resim, {n} stages, {c.name}\n.lib \"{kit.spice_models()}\" {c.model}\n"
            f".temp {c.temp:g}\n.option temp={c.temp:g}\n{circuit}{meas}"
            f".tran {tmax:.4g} {t.stop(n):.6g} 0 {tmax:.4g}\n.end\n")


def _row(lib, cell, stage, ttype, table, sim_s):
    """One compared figure: the Liberty's scalar Q <- CK table of `cell` against the simulated value (s)."""
    key = ("Q", "CK", ttype, table)
    if cell not in lib or key not in lib[cell]["groups"]:
        raise InputError(f"{cell}: Liberty has no Q {ttype} {table}")
    ref, sim = lib[cell]["groups"][key][2][0][0], sim_s * 1e9
    err = abs(sim - ref) / abs(ref)
    return {"cell": cell, "stage": stage, "table": f"{ttype} {table}", "liberty_ns": ref, "sim_ns": sim,
            "err": err, "ok": err <= TOL}


def resim(nets: dict, lib_file: Path, corner_name: str = "tt") -> list:
    lib = libformat.read_cells(lib_file)
    names = [f"{m}{k}" for k in STAGES for m in TABLES.values()]
    v = eda.parse_meas(eda.ngspice(deck(nets, corner_name)), names + ["lvl_in"])     # a missing .meas fails
    v.update(eda.parse_meas(eda.ngspice(deck(nets, corner_name, in_level=v["lvl_in"])), ["d_in", "t_in"]))
    rows = [_row(lib, register.full("nrbl_in"), 0, "rising_edge", table, v[m])
            for table, m in (("cell_rise", "d_in"), ("rise_transition", "t_in"))]
    rows += [_row(lib, register.full(short), k, ttype, table, v[f"{m}{k}"])
             for k, short in STAGES.items() for (ttype, table), m in TABLES.items()]
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.nrbl.resim_nrbl")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lib-dir", type=Path, default=register.ROOT / "cells" / "views" / "lib")
    ap.add_argument("--gds", help="GDS holding the four nrbl cells (default: build them)")
    a = ap.parse_args(argv)
    try:
        f = a.lib_dir / f"udon_sc_hd_nrbl__{get_corner(a.corner).name}.lib"
        if not f.exists():
            raise InputError(f"{f} is missing")
        rows = resim(run.netlists("extracted", a.gds), f, a.corner)
    except (InputError, eda.ToolFailed) as e:
        print(f"resim_nrbl: {e}", file=sys.stderr)
        return 2
    for r in rows:
        print(f"{r['cell']:32} stage {r['stage']} CK->Q {r['table']:28} lib {r['liberty_ns']:.4f} "
              f"sim {r['sim_ns']:.4f} ns {100 * r['err']:5.1f}%  {'PASS' if r['ok'] else 'FAIL'}")
    ok = all(r["ok"] for r in rows)
    print(f"resim_nrbl: {sum(r['ok'] for r in rows)}/{len(rows)} figures within {TOL:.0%}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
