# udon-audit yield on our udon_sc_hd cells: the strict gate

All 48 cells as committed at 38b06c0 (this branch draws the same GDS: KLayout LayoutDiff equal), built
with `make cells`, then the gate CI's yield stage and `make audit` run on our cells:

    udon-audit yield --strict --gds build/cells/udon_sc_hd.gds --lef cells/views/udon_sc_hd.lef --json build/audit/yield.json

Time: 1.0 s for 48 cells (0.2 s loading the PDKMaster rules, 0.8 s for the cells; cores 4-5 of a shared
machine at load ~25). Exit 0. Rules and score as in reports/yield_kit.md (14 rules, margin 0.01 um, score
100 * C * M, threshold 80).

**The gate (issue 1: "double cuts wherever they fit"; issue 26).** The score alone let a dropped second cut
through: of the 140 copies of our cells with the second of a two-cut connection's cuts removed (one copy per
connection), 126 still score >= 80 (issue 26's figure, measured again on this branch by a scratch run of
`yield_report.cell_report` on each copy); all 140 fail `--strict`, each with a line naming the kept cut. With
`--strict` a cell also fails on any licon or mcon connection with one cut where a second cut fits beside it,
or where two cuts fit if the one moves, with one line per such cut naming the cell, the via and the cut's box
in um. The second check is new: a two-cut contact redrawn with one cut at its middle leaves no room beside
that cut (the score does not charge it) but holds two cuts (tests/test_yield.py, every two-cut diffusion
contact of nand2_1). Across the kit 51 single cuts are of that kind; two cuts put in their room add no Magic
error to any of those cells (slow test in tests/test_yield.py).

