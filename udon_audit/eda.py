"""Thin, fail-closed wrappers around Magic, KLayout DRC, netgen and ngspice.

These tools exit 0 on many failures, so every verdict here is parsed from the
tool's own report, and a missing or unreadable report is a failure, never a pass.
"""
import os
import re
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit
from .errors import InputError

MAGIC_UNIT_UM = 0.005  # magic internal unit after the kit magicrc's "scalegrid 1 2"


class ToolFailed(RuntimeError):
    """A tool ran but gave no usable report (fail closed)."""


def _run(cmd, cwd, timeout=600, env=None):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)


@dataclass
class DrcResult:
    tool: str
    count: int
    errors: list = field(default_factory=list)  # dicts: rule, box (x1,y1,x2,y2 um)

    @property
    def clean(self):
        return self.count == 0


# ---------------------------------------------------------------- Magic DRC
_MAGIC_DRC_TCL = r"""
if {$::env(FLAT_TOPS)} { gds drccheck false }
gds read $::env(GDS)
drc style drc(full)
set all [cellname list allcells]
foreach top [split $::env(TOPS)] {
  if {[lsearch $all $top] < 0} { puts "NO_CELL $top"; exit 2 }
  load $top
  select top cell
  puts "DRC_BBOX $top [box values]"
  drc check
  drc catchup
  puts "DRC_CELL $top [drc list count total]"
  foreach {msg boxes} [drc listall why] {
    foreach b $boxes { puts "DRC_BOX [join $b { }] | $msg" }
  }
}
puts "DRC_END"
exit 0
"""


def magic_drc(gds: Path, top: str, workdir: Path | None = None) -> DrcResult:
    return magic_drc_many(gds, [top], workdir)[top]


def magic_drc_many(gds: Path, tops, workdir: Path | None = None, flat=False) -> dict:
    """{top: DrcResult}: Magic full DRC of each named cell of one GDS in turn, in one process (the
    boxes in that cell's coordinates). A cell without its count line, or a run without the end
    line, fails the whole call. flat: the tops hold no subcells, so the cells read are not queued
    for DRC as they are read (gds drccheck false): each top is checked once, by its own `drc check`,
    instead of the first `drc catchup` also checking every cell of the GDS (~3 s for 25 arrays)."""
    return _magic_drc_run(gds, tops, workdir, flat)[0]


def _magic_drc_run(gds: Path, tops, workdir, flat) -> tuple:
    """(magic_drc_many's result, {top: its bounding box in um as Magic read it})."""
    kit.require_tool("magic")
    with tempfile.TemporaryDirectory(dir=workdir) as w:
        tcl = Path(w) / "drc.tcl"
        tcl.write_text(_MAGIC_DRC_TCL)
        env = _env(GDS=str(Path(gds).resolve()), TOPS=" ".join(tops), FLAT_TOPS=str(int(bool(flat))))
        p = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)], w, env=env,
                 timeout=600 + 60 * len(tops))
    out = p.stdout
    m = re.search(r"^NO_CELL (\S+)$", out, re.M)
    if m:
        raise InputError(f"cell '{m.group(1)}' not found in {gds}")
    res, cur, bbox = {}, None, {}
    for line in out.splitlines():
        if line.startswith("DRC_BBOX "):
            name, *v = line.split()[1:]
            bbox[name] = [round(float(x) * MAGIC_UNIT_UM, 6) for x in v]
        elif line.startswith("DRC_CELL "):
            name, n = line.split()[1:3]
            cur = res[name] = DrcResult("magic", int(n), [])
        elif line.startswith("DRC_BOX ") and cur is not None:
            coords, msg = line[8:].split(" | ", 1)
            cur.errors.append({"rule": msg.strip(), "box": [float(v) * MAGIC_UNIT_UM for v in coords.split()]})
    missing = [t for t in tops if t not in res]
    if missing or "DRC_END" not in out:
        raise ToolFailed(f"magic DRC gave no result for {', '.join(missing) or tops[-1]}: {p.stderr.strip()[-300:]}")
    return res, bbox


