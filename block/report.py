"""reports/block.md and reports/block.png from the block runs' results."""
import subprocess
from pathlib import Path

from udon_audit import kit

from . import netlist, views

REPORTS = views.ROOT / "reports"
PNG_PX = 640


def _fmt(check, *keys):
    if not check:
        return "not run"
    vals = [str(check.get(k)) for k in keys if k in check]
    return ("pass" if check["pass"] else "FAIL") + (f" ({', '.join(vals)})" if vals else "")


def write(runs, total_s, v, threads, cells=None):
    lines = ["# Placed-and-routed blocks (issue 7)", "",
             f"Cells: {runs[0]['cells']}. Written by `python -m block.run --report` (`make block-signoff`); "
             f"OpenROAD {_version()}, {threads} threads, {_cores()} cores available, {total_s:.0f} s in all.", "",
             "| | " + " | ".join(r["design"] for r in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    pnr = [r["checks"].get("pnr", {}) for r in runs]
    rows = [("instances placed (tap and fill cells included)", [sum(r.get("placed", {}).values()) for r in runs]),
            ("die (um)", [" x ".join(f"{d:.2f}" for d in p.get("die_um", [])) for p in pnr]),
            ("cell area (um2)", [p.get("cell_area_um2") for p in pnr]),
            ("utilisation (%)", [p.get("utilisation_pct") for p in pnr]),
            ("wirelength (um)", [p.get("wirelength_um") for p in pnr]),
            ("detailed-route DRC violations", [p.get("drt_violations") for p in pnr]),
            ("antenna violations (reported)", [p.get("antenna_violations") for p in pnr])]
    for name, key in (("Magic DRC", "magic_drc"), ("KLayout DRC (kit deck)", "klayout_drc")):
        rows.append((name, [_fmt(r["checks"].get(key), "count") for r in runs]))
    rows.append(("netgen LVS", [_fmt(r["checks"].get("lvs"), "final") for r in runs]))
    for c in ("tt", "ss"):
        rows.append((f"STA {c}: setup / hold slack (ns)",
                     [_fmt(r["checks"].get(f"sta_{c}"), "setup_slack_ns", "hold_slack_ns") for r in runs]))
    for c in ("tt", "ss"):
        rows.append((f"token walk, extracted, {c}", [_fmt(r["checks"].get(f"sim_{c}"), "summary") for r in runs]))
        rows.append(("  clock period (us) / stage output peaks (V) / precharge node peaks (V)",
                     [_walk(r["checks"].get(f"sim_{c}")) for r in runs]))
    for name, vals in rows:
        lines.append(f"| {name} | " + " | ".join(str(x) for x in vals) + " |")
    lines += ["", "Runtimes (s), OpenROAD steps from block/flow.tcl:", "",
              "| step | " + " | ".join(r["design"] for r in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    keys = [k for r in runs for k in list(r["checks"].get("pnr", {}).get("steps_s", {})) + list(r["steps_s"])]
    for k in dict.fromkeys(keys):
        vals = [r["checks"].get("pnr", {}).get("steps_s", {}).get(k, r["steps_s"].get(k, "")) for r in runs]
        lines.append(f"| {k} | " + " | ".join(str(x) for x in vals) + " |")
    lines += ["", "Verdict: " + ", ".join(f"{r['design']} {'PASS' if r['pass'] else 'FAIL'}" for r in runs), ""]
    lines += _cells(runs, cells) + [NOTES]
    (REPORTS / "block.md").write_text("\n".join(lines))
    gds = Path(runs[0]["gds"])
    if gds.exists():
        subprocess.run([kit.require_tool("klayout"), "-zz", "-r", str(Path(__file__).with_name("png.py")),
                        "-rd", f"gds={gds}", "-rd", f"lyp={v.lyp}", "-rd", f"out={REPORTS / 'block.png'}",
                        "-rd", f"px={PNG_PX}"], check=True, capture_output=True, timeout=120)


def _cells(runs, cells):
    """What each routed block holds (its DEF COMPONENTS) and the library's cells in none of them."""
    out = ["## Cells placed and routed (the routed DEF COMPONENTS, instances per cell)", ""]
    if cells:
        out += [f"{cells['library'] - len(cells['missing'])} of the {cells['library']} MACROs of "
                f"`{Path(cells['lef']).relative_to(views.ROOT)}` are placed in the routed blocks (whether each block "
                f"routed and signed off: its verdict above)"
                + (f"; in none: {', '.join(cells['missing'])}." if cells["missing"] else "."), ""]
    for r in runs:
        placed = r.get("placed", {})
        out.append(f"- {r['design']}: " + ", ".join(f"{m.split('__', 1)[1]} {n}" if m.startswith(netlist.LIB)
                                                     else f"{m} {n}" for m, n in sorted(placed.items())))
    return out + [""]


def _walk(c):
    if not c or "period_us" not in c:
        return ""
    lo_o, hi_o = c["stage_output_peak_v"]
    lo_b, hi_b = c["precharge_peak_v"]
    return f"{c['period_us']:g} / {lo_o:.2f}-{hi_o:.2f} / {lo_b:.2f}-{hi_b:.2f}"


NOTES = """## How the blocks are made (block/flow.tcl, block/run.py)

- Netlists: block/nrbl32.v and block/allcells.v, written by block/netlist.py (nrbl_in, 32 stages alternating
  nrbl_stage on phi1 / nrbl_stage_mirrored on phi2, nrbl_end; clkgen2ph_1 -> one clkbuf_16 per phase; a buf_2
  on each output). allcells is derived from the committed LEF: one instance of every MACRO that nrbl32 does
  not use, in LEF order, by the pins' LEF DIRECTION and USE: a chain from port a through each cell's first data
  input and first output (its further inputs on the nets before, clock inputs on port clk, outputs of a cell
  with no data input such as conb_1 on ports of their own); fill and decap cells stand alone, diode_2 sits on
  the chain. A cell added to the LEF lands there with no edit. The block stage then checks that every MACRO of
  the committed LEF is among the COMPONENTS of the two routed DEFs (build/block/cells.json).
- OpenROAD Tcl, no ORFS Makefile: platform tech LEF + the platform's merged kit LEF (for the tap cell) from
  $FLOW_HOME, our LEF and Liberty.
  `initialize_floorplan -site unithd -additional_sites unithddbl` (the tech LEF's double-height site, which
  our clkbuf_16/clkinv_16 use; a SITE declared in a cell LEF is accepted too). Kit tap cells by the platform's
  tapcell.tcl (distance 14 um), the platform's pdn.tcl (met1 rails, met4/met5 straps), global and detailed
  placement, global and detailed route (0 violations required, read from the log and the DRC report; at most 16
  iterations), our fill cells (fill_1/2/4/8) by the filler.
- Our clock cells stay ours: no CTS, repair_design, repair_timing, remove_buffers or buffer_ports is called;
  the clock nets (clk, phi1_g, phi2_g, phi1, phi2) and, after the power connections, every instance are
  dont_touch; the routed netlist must match the source in LVS.
- The NRBL stages are placed in order along the rows before global placement (boot nodes 0.3-2.2 fF of
  wire). Scattered by the placer the token died at q11 (2 us clock); with the output buffers between the
  stages (boot wires up to 3.4 fF at the row ends) at q18.
- The grid is made after placement with temporary met2+ obstructions over cells that use met2: pdngen does not
  look into standard cells, and its met1-met4 via stack shorted the double-height clkbuf_16's met2 output
  straps to VDD (LVS found it).
- GDS: the DEF merged with build/cells/udon_sc_hd.gds and the kit GDS read from $PDK_ROOT (block/merge.py,
  klayout.db; block pin shapes drawn as metal). Magic DRC (full) and the kit's KLayout deck on it; Magic
  `extract no all` + netgen against OpenROAD's power-aware Verilog converted to SPICE with our CDLs (kit
  spice for the tap cell). OpenSTA at tt and ss with OpenROAD's SPEF (allcells: a 20 ns clock on port clk, a
  changing on its falling edge; block/allcells.sdc). Token walk: Magic rc extraction of the
  routed block, ngspice at tt; the clock keeps running after the walk and every output must pulse once.
- allcells fails at dlxtp_1 (a defect of that cell, not mended here): its Q is a li1 bar that the cell's own
  met1 (OBS) hems in above, below and on the right; the router's access via to Q (x 4.31, y 1.53 in the cell)
  has its via1 met1 pad 0.125 um from that met1 at x 4.595 (m1.2: 0.14), and no other way out was found: the
  detailed router ends with that one violation (Magic and KLayout find it too). A lone dlxtp_1 with Q on a
  wire to a port gives the same violation (10 iterations, 34 s).
- The NRBL clock is 2 us (block/nrbl32.sdc, block/sim.py): at 20 ns (the letter's 50 MHz) the extracted
  register stops at q0 (stage output 1.27 V, next boot node 0.51 V), at 400 ns at q3.

## Last stage

nrbl_end sits on the last stage's SO node b32: a capacitor (nfet gate, W 0.42 / L 0.5) holds b32 through
the phase after stage 31, so that stage 31's own reset device empties its boot node as in every other stage,
and an nfet gated by the serial input din empties b32 when the next token is loaded. The routed register
walks q0..q31 once each and the clock keeps running with no re-fire. Two earlier ends (an nfet from the node
after the last stage to VGND; an nfet emptying b31 into o30 on phi1) re-fired the last stage or made the
register fail at 10 ns of clock overlap; reports/nrbl_end.md compares them.
"""


def _version():
    p = subprocess.run([kit.require_tool("openroad"), "-version"], capture_output=True, text=True)
    return p.stdout.strip()


def _cores():
    import os
    return len(os.sched_getaffinity(0))
