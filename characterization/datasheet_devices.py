"""The Devices section of every datasheet, read from the cell's hand-written CDL (cells/cdl/<cell>.cdl, the
schematic LVS compares the layout with): device model, size and count, grouped by gate net.

Every datasheet writer puts `section(cell)` into its sheet; datasheet text outside the section names no
device model and no device size (`stray`), so a device statement can only come from the CDL.
CLI: python -m characterization.datasheet_devices [--check]   (rewrite, or compare, the section of every
datasheet in cells/datasheets; --check exits 1 naming each sheet that differs)
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from udon_audit.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CDL_DIR = ROOT / "cells" / "cdl"
SHEETS = ROOT / "cells" / "datasheets"
PREFIX = "sky130_fd_pr__"
BEGIN, END = "<!-- devices: from the CDL by python -m characterization.datasheet_devices -->", "<!-- /devices -->"
SPAN = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
# a device model or a device size written by hand: nfet_01v8, W 0.42, L 1, "nfet 0.42 um", "2x1.00 um", 0.65/1
STRAY = re.compile(r"[np]fet_\d|diode_\w+_\d|\b[WL] \d|\b[np]?fets? \d|\b\dx\d\.\d|\b\d\.\d+/\d")


@dataclass(frozen=True)
class Device:
    name: str
    model: str        # without sky130_fd_pr__
    nets: tuple
    params: dict


def read(cell: str, cdl_dir: Path = CDL_DIR) -> tuple:
    """(ports, devices) of subckt `cell` in its CDL (every X line inside it, of any sky130_fd_pr model)."""
    path = Path(cdl_dir) / f"{cell}.cdl"
    if not path.is_file():
        raise InputError(f"no hand-written schematic {path}")
    ports, devices, inside = None, [], False
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        tok = raw.split("*", 1)[0].split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == cell
            ports = tuple(tok[2:]) if inside else ports
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside:
            pos = [t for t in tok if "=" not in t]
            if not tok[0].upper().startswith("X") or not pos[-1].startswith(PREFIX):
                raise InputError(f"{path}:{n}: expected 'X.. nets.. {PREFIX}<model> key=value..', got '{raw}'")
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            devices.append(Device(pos[0], pos[-1][len(PREFIX):], tuple(pos[1:-1]), params))
    if ports is None:
        raise InputError(f"{path}: no .subckt {cell}")
    return ports, devices


def size(d: Device) -> str:
    p = d.params
    if "w" in p and "l" in p:
        return f"W {float(p['w']):g} / L {float(p['l']):g}"
    if "area" in p and "perim" in p:        # diodes: um2 x 1e12 and um x 1e6, as Magic writes them
        return f"area {float(p['area']) * 1e-12:g} um2, perimeter {float(p['perim']) * 1e-6:g} um"
    raise InputError(f"{d.name}: no w/l or area/perim in the CDL")


def widths(cell: str, cdl_dir: Path = CDL_DIR) -> str:
    """'0.42/0.79': nfet/pfet width of a cell whose CDL has one of each."""
    ws = {k: {float(d.params["w"]) for d in read(cell, cdl_dir)[1] if d.model.startswith(k)} for k in ("nfet", "pfet")}
    if any(len(v) != 1 for v in ws.values()):
        raise InputError(f"{cell} has not one nfet and one pfet width: {ws}")
    return "/".join(f"{ws[k].pop():.2f}" for k in ("nfet", "pfet"))


def _gate(d: Device) -> str:
    return d.nets[1] if "fet" in d.model else "-"


def section(cell: str, cdl_dir: Path = CDL_DIR) -> str:
    ports, devices = read(cell, cdl_dir)
    src = f"cells/cdl/{cell}.cdl"
    used = {n for d in devices for n in d.nets}
    idle = [p for p in ports if p not in used]
    lines = [BEGIN, "## Devices", ""]
    if not devices:
        lines.append(f"No device in {src} (the hand-written schematic LVS compares the layout with).")
    else:
        rows = {}
        for d in devices:
            rows.setdefault((d.model, size(d), _gate(d)), []).append(d.name)
        lines += [f"{len(devices)} device{'s' * (len(devices) > 1)} in {src} (the hand-written schematic LVS "
                  "compares the layout with), grouped by model, size (um) and gate net:", "",
                  "| model | size um | gate | count | instances |", "|---|---|---|---|---|"]
        lines += [f"| {m} | {s} | {g} | {len(names)} | {_names(names)} |" for (m, s, g), names in rows.items()]
    if idle and devices:
        lines += ["", f"Ports no device connects to: {', '.join(idle)}."]
    return "\n".join(lines + [END])


def _names(names):
    return " ".join(names) if len(names) <= 4 else f"{names[0]} ... {names[-1]}"


def put(text: str, cell: str, cdl_dir: Path = CDL_DIR) -> str:
    """`text` with its Devices section rewritten from the CDL (added before the first '## ' if missing)."""
    new = section(cell, cdl_dir)
    if SPAN.search(text):
        return SPAN.sub(lambda _: new, text, count=1)
    head, sep, rest = text.partition("\n## ")
    return f"{head.rstrip()}\n\n{new}\n\n## {rest}" if sep else f"{text.rstrip()}\n\n{new}\n"


def stray(text: str) -> list:
    """Device models or sizes written outside the Devices section."""
    return STRAY.findall(SPAN.sub("", text))


def problems(sheets: Path = SHEETS, cdl_dir: Path = CDL_DIR) -> list:
    """Every datasheet whose Devices section is not its CDL's, or that states devices outside it."""
    out = []
    for f in sorted(sheets.glob("*.md")):
        text = f.read_text()
        if len(SPAN.findall(text)) != 1 or put(text, f.stem, cdl_dir) != text:
            out.append(f"{f}: the Devices section is not the one of cells/cdl/{f.stem}.cdl")
        if stray(text):
            out.append(f"{f}: device model or size outside the Devices section: {', '.join(stray(text))}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare only; exit 1 naming what differs")
    ap.add_argument("--sheets", type=Path, default=SHEETS)
    a = ap.parse_args(argv)
    try:
        if not a.check:
            for f in sorted(a.sheets.glob("*.md")):
                f.write_text(put(f.read_text(), f.stem))
        bad = problems(a.sheets)
    except InputError as e:
        print(f"datasheet_devices: {e}", file=sys.stderr)
        return 2
    print("\n".join(bad) or f"every datasheet in {a.sheets} states its devices from its CDL")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
