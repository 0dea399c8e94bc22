"""Gate-oxide voltage of every NRBL device in a register run: the bootstrapped nodes go above the supply.

From the saved waveforms (outputs o1..on, boot nodes b1..b(n+1)) and the clocks (PWL, exact from the
Timing), for each device the largest |Vg - Vd| and |Vg - Vs| over the run (the oxide sees at least that
much). Devices per stage k (cells/cdl/udon_sc_hd__nrbl_stage.cdl):
    en  g b(k), d CK, s o(k)        cb  g b(k), s/d o(k)        pa  g o(k), d o(k), s b(k+1)
    rs  g b(k+1), d b(k), s o(k)    di  g CKB, d o(k), s 0
and nrbl_in (g phi2, d sin, s b1), nrbl_end (rs: g sin, d b(n+1), s 0; cap: g b(n+1), s/d 0).
LIMIT_V: the highest supply any kit corner applies to these 1.8 V devices (ff_n40C_1v95); a figure above it
is a finding (reported, not a pass/fail of the walk).
"""
from . import judge, register

LIMIT_V = 1.95


def _clock(t, pts):
    """PWL value at each time of t (pts: flat t, v list as Timing.clock_pwl gives)."""
    ts, vs = pts[0::2], pts[1::2]
    return [judge.interp(ts, vs, x) for x in t]


def device_stress(table, timing, n):
    """{device: {"v": largest oxide voltage, "stage": k, "time_us": when}} over all stages."""
    t = table["time"]
    zero = [0.0] * len(t)
    clk = {"phi1": _clock(t, timing.clock_pwl(1, n)), "phi2": _clock(t, timing.clock_pwl(0, n))}
    sin = _clock(t, timing.sin_pwl(n))
    v = lambda name: table[f"v({name})"]
    devices = []
    for k in range(1, n + 1):
        b, o, so = v(f"b{k}"), v(f"o{k}"), v(f"b{k + 1}")
        ck, ckb = clk[register.clock_of_phase(k)], clk[register.clock_of_phase(k + 1)]
        devices += [("stage en", k, b, ck, o), ("stage cb", k, b, o, o), ("stage pa", k, o, o, so),
                    ("stage rs", k, so, b, o), ("stage di", k, ckb, o, zero)]
    devices += [("in", 0, clk["phi2"], sin, v("b1")), ("end rs", n + 1, sin, v(f"b{n + 1}"), zero),
                ("end cap", n + 1, v(f"b{n + 1}"), zero, zero)]
    out = {}
    for name, k, g, d, s in devices:
        i, worst = max(((i, max(abs(g[i] - d[i]), abs(g[i] - s[i]))) for i in range(len(t))), key=lambda x: x[1])
        if name not in out or worst > out[name]["v"]:
            out[name] = {"v": round(worst, 3), "stage": k, "time_us": round(t[i] * 1e6, 3)}
    return out


def findings(stress):
    return [f"{d}: {s['v']:.2f} V across the gate oxide (stage {s['stage']}, t = {s['time_us']} us) > {LIMIT_V} V"
            for d, s in stress.items() if s["v"] > LIMIT_V]
