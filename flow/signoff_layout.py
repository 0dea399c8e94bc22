"""Layout sign-off of udon_sc_hd cells: DRC (Magic full + kit KLayout deck) between kit taps and on an
abutment array (double-height cells: flow.signoff_double's arrays on two unit rows), LVS (Magic extraction + netgen against cells/cdl), XOR against every kit cell of the
same width.

    python -m flow.signoff_layout [CELL ...] [--gds GDS] [--work DIR] [-j N]

Prints a table; exits 1 on any failure, 2 on bad input.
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
    abutting pairs between taps, see below, with a second row flipped MX above sharing VPWR).
    A double-height (5.44 um) cell gets flow.signoff_double's objects. Returns the top cell name."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(gds))
    if not src.has_cell(cell):
        raise InputError(f"cell '{cell}' not found in {gds}")
    h = _height(src, src.cell(cell))
    if h == 2 * ROW:
        from . import signoff_double
        return signoff_double.array_gds(gds, cell, out, kind)
    if h != ROW:
        raise InputError(f"cell '{cell}' is {h / 1000:.3f} um high: neither one row (2.72) nor two (5.44)")
    ly = db.Layout()
    ly.dbu = 0.001
    ours = ly.create_cell(cell)
    ours.copy_tree(src.cell(cell))
    kl = kit_layout()
    cells = {cell: ours}
    for n in (TAP, KIT_INV):
        cells[n] = ly.create_cell(n)
        cells[n].copy_tree(kl.cell(n))
    w = {n: _width(ly, c) for n, c in cells.items()}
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
    out.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return top.name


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
    cdl = cdl_dir / f"{cell}.cdl"
    if not cdl.exists():
        raise InputError(f"no hand-written schematic {cdl}")
    ext = eda.magic_extract(gds, cell, work / f"{cell}.lvs.spice", mode="lvs")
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
    t = time.time()
    work.mkdir(parents=True, exist_ok=True)
    res = {"cell": cell, "taps": drc_between_taps(cell, gds, work),
           "abut": drc_abutment_array(cell, gds, work), "lvs": lvs(cell, gds, work),
           "xor": xor_vs_kit(cell, gds)}
    res["seconds"] = round(time.time() - t, 1)
    d = res["taps"], res["abut"]
    res["ok"] = (all(x["magic"] == 0 and x["klayout"] == 0 for x in d) and res["lvs"]["match"]
                 and xor_ok(res["xor"]))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow.signoff_layout")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", help="library GDS (default: build it into --work)")
    ap.add_argument("--work", default="build/signoff")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="cells signed off in parallel")
    ap.add_argument("--json", help="write the per-cell results here")
    a = ap.parse_args(argv)
    from cells import build, catalog
    try:
        specs = [catalog.lookup(n) for n in a.cells] if a.cells else list(catalog.CELLS.values())
        work = Path(a.work).resolve()
        gds = Path(a.gds) if a.gds else None
        if gds is None:
            build.build([s.name for s in specs], work / "cells")
            gds = work / "cells" / "udon_sc_hd.gds"
        if a.jobs > 1:
            from concurrent.futures import ProcessPoolExecutor
            with ProcessPoolExecutor(a.jobs) as ex:
                rows = list(ex.map(signoff, [s.name for s in specs], [gds] * len(specs),
                                   [work / s.name for s in specs]))
        else:
            rows = [signoff(s.name, gds, work / s.name) for s in specs]
    except InputError as e:
        print(f"flow.signoff_layout: {e}", file=sys.stderr)
        return 2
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
