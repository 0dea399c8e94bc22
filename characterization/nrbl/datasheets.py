"""cells/datasheets/udon_sc_hd__nrbl_*.md from the views measurement (liberty_nrbl.measure per corner)
and the acceptance report (reports/nrbl.json)."""
import json

from .. import datasheet_devices
from . import register

SHEETS = register.ROOT / "cells" / "datasheets"
ACCEPT = register.ROOT / "reports" / "nrbl.json"

STAGE_SCHEMATIC = r"""
```
                    CK (this stage's phase)
                     |
                     | d
     G ----+------ g[en]                en   drain CK, gate G, source Q
     |     |         | s                Cb   gate capacitor: gate G, source = drain = Q
     |     +--||-----+------------+-------------------------- Q  (parallel output)
     |        Cb     |            |
  s[iso]g-- VPWR     |            +-- d[di]s -- VGND          di   gate CKB (the other phase)
     d               |            |      g
     |               |            |      CKB
     D ----------- d[rs]s         +-- d,g[pa]s --+            pa   diode: gate = drain = Q
                     g                           |
     SO -------------+---------------------------+----------- SO (next stage's D)
                                                              rs   drain D, gate SO, source Q
```
Devices XEN (en), XCB (Cb), XISO (iso), XPA (pa), XRS (rs), XDI (di), on VNB: models and sizes under Devices.
G is internal (the bootstrapped node); VPWR only biases iso's gate (no DC current)."""

OPERATION = """Operation (Lee, Al-Sarawi, Abbott, Electronics Letters 2003, with an isolation device on the boot
node): while the previous stage's phase is high, its pass diode charges D to about Vclk - Vt and iso
passes it to G. When CK rises, en conducts and Q follows CK; Cb lifts G by about the swing of Q
(bootstrap), iso turns off as G rises above VPWR - Vt, so only G (en's and Cb's gates, iso's source)
goes above the clock, and Q reaches the full clock height. pa charges SO (the next stage's D) to
Q - Vt. When CK falls, Q falls with it; once Q is a Vt below SO, rs empties D and, through iso, G; CKB
(the next phase) then empties Q through di. A stage without the token keeps Q low: G is low and di
clears Q every other phase."""


def _acc():
    return json.loads(ACCEPT.read_text()) if ACCEPT.exists() else None


def _timing_table(ms):
    head = "| | " + " | ".join(ms) + " |\n|---|" + "---|" * len(ms) + "\n"
    rows = [("clock height Vclk (V)", lambda c: f"{ms[c]['vclk']:g}"),
            ("CK -> Q rise, 50 %-50 % (ns)", lambda c: f"{ms[c]['timing']['ck_q_rise']:.2f}"),
            ("Q rise transition 20-80 % (ns)", lambda c: f"{ms[c]['timing']['q_rise_tran']:.1f}"),
            ("CK -> Q fall (ns)", lambda c: f"{ms[c]['timing']['ck_q_fall']:.2f}"),
            ("CK -> SO rise to 50 % of its level (ns)", lambda c: f"{ms[c]['timing']['ck_so_rise']:.1f}"),
            ("SO level held for the next stage (V)", lambda c: f"{ms[c]['timing']['so_level']:.3f}"),
            ("SO level / Vclk (reduced swing)", lambda c: f"{ms[c]['timing']['so_level'] / ms[c]['vclk']:.2f}"),
            ("min CK pulse width high (ns)", lambda c: f"{ms[c]['timing']['min_high']:.0f}"),
            ("pin cap D / CK / CKB, no token (fF)",
             lambda c: " / ".join(f"{ms[c]['caps'][k] * 1000:.2f}" for k in ("st_d", "st_ck", "st_ckb")))]
    return head + "".join(f"| {label} | " + " | ".join(f(c) for c in ms) + " |\n" for label, f in rows)


