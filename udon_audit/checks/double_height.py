"""Double-height cells (height = 2 rows): a site of their own, VGND outer rails, VPWR middle rail.

- SITE: the macro's SITE exists and is as tall as the cell (unithddbl, or one in the cell LEF).
- Rails at y = 0, row, 2*row (row = the platform's PLACE_SITE height): expected nets VGND, VPWR,
  VGND. Judged twice: in the LEF (which VPWR/VGND pin has a met1 shape over the rail's middle
  point) and in the GDS (which VPWR/VGND met1 labels lie on the met1 shape there).
Single-height cells: applies() is False and the CLI reports "not applicable".
"""
from . import Finding
from ..context import METAL

NAME = "double_height"
EPS = 1e-6
POWER_NETS = ("VPWR", "VGND")


def applies(ctx, cell):
    m = ctx.macro(cell)
    return bool(m.size) and abs(m.size[1] - 2 * ctx.platform.row_height) <= EPS


def run(ctx, cell):
    if not applies(ctx, cell):
        return []
    import klayout.db as db
    m = ctx.macro(cell)
    out = []
    site = ctx.sites.get(m.site)
    if site is None or site.size is None or abs(site.size[1] - m.size[1]) > EPS:
        got = f"SITE {m.site} of height {site.size[1]}" if site and site.size else f"SITE {m.site} (unknown)"
        out.append(Finding(NAME, "double_height.site",
                           f"{got}; a double-height cell needs a site {m.size[1]} tall (e.g. unithddbl)"))
    row = ctx.platform.row_height
    gds_layer, label_layers = METAL["met1"]
    metal = ctx.region(cell, gds_layer)
    labels = [t for ll in label_layers for t in ctx.labels(cell, ll) if t[0] in POWER_NETS]
    xm = m.size[0] / 2
    for k, want in enumerate(("VGND", "VPWR", "VGND")):
        y = round(k * row, 6)
        pt = db.Point(ctx.to_dbu(xm), ctx.to_dbu(y))
        lef_nets = {n for n in POWER_NETS if n in m.pins
                    and any(s.to_polygon(ctx.dbu).inside(pt) for s in m.pins[n].shapes("met1"))}
        host = [p for p in metal.each() if p.inside(pt)]
        gds_nets = {t for t, x, yy in labels
                    if host and host[0].inside(db.Point(ctx.to_dbu(x), ctx.to_dbu(yy)))}
        for view, nets in (("LEF", lef_nets), ("GDS", gds_nets)):
            if nets != {want}:
                out.append(Finding(NAME, "double_height.rail_net",
                                   f"{view}: rail at y={y} carries {sorted(nets) or 'nothing'}, expected {want}",
                                   where=[xm, y], extra={"view": view, "expected": want, "found": sorted(nets)}))
    return out
