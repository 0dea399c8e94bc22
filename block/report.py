"""reports/block.md and reports/block.png from the block runs' results."""
import subprocess
from pathlib import Path

from udon_audit import kit

from . import views

REPORTS = views.ROOT / "reports"
PNG_PX = 640


def _fmt(check, *keys):
    if not check:
        return "not run"
    vals = [str(check.get(k)) for k in keys if k in check]
    return ("pass" if check["pass"] else "FAIL") + (f" ({', '.join(vals)})" if vals else "")


def write(runs, total_s, v, threads):
    lines = ["# Placed-and-routed blocks (issue 7)", "",
             f"Cells: {runs[0]['cells']}. Written by `python -m block.run --report` (`make block-signoff`); "
             f"OpenROAD {_version()}, {threads} threads on a {_cores()}-core machine, {total_s:.0f} s in all.", "",
             "| | " + " | ".join(r["design"] for r in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    pnr = [r["checks"].get("pnr", {}) for r in runs]
    rows = [("die (um)", [" x ".join(f"{d:.2f}" for d in p.get("die_um", [])) for p in pnr]),
            ("cell area (um2)", [p.get("cell_area_um2") for p in pnr]),
            ("utilisation (%)", [p.get("utilisation_pct") for p in pnr]),
            ("wirelength (um)", [p.get("wirelength_um") for p in pnr]),
            ("detailed-route DRC violations", [p.get("drt_violations") for p in pnr]),
            ("antenna violations (reported)", [p.get("antenna_violations") for p in pnr])]
    for name, key in (("Magic DRC", "magic_drc"), ("KLayout DRC (kit deck)", "klayout_drc")):
        rows.append((name, [_fmt(r["checks"].get(key), "count") for r in runs]))
    rows.append(("netgen LVS", [_fmt(r["checks"].get("lvs"), "final") for r in runs]))
    for c in ("tt", "ss"):
        rows.append((f"STA {c}: setup / hold slack (ns)",
                     [_fmt(r["checks"].get(f"sta_{c}"), "setup_slack_ns", "hold_slack_ns") for r in runs]))
    rows.append(("token walk, extracted, tt", [_fmt(r["checks"].get("sim_tt"), "summary") for r in runs]))
    for name, vals in rows:
        lines.append(f"| {name} | " + " | ".join(str(x) for x in vals) + " |")
    lines += ["", "Runtimes (s), OpenROAD steps from block/flow.tcl:", "",
              "| step | " + " | ".join(r["design"] for r in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    keys = [k for r in runs for k in list(r["checks"].get("pnr", {}).get("steps_s", {})) + list(r["steps_s"])]
    for k in dict.fromkeys(keys):
        vals = [r["checks"].get("pnr", {}).get("steps_s", {}).get(k, r["steps_s"].get(k, "")) for r in runs]
        lines.append(f"| {k} | " + " | ".join(str(x) for x in vals) + " |")
    lines += ["", "Verdict: " + ", ".join(f"{r['design']} {'PASS' if r['pass'] else 'FAIL'}" for r in runs), ""]
    (REPORTS / "block.md").write_text("\n".join(lines))
    gds = Path(runs[0]["gds"])
    if gds.exists():
        subprocess.run([kit.require_tool("klayout"), "-zz", "-r", str(Path(__file__).with_name("png.py")),
                        "-rd", f"gds={gds}", "-rd", f"lyp={v.lyp}", "-rd", f"out={REPORTS / 'block.png'}",
                        "-rd", f"px={PNG_PX}"], check=True, capture_output=True, timeout=120)


def _version():
    p = subprocess.run([kit.require_tool("openroad"), "-version"], capture_output=True, text=True)
    return p.stdout.strip()


def _cores():
    import os
    return os.cpu_count()
