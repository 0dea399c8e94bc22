"""Re-simulate one arc per cell at a mid-table point and compare with the committed Liberty.

Each cell's first arc (its first conditional arc, if it has one: xor2, mux2 S) is re-run at (slew index 3, load index 3) in a fresh ngspice process
with a plain deck of its own (.tran and .meas, no .control/alter loop: an independent check of
the characterization bench, same models and netlist); cell_rise, cell_fall, rise_transition and fall_transition
must each land within TOL of the Liberty table value.
CLI: python -m characterization.resim [--corner tt] [--lib-dir cells/views/lib] [--lib NAME] [CELL ...]   (exit 1 on failure)
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench, libformat, nldm
from .cellset import OUR_LIB, ROOT, select
from .corners import corner as get_corner
from .extract import extract

TOL = 0.10
POINT = (3, 3)
CHECKED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def simulate_point(cell, netlist: Path, c, arc, slew_ns: float, load_pf: float) -> dict:
    """Delays and transitions (ns) of one arc at one point, from a plain .tran/.meas deck."""
    vdd, slew = c.vdd, slew_ns * 1e-9
    _, t_fall, t_end = nldm.timing(cell, slew, load_pf * 1e-12)
    ramp = slew * bench.RAMP
    pins = {p: f"in_{p}" for p in cell.inputs}
    text = (bench.header(c, f"resim {cell.name}") + f".include \"{netlist.resolve()}\"\nVd vd 0 {vdd:g}\n"
            + bench.instance("dut", cell.name, bench.ports_of(netlist, cell.name), {**pins, cell.outputs[0]: "out"},
                             vdd="vd") + f"CL out 0 {load_pf}p\n")
    for p in cell.inputs:
        src = bench.ramp([(nldm.T_RISE, slew, vdd), (t_fall, slew, 0)], vdd) if p == arc.pin else f"{vdd * arc.side[p]:g}"
        text += f"V{p} in_{p} 0 {src}\n"
    h, lo, hi = vdd / 2, bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
    names = {}
    for edge, t0 in (("rise", nldm.T_RISE), ("fall", t_fall)):
        oe = nldm.out_edge(arc, edge)
        a1, a2 = (lo, hi) if oe == "rise" else (hi, lo)
        text += (f".meas tran d_{edge} trig v(in_{arc.pin}) val={h:.4g} td={t0:.6g} {edge}=1 "
                 f"targ v(out) val={h:.4g} td={t0:.6g} {oe}=1\n"
                 f".meas tran t_{edge} trig v(out) val={a1:.4g} td={t0:.6g} {oe}=1 "
                 f"targ v(out) val={a2:.4g} td={t0:.6g} {oe}=1\n")
        names[f"cell_{oe}"], names[f"{oe}_transition"] = f"d_{edge}", f"t_{edge}"
    text += f".tran {min(ramp, 1e-10) / 20:.3g} {t_end:.6g}\n.end\n"
    v = eda.parse_meas(eda.ngspice(text), list(names.values()))
    return {t: v[m] * 1e9 for t, m in names.items()}


def resim_cell(cell, lib_cells: dict, c, netlist=None, lib_name=None) -> dict:
    """lib_name: the Liberty cell when `cell` is a wrapper of it (one clkgen phase)."""
    lib_name = lib_name or cell.name
    if lib_name not in lib_cells:
        raise InputError(f"{lib_name} is not in the Liberty file")
    arcs, out = nldm.arcs_of(cell), cell.outputs[0]
    arc = next((a for a in arcs if a.when), arcs[0])       # a conditional arc where the cell has one
    groups = {t: v for (o, rel, kind, t), v in lib_cells[lib_name]["groups"].items()
              if o == out and rel == arc.key and kind in ("combinational", "timing")}
    if "cell_rise" not in groups:
        raise InputError(f"{lib_name}: Liberty has no arc {arc.pin} -> {out}")
    i, j = POINT
    idx1, idx2, _ = groups["cell_rise"]
    slew, load = idx1[i], idx2[j]
    sim = simulate_point(cell, Path(netlist or extract(cell)), c, arc, slew, load)
    rows = []
    for t in CHECKED:
        lib = groups[t][2][i][j]
        err = abs(sim[t] - lib) / abs(lib)        # a fraction of the table value
        rows.append({"table": t, "liberty_ns": lib, "sim_ns": sim[t], "err": err, "ok": err <= TOL})
    return {"cell": lib_name, "arc": f"{arc.pin}->{out}" + (f" when {arc.when}" if arc.when else ""), "slew": slew, "load": load,
            "rows": rows, "ok": all(r["ok"] for r in rows)}


def jobs_for(names) -> list:
    """(cell, netlist or None, lib cell name) per requested name; clkgen2ph_1 is re-simulated
    through its PHI1 wrapper (CLK -> PHI1, the other phase loaded) as characterization.clockcells does."""
    out = []
    for n in names or [None]:
        short = n.split("__", 1)[1] if n and "__" in n else n
        if short == "clkgen2ph_1":
            from . import clockcells
            ph = f"{clockcells.GEN}_PHI1"
            out.append((clockcells.cells()[ph], clockcells.netlists()[ph], clockcells.GEN))
        else:
            out += [(cell, None, None) for cell in select([n] if n else [])]
    return out


def resim(cells, lib_file: Path, corner: str = "tt", jobs=None) -> list:
    """cells: Cells, or (cell, netlist, lib cell name) from jobs_for()."""
    c = get_corner(corner)
    lib_cells = libformat.read_cells(lib_file)
    todo = [x if isinstance(x, tuple) else (x, None, None) for x in cells]
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(lambda x: resim_cell(x[0], lib_cells, c, x[1], x[2]), todo))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--lib", default=OUR_LIB)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        f = a.lib_dir / f"{a.lib}__{get_corner(a.corner).name}.lib"
        if not f.exists():
            raise InputError(f"{f} is missing")
        results = resim(jobs_for(a.cells), f, a.corner)
    except (InputError, eda.ToolFailed) as e:
        print(f"resim: {e}", file=sys.stderr)
        return 2
    for r in results:
        for x in r["rows"]:
            print(f"{r['cell']:28} {r['arc']:16} {x['table']:16} lib {x['liberty_ns']:.5f} sim {x['sim_ns']:.5f} "
                  f"ns  {100 * x['err']:5.1f}%  {'PASS' if x['ok'] else 'FAIL'}")
    print(f"resim: {sum(r['ok'] for r in results)}/{len(results)} cells within {TOL:.0%}")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