def magic_drc_batch(gds: Path, tops: dict, workdir: Path | None = None) -> dict:
    """{top: DrcResult}: magic_drc of each top cell of one GDS ({top: its bounding box, um}), tops with
    subcells too (flow.signoff_layout's test layouts over shared cell definitions), in one process, as
    magic_drc_many with flat=True: nothing is queued for DRC as it is read, and each top's own `drc check`
    rechecks the area under it in the top and in every subcell below it, so each top is checked once and
    a subcell's own errors are found as magic_drc finds them (tests/test_signoff_batch.py, damaged cells).
    Fails closed as magic_drc_many does (a cell without its count line, a run without the end line:
    ToolFailed; a cell not in the GDS: InputError), and a top whose bounding box as Magic read it is not
    the one given (a cell read empty or in part) is ToolFailed."""
    res, bbox = _magic_drc_run(gds, list(tops), workdir, True)
    for t, want in tops.items():
        got = bbox.get(t)
        if got is None or any(abs(a - b) > 1e-6 for a, b in zip(got, want)):
            raise ToolFailed(f"magic read {t} of {gds} with bounding box {got}, not {list(want)}")
    return res


# ---------------------------------------------------------------- KLayout DRC
def klayout_drc(gds: Path, top: str, workdir: Path | None = None, threads: int = 1) -> DrcResult:
    """The kit's KLayout deck with feol, beol and offgrid on (without them almost no rule runs)."""
    kit.require_tool("klayout")
    with tempfile.TemporaryDirectory(dir=workdir) as w:
        flat = _flat_copy(gds, top, Path(w) / "flat.gds")
        errors = _klayout_deck(flat, top, Path(w), threads)
    return DrcResult("klayout", len(errors), errors)


def _klayout_deck(flat: Path, top: str, w: Path, threads: int, named=False) -> list:
    """[{rule, box}] of the deck on `top` of the flat GDS `flat` (boxes in um); no report, a report that
    cannot be read, or a report on another cell (named: or on no named cell) is ToolFailed."""
    import klayout.rdb as rdb
    report = w / "drc.lyrdb"
    p = _run(["klayout", "-b", "-r", str(kit.klayout_drc_deck()),
              "-rd", f"input={flat}", "-rd", f"top_cell={top}",
              "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
              "-rd", "offgrid=1", "-rd", "floating_met=0", "-rd", f"thr={threads}"], w, env=alloc_env())
    if not report.exists() or report.stat().st_size == 0:
        raise ToolFailed(f"KLayout DRC wrote no report for {top}: {(p.stdout + p.stderr).strip()[-300:]}")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(report))
    except RuntimeError as e:
        raise ToolFailed(f"KLayout DRC report of {top} cannot be read: {str(e).splitlines()[0]}") from None
    if (db.top_cell_name or named) and db.top_cell_name != top:
        raise ToolFailed(f"KLayout DRC checked '{db.top_cell_name}', not '{top}'")
    errors = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        errors.append({"rule": cat, "box": union_box([b for b in map(_value_box, item.each_value()) if b])})
    return errors


def union_box(boxes):
    """[x1, y1, x2, y2] spanning every box (None for none): where a DRC error with several values is."""
    if not boxes:
        return None
    return [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]


@dataclass
class DrcRegion:
    """One test layout inside a batch GDS (klayout_drc_regions): the box (um, batch coordinates) that holds
    it and every error box of it, its origin (um; subtracted from the error boxes, so they come back in the
    test layout's own coordinates) and the number of shapes it holds (every layer, texts too)."""
    box: tuple
    origin: tuple
    shapes: int


