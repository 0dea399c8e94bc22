"""DC/AC tests of the physical cells on their extracted netlists (Magic pex, R and C), the kit cells
of the same name extracted the same way.

Stated tests (at tt and ss model corners, 1.80 V):
- decap_4/8: capacitance VPWR-VGND from a 1 MHz AC run (VPB on VPWR, VNB on VGND). Pass: at least
  the kit decap of the same name (same footprint), so at least its capacitance per um2.
- diode_2: reverse leakage with DIODE at 1.80 V at most LEAK_LIMIT_PA and at most LEAK_KIT_RATIO x the
  kit's; forward: FORWARD_A drawn out of DIODE must leave it above -CLAMP_LIMIT_V (it clamps a negative
  antenna charge; without the diode the node follows the source).
- fill_N: the extracted netlist has no device (parasitic R and C only) and the ports VGND VNB VPB VPWR,
  four nets (a short between rails merges two of them).
Liberty (--lib-out): udon_sc_hd_physical__<corner>.lib at each corner's own supply: decap area and
leakage; diode_2 area, leakage per DIODE state, DIODE capacitance at half the supply.
CLI: python -m characterization.physical [--corners tt ss] [--json OUT] [--lib-out DIR [--compare-to DIR]]
"""
import argparse
import json
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench, datasheet_devices, libformat
from .cellset import KIT_LIB, OUR_LIB, Cell, our_cells
from .corners import CORNERS, corner as get_corner
from .extract import extract

TEST_V = 1.80
AC_HZ = 1e6
FORWARD_A = 10e-6
CLAMP_LIMIT_V = 0.9
LEAK_LIMIT_PA = 10.0
LEAK_KIT_RATIO = 1.10      # ours is 0.4485 um2 / 2.68 um against the kit's 0.4347 / 2.64
DECAPS, DIODE, FILLS = ("decap_4", "decap_8"), "diode_2", ("fill_1", "fill_2", "fill_4", "fill_8")
FILL_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
LIB = f"{OUR_LIB}_physical"
WORK = Path(__file__).resolve().parent.parent / "build" / "char" / "physical"


def kit(short):
    return Cell(f"{KIT_LIB}__{short}", "", (), ())


def netlists(shorts=DECAPS + (DIODE,) + FILLS, with_kit=True) -> dict:
    """{'decap_4': path, 'kit:decap_4': path, ...}: pex extractions of ours and of the kit's."""
    ours = our_cells()
    out = {s: extract(ours[s]) for s in shorts}
    if with_kit:
        out.update({f"kit:{s}": extract(kit(s)) for s in shorts if s in DECAPS or s == DIODE})
    return out


def diode_units(net: Path) -> Path:
    """A copy of net for simulation with Magic's diode area/perim (um2 x 1e12, um x 1e6) in um2 / um as
    the combined models read them (scale=1e-6): area=0.4485 gives 0.52 fF and -0.82 V at 100 uA forward,
    area=4.485e+11 a 0.9 mA reverse current at 0.9 V. FET lines are untouched (Magic writes um)."""
    def fix(m):
        kv = {k: float(v) for k, v in re.findall(r"(area|perim)=(\S+)", m.group(2))}
        return f"{m.group(1)} perim={kv['perim'] * 1e-6:.6g} area={kv['area'] * 1e-12:.6g}"
    out = WORK / f"{Path(net).stem}.{Path(net).parent.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(re.sub(r"^(X\S+ \S+ \S+ sky130_fd_pr__diode_\S+)((?: \w+=\S+)+)$", fix,
                          Path(net).read_text(), flags=re.M))
    return out


def _subckt(key):
    return f"{KIT_LIB}__{key[4:]}" if key.startswith("kit:") else f"{OUR_LIB}__{key}"


