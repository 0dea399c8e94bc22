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
rise. The SO arcs of both stage cells in the second run, at the level the first found SO holding when its
phase ends (the Liberty's definitions: CK 50 % rising to SO at half that level, its 20-80 % rise; the next
clock's 50 % fall to SO at half the level, twice its 80-50 % fall).
Issue 34: the pin capacitance of every input of the four cells (nrbl_stage_mirrored's own netlist too), in the
first run, each pin of a cell copy of its own ramped 0 -> CAP_DV over 1 ns with every other signal pin held at
0 V (no token, as the Liberty's figure is taken), |charge| / CAP_DV (less the pin's DC current over the
window), within TOL or CAP_FLOOR; min_pulse_width of CK: two registers of MPW_STAGES stages in a third deck (per
distinct value of the two stage cells), one clocked with pulses of (1 + MPW_MARGIN) x the Liberty's width (50 % to
50 %), which must walk (every stage's
output up to 90 % of the clock in its phase), one at (1 - MPW_MARGIN) x, which must not (walking gets no harder
as the pulse grows: so the shortest pulse lies within the margin). setup/hold are 0 by construction (the token
is written in the previous phase) and are not simulated; nrbl_end has no arcs (loads only).
Control (same run, no further simulation): each compared entry that passes, doubled and halved, and rise and fall
exchanged where a group has both, must fail against the same simulation (min_pulse_width: from the two walks, as walking
gets no harder with a longer pulse); a damaged entry that passes fails the run.
CLI: python -m characterization.nrbl.resim_nrbl [--corner tt] [--lib-dir cells/views/lib]   (exit 1 on failure)
"""
import argparse
import re
import sys
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError

from .. import libformat
from ..bench import instance
from ..corners import corner as get_corner
from . import register, run

TOL = 0.10
RESIM_STAGES = 6
STAGES = {3: "nrbl_stage", 4: "nrbl_stage_mirrored"}     # stage number -> cell (odd: PHI1)
CAP_DV, CAP_T, CAP_WIN = 0.02, 1e-9, 6e-9        # V ramped over 1 ns from CAP_T; charge over CAP_WIN from CAP_T
CAP_FLOOR = 5e-5                                 # pF
MPW_MARGIN = 0.10
MPW_STAGES = 8                                   # the register the Liberty's min_pulse_width was searched on
WALK_FRACTION = 0.90
TABLES = {("rising_edge", "cell_rise"): "d_rise", ("rising_edge", "rise_transition"): "t_rise",
          ("falling_edge", "cell_fall"): "d_fall", ("falling_edge", "fall_transition"): "t_fall"}
SO_TABLES = {"cell_rise": "d_so_rise", "rise_transition": "t_so_rise", "cell_fall": "d_so_fall",
             "fall_transition": "t_so_fall"}


def cap_cases(lib: dict) -> list:
    """(cell short name, pin) of every input pin of the NRBL Liberty's cells."""
    return [(name.split("__", 1)[1], pin) for name, c in lib.items() for pin in c["pins"]]     # the pins with a capacitance


def cap_copies(nets: dict, cases: list, vpwr: str = "vpwr") -> tuple:
    """Text and measures of one cell copy per (cell, pin): the pin ramped from 0 to CAP_DV, every other signal
    pin held at 0 V by a source."""
    text, meas = "", ""
    for n, (cell, pin) in enumerate(cases):
        ports = eda.subckt_ports(nets[cell], register.full(cell))
        pins = {p: f"cp{n}_{p.lower()}" for p in ports if p not in ("VGND", "VPWR", "VPB", "VNB")}
        if pin not in pins:
            raise InputError(f"{register.full(cell)} has no pin {pin}")
        for p, node in pins.items():
            src = f"pwl(0 0 {CAP_T:.6g} 0 {CAP_T + 1e-9:.6g} {CAP_DV:g})" if p == pin else "0"
            text += f"Vcp{n}_{p} {node} 0 {src}\n"
        text += instance(f"cp{n}", register.full(cell), ports, pins, vpwr)
        meas += (f".meas tran cq{n} integ i(Vcp{n}_{pin}) from={CAP_T:.6g} to={CAP_T + CAP_WIN:.6g}\n"
                 f".meas tran ca{n} find i(Vcp{n}_{pin}) at={CAP_T / 2:.6g}\n"
                 f".meas tran cb{n} find i(Vcp{n}_{pin}) at={CAP_T + CAP_WIN:.6g}\n")
    return text, meas


def pin_cap(v: dict, n: int) -> float:
    """pF: the charge into the pin over the window, less its DC current (mean of the window's ends)."""
    dc = (v[f"ca{n}"] + v[f"cb{n}"]) / 2 * CAP_WIN
    return abs(v[f"cq{n}"] - dc) / CAP_DV * 1e12


def deck(nets: dict, corner_name: str, n: int = RESIM_STAGES, in_level: float | None = None,
         so_levels: dict | None = None, caps: list = ()) -> str:
    """Stage measures, the level nrbl_in's Q holds (lvl_in) and each measured stage's SO (lvl_so<k>), and the
    pin capacitance copies of caps; with in_level (and so_levels), nrbl_in's arc and the SO arcs instead."""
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
        meas += "".join(f".meas tran lvl_so{k} find v(b{k + 1}) at={t.start(k + 1):.9g}\n" for k in STAGES)
        extra, m = cap_copies(nets, list(caps))
        circuit, meas = circuit + extra, meas + m
    for k, lvl in (so_levels or {}).items():
        ck, ckb, up = register.clock_of_phase(k), register.clock_of_phase(k + 1), t.start(k)
        down = t.start(k + 1) + t.tr + t.th                   # the next clock (CKB) starts falling here
        meas += (f".meas tran d_so_rise{k} trig v({ck}) val={vc / 2:.4g} td={up:.9g} rise=1 "
                 f"targ v(b{k + 1}) val={lvl / 2:.4g} td={up:.9g} rise=1\n"
                 f".meas tran t_so_rise{k} trig v(b{k + 1}) val={0.2 * lvl:.4g} td={up:.9g} rise=1 "
                 f"targ v(b{k + 1}) val={0.8 * lvl:.4g} td={up:.9g} rise=1\n"
                 f".meas tran d_so_fall{k} trig v({ckb}) val={vc / 2:.4g} td={down:.9g} fall=1 "
                 f"targ v(b{k + 1}) val={lvl / 2:.4g} td={down:.9g} fall=1\n"
                 f".meas tran t_so_fall{k} trig v(b{k + 1}) val={0.8 * lvl:.4g} td={down:.9g} fall=1 "
                 f"targ v(b{k + 1}) val={lvl / 2:.4g} td={down:.9g} fall=1\n")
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


def _row(lib, cell, stage, ttype, table, sim_s, pin="Q"):
    """One compared figure: the Liberty's scalar pin <- CK table of `cell` against the simulated value (s)."""
    key = (pin, "CK", ttype, table)
    if cell not in lib or key not in lib[cell]["groups"]:
        raise InputError(f"{cell}: Liberty has no {pin} {ttype} {table}")
    ref, sim = lib[cell]["groups"][key][2][0][0], sim_s * 1e9
    err = abs(sim - ref) / abs(ref)
    return {"cell": cell, "stage": stage, "table": f"{'' if pin == 'Q' else pin + ' '}{ttype} {table}", "pin": pin,
            "liberty_ns": ref, "sim_ns": sim, "err": err, "ok": err <= TOL, "unit": "ns"}


def _cap_row(lib, cell, pin, sim_pf):
    ref = lib[cell]["pins"].get(pin)
    if ref is None:
        raise InputError(f"{cell}: Liberty has no capacitance of {pin}")
    err = abs(sim_pf - ref) / abs(ref)
    return {"cell": cell, "stage": "-", "table": f"{pin} capacitance", "pin": pin, "liberty_ns": ref, "sim_ns": sim_pf,
            "err": err, "ok": abs(sim_pf - ref) <= max(TOL * abs(ref), CAP_FLOOR), "unit": "pF"}


def register_subckt(nets: dict, n: int, vdd: float) -> str:
    """The register of register.netlist as a subcircuit nrblreg (ports phi1 phi2 sin vpwr o1 .. on)."""
    body = [ln for ln in register.netlist(nets, n, vdd).splitlines() if not ln.startswith((".include", "V"))]
    return f".subckt nrblreg phi1 phi2 sin vpwr {' '.join(f'o{k}' for k in range(1, n + 1))}\n" + "\n".join(body) + "\n.ends\n"


MPW_KEY = ("CK", "CK", "min_pulse_width", "rise_constraint")
MPW_CELLS = ("nrbl_stage", "nrbl_stage_mirrored")


def mpw_widths(lib: dict) -> list:
    """The distinct min_pulse_width values (ns) of the stage cells' CK, in order."""
    out = []
    for short in MPW_CELLS:
        g = lib.get(register.full(short), {}).get("groups", {}).get(MPW_KEY)
        if g is None:
            raise InputError(f"{register.full(short)}: Liberty has no min_pulse_width on CK")
        out += [g[2][0][0]] if g[2][0][0] not in out else []
    return out


def mpw_deck(nets: dict, corner_name: str, widths_ns, n: int = MPW_STAGES) -> str:
    """Two registers per width w (the w-th of widths_ns): clock pulses (50 % to 50 %) of (1 + MPW_MARGIN) and
    (1 - MPW_MARGIN) x the width; the highest level of every stage's output in its own phase (pk<p|m><w>_<k>)."""
    c, t = get_corner(corner_name), run.nominal(corner_name)
    pwl = lambda pts: "pwl(" + " ".join(f"{x:.9g}" for x in pts) + ")"
    text = (f"* NRBL min_pulse_width, {n} stages, {c.name}\n.lib \"{kit.spice_models()}\" {c.model}\n"
            f".temp {c.temp:g}\n.option temp={c.temp:g}\n"
            + "".join(f".include \"{p}\"\n" for p in dict.fromkeys(nets.values()))
            + register_subckt(nets, n, c.vdd) + f"VPWR vpwr 0 {c.vdd:g}\n")
    stop = 0.0
    for w, width_ns in enumerate(widths_ns):
        for side, f in (("p", 1 + MPW_MARGIN), ("m", 1 - MPW_MARGIN)):
            tag = f"{side}{w}_"
            th = f * width_ns * 1e-9 - t.tr               # 50 % to 50 %: the flat top and one ramp
            if th <= 0:
                raise InputError(f"min_pulse_width {width_ns:g} ns is shorter than a clock ramp")
            tt = t.with_(th=th)
            stop = max(stop, tt.stop(n))
            text += (f"V{tag}1 {tag}phi1 0 {pwl(tt.clock_pwl(1, n))}\nV{tag}2 {tag}phi2 0 {pwl(tt.clock_pwl(0, n))}\n"
                     f"V{tag}s {tag}sin 0 {pwl(tt.sin_pwl(n))}\n"
                     f"X{tag} {tag}phi1 {tag}phi2 {tag}sin vpwr {' '.join(f'{tag}o{k}' for k in range(1, n + 1))} nrblreg\n")
            text += "".join(f".meas tran pk{tag}{k} max v({tag}o{k}) from={tt.start(k):.9g} "
                            f"to={tt.start(k) + 2 * tt.tr + tt.th:.9g}\n" for k in range(1, n + 1))
    tmax = stop / register.FINE_TMAX_DIV
    return text + f".tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}\n.end\n"


def mpw_names(widths) -> list:
    return [f"pk{side}{w}_{k}" for w in range(len(widths)) for side in "pm" for k in range(1, MPW_STAGES + 1)]


def walks(v: dict, tag: str, vclk: float, n: int = MPW_STAGES) -> bool:
    return all(v[f"pk{tag}{k}"] >= WALK_FRACTION * vclk for k in range(1, n + 1))


def _mpw_rows(lib, v, vclk):
    """min_pulse_width of CK of both stage cells: the register walks at (1 + MPW_MARGIN) x the cell's own value and
    not at (1 - MPW_MARGIN) x."""
    widths, rows = mpw_widths(lib), []
    for short in MPW_CELLS:
        cell = register.full(short)
        ref = lib[cell]["groups"][MPW_KEY][2][0][0]
        w = widths.index(ref)
        up, down = walks(v, f"p{w}_", vclk), walks(v, f"m{w}_", vclk)
        rows.append({"cell": cell, "stage": "all", "table": "CK min_pulse_width", "pin": "CK", "liberty_ns": ref,
                     "sim_ns": None, "walks": (up, down), "err": 0.0 if up and not down else 1.0,
                     "ok": up and not down, "unit": "ns"})
    return rows


def resim(nets: dict, lib_file: Path, corner_name: str = "tt", every_entry: bool = False) -> list:
    """The CK -> Q figures of nrbl_in and the two stage cells; every_entry (issue 34, the CLI): also the SO arcs,
    every input pin's capacitance and min_pulse_width."""
    from concurrent.futures import ThreadPoolExecutor
    lib = libformat.read_cells(lib_file)
    caps = cap_cases(lib) if every_entry else []
    names = [f"{m}{k}" for k in STAGES for m in TABLES.values()]
    widths = mpw_widths(lib) if every_entry else []
    so_names = [f"lvl_so{k}" for k in STAGES] if every_entry else []
    with ThreadPoolExecutor(max_workers=2) as pool:         # the min_pulse_width deck beside the first run
        walk = pool.submit(eda.ngspice, mpw_deck(nets, corner_name, widths)) if widths else None
        v = eda.parse_meas(eda.ngspice(deck(nets, corner_name, caps=caps)),     # a missing .meas fails
                           names + ["lvl_in"] + so_names + [f"c{m}{n}" for n in range(len(caps)) for m in "qab"])
        so = {k: v[f"lvl_so{k}"] for k in STAGES} if every_entry else None
        v.update(eda.parse_meas(eda.ngspice(deck(nets, corner_name, in_level=v["lvl_in"], so_levels=so)),
                                ["d_in", "t_in"] + [f"{m}{k}" for k in STAGES for m in SO_TABLES.values() if so]))
        vw = eda.parse_meas(walk.result(), mpw_names(widths)) if walk else {}
    rows = [_row(lib, register.full("nrbl_in"), 0, "rising_edge", table, v[m])
            for table, m in (("cell_rise", "d_in"), ("rise_transition", "t_in"))]
    rows += [_row(lib, register.full(short), k, ttype, table, v[f"{m}{k}"])
             for k, short in STAGES.items() for (ttype, table), m in TABLES.items()]
    if not every_entry:
        return rows
    so_scale = {"fall_transition": 2.0}       # the Liberty's SO fall: twice its 80-50 % time (liberty_nrbl.py)
    rows += [_row(lib, register.full(short), k, "rising_edge", table, so_scale.get(table, 1.0) * v[f"{m}{k}"], pin="SO")
             for k, short in STAGES.items() for table, m in SO_TABLES.items()]
    rows += [_cap_row(lib, register.full(cell), pin, pin_cap(v, n)) for n, (cell, pin) in enumerate(caps)]
    rows += _mpw_rows(lib, vw, get_corner(corner_name).vdd)
    return rows


def control(rows: list) -> list:
    """Each row's entry doubled, halved, and exchanged with its rise/fall partner (same cell and pin, where the
    Liberty has both): [(row, damage, caught)]. min_pulse_width: a width whose (1 - margin) is at least the walking
    (1 + margin) test would walk there (x2 caught); one whose (1 + margin) is at most the failing (1 - margin)
    test would fail there (x0.5 caught)."""
    out = []
    partner = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
               "fall_transition": "rise_transition"}
    by = {(r["cell"], r["stage"], r["table"]): r for r in rows}
    for r in rows:
        ref = r["liberty_ns"]
        damaged = {"x2": 2 * ref, "x0.5": 0.5 * ref}
        head, table = r["table"].rsplit(" ", 1)
        p = next((x for (c, st, t), x in by.items() if c == r["cell"] and st == r["stage"]
                  and x.get("pin") == r.get("pin") and t.rsplit(" ", 1)[1] == partner.get(table)), None)
        if p is not None:
            damaged["swap"] = p["liberty_ns"]
        for d, alt in damaged.items():
            if table == "min_pulse_width":
                up, down = r["walks"]
                caught = (alt * (1 - MPW_MARGIN) >= ref * (1 + MPW_MARGIN) and up) or \
                         (alt * (1 + MPW_MARGIN) <= ref * (1 - MPW_MARGIN) and not down)
            elif r["unit"] == "pF":
                caught = abs(r["sim_ns"] - alt) > max(TOL * abs(alt), CAP_FLOOR)
            else:
                caught = abs(r["sim_ns"] - alt) / abs(alt) > TOL
            out.append((r, d, caught))
    return out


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
        rows = resim(run.netlists("extracted", a.gds), f, a.corner, every_entry=True)
    except (InputError, eda.ToolFailed) as e:
        print(f"resim_nrbl: {e}", file=sys.stderr)
        return 2
    for r in rows:
        sim = (f"walks at {1 + MPW_MARGIN:g} x: {r['walks'][0]}, at {1 - MPW_MARGIN:g} x: {r['walks'][1]}"
               if r["sim_ns"] is None else f"sim {r['sim_ns']:.6g} {r['unit']} {100 * r['err']:5.1f}%")
        arc = (f"CK->{r['pin']} {r['table'] if r['pin'] == 'Q' else r['table'].split(' ', 1)[1]}"
               if r["unit"] == "ns" and r["sim_ns"] is not None else r["table"])
        print(f"{r['cell']:32} stage {r['stage']} {arc:36} lib {r['liberty_ns']:.6g} {r['unit']} {sim}  "
              f"{'PASS' if r['ok'] else 'FAIL'}")
    ctl = [(r, d, c) for r, d, c in control(rows) if r["ok"]]     # damaged copies of the entries that pass
    for d in ("x2", "x0.5", "swap"):
        xs = [(r, c) for r, dd, c in ctl if dd == d]
        missed = [f"{r['cell']} {r['table']}" for r, c in xs if not c]
        print(f"control {d:5}: {sum(c for _, c in xs)}/{len(xs)} damaged entries fail"
              + (f"; pass (too close to tell apart): {', '.join(missed)}" if missed else ""))
    ok = all(r["ok"] for r in rows)
    ctl_ok = all(c for _, d, c in ctl if d != "swap")
    print(f"resim_nrbl: {sum(r['ok'] for r in rows)}/{len(rows)} figures within {TOL:.0%} (capacitance: or "
          f"{CAP_FLOOR * 1e3:g} fF; min_pulse_width: walks at {1 + MPW_MARGIN:g} x, not at {1 - MPW_MARGIN:g} x); "
          f"control (doubled, halved): {'holds' if ctl_ok else 'FAILED'}")
    return 0 if ok and ctl_ok else 1


if __name__ == "__main__":
    sys.exit(main())
