"""Study of the register's end termination (open finding: the register needs non-overlapping clocks).

Runs a short register (N stages, hand-written schematics or extracted cells) at tt with the nominal clocks
and gaps of +20, 0, -10, -100 and -1000 ns (negative: overlap), for several ends:
    current       nrbl_end as drawn: on b(N+1), capacitor (nfet gate W 0.42 L 0.5) and reset by the serial input
    old_end       the earlier nrbl_end: nfet b(N) -> o(N-1), gate the clock of phase N+1
    none          no end device
    gnd_bn1_ckn1  nfet b(N+1) -> VGND, gate clock N+1
    bn_ckn1_on    nfet b(N) -> o(N), gate clock N+1
    bn1_ckn1_on   nfet b(N+1) -> o(N), gate clock N+1
    bn1_ckn2_gnd  nfet b(N+1) -> VGND, gate clock N+2
    dummy         one more (unloaded) stage N+1, nrbl_end moved behind it
    dummy_load    the same with the 128-gate load on the dummy's output
    sin_bn1       nfet b(N+1) -> VGND, gate the serial input (empties the last SO node when a token is loaded)
    sin_cap_L<um> sin_bn1 plus an nfet gate capacitor (W 0.42, L <um>) from b(N+1) to VGND
    cap_bn1       no end device, a Cb-sized nfet gate capacitor (0.65 x 5.5 um) from b(N+1) to VGND: holds the
                  last SO node so that the last stage's own reset device empties b(N) (single token only: b(N+1)
                  then stays charged, which would block the next token)
CLI: python -m characterization.nrbl.end_variants [--netlists schematic|extracted] [VARIANT ...]
"""
import argparse
import re
import sys

from .. import bench
from udon_audit import eda
from . import register, run, search
from .session import Session

N = 6
GAPS_NS = (20, 0, -10, -100, -1000)
NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
VARIANTS = ("current", "old_end", "none", "gnd_bn1_ckn1", "bn_ckn1_on", "bn1_ckn1_on", "bn1_ckn2_gnd", "dummy", "dummy_load", "cap_bn1", "sin_bn1")


def deck(nets, name, n=N):
    d = register.deck(nets, "tt", n)
    end = re.search(r"^Xend .*\n", d, re.M).group(0)
    clk = register.clock_of_phase
    raw = {"gnd_bn1_ckn1": f"b{n + 1} {clk(n + 1)} 0", "bn_ckn1_on": f"b{n} {clk(n + 1)} o{n}",
           "bn1_ckn1_on": f"b{n + 1} {clk(n + 1)} o{n}", "bn1_ckn2_gnd": f"b{n + 1} {clk(n + 2)} 0",
           "sin_bn1": f"b{n + 1} sin 0", "old_end": f"b{n} {clk(n + 1)} o{n - 1}"}
    if name.startswith("sin_cap"):     # sin_bn1 plus a capacitor on b(N+1): sin_cap_L<um>
        length = float(name.split("_L")[1]) if "_L" in name else 0.5
        return d.replace(end, f"Xe {raw['sin_bn1']} 0 {NFET}\nXc 0 b{n + 1} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 "
                              f"l={length:g}\n")
    if name == "current":
        return d
    if name == "none":
        return d.replace(end, "")
    if name.startswith("cap_bn1"):     # cap_bn1 or cap_bn1_L<um>: gate length of the capacitor
        length = float(name.split("_L")[1]) if "_L" in name else 5.5
        return d.replace(end, f"Xc 0 b{n + 1} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l={length:g}\n")
    if name in raw:
        return d.replace(end, f"Xe {raw[name]} 0 {NFET}\n")
    port = {c: eda.subckt_ports(p, register.full(c)) for c, p in nets.items()}
    k = n + 1
    cell = "nrbl_stage" if k % 2 else "nrbl_stage_mirrored"
    x = bench.instance(f"s{k}", register.full(cell), port[cell], {"D": f"b{k}", "CK": clk(k), "CKB": clk(k + 1),
                       "Q": f"o{k}", "SO": f"b{k + 1}"}, "vpwr")
    if name == "dummy_load":
        x += register.LOAD.format(k=k) + "\n"
    x += bench.instance("end", register.full("nrbl_end"), port["nrbl_end"],
                        {"D": f"b{k}", "CK": clk(k + 1), "S": f"o{k - 1}"}, "vpwr")
    return d.replace(end, x)


def sweep(nets, name, tokens=1):
    s = Session(deck(nets, name))
    try:
        c, t = search.Corner(s, N), run.nominal("tt").with_(tokens=tokens)
        return {g: c.run(t.with_(gap=g * 1e-9)) for g in GAPS_NS}
    finally:
        s.close()


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.nrbl.end_variants")
    ap.add_argument("--netlists", choices=["schematic", "extracted"], default="schematic")
    ap.add_argument("--tokens", type=int, default=1, help="tokens walked one after the other (default 1)")
    ap.add_argument("variants", nargs="*", default=list(VARIANTS))
    a = ap.parse_args(argv)
    bad = [v for v in a.variants if v not in VARIANTS and not v.startswith(("cap_bn1_L", "sin_cap"))]
    if bad:
        print(f"end_variants: unknown variant {bad[0]} (known: {' '.join(VARIANTS)})", file=sys.stderr)
        return 2
    nets = run.netlists(a.netlists)
    for v in a.variants:
        res = sweep(nets, v, a.tokens)
        print(f"{v:14} " + "  ".join(f"{g:+d} ns {'PASS' if r['pass'] else 'FAIL'}" for g, r in res.items()))
        for g, r in res.items():
            if not r["pass"]:
                print(f"{'':14} {g:+d} ns: {'; '.join(r['reasons'][:2])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
