"""Liberty, datasheets and the kit comparison for the issue-5 cells (clkbuf_16, clkinv_16,
clkgen2ph_1, conb_1), with helper D's NLDM bench (characterization/nldm.py) on our extracted
netlists (R and C) and the kit's own spice netlists for the comparison.

- clkbuf_16 / clkinv_16: one-input cells, nldm as they are.
- clkgen2ph_1: two outputs; each phase is characterized through a wrapper subckt that exposes
  CLK and that phase (the other phase loaded with one clkbuf_16 input, OTHER_LOAD), and the two
  are merged into one Liberty cell: CLK a clock pin, PHI1 = !CLK (negative unate arc), PHI2 = CLK
  (positive unate arc); the non-overlap itself is in the datasheet (characterization/clkgen.py).
- conb_1: no arcs; HI function "1", LO function "0", leakage from an operating point.
Writes cells/views/lib/udon_sc_hd_clocking__<corner>.lib, cells/datasheets/<cell>.md and
reports/ppa_clocking.md. CLI: python -m characterization.clockcells [--corners tt ss ff ss_n40C_1v60] [--jobs N]
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench, clkgen, datasheet_devices, libformat, nldm, tie
from .cellset import Cell
from .corners import CORNERS, corner, short as short_name

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "char" / "clocking"
LIB_OUT = ROOT / "cells" / "views" / "lib"
SHEETS = ROOT / "cells" / "datasheets"
PPA = ROOT / "reports" / "ppa_clocking.md"
LIB = "udon_sc_hd"
GEN, TIE = clkgen.GEN, tie.CELL
OTHER_LOAD = 11e-15          # the other phase: one clkbuf_16 input (measured 0.011 pF)
COMB = {"clkbuf_16": ("A", "X"), "clkinv_16": ("!A", "Y")}
TIMEOUT_S = 3 * 3600
POINT = (3, 4)               # datasheet point: input slew 0.122 ns, load 0.129 pF (nldm axes)


def cells() -> dict:
    """name -> Cell as characterized (the two clkgen phases as their own wrapper cells)."""
    out = {f"{LIB}__{k}": Cell(f"{LIB}__{k}", f, ("A",), (o,), f"sky130_fd_sc_hd__{k}") for k, (f, o) in COMB.items()}
    for ph, fn in (("PHI1", "!CLK"), ("PHI2", "CLK")):
        out[f"{GEN}_{ph}"] = Cell(f"{GEN}_{ph}", fn, ("CLK",), (ph,))
    return out


def netlists() -> dict:
    """Extracted netlists; the clkgen phases get a file with the generator and their wrapper."""
    from cells import clocking, tie as tie_cells
    WORK.mkdir(parents=True, exist_ok=True)
    gds = clocking.write_gds(clocking.CELLS + tie_cells.CELLS, WORK / "clocking.gds")
    nets = {n: eda.magic_extract(gds, n, WORK / f"{n}.pex.spice", "pex")
            for n in (f"{LIB}__clkbuf_16", f"{LIB}__clkinv_16", GEN, TIE)}
    ports = eda.subckt_ports(nets[GEN], GEN)
    for ph, other in (("PHI1", "PHI2"), ("PHI2", "PHI1")):
        conn = " ".join("other" if p == other else p for p in ports)
        f = WORK / f"{GEN}_{ph}.spice"
        f.write_text(nets[GEN].read_text() + f"\n.subckt {GEN}_{ph} CLK {ph} VGND VNB VPB VPWR\n"
                     f"Xg {conn} {GEN}\nCo other VGND {OTHER_LOAD:g}\n.ends\n")
        nets[f"{GEN}_{ph}"] = f
    return nets


def _cached(name, cname, netlist, make):
    p = WORK / cname / f"{name}.json"
    if p.exists() and p.stat().st_mtime >= Path(netlist).stat().st_mtime:
        return nldm.from_json(json.loads(p.read_text()))
    d = make()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(nldm.to_json(d)))
    return d


def characterize(corners, jobs=None, kit_cells=True):
    """{corner: {name: CellData}} for ours, and {name: CellData} of the kit cells at tt (if kit_cells),
    from the kit's spice netlist (name) and from its GDS extracted as ours ("name pex")."""
    from .extract import extract
    nets = netlists()
    ours = cells()
    kit_dir = WORK / "kit"
    kit = {c.kit_equivalent: Cell(c.kit_equivalent, c.function, c.inputs, c.outputs)
           for c in ours.values() if c.kit_equivalent and kit_cells}
    todo = [(n, k, nets[n]) for k in corners for n in ours]
    todo += [(n, "tt_025C_1v80", bench.kit_netlist(n, kit_dir / f"{n}.spice")) for n in kit]
    todo += [(f"{n} pex", "tt_025C_1v80", extract(c)) for n, c in kit.items()]
    allc = {**ours, **kit, **{f"{n} pex": c for n, c in kit.items()}}

    def one(job):
        n, k, net = job
        return _cached(n, k, net, lambda: _nldm(allc[n], net, corner(k)))

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        datas = list(pool.map(one, todo))
    res, kres = {}, {}
    for (n, k, _), d in zip(todo, datas):
        (res.setdefault(k, {}) if n in ours else kres)[n] = d
    return res, kres, nets


