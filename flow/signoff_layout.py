"""Layout sign-off of udon_sc_hd cells: DRC (Magic full + kit KLayout deck) between kit taps and on an
abutment array (double-height cells: flow.signoff_double's arrays on two unit rows), LVS (Magic extraction + netgen against cells/cdl), XOR against every kit cell of the
same width.

    python -m flow.signoff_layout [CELL ...] [--gds GDS] [--work DIR] [-j N] [--json OUT]

The tools run in batches of many test layouts (see 'batches' below), N batches at a time; each batch's end is
a line on stderr. Prints a table; exits 1 on any failure (a batch without a full report too: one line, no
JSON), 2 on bad input.
"""
import argparse
import sys
import time
from pathlib import Path

from udon_audit import eda, kit, layers
from udon_audit.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CDL_DIR = ROOT / "cells" / "cdl"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_INV = "sky130_fd_sc_hd__inv_1"
XOR_LAYERS = {"diff": layers.DIFF, "poly": layers.POLY, "li1": layers.LI1, "met1": layers.MET1}
ROW = 2720


def _kit_layout():
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(kit.kit_gds()))
    return ly


_KIT = {}


def kit_layout():
    if "ly" not in _KIT:
        _KIT["ly"] = _kit_layout()
    return _KIT["ly"]


def _width(layout, cell):
    """Cell width in dbu from the prBoundary (ours, 235/4) or areaid.sc (kit, 81/4)."""
    for lay in (layers.PR_BOUNDARY, layers.AREAID_SC):
        li = layout.find_layer(*lay)
        if li is not None and not cell.bbox_per_layer(li).empty():
            return cell.bbox_per_layer(li).width()
    raise InputError(f"cell {cell.name} has no prBoundary 235/4 or areaid.sc 81/4")


def _height(layout, cell):
    """Cell height in nm from the prBoundary (235/4)."""
    li = layout.find_layer(*layers.PR_BOUNDARY)
    if li is None or cell.bbox_per_layer(li).empty():
        raise InputError(f"cell {cell.name} has no prBoundary 235/4")
    return round(cell.bbox_per_layer(li).height() * layout.dbu * 1000)


def array_gds(gds: Path, cell: str, out: Path, kind: str) -> str:
    """Write a test object around `cell` of gds: kind 'taps' (tap|cell|tap) or 'abut' (a row of
    abutting pairs between taps, see place(), with a second row flipped MX above sharing VPWR).
    A double-height (5.44 um) cell gets flow.signoff_double's objects. Returns the top cell name."""
    import klayout.db as db
    src = _read_lib(gds, [cell])
    ly = db.Layout()
    ly.dbu = 0.001
    top = place(ly, copy_cells(ly, src, [cell]), cell, kind)
    out.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return top.name


def _read_lib(gds: Path, cells):
    import klayout.db as db
    src = db.Layout()
    try:
        src.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"cannot read {gds}: {str(e).splitlines()[0]}") from None
    for cell in cells:
        if not src.has_cell(cell):
            raise InputError(f"cell '{cell}' not found in {gds}")
    return src


def copy_cells(ly, src, cells) -> dict:
    """{name: Cell of ly}: each of cells copied from src with its subcells (a subcell two cells share is
    copied once), and the kit's tap cell and inv_1, each once."""
    import klayout.db as db
    out = {n: ly.create_cell(n) for n in cells}
    cm = db.CellMapping()
    cm.for_multi_cells_full(ly, [out[n].cell_index() for n in cells], src, [src.cell(n).cell_index() for n in cells])
    ly.copy_tree_shapes(src, cm)
    kl = kit_layout()
    for n in (TAP, KIT_INV):
        out[n] = ly.create_cell(n)
        out[n].copy_tree(kl.cell(n))
    return out


