"""Liberty of the sequential cells: cells/views/lib/udon_sc_hd_seq__<corner>.lib, one per corner of
characterization/corners.py, from characterization.seqchar (kit-shaped: ff/latch groups, clock pins,
setup/hold/recovery/removal vio_3_3_1 tables, min_pulse_width constraint_3_0_1, CK->Q del_1_7_7).
Committed == fresh: libformat.compare_dirs (every group, attribute and table entry, named by its cell, pin,
group and attribute). --seed-from starts each constraint search from the bracket of the value in those files
(characterization.seqchar.seeds_from).
CLI: python -m characterization.seqlib [--netlist cdl|pex] [--corners ...] [--out DIR] [--fresh]
                                       [--seed-from DIR] [--compare-to DIR] [--jobs N]
     python -m characterization.seqlib --check     # = --fresh --seed-from cells/views/lib --compare-to
                                                   #   cells/views/lib --out build/char/lib
"""
import argparse
import re
import sys
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import libformat, seqchar
from .cellset import BUILD, OUR_LIB, ROOT, size_um
from .corners import CORNERS
from .seqcells import Seq, default_source, described, in_catalog, select, source_of
from .seqtests import GLITCH

LIB = f"{OUR_LIB}_seq"
LIB_DIR = ROOT / "cells" / "views" / "lib"
TEMPLATES = '''    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
'''
I = " " * 8


def _n(x):
    return libformat._n(x)


def _tab(name, template, idx1, rows, ind, idx2=None):
    body = (", \\\n".join(f'{ind}    "' + ", ".join(_n(v) for v in r) + '"' for r in rows) if idx2 is not None
            else f'{ind}    "' + ", ".join(_n(v) for v in rows) + '"')
    return (f'{ind}{name} ("{template}") {{\n{ind}    index_1("{", ".join(_n(s) for s in idx1)}");\n'
            + (f'{ind}    index_2("{", ".join(_n(s) for s in idx2)}");\n' if idx2 is not None else "")
            + f"{ind}    values({body.lstrip()});\n{ind}}}\n")


def area_um2(s: Seq) -> tuple:
    """(area, how): the committed LEF once the cell is drawn, else the generator's narrowest unrouted
    column order (an estimate until the lead's generator draws the cell)."""
    if in_catalog(s):
        w, h = size_um(s.cell())
        return w * h, "LEF"
    from cells import generator
    from cells.netlist import read
    sub = read(s.name)
    w = min(generator.layout(sub, q, 0)[0].width for q in generator.orders(sub))
    return w / 1000 * 2.72, "estimate: generator's narrowest unrouted order"


def _constraint_timing(d, key, ind):
    pin, rel, ttype, _ = key.split("|")
    tabs = {k.split("|")[3]: v for k, v in d["constraints"].items() if k.split("|")[:3] == [pin, rel, ttype]}
    cs = d["constr_slews"]
    out = [f"{ind}timing () {{\n"]
    for t in sorted(tabs):
        if ttype == "min_pulse_width":
            out.append(_tab(t, "constraint_3_0_1", cs, tabs[t], ind + "    "))
        else:
            out.append(_tab(t, "vio_3_3_1", cs, tabs[t], ind + "    ", cs))
    if ttype == "min_pulse_width":
        out.append(f'{ind}    related_output_pin : "Q";\n')
    out.append(f'{ind}    related_pin : "{rel}";\n{ind}    timing_type : "{ttype}";\n'
               f"{ind}    violation_delay_degrade_pct : 10.000000000;\n{ind}}}\n")
    return "".join(out)


def _input_pin(s: Seq, d, pin):
    cap = d["caps"][pin]
    ind = I + "    "
    out = [f'{I}pin ("{pin}") {{\n{ind}capacitance : {_n((cap["rise"] + cap["fall"]) / 2)};\n'
           f'{ind}clock : "{"true" if pin == s.clock else "false"}";\n{ind}direction : "input";\n'
           f'{ind}fall_capacitance : {_n(cap["fall"])};\n']
    if pin == s.clock:
        out.append(f"{ind}internal_power () {{\n")
        for t in ("fall_power", "rise_power"):
            out.append(_tab(t, "power_inputs_1", d["slews"], d["clock_power"][t], ind + "    "))
        out.append(f"{ind}}}\n")
    out.append(f'{ind}max_transition : 1.5000000000;\n{ind}related_ground_pin : "VGND";\n'
               f'{ind}related_power_pin : "VPWR";\n{ind}rise_capacitance : {_n(cap["rise"])};\n')
    done = set()
    for key in sorted(d["constraints"]):
        p, rel, ttype, _ = key.split("|")
        if p == pin and (rel, ttype) not in done:
            done.add((rel, ttype))
            out.append(_constraint_timing(d, key, ind))
    out.append(f"{I}}}\n")
    return "".join(out)


