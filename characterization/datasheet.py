"""cells/datasheets/<cell>.md: function, size, pins, drive, delay/energy table, comparison with the kit cell.

Reads the committed Liberty files (cells/views/lib), the PPA comparison (reports/ppa.json, made by
characterization.ppa; run here for a cell it lacks) and the cell's CDL (the Devices section).
CLI: python -m characterization.datasheet [--lib-dir cells/views/lib] [CELL ...]
"""
import argparse
import json
import sys
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import datasheet_devices, ppa
from .cellset import ROOT, select, size_um
from .libformat import liberty_function
from .nldm import arcs_of
from .verilog import load_libs

OUT_DIR = ROOT / "cells" / "datasheets"
SLEW_I = 2                 # 0.053 ns input slew
LOAD_J = (0, 2, 4, 6)
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def max_load(arc: dict) -> float:
    """The largest load (pF) of an arc's tables as read back from the Liberty (libformat.read_cells)."""
    return max(arc["cell_rise"][1])


def sheet(cell, libs: dict, cmp: dict) -> str:
    w, h = size_um(cell)
    tt = libs["tt_025C_1v80"][cell.name]
    out = cell.outputs[0]
    arcs = arcs_of(cell)
    o, k, p = cmp["ours"], cmp["kit"], cmp["kit_pex"]
    kit_name = cell.kit_equivalent
    lines = [f"# {cell.name}\n",
             f"**Function:** `{out} = {cell.function}` (Liberty `{liberty_function(cell.function)}`)  ",
             f"**Size:** {w:.2f} x {h:.2f} um = {w * h:.4f} um2 ({round(w / 0.46)} unithd sites)  ",
             f"**Drive:** {cell.drive}x; max load {max_load(tt['arcs'][arcs[0].key]):.4f} pF; "
             f"FO4 delay {o['fo4_ps']:.1f} ps at tt  ",
             f"**Kit cell of the same function and drive:** {kit_name}\n",
             datasheet_devices.section(cell.name) + "\n", "## Pins\n", "| pin | direction | capacitance (tt) |", "|---|---|---|"]
    lines += [f"| {pin} | input | {tt['pins'][pin] * 1e3:.2f} fF |" for pin in cell.inputs]
    lines += [f"| {out} | output | - |", "| VPWR, VGND | power, ground | - |", "| VPB, VNB | nwell, pwell bias | - |", ""]
    lines += ["## Delay and energy\n",
              f"Input slew {tt['arcs'][arcs[0].key]['cell_rise'][0][SLEW_I]:.4f}"
              " ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.\n"]
    for arc in arcs:
        when = f" when {arc.when}" if arc.when else ""
        lines += [f"Arc {arc.pin} -> {out}{when}\n", "| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | "
                  "energy rise fJ | energy fall fJ |", "|---|---|---|---|---|---|---|---|"]
        for cn in CORNERS:
            if cn not in libs:
                continue
            a = libs[cn][cell.name]["arcs"][arc.key]
            for j in LOAD_J:
                v = {t: a[t][2][SLEW_I][j] * 1e3 for t in
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
                lines.append(f"| {cn} | {a['cell_rise'][1][j]:.4f} | {v['cell_rise']:.1f} | {v['cell_fall']:.1f} | "
                             f"{v['rise_transition']:.1f} | {v['fall_transition']:.1f} | {v['rise_power']:.2f} | "
                             f"{v['fall_power']:.2f} |")
        lines.append("")
    lines += [f"Leakage (tt, mean over input states): {tt['leakage']:.4f} nW\n",
              "## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)\n",
              "| | ours | kit (its spice netlist) | kit (pex, as ours) |", "|---|---|---|---|",
              f"| area um2 | {o['area_um2']:.2f} | {k['area_um2']:.2f} | {p['area_um2']:.2f} |",
              f"| input cap fF | {o['cin_ff']:.2f} | {k['cin_ff']:.2f} | {p['cin_ff']:.2f} |",
              f"| FO4 delay ps | {o['fo4_ps']:.1f} | {k['fo4_ps']:.1f} | {p['fo4_ps']:.1f} |",
              f"| energy/transition fJ | {o['energy_fj']:.2f} | {k['energy_fj']:.2f} | {p['energy_fj']:.2f} |",
              f"| leakage nW | {o['leak_nw']:.4f} | {k['leak_nw']:.4f} | {p['leak_nw']:.4f} |", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--out-dir", type=Path, default=OUT_DIR)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        cells = select(a.cells)
        libs = load_libs(a.lib_dir)
        rows = json.loads(ppa.JSON.read_text()) if ppa.JSON.exists() else []
        by = {r["ours"]["cell"]: r for r in rows}
        missing = [c for c in cells if c.name not in by]
        if missing:
            by.update({r["ours"]["cell"]: r for r in ppa.compare(missing)})
        a.out_dir.mkdir(parents=True, exist_ok=True)
        for c in cells:
            if c.name not in libs["tt_025C_1v80"]:
                raise InputError(f"{c.name} is not in the tt Liberty")
            f = a.out_dir / f"{c.name}.md"
            f.write_text(sheet(c, libs, by[c.name]))
            print(f"wrote {f}")
    except (InputError, eda.ToolFailed) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
