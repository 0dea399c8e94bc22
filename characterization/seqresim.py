"""Re-simulation of the sequential Liberty by an independent plain deck (.tran and .meas only, no
.control loop, no alter: none of characterization.seqchar's machinery but the model file and netlist).

Per cell at one corner:
- clock-to-Q at table point (3, 3): cell_rise, cell_fall, rise_transition, fall_transition within TOL;
- the setup table's largest entry t (the most sensitive one): three copies of the cell in one deck, D
  arriving 3 ns, (1 + TOL) t and (1 - TOL) t before the edge; the first gives the reference delay, the
  second must stay within the Liberty's 10 % push-out, the third must exceed it (or miss the capture).
CLI: python -m characterization.seqresim [--corner tt] [--lib-dir DIR] [--netlist cdl|pex] [CELL ...]
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench, libformat
from .cellset import ROOT
from .corners import corner as get_corner
from .seqcells import Seq, default_source, netlist, select
from .seqlib import LIB
from .seqtests import CONSTR_LOAD, CONSTR_SLEWS
from .seqwave import PUSH_OUT

TOL = 0.10
POINT = (3, 3)
FAR = 3e-9          # s: setup of the reference copy


def _deck_head(s: Seq, net: Path, c, copies: dict, load_pf: float) -> str:
    """Header and one instance per copy: copies = {tag: {pin: source text}}."""
    text = bench.header(c, f"independent resim {s.name}") + f".include \"{Path(net).resolve()}\"\nVsupply vd 0 {c.vdd:g}\n"
    ports = bench.ports_of(net, s.name)
    for tag, srcs in copies.items():
        pins = {p: f"{tag}_{p}" for p in s.inputs}
        text += bench.instance(tag, s.name, ports, {**pins, "Q": f"{tag}_q"}, "vd") + f"C{tag} {tag}_q 0 {load_pf}p\n"
        text += "".join(f"V{tag}{p} {tag}_{p} 0 {srcs.get(p, f'{c.vdd:g}')}\n" for p in s.inputs)
    return text


def clock_to_q(s: Seq, net: Path, c, slew_ns: float, load_pf: float) -> dict:
    """ns: D = 1 then a clock edge (Q rises), D = 0 then an edge (Q falls); a latch's gate alike."""
    vdd, slew = c.vdd, slew_ns * 1e-9
    p = 3e-9 + 2 * slew * bench.RAMP
    ds = 0.05e-9
    ck = bench.ramp([(0.2e-9 + k * p, slew, vdd * ((k + 1) % 2)) for k in range(5)], vdd)
    d = bench.ramp([(0.2e-9 + 1.5 * p, ds, vdd), (0.2e-9 + 3.5 * p, ds, 0.0)], vdd)
    text = _deck_head(s, net, c, {"a": {s.clock: ck, "D": d}}, load_pf)
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for oe, k in (("rise", 2), ("fall", 4)):
        td = 0.2e-9 + k * p - slew
        a1, a2 = (lo, hi) if oe == "rise" else (hi, lo)
        text += (f".meas tran cell_{oe} trig v(a_{s.clock}) val={h:.4g} td={td:.6g} rise=1 "
                 f"targ v(a_q) val={h:.4g} td={td:.6g} {oe}=1\n"
                 f".meas tran {oe}_transition trig v(a_q) val={a1:.4g} td={td:.6g} {oe}=1 "
                 f"targ v(a_q) val={a2:.4g} td={td:.6g} {oe}=1\n")
    text += f".tran 2p {0.2e-9 + 5 * p:.6g}\n.end\n"
    v = eda.parse_meas(eda.ngspice(text), ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
    return {k: x * 1e9 for k, x in v.items()}


def setup_check(s: Seq, net: Path, c, t_ns: float, edge: str, clk_slew: float, d_slew: float) -> dict:
    """Delays (ns) of three copies with D arriving FAR, (1 + TOL) t and (1 - TOL) t before the clock
    edge (a latch: before the gate closes, delay from D)."""
    vdd = c.vdd
    rc, ramp_d = clk_slew * bench.RAMP, d_slew * bench.RAMP
    t2 = 1.5e-9 + 2 * rc + FAR + ramp_d                       # 50 % of the measured edge
    v = 1 if edge == "rise" else 0
    setups = {"f": FAR, "p": t_ns * 1e-9 * (1 + TOL), "m": t_ns * 1e-9 * (1 - TOL)}
    if s.latch:   # open from the start, closing at t2
        ck = bench.ramp([(0.2e-9, clk_slew, vdd), (t2 - rc / 2, clk_slew, 0.0)], vdd)
    else:         # a first edge takes !v, the edge at t2 takes v
        ck = bench.ramp([(0.2e-9, clk_slew, vdd), (0.7e-9 + rc, clk_slew, 0.0), (t2 - rc / 2, clk_slew, vdd)], vdd)
    copies = {tag: {s.clock: ck, "D": bench.ramp([(t2 - x - ramp_d / 2, d_slew, vdd * v)], vdd, vdd * (1 - v))}
              for tag, x in setups.items()}
    text = _deck_head(s, net, c, copies, CONSTR_LOAD * 1e12)
    h = vdd / 2
    trig = "D" if s.latch else s.clock
    td = t2 - FAR - ramp_d / 2 - 0.1e-9                      # before any copy's D moves
    for tag in copies:
        te = "rise" if not s.latch else edge
        text += (f".meas tran d_{tag} trig v({tag}_{trig}) val={h:.4g} td={td:.6g} {te}=1 "
                 f"targ v({tag}_q) val={h:.4g} td={td:.6g} {edge}=1\n"
                 f".meas tran q_{tag} find v({tag}_q) at={t2 + 3e-9:.6g}\n")
    text += f".tran 2p {t2 + 3.1e-9:.6g}\n.end\n"
    log = eda.ngspice(text)
    out = {"ref": eda.parse_meas(log, ["d_f"])["d_f"] * 1e9}
    for tag in ("p", "m"):
        try:
            out[tag] = eda.parse_meas(log, [f"d_{tag}"])[f"d_{tag}"] * 1e9
        except eda.ToolFailed:
            out[tag] = None                                    # no capture
        q = eda.parse_meas(log, [f"q_{tag}"])[f"q_{tag}"]
        if (q > h) != bool(v):
            out[tag] = None
    return out


def resim_cell(s: Seq, lib_cells: dict, c, net: Path) -> dict:
    if s.name not in lib_cells:
        raise InputError(f"{s.name} is not in the Liberty file")
    groups = lib_cells[s.name]["groups"]
    kind = "rising_edge"
    rows = []
    i, j = POINT
    idx1, idx2, _ = groups[("Q", s.clock, kind, "cell_rise")]
    sim = clock_to_q(s, net, c, idx1[i], idx2[j])
    for t, val in sim.items():
        lib = groups[("Q", s.clock, kind, t)][2][i][j]
        err = abs(val - lib) / abs(lib)
        rows.append({"what": f"{s.clock}->Q {t}", "liberty_ns": lib, "sim_ns": val, "ok": err <= TOL,
                     "note": f"{100 * err:.1f} %"})
    ttype = "setup_falling" if s.latch else "setup_rising"
    best = max(((t, a, b) for t in ("rise_constraint", "fall_constraint")
                for a in range(3) for b in range(3)), key=lambda x: groups[("D", s.clock, ttype, x[0])][2][x[1]][x[2]])
    t, a, b = best
    t_ns = groups[("D", s.clock, ttype, t)][2][a][b]
    r = setup_check(s, net, c, t_ns, t.split("_")[0], CONSTR_SLEWS[a], CONSTR_SLEWS[b])
    lim = (1 + PUSH_OUT) * r["ref"]
    ok = r["p"] is not None and r["p"] <= lim and (r["m"] is None or r["m"] > lim)
    rows.append({"what": f"D {ttype} {t} [{a}][{b}]", "liberty_ns": t_ns, "sim_ns": r["p"] or float("nan"), "ok": ok,
                 "note": f"delay ref {r['ref']:.4f}, at +10 % {r['p'] if r['p'] is None else round(r['p'], 4)}, "
                         f"at -10 % {r['m'] if r['m'] is None else round(r['m'], 4)} (limit {lim:.4f}) ns"})
    return {"cell": s.name, "rows": rows, "ok": all(x["ok"] for x in rows)}


def resim(cells, lib_file: Path, corner: str, source: str, jobs=None) -> list:
    c = get_corner(corner)
    lib_cells = libformat.read_cells(lib_file)
    nets = {s.short: netlist(s, source) for s in cells}
    with ThreadPoolExecutor(max_workers=jobs or min(3, len(os.sched_getaffinity(0)))) as pool:
        return list(pool.map(lambda s: resim_cell(s, lib_cells, c, nets[s.short]), cells))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--netlist", choices=["cdl", "pex"])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        cells = select(a.cells)
        f = a.lib_dir / f"{LIB}__{get_corner(a.corner).name}.lib"
        if not f.exists():
            raise InputError(f"{f} is missing")
        results = resim(cells, f, a.corner, a.netlist or default_source(cells))
    except (InputError, eda.ToolFailed) as e:
        print(f"seqresim: {e}", file=sys.stderr)
        return 2
    for r in results:
        for x in r["rows"]:
            print(f"{r['cell']:24} {x['what']:34} lib {x['liberty_ns']:8.4f} sim {x['sim_ns']:8.4f} ns "
                  f"{x['note']}  {'PASS' if x['ok'] else 'FAIL'}")
    print(f"seqresim: {sum(r['ok'] for r in results)}/{len(results)} cells agree")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
