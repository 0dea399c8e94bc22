# udon_sc_hd cells

Our own standard cells for SKY130 on the sky130hd row: 2.72 um high, 0.46 um `unithd` site, origin 0,0,
prBoundary (235/4) = cell box. Drawn from the rules by our own generator; no kit cell is copied or renamed
(`flow.signoff_layout` XORs diff/poly/li1/met1 against every kit cell of the same width; the fill cells, our
bare row frame, equal the kit's fills on those layers and are the one exemption: README, 'Cell sign-off').

Cells (all in `cells/catalog.py`, the committed LEF `cells/views/udon_sc_hd.lef` and the built GDS):
- core family, `cells/core.py`: `udon_sc_hd__inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 buf_16
  clkinv_2 clkinv_4 clkbuf_4 clkbuf_8`;
- clock family, `cells/clocking.py`: `clkbuf_16 clkinv_16` (double height 5.44 um, SITE unithddbl: VGND on
  both outer rails, VPWR in the middle) and the two-phase generator `clkgen2ph_1`;
- tie, `cells/tie.py`: `conb_1`.

## Generator choice: gdstk, not c4m-flexcell

The issue asked for PDKMaster/c4m-flexcell with a canvas retemplated to 2.72/0.46 first. `python -m
cells.flexcell_probe` builds that canvas (hvt pfet, rail width 0.48, nwell edge 1.305) and puts the stock
flexcell `inv_x1` between two kit tap cells: Magic DRC 48 (20 rules: licon.7, li.3, licon.5a, diff/tap.3,
poly.7, psd.10b, ...). The errors come from flexcell's fixed cell frame, not from the canvas values: its
rails are li1 bands inside the cell (y 0..0.48 and 2.24..2.72, no met1, not centred on the cell edge as the
kit's), psdm over the lower diffusion makes Magic read a p-tap in the cell (ours must have none, the
kit tap cells give them), the implant bands do not match the kit's, and the column compaction targets the
stock 5.6 um / 0.84 um-min-width canvas. Zero errors with the kit rail convention would mean rewriting the
frame and the compaction, i.e. a new generator. So the cells are drawn with **gdstk** by our own parametric Python generator
in the flexcell style: a cell is a list of finger stages (gate columns with nfet/pfet widths, shared
diffusion, contact columns, li1 straps), and the primitives in `cells/draw.py` know the row template.

## Logic cells: the netlist-driven generator (`cells/generator.py`, `cells/route.py`, `cells/netlist.py`)
A logic cell is data (`cells/logic.py`: function, pins) plus its hand-written CDL (`cells/cdl/`); the layout
is drawn from the CDL, in the spirit of c4m-flexcell's factory but our own code:
1. **Columns**: each input's nfets and hvt pfets are paired into gate columns (one poly line across both
   diffusions), one column per finger. Limits: `l=0.15`, nfet w 0.42-0.65, pfet w 0.42-1.00, as many nfets
   as pfets per gate net, nets that differ only in case refused (netgen folds case).
2. **Order**: a beam search over column orders and device orientations (an Euler path through both
   diffusion graphs): neighbours that share a node abut (gates 0.36 apart over a series node with no other
   connection, 0.43 over a contacted one, 0.51 beside a wider diffusion), else a diffusion break (0.95-0.99).
   Ranked by width in sites, then fewest gate-pad groups, then least congestion.
3. **Geometry**: diffusion per device, gate poly, licon stacks (rail nets strapped into the li rails; the
   stack leaves out the cuts nearest the middle band by trim level, so that li1 can pass and pads stand
   upright), one gate contact per run of same-input gates in the npc band (0.42 from other gates, 0.50
   apart; they move apart where they do not fit), the site grid's slack shared among the gaps.
