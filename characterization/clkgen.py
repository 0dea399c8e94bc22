"""Two-phase clock generator udon_sc_hd__clkgen2ph_1: non-overlap gap, duty cycle, phase skew.

Bench (extracted netlists with R and C, one ngspice process per corner, corners in parallel),
one period from the DC state with CLK low:
CLK (period PERIOD, 20-80 % slew SLEW) -> clkgen2ph_1 -> PHI1, PHI2, each phase driving one of
our clkbuf_16 (extracted) into REG_LOAD, the clock load of one phase of the 32-stage register
(32 latch clock pins + wire). Measured at the generator's outputs (phi)
and at the buffered clocks the register sees (ck):
    gap12 / gap21   PHI1 falling through 10 % VDD -> PHI2 rising through 10 % VDD (and back):
                    the time both phases are off; must be >= MIN_GAP_PS[corner]
    duty1 / duty2   time above 50 % VDD per period
    d1 / d2         CLK falling -> PHI1 rising, CLK rising -> PHI2 rising (50 %)
    skew            d1 - d2: how far the two phases sit from a symmetric split of CLK
CLI: python -m characterization.clkgen [--corners tt ss ff] [--datasheet]   (exit 1 below the gap)
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench, datasheet_devices
from .corners import corner as get_corner

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "char" / "clkgen"
GEN = "udon_sc_hd__clkgen2ph_1"
BUF = "udon_sc_hd__clkbuf_16"
PERIOD = 4e-9
SLEW = 100e-12
TSTEP = 10e-12             # also the largest internal step (ngspice: tmax = tstep)
REG_LOAD = 80e-15           # F per phase: 32 latch clock pins (~1.8 fF each) + wire
MIN_GAP_PS = {"tt": 150.0, "ss": 250.0, "ff": 100.0}   # stated minimum non-overlap gap (10 %-10 %)
NAMES = ("gap12", "gap21", "hi1", "hi2", "d1", "d2", "ckgap12", "ckgap21", "ckd1", "ckd2")


def build_netlists(gds: Path | None = None) -> dict:
    """Extract (R and C) the generator and the buffer from a GDS holding them (default: our cells
    written to build/char/clkgen)."""
    WORK.mkdir(parents=True, exist_ok=True)
    if gds is None:
        from cells import clocking
        gds = clocking.write_gds([s for s in clocking.CELLS if s.name in (GEN, BUF)], WORK / "clk.gds")
    return {c: eda.magic_extract(gds, c, WORK / f"{c}.pex.spice", "pex") for c in (GEN, BUF)}


def cut_cross_coupling(netlist: Path, out: Path) -> Path:
    """Damaged copy: the NOR inputs fed back from PHI1/PHI2 go to VGND instead (plain inverters)."""
    text = netlist.read_text()
    new, n = re.subn(r"^(X\S+ \S+ )PHI[12]\S*( )", r"\1VGND\2", text, flags=re.M)
    if n != 4:
        raise InputError(f"{netlist}: expected 4 gates on PHI1/PHI2 (the NOR feedback inputs), found {n}")
    out.write_text(new)
    return out


def deck(corner, nets: dict) -> str:
    c = get_corner(corner)
    v = c.vdd
    t0 = 0.5e-9
    edges = [(t0, SLEW, v), (t0 + PERIOD / 2, SLEW, 0.0), (t0 + PERIOD, SLEW, v)]
    gp = bench.ports_of(nets[GEN], GEN)
    bp = bench.ports_of(nets[BUF], BUF)
    lo, mid = 0.1 * v, 0.5 * v
    s = bench.header(c, "clkgen2ph_1 non-overlap")
    s += "".join(f".include \"{p}\"\n" for p in nets.values())
    s += f"VDD vdd 0 {v}\nVCK clk 0 {bench.ramp(edges, v)}\n"
    s += bench.instance("g", GEN, gp, {"CLK": "clk", "PHI1": "phi1", "PHI2": "phi2"})
    s += bench.instance("b1", BUF, bp, {"A": "phi1", "X": "ck1"})
    s += bench.instance("b2", BUF, bp, {"A": "phi2", "X": "ck2"})
    s += f"CL1 ck1 0 {REG_LOAD:g}\nCL2 ck2 0 {REG_LOAD:g}\n"
    s += f".tran {TSTEP:g} {t0 + 1.4 * PERIOD:g}\n"
    # from the DC state with CLK low: CLK rises at t0, falls at t0+P/2, rises at t0+P
    for pre, a, b in (("", "phi1", "phi2"), ("ck", "ck1", "ck2")):
        s += (f".meas tran {pre}gap12 trig v({a}) val={lo:g} fall=1 targ v({b}) val={lo:g} rise=1\n"
              f".meas tran {pre}gap21 trig v({b}) val={lo:g} fall=1 targ v({a}) val={lo:g} rise=1\n"
              f".meas tran {pre}d1 trig v(clk) val={mid:g} fall=1 targ v({a}) val={mid:g} rise=1\n"
              f".meas tran {pre}d2 trig v(clk) val={mid:g} rise=1 targ v({b}) val={mid:g} rise=1\n")
    s += (f".meas tran hi1 trig v(phi1) val={mid:g} rise=1 targ v(phi1) val={mid:g} fall=2\n"
          f".meas tran hi2 trig v(phi2) val={mid:g} rise=1 targ v(phi2) val={mid:g} fall=1\n.end\n")
    return s


def measure(corners=("tt", "ss", "ff"), nets: dict | None = None) -> dict:
    """corner -> figures (ps, % for duty); raises ToolFailed if a measure is missing."""
    nets = nets or build_netlists()
    logs = bench.run_all([deck(c, nets) for c in corners])
    out = {}
    for c, log in zip(corners, logs):
        m = {k: v * 1e12 for k, v in eda.parse_meas(log, NAMES).items()}
        out[c] = {"gap12": m["gap12"], "gap21": m["gap21"], "duty1": 100 * m["hi1"] / (PERIOD * 1e12),
                  "duty2": 100 * m["hi2"] / (PERIOD * 1e12), "d1": m["d1"], "d2": m["d2"],
                  "skew": m["d1"] - m["d2"], "ckgap12": m["ckgap12"], "ckgap21": m["ckgap21"],
                  "ckd1": m["ckd1"], "ckd2": m["ckd2"]}
    return out


def failures(res: dict) -> list:
    """Corners whose smaller gap (at the generator and at the buffered clocks) is below the minimum."""
    bad = []
    for c, r in res.items():
        g = min(r["gap12"], r["gap21"], r["ckgap12"], r["ckgap21"])
        if g < MIN_GAP_PS[c]:
            bad.append(f"{c}: non-overlap gap {g:.1f} ps < {MIN_GAP_PS[c]:g} ps")
    return bad


def datasheet(res: dict, size_um) -> str:
    rows = "\n".join(
        f"| {c} | {r['gap12']:.1f} / {r['gap21']:.1f} | {r['ckgap12']:.1f} / {r['ckgap21']:.1f} | "
        f"{r['duty1']:.1f} / {r['duty2']:.1f} | {r['d1']:.1f} / {r['d2']:.1f} | {r['skew']:+.1f} | "
        f"{MIN_GAP_PS[c]:g} |" for c, r in res.items())
    return f"""# udon_sc_hd__clkgen2ph_1