def _output_pin(s: Seq, d):
    ind, i2 = I + "    ", I + "        "
    out = [f'{I}pin ("Q") {{\n{ind}direction : "output";\n{ind}function : "IQ";\n']
    for a in d["arcs"]:
        out.append(f"{ind}internal_power () {{\n")
        for t in ("fall_power", "rise_power"):
            if t in a["tables"]:
                out.append(_tab(t, "power_outputs_1", d["slews"], a["tables"][t], i2, d["loads"]))
        out.append(f'{i2}related_pin : "{a["related"]}";\n{ind}}}\n')
    max_tr = libformat.max_transition(a["tables"][t] for a in d["arcs"]
                                      for t in ("rise_transition", "fall_transition") if t in a["tables"])
    max_cap = libformat.max_capacitance(d["loads"])
    out.append(f"{ind}max_capacitance : {_n(max_cap)};\n{ind}max_transition : {_n(max_tr)};\n"
               f'{ind}power_down_function : "(!VPWR + VGND)";\n{ind}related_ground_pin : "VGND";\n'
               f'{ind}related_power_pin : "VPWR";\n')
    for a in d["arcs"]:
        out.append(f"{ind}timing () {{\n")
        for t in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
            if t in a["tables"]:
                out.append(_tab(t, libformat.DEL_TEMPLATE, d["slews"], a["tables"][t], i2, d["loads"]))
        out.append(f'{i2}related_pin : "{a["related"]}";\n{i2}timing_sense : "{a["sense"]}";\n'
                   f'{i2}timing_type : "{a["type"]}";\n{ind}}}\n')
    out.append(f"{I}}}\n")
    return "".join(out)


def state_group(s: Seq) -> str:
    ind = I + "    "
    if s.latch:
        return f'{I}latch ("IQ","IQ_N") {{\n{ind}data_in : "D";\n{ind}enable : "{s.clock}";\n{I}}}\n'
    clear = f'{ind}clear : "!{s.reset}";\n' if s.reset else ""
    return (f'{I}ff ("IQ","IQ_N") {{\n{clear}{ind}clocked_on : "{s.clock}";\n'
            f'{ind}next_state : "{s.next_state}";\n{I}}}\n')


def cell_group(s: Seq, d: dict, area: tuple) -> str:
    out = [f'    cell ("{s.name}") {{\n']
    for x in sorted(d["leakage"], key=lambda x: sorted(x["state"].items()), reverse=True):
        when = "&".join(("" if v else "!") + p for p, v in x["state"].items())
        out.append(f'{I}leakage_power () {{\n{I}    value : {_n(x["nw"])};\n{I}    when : "{when}";\n{I}}}\n')
    out.append(f"{I}area : {_n(area[0])};\n")
    if area[1] != "LEF":
        out.append(f"{I}/* area {area[1]} */\n")
    out.append(f'{I}cell_footprint : "{re.sub(r"_[0-9]+$", "", s.name)}";\n'
               f"{I}cell_leakage_power : {_n(sum(x['nw'] for x in d['leakage']) / len(d['leakage']))};\n")
    out.append(state_group(s) + libformat._PG)
    out += [_input_pin(s, d, p) for p in sorted(s.inputs)]
    out.append(_output_pin(s, d) + "    }\n\n")
    return "".join(out)


def library_text(corner_name: str, cells, datas: dict, areas: dict, source: str) -> str:
    c = CORNERS[corner_name]
    head = libformat.header(f"{LIB}__{corner_name}", c)
    on = "; ".join(f"{s.short} on {described(source_of(s, source))}" for s in cells)
    note = (f"    /* characterization.seqchar: {on}"
            f"; constraints: CK->Q pushed out by 10 %, or Q within {GLITCH:.0%} of VDD where it must hold */\n")
    return (head + TEMPLATES + note + "\n"
            + "".join(cell_group(s, datas[(s.short, corner_name)], areas[s.short]) for s in cells) + "}\n")


def _seed_groups(seed_dir: Path, corners) -> dict:
    """{(cell, corner): read_cells "groups"} of the Liberty files in seed_dir (a missing file seeds nothing)."""
    out = {}
    for k in corners:
        f = seed_dir / f"{LIB}__{seqchar.get_corner(k).name}.lib"
        if f.exists():
            out.update({(n, seqchar.get_corner(k).name): c["groups"] for n, c in libformat.read_cells(f).items()})
    return out


def write(cells, corners, source, out_dir: Path, jobs=None, fresh=False, seed_dir=None) -> list:
    seeds = _seed_groups(seed_dir, corners) if seed_dir else None
    datas = seqchar.run_set(cells, corners, source, jobs, fresh, seeds)
    print(seqchar.summary(datas), flush=True)
    areas = {s.short: area_um2(s) for s in cells}
    out_dir.mkdir(parents=True, exist_ok=True)
    files = []
    for k in corners:
        name = CORNERS[k].name if k in CORNERS else seqchar.get_corner(k).name
        f = out_dir / f"{LIB}__{name}.lib"
        f.write_text(library_text(name, cells, datas, areas, source))
        files.append(f)
    return files


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", choices=["cdl", "pex"])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", type=Path, default=LIB_DIR)
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--fresh", action="store_true")
    ap.add_argument("--compare-to", type=Path)
    ap.add_argument("--seed-from", type=Path)
    ap.add_argument("--check", action="store_true", help="CI: fresh, seeded from and compared to the committed files")
    a = ap.parse_args(argv)
    if a.check:
        a.fresh, a.seed_from, a.compare_to, a.out = True, LIB_DIR, LIB_DIR, BUILD / "char" / "lib"
    try:
        cells = select()
        src = a.netlist or default_source(cells)
        files = write(cells, a.corners.split(","), src, a.out, a.jobs, a.fresh, a.seed_from)
    except (InputError, eda.ToolFailed) as e:
        print(f"seqlib: {e}", file=sys.stderr)
        return 2
    for f in files:
        print(f"wrote {f} ({src})")
    return libformat.compare_dirs(files, a.compare_to) if a.compare_to else 0


if __name__ == "__main__":
    sys.exit(main())