4. **Routing** (`cells/route.py`): a 20 nm grid offset so that the li1 tracks are nodes; wires keep the
   Euclidean spacing of the DRC decks; negotiated (PathFinder) rounds: other nets' wires cost more each
   round where nets still come too close; met1 through mcons only when li1 alone does not close (then OBS
   in the LEF). Every pin reaches a li1 track crossing (grid check) and a met1 track point where an mcon
   and its pad fit (the pin-access check's own `hit_points` confirms it; the search keeps only layouts with
   two such points per pin: o21ai_1 and xnor2_1 with one stopped ORFS's detailed router). Each net's li1 is merged, its
   notches and necks filled on the 5 nm grid, and cut into rectangles.
5. **Placements**: the search (`python -m cells.generator --search [CELL ...]`, parallel, minutes) stores
   what it found in `cells/placements.json` (column order and orientations, pad mode, contact trim, strap
   style, extra sites, met1): the build draws from it in about a second per cell and fails with one line
   if a stored placement no longer routes. Drawn cells are cached under `build/cells/generated`.

## Flip-flops: blocks and a join (`cells/sequential.py`)
A 24-device flip-flop in one row of columns leaves the router no room: every node of the master and slave
crosses the middle band where all gate pads sit, and the search found no placement up to 3 sites wider. The
flip-flops are therefore drawn from their CDL in blocks, each a small cell for the same search and router:
the master latch with its clock inverter, the slave latch with its two, the output inverter (edfxtp_1: the
enable mux between master and slave). Each latch has its own clock inverters, so that only CLK, the master's
storage node m2 (and RESET_B, dn, s1 where the cell has them) run between blocks. `generator.join` sets the
blocks side by side 0-2 sites apart in one row frame and routes the nets they share on top, the blocks'
shapes fixed; pins keep the points their block gave them and the pin-access check still guards them.
Blocks and join are routed in the "hv" style of `cells/route.py` (li1 steps cost 4 horizontally and 1
vertically, met1 1 and 10, a via 10: li1 runs between the diffusions and met1 along the row, as in a
channel; the logic cells keep the "plain" style they were searched with). The join judges a pin point on
the union of a net's li1 (a routed block holds its li1 cut into slabs), starts wires where they fit inside
a terminal, checks an mcon pad as the rectangle it is, and fills a gap under the spacing between two
pieces of one net. The search tries its candidates in parallel (the first in order that routes wins).

## Row template (nm; `cells/draw.py`)
- met1 rails 0.48 wide centred on y=0 (VGND) and y=2.72 (VPWR), li1 rails 0.17 under them, one mcon per site.
- nwell x -0.19..W+0.19, y 1.305..2.91 (measured on the kit `tapvpwrvgnd_1`); hvtp 1.25..2.72; nsdm
  -0.19..1.015; psdm 1.355..2.91; npc band 0.975..1.345 (as the kit inv_1, so abutment is clean).
- nfet diffusion from y=0.235 (W up to 0.65), hvt pfet diffusion down from 2.485 (W up to 1.00), L=0.15.
- Middle li row y 1.075..1.275 holds the gate pads and output bars and the li1 track y=1.19.
- Contacts: as many licons per column as fit (2 in a 0.65 nfet, 3 in a 1.0 pfet); one gate licon per stage
  (no room for two beside the neighbouring straps); one mcon per site on each rail.
- No tap in any cell. Body labels as the kit: VPB on nwell (64/5 text, 64/16 pin), VNB on pwell (64/59 text,
  122/16 pin), VPWR/VGND on met1 (68/5, 68/16), signal pins on li1 (67/5, 67/16). Magic extraction gives ports
  A Y(X) VPWR VGND VPB VNB.
- Signal pins hold a point of the li1 tracks of `$FLOW_HOME/platforms/sky130hd/make_tracks.tcl`
  (`make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34`); the generator asserts it.
- Rule values (`draw.R`) are the periphery rules; `tests/test_cells_rules.py` compares them with
  c4m-pdk-sky130's PDKMaster technology. Nothing relaxed: no areaid.sc is drawn, li1 widths are >= 0.17.

## Inverter chains (`cells/core.py`)
A stage is `fingers` x (nfet wn, pfet wp). Columns run rail, out, rail, out ...; rail columns strap to the li
rails, out columns run full height and meet in the middle row. A stage's gate contact sits at its left: at the
cell's left edge for stage 1 (pin A), over the rail column shared with the previous stage otherwise, where
the previous stage's output bar reaches it. An odd first stage starts on its output so that it ends on a rail
shared with the next stage.

Two pitches (`core.Pitch`): **TIGHT** (inv_2/4/8, clkbuf_8, buf_16 and both double-height clock cells)
puts the licons 0.055 um from the gates (licon.11 without areaid.sc): 0.43 um between gates over a shared
contact, where the kit has 0.42 inside its areaid.sc (0.05); the end columns' diffusion ends 0.04 beside their
licons (0.06 above and below them) and 0.135 from the cell edge; a later stage's upright pad sits 0.21 from
the previous stage's last gate. **LOOSE** (licons 0.07 from the gates) stays for the cells that were at the
kit's width already (inv_1, buf_8, clkinv_2/4) and for clkgen2ph_1's chains.

buf_1/2/4 and clkbuf_4 (`core.wrap_buffer`, a one-finger first stage): columns n1 | rail | X | rail | X ...;
the input pad sits in the band over n1's column and n1's li rings it (a strap over each diffusion, bars under
and over the pad, a vertical on its right over the shared rail column, whose straps stop short: one nfet
cut). Stage 2's upright pad sits 0.21 from g1; X's first column stops 0.17 short of that pad and is joined by
a vertical beside it that also carries the band bar to the other X columns. In buf_1 that vertical has no
room at the cell edge, so g1's poly moves 0.025 left in the band (with a 0.15-high widening first, so no
diagonal across the jog is under 0.15, and 0.075 from the diffusion, which needs a stage-1 nfet of 0.42).
Both stages have one nfet and one pfet width: a wider stage 2 at the shared column would need 0.475 between
g1 and g2 (diffusion 0.075 from g1 and 0.25 beyond g2, poly.7), more than buf_1 (no slack) and buf_2 (0.03
slack) have. Sizes (nfet/pfet per finger, um): buf_1 0.42/0.79 (1+1), buf_2 0.58/0.90 (1+2), buf_4 0.65/1.00
(1+4), clkbuf_4 0.42/1.00 (1+4).

