"""The measurements that reports/unmet.tsv names: each takes the run's Context and the row's arguments and
returns (value, text). Sources: JSON a CI stage wrote under build/ in this run (older than
Context.since counts as missing), committed reports, the committed views, and short live runs (yosys).
NoData when the source is missing: a row whose data this run did not make is a wrong row."""
import functools
import json
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path


class NoData(Exception):
    pass


@dataclass
class Context:
    root: Path
    since: float | None = None      # files under build/ must be at least this new (epoch s)

    def json(self, rel: str) -> dict:
        return json.loads(self.text(rel))

    def text(self, rel: str) -> str:
        p = self.root / rel
        if not p.is_file():
            raise NoData(f"{rel} is missing")
        if self.since and rel.startswith("build/") and p.stat().st_mtime < self.since:
            raise NoData(f"{rel} was not written in this run")
        return p.read_text()


def _get(d, *keys):
    try:
        for k in keys:
            d = d[k]
    except (KeyError, IndexError, TypeError):
        raise NoData("no " + "/".join(map(str, keys))) from None
    return d


# ------------------------------------------------------------------ NRBL (build/ci/nrbl: the nrbl stage)
NRBL = "build/ci/nrbl/nrbl.json"


def nrbl_oxide_v(ctx, corner, device):
    v = _get(ctx.json(NRBL), "corners", corner, "stress", device, "v")
    return v, f"{v:.2f} V"


def nrbl_oxide_over_v(ctx, corner):
    """The largest gate-oxide voltage over its model's rating, of any NRBL device at a corner."""
    st = _get(ctx.json(NRBL), "corners", corner, "stress")
    dev, s = max(st.items(), key=lambda kv: kv[1]["v"] - kv[1]["rating"])
    over = s["v"] - s["rating"]
    return over, f"{over:+.3f} V ({dev}: {s['v']:.3f} V, rating {s['rating']:g} V)"


def nrbl_min_vclk(ctx, corner):
    v = _get(ctx.json(NRBL), "corners", corner, "min_clock_height", "min_vclk")
    return v, f"{v:.3f} V"


def nrbl_max_clock_mhz(ctx, corner):
    c = _get(ctx.json(NRBL), "corners", corner)
    nom = _get(c, "nominal")
    period_ns = 2 * (_get(c, "min_phase", "min_th_s") * 1e9 + 2 * nom["tr_ns"] + nom["gap_ns"])
    return 1e3 / period_ns, f"{1e3 / period_ns:.2f} MHz (period {period_ns / 1e3:.2f} us)"


def nrbl_corners_missing(ctx, *corners):
    have = _get(ctx.json(NRBL), "corners")
    miss = [c for c in corners if c not in have]
    return len(miss), f"{len(corners) - len(miss)} of {len(corners)}" + (f" (no {' '.join(miss)})" if miss else "")


def nrbl_liberty_missing(ctx):
    """Corners where liberty_nrbl wrote no Liberty because the register does not walk (liberty stage)."""
    d = ctx.json("build/ci/nrbl_liberty.json")
    bad = [c for c, r in d.items() if not r["walks"]]
    return len(bad), f"{len(d) - len(bad)} of {len(d)} corners" + "".join(
        f"; {c}: {d[c]['why'][:90]}" for c in bad)


def routed_walk_missing(ctx, *corners):
    checks = _get(ctx.json("build/block/nrbl32/ours/result.json"), "checks")
    ok = [c for c in corners if checks.get(f"sim_{c}", {}).get("pass")]
    return len(corners) - len(ok), f"walks at {' '.join(ok) or 'none'} of {' '.join(corners)}"


# ------------------------------------------------------------------ cells against the kit
@functools.lru_cache(maxsize=4)
def _lef(path: Path):
    from udon_audit.lef import read_lef
    return read_lef(path)


def _lef_area(lef: Path, cell: str) -> float:
    m = _lef(lef).macros.get(cell)
    if m is None or not m.size:
        raise NoData(f"{cell} is not in {lef}")
    return m.size[0] * m.size[1]


def area_over_kit_um2(ctx, cell):
    from udon_audit import kit
    ours = _lef_area(ctx.root / "cells/views/udon_sc_hd.lef", f"udon_sc_hd__{cell}")
    theirs = _lef_area(kit.kit_lef(), f"sky130_fd_sc_hd__{cell}")
    return ours - theirs, f"{ours:.2f} vs kit {theirs:.2f} um2"


def _ppa_kit_pex(ctx, cell, col):
    """A kit pex figure from reports/ppa.md (the kit does not change; ours is measured in this run)."""
    for ln in ctx.text("reports/ppa.md").splitlines():
        f = [x.strip() for x in ln.strip("|").split("|")]
        if f[0] == cell:
            return float(f[col])
    raise NoData(f"{cell} is not in reports/ppa.md")


