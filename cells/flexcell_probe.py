"""Why cells are not drawn with c4m-flexcell: its stock inverter on a 2.72 um / 0.46 um canvas.

    python -m cells.flexcell_probe [--out build/flexcell_probe]

Builds the canvas (hvt pfet, 0.48 um met1 rails, nwell edge 1.305 as the kit tap cell), places the
stock flexcell inv_x1 between two kit tap cells and prints the Magic DRC count by rule.
Needs the optional extra 'rules' (pdkmaster, c4m-pdk-sky130, c4m-flexcell).
"""
import argparse
import collections
from pathlib import Path

from udon_audit import eda, kit


def main(argv=None):
    ap = argparse.ArgumentParser(prog="cells.flexcell_probe")
    ap.add_argument("--out", default="build/flexcell_probe")
    out = Path(ap.parse_args(argv).out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    import klayout.db as db
    from c4m.flexcell import factory as fab
    from c4m.pdk.sky130 import gds_layers, stdcell, tech
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export as kexp
    p = tech.primitives
    canvas = fab.StdCellCanvas(tech=tech, nmos=p["nfet_01v8"], nmos_min_w=0.42, pmos=p["pfet_01v8_hvt"],
                               pmos_min_w=0.42, cell_height=2.72, cell_horplacement_grid=0.46,
                               m1_vssrail_width=0.48, m1_vddrail_width=0.48, well_edge_height=1.305)
    lib = lbry.RoutingGaugeLibrary(name="probe", tech=tech, routinggauge=canvas.routinggauge)
    inv = stdcell.StdCellFactory(lib=lib, canvas=canvas).inv(drive=1)
    ly = kexp.export2db(inv, gds_layers=gds_layers, add_pin_label=True, merge=True)
    kl = db.Layout()
    kl.read(str(kit.kit_gds()))
    tap = ly.create_cell("sky130_fd_sc_hd__tapvpwrvgnd_1")
    tap.copy_tree(kl.cell("sky130_fd_sc_hd__tapvpwrvgnd_1"))
    top = ly.create_cell("probe")
    w = round(inv.layout.boundary.right * 1000)
    for c, x in ((tap, 0), (ly.cell(inv.name), 460), (tap, 460 + w)):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    ly.dbu = 0.001
    top.write(str(out / "probe.gds"))
    r = eda.magic_drc(out / "probe.gds", "probe")
    print(f"flexcell {inv.name} at 2.72/0.46 between kit taps: Magic DRC {r.count}")
    for rule, n in collections.Counter(e["rule"] for e in r.errors).most_common():
        print(f"  {n:4} {rule}")


if __name__ == "__main__":
    main()