def klayout_drc_regions(gds: Path, top: str, regions: dict, workdir: Path | None = None,
                        threads: int = 1) -> dict:
    """{name: DrcResult}: the kit deck (as klayout_drc) run once on `top` of a batch GDS that holds several
    test layouts apart (the caller places them beyond the reach of every rule), each error given to the
    region (DrcRegion) whose box holds all of its box. Fails closed (ToolFailed): regions that overlap, a
    region whose shape count in the GDS as read is not the one given (a test layout missing or cut), a shape
    outside every region, an error without a box or not inside exactly one region, and klayout_drc's own
    cases (no report, a report on another cell)."""
    kit.require_tool("klayout")
    names = list(regions)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            ra, rb = regions[a].box, regions[b].box
            if ra[0] < rb[2] and rb[0] < ra[2] and ra[1] < rb[3] and rb[1] < ra[3]:
                raise ToolFailed(f"KLayout DRC batch: regions {a} and {b} overlap")
    with tempfile.TemporaryDirectory(dir=workdir) as w:
        flat, shapes = _flat_copy_counted(gds, top, Path(w) / "flat.gds", regions)
        for n in names:
            if shapes[n] != regions[n].shapes:
                raise ToolFailed(f"KLayout DRC batch {gds}: region {n} holds {shapes[n]} shapes, "
                                 f"not its {regions[n].shapes}")
        errors = _klayout_deck(flat, top, Path(w), threads, named=True)
    per = {n: [] for n in names}
    for e in errors:
        b = e["box"]
        inside = [n for n in names if b and _box_in(b, regions[n].box)]
        if len(inside) != 1:
            raise ToolFailed(f"KLayout DRC error {e['rule']} at {b} lies in {len(inside)} regions of the batch")
        ox, oy = regions[inside[0]].origin
        per[inside[0]].append({"rule": e["rule"],
                               "box": [round(b[0] - ox, 6), round(b[1] - oy, 6), round(b[2] - ox, 6),
                                       round(b[3] - oy, 6)]})
    return {n: DrcResult("klayout", len(v), v) for n, v in per.items()}


def _box_in(b, r) -> bool:
    return r[0] <= b[0] and r[1] <= b[1] and b[2] <= r[2] and b[3] <= r[3]


def _flat_copy_counted(gds, top, out: Path, regions: dict) -> tuple:
    """(the flat GDS the deck reads, {region: shapes in it}): `top` of gds flattened as _flat_copy does, and
    every shape of it (texts too) counted in the region whose box holds its box; a shape in no region is
    ToolFailed."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolFailed(f"KLayout DRC batch {gds} cannot be read: {str(e).splitlines()[0]}") from None
    if not ly.has_cell(top):
        raise ToolFailed(f"KLayout DRC batch: cell '{top}' not found in {gds}")
    c = ly.cell(top)
    path = Path(gds).resolve()
    if c.child_cells():
        c.flatten(True)
        c.write(str(out))
        path = out
    count, total = {}, 0
    for li in ly.layer_indexes():
        shapes = c.shapes(li)
        total += shapes.size()
        for n, r in regions.items():
            box = db.DBox(*r.box)
            count[n] = count.get(n, 0) + sum(1 for s in shapes.each_touching(box) if box.contains(s.dbbox().p1)
                                             and box.contains(s.dbbox().p2))
    if sum(count.values()) != total:    # the boxes do not overlap: each shape is counted at most once
        raise ToolFailed(f"KLayout DRC batch {gds}: {total - sum(count.values())} shapes lie in no region")
    return path, count


def _flat_copy(gds, top, out: Path) -> Path:
    """The deck reports an error inside a subcell in that subcell's coordinates: check a flat copy
    of `top` so every box is in top-cell coordinates."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise InputError(f"cell '{top}' not found in {gds}")
    c = ly.cell(top)
    if c.child_cells() == 0:
        return Path(gds).resolve()
    c.flatten(True)
    c.write(str(out))
    return out


