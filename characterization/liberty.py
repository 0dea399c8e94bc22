"""Characterize cells at every corner of corners.py and write one Liberty per corner.

One ngspice process per cell and model section (ss_100C_1v60 and ss_n40C_1v60 share one), up to nproc at a
time; each runs all 7x7 points of every arc (see nldm.py). Results are also cached as JSON under build/char/data/<corner>/.
CLI: python -m characterization.liberty [--corners tt,ss,...] [--jobs N] [--out cells/views/lib]
     [--fresh] [--compare-to DIR] [CELL ...]
CI: --fresh --out build/char/lib --compare-to cells/views/lib (every entry of every table compared,
libformat.differences).
"""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import libformat, nldm
from .cellset import BUILD, OUR_LIB, ROOT, select, size_um
from .corners import CORNERS, corner
from .extract import extract, extract_all

LIB_DIR = ROOT / "cells" / "views" / "lib"
DATA = BUILD / "char" / "data"


def cache_path(cell, corner_name, variant="pex"):
    """variant: "pex" (Magic extraction with parasitics) or "schematic" (the kit's spice netlist)."""
    return DATA / corner_name / f"{cell.name}{'' if variant == 'pex' else '.' + variant}.json"


def save(d, variant="pex"):
    p = cache_path(d.cell, d.corner.name, variant)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(nldm.to_json(d)))


def load(cell, corner_name, netlist, variant="pex"):
    """Cached CellData if newer than its netlist, else None."""
    p = cache_path(cell, corner_name, variant)
    if p.exists() and p.stat().st_mtime >= Path(netlist).stat().st_mtime:
        return nldm.from_json(json.loads(p.read_text()))
    return None


def default_jobs():
    """One ngspice process per core this run may use. (Half the cores was faster only while idle
    OpenMP threads spun: with OMP_WAIT_POLICY=PASSIVE, tt, 13 cells on 6 cores: 25.4 s with 6 jobs,
    46.2 s with 3.)"""
    return max(1, len(os.sched_getaffinity(0)))


def run_set(cells, corners, jobs=None, fresh=False):
    """{corner: [CellData]}, and per-job seconds {(cell, corner names): s}; cached results newer than
    the netlist are reused unless fresh. Corners of one model section and supply run in one process."""
    nets = {c.name: extract(c) for c in cells}
    groups = {}
    for k in corners:
        cn = corner(k)
        groups.setdefault((cn.model, cn.vdd), []).append(cn)
    todo = [(c, tuple(g)) for g in groups.values() for c in cells]
    secs = {}

    def one(job):
        cell, cns = job
        cached = [None if fresh else load(cell, cn.name, nets[cell.name]) for cn in cns]
        if None in cached:
            t = time.time()
            cached = nldm.characterize(cell, nets[cell.name], list(cns))
            secs[(cell.name, "+".join(cn.name for cn in cns))] = time.time() - t
            for d in cached:
                save(d)
        return cached

    with ThreadPoolExecutor(max_workers=jobs or default_jobs()) as pool:
        datas = list(pool.map(one, todo))
    out = {corner(k).name: [] for k in corners}
    for (cell, cns), ds in zip(todo, datas):
        for d in ds:
            out[d.corner.name].append(d)
    return out, secs


def write(per_corner: dict, out_dir: Path, lib: str = OUR_LIB) -> list:
    out_dir.mkdir(parents=True, exist_ok=True)
    files = []
    for cname, datas in per_corner.items():
        areas = {d.cell.name: size_um(d.cell)[0] * size_um(d.cell)[1] for d in datas}
        f = out_dir / f"{lib}__{cname}.lib"
        f.write_text(libformat.library_text(CORNERS[cname], datas, areas, lib))
        files.append(f)
    return files


def times_table(secs, cells, summary, argv) -> str:
    """Markdown: seconds per (cell, process), one ngspice process per cell and model section, and the arcs per
    cell."""
    from .nldm import arcs_of
    cmd = " ".join(["python -m characterization.liberty"] + list(argv if argv is not None else sys.argv[1:]))
    cols = list(dict.fromkeys(k for _, k in secs))
    rows = [f"| {c.short} | {len(arcs_of(c))} | " + " | ".join(
        f"{secs[(c.name, k)]:.1f}" if (c.name, k) in secs else "cached" for k in cols) + " |" for c in cells]
    return "\n".join([
        "# Characterization time per cell and process", "",
        f"`{cmd}` (one ngspice process per cell and model section, the corners of one section and supply in turn: "
        "7x7 points per arc, both edges per run, an `op` per input state). Wall seconds of each process while the "
        "others ran beside it; the machine is shared, so these grow with its load.", "", summary, "",
        "| cell | arcs | " + " | ".join(cols) + " |", "|---|---|" + "---|" * len(cols), *rows, ""])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS), help="comma-separated (tt,ss,ff or full names)")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: the usable cores)")
    ap.add_argument("--out", type=Path, default=LIB_DIR)
    ap.add_argument("--lib", default=OUR_LIB, help="library name prefix of the files")
    ap.add_argument("--fresh", action="store_true", help="re-extract and re-simulate, ignore build/char/data")
    ap.add_argument("--compare-to", type=Path, help="after writing, compare with the files here (e.g. the "
                    "committed cells/views/lib): every group, attribute and table entry (libformat.differences); exit 1 on a difference")
    ap.add_argument("--times-md", type=Path, help="write the wall time per cell and corner here (a benchmark "
                    "table, e.g. reports/benchmark_char.md; with --fresh, else cached cells have no time)")
    ap.add_argument("--json", type=Path, help="with --compare-to: write the files compared and the result here")
    ap.add_argument("cells", nargs="*", help="short names (inv_1) or kit:inv_1; default all of ours")
    a = ap.parse_args(argv)
    t0, cpu0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cells = select(a.cells)
        if a.fresh:
            extract_all(cells)
        per_corner, secs = run_set(cells, [corner(k).name for k in a.corners.split(",")], a.jobs, a.fresh)
        files = write(per_corner, a.out, a.lib)
    except (InputError, eda.ToolFailed, subprocess.TimeoutExpired) as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 2
    for (cell, cn), s in sorted(secs.items()):
        print(f"{cell:28} {cn:14} {s:6.1f} s")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime
    print(f"{len(cells)} cells x {len(per_corner)} corners in {time.time() - t0:.1f} s wall, "
          f"{cpu:.1f} s CPU in tools ({a.jobs or default_jobs()} jobs; load average {os.getloadavg()[0]:.1f})")
    for f in files:
        print(f"wrote {f}")
    summary = (f"{len(cells)} cells x {len(per_corner)} corners in {time.time() - t0:.0f} s wall, {cpu:.0f} s CPU in "
               f"ngspice, {a.jobs or default_jobs()} jobs, load average {os.getloadavg()[0]:.1f} at the end")
    if a.times_md:
        a.times_md.write_text(times_table(secs, cells, summary, argv))
    if not a.compare_to:
        return 0
    rc = libformat.compare_dirs(files, a.compare_to)
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps({"files": [f.name for f in files], "cells": len(cells), "equal": rc == 0}) + "\n")
    return rc


if __name__ == "__main__":
    sys.exit(main())
