# udon-audit yield on the kit's sky130_fd_sc_hd library

Command (GDS read from the kit, not copied; JSON kept under build/, not committed):

    udon-audit yield --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --json build/yield_kit.json

Time: 16.5 s wall, 218 MB RSS for all 442 top cells (5.5 s loading PDKMaster c4m-pdk-sky130 rules, 9.7 s for
the cells, about 22 ms per cell). Exit 1 (2 cells below the threshold). JSON 6.8 MB.

Rules: udon_audit/relaxed_rules.tsv, 14 rules, kit value from PDKMaster + 0.01 um margin (two grid steps).
Score = 100 * C * M (C: share of licon/mcon connections with >= 2 cuts or no room for a second;
M: 1 - edge length in relaxed-rule pairs / perimeter checked). Threshold 80.

## Verdict
- 440 pass, 2 fail: sky130_fd_sc_hd__decap_4 (71.2, C 0.75, 2 poly-li single cuts with room for a
  second) and sky130_fd_sc_hd__lpflow_decapkapwr_4 (70.2, C 0.78, 2 avoidable single cuts).
- Score min / p10 / median / max: 70.2 / 84.7 / 87.5 / 99.4. Next lowest after the two decaps: einvn_0 81.8,
  fah_1 82.0, mux2_8 82.1, o211a_4 82.6.
- M (margin share) min / p10 / median / max: 0.818 / 0.848 / 0.875 / 0.994: the kit is drawn at minimum rules,
  so 5 to 18 % of checked edge length is within 0.01 um of a rule. This floor (0.818) is what the threshold 80 is set on.

## Connections
| via | connections | with >= 2 cuts | share |
|---|---|---|---|
| licon | 12104 | 4486 | 0.371 |
| mcon | 1691 | 931 | 0.551 |

Single-cut connections: 8378; a second cut would fit (DFM hint) in 13 of them (sd-li 8, poly-li 5), in
9 cells: a21boi_4 1, a21oi_4 1, a32o_4 1, decap_4 2, dlclkp_4 1, dlygate4sd3_1 1, lpflow_decapkapwr_4 2,
mux2_8 2, o211a_4 2. The other 8365 (sd-li 5233, poly-li 2372, li-m1 760) have no room inside the
PDKMaster enclosures at the cut spacing (and, for licon, 0.055 um from gates / 0.19 um from difftap).

## Edge pairs closer than the relaxed rule (projection metrics)
| rule | relaxed um | pairs |
|---|---|---|
| li.space | 0.18 | 16129 |
| li.width | 0.18 | 10848 |
| licon.enc.difftap | 0.05 | 5747 |
| licon.space | 0.18 | 5187 |
| licon.enc.poly | 0.06 | 4142 |
| licon.space.difftap | 0.20 | 2465 |
| poly.space | 0.22 | 1853 |
| mcon.enc.m1 | 0.04 | 1528 |
| poly.space.difftap | 0.085 | 1216 |
| difftap.space | 0.28 | 731 |
| m1.width | 0.15 | 425 |
| mcon.space | 0.20 | 29 |
| m1.space | 0.15 | 23 |
| difftap.width | 0.16 | 0 |

Below the PDKMaster kit value: 118 pairs, all licon.enc.difftap at 0.0 um, all in tap cells (tap_1, tap_2,
tapvgnd_1, tapvgnd2_1, tapvpwrvgnd_1, the six lpflow_lsbuf_*_isowell_tap_*): 0.17 um wide taps around 0.17 um
licons. PDKMaster's difftap enclosure (0.04, 0.12) is the diffusion rule; the kit's tap rule allows 0 on the
sides with 0.12 at the ends. Reported as found, not waived.

Not checked (see the table header): licon.space.gate (PDKMaster 0.055 um; the kit's Magic deck allows
0.050 um for standard-cell gates and the kit cells use 0.050, so every cell would be "below kit"),
li/mcon enclosures whose kit value is 0, the asymmetric end enclosures.