def deck(nets: dict, model: str, temp: float, vdd: float) -> str:
    """One deck for every decap and diode netlist in nets: an op (leakage, clamp) and a 1 MHz AC run."""
    c = replace(get_corner("tt"), model=model, temp=temp, vdd=vdd)
    lines = [bench.header(c, "physical cells"), ".option gmin=1e-18",   # the 1e-12 default would add 1.8 pA to a fA diode leakage
             *(f".include \"{diode_units(p)}\"" for p in sorted(set(nets.values()))),
             f"Vdd vdd 0 {vdd}"]
    op, ac = [], []
    for k, (key, net) in enumerate(sorted(nets.items())):
        sub, tag = _subckt(key), key.replace(":", "_")
        ports = bench.ports_of(net, sub)
        if "DIODE" in ports:
            lines += [f"Vr{k} r{k} 0 {vdd}", f"Vc{k} c{k} 0 {vdd / 2} ac 1", f"If{k} f{k} 0 {FORWARD_A}", f"Rf{k} f{k} 0 1e12"]
            lines += [bench.instance(f"{s}{k}", sub, ports, {"DIODE": f"{s}{k}"}).strip() for s in "rcf"]
            op += [(f"leak_{tag}", f"-i(Vr{k}) * 1e12"), (f"vf_{tag}", f"v(f{k})")]
            ac += [(f"cpin_{tag}", f"-imag(i(Vc{k})) / (2 * pi * {AC_HZ}) * 1e15")]
        elif "VPWR" in ports and "DIODE" not in ports:
            lines += [f"Vs{k} s{k} 0 {vdd} ac 1", bench.instance(f"d{k}", sub, ports, {}, vdd=f"s{k}").strip()]
            op += [(f"pw_{tag}", f"-i(Vs{k}) * {vdd} * 1e9")]
            ac += [(f"cap_{tag}", f"-imag(i(Vs{k})) / (2 * pi * {AC_HZ}) * 1e15")]
    ctl = ["op"] + [f"let {n} = {e}\necho \"{n} = $&{n}\"" for n, e in op]
    ctl += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"] + [f"let {n} = {e}\necho \"{n} = $&{n}\"" for n, e in ac]
    return "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\nquit\n.endc\n.end\n"


def run(nets: dict, points: list) -> list:
    """points: [(model, temp, vdd)] -> [{name: value}] (leak_* pA, vf_* V, pw_* nW, cap_*/cpin_* fF)."""
    sim = {k: v for k, v in nets.items() if not k.split(":")[-1].startswith("fill")}
    logs = bench.run_all([deck(sim, *p) for p in points])
    names = [ln.split()[1] for ln in deck(sim, *points[0]).splitlines() if ln.startswith("let ")]
    return [eda.parse_meas(log, names) for log in logs]


def fill_failures(short, net) -> list:
    sub = f"{OUR_LIB}__{short}"
    devs = [d for d in eda.subckt_devices(net, sub) if d[0] in "XMDQ"]    # not the parasitic R and C
    ports = eda.subckt_ports(net, sub)
    bad = [f"{len(devs)} devices: {devs[0]}"] if devs else []
    if sorted(ports) != FILL_PORTS:
        bad.append(f"ports {' '.join(sorted(ports))}, not {' '.join(FILL_PORTS)} (rails shorted?)")
    return bad


def verdicts(nets: dict, res: dict) -> dict:
    """{cell: {"ok", "corners": {corner: figures}, "failures": [...]}} for every cell in nets."""
    out = {}
    for key in sorted(k for k in nets if not k.startswith("kit:")):
        bad, figs = [], {}
        if key.startswith("fill"):
            bad = fill_failures(key, nets[key])
        for cn, r in res.items():
            t = key
            if key in DECAPS:
                figs[cn] = {"cap_fF": r[f"cap_{t}"], "kit_cap_fF": r.get(f"cap_kit_{t}"), "leak_nW": r[f"pw_{t}"]}
                if figs[cn]["kit_cap_fF"] is not None and r[f"cap_{t}"] < r[f"cap_kit_{t}"]:
                    bad.append(f"{cn}: {r[f'cap_{t}']:.2f} fF below the kit's {r[f'cap_kit_{t}']:.2f} fF")
                if r[f"cap_{t}"] <= 0:
                    bad.append(f"{cn}: no capacitance ({r[f'cap_{t}']:.3g} fF)")
            elif key == DIODE:
                figs[cn] = {"leak_pA": r[f"leak_{t}"], "v_forward": r[f"vf_{t}"], "cpin_fF": r[f"cpin_{t}"],
                            "kit_leak_pA": r.get(f"leak_kit_{t}"), "kit_v_forward": r.get(f"vf_kit_{t}")}
                kl = r.get(f"leak_kit_{t}")
                if r[f"leak_{t}"] > LEAK_LIMIT_PA or (kl is not None and r[f"leak_{t}"] > LEAK_KIT_RATIO * kl):
                    bad.append(f"{cn}: reverse leakage {r[f'leak_{t}']:.3g} pA (limit {LEAK_LIMIT_PA:g} pA and "
                               f"{LEAK_KIT_RATIO:g} x the kit's {kl if kl is not None else float('nan'):.3g} pA)")
                if r[f"vf_{t}"] < -CLAMP_LIMIT_V:
                    bad.append(f"{cn}: no clamp, DIODE at {r[f'vf_{t}']:.3g} V with {FORWARD_A * 1e6:g} uA drawn")
        out[f"{OUR_LIB}__{key}"] = {"ok": not bad, "corners": figs, "failures": bad}
    return out