def _acceptance(acc):
    if not acc:
        return "Acceptance report not found (run `make nrbl-sim`)."
    cs = acc["corners"]
    out = [f"From reports/nrbl.md ({acc['netlists']} netlists, {acc['stages']} stages, 128 minimum gates per output):"]
    for c, d in cs.items():
        w = d["walk"]
        line = (f"- {c} ({d['model']}, {d['temp']:g} C, clock {d['nominal']['vclk']:g} V, flat top "
                f"{d['nominal']['th_ns'] / 1000:g} us): walk {'pass' if w['pass'] else 'FAIL'}, outputs reach "
                f"{w['min_swing']:.2f} x Vclk, boot node peak {w['boot_max']:.2f} V")
        over = [f"{k} {x['v']:.3f} V (rating {x['rating']:g} V)" for k, x in (d.get("stress") or {}).items()
                if x["v"] > x["rating"]]
        if over:
            line += (f"; gate oxide over its rating: {', '.join(over)}: idle boot and precharge nodes below ground, "
                     "not met (reports/nrbl_ff.md)")
        if "stated" in d:
            st = d["stated"]
            line += ("; stated with guard band, passing on 2 ns and 10 ns clock edges: "
                     + "; ".join(f"{k} {f['value']:g} {f['unit']}" for k, f in st.items()))
        out.append(line)
    m = acc.get("margin")
    if m:
        out.append(f"- margin at {m['corner']}: the walk passes with a {m['vclk']:g} V clock and "
                   f"+{m['boot_cap_ff']:g} fF on every boot node: {'yes' if m['pass'] else 'NO'}")
    p = acc.get("parasitics") or {}
    for c, m in p.items():
        out.append(f"- {c}: Cb {m['cb'] * 1e15:.1f} fF, Cp {m['cp'] * 1e15:.2f} fF (extracted); "
                   f"Cb/(Cb+Cp) x Vclk = {m['divider_cb']:.3f} V vs simulated bootstrap step {m['sim_step']:.3f} V; "
                   f"the letter's Vboot = Cp/(Cb+Cp) x Vclk = {m['letter_vboot']:.3f} V")
    return "\n".join(out)


def stage_sheet(name, ms, width_um, mirrored):
    pins = ("P1 = CKB, P2 = CK" if mirrored else "P1 = CK, P2 = CKB")
    return f"""# {name}

One stage of the NRBL serial-to-parallel register (non-ratioed bootstrap logic){' for the other phase: the same devices with the clock pins exchanged' if mirrored else ''}.
Size {width_um:.2f} x 2.72 um (SITE unithd). Pins: D (precharge node in), CK, CKB, Q (parallel output),
SO (precharge node of the next stage), VPWR (iso's gate bias)/VGND/VPB/VNB. Clock pin sites: P1 (li1 x 3.45, y 1.53-1.87)
and P2 (x 3.91, y 2.21), {pins}; in a row of alternating nrbl_stage / nrbl_stage_mirrored each phase
lands on the same site. Hand-written schematic: cells/cdl/{name}.cdl.

## Schematic
{STAGE_SCHEMATIC}

{datasheet_devices.section(name)}

{OPERATION}

## Operating conditions (read this before using the pins)
- One token at a time: load the next token only after the previous one has left the register (n + 2
  phases after it was loaded). A second token loaded while the first is inside is lost: the acceptance
  loads one 8 phases behind the first and the walk fails (reports/nrbl.md, "one token at a time").
- Q swings the full clock height (bootstrapped) when the stage holds the token, else stays low.
- D and SO are dynamic, undriven nodes: charged to Vclk - Vt(body) only (table: SO level). Do not load
  them, do not buffer or probe them, connect SO only to the next stage's D (the last stage's SO to
  nrbl_end). The bootstrapped node G is internal; it peaks near 2.9 V at tt with a 1.8 V clock, and
  only en, Cb and iso meet it (gate-oxide voltage of every device against its rating: reports/nrbl.md).
- VPWR at the corner's supply, the clock height at most VPWR.
- The clock height sets the output amplitude (the letter's point); below the stated minimum clock
  height in the acceptance report the token is lost.

## Timing model (cells/views/lib/udon_sc_hd_nrbl__<corner>.lib, cells/views/udon_sc_hd_nrbl.v)
A clocked element on its phase: ff on CK (next_state D); SO = IQ (rising_edge arc from CK), Q = CK & IQ
(rising_edge and falling_edge arcs from CK); CK has a min_pulse_width (high) check: the shortest
clock pulse that walks the token, a bisection boundary (the register's speed limit; OpenSTA reports a
violation below it; the acceptance report states a guard-banded shortest flat top).
setup/hold of D to CK are 0: the token is written in the previous phase. dont_use / dont_touch:
instantiate explicitly, never synthesized. Scalar figures at the acceptance clocks (ramps 2 ns,
flat top 5 us) and load (128 minimum nfet gates on Q), extracted (rc) register, median of stages:

{_timing_table(ms)}
## Acceptance
{_acceptance(_acc())}
"""