def _fo4_ours(ctx, cell):
    """FO4 delay and energy of our cell on its first arc (A, A1, A0; a conditional arc where the pin has
    them) from the committed tt Liberty, which the liberty stage compares with a fresh characterization
    in this run (build/ci/liberty.json must be from this run)."""
    from characterization import libformat, nldm, ppa
    from characterization.cellset import select
    ctx.json("build/ci/liberty.json")                          # NoData unless this run checked the file
    (c,) = select([cell])
    ref = libformat.read_cells(ctx.root / "cells/views/lib/udon_sc_hd__tt_025C_1v80.lib").get(c.name)
    if ref is None:
        raise NoData(f"{c.name} is not in the committed tt Liberty")
    key = next(k for k in ref["arcs"] if k.split(" when ")[0] == c.inputs[0])
    tables = {t: v[2] for t, v in ref["arcs"][key].items()}
    slews, loads = ref["arcs"][key]["cell_rise"][:2]
    cap = ref["pins"][c.inputs[0]]
    arc = nldm.Arc(c.inputs[0], {}, "", tables, {"rise": cap, "fall": cap})
    return ppa.fo4(nldm.CellData(c, None, tuple(slews), tuple(loads), [arc], {(): ref["leakage"]}))


def fo4_over_kit_pex_pct(ctx, cell):
    ours, kit = _fo4_ours(ctx, cell)["fo4_ps"], _ppa_kit_pex(ctx, cell, 5)
    return 100 * (ours / kit - 1), f"{ours:.1f} vs kit pex {kit:.1f} ps ({100 * (ours / kit - 1):+.1f} %)"


def energy_over_kit_pex_fj(ctx, cell):
    ours, kit = _fo4_ours(ctx, cell)["energy_fj"], _ppa_kit_pex(ctx, cell, 9)
    return ours - kit, f"{ours:.2f} vs kit pex {kit:.2f} fJ"


def _clock_pair(ctx, cell, rise, fall, who, col):
    """Mean of a rise/fall figure at the clocking datasheet point: ours from this run (liberty stage), the
    kit's from its row `who` ("kit": its spice netlist, "kit pex": extracted like ours) of
    reports/ppa_clocking.md, column col ("rise / fall")."""
    from characterization import clockcells, nldm
    d = nldm.from_json(ctx.json(f"build/char/clocking/tt_025C_1v80/udon_sc_hd__{cell}.json"))
    f = clockcells.figures(d)
    for ln in ctx.text("reports/ppa_clocking.md").splitlines():
        c = [x.strip() for x in ln.strip("|").split("|")]
        if c[:2] == [cell, who]:
            return (f[rise] + f[fall]) / 2, sum(map(float, c[col].split("/"))) / 2
    raise NoData(f"{cell} {who} row is not in reports/ppa_clocking.md")


def clock_delay_over_kit_ps(ctx, cell):
    """Mean rise/fall delay at the clocking datasheet point against the kit's spice netlist."""
    ours, kit = _clock_pair(ctx, cell, "cell_rise", "cell_fall", "kit", 3)
    return ours - kit, f"{ours:.1f} vs kit {kit:.1f} ps"


def clock_energy_over_kit_pex_fj(ctx, cell):
    """Mean rise/fall internal energy at the clocking datasheet point against the kit's GDS extracted like ours."""
    ours, kit = _clock_pair(ctx, cell, "rise_power", "fall_power", "kit pex", 6)
    return ours - kit, f"{ours:.1f} vs kit pex {kit:.1f} fJ"


# ------------------------------------------------------------------ the library and the checker
def cells_missing(ctx, *names):
    from cells import catalog
    miss = [n for n in names if f"udon_sc_hd__{n}" not in catalog.CELLS]
    return len(miss), f"{len(names) - len(miss)} of {len(names)} in udon_sc_hd"


def ci_missing(ctx, *modules):
    """Commands no CI stage runs (flow/ci.py STAGES): 1 per module missing."""
    from flow.ci import STAGES
    text = " ".join(" ".join(cmd) for _, cmd, _ in STAGES)
    miss = [m for m in modules if f"-m {m}" not in text]
    return len(miss), ("not run by CI: " + ", ".join(miss)) if miss else "all run by CI"


def files_missing(ctx, *rels):
    miss = [r for r in rels if not (ctx.root / r).is_file()]
    return len(miss), f"{len(rels) - len(miss)} of {len(rels)} present" + (f" (no {', '.join(miss)})" if miss else "")