Widths (um): inv 1.38/1.38/2.30/4.14, buf 1.38/1.84/2.76/5.52/10.12, clkinv 1.84/2.76, clkbuf 2.76/5.06, each
the kit's (clkinv_4: 2.76 against 3.22); clkbuf_16 4.60 and clkinv_16 5.52 on 5.44 um rows, the area of the
kit's 9.20 and 11.04 on 2.72 um (`cells/clocking.py`).

## Interfaces other modules use
- `cells/catalog.py`: `CELLS` dict name -> `CellSpec(name, function, inputs, outputs, height_um,
  kit_equivalent, kind, draw)` (`cells/spec.py`; `function` is a Verilog expression of the inputs, e.g. "!A";
  `draw()` returns a `cells.draw.Canvas`); `lookup(name)` takes full or short names. A family module exports
  a `CELLS` list of CellSpec and is added with one import in the tuple in `catalog.py`.
- `python -m cells.build --out build/cells [CELL ...] [--check-committed]`: `udon_sc_hd.gds` (one top per
  cell) and `udon_sc_hd.lef` (our writer, `cells/lef_writer.py`: CLASS CORE, SITE unithd, SYMMETRY X Y, li1
  signal pins, met1 VPWR/VGND with SHAPE ABUTMENT, VPB on nwell, VNB on pwell, OBS for other li1/met1).
  `--check-committed` exits 1 if the LEF differs from `cells/views/udon_sc_hd.lef`. 0.4 s for all cells.
  5.44 um cells get `SITE unithddbl`. There is one library LEF and one GDS for every family.
- `cells/cdl/<cell>.cdl`: hand-written schematics, one device per finger, full device names
  (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8_hvt`), ports `A Y|X VGND VNB VPB VPWR`.
- `cells/draw.py` for other families: `Canvas`, `frame(cv, width)` (rails, wells, implants, labels),
  `diff_rect`, `gate`, `contact_column` (licon stack + rail strap or net strap), `poly_contact`, `poly_bar`,
  `li_bar`, `on_track`, `to_gdstk`, the row constants and `R`.
- `flow/signoff_layout.py`: `drc_between_taps(cell, gds, work)`, `drc_abutment_array(cell, gds, work)`
  (Magic drc(full) + kit KLayout deck with feol/beol/offgrid; counts and rules), `lvs(cell, gds, work)`
  (Magic lvs extraction + netgen vs the CDL), `xor_vs_kit(cell, gds)`, `signoff(...)`.
  CLI `python -m flow.signoff_layout [CELL ...] [--gds G] [--work D] [-j N]`: table, exit 1 on any failure.
  The abutment array is a row of pairs between kit taps (C|C, C|C(MY), C(MY)|C, kit inv_1|C, C|kit inv_1)
  plus the same row flipped (MX) above, sharing VPWR; pairs keep every diffusion within the latch-up distance.
  5.44 um cells go to `flow/signoff_double.py`'s arrays (kit taps and inv_1 stacked on two unit rows);
  the table and `--json` (cell -> taps/abut/lvs/xor/seconds/ok) are the same for every cell.
- The committed LEF covers every cell in catalog.CELLS: a family that adds cells regenerates it (`python -m cells.build --out build/cells && cp build/cells/udon_sc_hd.lef cells/views/`).
