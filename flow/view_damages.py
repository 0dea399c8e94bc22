"""Damaged copies of the committed timing views, each of which CI's own comparisons must catch.

A damages file (tests/fixtures/cases/c-views1/damages.json, from the issue's case) lists damages to
cells/views files: a Liberty table's entries scaled, a Liberty attribute changed, a Verilog model's specify path
delays scaled. Each is applied alone to a copy under build/cases/, then judged by the check the CI stage runs
on that kind of file:
- a Liberty file: libformat.differences against this run's fresh characterization of it (the liberty stage's
  output in --fresh, build/char/lib), which must name the damaged cell and the table or attribute;
- a Verilog file: characterization.specify against the committed Liberty, which must name the module.
The undamaged files must pass both. Exit 1 if a damage is not caught or the control fails.
CLI: python -m flow.view_damages DAMAGES.json [--fresh build/char/lib]
"""
import argparse
import json
import re
import shutil
import sys
from pathlib import Path

from characterization import libformat, specify
from udon_audit.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "cases"


def _timing_group(text, cell, pin, related):
    """(start, end) of the timing group of cell/pin with that related pin."""
    i = text.find(f'cell ("{cell}")')
    if i < 0:
        raise InputError(f"{cell} is not in the file")
    pin_at = text.index(f'pin ("{pin}")', i)
    end_pin = libformat._block(text, pin_at)
    body_start = text.index("{", pin_at) + 1
    for m in re.finditer(r"timing \(\)", text[body_start:body_start + len(end_pin)]):
        g = body_start + m.start()
        gb = libformat._block(text, g)
        if f'related_pin : "{related}"' in gb:
            return g, text.index("{", g) + 1 + len(gb)
    raise InputError(f"{cell} pin {pin} has no timing group related to {related}")


def damage_lib(text: str, d: dict) -> str:
    a, b = _timing_group(text, d["cell"], d["pin"], d["related_pin"])
    group = text[a:b]
    if "attribute" in d:
        old, new = f'{d["attribute"]} : "{d["from"]}"', f'{d["attribute"]} : "{d["to"]}"'
        if old not in group:
            raise InputError(f"{d['cell']} {d['pin']}/{d['related_pin']}: no {old}")
        return text[:a] + group.replace(old, new, 1) + text[b:]
    t = group.index(f'{d["table"]} (')
    v = group.index("values(", t)
    end = group.index(");", v)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', group[v:end])]
    entries = [(i, j) for i in range(len(rows)) for j in range(len(rows[i]))] if d["entries"] == "all" else d["entries"]
    for i, j in entries:
        rows[i][j] *= d["scale"]
    body = ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in rows)
    return text[:a] + group[:v] + "values(" + body + group[end:] + text[b:]


def damage_verilog(text: str, d: dict) -> str:
    i = text.find(f"module {d['module']} ")
    if i < 0:
        raise InputError(f"{d['module']} is not in the file")
    a, b = text.index("specify", i), text.index("endspecify", i)
    block = "\n".join(re.sub(r"\d+\.\d+", lambda m: f"{float(m.group()) * d['scale']:.4f}", ln) if "=>" in ln else ln
                      for ln in text[a:b].split("\n"))
    return text[:a] + block + text[b:]


def judge(d: dict, fresh: Path) -> list:
    """What CI's check prints for the damage applied alone (an empty list: not caught)."""
    src = ROOT / d["file"]
    work = WORK / d["id"] / "views"
    shutil.rmtree(work.parent, ignore_errors=True)
    (work / "lib").mkdir(parents=True)
    dst = work / ("lib" if src.suffix == ".lib" else "") / src.name
    if src.suffix == ".lib":
        dst.write_text(damage_lib(src.read_text(), d))
        if not (fresh / src.name).exists():
            raise InputError(f"{fresh / src.name}: no fresh characterization of {src.name} in this run")
        return libformat.differences(dst, fresh / src.name)
    dst.write_text(damage_verilog(src.read_text(), d))
    for f in (ROOT / "cells" / "views" / "lib").glob(f"{src.stem}__*.lib"):
        shutil.copy(f, work / "lib" / f.name)
    return specify.check_file(dst, work / "lib")[1]


def named(d: dict, lines: list) -> bool:
    """A line names the damaged cell (module) and the table or attribute."""
    what = d.get("table") or d.get("attribute") or "cell_"
    return any((d.get("cell") or d.get("module")) in x and what in x for x in lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("damages", type=Path)
    ap.add_argument("--fresh", type=Path, default=ROOT / "build" / "char" / "lib")
    a = ap.parse_args(argv)
    bad = 0
    try:
        damages = json.loads(a.damages.read_text())["damages"]
        if not damages:
            raise InputError(f"{a.damages}: the case holds no entry: nothing would be checked")
        files = sorted({d["file"] for d in damages})
        for f in files:        # the control: the undamaged files pass the same checks
            p = ROOT / f
            diffs = (libformat.differences(p, a.fresh / p.name) if p.suffix == ".lib" and (a.fresh / p.name).exists()
                     else ["no fresh characterization in this run"] if p.suffix == ".lib"
                     else specify.check_file(p, p.parent / "lib")[1])
            print(f"control {f}: {'pass' if not diffs else 'FAIL: ' + diffs[0]}")
            bad += bool(diffs)
        for d in damages:
            lines = judge(d, a.fresh)
            ok = bool(lines) and named(d, lines)
            print(f"damage {d['id']} ({d['file']}): {'caught: ' + lines[0] if ok else 'NOT CAUGHT' + (': ' + lines[0] if lines else '')}")
            bad += not ok
    except (InputError, OSError, ValueError, KeyError) as e:
        print(f"view_damages: {e}", file=sys.stderr)
        return 2
    print(f"view damages: {len(damages)} damages, {bad} not caught or failed controls")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
