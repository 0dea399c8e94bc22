"""DC test of the tie cell udon_sc_hd__conb_1 (instead of a logic test), on the extracted netlist.

Stated test: each output loaded by a resistor that draws LOAD_A at the full rail (HI to VGND,
VPWR to LO: the load pulls each output away from its rail). DC operating point at each corner;
    VPWR - V(HI) <= MAX_DROP_MV  and  V(LO) - VGND <= MAX_DROP_MV   at tt and ss (ff reported).
A tie output drives gate inputs only (pA of leakage), so LOAD_A is a wide margin.
Also: no transistor gate on VPWR or VGND (gates_on_rails), read from a netlist.
CLI: python -m characterization.tie [--corners tt ss ff] [--netlist N]   (exit 1 on a failure)
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench
from .corners import corner as get_corner

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "char" / "tie"
CELL = "udon_sc_hd__conb_1"
LOAD_A = 1e-6
MAX_DROP_MV = 20.0
RAILS = ("VPWR", "VGND")


def extracted(gds: Path | None = None) -> Path:
    WORK.mkdir(parents=True, exist_ok=True)
    if gds is None:
        from cells import clocking, tie
        gds = clocking.write_gds(tie.CELLS, WORK / "tie.gds")
    return eda.magic_extract(gds, CELL, WORK / f"{CELL}.pex.spice", "pex")


def gates_on_rails(netlist: Path) -> list:
    """Devices (X lines of sky130 fets) whose gate node is a rail (or a piece of one: VPWR.t3)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    bad = []
    for m in re.finditer(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*)", text, re.M):
        if m.group(3).split(".")[0] in RAILS:
            bad.append(m.group(1))
    return bad


def deck(corner, netlist: Path, loaded: bool = True) -> str:
    """DC operating point: output levels (mV from their rails) and supply power (nW)."""
    c = get_corner(corner)
    r = c.vdd / LOAD_A
    loads = f"RH hi 0 {r:g}\nRL vdd lo {r:g}\n" if loaded else ""
    return (bench.header(c, "conb_1 DC levels") + f".include \"{Path(netlist).resolve()}\"\nVDD vdd 0 {c.vdd}\n"
            + bench.instance("t", CELL, bench.ports_of(netlist, CELL), {"HI": "hi", "LO": "lo"}) + loads
            + ".control\nop\nlet dhi = (v(vdd) - v(hi)) * 1000\nlet dlo = v(lo) * 1000\n"
              f"let pw = -i(VDD) * {c.vdd} * 1e9\n"
              "echo \"dhi = $&dhi\"\necho \"dlo = $&dlo\"\necho \"pw = $&pw\"\nquit\n.endc\n.end\n")


def measure(corners=("tt", "ss", "ff"), netlist: Path | None = None) -> dict:
    """corner -> {"dhi": mV below VPWR, "dlo": mV above VGND}."""
    netlist = netlist or extracted()
    logs = bench.run_all([deck(c, netlist) for c in corners])
    return {c: eda.parse_meas(log, ("dhi", "dlo")) for c, log in zip(corners, logs)}


def leakage_nw(corners, netlist: Path) -> list:
    """Supply power with no load (nW) per corner."""
    logs = bench.run_all([deck(c, netlist, loaded=False) for c in corners])
    return [eda.parse_meas(log, ("pw",))["pw"] for log in logs]


def failures(res: dict, netlist: Path) -> list:
    bad = [f"gate on a rail: {d}" for d in gates_on_rails(netlist)]
    from .corners import short
    for c, r in res.items():     # judged at tt and ss, named short or full (ff is reported only)
        if short(c) in ("tt", "ss") and max(r["dhi"], r["dlo"]) > MAX_DROP_MV:
            bad.append(f"{c}: HI {r['dhi']:.1f} mV below VPWR, LO {r['dlo']:.1f} mV above VGND "
                       f"(limit {MAX_DROP_MV:g} mV at {LOAD_A * 1e6:g} uA)")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.tie")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--netlist", type=Path, help="a netlist of conb_1 (default: extracted from our layout)")
    ap.add_argument("--json", type=Path, help="write {cell: {ok, corners, failures}} here (the CI sim column)")
    a = ap.parse_args(argv)
    t = time.time()
    try:
        for c in a.corners:
            get_corner(c)
        net = a.netlist.resolve() if a.netlist else extracted()
        res = measure(tuple(a.corners), net)
    except InputError as e:
        print(f"characterization.tie: {e}", file=sys.stderr)
        return 2
    for c, r in res.items():
        print(f"{c}: HI {r['dhi']:.2f} mV below VPWR, LO {r['dlo']:.2f} mV above VGND at {LOAD_A * 1e6:g} uA")
    bad = failures(res, net)
    for b in bad:
        print("FAIL", b)
    print(f"{len(res)} corners in {time.time() - t:.1f} s")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps({CELL: {"ok": not bad, "corners": res, "failures": bad}}, indent=1))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