def place(ly, cells: dict, cell: str, kind: str):
    """The top cell `<kind>_<cell>` of ly, built over cells (copy_cells): kind 'taps' (tap|cell|tap) or 'abut'.
    A one-row cell's abut: a row of abutting pairs between taps, with a second row flipped MX above sharing
    VPWR; a double-height (5.44 um) cell gets flow.signoff_double's objects."""
    import klayout.db as db
    h = _height(ly, cells[cell])
    if h == 2 * ROW:
        from . import signoff_double
        return signoff_double.place(ly, cells, cell, kind)
    if h != ROW:
        raise InputError(f"cell '{cell}' is {h / 1000:.3f} um high: neither one row (2.72) nor two (5.44)")
    w = {n: _width(ly, c) for n, c in cells.items() if n in (cell, TAP, KIT_INV)}
    if kind == "taps":
        row = [(TAP, False), (cell, False), (TAP, False)]
        rows = [0]
    else:
        # pairs between taps (so every diffusion stays within the latch-up distance of a tap):
        # C|C, C|C(MY), C(MY)|C, kit inv_1|C, C|kit inv_1
        pairs = [((cell, False), (cell, False)), ((cell, False), (cell, True)), ((cell, True), (cell, False)),
                 ((KIT_INV, False), (cell, False)), ((cell, False), (KIT_INV, False))]
        row = [(TAP, False)] + [c for p in pairs for c in (*p, (TAP, False))]
        rows = [0, 1]
    top = ly.create_cell(f"{kind}_{cell}")
    for r in rows:
        x = 0
        for n, my in row:
            c = cells[n].cell_index()
            if r == 0:
                t = db.Trans(db.Trans.M90, x + w[n], 0) if my else db.Trans(x, 0)
            else:     # flipped row above: mirror about x, shares the VPWR rail
                t = db.Trans(db.Trans.R180, x + w[n], 2 * ROW) if my else db.Trans(db.Trans.M0, x, 2 * ROW)
            top.insert(db.CellInstArray(c, t))
            x += w[n]
    return top


def _drc(gds, top):
    m = eda.magic_drc(gds, top)
    k = eda.klayout_drc(gds, top)
    return {"magic": m.count, "klayout": k.count,
            "rules": sorted({e["rule"] for e in m.errors + k.errors})}


def drc_between_taps(cell, gds: Path, work: Path):
    out = work / f"taps_{cell}.gds"
    return _drc(out, array_gds(gds, cell, out, "taps"))


def drc_abutment_array(cell, gds: Path, work: Path):
    out = work / f"abut_{cell}.gds"
    return _drc(out, array_gds(gds, cell, out, "abut"))


def lvs(cell, gds: Path, work: Path, cdl_dir: Path = CDL_DIR):
    """netgen LVS of the Magic extraction against the hand-written CDL, and the CDL's port order: netgen pairs
    pins by name, so a .subckt line with two ports swapped would pass it, while a netlist that instantiates
    the cell by position would then drive its input and read its output."""
    cdl = cdl_of(cell, cdl_dir)
    return lvs_of(cell, eda.magic_extract(gds, cell, work / f"{cell}.lvs.spice", mode="lvs"), cdl)


def cdl_of(cell, cdl_dir: Path = CDL_DIR) -> Path:
    cdl = cdl_dir / f"{cell}.cdl"
    if not cdl.exists():
        raise InputError(f"no hand-written schematic {cdl}")
    return cdl


def lvs_of(cell, ext: Path, cdl: Path):
    """lvs()'s verdict on the extracted netlist ext."""
    ports = eda.subckt_ports(ext, cell)
    order = port_order(cell, cdl)
    if not eda.subckt_devices(cdl, cell):   # netgen checks nothing without devices ("Not checked")
        devs = eda.subckt_devices(ext, cell)
        same = sorted(ports) == sorted(eda.subckt_ports(cdl, cell))
        final = f"no device: extracted {len(devs)} devices, ports {' '.join(ports)}"
        return {"match": same and not devs and not order, "final": "; ".join([final, *order]), "ports": ports}
    r = eda.netgen_lvs(ext, cell, cdl, cell)
    return {"match": r.match and not order, "final": "; ".join([r.final, *order]), "ports": ports}