def kit_check_seconds(ctx, cores=8):
    """Wall time of the committed whole-kit run (reports/kit_check.json: the whole command); a run on fewer
    jobs than the goal's cores does not count as meeting it."""
    s = _get(ctx.json("reports/kit_check.json"), "summary")
    text = f"{s['seconds']:.0f} s with --jobs {s['jobs']} ({s['cells']} cells)"
    if s["jobs"] < int(cores):
        return float("inf"), text + f", not on {cores} cores"
    return s["seconds"], text


def kit_rule_findings(ctx, rule):
    n = _get(ctx.json("reports/kit_check.json"), "summary", "rules").get(rule, 0)
    return n, f"{n} findings"


def hs_cells_unchecked(ctx):
    from udon_audit import kit
    total = len(_lef(kit.platform_dir("sky130hs") / "lef/sky130_fd_sc_hs_merged.lef").macros)
    p = ctx.root / "reports/kit_check_hs.json"
    done = json.loads(p.read_text())["summary"]["cells"] if p.is_file() else 0
    return total - done, f"{done} of {total} checked"


def yosys_unmapped(ctx, design):
    """Cells of $FLOW_HOME/designs/src/DESIGN that yosys leaves unmapped with udon_sc_hd's tt Liberty alone
    (synth; dfflibmap on its sequential file, abc on its core file); all of them when a mapping pass fails."""
    from udon_audit import kit
    lib = ctx.root / "cells/views/lib/udon_sc_hd__tt_025C_1v80.lib"
    seq = ctx.root / "cells/views/lib/udon_sc_hd_seq__tt_025C_1v80.lib"
    src = kit.flow_home() / "designs/src" / design
    reads = "".join(f"read_verilog {f}\n" for f in sorted(src.glob("*.v")))
    with tempfile.TemporaryDirectory() as w:
        (Path(w) / "map.ys").write_text(f"{reads}synth -top {design} -flatten\ntee -o {w}/pre.txt stat\n"
                                        f"dfflibmap -liberty {seq}\nabc -liberty {lib}\ntee -o {w}/post.txt stat\n")
        subprocess.run([kit.require_tool("yosys"), "-q", f"{w}/map.ys"], capture_output=True, timeout=300)
        mapped = (Path(w) / "post.txt").exists()
        stat = Path(w) / ("post.txt" if mapped else "pre.txt")
        if not stat.exists():
            raise NoData(f"yosys did not synthesize {design}")
        cells = re.findall(r"^\s+(\d+)\s+(\S+)\s*$", stat.read_text(), re.M)
    n = sum(int(k) for k, c in cells if c.startswith("$_"))
    total = sum(int(k) for k, c in cells if c.startswith(("$_", "udon_sc_hd__")))
    return n, f"{n} of {total} cells unmapped" + ("" if mapped else " (a mapping pass failed)")


# ------------------------------------------------------------------ real block (build/realblock: the realblock stage)
def realblock_steps_failed(ctx, design, platform):
    """Steps of block.realblock (ORFS, DRC x2, LVS, STA per corner, GLS, PNG) not passed; a step not run counts."""
    from block.realblock import STEPS
    r = ctx.json(f"build/realblock/{design}/{platform}/result.json")
    bad = [s for s in STEPS if not r["checks"].get(s, {}).get("pass")]
    why = r["checks"].get(bad[0], {}).get("error", "not run") if bad else ""
    return len(bad), f"{len(STEPS) - len(bad)} of {len(STEPS)} steps pass" + (f"; {bad[0]}: {why[:90]}" if bad else "")


def realblock_kept_out(ctx):
    """Our cells the udon_sc_hd platform keeps out of the flow: measured in this run (block/realblock_access.py:
    pin access, metal under the PDN via stacks) or the detailed router does not finish around them
    (platform unroutable.mk)."""
    from block import realblock_views
    d = ctx.json("build/realblock/views/no_access.json")
    why = {c: "; ".join(p) for c, p in d.items() if p}
    for c in realblock_views.unroutable():
        why.setdefault(c, "detailed route does not finish")
    return len(why), f"{len(why)} of {len(d)} cells: " + ", ".join(
        f"{c.split('__')[1]} ({w})" for c, w in sorted(why.items()))


MEASURES = {f.__name__: f for f in (
    nrbl_oxide_v, nrbl_oxide_over_v, nrbl_min_vclk, nrbl_max_clock_mhz, nrbl_corners_missing, nrbl_liberty_missing,
    routed_walk_missing, area_over_kit_um2, fo4_over_kit_pex_pct, energy_over_kit_pex_fj, clock_delay_over_kit_ps,
    clock_energy_over_kit_pex_fj,
    cells_missing, ci_missing, files_missing, kit_check_seconds, kit_rule_findings, hs_cells_unchecked, yosys_unmapped,
    realblock_steps_failed, realblock_kept_out)}
