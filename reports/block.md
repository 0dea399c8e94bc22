# Placed-and-routed blocks (issue 7)

Cells: udon_sc_hd. Written by `python -m block.run --report` (`make block-signoff`); OpenROAD 26Q2, 2 threads, 2 cores available, 124 s in all.

| | nrbl32 | allcells |
|---|---|---|
| instances placed (tap and fill cells included) | 233 | 221 |
| die (um) | 48.96 x 48.96 | 43.52 x 43.52 |
| cell area (um2) | 1171.0 | 379.0 |
| utilisation (%) | 62.0 | 26.0 |
| wirelength (um) | 1120.0 | 242.0 |
| detailed-route DRC violations | 0 | 0 |
| antenna violations (reported) | 0 | 0 |
| Magic DRC | pass (0) | pass (0) |
| KLayout DRC (kit deck) | pass (0) | pass (0) |
| netgen LVS | pass (Circuits match uniquely.) | pass (Circuits match uniquely.) |
| STA tt: setup / hold slack (ns) | pass (898.634, 101.064) | pass (5.295, 0.323) |
| STA ss: setup / hold slack (ns) | pass (897.311, 101.584) | pass (3.16, 0.533) |
| token walk, extracted, tt | pass (32/32 outputs pulse, q0 at 6.00 us, q31 at 37.00 us; in order, one at a time) | not run |
|   clock period (us) / stage output peaks (V) / precharge node peaks (V) | 2 / 1.81-1.82 / 1.45-1.68 |  |
| token walk, extracted, ss | pass (32/32 outputs pulse, q0 at 6.00 us, q31 at 37.00 us; in order, one at a time) | not run |
|   clock period (us) / stage output peaks (V) / precharge node peaks (V) | 2 / 1.60-1.61 / 1.28-1.42 |  |

Runtimes (s), OpenROAD steps from block/flow.tcl:

| step | nrbl32 | allcells |
|---|---|---|
| read | 0.14 | 0.09 |
| floorplan | 0.01 | 0.0 |
| tapcell | 0.0 | 0.0 |
| place | 0.17 | 0.1 |
| pdn | 0.04 | 0.03 |
| grt | 0.07 | 0.06 |
| drt | 4.55 | 8.49 |
| fill | 0.0 | 0.0 |
| write | 0.09 | 0.03 |
| pnr | 5.3 | 8.96 |
| merge | 0.2 | 0.08 |
| magic_drc | 1.25 | 1.11 |
| klayout_drc | 3.25 | 2.66 |
| lvs | 1.22 | 1.14 |
| sta_tt | 0.08 | 0.06 |
| sta_ss | 0.09 | 0.06 |
| sim_tt | 53.16 |  |
| sim_ss | 45.02 |  |

Verdict: nrbl32 PASS, allcells PASS

## Cells placed and routed (the routed DEF COMPONENTS, instances per cell)

48 of the 48 MACROs of `cells/views/udon_sc_hd.lef` are placed in the routed blocks (whether each block routed and signed off: its verdict above).

- nrbl32: sky130_fd_sc_hd__tapvpwrvgnd_1 27, buf_2 32, clkbuf_16 2, clkgen2ph_1 1, fill_1 32, fill_2 38, fill_4 19, fill_8 48, nrbl_end 1, nrbl_in 1, nrbl_stage 16, nrbl_stage_mirrored 16
- allcells: sky130_fd_sc_hd__tapvpwrvgnd_1 16, a21oi_1 1, a21oi_2 1, and2_1 1, buf_1 1, buf_16 1, buf_4 1, buf_8 1, clkbuf_4 1, clkbuf_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 1, conb_1 1, decap_4 1, decap_8 1, dfxtp_1 1, dfxtp_2 1, diode_2 1, dlxtp_1 1, fill_1 27, fill_2 33, fill_4 31, fill_8 77, inv_1 1, inv_2 1, inv_4 1, inv_8 1, mux2_1 1, nand2_1 1, nand2_2 1, nand2_4 1, nand3_1 1, nor2_1 1, nor2_2 1, nor2_4 1, nor3_1 1, o21ai_1 1, o21ai_2 1, or2_1 1, xnor2_1 1, xor2_1 1

## How the blocks are made (block/flow.tcl, block/run.py)

