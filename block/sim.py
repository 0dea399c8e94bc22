"""Transistor-level run of the routed register, extracted from the merged GDS: one token through q0..q31.

Magic extracts the routed nrbl32 with coupling capacitance ("rc"); ngspice runs it at a corner (tt: 25 C,
1.80 V; ss: 100 C, 1.60 V) with the one model file (kit.spice_models()), VDD (VPWR: the stages' isolation
gates, our clock cells) at the corner's supply, clk into our clkgen2ph_1, and din high for one clock
period, so that nrbl_in takes one token. We run at 2 us (1 us phases; the 32-stage acceptance states a
shortest flat top of 0.27 us at ss with 128-gate loads, reports/nrbl.md). Pass: every output pulses exactly once over the
whole run (the clock keeps running after the walk), the pulses come in the order q0, q1, ..., q31, no
two outputs are high at once, and no precharge node (a stage's D) rises above PRECHARGE_MAX_V: the
rating of the 1.8 V gate oxides that face it (nrbl_in's and the previous pass diode's, whose gates sit
at 0 V while the stage fires; characterization/nrbl/stress.py).
"""
import re
import threading
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.eda import ToolFailed

from characterization.corners import corner as get_corner
from characterization.nrbl.stress import RATING_V

from . import netlist

PERIOD = 2e-6              # s (see above)
CORNERS = ("tt", "ss")
PRECHARGE_MAX_V = RATING_V["sky130_fd_pr__nfet_01v8"]
WALK_VTH = 0.5             # of the supply: an output above it is high
SETTLE = 2                 # clock periods before din rises
DIN_PERIODS = (SETTLE + 0.25, SETTLE + 1.25)   # din high over exactly one phi2 pulse (set from the clkgen)
STEP = PERIOD / 200         # output step and largest time step (ngspice's default TMAX is STEP)
LOAD_F = 5e-15             # on each q port
_EXTRACT = threading.Lock()
SUPPLIES = {"VDD": "vdd", "VPWR": "vdd", "VSS": "0", "VGND": "0", "VSUBS": "0"}


def instances(spice_text: str) -> list:
    """(name, [nodes], subckt) of every X line in the top .subckt nrbl32 (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", spice_text)
    body = re.search(r"^\.subckt nrbl32\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ToolFailed("extracted netlist has no .subckt nrbl32")
    return [(ln.split()[0], ln.split()[1:-1], ln.split()[-1]) for ln in body.group(1).splitlines()
            if ln.startswith("X")]


def chain(extracted: Path) -> list:
    """Extracted node names (boot D, output Q) of stage 0..31, found by walking SO -> D from nrbl_in's Q."""
    spice_text = Path(extracted).read_text()
    ports = {c: eda.subckt_ports(extracted, c) for c in
             {x[2] for x in instances(spice_text) if "__nrbl" in x[2]}}
    pins = [(dict(zip(ports[c], nodes)), c) for _, nodes, c in instances(spice_text) if c in ports]
    starts = [p["Q"] for p, c in pins if c.endswith("nrbl_in")]
    if len(starts) != 1:
        raise ToolFailed(f"extracted register has {len(starts)} nrbl_in")
    by_d = {p["D"]: p for p, c in pins if "nrbl_stage" in c}
    out, boot = [], starts[0]
    while boot in by_d and len(out) <= netlist.STAGES:
        out.append((boot, by_d[boot]["Q"]))
        boot = by_d[boot]["SO"]
    if len(out) != netlist.STAGES:
        raise ToolFailed(f"extracted register chains {len(out)} stages, not {netlist.STAGES}")
    return out


