"""Antenna areas of a cell's pins from its GDS, by KLayout connectivity.

gate area of a net = area of (poly AND diff) on the net's poly (every transistor gate it drives,
W x L summed, long-channel devices and MOS capacitors included);
diff area of a net = area of (diff NOT poly) reached through licon (source/drain diffusion).
Connectivity: poly, diff-not-poly - licon - li1 - mcon - met1 - via - met2. Taps (65/44) are not diff.
A pin's net is the one under its label (li1 67/5, 67/16; met1 68/5, 68/16).

    pin_areas(layout, cell) -> {pin: (gate_um2, diff_um2)}   for every labelled li1/met1 net
"""
from . import layers as L
from .context import gds_texts

LAYER = {"poly": L.POLY, "diff": L.DIFF, "licon": L.LICON, "li1": L.LI1, "mcon": L.MCON,
         "met1": L.MET1, "via": L.VIA, "met2": L.MET2}
LABELS = {"li1": (L.LI1_LABEL, L.LI1_PIN), "met1": (L.MET1_LABEL, L.MET1_PIN)}


def pin_areas(layout, cell):
    """{label text: (gate um2, diff um2)} of every net labelled on li1 or met1 of cell."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    reg = {}
    for name, lay in LAYER.items():     # an absent layer gives an empty one; the layout is not changed
        li = layout.find_layer(*lay)
        reg[name] = l2n.make_layer(name) if li is None else l2n.make_polygon_layer(li, name)
    gate = reg["poly"] & reg["diff"]
    sd = reg["diff"] - reg["poly"]
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    for r in list(reg.values()) + [gate, sd]:
        l2n.connect(r)     # touching shapes of one layer connect
    for a, b in ((reg["poly"], gate), (reg["poly"], reg["licon"]), (sd, reg["licon"]),
                 (reg["licon"], reg["li1"]), (reg["li1"], reg["mcon"]), (reg["mcon"], reg["met1"]),
                 (reg["met1"], reg["via"]), (reg["via"], reg["met2"])):
        l2n.connect(a, b)
    l2n.extract_netlist()
    a2 = layout.dbu ** 2
    out = {}
    for metal, label_layers in LABELS.items():
        for lab in label_layers:
            for text, x, y in gds_texts(layout, cell, lab):
                net = l2n.probe_net(reg[metal], db.DPoint(x, y))
                if net is None or text in out:
                    continue
                g = l2n.shapes_of_net(net, gate, True)
                d = l2n.shapes_of_net(net, sd, True)
                g.merge()
                d.merge()
                out[text] = (round(g.area() * a2, 6), round(d.area() * a2, 6))
    return out
