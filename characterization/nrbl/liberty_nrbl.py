"""Liberty and Verilog views of the NRBL cells: each stage a clocked element on its phase.

Timer view (what the circuit does, seen from the pins):
    nrbl_stage    ff on CK (next_state D): the token is taken from the boot node D when CK rises.
                  SO  = IQ          the next stage's boot node: charged while CK is high, held (dynamic)
                                    until the next CK rise clears it; reduced swing, Vclk - Vt(body)
                  Q   = CK & IQ     the parallel output: the clock pulse itself, bootstrapped to full
                                    swing, when the stage holds the token
                  CKB               the discharge gate (the other phase): a load, no arc
    nrbl_in       latch on CK (data D): Q (stage 1's boot node) follows the serial input while CK is high
    nrbl_end      D and R are loads only (the last SO node's capacitor, its reset by the serial input)
CK carries min_pulse_width_high: the shortest clock pulse (50 % to 50 %) that still walks the token
(search.min_phase on the same register), the register's real speed limit; setup/hold are 0 (the token
is written in the previous phase). Figures are scalar (one operating point): the nominal acceptance clocks (run.TH, run.TR) and the
acceptance load (128 minimum nfet gates per output), measured on the Magic-extracted (rc) register
of N_STAGES stages at each corner (stages 2..N-1, median). Pin capacitances: small-signal at 1 MHz.
CLI: python -m characterization.nrbl.liberty_nrbl [--corners tt ss ff ss_n40C_1v60]
   -> cells/views/lib/udon_sc_hd_nrbl__<corner>.lib, cells/views/udon_sc_hd_nrbl.v (iverilog-checked),
      cells/datasheets/udon_sc_hd__nrbl_*.md (with the acceptance figures of reports/nrbl.json)
"""
import argparse
import json
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError

from .. import bench, libformat
from ..bench import instance
from ..corners import CORNERS, short
from ..corners import corner as get_corner
from . import judge, register, run, search

ROOT = register.ROOT
LIB_DIR = ROOT / "cells" / "views" / "lib"
VERILOG = ROOT / "cells" / "views" / "udon_sc_hd_nrbl.v"
N_STAGES = 8
F = 1e6
IN, STAGE, MIRR, END = (register.full(c) for c in register.CELLS)


