"""Sequential cells: flip-flops and a latch, drawn by cells.generator from their hand-written CDL.

Data only: pins, the clock pin, the kit cell of the same function. The circuits are the CDLs'
(cells/cdl/<cell>.cdl: transmission-gate master-slave with clocked-inverter feedback); their
characterization (setup/hold, CK->Q, Liberty ff/latch groups) is characterization/seq*.
"""
from . import draw as D
from . import generator
from .core import LIB
from .spec import CellSpec

# Flip-flops are drawn in blocks (cells.generator.join), named by the device names of their CDLs: the
# master latch with its clock inverter, the slave latch with its two, the output inverter; the latch
# dlxtp_1 too (as one row no layout gave its Q room for the router's via1: cells/README.md). Each block and
# the join are routed in the "hv" style (li1 vertical, met1 horizontal: cells.route.STYLES).
MASTER = r"XM[NP](CM|TM|FM|FM2|M|RM)"
SLAVE = r"XM[NP](CS|KS|TS|FS|FS2|S|RS)"
OUT = r"XM[NP]Q\d*"
INPUT = r"XM[NP]D"                       # the input inverter, drawn with the master
LATCH = r"XM[NP](G|K|D|T|F|F2|M)"         # dlxtp_1: its gate inverters, input inverter and latch

# short name -> (inputs, output, clock pin, blocks or None)
DEFS = {
    "dlxtp_1": (("D", "GATE"), "Q", "GATE", [[LATCH], [OUT]]),
    "dfxtp_1": (("CLK", "D"), "Q", "CLK", [[INPUT, MASTER], [SLAVE], [OUT]]),
    "dfxtp_2": (("CLK", "D"), "Q", "CLK", [[INPUT, MASTER], [SLAVE], [OUT]]),
}
# not drawn yet (reports/unmet.tsv): dfrtp_1 (CLK D RESET_B -> Q, blocks [INPUT, MASTER], [SLAVE], [OUT]) and
# edfxtp_1 (CLK D DE -> Q, blocks [MASTER], [ENABLE], [SLAVE], [OUT]): their blocks route, the join does
# not (CLK finds no path between master and slave: RESET_B's pads, or the enable block it must cross)


def _spec(short, inputs, out, clock, blocks):
    name = f"{LIB}__{short}"
    draw = generator.drawer(name, inputs, (out,), blocks, "hv" if blocks else "plain")
    return CellSpec(name=name, function="", inputs=inputs, outputs=(out,), height_um=D.ROW_H / 1000,
                    kit_equivalent=f"sky130_fd_sc_hd__{short}", kind="seq", draw=draw, clocks=(clock,))


CELLS = [_spec(k, *v) for k, v in DEFS.items()]