def test(corners=("tt", "ss"), nets=None) -> dict:
    nets = nets or netlists()
    pts = [(get_corner(c).model, get_corner(c).temp, TEST_V) for c in corners]
    return verdicts(nets, dict(zip(corners, run(nets, pts))))


# ---------------------------------------------------------------- Liberty
def _area(short):
    from cells import catalog
    return catalog.CELLS[f"{OUR_LIB}__{short}"].draw().width / 1000 * 2.72


def liberty(cname, r: dict) -> str:
    n = libformat._n
    body = ""
    for s in DECAPS:
        body += (f'    cell ("{OUR_LIB}__{s}") {{\n        area : {n(_area(s))};\n'
                 f'        cell_footprint : "{OUR_LIB}__decap";\n        cell_leakage_power : {n(max(r[f"pw_{s}"], 0))};\n'
                 + libformat._PG + "    }\n\n")
    c = get_corner(cname)
    leak_nw = r[f"leak_{DIODE}"] * 1e-12 * c.vdd * 1e9
    cap = r[f"cpin_{DIODE}"] * 1e-3
    body += (f'    cell ("{OUR_LIB}__{DIODE}") {{\n        leakage_power () {{\n            value : {n(leak_nw)};\n'
             f'            when : "DIODE";\n        }}\n        leakage_power () {{\n            value : {n(0)};\n'
             f'            when : "!DIODE";\n        }}\n        area : {n(_area(DIODE))};\n'
             f'        cell_footprint : "{OUR_LIB}__diode";\n        cell_leakage_power : {n(leak_nw / 2)};\n'
             + libformat._PG + f'        pin ("DIODE") {{\n            capacitance : {n(cap)};\n'
             f'            direction : "input";\n            max_transition : 1.5000000000;\n'
             f'            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n        }}\n    }}\n\n')
    return libformat.header(f"{LIB}__{c.name}", c) + "\n" + body + "}\n"


def write_libs(out_dir: Path, corners=tuple(CORNERS), nets=None) -> list:
    nets = nets or netlists(with_kit=False)
    cs = [get_corner(c) for c in corners]
    res = run(nets, [(c.model, c.temp, c.vdd) for c in cs])
    out_dir.mkdir(parents=True, exist_ok=True)
    files = []
    for c, r in zip(cs, res):
        f = out_dir / f"{LIB}__{c.name}.lib"
        f.write_text(liberty(c.name, r))
        files.append(f)
    return files


# ---------------------------------------------------------------- datasheets and PPA
ROOT = WORK.parent.parent.parent
WHAT = {"fill": "Filler: row frame only (rails, nwell, implants), no device. LEF CLASS CORE SPACER.",
        "decap": "Decoupling capacitor: an nfet with its gate on VPWR (source/drain VGND) and an hvt pfet with its "
                 "gate on VGND (source/drain VPWR), channel length across the cell. LEF CLASS CORE SPACER (as the kit).",
        "diode": "Antenna diode: n+ diffusion in the pwell (anode VNB, cathode DIODE). LEF CLASS CORE ANTENNACELL, "
                 "its ANTENNADIFFAREA the diode's area (udon-audit check lef_gds compares them)."}


