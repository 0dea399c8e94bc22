"""Figures the README quotes, generated from the data they come from, and the check that keeps the
committed reports and datasheets equal to what their commands give.

A figure in README.md is a marked span, rewritten from committed data (reports, views, CDL, LEF):

    <!--fig NAME | ARG | ARG-->value<!--/fig-->

NAME is one of FIGURES below (e.g. `json | nrbl | corners/tt/stated/min clock height/value | g`,
`table | ppa_seq.md | dfxtp_1 vs | setup ns | ours | .2f`, `ppa_range | fo4_ps | inv_1 buf_8`).

    python -m flow.figures            rewrite the README spans, the datasheets' Devices sections and
                                      the core datasheets (from the committed Liberty and reports/ppa.json)
    python -m flow.figures --check    compare only, and run `flow.yield_reports --check` (the CI stage
                                      `figures`); exit 1 naming every figure or file that differs
"""
import argparse
import importlib.util
import json
import re
import subprocess
import sys
from functools import cached_property
from pathlib import Path

from udon_audit.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
REPORTS = ROOT / "reports"
SPAN = re.compile(r"<!--fig (.*?)-->(.*?)<!--/fig-->")     # on one line


class Data:
    """The committed data figures are made from, each read once (paths overridable for tests)."""

    def __init__(self, root: Path = ROOT):
        self.root = root

    def json(self, name):
        return json.loads((self.root / "reports" / f"{name}.json").read_text())

    @cached_property
    def lef(self):
        from udon_audit.lef import read_cell_lef
        return read_cell_lef(self.root / "cells" / "views" / "udon_sc_hd.lef")

    @cached_property
    def kit_lef(self):
        from udon_audit import kit
        from udon_audit.lef import read_cell_lef
        return read_cell_lef(kit.kit_lef())

    @cached_property
    def ppa(self):
        return {r["ours"]["cell"].split("__")[1]: r for r in self.json("ppa")}

    def table(self, report, heading):
        """Rows of the first Markdown table after the first heading line containing `heading`."""
        lines = (self.root / "reports" / report).read_text().splitlines()
        start = next((i for i, ln in enumerate(lines) if ln.startswith("#") and heading in ln), None)
        if start is None:
            raise KeyError(f"no heading with '{heading}' in reports/{report}")
        rows = []
        for ln in lines[start + 1:]:
            if ln.startswith("#"):
                break
            if ln.startswith("|"):
                rows.append([c.strip() for c in ln.strip().strip("|").split("|")])
            elif rows:
                break
        return rows


def _num(v, fmt):
    """`v` formatted; a format starting with 'neg' formats -v (a voltage below ground as mV below it)."""
    if fmt.startswith("neg"):
        return format(-float(v), fmt[3:])
    return format(float(v), fmt) if fmt else str(v)


def f_json(d, name, path, fmt=""):
    """A value of reports/<name>.json by its /-separated path."""
    v = d.json(name)
    for k in path.split("/"):
        v = v[int(k)] if isinstance(v, list) else v[k]
    return _num(v, fmt)


def f_table(d, report, heading, row, column, fmt=""):
    """A cell of a Markdown table in a report: the row whose first cell is `row` (several words: the
    first cells of the row in order), the column whose header is `column`."""
    head, _, *rows = d.table(report, heading)
    keys = row.split(" ; ")
    hit = [r for r in rows if r[:len(keys)] == keys]
    if len(hit) != 1:
        raise KeyError(f"{len(hit)} rows '{row}' in the table under '{heading}' of reports/{report}")
    return _num(hit[0][head.index(column)], fmt)


def f_const(d, module, name, key=""):
    """A constant of the code (a batch size, a spacing) as the README states it."""
    v = getattr(importlib.import_module(module), name)
    return _num(v[key] if key else v, "g")


def f_platform(d, name, attr):
    """A figure udon-audit reads from the platform's own files (udon_audit/platform.py)."""
    from udon_audit import platform
    p = platform.load(name)
    return _num(getattr(p, attr), "g")