def _nldm(cell, net, c):
    """nldm.characterize (its settled windows too) with a long ngspice timeout (a 98-run deck of an extracted
    clkgen can take many minutes on a shared machine)."""
    return nldm.characterize(cell, net, c, timeout=TIMEOUT_S)


def clkgen_group(d1, d2, area) -> str:
    """One Liberty cell from the two phase characterizations (same circuit, same CLK pin)."""
    import dataclasses
    g = [libformat.cell_group(dataclasses.replace(d, cell=dataclasses.replace(d.cell, name=GEN)), area)
         for d in (d1, d2)]
    end = "    }\n\n"
    phi2 = g[1][g[1].index('        pin ("PHI2")'):-len(end)]
    return g[0][:-len(end)].replace('clock : "false"', 'clock : "true"', 1) + phi2 + end


def tie_group(leak_nw, area) -> str:
    pins = "".join(f'        pin ("{p}") {{\n            direction : "output";\n            function : "{f}";\n'
                   f'            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n        }}\n'
                   for p, f in (("HI", "1"), ("LO", "0")))
    return (f'    cell ("{TIE}") {{\n        area : {libformat._n(area)};\n        cell_footprint : "conb";\n'
            f"        cell_leakage_power : {libformat._n(leak_nw)};\n" + libformat._PG + pins + "    }\n\n")


def liberty(cname, datas: dict, tie_leak_nw: float) -> str:
    from cells import clocking
    area = {n: clocking.size_um(n)[0] * clocking.size_um(n)[1] for n in (*(f"{LIB}__{k}" for k in COMB), GEN, TIE)}
    body = "".join(libformat.cell_group(datas[n], area[n]) for n in sorted(datas) if not n.startswith(GEN))
    body += clkgen_group(datas[f"{GEN}_PHI1"], datas[f"{GEN}_PHI2"], area[GEN])
    body += tie_group(tie_leak_nw, area[TIE])
    return libformat.header(f"{LIB}_clocking__{cname}", CORNERS[cname]) + "\n" + body + "}\n"


def figures(d):
    """Delay/transition (ps) and internal energy (fJ) at POINT, rise and fall, and input cap (fF);
    drive: the delay's slope over the load at POINT's slew (ps/fF, mean of rise and fall, between the
    table's loads either side of POINT's)."""
    a = d.arcs[0]
    i, j = POINT
    f = {k: a.tables[k][i][j] * 1e3 for k in nldm.TABLES}      # ns -> ps, pJ -> fJ
    f["cap"] = (a.cap["rise"] + a.cap["fall"]) / 2 * 1e3
    dc = (d.loads[j + 1] - d.loads[j - 1]) * 1e3
    f["drive"] = sum(a.tables[t][i][j + 1] - a.tables[t][i][j - 1] for t in ("cell_rise", "cell_fall")) / 2 * 1e3 / dc
    return f


def output_devices(cell, kit=False) -> str:
    """The output stage's fingers, from the cell's schematic (ours: the CDL, kit: its spice netlist)."""
    import re
    from udon_audit import kit as K
    text = K.kit_spice().read_text() if kit else (ROOT / "cells" / "cdl" / f"{cell}.cdl").read_text()
    m = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    out = "X" if "clkbuf" in cell else "Y"
    n = p = 0
    for ln in m.group(0).splitlines():
        f = ln.split()
        if ln[:1].upper() == "X" and out in (f[1], f[3]):
            n += "nfet" in f[5]
            p += "pfet" in f[5]
    return f"{n} n + {p} p"


