# udon-audit yield on our udon_sc_hd cells

Cells as committed at 2fe5759 (cells/), built with `python -m cells.build` from a `git archive` of HEAD
(helper C's uncommitted edits left out), then:

    udon-audit yield --gds build/cells/udon_sc_hd.gds --lef build/cells/udon_sc_hd.lef --json build/yield_udon.json

Time: 7.1 s wall for 13 cells (6.3 s loading the PDKMaster rules, 0.13 s for the cells). Exit 0.
Rules and score as in reports/yield_kit.md (14 rules, margin 0.01 um, score 100 * C * M, threshold 80).

## Verdict: 13 pass, 0 fail
| cell | score | C | M | licon >= 2 cuts | mcon >= 2 cuts | single cuts (room for 2nd) | relaxed pairs |
|---|---|---|---|---|---|---|---|
| buf_1 | 91.2 | 1.00 | 0.91 | 6/10 | 2/2 | 4 (0) | 26 |
| buf_16 | 92.0 | 1.00 | 0.92 | 42/44 | 2/2 | 2 (0) | 152 |
| buf_2 | 92.3 | 1.00 | 0.92 | 8/12 | 2/2 | 4 (0) | 31 |
| buf_4 | 92.1 | 1.00 | 0.92 | 14/16 | 2/2 | 2 (0) | 54 |
| buf_8 | 92.0 | 1.00 | 0.92 | 22/24 | 2/2 | 2 (0) | 82 |
| clkbuf_4 | 92.7 | 1.00 | 0.93 | 7/16 | 2/2 | 9 (0) | 39 |
| clkbuf_8 | 92.8 | 1.00 | 0.93 | 11/24 | 2/2 | 13 (0) | 59 |
| clkinv_2 | 93.8 | 1.00 | 0.94 | 3/7 | 2/2 | 4 (0) | 17 |
| clkinv_4 | 93.3 | 1.00 | 0.93 | 5/11 | 2/2 | 6 (0) | 27 |
| inv_1 | 91.6 | 1.00 | 0.92 | 4/5 | 2/2 | 1 (0) | 18 |
| inv_2 | 93.3 | 1.00 | 0.93 | 6/7 | 2/2 | 1 (0) | 23 |
| inv_4 | 92.7 | 1.00 | 0.93 | 10/11 | 2/2 | 1 (0) | 37 |
| inv_8 | 92.3 | 1.00 | 0.92 | 18/19 | 2/2 | 1 (0) | 65 |

Totals: licon 156/206 connections with >= 2 cuts (0.757; kit 0.371), mcon 26/26 (kit 0.551). All 50
single-cut connections (sd-li 30, poly-li 20) have no room for a second cut. Score range 91.2 to 93.8
(kit median 87.5); M 0.912 to 0.938 (kit 0.818 to 0.994).

Relaxed-rule pairs: licon.space 245, li.width 210, li.space 69, licon.enc.difftap 69, licon.enc.poly 20,
licon.space.difftap 10, poly.space 7, others 0. None below the PDKMaster value.

Seen on the working tree at the time (cells/core.py being edited, not committed, not in the table above):
buf_1 and buf_2 had two poly.space.difftap pairs at 0.010 um (below the 0.075 um rule): a diffusion jog at
x = 1.005 um beside the gate poly edge at x = 0.995 um (y 0.655-0.885 and 1.485-1.835). Passed to the lead.