def port_order(cell, cdl: Path) -> list:
    """What is wrong with the CDL's port order against the cell's declared one (cells.spec CellSpec.ports):
    the .subckt line, and the '* Ports:' comment where the file has one. [] when both hold it."""
    from cells import catalog
    if cell not in catalog.CELLS:
        raise InputError(f"{cell} is not a cell of the catalog: no declared port order")
    want = list(catalog.CELLS[cell].ports)
    got = eda.subckt_ports(cdl, cell)
    out = [] if got == want else [f"port order: .subckt lists {' '.join(got)}, declared {' '.join(want)}"]
    for line in cdl.read_text().splitlines():
        if line.startswith("* Ports:") and line.split()[2:] != want:
            out.append(f"port order: '* Ports:' lists {' '.join(line.split()[2:])}, declared {' '.join(want)}")
    return out


def xor_vs_kit(cell, gds: Path):
    """Compare diff/poly/li1/met1 with every kit cell of the same width: each must differ.
    frame_only: the cell is, on every layer it or our row frame holds, exactly our generator's bare row frame
    (cells.draw.frame: rails with their mcons, nwell, implants, hvtp, npc, boundary) of its width: our fill
    cells. On the compared layers such a cell holds the rails alone and equals the kit's fill of its width
    (the hd row fixes them); it copies nothing, and it still differs from the kit's fill on npc and the
    boundary, so a renamed kit fill is not frame_only and fails (README, 'Cell sign-off')."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(gds))
    if not src.has_cell(cell):
        raise InputError(f"cell '{cell}' not found in {gds}")
    ours = src.cell(cell)
    wdbu = round(_width(src, ours) * src.dbu * 1000)
    kl = kit_layout()
    same, equal = [], []
    for kc in kl.each_cell():
        if not kc.name.startswith("sky130_fd_sc_hd__"):
            continue
        try:
            kw = round(_width(kl, kc) * kl.dbu * 1000)
        except InputError:
            continue
        if kw != wdbu:
            continue
        same.append(kc.name)
        diff_area = 0
        for lay in XOR_LAYERS.values():
            a = _region(src, ours, lay, kl.dbu)
            b = _region(kl, kc, lay, kl.dbu)
            diff_area += (a ^ b).area()
        if diff_area == 0:
            equal.append(kc.name)
    return {"compared": len(same), "equal": equal, "frame_only": _is_bare_frame(src, ours, wdbu)}


def _is_bare_frame(layout, cell, width_nm) -> bool:
    """The cell's shapes equal cells.draw.frame(width) on every layer either holds (labels aside)."""
    import klayout.db as db
    from cells import draw
    cv = draw.Canvas("frame")
    draw.frame(cv, width_nm)
    lays = set(cv.shapes) | {(layout.get_info(li).layer, layout.get_info(li).datatype)
                             for li in layout.layer_indexes() if not cell.bbox_per_layer(li).empty()}
    for lay in lays:
        ours = _region(layout, cell, lay, 0.001)
        frame = db.Region([db.Box(*r) for r in cv.shapes.get(lay, [])]).merged()
        if not (ours ^ frame).is_empty():
            return False
    return True


def xor_ok(x):
    """Differs from every kit cell of its width, or holds only the row frame (see xor_vs_kit)."""
    return not x["equal"] or x.get("frame_only", False)


def _region(layout, cell, lay, dbu):
    import klayout.db as db
    li = layout.find_layer(*lay)
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    if abs(layout.dbu - dbu) > 1e-12:
        r = r.transformed(db.ICplxTrans(layout.dbu / dbu))
    return r.merged()


def signoff(cell, gds: Path, work: Path):
    """One cell on its own (its own test layouts and tool runs); main() signs off many cells in batches
    (signoff_many) with the same results."""
    t = time.time()
    work.mkdir(parents=True, exist_ok=True)
    res = {"cell": cell, "taps": drc_between_taps(cell, gds, work),
           "abut": drc_abutment_array(cell, gds, work), "lvs": lvs(cell, gds, work),
           "xor": xor_vs_kit(cell, gds)}
    res["seconds"] = round(time.time() - t, 1)
    return _verdict(res)