def ppa_rows(tt: dict, kres: dict) -> list:
    from cells import clocking
    from .cellset import size_um, kit_cell
    rows = []
    for k in COMB:
        ours, kd, kp = tt[f"{LIB}__{k}"], kres[f"sky130_fd_sc_hd__{k}"], kres[f"sky130_fd_sc_hd__{k} pex"]
        w, h = clocking.size_um(f"{LIB}__{k}")
        kw, kh = size_um(kit_cell(k))
        devs = {"udon": output_devices(f"{LIB}__{k}"), "kit": output_devices(f"sky130_fd_sc_hd__{k}", kit=True)}
        for who, d, area in (("udon", ours, w * h), ("kit", kd, kw * kh), ("kit pex", kp, kw * kh)):
            f = figures(d)
            rows.append(f"| {k} | {who} | {area:.2f} | {f['cell_rise']:.1f} / {f['cell_fall']:.1f} | "
                        f"{(f['cell_rise'] + f['cell_fall']) / 2:.1f} | "
                        f"{f['rise_transition']:.1f} / {f['fall_transition']:.1f} | "
                        f"{f['rise_power']:.1f} / {f['fall_power']:.1f} | {f['cap']:.2f} | "
                        f"{devs[who.split()[0]]} | {f['drive']:.3f} | {area * f['drive']:.2f} |")
    return rows