def _value_box(v):
    for getter in ("box", "polygon", "edge_pair", "edge", "path"):
        try:
            if getter == "box" and v.is_box():
                b = v.box()
            elif getter == "polygon" and v.is_polygon():
                b = v.polygon().bbox()
            elif getter == "edge_pair" and v.is_edge_pair():
                b = v.edge_pair().bbox()
            elif getter == "edge" and v.is_edge():
                b = v.edge().bbox()
            elif getter == "path" and v.is_path():
                b = v.path().bbox()
            else:
                continue
            return [b.left, b.bottom, b.right, b.top]
        except AttributeError:
            continue
    return None


# ---------------------------------------------------------------- Magic extraction
_MAGIC_EXT_TCL = r"""
gds read $::env(GDS)
if {[lsearch [cellname list allcells] $::env(TOP)] < 0} { puts "NO_CELL"; exit 2 }
load $::env(TOP)
select top cell
%s
puts "EXT_DONE"
exit 0
"""
_EXT_MODES = {
    "lvs": "extract no all; extract do local; extract all; ext2spice lvs; ext2spice -o $::env(OUT)",
    "rc": "extract do local; extract all; ext2spice lvs; ext2spice cthresh 0; ext2spice -o $::env(OUT)",
    # pex: R from extresist, C from the C-only netlist written first (_pex_caps)
    "pex": "extract do local; extract all; ext2spice lvs; ext2spice cthresh 0; ext2spice -o $::env(OUT_C); "
           "extresist tolerance 10; extresist all; "
           "ext2spice rthresh 0; ext2spice extresist on; ext2spice -o $::env(OUT)",
}
_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpnua]?)F?\s*$", re.I)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
_SUBNODE = re.compile(r"^(.*)\.[tn]\d+$")


def _net_of(node: str) -> str:
    """The net a node belongs to: extresist's subnodes NET.t0 / NET.n1 are NET, and Magic's generated
    name a_110_47# in the C-only netlist is a_110_47 (its subnodes a_110_47.t0) in the R+C one."""
    return _SUBNODE.sub(r"\1", node).rstrip("#")


def capacitors(text: str) -> list:
    """[(node, node, farads)] of the C cards of a netlist."""
    return [(m[1], m[2], float(m[3]) * _SCALE[m[4].lower()])
            for m in (_CAP.match(ln) for ln in re.sub(r"\n\+", " ", text).splitlines()) if m]


def net_capacitance(text: str) -> dict:
    """{net: its total capacitance (F)}, extresist's subnodes (NET.t0, NET.n1) counted as NET."""
    tot = {}
    for a, b, v in capacitors(text):
        na, nb = (_net_of(x) for x in (a, b))
        if na != nb:
            for n in (na, nb):
                tot[n] = tot.get(n, 0.0) + v
    return tot


def _pex_caps(pex: str, c_only: str, substrate: str) -> str:
    """extresist (magic 8.3.629) adds every coupling capacitance again to the substrate (magic issue
    #550): the R+C netlist keeps its R network and devices, and takes its C cards from the C-only
    netlist of the same extraction: coupling caps at the nets' names, each net's substrate cap spread
    over the net's nodes in proportion to extresist's own substrate caps there."""
    lines = re.sub(r"\n\+", " ", pex).splitlines()
    nodes = {t for ln in lines if ln[:1] in "RrXxCc" for t in ln.split()[1:4]}
    weight = {}
    for a, b, v in capacitors(pex):
        if substrate in (a, b) and a != b:
            n = b if a == substrate else a
            weight[n] = weight.get(n, 0.0) + max(v, 0.0)

    def node(net):
        subs = sorted(n for n in nodes if _net_of(n) == _net_of(net))
        if net in nodes or not subs:
            return net
        return subs[0]
    cards = []
    for a, b, v in capacitors(c_only):
        if substrate in (a, b):
            net = b if a == substrate else a
            parts = {n: w for n, w in weight.items() if _net_of(n) == _net_of(net) and w > 0} or {node(net): 1.0}
            total = sum(parts.values())
            cards += [(n, substrate, v * w / total) for n, w in sorted(parts.items())]
        else:
            cards.append((node(a), node(b), v))
    kept = [ln for ln in lines if not _CAP.match(ln)]
    end = max(i for i, ln in enumerate(kept) if ln.lower().startswith(".ends"))
    new = [f"C{i} {a} {b} {v * 1e15:.6g}f" for i, (a, b, v) in enumerate(cards)]
    return "\n".join(kept[:end] + new + kept[end:]) + "\n"