def crossing(t, v, level, after, rising=True):
    """First time after `after` where v crosses level in the given direction (linear interpolation)."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        if (a < level <= b) if rising else (a > level >= b):
            return t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a)
    raise eda.ToolFailed(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:g} s")


def timing_figures(tab, t, n):
    """Median over stages 2..n-1 (ns and V): CK->Q rise/fall, Q transitions, CK->SO rise, SO fall after
    CKB falls (the next stage resets it as its output drops), SO level held before the next phase."""
    T, vc = tab["time"], t.vclk
    rows = []
    for k in range(2, n):
        q, so = tab[f"v(o{k})"], tab[f"v(b{k + 1})"]
        up = t.start(k) + t.tr / 2                          # CK 50 % rising
        down = t.start(k) + 1.5 * t.tr + t.th               # CK 50 % falling
        lvl = judge.interp(T, so, t.start(k + 1))           # SO level held when this phase ends
        nxt = t.start(k + 1) + 1.5 * t.tr + t.th            # CKB 50 % falling: the next stage's reset clears SO
        a, b = t.start(k), t.start(k) + t.tr + t.th         # the clock ramps start (search from there)
        c = t.start(k + 1) + t.tr + t.th
        rows.append({
            "ck_q_rise": crossing(T, q, 0.5 * vc, a) - up,
            "q_rise_tran": crossing(T, q, 0.8 * vc, a) - crossing(T, q, 0.2 * vc, a),
            "ck_q_fall": crossing(T, q, 0.5 * vc, b, False) - down,
            "q_fall_tran": crossing(T, q, 0.2 * vc, b, False) - crossing(T, q, 0.8 * vc, b, False),
            "ck_so_rise": crossing(T, so, 0.5 * lvl, a) - up,
            "so_rise_tran": crossing(T, so, 0.8 * lvl, a) - crossing(T, so, 0.2 * lvl, a),
            "ck_so_fall": crossing(T, so, 0.5 * lvl, c, False) - nxt,
            # SO first drops to the next output's residue, so its fall is the 80->50 % time x 2
            "so_fall_tran": 2 * (crossing(T, so, 0.5 * lvl, c, False) - crossing(T, so, 0.8 * lvl, c, False)),
            "so_level": lvl})
    out = {k: statistics.median(r[k] for r in rows) for k in rows[0]}
    out.update(in_figures(tab, t))
    return {k: (v if k.endswith("level") else v * 1e9) for k, v in out.items()}


def in_figures(tab, t):
    """nrbl_in's own arc (its Q is stage 1's boot node b1, charged through the latch): CK (phase 0)
    rising -> Q rising to 50 % of the level it holds when phase 0 ends, and its 20-80 % rise.
    No fall arc: b1 is emptied when stage 1's phase ends (its clock falls, then stage 1 resets it),
    before nrbl_in's CK rises again, so the fall is not caused by nrbl_in's CK."""
    T, b1 = tab["time"], tab["v(b1)"]
    lvl = judge.interp(T, b1, t.start(1))
    up0, a0 = t.start(0) + t.tr / 2, t.start(0)
    return {"in_rise": crossing(T, b1, 0.5 * lvl, a0) - up0,
            "in_rise_tran": crossing(T, b1, 0.8 * lvl, a0) - crossing(T, b1, 0.2 * lvl, a0),
            "in_level": lvl}


def cap_deck(nets, model, vdd):
    """Input capacitances (no token: every node at 0 V, VPWR at the corner's supply)."""
    port = {c: eda.subckt_ports(p, register.full(c)) for c, p in nets.items()}
    s = f"* nrbl pin capacitances\n.lib \"{kit.spice_models()}\" {model}\n"
    s += "".join(f".include \"{p}\"\n" for p in dict.fromkeys(nets.values())) + f"VPWR vpwr 0 {vdd:g}\n"
    cases = {"st_ck": ("nrbl_stage", "CK"), "st_ckb": ("nrbl_stage", "CKB"), "st_d": ("nrbl_stage", "D"),
             "mi_ck": ("nrbl_stage_mirrored", "CK"), "mi_ckb": ("nrbl_stage_mirrored", "CKB"),
             "mi_d": ("nrbl_stage_mirrored", "D"),           # its own layout: its own parasitics
             "in_d": ("nrbl_in", "D"), "in_ck": ("nrbl_in", "CK"), "end_d": ("nrbl_end", "D"),
             "end_r": ("nrbl_end", "R")}
    for tag, (cell, pin) in cases.items():
        pins = {p: f"{tag}_{p.lower()}" for p in port[cell] if p not in ("VGND", "VPWR", "VPB", "VNB")}
        for p, node in pins.items():
            s += f"V{tag}_{p} {node} 0 dc 0" + (" ac 1" if p == pin else "") + "\n"
        s += instance(tag, register.full(cell), port[cell], pins, "vpwr")
    s += f".control\nac lin 1 {F:g} {F:g}\nlet w2 = 2*pi*{F:g}\n"
    s += "".join(f"let c_{tag} = abs(imag(i(V{tag}_{pin})))/w2\nprint c_{tag}\n" for tag, (_, pin) in cases.items())
    return s + "quit\n.endc\n.end\n", list(cases)


def pin_caps(nets, model, vdd):
    text, tags = cap_deck(nets, model, vdd)
    log = eda.ngspice(text)
    out = {}
    for tag in tags:
        m = re.search(rf"^c_{tag}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise eda.ToolFailed(f"pin capacitance {tag} missing: " + log.strip()[-300:])
        out[tag] = float(m.group(1)) * 1e12          # pF
    return out


def _measure_or_why(corner_name, nets):
    """measure(), or the reason the register does not walk at this corner."""
    try:
        return measure(corner_name, nets)
    except NoWalk as e:
        return str(e)


def measure(corner_name, nets):
    c = get_corner(corner_name)
    t = run.nominal(corner_name)
    cc = search.open_corner(nets, c, N_STAGES)
    try:
        r = register_run(cc, t)
        mp = search.min_phase(cc, t)["min_th_s"]
    finally:
        cc.close()
    tm = timing_figures(r, t, N_STAGES)
    tm["min_high"] = (mp + t.tr) * 1e9          # shortest flat top + one ramp (50 % to 50 %)
    return {"timing": tm, "caps": pin_caps(nets, c.model, c.vdd), "vclk": t.vclk}


class NoWalk(eda.ToolFailed):
    """The register does not walk at a corner's nominal clocks: there is no timing to write."""


def register_run(cc, t):
    res = cc.run(t, register.FINE_TMAX_DIV)
    if not res["pass"]:
        raise NoWalk(f"the register does not walk at the nominal clocks: {res['reasons'][:2]}")
    return judge.read_wrdata(res["data"])


# ------------------------------------------------------------------ Liberty text
def _scalar(name, v):
    return f'                {name} (scalar) {{ values ("{libformat._n(v)}"); }}\n'


def _arc(related, ttype, rise=None, rtran=None, fall=None, ftran=None):
    s = (f'            timing () {{\n                related_pin : "{related}";\n'
         f'                timing_type : "{ttype}";\n')
    if rise is not None:
        s += _scalar("cell_rise", rise) + _scalar("rise_transition", rtran)
    if fall is not None:
        s += _scalar("cell_fall", fall) + _scalar("fall_transition", ftran)
    return s + "            }\n"


def _constraint(related, ttype, v):
    return (f'            timing () {{\n                related_pin : "{related}";\n'
            f'                timing_type : "{ttype}";\n'
            + _scalar("rise_constraint", v) + _scalar("fall_constraint", v) + "            }\n")


def _pin(name, direction, cap=None, extra="", clock=False, min_high=None):
    s = f'        pin ("{name}") {{\n            direction : "{direction}";\n'
    if cap is not None:
        s += f"            capacitance : {libformat._n(cap)};\n"
    if clock:
        s += '            clock : "true";\n'
    if min_high is not None:                    # min_pulse_width: rise_constraint = shortest high pulse
        s += (f'            timing () {{\n                related_pin : "{name}";\n'
              f'                timing_type : "min_pulse_width";\n' + _scalar("rise_constraint", min_high)
              + "            }\n")
    s += '            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n'
    return s + extra + "        }\n"


def _cell(name, area, body):
    return (f'    cell ("{name}") {{\n        area : {libformat._n(area)};\n        dont_use : true;\n'
            f'        dont_touch : true;\n' + libformat._PG + body + "    }\n\n")


def liberty(corner_name, m, areas):
    tm, cp = m["timing"], m["caps"]
    setup = 0.0          # the token must be in D before CK rises: it is written in the previous phase
    # Q: the clock pulse when the stage holds the token, as clock-to-output arcs on both CK edges
    # (a combinational CK->Q arc would hide CK's min_pulse_width check from OpenSTA)
    q_arc = (_arc("CK", "rising_edge", tm["ck_q_rise"], tm["q_rise_tran"])
             + _arc("CK", "falling_edge", fall=tm["ck_q_fall"], ftran=tm["q_fall_tran"]))
    so_arc = _arc("CK", "rising_edge", tm["ck_so_rise"], tm["so_rise_tran"], tm["ck_so_fall"], tm["so_fall_tran"])
    d_con = _constraint("CK", "setup_rising", setup) + _constraint("CK", "hold_rising", 0.0)

    def stage(k):        # k: the cell's prefix in the capacitance cases (each cell's pins its own)
        return ('        ff ("IQ", "IQN") {\n            clocked_on : "CK";\n            next_state : "D";\n        }\n'
                + _pin("CK", "input", cp[f"{k}_ck"], clock=True, min_high=tm["min_high"])
                + _pin("CKB", "input", cp[f"{k}_ckb"]) + _pin("D", "input", cp[f"{k}_d"], d_con)
                + _pin("Q", "output", None, '            function : "(CK&IQ)";\n' + q_arc)
                + _pin("SO", "output", None, '            function : "IQ";\n' + so_arc))
    body = _cell(STAGE, areas[STAGE], stage("st")) + _cell(MIRR, areas[MIRR], stage("mi"))
    latch = ('        latch ("IQ", "IQN") {\n            enable : "CK";\n            data_in : "D";\n        }\n'
             + _pin("CK", "input", cp["in_ck"], clock=True) + _pin("D", "input", cp["in_d"])
             + _pin("Q", "output", None, '            function : "IQ";\n'
                    + _arc("CK", "rising_edge", tm["in_rise"], tm["in_rise_tran"])))
    body = _cell(IN, areas[IN], latch) + body
    body += _cell(END, areas[END], _pin("D", "input", cp["end_d"]) + _pin("R", "input", cp["end_r"]))
    c = get_corner(corner_name)
    return libformat.header(f"udon_sc_hd_nrbl__{c.name}", c) + "\n" + body + "}\n"


# ------------------------------------------------------------------ Verilog
def verilog(ms):
    """Behavioural models; path delays min:typ:max = ff:tt:ss where measured (else tt)."""
    def d(key):
        v = [ms.get(c, ms["tt"])["timing"][key] for c in ("ff", "tt", "ss")]
        return ":".join(f"{x:.3f}" for x in v)
    pwr = "`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n"
    inout = "`ifdef USE_POWER_PINS\n  inout VPWR, VGND, VPB, VNB;\n`endif\n"
    head = ("// NRBL register cells: behavioural models, path delays in ns (min:typ:max = ff:tt:ss) at the\n"
            "// acceptance clocks and load. Generated by characterization/nrbl/liberty_nrbl.py.\n"
            "// SO is a dynamic node with a reduced swing (Vclk - Vt): see cells/datasheets.\n"
            "`timescale 1ns / 1ps\n\n")
    stage = (f"`celldefine\nmodule {STAGE} (Q, SO, D, CK, CKB\n{pwr});\n  output Q, SO;\n  input D, CK, CKB;\n{inout}"
             "  reg token;\n  initial token = 1'b0;\n  always @(posedge CK) token <= D;\n"
             "  assign SO = token;\n  assign Q = CK & token;\n  specify\n"
             f"    (CK => Q) = ({d('ck_q_rise')}, {d('ck_q_fall')});\n"
             f"    (posedge CK => (SO +: D)) = ({d('ck_so_rise')}, {d('ck_so_fall')});\n"
             "  endspecify\nendmodule\n`endcelldefine\n\n")
    # the mirrored stage is the same circuit (its clock pins sit on exchanged sites in the layout)
    stage += (f"`celldefine\nmodule {MIRR} (Q, SO, D, CK, CKB\n{pwr});\n  output Q, SO;\n  input D, CK, CKB;\n{inout}"
              f"  {STAGE} s (.Q(Q), .SO(SO), .D(D), .CK(CK), .CKB(CKB)\n`ifdef USE_POWER_PINS\n"
              "    , .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)\n`endif\n  );\nendmodule\n`endcelldefine\n\n")
    nin = (f"`celldefine\nmodule {IN} (Q, D, CK\n{pwr});\n  output Q;\n  input D, CK;\n{inout}"
           "  reg q;\n  initial q = 1'b0;\n  always @(CK or D) if (CK) q = D;\n  assign Q = q;\n"
           "endmodule\n`endcelldefine\n\n")
    end = f"`celldefine\nmodule {END} (D, R\n{pwr});\n  input D, R;\n{inout}endmodule\n`endcelldefine\n"
    return head + nin + stage + end


def check_verilog(path, n=6):
    """iverilog: nrbl_in, n alternating stages, nrbl_end; one token: exactly one Q high in every
    phase, in order, and none before or after."""
    kit.require_tool("iverilog")
    insts = [f"  {IN} i (.D(din), .CK(p2), .Q(b[1]));"]
    for k in range(1, n + 1):
        cell, ck, ckb = (STAGE, "p1", "p2") if k % 2 else (MIRR, "p2", "p1")
        insts.append(f"  {cell} s{k} (.D(b[{k}]), .CK({ck}), .CKB({ckb}), .Q(q[{k}]), .SO(b[{k + 1}]));")
    insts.append(f"  {END} e (.D(b[{n + 1}]), .R(din));")
    tb = f"""`timescale 1ns / 1ps
module tb;
  reg p1 = 0, p2 = 0, din = 0; wire [{n}:1] q; wire [{n + 1}:1] b; integer k, bad = 0;
{chr(10).join(insts)}
  initial begin
    din = 1; #100 p2 = 1; #5000 p2 = 0; #20 din = 0;
    for (k = 1; k <= {n + 2}; k = k + 1) begin
      if (k % 2) p1 = 1; else p2 = 1;
      #4000;
      if (k <= {n} && q !== ({n}'b1 << (k - 1))) bad = bad + 1;
      if (k > {n} && q !== 0) bad = bad + 1;
      if (k % 2) p1 = 0; else p2 = 0;
      #20;
    end
    $display("BAD %0d", bad); $finish;
  end
endmodule
"""
    return bench.run_iverilog(path, tb)


def areas():
    from cells import catalog
    return {n: catalog.CELLS[n].draw().width / 1000 * 2.72 for n in (IN, STAGE, MIRR, END)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.nrbl.liberty_nrbl")
    ap.add_argument("--corners", nargs="+", default=[short(c) for c in CORNERS])
    ap.add_argument("--gds", help="GDS holding the four nrbl cells (default: build them)")
    ap.add_argument("--out", type=Path, help="write only the Liberty files, here (default: the committed views, "
                    "datasheets and Verilog too)")
    ap.add_argument("--compare-to", type=Path, help="then compare with the files of the same name here (exit 1 if "
                    "any differ beyond 0.1 %%)")
    ap.add_argument("--json", type=Path, help="write {corner: {walks, why}} here (a corner where the register "
                    "does not walk gets no Liberty; flow/unmet.py reads this)")
    a = ap.parse_args(argv)
    try:
        a.corners = [short(c) for c in a.corners]      # tt/ss/ff keys, as verilog() reads them
        nets = run.netlists("extracted", a.gds)
        with ThreadPoolExecutor(len(a.corners)) as pool:
            got = dict(zip(a.corners, pool.map(lambda c: _measure_or_why(c, nets), a.corners)))
    except (InputError, eda.ToolFailed) as e:
        print(f"characterization.nrbl.liberty_nrbl: {e}", file=sys.stderr)
        return 2
    ms = {c: m for c, m in got.items() if not isinstance(m, str)}
    for c, why in got.items():
        if isinstance(why, str):
            print(f"NO LIBERTY at {get_corner(c).name}: {why} (a row of reports/unmet.tsv)")
    if a.json:
        a.json.write_text(json.dumps({get_corner(c).name: {"walks": not isinstance(m, str),
                                                           "why": m if isinstance(m, str) else ""}
                                      for c, m in got.items()}, indent=1))
    lib_dir = a.out or LIB_DIR
    lib_dir.mkdir(parents=True, exist_ok=True)
    ar = areas()
    written = []
    for c, m in ms.items():
        out = lib_dir / f"udon_sc_hd_nrbl__{get_corner(c).name}.lib"
        out.write_text(liberty(c, m, ar))
        written.append(out)
        print(c, " ".join(f"{k}={v:.3f}" for k, v in m["timing"].items()), "|",
              " ".join(f"{k}={v * 1000:.2f}fF" for k, v in m["caps"].items()))
        print(f"wrote {out}")
    if a.out:
        return libformat.compare_dirs(written, a.compare_to) if a.compare_to else 0
    from . import datasheets
    for f in datasheets.write(ms, {n: a / 2.72 for n, a in ar.items()}):
        print(f"wrote {f}")
    VERILOG.write_text(verilog(ms))
    ok, msg = check_verilog(VERILOG)
    print(f"wrote {VERILOG}; iverilog walk check: {'pass' if ok else 'FAIL'} ({msg})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
