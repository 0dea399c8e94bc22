"""The register deck: nrbl_in, N alternating stages, nrbl_end; every output loaded by 128 minimum
nfet_01v8 gates; two clocks and the serial input as pulse sources (changed per run by `alter`).

Netlists: "schematic" = the hand-written cells/cdl/udon_sc_hd__nrbl_*.cdl; "extracted" = Magic
extraction (mode rc: device parasitics and wire capacitance) of the built cells.
"""
from pathlib import Path

from udon_audit import eda, kit
from udon_audit.errors import InputError

from ..bench import instance
from .clocks import Timing

ROOT = Path(__file__).resolve().parents[2]
LIB = "udon_sc_hd"
CELLS = ("nrbl_in", "nrbl_stage", "nrbl_stage_mirrored", "nrbl_end")
STAGES = 32
TMAX_DIV = 50       # largest time step = run length / TMAX_DIV (the PWL corners are breakpoints and
                    # the truncation-error control sets the steps; th/10 gave the same peaks to 2 mV)
LOAD = "XL{k} 0 o{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128"   # 128 minimum gates


def full(short):
    return f"{LIB}__{short}"


def schematic_netlists() -> dict:
    nets = {c: ROOT / "cells" / "cdl" / f"{full(c)}.cdl" for c in CELLS}
    for p in nets.values():
        if not p.exists():
            raise InputError(f"missing schematic {p}")
    return nets


def extracted_netlists(gds: Path, work: Path, mode: str = "rc") -> dict:
    work.mkdir(parents=True, exist_ok=True)
    return {c: eda.magic_extract(gds, full(c), work / f"{full(c)}.{mode}.spice", mode) for c in CELLS}


def clock_of_phase(k):
    return "phi1" if k % 2 else "phi2"


def netlist(nets: dict, n: int = STAGES) -> str:
    """Circuit text (no analysis): sources named VPHI1 VPHI2 VSIN, nodes o1..on, b1..b(n+1)."""
    s = "".join(f".include \"{p}\"\n" for p in dict.fromkeys(nets.values()))
    s += "".join(f"V{v} {v.lower()} 0 pwl(0 0 1n 0)\n" for v in ("PHI1", "PHI2", "SIN")) + "VPWR vpwr 0 1.8\n"
    port = {c: eda.subckt_ports(p, full(c)) for c, p in nets.items()}
    s += instance("in", full("nrbl_in"), port["nrbl_in"], {"D": "sin", "CK": "phi2", "Q": "b1"}, "vpwr")
    for k in range(1, n + 1):
        cell = "nrbl_stage" if k % 2 else "nrbl_stage_mirrored"
        pins = {"D": f"b{k}", "CK": clock_of_phase(k), "CKB": clock_of_phase(k + 1),
                "Q": f"o{k}", "SO": f"b{k + 1}"}
        s += instance(f"s{k}", full(cell), port[cell], pins, "vpwr")
        s += LOAD.format(k=k) + "\n"
    s += instance("end", full("nrbl_end"), port["nrbl_end"],
                  {"D": f"b{n + 1}", "R": "sin"}, "vpwr")
    return s


def deck(nets: dict, model: str, n: int = STAGES) -> str:
    return (f"* NRBL register, {n} stages\n.lib \"{kit.spice_models()}\" {model}\n"
            + netlist(nets, n) + ".end\n")


def run_commands(t: Timing, n: int, data: Path) -> str:
    """nutmeg commands for one transient with timing t; writes the outputs, boot nodes and the clock and
    serial-input sources (voltage and current) to data."""
    def pwl(pts):
        return "[ " + " ".join(f"{a:.9g}" for a in pts) + " ]"
    tmax = t.stop(n) / TMAX_DIV
    vecs = " ".join([f"v(o{k})" for k in range(1, n + 1)] + [f"v(b{k})" for k in range(1, n + 2)]
                    + [f"v({s}) i(v{s})" for s in ("phi1", "phi2", "sin")])   # sources: energy.py
    return "\n".join([
        f"option temp={t.temp:g}",
        f"alter @VPHI1[pwl] = {pwl(t.clock_pwl(1, n))}",
        f"alter @VPHI2[pwl] = {pwl(t.clock_pwl(0, n))}",
        f"alter @VSIN[pwl] = {pwl(t.sin_pwl(n))}",
        f"tran {tmax:.4g} {t.stop(n):.6g} 0 {tmax:.4g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data} {vecs}",
        "destroy all"])
