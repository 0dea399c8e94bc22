"""Why gate oxides of the register exceed their rating at ff_n40C_1v95 (reports/unmet.tsv nrbl-oxide-ff):

    python -m characterization.nrbl.ff_study [--gds G] [--out reports]  -> nrbl_ff.md, nrbl_ff.json

Every run is the acceptance's nominal two-token walk on the extracted register (run.py, register.py):
    tolerance   at ff with reltol TOLERANCES: each device's worst gate-oxide voltage (stress.py)
    idle node   stage TRACE_STAGE's G, D, Q and SO in the middle of every flat top and gap, phases
                TRACE_STAGE - 2 .. TRACE_STAGE + 7, at ff
    couplings   at ff, the stage cells changed one way each (VARIANTS): the lowest boot or precharge node
                of the stages and the oxides of iso and en
    iso's gate  at ss_n40C_1v60 the walk with VPWR (iso's gate; the nwell) VPWR_DROPS below the clock
All at run.NOMINAL_RELTOL but the tolerance runs. Exit 0 when written, 2 on bad input.
"""
import argparse
import json
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit.eda import ToolFailed
from udon_audit.errors import InputError

from ..corners import corner as get_corner
from . import judge, register, run, search
from . import energy as EN
from . import stress as ST
from .session import Session

CORNER, LOW_CORNER = "ff", "ss_n40C_1v60"
TOLERANCES = (1e-3, 1e-4, 1e-5, 1e-6)
TRACE_STAGE = 5
VPWR_DROPS = (0.0, 0.02, 0.04, 0.06)
STAGES = ("nrbl_stage", "nrbl_stage_mirrored")
SIGNALS = {"G", "D", "Q", "SO", "CK", "CKB"}
VARIANTS = {
    "extracted": "the extracted stage as the acceptance runs it",
    "no G-SO wire C": "the wire capacitance between G and SO left out",
    "devices only": "every wire capacitance between two of G, D, Q, SO, CK, CKB left out (to the rails kept)",
    "rs regular Vt": "the reset device rs an nfet_01v8 (it turns off at a higher SO)",
    "rs into CK": "rs empties D into CK (driven low then) instead of into Q",
}
ROLES = {"nrbl_stage XISO": "iso (gate VPWR)", "nrbl_stage XEN": "en (gate G, drain CK)"}