def magic_extract(gds: Path, top: str, out: Path, mode: str = "lvs") -> Path:
    """Magic's netlist of top, written to out in one step (made in a work folder, then renamed into place): a
    process reading out while another extracts the same cell sees the old or the new netlist, never a part, and
    a failed extraction leaves no file behind that passes for this one."""
    kit.require_tool("magic")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as w:
        tcl = Path(w) / "ext.tcl"
        tcl.write_text(_MAGIC_EXT_TCL % _EXT_MODES[mode].replace("; ", "\n"))
        c_only, made = Path(w) / "c_only.spice", Path(w) / "netlist.spice"
        p = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)], w,
                 env=_env(GDS=str(Path(gds).resolve()), TOP=top, OUT=str(made), OUT_C=str(c_only)))
        if "NO_CELL" in p.stdout:
            raise InputError(f"cell '{top}' not found in {gds}")
        if "EXT_DONE" not in p.stdout or not made.exists():
            raise ToolFailed(f"magic extraction failed for {top}: {p.stderr.strip()[-300:]}")
        if mode == "pex":
            ext = Path(w) / f"{top}.ext"
            sub = re.search(r'^substrate "([^"]+)"', ext.read_text(), re.M) if ext.exists() else None
            if not sub or not c_only.exists():
                raise ToolFailed(f"magic extraction of {top}: no substrate node or C-only netlist")
            made.write_text(_pex_caps(made.read_text(), c_only.read_text(), sub[1]))
        if not re.search(rf"^\.subckt {re.escape(top)}\b", made.read_text(), re.M):
            raise ToolFailed(f"magic extraction of {top} has no .subckt {top}")
        part = out.with_name(f".{out.name}.{os.getpid()}.{threading.get_ident()}")
        shutil.copyfile(made, part)
        os.replace(part, out)
    return out


_MAGIC_EXT_MANY_TCL = r"""
gds read $::env(GDS)
set all [cellname list allcells]
foreach top [split $::env(TOPS)] {
  if {[lsearch $all $top] < 0} { puts "NO_CELL $top"; exit 2 }
}
foreach top [split $::env(TOPS)] {
  load $top
  select top cell
  %s
  puts "EXT_DONE $top"
}
puts "EXT_END"
exit 0
"""


