"""Grid: the cell sits on the placement grid and its li1 pins on the li1 routing tracks.

- LEF width a multiple of the site width; height one of the tech LEF's CORE site heights
  (2.72 unithd, 5.44 unithddbl); LEF ORIGIN 0 0; GDS boundary lower-left at 0,0.
- Per pin: its li1 shapes (LEF) contain at least one crossing of an x track and a y track of
  make_tracks.tcl's li1 line (edges count). A pin with no crossing fails, with its shapes' boxes.
"""
from . import Finding

NAME = "grid"
EPS = 1e-6


def run(ctx, cell):
    m = ctx.macro(cell)
    out = []
    f = lambda rule, msg, **kw: out.append(Finding(NAME, rule, msg, **kw))
    site = ctx.sites.get(m.site) or ctx.sites[ctx.platform.place_site]
    sw = site.size[0]
    if m.size is None:
        f("grid.no_size", "LEF MACRO has no SIZE")
        return out
    w, h = m.size
    if abs(w / sw - round(w / sw)) > EPS:
        f("grid.width", f"width {w} is not a multiple of the site width {sw} ({site.name})",
          extra={"width": w, "site_width": sw})
    heights = sorted({s.size[1] for s in ctx.sites.values() if s.size and (s.cls or "").startswith("CORE")})
    if not any(abs(h - sh) <= EPS for sh in heights):
        f("grid.height", f"height {h} is none of the site heights {heights}", extra={"height": h})
    if any(abs(v) > EPS for v in m.origin):
        f("grid.origin", f"LEF ORIGIN {m.origin[0]} {m.origin[1]} is not 0 0", where=list(m.origin))
    box, source = ctx.boundary(cell)
    if abs(box[0]) > EPS or abs(box[1]) > EPS:
        f("grid.gds_origin", f"GDS {source} lower-left is at {box[0]},{box[1]}, not 0,0", where=list(box))
    out += pins_off_track(ctx, m, ctx.platform.tracks["li1"], "li1")
    return out


def pins_off_track(ctx, m, tracks, layer):
    import klayout.db as db
    out = []
    for pin in m.pins.values():
        shapes = pin.shapes(layer)
        if not shapes:
            continue
        polys = [s.to_polygon(ctx.dbu) for s in shapes]
        if not any(_has_crossing(ctx, p, tracks, db) for p in polys):
            boxes = [list(s.bbox) for s in shapes]
            out.append(Finding(NAME, "grid.pin_off_track",
                               f"pin {pin.name}: no {layer} shape contains a {layer} track crossing "
                               f"(x {tracks.x_offset}+k*{tracks.x_pitch}, y {tracks.y_offset}+k*{tracks.y_pitch})",
                               where=boxes[0], pin=pin.name, extra={"shapes": boxes}))
    return out


def _has_crossing(ctx, poly, tracks, db):
    b = poly.bbox()
    xs = tracks.xs(ctx.um(b.left), ctx.um(b.right))
    ys = tracks.ys(ctx.um(b.bottom), ctx.um(b.top))
    return any(poly.inside(db.Point(ctx.to_dbu(x), ctx.to_dbu(y))) for x in xs for y in ys)