def _verdict(res):
    d = res["taps"], res["abut"]
    res["ok"] = (all(x["magic"] == 0 and x["klayout"] == 0 for x in d) and res["lvs"]["match"]
                 and xor_ok(res["xor"]))
    return res


# ------------------------------------------------------------------ batches
# signoff_many runs every tool once per batch instead of once per test layout (a tool's start-up and, for
# KLayout, the deck's load took about half of each run). Magic: one process loads each test layout's top
# cell of one hierarchical GDS in turn (eda.magic_drc_batch; eda.magic_drc does one). KLayout: one
# deck run on one flat GDS holding the batch's test layouts stacked GAP_UM apart, each error given to the
# test layout whose region (its bounding box grown by GAP_UM / 2) holds the whole error box
# (eda.klayout_drc_regions). The deck's farthest reach is 6.3 um (dnwell.2 spacing; nsm.1 4.0 um; the
# huge_m* opening sizes by 1.5 um), Magic's 15 um (LU.2/LU.3 tap distance; Magic checks each top on its
# own anyway): 20 um is more than three times the deck's reach, so no rule sees two test layouts and no
# error of one lies in another's region. The offsets are whole um, so every shape stays on the 5 nm grid
# (offgrid rules). Extraction: one Magic process extracts a batch of cells of the library GDS in turn
# (eda.magic_extract_many, magic_extract's commands); netgen and the XOR stay per cell.
GAP_UM = 20
KINDS = ("taps", "abut")


def build_test_layouts(gds: Path, cells):
    """(layout, {(cell, kind): top Cell}): every cell's test layouts (array_gds's, cell by cell) in one
    layout, over one copy of each cell and of the kit's tap cell and inv_1."""
    import klayout.db as db
    src = _read_lib(gds, cells)
    ly = db.Layout()
    ly.dbu = 0.001
    copies = copy_cells(ly, src, cells)
    return ly, {(c, k): place(ly, copies, c, k) for c in cells for k in KINDS}


