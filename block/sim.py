"""Transistor-level run of the routed register, extracted from the merged GDS: one token through q0..q31.

Magic extracts the routed nrbl32 with coupling capacitance ("rc"); ngspice runs it at tt with the one
model file (kit.spice_models()), clk at 50 MHz into our clkgen2ph_1, and din high for one clock period,
so that nrbl_in takes one token. Pass: every output pulses exactly once, the pulses come in the order
q0, q1, ..., q31, and no two outputs are high at once.
"""
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.eda import ToolFailed

from . import netlist

PERIOD = 20e-9             # s, the letter's 50 MHz
VDD = 1.8
SETTLE = 2                 # clock periods before din rises
DIN_PERIODS = (SETTLE + 0.25, SETTLE + 1.25)   # din high over exactly one phi2 pulse (set from the clkgen)
STEP = 20e-12
LOAD_F = 5e-15             # on each q port
SUPPLIES = {"VDD": "vdd", "VPWR": "vdd", "VSS": "0", "VGND": "0", "VSUBS": "0"}


def deck(extracted: Path, ports: list, data: Path) -> str:
    stop = (SETTLE + netlist.STAGES // 2 + 3) * PERIOD
    nodes = [SUPPLIES.get(p, p) for p in ports]
    t0, t1 = (p * PERIOD for p in DIN_PERIODS)
    outs = " ".join(f"v(q{k})" for k in range(netlist.STAGES))
    return "\n".join([
        "* nrbl32 routed and extracted: token walk at tt",
        f'.lib "{kit.spice_models()}" tt', ".temp 25", f".include {extracted}",
        f"VDD vdd 0 {VDD}",
        f"VCLK clk 0 pulse(0 {VDD} {PERIOD / 2:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
        f"VDIN din 0 pwl(0 0 {t0:g} 0 {t0 + 50e-12:g} {VDD} {t1:g} {VDD} {t1 + 50e-12:g} 0)",
        "X1 " + " ".join(nodes) + " nrbl32",
        *(f"CQ{k} q{k} 0 {LOAD_F:g}" for k in range(netlist.STAGES)),
        f".tran {STEP:g} {stop:g}",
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
    """Judge the token walk from {vector: [values]} with a 'time' column."""
    t = table["time"]
    per = []
    for k in range(netlist.STAGES):
        ps = [p for p in pulses(t, table[f"v(q{k})"], vth) if p[1] > t_from]
        per.append(ps)
    bad = [f"q{k}: {len(ps)} pulses" for k, ps in enumerate(per) if len(ps) != 1]
    if not bad:
        rises = [ps[0][0] for ps in per]
        bad += [f"q{k + 1} before q{k}" for k in range(len(rises) - 1) if not rises[k + 1] > rises[k]]
        bad += [f"q{k} and q{k + 1} high together" for k in range(len(per) - 1) if per[k][0][1] > per[k + 1][0][0]]
    ok = not bad
    summary = (f"32/32 outputs pulse once, in order; q0 rises at {per[0][0][0] * 1e9:.1f} ns, "
               f"q31 at {per[-1][0][0] * 1e9:.1f} ns" if ok else "; ".join(bad[:6]))
    return {"pass": ok, "summary": summary}


def read_wrdata(path: Path) -> dict:
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = list(zip(*(map(float, ln.split()) for ln in lines[1:] if ln.strip())))
    if not cols or len(cols) != len(names):
        raise ToolFailed(f"ngspice data {path} is empty or malformed")
    return dict(zip(names, cols))


def run(gds, out, v):
    if v.standin:
        raise ToolFailed("the token walk needs our NRBL cells; the kit stand-ins have no such function")
    if v.standin_cells & {"nrbl_in", "nrbl_stage", "nrbl_stage_mirrored", "nrbl_end", "clkgen2ph_1"}:
        raise ToolFailed("the token walk needs our NRBL cells and clock generator (mixed run without them)")
    out = Path(out)
    ext = eda.magic_extract(gds, "nrbl32", out / "nrbl32.rc.spice", "rc")
    data = out / "walk.txt"
    data.unlink(missing_ok=True)
    log = eda.ngspice(deck(ext, eda.subckt_ports(ext, "nrbl32"), data))
    (out / "walk.log").write_text(log)
    if "SIM_DONE" not in log or not data.exists():
        raise ToolFailed("ngspice did not finish the token walk: " + log.strip()[-300:])
    r = walk(read_wrdata(data), VDD / 2, SETTLE * PERIOD)
    return r["pass"], {"summary": r["summary"]}
