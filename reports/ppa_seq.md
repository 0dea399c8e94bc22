# Sequential cells against the kit (tt_025C_1v80)

`python -m characterization.seqppa`: both through the same bench (characterization.seqchar); ours on dfxtp_1 the Magic R+C extraction; dfxtp_2 the Magic R+C extraction; dfrtp_1 the hand-written CDL (schematic, no parasitics: not drawn yet); edfxtp_1 the hand-written CDL (schematic, no parasitics: not drawn yet); dlxtp_1 the Magic R+C extraction; the kit's on its own spice netlist (no wiring parasitics either). Clock-to-Q at slew 0.122 ns, load table point 3; setup/hold: worst data edge at 0.01 ns slews, CK->Q pushed out by 10 %.

## dfxtp_1 vs sky130_fd_sc_hd__dfxtp_1

| figure | ours | kit | ours / kit |
|---|---|---|---|
| area um2 | 31.28 | 20.02 | 1.56 |
| CK->Q rise ns | 0.4037 | 0.2638 | 1.53 |
| CK->Q fall ns | 0.4113 | 0.2192 | 1.88 |
| setup ns | 0.2667 | 0.0815 | 3.27 |
| hold ns | -0.0620 | -0.0207 | 3.00 |
| energy/clock, Q held fJ | 33.05 | 16.72 | 1.98 |
| energy/clock, Q toggling fJ | 52.96 | 29.03 | 1.82 |
| leakage nW | 0.0661 | 0.0597 | 1.11 |
| clock pin cap fF | 5.297 | 1.321 | 4.01 |

## dfxtp_2 vs sky130_fd_sc_hd__dfxtp_2

| figure | ours | kit | ours / kit |
|---|---|---|---|
| area um2 | 31.28 | 21.27 | 1.47 |
| CK->Q rise ns | 0.3946 | 0.2606 | 1.51 |
| CK->Q fall ns | 0.4033 | 0.2322 | 1.74 |
| setup ns | 0.2672 | 0.0812 | 3.29 |
| hold ns | -0.0613 | -0.0207 | 2.96 |
| energy/clock, Q held fJ | 33.06 | 16.73 | 1.98 |
| energy/clock, Q toggling fJ | 59.37 | 33.55 | 1.77 |
| leakage nW | 0.0709 | 0.0644 | 1.10 |
| clock pin cap fF | 5.297 | 1.321 | 4.01 |

## dfrtp_1 vs sky130_fd_sc_hd__dfrtp_1

| figure | ours | kit | ours / kit |
|---|---|---|---|
| area um2 | 28.78 | 25.02 | 1.15 |
| CK->Q rise ns | 0.2595 | 0.2639 | 0.98 |
| CK->Q fall ns | 0.2351 | 0.2620 | 0.90 |
| setup ns | 0.1136 | 0.0833 | 1.36 |
| hold ns | -0.0266 | -0.0221 | 1.20 |
| energy/clock, Q held fJ | 14.74 | 16.70 | 0.88 |
| energy/clock, Q toggling fJ | 26.99 | 27.19 | 0.99 |
| leakage nW | 0.0698 | 0.0639 | 1.09 |
| clock pin cap fF | 2.902 | 1.321 | 2.20 |

## edfxtp_1 vs sky130_fd_sc_hd__edfxtp_1

| figure | ours | kit | ours / kit |
|---|---|---|---|
| area um2 | 33.78 | 30.03 | 1.12 |
| CK->Q rise ns | 0.2719 | 0.2431 | 1.12 |
| CK->Q fall ns | 0.2364 | 0.3205 | 0.74 |
| setup ns | 0.1820 | 0.1656 | 1.10 |
| hold ns | -0.0524 | -0.0554 | 0.95 |
| energy/clock, Q held fJ | 14.73 | 16.83 | 0.88 |
| energy/clock, Q toggling fJ | 27.97 | 29.99 | 0.93 |
| leakage nW | 0.0814 | 0.0710 | 1.15 |
| clock pin cap fF | 2.902 | 1.320 | 2.20 |

## dlxtp_1 vs sky130_fd_sc_hd__dlxtp_1

| figure | ours | kit | ours / kit |
|---|---|---|---|
| area um2 | 21.27 | 15.01 | 1.42 |
| CK->Q rise ns | 0.3565 | 0.2768 | 1.29 |
| CK->Q fall ns | 0.3838 | 0.2123 | 1.81 |
| setup ns | 0.1800 | 0.1451 | 1.24 |
| hold ns | 0.0007 | -0.0270 | - |
| energy/clock, Q held fJ | 25.70 | 12.22 | 2.10 |
| energy/clock, Q toggling fJ | 45.10 | 24.41 | 1.85 |
| leakage nW | 0.0409 | 0.0373 | 1.09 |
| clock pin cap fF | 1.769 | 1.325 | 1.33 |

## Robustness of the circuits (characterization.seqsim, every corner)

Capture of 0 and 1, hold between edges, reset mid-sequence, enable, transparency; the mean supply current over the last 0.25 ns of every settled quarter (no contention: no DC path).

| cell | corner | sequence | samples | largest settled current uA |
|---|---|---|---|---|
| dfxtp_1 | tt | pass | 46 | 0.039 |
| dfxtp_2 | tt | pass | 46 | 0.039 |
| dfrtp_1 | tt | pass | 48 | 0.024 |
| edfxtp_1 | tt | pass | 46 | 0.023 |
| dlxtp_1 | tt | pass | 46 | 0.083 |
| dfxtp_1 | ss | pass | 46 | 0.465 |
| dfxtp_2 | ss | pass | 46 | 0.471 |
| dfrtp_1 | ss | pass | 48 | 0.038 |
| edfxtp_1 | ss | pass | 46 | 0.043 |
| dlxtp_1 | ss | pass | 46 | 0.832 |
| dfxtp_1 | ff | pass | 46 | 0.033 |
| dfxtp_2 | ff | pass | 46 | 0.033 |
| dfrtp_1 | ff | pass | 48 | 0.015 |
| edfxtp_1 | ff | pass | 46 | 0.015 |
| dlxtp_1 | ff | pass | 46 | 0.027 |
| dfxtp_1 | ss_n40C_1v60 | pass | 46 | 0.694 |
| dfxtp_2 | ss_n40C_1v60 | pass | 46 | 0.703 |
| dfrtp_1 | ss_n40C_1v60 | pass | 48 | 0.031 |
| edfxtp_1 | ss_n40C_1v60 | pass | 46 | 0.104 |
| dlxtp_1 | ss_n40C_1v60 | FAIL | 46 | 1.924 |