- Netlists: block/nrbl32.v and block/allcells.v, written by block/netlist.py (nrbl_in, 32 stages alternating
  nrbl_stage on phi1 / nrbl_stage_mirrored on phi2, nrbl_end; clkgen2ph_1 -> one clkbuf_16 per phase; a buf_2
  on each output). allcells is derived from the committed LEF: one instance of every MACRO that nrbl32 does
  not use, in LEF order, by the pins' LEF DIRECTION and USE: a chain from port a through each cell's first data
  input and first output (its further inputs on the nets before, clock inputs on port clk, outputs of a cell
  with no data input such as conb_1 on ports of their own); fill and decap cells stand alone, diode_2 sits on
  the chain. A cell added to the LEF lands there with no edit. The block stage then checks that every MACRO of
  the committed LEF is among the COMPONENTS of the two routed DEFs (build/block/cells.json).
- OpenROAD Tcl, no ORFS Makefile: platform tech LEF + the platform's merged kit LEF (for the tap cell) from
  $FLOW_HOME, our LEF and Liberty.
  `initialize_floorplan -site unithd -additional_sites unithddbl` (the tech LEF's double-height site, which
  our clkbuf_16/clkinv_16 use; a SITE declared in a cell LEF is accepted too). Kit tap cells by the platform's
  tapcell.tcl (distance 14 um), the platform's pdn.tcl (met1 rails, met4/met5 straps), global and detailed
  placement, global and detailed route (0 violations required, read from the log and the DRC report; at most 16
  iterations), our fill cells (fill_1/2/4/8) by the filler.
- Our clock cells stay ours: no CTS, repair_design, repair_timing, remove_buffers or buffer_ports is called;
  the clock nets (clk, phi1_g, phi2_g, phi1, phi2) and, after the power connections, every instance are
  dont_touch; the routed netlist must match the source in LVS.
- The NRBL stages are placed in order along the rows before global placement (boot nodes 0.3-2.2 fF of
  wire). Scattered by the placer the token died at q11 (2 us clock); with the output buffers between the
  stages (boot wires up to 3.4 fF at the row ends) at q18.
- The grid is made after placement with temporary met2+ obstructions over cells that use met2: pdngen does not
  look into standard cells, and its met1-met4 via stack shorted the double-height clkbuf_16's met2 output
  straps to VDD (LVS found it).
- GDS: the DEF merged with build/cells/udon_sc_hd.gds and the kit GDS read from $PDK_ROOT (block/merge.py,
  klayout.db; block pin shapes drawn as metal). Magic DRC (full) and the kit's KLayout deck on it; Magic
  `extract no all` + netgen against OpenROAD's power-aware Verilog converted to SPICE with our CDLs (kit
  spice for the tap cell). OpenSTA at tt and ss with OpenROAD's SPEF (allcells: a 20 ns clock on port clk, a
  changing on its falling edge; block/allcells.sdc). Token walk: Magic rc extraction of the
  routed block, ngspice at tt; the clock keeps running after the walk and every output must pulse once.
- allcells fails at dlxtp_1 (a defect of that cell, not mended here): its Q is a li1 bar that the cell's own
  met1 (OBS) hems in above, below and on the right; the router's access via to Q (x 4.31, y 1.53 in the cell)
  has its via1 met1 pad 0.125 um from that met1 at x 4.595 (m1.2: 0.14), and no other way out was found: the
  detailed router ends with that one violation (Magic and KLayout find it too). A lone dlxtp_1 with Q on a
  wire to a port gives the same violation (10 iterations, 34 s).
- The NRBL clock is 2 us (block/nrbl32.sdc, block/sim.py): at 20 ns (the letter's 50 MHz) the extracted
  register stops at q0 (stage output 1.27 V, next boot node 0.51 V), at 400 ns at q3.

## Last stage

nrbl_end sits on the last stage's SO node b32: a capacitor (nfet gate, W 0.42 / L 0.5) holds b32 through
the phase after stage 31, so that stage 31's own reset device empties its boot node as in every other stage,
and an nfet gated by the serial input din empties b32 when the next token is loaded. The routed register
walks q0..q31 once each and the clock keeps running with no re-fire. Two earlier ends (an nfet from the node
after the last stage to VGND; an nfet emptying b31 into o30 on phi1) re-fired the last stage or made the
register fail at 10 ns of clock overlap; reports/nrbl_end.md compares them.
