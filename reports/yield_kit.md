# udon-audit yield on the kit's sky130_fd_sc_hd library (GDS read from the kit, not copied)

Written by `python -m flow.yield_reports` from the JSON of this command (CI stage `figures` runs it
again and compares this file and its digest beside it, which the README's figures read):

    udon-audit yield --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --json build/yield_kit.json

Rules: udon_audit/relaxed_rules.tsv, 14 rules, kit value from PDKMaster + margin 0.01 um. Score = 100 x C x M (C: share of licon/mcon connections with two or more cuts or no room for a second; M: 1 - edge length in relaxed-rule pairs / perimeter checked; udon_audit/yield_report.py). Threshold 80.

## Verdict

**435 pass, 7 fail** of 442 cells; 0 fail on M alone (C = 1).

- Score min / p10 / median / max: 70.2 / 83.9 / 87.2 / 99.4.
- M min / p10 / median / max: 0.8177 / 0.8482 / 0.8753 / 0.9938.

## Connections

| via | connections | with >= 2 cuts | share |
|---|---|---|---|
| licon | 12104 | 4486 | 0.371 |
| mcon | 1691 | 931 | 0.551 |

Single-cut connections: 8378 (li-m1 760, poly-li 2377, sd-li 5241); a second cut of the same size would fit (an avoidable single cut) in 68 of them (poly-li 5, sd-li 63), in 52 cells: inside both shapes with the kit Magic deck's enclosures, at the cut spacing, on the same source/drain island as the cut (another island is another node). Single cuts where two cuts fit if the one moves: 61. Reported, not gated: 187 single cuts in 95 cells where a second would fit if the li1 (licon) or met1 (mcon) above grew over both (`--strict` fails a cell on the first two kinds only).

## Cells that fail or have an avoidable single cut

| cell | score | C | M | licon >= 2 cuts | mcon >= 2 cuts | single cuts | avoidable | relaxed pairs | verdict |
|---|---|---|---|---|---|---|---|---|---|
| a211o_4 | 87.2 | 0.97 | 0.90 | 12/30 | 2/2 | 18 | 1 | 108 | pass |
| a211oi_4 | 84.4 | 0.98 | 0.86 | 12/38 | 2/4 | 28 | 1 | 168 | pass |
| a21bo_2 | 84.7 | 0.95 | 0.89 | 6/20 | 2/2 | 14 | 1 | 87 | pass |
| a21boi_4 | 85.5 | 0.97 | 0.88 | 13/34 | 2/2 | 21 | 1 | 129 | pass |
| a21oi_4 | 85.3 | 0.97 | 0.88 | 12/30 | 2/2 | 18 | 1 | 111 | pass |
| a221o_4 | 83.4 | 0.98 | 0.85 | 21/39 | 2/4 | 20 | 1 | 160 | pass |
| a221oi_4 | 84.0 | 0.98 | 0.86 | 22/50 | 2/2 | 28 | 1 | 156 | pass |
| a2bb2oi_4 | 84.7 | 0.98 | 0.86 | 33/49 | 2/2 | 16 | 1 | 210 | pass |
| a311o_4 | 85.0 | 0.98 | 0.87 | 19/39 | 2/2 | 20 | 1 | 171 | pass |
| a311oi_2 | 84.8 | 0.97 | 0.88 | 16/29 | 2/2 | 13 | 1 | 115 | pass |
| a311oi_4 | 85.7 | 0.98 | 0.87 | 20/49 | 2/2 | 29 | 1 | 149 | pass |
| a32o_4 | 85.3 | 0.98 | 0.87 | 12/39 | 2/2 | 27 | 1 | 129 | pass |
| a32oi_2 | 84.6 | 0.97 | 0.87 | 18/29 | 2/2 | 11 | 1 | 127 | pass |
| a32oi_4 | 84.4 | 0.96 | 0.88 | 20/49 | 2/2 | 29 | 2 | 152 | pass |
| a41oi_4 | 82.7 | 0.94 | 0.88 | 20/49 | 2/2 | 29 | 3 | 169 | pass |
| and4b_4 | 85.6 | 0.96 | 0.89 | 2/23 | 2/2 | 21 | 1 | 67 | pass |
| and4bb_2 | 83.3 | 0.96 | 0.87 | 1/23 | 2/2 | 22 | 1 | 92 | pass |
| and4bb_4 | 85.3 | 0.97 | 0.88 | 3/27 | 2/2 | 24 | 1 | 95 | pass |
| clkdlybuf4s15_1 | 82.8 | 0.94 | 0.88 | 8/16 | 2/2 | 8 | 1 | 66 | pass |
| clkdlybuf4s18_1 | 82.9 | 0.94 | 0.88 | 8/16 | 2/2 | 8 | 1 | 68 | pass |
| clkdlybuf4s25_1 | 83.3 | 0.94 | 0.88 | 7/16 | 2/2 | 9 | 1 | 67 | pass |
| decap_4 | 71.2 | 0.75 | 0.95 | 2/6 | 2/2 | 4 | 2 | 16 | fail |
| dfrbp_1 | 83.8 | 0.98 | 0.85 | 8/52 | 4/10 | 50 | 1 | 238 | pass |
| dfrbp_2 | 83.1 | 0.98 | 0.84 | 7/55 | 4/10 | 54 | 1 | 258 | pass |
| dfrtn_1 | 82.8 | 0.98 | 0.84 | 4/46 | 4/10 | 48 | 1 | 217 | pass |
| dfrtp_1 | 82.8 | 0.98 | 0.84 | 4/46 | 4/10 | 48 | 1 | 217 | pass |
| dfrtp_2 | 83.2 | 0.98 | 0.85 | 5/48 | 4/10 | 49 | 1 | 224 | pass |
| dfrtp_4 | 82.8 | 0.98 | 0.84 | 11/52 | 4/10 | 47 | 1 | 255 | pass |
| dlclkp_4 | 86.2 | 0.98 | 0.88 | 10/39 | 2/6 | 33 | 1 | 166 | pass |
| dlygate4sd3_1 | 78.3 | 0.89 | 0.88 | 0/16 | 2/2 | 16 | 2 | 53 | fail |
| ebufn_8 | 82.4 | 0.98 | 0.84 | 10/46 | 2/4 | 38 | 1 | 187 | pass |
| einvp_4 | 81.7 | 0.96 | 0.85 | 9/25 | 2/2 | 16 | 1 | 111 | pass |
| einvp_8 | 81.6 | 0.98 | 0.84 | 17/41 | 2/2 | 24 | 1 | 198 | pass |
| fah_1 | 79.8 | 0.97 | 0.82 | 12/59 | 2/18 | 63 | 2 | 284 | fail |
| fahcin_1 | 82.2 | 0.99 | 0.83 | 16/57 | 2/16 | 55 | 1 | 291 | pass |
| fahcon_1 | 82.3 | 0.99 | 0.83 | 19/56 | 2/17 | 52 | 1 | 271 | pass |
| inv_4 | 75.2 | 0.85 | 0.89 | 5/11 | 2/2 | 6 | 2 | 46 | fail |
| inv_6 | 78.3 | 0.88 | 0.89 | 7/15 | 2/2 | 8 | 2 | 57 | fail |
| lpflow_clkbufkapwr_2 | 82.8 | 0.93 | 0.89 | 2/10 | 2/4 | 10 | 1 | 31 | pass |
| lpflow_decapkapwr_4 | 70.2 | 0.78 | 0.90 | 2/6 | 3/3 | 4 | 2 | 17 | fail |
| mux2_8 | 80.5 | 0.94 | 0.85 | 10/46 | 2/8 | 42 | 3 | 174 | pass |
| mux2i_4 | 84.6 | 0.98 | 0.86 | 7/43 | 2/4 | 38 | 1 | 112 | pass |
| mux4_1 | 82.9 | 0.98 | 0.84 | 0/48 | 2/11 | 57 | 1 | 224 | pass |
| nand4bb_4 | 84.9 | 0.98 | 0.87 | 21/48 | 2/4 | 29 | 1 | 180 | pass |
| o2111a_4 | 83.0 | 0.95 | 0.88 | 11/36 | 2/2 | 25 | 2 | 149 | pass |
| o211a_4 | 82.6 | 0.94 | 0.88 | 12/30 | 2/2 | 18 | 2 | 116 | pass |
| o21a_2 | 87.3 | 0.94 | 0.92 | 7/16 | 2/2 | 9 | 1 | 45 | pass |
| o311a_4 | 83.5 | 0.98 | 0.86 | 17/40 | 2/2 | 23 | 1 | 192 | pass |
| o32a_4 | 84.1 | 0.98 | 0.86 | 18/41 | 2/2 | 23 | 1 | 169 | pass |
| sdfstp_4 | 84.7 | 0.99 | 0.86 | 9/69 | 2/13 | 71 | 1 | 307 | pass |
| sdlclkp_2 | 82.7 | 0.98 | 0.85 | 4/38 | 2/6 | 38 | 1 | 188 | pass |
| sdlclkp_4 | 78.4 | 0.92 | 0.85 | 6/42 | 2/8 | 42 | 4 | 206 | fail |

## Edge pairs closer than the relaxed rule (projection metrics)

| rule | pairs |
|---|---|
| li.space | 16129 |
| li.width | 10848 |
| licon.enc.difftap | 5747 |
| licon.space | 5187 |
| licon.enc.poly | 4142 |
| licon.space.difftap | 2465 |
| poly.space | 1853 |
| mcon.enc.m1 | 1528 |
| poly.space.difftap | 1216 |
| difftap.space | 731 |
| m1.width | 425 |
| mcon.space | 29 |
| m1.space | 23 |
