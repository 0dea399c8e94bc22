"""Every path delay of every committed Verilog model against the Liberty it is said to come from.

A specify path `[if (C)] (IN +=> OUT) = (r_min:r_typ:r_max, f_min:f_typ:f_max);` (or an edge path
`(posedge IN => (OUT +: D))`) of a cell in cells/views/<family>.v must be, to the digits written, the
cell_rise / cell_fall entry of OUT's timing group related to IN (with `when` C) in <family>__<corner>.lib at
min:typ:max = ff_n40C_1v95 : tt_025C_1v80 : ss_100C_1v60: entry (3, 3) of a 7x7 table (the point the writers
use), the value of a scalar one; its polarity (+, -, none) must be the group's timing_sense. A path whose
group or table the Liberty lacks is a difference. (The sequential timing checks are held to the Liberty by
characterization.seqverilog.)
CLI: python -m characterization.specify [--views cells/views] [FILE.v ...]   (exit 1 on a difference)
"""
import argparse
import re
import sys
from pathlib import Path

from udon_audit.errors import InputError
from udon_audit.liberty import read_tree

from .cellset import ROOT

VIEWS = ROOT / "cells" / "views"
ORDER = ("ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60")     # min : typ : max
POINT = (3, 3)
SENSE = {"+": "positive_unate", "-": "negative_unate"}
_MODULE = re.compile(r"^module\s+(\w+)(.*?)^endmodule", re.S | re.M)
_PATH = re.compile(r"^\s*(?:if\s*\((?P<cond>[^)]*)\)\s*)?\((?:(?P<edge>posedge|negedge)\s+)?(?P<inp>\w+)\s*"
                   r"(?P<pol>[+-]?)=>\s*\(?(?P<out>\w+)[^=]*=\s*\((?P<delays>[^;]*)\)\s*;", re.M)


def paths(text: str) -> list:
    """(module, condition, edge, input, polarity, output, [[r_min, r_typ, r_max], [f_...]] as strings)."""
    out = []
    for m in _MODULE.finditer(text):
        block = re.search(r"specify(.*?)endspecify", m.group(2), re.S)
        for p in _PATH.finditer(block.group(1) if block else ""):
            delays = [d.strip().split(":") for d in p["delays"].split(",")]
            out.append((m.group(1), (p["cond"] or "").strip(), p["edge"] or "", p["inp"], p["pol"], p["out"], delays))
    return out


def _cells(lib: Path) -> dict:
    return {c.args[0]: c for g in read_tree(lib).groups for c in g.groups if c.kind == "cell" and c.args}


def _entry(cell, out, inp, cond, edge, table):
    """(value, timing_sense) of `table` in the one timing group of pin `out` related to `inp` (with `when` cond;
    an edge path not in a group of the other edge) that has it; None if none or several do."""
    pin = next((p for p in cell.groups if p.kind == "pin" and p.args == (out,)), None)
    other = {"posedge": "falling_edge", "negedge": "rising_edge"}.get(edge)
    found = [(t, x) for t in (pin.groups if pin else []) if t.kind == "timing" and t.attr("related_pin") == inp
             and (t.attr("when") or "") == cond and t.attr("timing_type") != other
             for x in t.groups if x.kind == table]
    if len(found) != 1:
        return None
    t, x = found[0]
    vals = [float(v) for a in dict(x.complex)["values"] for v in a.replace("\\", "").split(",") if v.strip()]
    return (vals[0] if len(vals) == 1 else vals[POINT[0] * 7 + POINT[1]]), t.attr("timing_sense")


def check_file(vfile: Path, lib_dir: Path) -> tuple:
    """(number of paths, differences) of one Verilog file against its family's Liberty files."""
    family = vfile.stem
    libs = {}
    for k in ORDER:
        f = lib_dir / f"{family}__{k}.lib"
        if not f.exists():
            raise InputError(f"{f}: missing (the Liberty of {vfile.name}'s path delays)")
        libs[k] = _cells(f)
    found, bad = paths(vfile.read_text()), []
    for mod, cond, edge, inp, pol, out, delays in found:
        where = f"{vfile.name} {mod}: ({'if (' + cond + ') ' if cond else ''}{edge + ' ' if edge else ''}{inp} {pol}=> {out})"
        if len(delays) not in (1, 2) or any(len(d) != 3 for d in delays):
            bad.append(f"{where}: not (rise min:typ:max, fall min:typ:max) or one min:typ:max")
            continue
        for i, corner in enumerate(ORDER):
            cell = libs[corner].get(mod)
            if cell is None:
                bad.append(f"{where}: {mod} is not in {family}__{corner}.lib")
                break
            tables = ("cell_rise", "cell_fall")
            got = {t: _entry(cell, out, inp, cond, edge, t) for t in tables}
            if len(delays) == 1:          # one delay for every transition: each table the Liberty has
                got = {t: v for t, v in got.items() if v is not None} or {"cell_rise or cell_fall": None}
                pairs = [(t, delays[0]) for t in got]
            else:
                pairs = list(zip(tables, delays))
            for table, d in pairs:
                text, lib = d[i].strip(), got[table]
                digits = len(text.split(".")[1]) if "." in text else 0
                if lib is None:
                    bad.append(f"{where}: {table} {text} at {corner}, but {family}__{corner}.lib has no single "
                               f"{table} of {out} related to {inp}{' when ' + cond if cond else ''}")
                    continue
                if pol and lib[1] != SENSE[pol]:
                    bad.append(f"{where}: polarity {pol} but timing_sense {lib[1]} in {family}__{corner}.lib")
                if abs(float(text) - lib[0]) > 0.5 * 10 ** -digits + 1e-12:
                    bad.append(f"{where}: {table} {text} at {corner}, Liberty {lib[0]:.6g}")
    return len(found), bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--views", type=Path, default=VIEWS, help="folder of the .v files and lib/")
    ap.add_argument("files", nargs="*", type=Path, help="Verilog files (default: every .v in --views)")
    a = ap.parse_args(argv)
    files = a.files or sorted(a.views.glob("*.v"))
    total, bad = 0, []
    try:
        for f in files:
            n, b = check_file(f, a.views / "lib")
            total, bad = total + n, bad + b
            print(f"{f.name}: {n} path delays, {len(b)} differ from the Liberty")
    except (InputError, OSError) as e:
        print(f"specify: {e}", file=sys.stderr)
        return 2
    for x in bad:
        print(f"DIFF {x}")
    print(f"{'FAIL' if bad else 'PASS'}: {total} specify path delays of {len(files)} files against their Liberty, "
          f"{len(bad)} differ")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