def write_magic_batch(ly, tops, out: Path) -> list:
    """Write the given test layouts' top cells (with their subcells, nothing else) to out, as array_gds
    writes one; return their names."""
    import klayout.db as db
    opt = db.SaveLayoutOptions()
    opt.clear_cells()
    for t in tops:
        opt.add_cell(t.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return [t.name for t in tops]


def write_klayout_batch(ly, tops: dict, out: Path, top_name="signoff_batch") -> dict:
    """Write the given test layouts ({key: top Cell}), each flattened, stacked GAP_UM apart at whole-um
    offsets, all flat in one top cell `top_name`; return {key: eda.DrcRegion}."""
    import klayout.db as db
    b = db.Layout()
    b.dbu = ly.dbu
    btop = b.create_cell(top_name)
    gap, um = round(GAP_UM / ly.dbu), round(1 / ly.dbu)
    regions, y = {}, 0
    for key, top in tops.items():
        t = b.create_cell(top.name)
        t.copy_tree(top)
        t.flatten(-1, True)
        bb = t.bbox()
        dy = -(-(y - bb.bottom) // um) * um
        btop.insert(db.CellInstArray(t.cell_index(), db.Trans(0, dy)))
        n = sum(t.shapes(li).size() for li in b.layer_indexes())
        box = db.Box(bb.left - gap // 2, bb.bottom + dy - gap // 2, bb.right + gap // 2, bb.top + dy + gap // 2)
        regions[key] = eda.DrcRegion(_um_box(box.to_dtype(b.dbu)), (0.0, round(dy * b.dbu, 6)), n)
        y = bb.top + dy + gap
    btop.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    b.write(str(out))
    return regions


def _um_box(b) -> tuple:
    return tuple(round(v, 6) for v in (b.left, b.bottom, b.right, b.top))


# estimated seconds per test layout of mean width (one CPU, measured on udon_sc_hd) and per process start:
# only to cut the work into batches of about equal time and start the longest first
COST = {("magic", "taps"): 0.13, ("magic", "abut"): 0.46, ("klayout", "taps"): 0.08, ("klayout", "abut"): 0.27}
START = {"magic": 0.6, "klayout": 1.8, "lvs": 0.8}


def _pack(cost: dict, n: int) -> list:
    """The keys of cost in at most n non-empty lists of about equal total cost (longest first, each to the
    least loaded list)."""
    bins = [[0.0, []] for _ in range(max(1, min(n, len(cost))))]
    for k in sorted(cost, key=lambda k: -cost[k]):
        b = min(bins, key=lambda b: b[0])
        b[0] += cost[k]
        b[1].append(k)
    return [b[1] for b in bins if b[1]]


def _run_task(task):
    """One batch: ('magic', gds, {key: (top, bbox um)}) / ('klayout', gds, top, {key: DrcRegion}) / ('lvs', gds,
    [cell], work) -> (task kind, {key: result}, seconds)."""
    t = time.time()
    kind = task[0]
    if kind == "magic":
        _, gds, tops = task
        res = eda.magic_drc_batch(gds, dict(tops.values()), gds.parent)
        out = {k: res[top] for k, (top, _) in tops.items()}
    elif kind == "klayout":
        _, gds, top, regions = task
        out = eda.klayout_drc_regions(gds, top, regions, gds.parent)
    else:
        _, gds, cells, work = task
        nets = eda.magic_extract_many(gds, cells, work / "lvs", mode="lvs")
        out = {c: (lvs_of(c, nets[c], cdl_of(c)), xor_vs_kit(c, gds)) for c in cells}
    return kind, out, time.time() - t


def signoff_many(cells, gds: Path, work: Path, jobs: int = 1) -> list:
    """signoff() of every cell, in batches (run_batches); the same results per cell as signoff(), 'seconds'
    being the cell's share of the batches' time (each batch's time split evenly over what it held)."""
    cells = list(dict.fromkeys(cells))
    drc, lvsx, secs = run_batches(cells, gds, work, jobs)
    rows = []
    for c in cells:
        res = {"cell": c}
        for kind in KINDS:
            m, k = drc[("magic", c, kind)], drc[("klayout", c, kind)]
            res[kind] = {"magic": m.count, "klayout": k.count,
                         "rules": sorted({e["rule"] for e in m.errors + k.errors})}
        res["lvs"], res["xor"] = lvsx[c]
        res["seconds"] = round(secs[c], 1)
        rows.append(_verdict(res))
    return rows


def run_batches(cells, gds: Path, work: Path, jobs: int = 1) -> tuple:
    """({(tool, cell, kind): DrcResult}, {cell: (lvs, xor)}, {cell: seconds}) of every cell's test layouts
    and LVS/XOR, in batches (see above) run on `jobs` processes at once: per tool about `jobs` batches of
    equal time (Magic DRC twice as many, to fill the gaps). A batch without a full report raises
    eda.ToolFailed (no result is made up for its cells)."""
    work.mkdir(parents=True, exist_ok=True)
    for c in cells:
        port_order(c, cdl_of(c))            # a cell without CDL or outside the catalog: InputError, no tool run
    bdir = work / "batch"
    bdir.mkdir(parents=True, exist_ok=True)
    ly, tops = build_test_layouts(gds, cells)
    mean = {k: sum(tops[(c, k)].bbox().width() for c in cells) / len(cells) for k in KINDS}
    tasks = []
    for tool, n in (("klayout", jobs), ("magic", 2 * jobs if jobs > 1 else 1)):
        cost = {key: COST[(tool, key[1])] * top.bbox().width() / mean[key[1]] for key, top in tops.items()}
        for i, part in enumerate(_pack(cost, n)):
            g = bdir / f"{tool}_{i}.gds"
            if tool == "klayout":
                task = ("klayout", g, "signoff_batch", write_klayout_batch(ly, {k: tops[k] for k in part}, g))
            else:
                write_magic_batch(ly, [tops[k] for k in part], g)
                task = ("magic", g, {k: (tops[k].name, _um_box(tops[k].dbbox())) for k in part})
            tasks.append((START[tool] + sum(cost[k] for k in part), task))
    for part in _pack({c: 1.0 for c in cells}, jobs):
        tasks.append((START["lvs"] + 0.1 * len(part), ("lvs", Path(gds).resolve(), part, work)))
    tasks = [t for _, t in sorted(tasks, key=lambda x: -x[0])]      # longest first
    done = []

    def got(r):
        done.append(r)
        print(f"flow.signoff_layout: {r[0]} batch of {len(r[1])} done in {r[2]:.1f} s", file=sys.stderr, flush=True)
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor, as_completed
        with ProcessPoolExecutor(jobs) as ex:
            for f in as_completed([ex.submit(_run_task, t) for t in tasks]):
                got(f.result())
    else:
        for t in tasks:
            got(_run_task(t))
    drc, lvsx, secs = {}, {}, {c: 0.0 for c in cells}
    for kind, out, dt in done:
        for k, v in out.items():
            if kind == "lvs":
                lvsx[k] = v
                secs[k] += dt / len(out)
            else:
                drc[(kind, *k)] = v
                secs[k[0]] += dt / len(out)
    lost = [" ".join(w) for w in ((t, c, k) for t in ("magic", "klayout") for c in cells for k in KINDS)
            if w not in drc] + [f"lvs {c}" for c in cells if c not in lvsx]
    if lost:
        raise eda.ToolFailed(f"no result for {', '.join(lost)}")
    return drc, lvsx, secs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow.signoff_layout")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", help="library GDS (default: build it into --work)")
    ap.add_argument("--work", default="build/signoff")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="tool batches run at once")
    ap.add_argument("--json", help="write the per-cell results here")
    a = ap.parse_args(argv)
    from cells import build, catalog
    if a.json:
        Path(a.json).unlink(missing_ok=True)        # a failed run leaves no earlier run's results behind
    try:
        specs = [catalog.lookup(n) for n in a.cells] if a.cells else list(catalog.CELLS.values())
        work = Path(a.work).resolve()
        gds = Path(a.gds) if a.gds else None
        if gds is None:
            build.build([s.name for s in specs], work / "cells")
            gds = work / "cells" / "udon_sc_hd.gds"
        if not gds.is_file():
            raise InputError(f"no library GDS {gds}")
        rows = signoff_many([s.name for s in specs], gds, work, max(1, a.jobs))
    except InputError as e:
        print(f"flow.signoff_layout: {e}", file=sys.stderr)
        return 2
    except eda.ToolFailed as e:
        print(f"flow.signoff_layout: {e}", file=sys.stderr)
        return 1
    print(f"{'cell':32} {'taps mg/kl':>10} {'abut mg/kl':>10} {'LVS':>6} {'xor':>8} {'s':>5}  result")
    for r in rows:
        t, b = r["taps"], r["abut"]
        print(f"{r['cell']:32} {t['magic']:>4}/{t['klayout']:<5} {b['magic']:>4}/{b['klayout']:<5} "
              f"{'match' if r['lvs']['match'] else 'FAIL':>6} {('frame' if r['xor'].get('frame_only') else len(r['xor']['equal'])) if r['xor']['equal'] else 'differs':>8} "
              f"{r['seconds']:>5}  {'ok' if r['ok'] else 'FAIL'}")
        for rule in sorted(set(t["rules"] + b["rules"])):
            print(f"    drc: {rule}")
        if not r["lvs"]["match"]:
            print(f"    lvs: {r['lvs']['final']}")
        if not xor_ok(r["xor"]):
            print(f"    xor: equal to {', '.join(r['xor']['equal'])}")
    if a.json:
        import json
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps({r["cell"]: r for r in rows}, indent=1, default=str) + "\n")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
