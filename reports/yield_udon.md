# udon-audit yield on our udon_sc_hd cells (built by `make cells`), with the strict gate of CI's yield stage

Written by `python -m flow.yield_reports` from the JSON of this command (CI stage `figures` runs it
again and compares this file and its digest beside it, which the README's figures read):

    udon-audit yield --strict --gds build/cells/udon_sc_hd.gds --lef cells/views/udon_sc_hd.lef --json build/audit/yield.json

Rules: udon_audit/relaxed_rules.tsv, 14 rules, kit value from PDKMaster + margin 0.01 um. Score = 100 x C x M (C: share of licon/mcon connections with two or more cuts or no room for a second; M: 1 - edge length in relaxed-rule pairs / perimeter checked; udon_audit/yield_report.py). Threshold 80.

## Verdict

**48 pass, 0 fail** of 48 cells; 0 fail on M alone (C = 1).

- Score min / p10 / median / max: 84.0 / 86.6 / 90.4 / 93.8.
- M min / p10 / median / max: 0.8401 / 0.8657 / 0.9042 / 0.9378.

## Connections

| via | connections | with >= 2 cuts | share |
|---|---|---|---|
| licon | 739 | 295 | 0.399 |
| mcon | 291 | 100 | 0.344 |

Single-cut connections: 635 (li-m1 191, poly-li 139, sd-li 305); a second cut of the same size would fit (an avoidable single cut) in 0 of them, in 0 cells: inside both shapes with the kit Magic deck's enclosures, at the cut spacing, on the same source/drain island as the cut (another island is another node). Single cuts where two cuts fit if the one moves: 0. Reported, not gated: 37 single cuts in 15 cells where a second would fit if the li1 (licon) or met1 (mcon) above grew over both (`--strict` fails a cell on the first two kinds only).

## Every cell

| cell | score | C | M | licon >= 2 cuts | mcon >= 2 cuts | single cuts | avoidable | relaxed pairs | verdict |
|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | 90.5 | 1.00 | 0.91 | 3/10 | 2/2 | 7 | 0 | 46 | pass |
| a21oi_2 | 90.4 | 1.00 | 0.90 | 5/16 | 2/4 | 13 | 0 | 77 | pass |
| and2_1 | 91.8 | 1.00 | 0.92 | 2/10 | 2/2 | 8 | 0 | 41 | pass |
| buf_1 | 89.5 | 1.00 | 0.90 | 3/8 | 2/2 | 5 | 0 | 32 | pass |
| buf_16 | 91.7 | 1.00 | 0.92 | 46/48 | 2/2 | 2 | 0 | 179 | pass |
| buf_2 | 91.1 | 1.00 | 0.91 | 4/10 | 2/2 | 6 | 0 | 37 | pass |
| buf_4 | 91.0 | 1.00 | 0.91 | 8/14 | 2/2 | 6 | 0 | 55 | pass |
| buf_8 | 92.1 | 1.00 | 0.92 | 22/24 | 2/2 | 2 | 0 | 83 | pass |
| clkbuf_16 | 92.4 | 1.00 | 0.92 | 20/44 | 3/9 | 30 | 0 | 118 | pass |
| clkbuf_4 | 91.5 | 1.00 | 0.91 | 6/14 | 2/2 | 8 | 0 | 48 | pass |
| clkbuf_8 | 92.4 | 1.00 | 0.92 | 11/24 | 2/2 | 13 | 0 | 70 | pass |
| clkgen2ph_1 | 89.0 | 1.00 | 0.89 | 10/39 | 2/14 | 41 | 0 | 112 | pass |
| clkinv_16 | 92.1 | 1.00 | 0.92 | 24/52 | 3/15 | 40 | 0 | 139 | pass |
| clkinv_2 | 93.8 | 1.00 | 0.94 | 3/7 | 2/2 | 4 | 0 | 17 | pass |
| clkinv_4 | 93.3 | 1.00 | 0.93 | 5/11 | 2/2 | 6 | 0 | 27 | pass |
| conb_1 | 92.2 | 1.00 | 0.92 | 3/8 | 2/2 | 5 | 0 | 19 | pass |
| decap_4 | 88.5 | 1.00 | 0.88 | 4/6 | 2/2 | 2 | 0 | 30 | pass |
| decap_8 | 90.2 | 1.00 | 0.90 | 4/6 | 2/2 | 2 | 0 | 30 | pass |
| dfxtp_1 | 86.5 | 1.00 | 0.86 | 2/47 | 3/42 | 84 | 0 | 348 | pass |
| dfxtp_2 | 87.1 | 1.00 | 0.87 | 3/49 | 2/43 | 87 | 0 | 345 | pass |
| diode_2 | 88.3 | 1.00 | 0.88 | 1/1 | 2/2 | 0 | 0 | 10 | pass |
| dlxtp_1 | 86.8 | 1.00 | 0.87 | 6/31 | 3/24 | 46 | 0 | 210 | pass |
| fill_1 | 90.3 | 1.00 | 0.90 | 0/0 | 0/2 | 2 | 0 | 2 | pass |
| fill_2 | 88.1 | 1.00 | 0.88 | 0/0 | 2/2 | 0 | 0 | 2 | pass |
| fill_4 | 86.6 | 1.00 | 0.87 | 0/0 | 2/2 | 0 | 0 | 2 | pass |
| fill_8 | 85.6 | 1.00 | 0.86 | 0/0 | 2/2 | 0 | 0 | 2 | pass |
| inv_1 | 91.6 | 1.00 | 0.92 | 4/5 | 2/2 | 1 | 0 | 18 | pass |
| inv_2 | 91.4 | 1.00 | 0.91 | 6/7 | 2/2 | 1 | 0 | 32 | pass |
| inv_4 | 91.7 | 1.00 | 0.92 | 10/11 | 2/2 | 1 | 0 | 47 | pass |
| inv_8 | 91.7 | 1.00 | 0.92 | 18/19 | 2/2 | 1 | 0 | 75 | pass |
| mux2_1 | 89.6 | 1.00 | 0.90 | 1/21 | 2/11 | 29 | 0 | 107 | pass |
| nand2_1 | 91.4 | 1.00 | 0.91 | 4/7 | 2/2 | 3 | 0 | 35 | pass |
| nand2_2 | 91.1 | 1.00 | 0.91 | 5/11 | 2/4 | 8 | 0 | 56 | pass |
| nand2_4 | 89.6 | 1.00 | 0.90 | 6/19 | 2/8 | 19 | 0 | 91 | pass |
| nand3_1 | 90.5 | 1.00 | 0.90 | 3/9 | 2/2 | 6 | 0 | 43 | pass |
| nor2_1 | 91.0 | 1.00 | 0.91 | 3/7 | 2/2 | 4 | 0 | 31 | pass |
| nor2_2 | 90.8 | 1.00 | 0.91 | 4/11 | 2/4 | 9 | 0 | 52 | pass |
| nor2_4 | 88.6 | 1.00 | 0.89 | 6/19 | 2/11 | 22 | 0 | 111 | pass |
| nor3_1 | 89.9 | 1.00 | 0.90 | 2/9 | 2/2 | 7 | 0 | 46 | pass |
| nrbl_end | 87.6 | 1.00 | 0.88 | 0/5 | 2/2 | 5 | 0 | 17 | pass |
| nrbl_in | 89.6 | 1.00 | 0.90 | 0/6 | 2/2 | 6 | 0 | 17 | pass |
| nrbl_stage | 84.0 | 1.00 | 0.84 | 3/13 | 3/9 | 16 | 0 | 70 | pass |
| nrbl_stage_mirrored | 84.4 | 1.00 | 0.84 | 3/13 | 3/9 | 16 | 0 | 70 | pass |
| o21ai_1 | 90.2 | 1.00 | 0.90 | 3/10 | 2/4 | 9 | 0 | 50 | pass |
| o21ai_2 | 90.6 | 1.00 | 0.91 | 7/16 | 2/6 | 13 | 0 | 82 | pass |
| or2_1 | 91.7 | 1.00 | 0.92 | 2/10 | 2/2 | 8 | 0 | 40 | pass |
| xnor2_1 | 89.1 | 1.00 | 0.89 | 3/16 | 2/8 | 19 | 0 | 91 | pass |
| xor2_1 | 90.2 | 1.00 | 0.90 | 7/16 | 2/6 | 13 | 0 | 89 | pass |

## Edge pairs closer than the relaxed rule (projection metrics)

| rule | pairs |
|---|---|
| li.width | 1226 |
| mcon.enc.m1 | 480 |
| licon.space | 451 |
| licon.enc.difftap | 436 |
| li.space | 272 |
| licon.enc.poly | 188 |
| m1.width | 105 |
| m1.space | 75 |
| licon.space.difftap | 70 |
| poly.space | 41 |
| difftap.space | 4 |
| mcon.space | 3 |