def magic_extract_many(gds: Path, tops, outdir: Path, mode: str = "lvs") -> dict:
    """{top: netlist}: magic_extract of each named cell of one GDS in turn, in one process (one `gds read`),
    with magic_extract's commands (modes lvs and rc; pex has a second netlist per cell, use magic_extract),
    each netlist made in a work folder and, once every cell is done, renamed into outdir/<top>.<mode>.spice
    as magic_extract does. A cell without its done line or its .subckt, or a run without the end line, fails
    the whole call (ToolFailed) and writes nothing; a cell not in the GDS is an InputError."""
    if mode not in ("lvs", "rc"):
        raise ValueError(f"magic_extract_many: mode {mode!r} (lvs or rc)")
    kit.require_tool("magic")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    cmds = _EXT_MODES[mode].replace("$::env(OUT)", "$::env(MADE)/$top.spice").replace("; ", "\n  ")
    with tempfile.TemporaryDirectory() as w:
        tcl, made = Path(w) / "ext.tcl", Path(w) / "made"
        made.mkdir()
        tcl.write_text(_MAGIC_EXT_MANY_TCL % cmds)
        p = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)], w,
                 env=_env(GDS=str(Path(gds).resolve()), TOPS=" ".join(tops), MADE=str(made)),
                 timeout=600 + 60 * len(tops))
        m = re.search(r"^NO_CELL (\S+)$", p.stdout, re.M)
        if m:
            raise InputError(f"cell '{m.group(1)}' not found in {gds}")
        done = set(re.findall(r"^EXT_DONE (\S+)$", p.stdout, re.M))
        nets = {t: made / f"{t}.spice" for t in tops}
        bad = [t for t in tops if t not in done or not nets[t].exists()
               or not re.search(rf"^\.subckt {re.escape(t)}\b", nets[t].read_text(), re.M)]
        if bad or "EXT_END" not in p.stdout:
            raise ToolFailed(f"magic extraction gave no netlist for {', '.join(bad) or tops[-1]}: "
                             f"{p.stderr.strip()[-300:]}")
        outs = {}
        for t in tops:
            outs[t] = outdir / f"{t}.{mode}.spice"
            part = outs[t].with_name(f".{outs[t].name}.{os.getpid()}.{threading.get_ident()}")
            shutil.copyfile(nets[t], part)
            os.replace(part, outs[t])
    return outs


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """Port order of .subckt CELL (joins '+' continuation lines)."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise InputError(f".subckt {cell} not found in {spice}")
    return [t for t in m.group(1).split() if "=" not in t]


def subckt_devices(spice: Path, cell: str) -> list[str]:
    """Element lines (devices, R, C, instances) of .subckt CELL, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise InputError(f".subckt {cell} not found in {spice}")
    return [ln for ln in m.group(1).splitlines() if ln.strip() and not ln.lstrip().startswith(("*", "."))]


# ---------------------------------------------------------------- netgen LVS
@dataclass
class LvsResult:
    match: bool
    final: str
    report: str


def netgen_lvs(layout_spice: Path, layout_cell: str, ref_spice: Path, ref_cell: str) -> LvsResult:
    """netgen with the kit's setup; the verdict is lvs_verdict's (netgen exits 0 either way)."""
    kit.require_tool("netgen")
    with tempfile.TemporaryDirectory() as w:
        out = Path(w) / "lvs.out"
        p = _run(["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_cell}",
                  f"{Path(ref_spice).resolve()} {ref_cell}", str(kit.netgen_setup()), str(out)], w)
        if not out.exists():
            raise ToolFailed(f"netgen wrote no report: {(p.stdout + p.stderr).strip()[-300:]}")
        text = out.read_text()
    ok, final = lvs_verdict(text)
    return LvsResult(ok, final, text)


# a subcircuit's clean match: unique, or with symmetries (parallel fingers of a multi-finger cell are
# interchangeable); "... with property errors." and every other result line are not
_CLEAN_MATCH = re.compile(r"Netlists match (uniquely|with \d+ symmetr(y|ies))\.")


def lvs_verdict(text: str) -> tuple:
    """(match, what) from a netgen report. Match only when the one final result is 'Circuits match uniquely.',
    every subcircuit compared says 'Netlists match uniquely.' (or '... with N symmetries.') and no line names a
    property error. A hierarchical
    report puts a subcell's W/L error only in that subcell's block ('Netlists match uniquely with property
    errors.') and after the final result ('The following cells had property errors:'); a flat one adds
    'Property errors were found.'. A subcircuit matched with symmetries (a multi-finger cell's parallel fingers)
    is clean. `what` names the final result and every subcircuit that is not clean."""
    finals = re.findall(r"^Final result: (.*)$", text, re.M)
    final = finals[-1].strip() if finals else "no final result"
    bad, circuit = [], "?"
    for line in text.splitlines():
        m = re.match(r"^Circuit 1: (\S+)\s*\|", line)
        if m:
            circuit = m.group(1)
        elif line.startswith("Netlists ") and not _CLEAN_MATCH.fullmatch(line.strip()):
            bad.append(f"{circuit}: {line.strip()}")
    tail = text.split("The following cells had property errors:", 1)
    if len(tail) == 2:
        cells = []
        for line in tail[1].lstrip("\n").splitlines():      # the names follow, one per indented line
            if not re.match(r"^\s+\S+\s*$", line):
                break
            cells.append(line.strip())
        bad.append(f"property errors in {' '.join(cells) or 'cells netgen did not name'}")
    elif re.search(r"property error", text, re.I) and not bad:
        bad.append("property errors")
    n_compared = len(re.findall(r"^Netlists ", text, re.M))
    ok = len(finals) == 1 and final == "Circuits match uniquely." and not bad and n_compared > 0
    what = final if ok else "; ".join([final] + bad + ([] if n_compared else ["no subcircuit compared"]))
    return ok, what