Two-phase non-overlapping clock generator: one clock in (CLK), two phases out (PHI1 high while
CLK is low, PHI2 high while CLK is high), never high together.

- Circuit: clkb = !CLK; na = NOR(CLK, PHI2) -> 2 inverters -> PHI1; nb = NOR(clkb, PHI1) -> 2
  inverters -> PHI2. Each phase rises only after the other has fallen through its NOR input
  (cross-coupling) and through the delay chain: that is the non-overlap gap. The NOR's series
  pfets are narrow (slow rise widens the gap); output inverters of two fingers (Devices below).
- Size: {size_um[0]:.2f} x {size_um[1]:.2f} um (SITE unithd), narrower than the platform's 14 um tap pitch.
- Pins: CLK (input, clock), PHI1, PHI2 (outputs); VPWR, VGND, VPB, VNB.
- Drive: each phase drives one udon_sc_hd__clkbuf_16, which drives one phase of the 32-stage
  register ({REG_LOAD * 1e15:.0f} fF).

{datasheet_devices.section(GEN)}

## Measured (extracted netlist with R and C, ngspice, model file kit.spice_models())

CLK period {PERIOD * 1e9:g} ns, CLK slew {SLEW * 1e12:.0f} ps (20-80 %). Gap: one phase falling
through 10 % VDD to the other rising through 10 % VDD (both off). Duty: time above 50 % VDD per
period. d1: CLK falling -> PHI1 rising, d2: CLK rising -> PHI2 rising (50 %); skew = d1 - d2.
"ck" columns: the same at the clkbuf_16 outputs (the register's clocks).

| corner | gap PHI1->PHI2 / PHI2->PHI1 (ps) | ck gap (ps) | duty PHI1 / PHI2 (%) | d1 / d2 (ps) | skew (ps) | stated min gap (ps) |
| --- | --- | --- | --- | --- | --- | --- |
{rows}

Corners: tt = tt, 25 C, 1.80 V; ss = ss, 100 C, 1.60 V; ff = ff, -40 C, 1.95 V.
The stated minimum gap is checked by `python -m characterization.clkgen` and by
tests/test_clocking_clkgen.py, which also shows that a copy with the cross-coupling cut fails it.

## Timing model

Liberty (characterization/clockcells.py, cells/views/lib/udon_sc_hd_clocking__*.lib): CLK is a clock pin; PHI1 and PHI2 have
combinational arcs from CLK (PHI1 negative unate, PHI2 positive unate) with the delays above;
a timer can also declare them as generated clocks (`create_generated_clock -source CLK -invert`
for PHI1, `-source CLK` for PHI2).
"""


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.clkgen")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--cut", action="store_true", help="measure the copy with the cross-coupling cut")
    ap.add_argument("--datasheet", action="store_true", help="write cells/datasheets/<cell>.md")
    ap.add_argument("--json", type=Path, help="write {cell: {ok, corners, failures}} here (the CI sim column)")
    a = ap.parse_args(argv)
    t = time.time()
    try:
        for c in a.corners:
            get_corner(c)
        nets = build_netlists(a.gds)
        if a.cut:
            nets[GEN] = cut_cross_coupling(nets[GEN], WORK / f"{GEN}.cut.spice")
        res = measure(tuple(a.corners), nets)
    except InputError as e:
        print(f"characterization.clkgen: {e}", file=sys.stderr)
        return 2
    for c, r in res.items():
        print(c, " ".join(f"{k}={v:.1f}" for k, v in r.items()))
    bad = failures(res)
    for b in bad:
        print("FAIL", b)
    print(f"{len(res)} corners in {time.time() - t:.1f} s")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps({GEN: {"ok": not bad, "corners": res, "failures": bad}}, indent=1))
    if a.datasheet and not a.cut:
        from cells import clocking
        out = ROOT / "cells" / "datasheets" / f"{GEN}.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(datasheet(res, clocking.size_um(GEN)))
        print(f"wrote {out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