def _rows(short, v):
    f = v["corners"]
    if short in DECAPS:
        return ["| corner | C VPWR-VGND (fF) | kit (fF) | fF/um2 | kit fF/um2 |", "|---|---|---|---|---|"] + [
            f"| {c} 1.80 V | {x['cap_fF']:.2f} | {x['kit_cap_fF']:.2f} | {x['cap_fF'] / _area(short):.3f} | "
            f"{x['kit_cap_fF'] / _area(short):.3f} |" for c, x in f.items()]
    if short == DIODE:
        return ["| corner | reverse leakage at 1.80 V (pA) | kit (pA) | V(DIODE) at 10 uA out (V) | kit (V) | "
                "C(DIODE) at 0.90 V (fF) |", "|---|---|---|---|---|---|"] + [
            f"| {c} | {x['leak_pA']:.3g} | {x['kit_leak_pA']:.3g} | {x['v_forward']:.3f} | {x['kit_v_forward']:.3f} | "
            f"{x['cpin_fF']:.2f} |" for c, x in f.items()]
    return ["Extracted netlist: no device, ports VGND VNB VPB VPWR on four nets (not shorted)."]


def write_reports(res: dict):
    sheets = ROOT / "cells" / "datasheets"
    ppa = ["# Physical cells against the kit cells of the same name\n",
           "Extracted netlists (Magic pex) of ours and of the kit's GDS, same deck and model file "
           "(`python -m characterization.physical --reports`). Areas: ours from the drawn cell, the kit's from its LEF SIZE.\n",
           "| cell | area (um2) | kit area (um2) | test |", "|---|---|---|---|"]
    from .cellset import size_um
    for n, v in res.items():
        s = n.split("__")[1]
        ppa.append(f"| {s} | {_area(s):.4f} | {(lambda w, h: w * h)(*size_um(kit(s))):.4f} | {'pass' if v['ok'] else 'FAIL'} |")
    ppa += ["", "Open finding: fill_1/2/4/8 hold only the row frame, which is measured on the kit tap cell, so each "
            "equals the kit's fill of the same width on diff, poly, li1 and met1 (XOR area 0; also on mcon, nwell, "
            "nsdm, psdm, hvtp): flow.signoff_layout's XOR fails them."]
    for name, v in res.items():
        short = name.split("__")[1]
        kind = "fill" if short in FILLS else "decap" if short in DECAPS else "diode"
        body = _rows(short, v)
        (sheets / f"{name}.md").write_text(
            f"# {name}\n\n{WHAT[kind]}\n\n- Size: {_area(short) / 2.72:.2f} x 2.72 um (SITE unithd), "
            f"{_area(short):.4f} um2, as sky130_fd_sc_hd__{short}.\n- Pins: "
            f"{'DIODE (input), ' if kind == 'diode' else ''}VPWR, VGND, VPB, VNB. No tap: the kit tap cell gives them.\n"
            f"\n{datasheet_devices.section(name)}\n\n## Measured (characterization/physical.py; stated limits in its docstring)\n\n" + "\n".join(body) + "\n")
        if kind != "fill":
            ppa += ["", f"## {short}", ""] + body
    (ROOT / "reports" / "ppa_physical.md").write_text("\n".join(ppa) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.physical")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--json", type=Path, help="write {cell: {ok, corners, failures}} here (the CI sim column)")
    ap.add_argument("--lib-out", type=Path, help="also write the Liberty files (every corner) here")
    ap.add_argument("--compare-to", type=Path, help="compare them with the files of the same name here")
    ap.add_argument("--reports", action="store_true", help="write the datasheets and reports/ppa_physical.md")
    a = ap.parse_args(argv)
    t = time.time()
    try:
        nets = netlists()
        res = test(tuple(a.corners), nets)
        files = write_libs(a.lib_out, nets=nets) if a.lib_out else []
    except (InputError, eda.ToolFailed) as e:
        print(f"characterization.physical: {e}", file=sys.stderr)
        return 2
    for cell, v in res.items():
        figs = "; ".join(f"{c} " + ", ".join(f"{k} {x:.4g}" for k, x in f.items() if x is not None)
                         for c, f in v["corners"].items())
        print(f"{'ok  ' if v['ok'] else 'FAIL'} {cell}: {figs or 'no device, ports ' + ' '.join(FILL_PORTS)}")
        for b in v["failures"]:
            print(f"     {b}")
    if a.reports:
        write_reports(res)
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(res, indent=1))
    rc = 0 if all(v["ok"] for v in res.values()) else 1
    if files:
        print("wrote " + " ".join(str(f) for f in files))
        if a.compare_to:
            rc |= libformat.compare_dirs(files, a.compare_to)
    print(f"{len(res)} cells in {time.time() - t:.1f} s")
    return rc


if __name__ == "__main__":
    sys.exit(main())