# ---------------------------------------------------------------- ngspice
def ngspice(deck_text: str, workdir: Path | None = None, timeout: int = 900) -> str:
    """Run a deck in batch mode with the kit's spinit beside it; return stdout (the caller parses it)."""
    kit.require_tool("ngspice")
    with tempfile.TemporaryDirectory(dir=workdir) as w:
        shutil.copy(kit.spinit(), Path(w) / ".spiceinit")
        (Path(w) / "tb.spice").write_text(deck_text)
        # one OpenMP thread, sleeping when idle: callers run ngspice processes in parallel themselves
        # (spinning OpenMP threads of two processes on 2 cores slowed each one >6x)
        p = _run(["ngspice", "-b", "tb.spice"], w, timeout=timeout, env=_env(OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE"))
    return p.stdout + "\n" + p.stderr


def parse_meas(log: str, names) -> dict:
    """Values of .meas results; a missing or failed measure raises (fail closed)."""
    found, failed = _meas_index(log)
    vals = {}
    for n in names:
        v = found.get(n.lower())
        if v is None or n.lower() in failed:
            raise ToolFailed(f"ngspice measure '{n}' failed or missing")
        vals[n] = v
    return vals


@lru_cache(maxsize=8)
def _meas_index(log: str) -> tuple:
    """({name: first value}, {names on a line that says failed}), lower case, from one pass over the log (a
    characterization log holds thousands of measures: a search per name took minutes of Python per cell)."""
    found, failed = {}, set()
    for m in re.finditer(r"^[ \t]*(\w+)[ \t]*=[ \t]*([-+0-9.eE]+)", log, re.M):
        found.setdefault(m.group(1).lower(), m.group(2))
    for m in re.finditer(r"^[ \t]*(\w+)\b.*failed", log, re.M | re.I):
        failed.add(m.group(1).lower())
    return {k: float(v) for k, v in found.items() if _is_float(v)}, failed


def _is_float(v: str) -> bool:
    try:
        float(v)
        return True
    except ValueError:
        return False


@lru_cache(maxsize=1)
def _jemalloc():
    import ctypes.util
    return ctypes.util.find_library("jemalloc")       # Debian's libjemalloc2: "libjemalloc.so.2", else None


def alloc_env(**kw):
    """The environment for OpenROAD and KLayout runs: jemalloc preloaded where it is installed (Debian's
    libjemalloc2), else glibc's per-thread cache raised (tcache_count). Both tools spend much of their time
    in malloc/free (OpenROAD pin access ~45 % in glibc's): a 25-cell chunk of the kit took 8 s with
    jemalloc, 8.5 s with the larger tcache, 12.5-16.6 s with neither; the KLayout deck on 49 arrays 11-12 s
    against 14 s. The allocator changes only the time: the same access points and DRC reports, line for
    line."""
    import os
    lib = _jemalloc()
    if lib:
        return _env(LD_PRELOAD=" ".join(p for p in (lib, os.environ.get("LD_PRELOAD", "")) if p), **kw)
    tun = os.environ.get("GLIBC_TUNABLES", "")
    return _env(GLIBC_TUNABLES=":".join(t for t in (tun, "glibc.malloc.tcache_count=65535") if t), **kw)


def _env(**kw):
    import os
    e = dict(os.environ)
    e.update(kw)
    return e
