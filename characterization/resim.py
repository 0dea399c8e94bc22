"""Re-simulate table points of one arc per cell and compare with the committed Liberty.

Each cell's first arc (its first conditional arc, if it has one: xor2, mux2 S) is re-run at the table's middle
(slew index 3, load index 3) and at two points of its corners and edges (OFF, taken in turn from cell to cell, so
that each is sampled on several cells) in a fresh ngspice process with a plain deck of its own (.tran and .meas,
one copy of the cell per point, no .control/alter loop: an independent check of the characterization bench, same
models and netlist); cell_rise, cell_fall, rise_transition and fall_transition must each land within TOL of the
Liberty table value.
--points FILE re-simulates the table entries a JSON file lists ({"points": [{"lib", "cell", "arc": "A->X", "table",
"index": [i, j]}, ...]}, as tests/fixtures/cases/c-libpoints1/points.json) and holds each to TOL.
CLI: python -m characterization.resim [--corner tt] [--lib-dir cells/views/lib] [--lib NAME] [--points FILE] [CELL ...]
(exit 1 on failure)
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
# corners and edges, in pairs of like windows (a deck runs at its finest point's step to its longest point's end)
OFF = (((0, 0), (6, 0)), ((5, 1), (3, 0)), ((6, 6), (0, 6)), ((1, 5), (3, 6)), ((0, 3), (6, 3)))
CHECKED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def simulate_points(cell, netlist: Path, c, arc, points) -> list:
    """Delays and transitions (ns) of one arc at each (slew_ns, load_pf, edge_ns) of points, from one plain deck:
    one copy of the cell per point, each with its own supply, input ramp and load, one .tran for all. The step:
    a twentieth of the fastest output edge expected (edge_ns: the table's shorter transition there; a linear
    input needs no fine steps, its corners are breakpoints), at most 5 ps, at least 0.25 ps."""
    vdd = c.vdd
    ports = bench.ports_of(netlist, cell.name)
    h, lo, hi = vdd / 2, bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
    text = bench.header(c, f"resim {cell.name}") + f".include \"{netlist.resolve()}\"\n"
    names, t_stop, step = [], 0.0, 5e-12
    for k, (slew_ns, load_pf, edge_ns) in enumerate(points):
        slew = slew_ns * 1e-9
        _, t_fall, t_end = nldm.timing(cell, slew, load_pf * 1e-12)
        t_stop, step = max(t_stop, t_end), min(step, max(edge_ns * 1e-9 / 20, 0.25e-12))
        pins = {p: f"in{k}_{p}" for p in cell.inputs}
        text += (f"Vd{k} vd{k} 0 {vdd:g}\n" + bench.instance(f"dut{k}", cell.name, ports, {**pins, cell.outputs[0]: f"out{k}"},
                                                         vdd=f"vd{k}") + f"CL{k} out{k} 0 {load_pf}p\n")
        for p in cell.inputs:
            src = bench.ramp([(nldm.T_RISE, slew, vdd), (t_fall, slew, 0)], vdd) if p == arc.pin else f"{vdd * arc.side[p]:g}"
            text += f"V{k}{p} in{k}_{p} 0 {src}\n"
        got = {}
        for edge, t0 in (("rise", nldm.T_RISE), ("fall", t_fall)):
            oe = nldm.out_edge(arc, edge)
            a1, a2 = (lo, hi) if oe == "rise" else (hi, lo)
            text += (f".meas tran d{k}_{edge} trig v(in{k}_{arc.pin}) val={h:.4g} td={t0:.6g} {edge}=1 "
                     f"targ v(out{k}) val={h:.4g} td={t0:.6g} {oe}=1\n"
                     f".meas tran t{k}_{edge} trig v(out{k}) val={a1:.4g} td={t0:.6g} {oe}=1 "
                     f"targ v(out{k}) val={a2:.4g} td={t0:.6g} {oe}=1\n")
            got[f"cell_{oe}"], got[f"{oe}_transition"] = f"d{k}_{edge}", f"t{k}_{edge}"
        names.append(got)
    text += f".tran {step:.3g} {t_stop:.6g}\n.end\n"
    v = eda.parse_meas(eda.ngspice(text, timeout=nldm.TIMEOUT), [m for got in names for m in got.values()])
    return [{t: v[m] * 1e9 for t, m in got.items()} for got in names]


def simulate_point(cell, netlist: Path, c, arc, slew_ns: float, load_pf: float, edge_ns: float = 0.005) -> dict:
    return simulate_points(cell, netlist, c, arc, [(slew_ns, load_pf, edge_ns)])[0]


def points_for(k: int) -> list:
    """The middle and a pair of corner/edge points for the k-th cell."""
    return [POINT, *OFF[k % len(OFF)]]


def resim_cell(cell, lib_cells: dict, c, netlist=None, lib_name=None, points=(POINT,), pin=None, by_row=False) -> dict:
    """lib_name: the Liberty cell when `cell` is a wrapper of it (one clkgen phase); points: (slew, load)
    indices, in one deck (by_row: one deck per slew index); pin: the arc of this input (default: the first
    conditional arc, else the first)."""
    lib_name = lib_name or cell.name
    if lib_name not in lib_cells:
        raise InputError(f"{lib_name} is not in the Liberty file")
    arcs, out = nldm.arcs_of(cell), cell.outputs[0]
    arc = next((a for a in arcs if a.pin == pin), None) if pin else next((a for a in arcs if a.when), arcs[0])
    if arc is None:
        raise InputError(f"{lib_name} has no input {pin}")
    groups = {t: v for (o, rel, kind, t), v in lib_cells[lib_name]["groups"].items()
              if o == out and rel == arc.key and kind in ("combinational", "timing")}
    if "cell_rise" not in groups:
        raise InputError(f"{lib_name}: Liberty has no arc {arc.pin} -> {out}")
    idx1, idx2, _ = groups["cell_rise"]
    net = Path(netlist or extract(cell))
    decks = [points] if not by_row else [[p for p in points if p[0] == i] for i in sorted({p[0] for p in points})]
    edge = lambda i, j: min(groups["rise_transition"][2][i][j], groups["fall_transition"][2][i][j])
    sims = [x for d in decks for x in simulate_points(cell, net, c, arc, [(idx1[i], idx2[j], edge(i, j)) for i, j in d])]
    points = [p for d in decks for p in d]
    rows = []
    for (i, j), sim in zip(points, sims):
        for t in CHECKED:
            lib = groups[t][2][i][j]
            err = abs(sim[t] - lib) / abs(lib)        # a fraction of the table value
            rows.append({"table": t, "point": [i, j], "liberty_ns": lib, "sim_ns": sim[t], "err": err, "ok": err <= TOL})
    return {"cell": lib_name, "arc": f"{arc.pin}->{out}" + (f" when {arc.when}" if arc.when else ""),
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


def resim(cells, lib_file: Path, corner: str = "tt", jobs=None, every=False) -> list:
    """cells: Cells, or (cell, netlist, lib cell name) from jobs_for(); the k-th at points_for(k), or
    with every at all 49 points (one deck per slew)."""
    c = get_corner(corner)
    lib_cells = libformat.read_cells(lib_file)
    todo = [x if isinstance(x, tuple) else (x, None, None) for x in cells]
    every_point = [(i, j) for i in range(7) for j in range(7)]
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(lambda k: resim_cell(todo[k][0], lib_cells, c, todo[k][1], todo[k][2],
                                                  every_point if every else points_for(k), by_row=every),
                             range(len(todo))))


def resim_listed(path: Path, lib_dir: Path, jobs=None) -> list:
    """The entries a points file lists, grouped one deck per (Liberty file, cell, arc); each result row carries
    the listed table."""
    import json
    from .corners import CORNERS
    try:
        listed = json.loads(Path(path).read_text())["points"]
    except (OSError, ValueError, KeyError) as e:
        raise InputError(f"{path}: not a points file ({e})")
    if not listed:
        raise InputError(f"{path}: the point list holds no entry")
    groups = {}
    for p in listed:
        groups.setdefault((p["lib"], p["cell"], p["arc"]), []).append(p)

    def one(key):
        lib, cell_name, arc = key
        corner = next((k for k in CORNERS if lib.endswith(f"__{k}.lib")), None)
        if corner is None or not (lib_dir / lib).exists():
            raise InputError(f"{path}: {lib} is not a Liberty file of {lib_dir}")
        (cell,) = select([cell_name])
        pts = sorted({tuple(p["index"]) for p in groups[key]})
        r = resim_cell(cell, libformat.read_cells(lib_dir / lib), get_corner(corner), points=pts, pin=arc.split("->")[0])
        tables = {(tuple(p["index"]), p["table"]) for p in groups[key]}
        r["rows"] = [x for x in r["rows"] if (tuple(x["point"]), x["table"]) in tables]
        r["ok"], r["lib"] = all(x["ok"] for x in r["rows"]), lib
        return r
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(one, groups))


def summary_md(results, a, argv) -> str:
    """Per table kind: entries, the largest deviation and where, entries beyond 2 % and beyond TOL."""
    rows = [(r["cell"], x) for r in results for x in r["rows"]]
    out = [f"# Liberty entries against an independent plain deck at {get_corner(a.corner).name}", "",
           f"`python -m characterization.resim {' '.join(argv if argv is not None else sys.argv[1:])}`: each cell's "
           "resim arc (see characterization/resim.py) at every listed point, re-simulated with one cell copy per point "
           "in a plain .tran deck (not the characterization bench), same netlist and model file; deviation = "
           "|Liberty - sim| / Liberty.", "",
           "| table | entries | largest deviation | where | beyond 2 % | beyond 10 % |", "|---|---|---|---|---|---|"]
    for t in CHECKED:
        xs = [(c, x) for c, x in rows if x["table"] == t]
        if not xs:
            continue
        c, w = max(xs, key=lambda cx: cx[1]["err"])
        out.append(f"| {t} | {len(xs)} | {100 * w['err']:.2f} % | {c.replace(OUR_LIB + '__', '')} {tuple(w['point'])} | "
                   f"{sum(x['err'] > 0.02 for _, x in xs)} | {sum(not x['ok'] for _, x in xs)} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--lib", default=OUR_LIB)
    ap.add_argument("--points", type=Path, help="re-simulate the entries this JSON file lists")
    ap.add_argument("--every", action="store_true", help="all 49 points of each cell's arc (a report, not CI)")
    ap.add_argument("--md", type=Path, help="write a Markdown summary here (with --every: reports/resim_every_<corner>.md)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        if a.points:
            results = resim_listed(a.points, a.lib_dir)
        else:
            f = a.lib_dir / f"{a.lib}__{get_corner(a.corner).name}.lib"
            if not f.exists():
                raise InputError(f"{f} is missing")
            results = resim(jobs_for(a.cells), f, a.corner, every=a.every)
    except (InputError, eda.ToolFailed) as e:
        print(f"resim: {e}", file=sys.stderr)
        return 2
    for r in results:
        for x in r["rows"]:
            print(f"{r.get('lib', '')} {r['cell']:28} {r['arc']:16} {x['table']:16} {str(tuple(x['point'])):7} lib "
                  f"{x['liberty_ns']:.5f} sim {x['sim_ns']:.5f} ns  {100 * x['err']:5.1f}%  {'PASS' if x['ok'] else 'FAIL'}")
    n = sum(len(r["rows"]) for r in results)
    if a.md:
        a.md.write_text(summary_md(results, a, argv))
    print(f"resim: {sum(x['ok'] for r in results for x in r['rows'])}/{n} table entries of {len(results)} arcs within "
          f"{TOL:.0%}")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