PPA_HEAD = ("| cell | library | area (um2) | delay rise / fall (ps) | mean | transition rise / fall (ps) | "
            "internal energy rise / fall (fJ) | input cap (fF) | output fingers | drive (ps/fF) | "
            "area x drive (um2 ps/fF) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
PPA_NOTE = ("drive: the delay's slope over the load at this slew (ps per fF, mean of rise and fall, loads "
            "{lo:.0f} to {hi:.0f} fF): the output resistance the cell shows a load; area x drive is area per "
            "unit of drive (lower is better). Output fingers: the output stage's nfets and pfets (their sizes: our "
            "CDL, the kit's spice netlist). kit: the kit's spice netlist (no wiring, no diffusion "
            "areas); kit pex: the kit's GDS extracted exactly as ours (like for like).")


def comb_sheet(k, res: dict, ppa: list) -> str:
    from cells import clocking
    name = f"{LIB}__{k}"
    fn, out = COMB[k]
    w, h = clocking.size_um(name)
    rows = []
    for cname, datas in res.items():
        f = figures(datas[name])
        rows.append(f"| {cname} | {f['cell_rise']:.1f} / {f['cell_fall']:.1f} | {f['rise_transition']:.1f} / "
                    f"{f['fall_transition']:.1f} | {f['rise_power']:.1f} / {f['fall_power']:.1f} | {f['cap']:.2f} |")
    what = "Clock buffer" if fn == "A" else "Clock inverter"
    return f"""# {name}

{what}, {out} = {fn}, double height.

- Size: {w:.2f} x {h:.2f} um on SITE unithddbl (the tech LEF's 0.46 x 5.44 site; OpenROAD builds its
  rows with `initialize_floorplan ... -additional_sites unithddbl`, and also by itself when a
  linked instance uses it). VGND on the outer rails (y = 0 and 5.44), VPWR on the middle rail
  (y = 2.72), one nwell across the middle rail (upper row flipped MX).
- Layout: {_layout_text(k)}.
  The rows share their gates through the poly under the middle rail; their outputs are joined by
  met2 straps over it (met2 OBS in the LEF).
- Pins: A (input), {out} (output); VPWR, VGND, VPB, VNB.

{datasheet_devices.section(name)}

## Measured (extracted netlist with R and C; input slew {nldm.SLEWS_NS[POINT[0]] * 1e3:.0f} ps, load {datas[name].loads[POINT[1]] * 1e3:.0f} fF)

| corner | delay rise / fall (ps) | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) |
| --- | --- | --- | --- | --- |
{chr(10).join(rows)}

## Against the kit (tt, same bench; the kit cell from its own spice netlist and extracted as ours)

{PPA_HEAD}
{chr(10).join(r for r in ppa if r.startswith(f'| {k} |'))}
"""


def _layout_text(k) -> str:
    from cells import clocking
    stages, _, feed = clocking.DOUBLE[k]
    per = " then ".join(f"{st.fingers} finger{'s' * (st.fingers > 1)}" for st in stages)
    tot = " and ".join(str(2 * st.fingers) for st in stages)
    return (f"each row {per} (both rows full), {tot} fingers in all"
            + ("; the input reaches the gates' poly bar at its left end and, on met1,\n  at its middle" if feed else ""))


def tie_sheet(levels: dict, leak: dict) -> str:
    from cells import clocking
    w, h = clocking.size_um(TIE)
    rows = "\n".join(f"| {c} | {r['dhi']:.2f} | {r['dlo']:.2f} | {leak[c]:.2g} |" for c, r in levels.items())
    return f"""# {TIE}

Tie cell: HI (tie-high) and LO (tie-low) in one cell, as the kit's conb_1 offers them.

- Circuit: an nfet diode (gate = drain = x) holds x near VGND and drives the hvt pfet pull-up of
  HI; a pfet diode (gate = drain = y) holds y near VPWR and drives the nfet pull-down of LO.
  No gate is tied to a rail; one DC state (no latch), whatever the loads do at power-up.
- Size: {w:.2f} x {h:.2f} um (SITE unithd). Pins: HI, LO (outputs); VPWR, VGND, VPB, VNB.

{datasheet_devices.section(TIE)}

## DC test (instead of a logic test)

Each output loaded by a resistor drawing {tie.LOAD_A * 1e6:g} uA at the full rail (HI to VGND, VPWR to
LO). Limit: within {tie.MAX_DROP_MV:g} mV of its rail at tt and ss (characterization/tie.py, extracted
netlist with R and C; tests/test_tie.py also shows a copy with a diode-connected pull-up failing).

| corner | VPWR - V(HI) (mV) | V(LO) (mV) | leakage, no load (nW) |
| --- | --- | --- | --- |
{rows}
"""


VERILOG = ROOT / "cells" / "views" / f"{LIB}_clocking.v"


def verilog(res: dict) -> str:
    """Models with specify (min:typ:max = ff:tt:ss at the point verilog.MID of the tables):
    clkbuf_16 and clkinv_16 by helper D's writer; clkgen2ph_1 (PHI1 = ~CLK, PHI2 = CLK) and
    conb_1 here. res: {corner: {name: CellData}} as characterize() gives it."""
    from . import verilog as V
    libs = {k: {n: {"arcs": {a.pin: {t: (d.slews, d.loads, a.tables[t]) for t in nldm.TABLES} for a in d.arcs}}
                for n, d in datas.items()} for k, datas in res.items()}
    text = ("// issue-5 cells: behavioural models with path delays (ns), min:typ:max = ff:tt:ss.\n"
            "// Generated by characterization/clockcells.py.\n`timescale 1ns / 1ps\n\n")
    text += "".join(V.module(c, libs) for n, c in sorted(cells().items()) if not n.startswith(GEN))
    paths = "".join(f"    (CLK {pol}=> {o}) = ({V._delays(libs, cells()[f'{GEN}_{o}'], 'CLK')});\n"
                    for o, pol in (("PHI1", "-"), ("PHI2", "+")))
    pwr = "`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n"
    inout = "`ifdef USE_POWER_PINS\n  inout VPWR, VGND, VPB, VNB;\n`endif\n"
    text += (f"`celldefine\nmodule {GEN} (PHI1, PHI2, CLK\n{pwr});\n  output PHI1, PHI2;\n  input CLK;\n{inout}"
             f"  assign PHI1 = ~CLK;\n  assign PHI2 = CLK;\n  specify\n{paths}  endspecify\nendmodule\n`endcelldefine\n\n")
    text += (f"`celldefine\nmodule {TIE} (HI, LO\n{pwr});\n  output HI, LO;\n{inout}"
             "  assign HI = 1'b1;\n  assign LO = 1'b0;\nendmodule\n`endcelldefine\n")
    return text


def check_verilog(path: Path) -> tuple:
    """iverilog with -gspecify: clkbuf/clkinv functions, clkgen phases never high together and
    each the right level after a settle, conb levels."""
    import subprocess
    import tempfile
    from udon_audit import kit
    kit.require_tool("iverilog")
    tb = f"""`timescale 1ns / 1ps
module tb;
  reg a, clk; wire x, y, p1, p2, hi, lo; integer bad = 0;
  {LIB}__clkbuf_16 b (.A(a), .X(x)); {LIB}__clkinv_16 i (.A(a), .Y(y));
  {GEN} g (.CLK(clk), .PHI1(p1), .PHI2(p2)); {TIE} t (.HI(hi), .LO(lo));
  always @(p1 or p2) if (p1 === 1'b1 && p2 === 1'b1) bad = bad + 1;
  initial begin
    a = 0; clk = 0; #5;
    if (x !== 0 || y !== 1 || p1 !== 1 || p2 !== 0 || hi !== 1 || lo !== 0) bad = bad + 1;
    a = 1; clk = 1; #5;
    if (x !== 1 || y !== 0 || p1 !== 0 || p2 !== 1) bad = bad + 1;
    clk = 0; #5; clk = 1; #5;
    $display("BAD %0d", bad); $finish;
  end
endmodule
"""
    return bench.run_iverilog(path, tb)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.clockcells")
    ap.add_argument("--corners", nargs="+", default=[short_name(c) for c in CORNERS])
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out", type=Path, help="write only the Liberty files, here, without the kit comparison "
                    "(default: the committed views, datasheets, Verilog and reports/ppa_clocking.md)")
    ap.add_argument("--compare-to", type=Path, help="then compare with the files of the same name here (exit 1 if "
                    "any differ beyond 0.1 %%)")
    a = ap.parse_args(argv)
    t = time.time()
    try:
        cnames = [corner(c).name for c in a.corners]
        res, kres, nets = characterize(cnames, a.jobs, kit_cells=not a.out)
        short = [short_name(c) for c in cnames]
        levels = tie.measure(tuple(short), nets[TIE])
        leak = dict(zip(short, tie.leakage_nw(tuple(short), nets[TIE])))
        gen = None if a.out else clkgen.measure(tuple(s for s in short if s in clkgen.MIN_GAP_PS))
    except (InputError, eda.ToolFailed) as e:
        print(f"characterization.clockcells: {e}", file=sys.stderr)
        return 2
    lib_dir = a.out or LIB_OUT
    lib_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cname, s in zip(cnames, short):
        f = lib_dir / f"{LIB}_clocking__{cname}.lib"
        f.write_text(liberty(cname, res[cname], leak[s]))
        written.append(f)
        print(f"wrote {f}")
    if a.out:
        print(f"{len(written)} Liberty files in {time.time() - t:.0f} s")
        return libformat.compare_dirs(written, a.compare_to) if a.compare_to else 0
    SHEETS.mkdir(parents=True, exist_ok=True)
    ppa = ppa_rows(res["tt_025C_1v80"], kres) if "tt_025C_1v80" in res else []
    for k in COMB:
        (SHEETS / f"{LIB}__{k}.md").write_text(comb_sheet(k, res, ppa))
    (SHEETS / f"{TIE}.md").write_text(tie_sheet(levels, leak))
    from cells import clocking
    (SHEETS / f"{GEN}.md").write_text(clkgen.datasheet(gen, clocking.size_um(GEN)))
    PPA.parent.mkdir(parents=True, exist_ok=True)
    load_ff = res[cnames[0]][f"{LIB}__clkbuf_16"].loads[POINT[1]] * 1e3
    loads = res[cnames[0]][f"{LIB}__clkbuf_16"].loads
    PPA.write_text("# Issue-5 cells against the kit at tt_025C_1v80\n\nGenerated by `python -m characterization.clockcells`. "
                   f"Input slew {nldm.SLEWS_NS[POINT[0]] * 1e3:.0f} ps, load {load_ff:.0f} fF; ours extracted "
                   "(R and C); same NLDM bench (characterization/nldm.py). "
                   + PPA_NOTE.format(lo=loads[POINT[1] - 1] * 1e3, hi=loads[POINT[1] + 1] * 1e3) + "\n\n"
                   + PPA_HEAD + "\n" + "\n".join(ppa) + "\n")
    VERILOG.write_text(verilog(res))
    ok, msg = check_verilog(VERILOG)
    print(f"wrote {VERILOG}: iverilog check {'PASS' if ok else 'FAIL'} {msg}")
    print(f"wrote datasheets in {SHEETS} and {PPA} ({time.time() - t:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