def deck(extracted: Path, ports: list, data: Path, stages=(), corner="tt") -> str:
    """stages: (precharge node, output) names inside the extracted block, saved as b<k> and o<k>."""
    c = get_corner(corner)
    vdd = c.vdd
    stop = (SETTLE + netlist.STAGES // 2 + 3) * PERIOD
    nodes = [SUPPLIES.get(p, p) for p in ports]
    probes = [f"E{n}{k} {n}{k} 0 x1.{node} 0 1" for k, bo in enumerate(stages) for n, node in zip("bo", bo)]
    t0, t1 = (p * PERIOD for p in DIN_PERIODS)
    outs = " ".join([f"v(q{k})" for k in range(netlist.STAGES)]
                    + [f"v({n}{k})" for k in range(len(stages)) for n in "bo"])
    return "\n".join([
        f"* nrbl32 routed and extracted: token walk at {c.name}",
        f'.lib "{kit.spice_models()}" {c.model}', f".temp {c.temp:g}", f".option temp={c.temp:g}",
        f".include {extracted}",
        f"VDD vdd 0 {vdd}",
        f"VCLK clk 0 pulse(0 {vdd} {PERIOD / 2:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
        f"VDIN din 0 pwl(0 0 {t0:g} 0 {t0 + 50e-12:g} {vdd} {t1:g} {vdd} {t1 + 50e-12:g} 0)",
        "X1 " + " ".join(nodes) + " nrbl32",
        *(f"CQ{k} q{k} 0 {LOAD_F:g}" for k in range(netlist.STAGES)), *probes,
        f".tran {STEP:g} {stop:g} 0 {STEP:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} {outs}",
        'echo "SIM_DONE"', ".endc", ".end", ""])


def pulses(times, volts, vth):
    """(rise, fall) intervals where volts > vth."""
    out, start = [], None
    for t, v in zip(times, volts):
        if v > vth and start is None:
            start = t
        elif v <= vth and start is not None:
            out.append((start, t))
            start = None
    if start is not None:
        out.append((start, times[-1]))
    return out


def walk(table: dict, vth: float, t_from: float) -> dict:
    """Judge the token walk from {vector: [values]} with a 'time' column: the first pulses in order and
    without overlap, and no output pulsing again afterwards."""
    t = table["time"]
    per = [[p for p in pulses(t, table[f"v(q{k})"], vth) if p[1] > t_from] for k in range(netlist.STAGES)]
    silent = [f"q{k}" for k, ps in enumerate(per) if not ps]
    bad = [f"no pulse on {', '.join(silent[:4])}{' ...' if len(silent) > 4 else ''}"] if silent else []
    if not silent:
        rises = [ps[0][0] for ps in per]
        bad += [f"q{k + 1} before q{k}" for k in range(len(rises) - 1) if not rises[k + 1] > rises[k]]
        bad += [f"q{k} and q{k + 1} high together" for k in range(len(per) - 1) if per[k][0][1] > per[k + 1][0][0]]
    again = {f"q{k}": len(ps) - 1 for k, ps in enumerate(per) if len(ps) > 1}
    bad += [f"{q} pulses {n} more time(s) after its turn" for q, n in again.items()]
    walked = sum(1 for ps in per if ps)
    head = (f"{walked}/{netlist.STAGES} outputs pulse"
            + (f", q0 at {per[0][0][0] * 1e6:.2f} us, q{walked - 1} at {per[walked - 1][0][0] * 1e6:.2f} us"
               if walked and not silent else ""))
    return {"pass": not bad, "summary": head + ("; " + "; ".join(bad[:4]) if bad else "; in order, one at a time"),
            "again": again}


def precharge(table: dict) -> dict:
    """The precharge nodes' peaks (b<k>) against PRECHARGE_MAX_V."""
    peaks = {int(k[3:-1]): max(v) for k, v in table.items() if re.fullmatch(r"v\(b\d+\)", k)}
    over = [f"b{k} {p:.2f} V" for k, p in sorted(peaks.items()) if p > PRECHARGE_MAX_V]
    vals = list(peaks.values())
    return {"pass": bool(vals) and not over, "peak_v": [round(min(vals), 3), round(max(vals), 3)] if vals else [],
            "over": over[:4]}


def read_wrdata(path: Path) -> dict:
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = list(zip(*(map(float, ln.split()) for ln in lines[1:] if ln.strip())))
    if not cols or len(cols) != len(names):
        raise ToolFailed(f"ngspice data {path} is empty or malformed")
    return dict(zip(names, cols))


def run(gds, out, v, corner="tt"):
    if v.standin:
        raise ToolFailed("the token walk needs our NRBL cells; the kit stand-ins have no such function")
    if v.standin_cells & {"nrbl_in", "nrbl_stage", "nrbl_stage_mirrored", "nrbl_end", "clkgen2ph_1"}:
        raise ToolFailed("the token walk needs our NRBL cells and clock generator (mixed run without them)")
    out = Path(out).resolve()
    ext = out / "nrbl32.rc.spice"
    with _EXTRACT:      # the corners run at once (block/run.py): one extraction for both
        if not ext.exists() or ext.stat().st_mtime < Path(gds).stat().st_mtime:
            eda.magic_extract(gds, "nrbl32", ext, "rc")
    data = out / f"walk_{corner}.txt"
    data.unlink(missing_ok=True)
    log = eda.ngspice(deck(ext, eda.subckt_ports(ext, "nrbl32"), data, chain(ext), corner))
    (out / f"walk_{corner}.log").write_text(log)
    if "SIM_DONE" not in log or not data.exists():
        raise ToolFailed("ngspice did not finish the token walk: " + log.strip()[-300:])
    return verdict(read_wrdata(data), get_corner(corner).vdd)


def verdict(table: dict, vdd: float) -> tuple:
    """(pass, figures) of one run: the walk judged at WALK_VTH x vdd, and the precharge peaks."""
    r = walk(table, WALK_VTH * vdd, SETTLE * PERIOD)
    swing = [max(table[f"v(o{k})"]) for k in range(netlist.STAGES)]
    pre = precharge(table)
    summary = r["summary"] + (f"; precharge nodes over {PRECHARGE_MAX_V} V: {', '.join(pre['over'])}" if pre["over"] else "")
    return r["pass"] and pre["pass"], {"summary": summary, "period_us": PERIOD * 1e6,
                                       "stage_output_peak_v": [round(min(swing), 3), round(max(swing), 3)],
                                       "precharge_peak_v": pre["peak_v"]}
