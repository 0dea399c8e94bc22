"""Bootstrap capacitances of a stage in its register context, for the letter's divider.

Small-signal (ngspice .ac at 1 MHz) on three stages (previous, this, next) with their output loads:
the boot node D of the middle stage is biased at its precharge level with Q at 0 V (Cb inverted, as
at the start of the bootstrap) and driven by a 1 V AC source; every other node is an AC ground.
    cb   D<->Q charge: the Cb device, the enable's gate-source and every D-Q coupling
    cck  D<->CK: the enable's gate-drain overlap
    cp   everything from D except Q (ground, clocks, the neighbours' devices and wires): the letter's Cp
    cb_device  the Cb device alone at the same bias
Also, for extracted netlists: the wire capacitance on D that Magic wrote (C cards naming D).
"""
import math
import re
from pathlib import Path

from udon_audit import eda, kit

from ..bench import instance
from . import register

F = 1e6


def deck(nets, model, vboot):
    port = {c: eda.subckt_ports(p, register.full(c)) for c, p in nets.items()}
    s = f"* nrbl stage capacitances\n.lib \"{kit.spice_models()}\" {model}\n"
    s += "".join(f".include \"{p}\"\n" for p in dict.fromkeys(nets.values()))
    s += "VPWR vpwr 0 1.8\nVCK phi1 0 0\nVCKB phi2 0 0\n"
    s += f"VB b 0 dc {vboot:g} ac 1\nVQ q 0 0\n"
    s += "".join(f"V{n} {n} 0 0\n" for n in ("bp", "op", "bn", "on", "bnn"))
    stages = [("p", "nrbl_stage_mirrored", "bp", "phi2", "phi1", "op", "b"),
              ("m", "nrbl_stage", "b", "phi1", "phi2", "q", "bn"),
              ("n", "nrbl_stage_mirrored", "bn", "phi2", "phi1", "on", "bnn")]
    for tag, cell, d, ck, ckb, q, so in stages:
        s += instance(tag, register.full(cell), port[cell], {"D": d, "CK": ck, "CKB": ckb, "Q": q, "SO": so}, "vpwr")
        s += f"XL{tag} 0 {q} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128\n"
    w, l = cb_size(nets["nrbl_stage"])
    s += f"VBD bd 0 dc {vboot:g} ac 1\nXCBD 0 bd 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}\n"
    s += (f".control\nac lin 1 {F:g} {F:g}\n"
          f"let w2 = 2*pi*{F:g}\n"
          "let ctot = abs(imag(i(VB)))/w2\nlet cb = abs(imag(i(VQ)))/w2\nlet cck = abs(imag(i(VCK)))/w2\n"
          "let cbd = abs(imag(i(VBD)))/w2\n"
          "print ctot cb cck cbd\nquit\n.endc\n.end\n")
    return s


def cb_size(netlist):
    """(w, l) of the Cb device in a stage netlist: the nfet whose gate is D and both ends Q."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        tok = line.split()
        if len(tok) > 5 and tok[0][0] in "Xx" and "nfet_01v8" in line and tok[2] == "D" and tok[1] == tok[3] == "Q":
            w = float(re.search(r"\bw=([0-9.e+-]+)", line).group(1))
            l = float(re.search(r"\bl=([0-9.e+-]+)", line).group(1))
            return w, l
    raise eda.ToolFailed(f"no Cb device (gate D, source and drain Q) in {netlist}")


def wire_cap_on(netlist, net="D"):
    """Sum of Magic's C cards that touch net (F)."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Cc" and net in tok[1:3]:
            v = re.match(r"([0-9.e+-]+)([fpna]?)", tok[3].lower())
            total += float(v.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1}[v.group(2)]
    return total


def measure(nets, model, vboot):
    log = eda.ngspice(deck(nets, model, vboot))
    vals = {}
    for name in ("ctot", "cb", "cck", "cbd"):
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise eda.ToolFailed(f"stage capacitance '{name}' missing: " + log.strip()[-300:])
        vals[name] = float(m.group(1))
    return {"cb": vals["cb"], "cck": vals["cck"], "cp": vals["ctot"] - vals["cb"], "cb_device": vals["cbd"],
            "vboot_bias": vboot}