def f_cells(d):
    """How many cells our library has (MACROs of the committed LEF)."""
    return str(len(d.lef.macros))


def _size(d, cell, kit):
    return (d.kit_lef.macros[f"sky130_fd_sc_hd__{cell}"] if kit else d.lef.macros[f"udon_sc_hd__{cell}"]).size


def f_size(d, cell, kit=""):
    """Width x height of our cell, or with `kit` of the kit cell of that name (LEF SIZE, um)."""
    return "{:.2f} x {:.2f}".format(*_size(d, cell, kit))


def f_area(d, cell, kit=""):
    w, h = _size(d, cell, kit)
    return f"{w * h:.2f}"


def f_wider(d, cells):
    """Those of `cells` wider than the kit cell of the same name (LEF SIZE), with both widths."""
    out = []
    for name, m in ((f"udon_sc_hd__{c}", d.lef.macros[f"udon_sc_hd__{c}"]) for c in _cells(cells)):
        k = d.kit_lef.macros.get(name.replace("udon_sc_hd__", "sky130_fd_sc_hd__"))
        if k and m.size[0] > k.size[0] + 1e-6:
            out.append(f"{name.split('__')[1]} ({m.size[0]:.2f} vs {k.size[0]:.2f} um)")
    return ", ".join(sorted(out))


def _devices(d, cell):
    from characterization.datasheet_devices import read
    return read(f"udon_sc_hd__{cell}", d.root / "cells" / "cdl")[1]


def f_model(d, cell, inst=""):
    """The device model of instance `inst` in the cell's CDL, or the models of all its devices."""
    devs = _devices(d, cell)
    models = sorted({x.model for x in devs if not inst or x.name == inst})
    if not models:
        raise KeyError(f"no device {inst} in {cell}'s CDL")
    return " and ".join(models)


def f_oxide(d, corner):
    """The largest gate-oxide voltage of the NRBL acceptance at a corner, and its device."""
    stress = d.json("nrbl")["corners"][corner]["stress"]
    dev, x = max(stress.items(), key=lambda kv: kv[1]["v"])
    return f"{x['v']:.2f} V ({dev})"


def f_nrbl_walks(d):
    """The corners where the NRBL acceptance's token walk passes."""
    return ", ".join(c for c, x in d.json("nrbl")["corners"].items() if x["walk"]["pass"]) or "none"


def f_widths(d, cell):
    """nfet/pfet width of a cell whose CDL has one of each (um)."""
    from characterization.datasheet_devices import widths
    return widths(f"udon_sc_hd__{cell}", d.root / "cells" / "cdl")


def f_fingers(d, cell):
    """nfets per gate net in the order the CDL has them: '4 + 14' for a two-stage buffer."""
    per = {}
    for x in _devices(d, cell):
        if x.model.startswith("nfet"):
            per[x.nets[1]] = per.get(x.nets[1], 0) + 1
    return " + ".join(map(str, per.values()))


def _pct(ours, kit):
    return 100 * (ours / kit - 1)


def f_ppa(d, cell, field, fmt=".1f"):
    """ours vs the kit cell extracted like ours, from reports/ppa.json: '134.2 vs 131.7'."""
    r = d.ppa[cell]
    return f"{format(r['ours'][field], fmt)} vs {format(r['kit_pex'][field], fmt)}"


def _cells(names):
    """Short cell names; a family name of cells/ (core, logic, ...) stands for its cells."""
    out = []
    for n in names.split():
        fam = importlib.util.find_spec(f"cells.{n}") and importlib.import_module(f"cells.{n}")
        out += [c.name.split("__")[1] for c in fam.CELLS] if fam else [n]
    return out