def _edit(text, kind):
    """The stage subckt text changed as VARIANTS[kind] says."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][0] in "Cc" and kind != "extracted":
            pair = set(t[1:3])
            if (kind == "no G-SO wire C" and pair == {"G", "SO"}) or (kind == "devices only" and pair <= SIGNALS):
                line = f"{t[0]} {t[1]} {t[2]} 0"
        elif len(t) >= 6 and t[0][0] in "Xx" and t[2] == "SO" and {t[1], t[3]} == {"D", "Q"}:
            if kind == "rs regular Vt":
                line = line.replace("nfet_01v8_lvt", "nfet_01v8")
            elif kind == "rs into CK":
                t[1 if t[1] == "Q" else 3] = "CK"
                line = " ".join(t)
        out.append(line)
    return "\n".join(out) + "\n"


def variant(nets, kind, work: Path):
    """Copies of the netlists with both stage cells changed (kind in VARIANTS)."""
    out = dict(nets)
    for c in STAGES:
        text = Path(nets[c]).read_text()
        new = _edit(text, kind)
        if kind != "extracted" and new.strip() == text.strip():
            raise InputError(f"{nets[c]}: no line to change for '{kind}'")
        out[c] = work / f"{register.full(c)}.{re.sub(r'[^a-z]+', '_', kind.lower())}.spice"
        out[c].write_text(new)
    return out


def lowest_boot(tab, n):
    """(mV, node) of the lowest boot node G or precharge node b of the stages (b(n+1), nrbl_end's, apart)."""
    nodes = [f"v(xs{k}.g)" for k in range(1, n + 1)] + [f"v(b{k})" for k in range(1, n + 1)]
    v, node = min((min(tab[x]), x) for x in nodes)
    return round(v * 1e3, 1), node[2:-1]


def lowest_output_mv(tab, n):
    """The lowest value (mV) of any stage output o1..on over the run."""
    return round(min(min(tab[f"v(o{k})"]) for k in range(1, n + 1)) * 1e3, 1)


def stress_drift(finer, nom):
    """The largest change of any device's oxide voltage between the nominal run and the finer ones (V)."""
    return max((abs(x["stress"][d]["v"] - nom["stress"][d]["v"]) for x in finer for d in nom["stress"]), default=0)


def idle_trace(tab, timing, k):
    """Stage k's G, D, Q, SO (mV) in the middle of each flat top and of the gap after it."""
    t = tab["time"]
    rows = []
    for ph in range(k - 2, k + 8):
        s = timing.start(ph)
        at = {"top": s + timing.tr + timing.th / 2, "gap": s + 2 * timing.tr + timing.th + timing.gap / 2}
        rows.append({"phase": ph, "clock": "CK" if (ph - k) % 2 == 0 else "CKB", **{
            w: {n: round(judge.interp(t, tab[f"v({node})"], when) * 1e3, 1)
                for n, node in (("G", f"xs{k}.g"), ("D", f"b{k}"), ("Q", f"o{k}"), ("SO", f"b{k + 1}"))}
            for w, when in at.items()}})
    return rows


def _walk(cc, timing, nets, n, reltol):
    r = cc.run(timing, reltol=reltol)
    if "data" not in r:
        raise ToolFailed("ngspice gave no data: " + "; ".join(r["reasons"]))
    tab = judge.read_wrdata(r["data"])
    return r, tab, ST.device_stress(tab, nets, n)


def tolerance_runs(nets, n):
    cc = search.open_corner(nets, get_corner(CORNER), n)
    try:
        walk = run.nominal(CORNER).with_(tokens=run.WALK_TOKENS)
        out, trace = [], None
        for tol in TOLERANCES:
            r, tab, st = _walk(cc, walk, nets, n, tol)
            out.append({"reltol": tol, "walk": r["pass"], "stress": st, "lowest": lowest_boot(tab, n),
                        "energy_fj": round(EN.source_energy(tab, walk, n)["per_phase_fj"], 1)})
            if tol == run.NOMINAL_RELTOL:
                trace = idle_trace(tab, walk, TRACE_STAGE)
        return out, trace
    finally:
        cc.close()


def variant_run(nets, n, kind, work):
    vn = variant(nets, kind, work)
    cc = search.open_corner(vn, get_corner(CORNER), n)
    try:
        r, tab, st = _walk(cc, run.nominal(CORNER).with_(tokens=run.WALK_TOKENS), vn, n, run.NOMINAL_RELTOL)
        over = {d: s["v"] for d, s in st.items() if s["v"] > s["rating"]}
        return {"variant": kind, "walk": r["pass"], "lowest": lowest_boot(tab, n),
                "lowest_output_mv": lowest_output_mv(tab, n),
                "iso": st["nrbl_stage XISO"]["v"], "en": st["nrbl_stage XEN"]["v"], "over": over}
    finally:
        cc.close()


def vpwr_runs(nets, n):
    c = get_corner(LOW_CORNER)
    s = Session(register.deck(nets, c.model, n, c.vdd))
    cc = search.Corner(s, n, register.internal_nodes(nets, n))
    try:
        out = []
        for drop in VPWR_DROPS:
            v = round(c.vdd - drop, 3)
            s.cmd(f"alter vpwr dc = {v:g}")
            r = cc.run(run.nominal(LOW_CORNER).with_(tokens=run.WALK_TOKENS), reltol=run.NOMINAL_RELTOL)
            out.append({"vpwr": v, "walk": r["pass"], "min_swing": round(r["min_swing"], 3),
                        "reason": (r["reasons"] or [""])[0]})
        return out
    finally:
        cc.close()


def markdown(res):
    tol = res["tolerance"]
    devs = [d for d in tol[0]["stress"] if any(x["stress"][d]["v"] > x["stress"][d]["rating"] for x in tol)
            or d in ROLES]
    t1 = "| device | " + " | ".join(f"reltol {x['reltol']:g}" for x in tol) + " |\n|---|" + "---|" * len(tol) + "\n"
    for d in devs:
        t1 += f"| {d} | " + " | ".join(f"{x['stress'][d]['v']:.3f}" + (" **over**" if x["stress"][d]["v"] >
                                        x["stress"][d]["rating"] else "") for x in tol) + " |\n"
    t1 += "| lowest stage G or b (mV) | " + " | ".join(f"{x['lowest'][0]:g} ({x['lowest'][1]})" for x in tol) + " |\n"
    t1 += "| energy per clock pulse (fJ, energy.py) | " + " | ".join(f"{x['energy_fj']:g}" for x in tol) + " |\n"
    k = TRACE_STAGE
    t2 = ("| phase | clock of stage | G | D | Q | SO | gap after: G | D | Q | SO |\n"
          "|---|---|---|---|---|---|---|---|---|---|\n")
    for r in res["trace"]:
        t2 += (f"| {r['phase']} | {r['clock']} | " + " | ".join(f"{r['top'][x]:g}" for x in "G D Q SO".split())
               + " | " + " | ".join(f"{r['gap'][x]:g}" for x in "G D Q SO".split()) + " |\n")
    rel = {r["phase"]: r for r in res["trace"]}
    before, after = rel[k + 1]["top"]["G"], rel[k + 1]["gap"]["G"]
    t3 = ("| stage cells | walk | lowest stage G or b (mV) | lowest output (mV) | iso (V) | en (V) | devices over |\n"
          "|---|---|---|---|---|---|---|\n")
    for v in res["variants"]:
        t3 += (f"| {v['variant']}: {VARIANTS[v['variant']]} | {'pass' if v['walk'] else 'FAIL'} | "
               f"{v['lowest'][0]:g} ({v['lowest'][1]}) | {v['lowest_output_mv']:g} | {v['iso']:.3f} | {v['en']:.3f} | "
               + (", ".join(f"{d.split()[-1]} {x:.3f}" for d, x in v["over"].items()) or "none") + " |\n")
    t4 = "| VPWR (V) | walk | lowest output peak / Vclk | first reason |\n|---|---|---|---|\n"
    for v in res["vpwr"]:
        t4 += f"| {v['vpwr']:g} | {'pass' if v['walk'] else 'FAIL'} | {v['min_swing']:.3f} | {v['reason'] or '-'} |\n"
    over = lambda x, d: x["stress"][d]["v"] > x["stress"][d]["rating"]
    nom = next(x for x in tol if x["reltol"] == run.NOMINAL_RELTOL)
    ringing = [d for d in devs if over(tol[0], d) and not over(nom, d)]
    still = [d for d in devs if over(nom, d)]
    finer = [x for x in tol if x["reltol"] < run.NOMINAL_RELTOL]
    drift = stress_drift(finer, nom)
    var = {v["variant"]: v for v in res["variants"]}
    dev_only = var["devices only"]
    fail = next((v["vpwr"] for v in res["vpwr"] if not v["walk"]), None)
    lc = get_corner(LOW_CORNER)
    return f"""# NRBL gate oxides at ff_n40C_1v95: why they exceed the rating

Generated by `python -m characterization.nrbl.ff_study` ({res['seconds']:g} s); do not edit by hand. Every run
is the acceptance's nominal two-token walk of the extracted 32-stage register (`characterization/nrbl/run.py`),
gate-oxide voltages by `characterization/nrbl/stress.py` (rating 1.95 V for nfet_01v8 and nfet_01v8_lvt). At
ff the clocks, the serial input and VPWR are at 1.95 V, the rating itself: a device with one side at such a rail
is over as soon as its other side is 0.5 mV below ground (the figures are rounded to 1 mV).

## 1. Simulator tolerance (ff)

{t1}
At ngspice's default tolerance (reltol {tol[0]['reltol']:g}) the trapezoidal rule rings for a step or two where a
strong device empties a node within a clock ramp (nrbl_in's Q, the end node b33, a stage output pulled down by
di): the node reads some mV below ground (or above the clock) for one time step, with alternating sign. Over at
{tol[0]['reltol']:g} and within the rating at {run.NOMINAL_RELTOL:g}: {', '.join(ringing) or 'none'}. Between
{run.NOMINAL_RELTOL:g} and the finer tolerances no device's figure moves {'by 1 mV' if drift < 5e-4 else f'more than {drift * 1e3:.0f} mV'}: the
acceptance's nominal walk runs at {run.NOMINAL_RELTOL:g} (`run.NOMINAL_RELTOL`). Over at that tolerance:
{', '.join(still) or 'none'}. The energy per clock pulse (the source currents ring too) reads
{tol[0]['energy_fj']:g} fJ at {tol[0]['reltol']:g} and {nom['energy_fj']:g} fJ at {run.NOMINAL_RELTOL:g}
({', '.join(f"{x['energy_fj']:g} at {x['reltol']:g}" for x in finer)}).

## 2. Where the idle boot node's level comes from (ff, stage {k}, mV)

{t2}
Stage {k} fires in phase {k}. At its end CK falls, Q follows CK through en and the reset device rs (gate SO)
empties D and, through iso, G into Q: all three settle together. In phase {k + 1} (CKB) di holds Q at 0 and rs
holds D and G at Q: G = D = Q = 0. At the end of phase {k + 1} CKB falls (di lets Q go) and SO, the next stage's
precharge node, falls from about 1.6 V as that stage is reset: while rs is still on, D, G and Q float together,
and SO's fall reaches them through rs's gate, pa's gate-source overlap and the wires. G drops from {before:g} to
{after:g} mV and keeps that charge: from then on G and D only move with the clocks (CK through en's gate-drain
overlap lifts G by some tens of mV while CK is high, CKB through Q while di holds Q), and they are lowest in
the gaps, when both clocks are low. iso's gate is VPWR (1.95 V), so iso is over by G's depth below ground for
as long as the stage is idle, and en (drain CK) is over wherever G is still below ground while CK is high
(worst: {nom['stress']['nrbl_stage XEN']['where']}, {nom['stress']['nrbl_stage XEN']['v']:.3f} V; stage 1's D is nrbl_in's Q,
held at ground while phi2 is high and let go as phi2 falls).

## 3. Which couplings set the depth (ff, one walk per change of both stage cells)

{t3}
Without any wire coupling between the stage's nets (`devices only`) the boot nodes still fall to
{dev_only['lowest'][0]:g} mV (iso {dev_only['iso']:.3f} V): the devices' own overlaps (rs, pa, di, en) put G below
ground when SO and CKB fall, so no layout of these six devices keeps iso within 1.95 V at ff. A regular-Vt rs
(turning off earlier): {var['rs regular Vt']['lowest'][0]:g} mV against {var['extracted']['lowest'][0]:g}. Emptying D
into CK, a driven node, instead of the floating Q: {var['rs into CK']['lowest'][0]:g} mV (SO, reset into the
clock too, then falls within a fraction of a ns), and the outputs fall to {var['rs into CK']['lowest_output_mv']:g} mV
at the end of their phase (extracted: {var['extracted']['lowest_output_mv']:g} mV).

## 4. iso's gate below VPWR ({LOW_CORNER}: clock {lc.vdd:g} V, VPWR {', '.join(f'{v:g}' for v in VPWR_DROPS)} V below it)

{t4}
iso passes D's precharge to G only up to its gate minus its threshold, and at {LOW_CORNER} that limits G's
precharge already: the walk {'fails with iso' + chr(39) + 's gate at ' + format(fail, 'g') + ' V' if fail else 'passes at every point'}. A gate bias
below VPWR by G's depth at ff (tens of mV) would stop the register at {LOW_CORNER}, and the cells have no such
bias to give (a divider or a clamp from VPWR draws DC current; the stage has none).

## What would meet the row

A boot and precharge node that never goes below ground needs a path that sources current into it below 0 V and
none above: among the kit's devices the n+/p-substrate junction conducts from about -0.5 V and a diode-connected
nfet_01v8_lvt from about -Vt, both far below the tens of mV here; a keeper to ground needs a gate that is high
only while the stage is idle, which none of the stage's nets is (SO is high only in the two phases that reset
it). So the row stays, with the figure measured by the acceptance at the converged tolerance.
"""


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.nrbl.ff_study")
    ap.add_argument("--gds", help="GDS holding the four nrbl cells (default: build them)")
    ap.add_argument("--stages", type=int, default=register.STAGES)
    ap.add_argument("--out", default=str(run.REPORTS))
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        nets = run.netlists("extracted", a.gds)
        with tempfile.TemporaryDirectory(prefix="nrbl_ff_") as w:
            jobs = [lambda: tolerance_runs(nets, a.stages), lambda: vpwr_runs(nets, a.stages)]
            jobs += [lambda k=k: variant_run(nets, a.stages, k, Path(w)) for k in VARIANTS]
            with ThreadPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
                done = list(pool.map(lambda f: f(), jobs))
    except (InputError, ToolFailed) as e:
        print(f"characterization.nrbl.ff_study: {e}", file=sys.stderr)
        return 2 if isinstance(e, InputError) else 1
    (tol, trace), vp, *var = done
    res = {"corner": get_corner(CORNER).name, "stages": a.stages, "tolerance": tol, "trace_stage": TRACE_STAGE,
           "trace": trace, "variants": var, "vpwr_corner": LOW_CORNER, "vpwr": vp, "seconds": round(time.time() - t0)}
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "nrbl_ff.json").write_text(json.dumps(res, indent=1) + "\n")
    (out / "nrbl_ff.md").write_text(markdown(res))
    print(f"wrote {out}/nrbl_ff.md, nrbl_ff.json ({res['seconds']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
