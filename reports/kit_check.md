# udon-audit check on the kit library sky130_fd_sc_hd

Command (kit LEF, kit tech LEF and kit GDS read from $PDK_ROOT, nothing copied; code at eef8178, all six checks):

    .venv/bin/python -m udon_audit check --platform sky130hd \
      --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
      --tech-lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
      --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --json kit.json --jobs 6

Exit code 1 (findings). The full per-finding JSON is not committed; `kit_check.json` beside this file holds
the summary, the cell count per rule, the failing cells per check and a digest of the pin_access per-pin
counts (now in the JSON for every pin, passing or not). Findings on kit cells are reported as found, nothing
waived. The run left no /tmp/udon_audit_* directory behind.

cells 437: pass 371, fail 66 (393 s with --jobs 6 on 6 cores; at 5df288f: pass 373, fail 64)

| check | cells failing | findings | not applicable |
|---|---|---|---|
| abutment | 12 | 131 | 0 |
| grid | 14 | 27 | 0 |
| wells | 20 | 28 | 0 |
| pin_access | 0 | 0 | 0 |
| lef_gds | 49 | 287 | 0 |
| double_height | 3 | 3 | 430 |

Changes since the run at 5df288f (same cells failing each check except the two antenna ones):
- abutment: 806 -> 131 findings in the same 12 cells. 68da324 stacks the neighbours of a flipped
  double-height cell from the right orientation (before, a tap VPWR met the cell's VGND); the 675
  nwell/nsdm/psdm/hvtp/diff-tap findings that went with it
  (on the lpflow_lsbuf isowell cells) were made by the harness, not by the cells.
- lef_gds: new rules antenna_gate / antenna_diff (LEF ANTENNAGATEAREA / ANTENNADIFFAREA against the gate
  and diffusion area measured on the GDS): diode_2 pin DIODE declares ANTENNAGATEAREA 0.4347 with no gate in
  the GDS; macro_sparecell pin LO has no ANTENNADIFFAREA although 2.08 um2 of diffusion reach it. The kit's
  other 1761 measured pins agree with its LEF. 47 -> 49 cells.

Earlier history of the abutment harness:

abutment before (a6b9ab0): 15 cells, 822 findings. The change:
- The harness no longer makes the latch-up findings of wide pairs: each row of the array is tapped above and below as a placed design
  is (platform tap cell over every cell boundary and within the tapcell.tcl distance, FILL_CELLS between).
  sdfbbn_2, sedfxbp_2 and lpflow_isobufsrc_16 (15-17 um wide; their pairs are 31-34 um between end taps) had
  magic LU.2/LU.3 findings and now pass. LU findings: 16 before (LU.2 in 3 cells, LU.3 in 4), 2 in 1 cell now.
- The two LU.3 left are on lpflow_lsbuf_lh_isowell_4 beside itself: its right nwell island (x 4.25..7.405,
  with the pdiff at 4.43..6.995) has no tap of its own and is tapped only through the right neighbour's
  nwell. Beside a tap cell (the baseline) it is clean; beside a copy of itself the merged island holds no
  N-tap. That is a fact about abutting this cell, not the harness.
- tapvgnd_1 / tapvgnd2_1 (0.46 um): their met1 minimum-area error (met1 at y 2.095..2.325 in tapvgnd_1) is the cell's own; it is
  now found once on the baseline (the cell alone between taps, in the same Magic/KLayout run) and reported as
  abutment.cell_drc:magic:met1.6 (3 boxes each) and abutment.cell_drc:klayout:m1.6, no longer as an
  abutment error at every edge. Both cells still fail abutment.


| rule | findings | cells |
|---|---|---|
| lef_gds.pin_unlabelled | 282 | 44 |
| magic:met5.2 | 58 | 2 |
| grid.pin_off_track | 27 | 14 |
| wells.nwell_gap | 27 | 20 |
| magic:Can't overlap those layers | 12 | 1 |
| magic:met5.4 | 10 | 1 |
| abutment.outside | 9 | 2 |
| magic:This layer can't abut or partially overlap between subcells | 8 | 1 |
| abutment.rail | 7 | 7 |
| klayout:m5.2 | 7 | 2 |
| abutment.cell_drc:magic:met1.6 | 6 | 2 |
| klayout:via4.1_b | 4 | 1 |
| lef_gds.site_height | 3 | 3 |
| double_height.site | 3 | 3 |
| magic:nwell.4 | 3 | 1 |
| magic:LU.3 | 2 | 1 |
| klayout:via4.2 | 2 | 1 |
| abutment.cell_drc:klayout:m1.6 | 2 | 2 |
| lef_gds.antenna_gate | 1 | 1 |
| wells.own_tap | 1 | 1 |
| lef_gds.antenna_diff | 1 | 1 |
| klayout:via3.2 | 1 | 1 |

Failing cells per check (prefix sky130_fd_sc_hd__ dropped):

- **abutment** (12): lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, o32ai_2, probe_p_8, probec_p_8, tapvgnd2_1, tapvgnd_1
- **grid** (14): a222oi_1, edfxbp_1, edfxtp_1, inv_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, sedfxbp_1, sedfxbp_2, sedfxtp_1, sedfxtp_2, sedfxtp_4, xor3_4
- **wells** (20): dlclkp_1, dlclkp_2, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, sedfxbp_1, sedfxbp_2, sedfxtp_1, sedfxtp_2, sedfxtp_4
- **pin_access** (0): none
- **lef_gds** (49): a31oi_2, clkinv_16, dfbbn_1, dfbbn_2, dfbbp_1, dfrbp_1, dfrbp_2, dfrtn_1, dfrtp_1, dfrtp_2, dfrtp_4, dfsbp_1, dfsbp_2, dfstp_1, dfstp_2, dfstp_4, diode_2, dlclkp_1, dlclkp_2, dlclkp_4, fa_1, fa_2, fa_4, lpflow_clkinvkapwr_16, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4, macro_sparecell, mux4_2, mux4_4, sdfbbn_1, sdfbbn_2, sdfbbp_1, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, sdfsbp_1, sdfsbp_2, sdfstp_1, sdfstp_2, sdfstp_4, sdlclkp_4, tapvgnd2_1, tapvgnd_1, xor2_2, xor2_4
- **double_height** (3): lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4

pin_access per-pin counts (details in the JSON): 1765 signal pins; ours: median 6 hit points, 0 pins with
none, 2 pins with no li1/met1 (count null); OpenROAD: median 4 access points, 0 pins with none, 14 pins
null (multi-row cells OpenROAD did not place).

Notes on what the kit findings mean (from reading the findings, not fixed or waived):
- lef_gds.pin_unlabelled: a LEF PIN shape lies on a GDS li1/met1 shape that carries no label of that
  pin. Example a31oi_2 pin A1: LEF gives two li1 rects; the GDS piece (2.905,0.995)-(3.075,1.325) is a
  separate li1 polygon joined to A1 only through poly, and only the other piece has A1 labels.
  The tap cells tapvgnd*_1: the VPB met1 pin shape sits on met1 with no VPB label.
- lef_gds SIZE: the kit GDS has no prBoundary 235/4. Its 236/0 boundary is one row (2.72) tall even on
  the 7 double-height cells, while areaid.sc 81/4 equals the LEF SIZE on all 437 cells; the check
  therefore uses 235/4, else 81/4, else 236/0, else the cell bbox, and names the source in each finding.
- grid.pin_off_track: e.g. inv_1 pins A (0.32..0.65 x) and Y hold no crossing of the li1 tracks
  (x 0.23+k*0.46, y 0.17+k*0.34) of make_tracks.tcl; the pins are reached on met1 tracks instead
  (pin_access finds hit points on all of them).
- double_height.site / lef_gds.site_height: three 5.44 um cells (lpflow_lsbuf_lh_isowell_4,
  lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_hl_isowell_tap_4) declare SITE unithd (2.72);
  the other four double-height cells use unithddbl. Rails of all 7 read VGND/VPWR/VGND in LEF and GDS.