## Verdict: 48 pass, 0 fail; 0 cuts where a second fits, 0 where two fit if it moves
| cell | score | C | M | licon >= 2 cuts | mcon >= 2 cuts | single cuts | 2nd cut fits beside | two fit if moved | fits if li1/met1 grows (not gated) | relaxed pairs |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | 90.5 | 1.00 | 0.91 | 3/10 | 2/2 | 7 | 0 | 0 | 0 | 46 |
| a21oi_2 | 90.4 | 1.00 | 0.90 | 5/16 | 2/4 | 13 | 0 | 0 | 1 | 77 |
| and2_1 | 91.8 | 1.00 | 0.92 | 2/10 | 2/2 | 8 | 0 | 0 | 0 | 41 |
| buf_1 | 89.5 | 1.00 | 0.90 | 3/8 | 2/2 | 5 | 0 | 0 | 0 | 32 |
| buf_16 | 91.7 | 1.00 | 0.92 | 46/48 | 2/2 | 2 | 0 | 0 | 0 | 179 |
| buf_2 | 91.1 | 1.00 | 0.91 | 4/10 | 2/2 | 6 | 0 | 0 | 0 | 37 |
| buf_4 | 91.0 | 1.00 | 0.91 | 8/14 | 2/2 | 6 | 0 | 0 | 0 | 55 |
| buf_8 | 92.1 | 1.00 | 0.92 | 22/24 | 2/2 | 2 | 0 | 0 | 0 | 83 |
| clkbuf_16 | 92.4 | 1.00 | 0.92 | 20/44 | 3/9 | 30 | 0 | 0 | 4 | 118 |
| clkbuf_4 | 91.5 | 1.00 | 0.91 | 6/14 | 2/2 | 8 | 0 | 0 | 0 | 48 |
| clkbuf_8 | 92.4 | 1.00 | 0.92 | 11/24 | 2/2 | 13 | 0 | 0 | 0 | 70 |
| clkgen2ph_1 | 89.0 | 1.00 | 0.89 | 10/39 | 2/14 | 41 | 0 | 0 | 0 | 112 |
| clkinv_16 | 92.1 | 1.00 | 0.92 | 24/52 | 3/15 | 40 | 0 | 0 | 4 | 139 |
| clkinv_2 | 93.8 | 1.00 | 0.94 | 3/7 | 2/2 | 4 | 0 | 0 | 0 | 17 |
| clkinv_4 | 93.3 | 1.00 | 0.93 | 5/11 | 2/2 | 6 | 0 | 0 | 0 | 27 |
| conb_1 | 92.2 | 1.00 | 0.92 | 3/8 | 2/2 | 5 | 0 | 0 | 1 | 19 |
| decap_4 | 88.5 | 1.00 | 0.88 | 4/6 | 2/2 | 2 | 0 | 0 | 0 | 30 |
| decap_8 | 90.2 | 1.00 | 0.90 | 4/6 | 2/2 | 2 | 0 | 0 | 0 | 30 |
| dfxtp_1 | 86.5 | 1.00 | 0.86 | 2/47 | 3/42 | 84 | 0 | 0 | 3 | 348 |
| dfxtp_2 | 87.1 | 1.00 | 0.87 | 3/49 | 2/43 | 87 | 0 | 0 | 2 | 345 |
| diode_2 | 88.3 | 1.00 | 0.88 | 1/1 | 2/2 | 0 | 0 | 0 | 0 | 10 |
| dlxtp_1 | 88.3 | 1.00 | 0.88 | 1/30 | 2/16 | 43 | 0 | 0 | 2 | 164 |
| fill_1 | 90.3 | 1.00 | 0.90 | 0/0 | 0/2 | 2 | 0 | 0 | 0 | 2 |
| fill_2 | 88.1 | 1.00 | 0.88 | 0/0 | 2/2 | 0 | 0 | 0 | 0 | 2 |
| fill_4 | 86.6 | 1.00 | 0.87 | 0/0 | 2/2 | 0 | 0 | 0 | 0 | 2 |
| fill_8 | 85.6 | 1.00 | 0.86 | 0/0 | 2/2 | 0 | 0 | 0 | 0 | 2 |
| inv_1 | 91.6 | 1.00 | 0.92 | 4/5 | 2/2 | 1 | 0 | 0 | 0 | 18 |
| inv_2 | 91.4 | 1.00 | 0.91 | 6/7 | 2/2 | 1 | 0 | 0 | 0 | 32 |
| inv_4 | 91.7 | 1.00 | 0.92 | 10/11 | 2/2 | 1 | 0 | 0 | 0 | 47 |
| inv_8 | 91.7 | 1.00 | 0.92 | 18/19 | 2/2 | 1 | 0 | 0 | 0 | 75 |
| mux2_1 | 89.6 | 1.00 | 0.90 | 1/21 | 2/11 | 29 | 0 | 0 | 1 | 107 |
| nand2_1 | 91.4 | 1.00 | 0.91 | 4/7 | 2/2 | 3 | 0 | 0 | 0 | 35 |
| nand2_2 | 91.1 | 1.00 | 0.91 | 5/11 | 2/4 | 8 | 0 | 0 | 1 | 56 |
| nand2_4 | 89.6 | 1.00 | 0.90 | 6/19 | 2/8 | 19 | 0 | 0 | 3 | 91 |
| nand3_1 | 90.5 | 1.00 | 0.90 | 3/9 | 2/2 | 6 | 0 | 0 | 0 | 43 |
| nor2_1 | 91.0 | 1.00 | 0.91 | 3/7 | 2/2 | 4 | 0 | 0 | 0 | 31 |
| nor2_2 | 91.0 | 1.00 | 0.91 | 2/11 | 2/4 | 11 | 0 | 0 | 1 | 53 |
| nor2_4 | 88.6 | 1.00 | 0.89 | 6/19 | 2/11 | 22 | 0 | 0 | 2 | 111 |
| nor3_1 | 89.9 | 1.00 | 0.90 | 2/9 | 2/2 | 7 | 0 | 0 | 0 | 46 |
| nrbl_end | 87.6 | 1.00 | 0.88 | 0/5 | 2/2 | 5 | 0 | 0 | 0 | 17 |
| nrbl_in | 89.6 | 1.00 | 0.90 | 0/6 | 2/2 | 6 | 0 | 0 | 0 | 17 |
| nrbl_stage | 84.0 | 1.00 | 0.84 | 3/13 | 3/9 | 16 | 0 | 0 | 1 | 70 |
| nrbl_stage_mirrored | 84.4 | 1.00 | 0.84 | 3/13 | 3/9 | 16 | 0 | 0 | 0 | 70 |
| o21ai_1 | 90.3 | 1.00 | 0.90 | 3/10 | 2/4 | 9 | 0 | 0 | 0 | 53 |
| o21ai_2 | 90.6 | 1.00 | 0.91 | 7/16 | 2/6 | 13 | 0 | 0 | 0 | 82 |
| or2_1 | 91.7 | 1.00 | 0.92 | 2/10 | 2/2 | 8 | 0 | 0 | 0 | 40 |
| xnor2_1 | 87.8 | 1.00 | 0.88 | 3/16 | 2/10 | 21 | 0 | 0 | 0 | 93 |
| xor2_1 | 89.0 | 1.00 | 0.89 | 5/16 | 2/6 | 15 | 0 | 0 | 0 | 91 |

