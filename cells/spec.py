"""CellSpec: what a cell is, for every view generator (LEF, Verilog, Liberty, sign-off)."""
from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class CellSpec:
    name: str                 # udon_sc_hd__inv_1
    function: str             # Verilog expression of the inputs per output, e.g. "!A"
    inputs: tuple
    outputs: tuple
    height_um: float
    kit_equivalent: str       # sky130_fd_sc_hd__inv_1
    kind: str                 # "comb"
    draw: Callable = None     # () -> cells.draw.Canvas
    clocks: tuple = ()        # input pins that are clocks (LEF USE CLOCK, Liberty clock : true)

    @property
    def ports(self) -> tuple:
        """The cell's declared SPICE port order, the one a netlist that instantiates it by position relies on:
        its inputs, its outputs, then the supplies. Every CDL's .subckt line (and its '* Ports:' line) holds it."""
        return self.inputs + self.outputs + SUPPLY_PORTS


SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
