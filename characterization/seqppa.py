"""reports/ppa_seq.md and the datasheets of the sequential cells: ours against the kit cell of the same
function and drive (dfxtp_1/2, dfrtp_1, edfxtp_1, dlxtp_1), both run through characterization.seqchar
at tt_025C_1v80 (ours on the netlist the Liberty was made from, the kit's on its own spice netlist).

Figures: area (LEF; ours an estimate until drawn), clock-to-Q at input slew 0.122 ns and load 0.0123 pF x
drive (table point (3, 3)), setup and hold of D (worst of both data edges, slews 0.01 ns), energy per
clock cycle (clock rise + fall with Q unchanged; with Q toggling every cycle: the mean of the Q-rise and
Q-fall clock edges + the clock fall, at the smallest load), leakage (mean over states).
CLI: python -m characterization.seqppa [--netlist cdl|pex] [--jobs N]
"""
import argparse
import re
import sys
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import datasheet_devices, seqchar
from .cellset import ROOT, size_um
from .corners import CORNERS
from .seqcells import Seq, default_source, described, netlist, select, source_of
from .seqlib import area_um2

OUT = ROOT / "reports" / "ppa_seq.md"
SHEETS = ROOT / "cells" / "datasheets"
TT = "tt_025C_1v80"
P = (3, 3)


def figures(s: Seq, d: dict, area: float) -> dict:
    arc = next(a for a in d["arcs"] if a["type"] == "rising_edge")
    t = arc["tables"]
    kind = "falling" if s.latch else "rising"
    con = d["constraints"]
    setup = max(con[f"D|{s.clock}|setup_{kind}|{e}_constraint"][0][0] for e in ("rise", "fall"))
    hold = max(con[f"D|{s.clock}|hold_{kind}|{e}_constraint"][0][0] for e in ("rise", "fall"))
    cp = d["clock_power"]
    e_idle = cp["rise_power"][3] + cp["fall_power"][3]
    e_toggle = (t["rise_power"][3][0] + t["fall_power"][3][0]) / 2 + cp["fall_power"][3]
    return {"area": area, "ck_q_rise": t["cell_rise"][P[0]][P[1]], "ck_q_fall": t["cell_fall"][P[0]][P[1]],
            "setup": setup, "hold": hold, "e_idle": e_idle * 1e3, "e_toggle": e_toggle * 1e3,
            "leak": sum(x["nw"] for x in d["leakage"]) / len(d["leakage"]), "clk_cap": sum(d["caps"][s.clock].values()) / 2 * 1e3}


ROWS = (("area", "area um2", "{:.2f}"), ("ck_q_rise", "CK->Q rise ns", "{:.4f}"), ("ck_q_fall", "CK->Q fall ns", "{:.4f}"),
        ("setup", "setup ns", "{:.4f}"), ("hold", "hold ns", "{:.4f}"), ("e_idle", "energy/clock, Q held fJ", "{:.2f}"),
        ("e_toggle", "energy/clock, Q toggling fJ", "{:.2f}"), ("leak", "leakage nW", "{:.4f}"),
        ("clk_cap", "clock pin cap fF", "{:.3f}"))


def robustness(cells, source) -> list:
    """characterization.seqsim at every corner: the sequence passes, and the settled supply current (a
    stage fighting another would draw tens of uA)."""
    from .seqsim import check_corners
    res = check_corners([(s, netlist(s, source)) for s in cells], list(CORNERS))
    lines = ["## Robustness of the circuits (characterization.seqsim, every corner)", "",
             "Capture of 0 and 1, hold between edges, reset mid-sequence, enable, transparency; the mean supply "
             "current over the last 0.25 ns of every settled quarter (no contention: no DC path).", "",
             "| cell | corner | sequence | samples | largest settled current uA |", "|---|---|---|---|---|"]
    lines += [f"| {r['cell'].split('__')[1]} | {r['corner']} | {'pass' if r['ok'] else 'FAIL'} | {r['samples']} | "
              f"{r['max_static_ua']:.3f} |" for r in res]
    return lines + [""]


def report(pairs, source, robust=()) -> str:
    lines = ["# Sequential cells against the kit (tt_025C_1v80)", "",
             f"`python -m characterization.seqppa`: both through the same bench (characterization.seqchar); ours on "
             + "; ".join(f"{s.short} {described(source_of(s, source))}" for s, _, _ in pairs) + "; "
             "the kit's on its own spice netlist (no wiring parasitics either). Clock-to-Q at slew 0.122 ns, load "
             "table point 3; setup/hold: worst data edge at 0.01 ns slews, CK->Q pushed out by 10 %.", ""]
    for s, ours, kit in pairs:
        lines += [f"## {s.short} vs {s.kit_twin().name}", "", "| figure | ours | kit | ours / kit |", "|---|---|---|---|"]
        for k, label, fmt in ROWS:
            ratio = f"{ours[k] / kit[k]:.2f}" if kit[k] and ours[k] * kit[k] > 0 else "-"
            lines.append(f"| {label} | {fmt.format(ours[k])} | {fmt.format(kit[k])} | {ratio} |")
        lines.append("")
    return "\n".join(lines + list(robust))