Totals: licon 286/738 connections with >= 2 cuts (0.388), mcon 99/285 (0.347). All 638 single-cut connections
(sd-li 313, li-m1 186, poly-li 139) have no room for a second cut beside them and no room for two if moved,
under the deck's rules. Score range 84.0 (nrbl_stage) to 93.8 (clkinv_2); M 0.840 to 0.938.

Not gated: 26 single cuts (li-m1 22, poly-li 4) would take a second cut beside them if the met1 or li1 above
grew over both (`fits_if_grown`; the place in `grown_at_um` of the JSON). Each, the cut added and the shape
grown with its largest enclosure, adds no Magic full-DRC error to its cell alone (scratch check on this
build). Some are far from the cut (centre to centre: a21oi_2 1.8 um, nand2_4 Y 2.2 um). They
are the generator's to fill (it adds cuts only inside its shapes); until then issue 1's "wherever they fit"
holds for our cells in the sense of the shapes as drawn.

Relaxed-rule pairs: li.width 1238, mcon.enc.m1 457, licon.space 441, licon.enc.difftap 422, li.space 274,
licon.enc.poly 182, m1.width 103, m1.space 73, licon.space.difftap 71, poly.space 45, difftap.space 4,
mcon.space 3, others 0. None below the PDKMaster value.

## Case c-cuts1 (tests/fixtures/cases/c-cuts1, in CI's yield stage)

    python -m flow.cuts_case --gds build/cells/udon_sc_hd.gds --lef cells/views/udon_sc_hd.lef --json build/ci/cuts_case.json

Each entry's connection (cuts joining one source/drain island or poly shape to one li1 shape for licon, one
li1 shape to one met1 shape for mcon, found with klayout.db; 127 sd, 6 poly and 7 mcon two-cut connections in
our cells, issue 26's counts) is cut down to its first cut (by x, then y) in a copy of the cell under
build/cuts_case, and `udon-audit yield --strict` must exit 1 with a line naming the cell, the via and that
cut; 'any' damages every matching connection, each in a copy of its own. Control: the four cells as built pass
(exit 0). 8.4 s wall (11 gate runs, load ~25).

| damage | copies | caught | the gate's line (first copy) |
|---|---|---|---|
| buf_16 licon: the leftmost rail (VGND) source contact | 1 | 1 of 1 | `udon_sc_hd__buf_16: licon single cut at x 0.185..0.355, y 0.305..0.475 um (sd-li): a second cut fits, centred in x 0.269..0.271, y 0.729..0.731 um` |
| nand2_2 licon: any source/drain contact with two or more cuts | 5 | 5 of 5 | `udon_sc_hd__nand2_2: licon single cut at x 0.175..0.345, y 0.305..0.475 um (sd-li): a second cut fits, centred in x 0.259..0.261, y 0.729..0.731 um` |
| dfxtp_1 licon: the source/drain contact whose cuts include x 10.295-10.465, y 0.305-0.475 um | 1 | 1 of 1 | `udon_sc_hd__dfxtp_1: licon single cut at x 10.295..10.465, y 0.305..0.475 um (sd-li, pin Q): a second cut fits, centred in x 10.379..10.381, y 0.729..0.731 um` |
| nrbl_stage mcon: any li1-met1 connection with two or more cuts | 3 | 3 of 3 | `udon_sc_hd__nrbl_stage: mcon single cut at x 0.145..0.315, y -0.085..0.085 um (li-m1, pin VGND): a second cut fits, centred in x 0.589..10.006, y -0.001..0.126 um` |