def single_sheet(name, ms, width_um, what):
    cap, second = ("in", "ck") if name.endswith("_in") else ("end", "r")
    caps = " | ".join(f"{ms[c]['caps'][cap + '_d'] * 1000:.2f} / {ms[c]['caps'][f'{cap}_{second}'] * 1000:.2f}"
                      for c in ms)
    timing = ""
    if cap == "in":   # its own arc (liberty_nrbl.in_figures), as the Liberty carries it
        tm = {c: ms[c]["timing"] for c in ms}
        timing = ("\nCK rise -> Q rise to 50 % of Q's held level (ns), and that level (V), "
                  f"{' / '.join(ms)}: " + " | ".join(f"{tm[c]['in_rise']:.2f} ns, {tm[c]['in_level']:.3f} V"
                                                     for c in ms) + "\n")
    return f"""# {name}

{what}
Size {width_um:.2f} x 2.72 um (SITE unithd).
One token at a time (udon_sc_hd__nrbl_stage.md, operating conditions).

{datasheet_devices.section(name)}

Pin capacitance D / {second.upper()} (fF), {' / '.join(ms)}: {caps}
{timing}
Used at the ends of the register of reports/nrbl.md (acceptance figures there and in
udon_sc_hd__nrbl_stage.md). Liberty: cells/views/lib/udon_sc_hd_nrbl__<corner>.lib (dont_use).
"""


def write(ms, widths):
    SHEETS.mkdir(parents=True, exist_ok=True)
    out = []
    for n, mir in ((register.full("nrbl_stage"), False), (register.full("nrbl_stage_mirrored"), True)):
        out.append(SHEETS / f"{n}.md")
        out[-1].write_text(stage_sheet(n, ms, widths[n], mir))
    texts = {register.full("nrbl_in"):
             "Input clocking transistor of the NRBL register: passes the serial input D to the first stage's\n"
             "precharge node Q while CK (the phase before stage 1) is high; Q holds it (dynamic, reduced swing\n"
             "Vclk - Vt) until stage 1 fires. Schematic: D -- d[XIN]s -- Q, gate CK; a capacitor XCP (an nfet's\n"
             "gate on Q, source and drain on VGND) holds Q against its routed neighbours (a routed\n"
             "block without it lifted Q to 2.07 V while CK was at 0 V). Timer view: latch (enable CK, data D).\n"
             "Q's contact is a double cut.",
             register.full("nrbl_end"):
             "End of the NRBL register, on the last stage's SO node D (the precharge node a next stage would have).\n"
             "Inside the register that node is held by the next stage and keeps the stage's reset device\n"
             "on through the next phase, which empties the stage's own boot node. Here a capacitor XCP (an nfet's\n"
             "gate on D, source and drain on VGND) holds D through that phase, and R (the serial input)\n"
             "empties D when the next token is loaded. Schematic: D -- d[XRS]s -- VGND, gate R. No output;\n"
             "D and R are loads only. Study and overlap figures: reports/nrbl_end.md."}
    for n, what in texts.items():
        out.append(SHEETS / f"{n}.md")
        out[-1].write_text(single_sheet(n, ms, widths[n], what))
    return out
