# A real block through OpenROAD-flow-scripts (issue 14)

Written by `python -m block.realblock --report` (`make realblock`): ORFS at $FLOW_HOME as installed, NUM_CORES=4, 387 s in all. Platform udon_sc_hd: `platform/udon_sc_hd/` (our cells, the kit's tech LEF, sky130hd rules, the kit tap cell); sky130hd: the kit cells. ORFS repairs setup at ss_n40C_1v60 and hold at ff_n40C_1v95 (block/realblock_corners.mk); sign-off checks all four corners with ORFS's SPEF.

Our cells the udon_sc_hd platform keeps out of the flow (DONT_USE_CELLS), measured in the run:

- udon_sc_hd__clkbuf_16: met2 under the PDN via stacks
- udon_sc_hd__clkinv_16: met2 under the PDN via stacks

Liberty and Verilog made in the run (not committed yet): none.

## gcd (top `gcd`), clock 10.0 ns

| | udon_sc_hd | sky130hd |
|---|---|---|
| cells (no tap/fill) | 503 | 351 |
| cell area (um2, no tap/fill) | 3500.86 | 3271.88 |
| core area (um2) | 7807.5 | 6060.8 |
| wirelength (um, detailed route) | 8245 | 6694 |
| detailed-route DRC | 0 | 0 |
| antenna diodes | 0 | 0 |
| tt_025C_1v80: WNS / TNS / worst hold (ns) | 4.783 / 0.0 / 0.641 | 4.644 / 0.0 / 0.495 |
| ss_100C_1v60: WNS / TNS / worst hold (ns) | 3.09 / 0.0 / 1.025 | 1.392 / 0.0 / 0.983 |
| ss_n40C_1v60: WNS / TNS / worst hold (ns) | 1.929 / 0.0 / 1.121 | 0.607 / 0.0 / 0.975 |
| ff_n40C_1v95: WNS / TNS / worst hold (ns) | 5.581 / 0.0 / 0.46 | 5.914 / 0.0 / 0.32 |
| power at tt (mW, OpenSTA, SPEF) | 0.5662 | 0.6087 |
| Magic full DRC | pass (0) | **FAIL** (106) |
| KLayout kit deck | pass (0) | pass (0) |
| netgen LVS | pass (Circuits match uniquely.) | pass (Circuits match uniquely.) |
| gate-level sim vs RTL | pass (28/28 pairs) | pass (28/28 pairs) |
| STA at every corner | pass | pass |
| ORFS runtime (s) | 109.58 | 78.69 |
| sign-off runtime (s) | 15.1 | 15.0 |

![gcd on udon_sc_hd](realblock_gcd_udon_sc_hd.png)
![gcd on sky130hd](realblock_gcd_sky130hd.png)

udon_sc_hd cells: a21oi_1 47, a21oi_2 5, and2_1 8, buf_1 60, buf_2 1, buf_4 3, clkbuf_8 5, dfxtp_1 34, dfxtp_2 1, inv_1 31, inv_2 5, inv_4 2, mux2_1 19, nand2_1 73, nand3_1 25, nor2_1 64, nor2_4 1, nor3_1 22, o21ai_1 62, o21ai_2 8, or2_1 4, xnor2_1 21, xor2_1 2.
sky130hd cells: a2111o_1 1, a211oi_2 1, a21boi_0 2, a21o_1 4, a21oi_1 19, a221o_1 1, a22o_1 1, a2bb2oi_1 1, a31oi_1 8, and2_1 1, and3_1 1, and4_1 2, and4_4 1, buf_4 8, clkbuf_1 1, clkbuf_16 5, clkdlybuf4s15_1 53, clkinv_1 3, dfxtp_1 2, dfxtp_2 1, edfxtp_1 32, inv_1 15, maj3_1 2, maj3_2 2, mux2_2 9, nand2_1 30, nand2b_1 14, nand3_1 12, nand3_2 1, nand3b_1 1, nand4_1 1, nor2_1 18, nor2_2 2, nor2b_1 10, nor3_1 9, nor4_1 5, o2111a_1 1, o2111ai_2 1, o211ai_1 3, o21a_1 2, o21ai_0 24, o221a_2 1, o221ai_2 1, o22ai_1 1, o31a_1 2, o31ai_1 6, or2_2 2, or2_4 1, or3_1 1, or4_1 1, xnor2_1 20, xor2_1 5.

## gcdstep (top `gcd_step`), clock 10.0 ns

| | udon_sc_hd | sky130hd |
|---|---|---|
| cells (no tap/fill) | 276 | 245 |
| cell area (um2, no tap/fill) | 1300.0 | 1805.48 |
| core area (um2) | 2499.9 | 2522.4 |
| wirelength (um, detailed route) | 2840 | 3017 |
| detailed-route DRC | 0 | 0 |
| antenna diodes | 0 | 0 |
| tt_025C_1v80: WNS / TNS / worst hold (ns) | 3.147 / 0.0 / 4.34 | 3.445 / 0.0 / 4.48 |
| ss_100C_1v60: WNS / TNS / worst hold (ns) | 1.61 / 0.0 / 4.533 | 1.01 / 0.0 / 4.909 |
| ss_n40C_1v60: WNS / TNS / worst hold (ns) | 0.808 / 0.0 / 4.566 | 0.334 / 0.0 / 4.989 |
| ff_n40C_1v95: WNS / TNS / worst hold (ns) | 3.882 / 0.0 / 4.25 | 4.397 / 0.0 / 4.311 |
| power at tt (mW, OpenSTA, SPEF) | 0.0776 | 0.1094 |
| Magic full DRC | pass (0) | **FAIL** (133) |
| KLayout kit deck | pass (0) | pass (0) |
| netgen LVS | pass (Circuits match uniquely.) | pass (Circuits match uniquely.) |
| gate-level sim vs RTL | pass (28/28 pairs) | pass (28/28 pairs) |
| STA at every corner | pass | pass |
| ORFS runtime (s) | 65.52 | 71.99 |
| sign-off runtime (s) | 11.5 | 14.0 |

![gcdstep on udon_sc_hd](realblock_gcdstep_udon_sc_hd.png)
![gcdstep on sky130hd](realblock_gcdstep_sky130hd.png)

udon_sc_hd cells: a21oi_1 16, a21oi_2 3, and2_1 3, buf_1 66, buf_2 1, buf_4 1, inv_1 25, inv_2 4, mux2_1 1, nand2_1 45, nand3_1 12, nor2_1 23, nor3_1 13, o21ai_1 36, o21ai_2 1, or2_1 2, xnor2_1 23, xor2_1 1.
sky130hd cells: a2111oi_0 1, a21oi_1 4, a2bb2oi_1 1, a31o_2 1, a31o_4 1, a31oi_1 1, a31oi_4 1, and2_1 2, and3_1 1, and4_1 2, buf_4 6, buf_6 1, clkdlybuf4s15_1 66, clkinv_2 1, inv_1 12, inv_2 1, maj3_1 6, maj3_2 2, mux2i_1 1, nand2_1 47, nand2b_1 8, nand3_1 2, nand3b_1 1, nand4_4 1, nand4b_1 1, nor2_1 10, nor2b_1 6, nor3_1 1, nor3b_1 2, nor4_1 5, nor4b_1 1, nor4bb_1 1, o211a_1 1, o211ai_2 1, o21a_1 1, o21ai_0 2, o21ai_1 8, o221ai_1 1, o22ai_1 1, o311ai_1 1, o31ai_2 1, o41ai_2 1, or2_1 1, or2b_2 1, or4_4 1, xnor2_1 23, xor2_1 4.

## What does not work

- gcd on sky130hd: magic_drc fails: {'poly overlap of poly contact < 0.08um in one direction (lico @ sky130_fd_sc_hd__clkdlybuf4s15_1': 106}
- gcdstep on sky130hd: magic_drc fails: {'poly overlap of poly contact < 0.08um in one direction (lico @ sky130_fd_sc_hd__clkdlybuf4s15_1': 132, 'poly overlap of poly contact < 0.08um in one direction (lico @ sky130_fd_sc_hd__a2111oi_0': 1}