def circuit(name) -> str:
    """The CDL's header comment as prose, without the device sizes it quotes (the Devices section has them)."""
    cdl = (ROOT / "cells" / "cdl" / f"{name}.cdl").read_text().split(".subckt")[0]
    text = " ".join(ln.lstrip("* ").strip() for ln in cdl.splitlines() if not ln.startswith("* Hand-written"))
    return re.sub(r" \([^()]*\d/\d[^()]*\)", "", text)


def largest(table) -> float:
    """The largest entry of a 3x3 constraint table (the datasheet's recovery and removal)."""
    return max(map(max, table))


def datasheet(s: Seq, datas: dict, area: tuple, kit: dict, ours_tt: dict, source) -> str:
    fn = (f"latch, Q = D while {s.clock} is high" if s.latch else
          f"Q = {'DE ? D : Q' if s.enable else 'D'} at {s.clock} rise" + (f"; {s.reset} = 0 clears Q" if s.reset else ""))
    out = [f"# {s.name}", "", f"**Function:** {fn}  ", f"**Size:** {area[0]:.2f} um2 ({area[1]})  ",
           f"**Kit cell of the same function and drive:** {s.kit_twin().name}  ",
           f"**Characterized on:** {described(source_of(s, source))}", "",
           "## Circuit", "", circuit(s.name), "", datasheet_devices.section(s.name), "", "## Pins (capacitance at tt)", "", "| pin | direction | fF |", "|---|---|---|"]
    d = datas[TT]
    out += [f"| {p} | input{' (clock)' if p == s.clock else ''} | {sum(d['caps'][p].values()) / 2 * 1e3:.3f} |"
            for p in s.inputs] + ["| Q | output | - |", ""]
    out += ["## Timing per corner", "", "CK->Q at slew 0.122 ns and load table point 3; constraints at 0.01 ns slews "
            "(worst data edge); min pulse width at 0.01 ns clock slew.", "",
            "| corner | CK->Q rise ns | CK->Q fall ns | setup ns | hold ns | min pulse high ns | leakage nW |",
            "|---|---|---|---|---|---|---|"]
    for cn, dd in datas.items():
        f = figures(s, dd, area[0])
        mpw = dd["constraints"][f"{s.clock}|{s.clock}|min_pulse_width|rise_constraint"][0]
        out.append(f"| {cn} | {f['ck_q_rise']:.4f} | {f['ck_q_fall']:.4f} | {f['setup']:.4f} | {f['hold']:.4f} | "
                   f"{mpw:.4f} | {f['leak']:.4f} |")
    if s.reset:
        rr = [largest(d["constraints"][f"{s.reset}|{s.clock}|{k}_rising|rise_constraint"]) for k in ("recovery", "removal")]
        out += ["", f"{s.reset} (tt): recovery {rr[0]:.4f} ns, removal {rr[1]:.4f} ns (largest over the 3x3 slews)."]
    out += ["", "## Against the kit (tt, same bench; reports/ppa_seq.md)", "", "| figure | ours | kit |", "|---|---|---|"]
    out += [f"| {label} | {fmt.format(ours_tt[k])} | {fmt.format(kit[k])} |" for k, label, fmt in ROWS]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", choices=["cdl", "pex"])
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    try:
        cells = select()
        src = a.netlist or default_source(cells)
        ours = seqchar.run_set(cells, list(CORNERS), src, a.jobs)
        kits = seqchar.run_set([s.kit_twin() for s in cells], [TT], "kit", a.jobs)
        pairs, sheets = [], {}
        for s in cells:
            area = area_um2(s)
            k = s.kit_twin()
            kw, kh = size_um(kit_cell_any(k))
            f_ours = figures(s, ours[(s.short, TT)], area[0])
            f_kit = figures(k, kits[(k.short, TT)], kw * kh)
            pairs.append((s, f_ours, f_kit))
            datas = {cn: ours[(s.short, cn)] for cn in CORNERS}
            sheets[s.name] = datasheet(s, datas, area, f_kit, f_ours, src)
    except (InputError, eda.ToolFailed) as e:
        print(f"seqppa: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(report(pairs, src, robustness(cells, src)))
    for name, text in sheets.items():
        (SHEETS / f"{name}.md").write_text(text)
    print(f"wrote {a.out} and {len(sheets)} datasheets")
    return 0


def kit_cell_any(k: Seq):
    """A cellset.Cell for the kit cell's size (kit_cell knows only combinational functions)."""
    from .cellset import Cell
    return Cell(k.name, "", k.inputs, ("Q",))


if __name__ == "__main__":
    sys.exit(main())