def f_ppa_range(d, field, cells):
    """Range of ours against the kit cell extracted like ours over `cells`, and the cell at each end."""
    pct = [(_pct(d.ppa[c]["ours"][field], d.ppa[c]["kit_pex"][field]), c) for c in _cells(cells)]
    (lo, c_lo), (hi, c_hi) = min(pct), max(pct)
    return f"{lo:+.1f} % ({c_lo}) to {hi:+.1f} % ({c_hi})"


def f_ppa_over(d, field, cells):
    """The cells among `cells` where ours is above the kit cell extracted like ours ('none' if none)."""
    over = [c for c in _cells(cells) if d.ppa[c]["ours"][field] > d.ppa[c]["kit_pex"][field]]
    return ", ".join(over) or "none"


def f_yield_avoidable(d, name):
    return str(sum(d.json(f"yield_{name}")["avoidable_single_cut"].values()))


FIGURES = {n[2:]: f for n, f in list(globals().items()) if n.startswith("f_")}   # f_json is `json`


def value(d: Data, head: str) -> str:
    name, *args = [a.strip() for a in head.split("|")]
    if name not in FIGURES:
        raise KeyError(f"unknown figure '{name}' (known: {', '.join(FIGURES)})")
    return FIGURES[name](d, *args)


def spans(text: str, d: Data):
    """(text with every span rewritten, [problem per span that differs or cannot be made])."""
    bad = []

    def one(m):
        try:
            v = value(d, m.group(1))
        except (KeyError, IndexError, ValueError, TypeError, OSError, InputError) as e:
            bad.append(f"<!--fig {m.group(1)}-->: {e}")
            return m.group(0)
        if v != m.group(2):
            bad.append(f"<!--fig {m.group(1)}-->: README has '{m.group(2)}', the data gives '{v}'")
        return f"<!--fig {m.group(1)}-->{v}<!--/fig-->"
    text = SPAN.sub(one, text)
    loose = SPAN.sub("", text).count("<!--fig") + SPAN.sub("", text).count("<!--/fig")
    return text, bad + ([f"{loose} span marks outside a whole span (a span is on one line)"] if loose else [])


def core_sheets(d: Data) -> dict:
    """{path: text} of the datasheets characterization.datasheet writes, from the committed Liberty and
    reports/ppa.json (no simulation)."""
    from characterization import datasheet
    from characterization.cellset import select
    from characterization.verilog import load_libs
    libs = load_libs(d.root / "cells" / "views" / "lib")
    return {datasheet.OUT_DIR / f"{c.name}.md": datasheet.sheet(c, libs, d.ppa[c.short]) for c in select([])}


def made(d: Data) -> dict:
    """{path: text} of every file written from committed data alone."""
    from characterization import datasheet_devices, ppa
    out = {README: spans(README.read_text(), d)[0], ppa.OUT: ppa.report(d.json("ppa")), **core_sheets(d)}
    for f in sorted(datasheet_devices.SHEETS.glob("*.md")):
        out[f] = datasheet_devices.put(out.get(f, f.read_text()), f.stem)
    return out


def check(d: Data) -> list:
    """What differs from its data: README spans, the files of made(), the datasheets' device statements."""
    from characterization import datasheet_devices
    bad = [f"README.md {m}" for m in spans(README.read_text(), d)[1]]
    bad += [f"{f.relative_to(ROOT)} is not what its writer makes of the committed data"
            for f, text in made(d).items() if f != README and f.read_text() != text]
    return bad + datasheet_devices.problems()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare only, and rerun the yield reports' commands")
    a = ap.parse_args(argv)
    d = Data()
    try:
        if not a.check:
            for f, text in made(d).items():
                f.write_text(text)
        bad = check(d)
    except (KeyError, OSError, ValueError, InputError) as e:
        bad = [f"flow.figures: {e!r}"]
    if a.check:
        rc = subprocess.run([sys.executable, "-m", "flow.yield_reports", "--check"], cwd=ROOT).returncode
        bad += [f"flow.yield_reports --check: exit {rc}"] if rc else []
    print("\n".join(bad) or "every README figure, datasheet and report is what its data gives")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
