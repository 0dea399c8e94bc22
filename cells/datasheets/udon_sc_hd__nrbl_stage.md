# udon_sc_hd__nrbl_stage

One stage of the NRBL serial-to-parallel register (non-ratioed bootstrap logic).
Size 10.12 x 2.72 um (SITE unithd). Pins: D (precharge node in), CK, CKB, Q (parallel output),
SO (precharge node of the next stage), VPWR (iso's gate bias)/VGND/VPB/VNB. Clock pin sites: P1 (li1 x 3.45, y 1.53-1.87)
and P2 (x 3.91, y 2.21), P1 = CK, P2 = CKB; in a row of alternating nrbl_stage / nrbl_stage_mirrored each phase
lands on the same site. Hand-written schematic: cells/cdl/udon_sc_hd__nrbl_stage.cdl.

## Schematic

```
                    CK (this stage's phase)
                     |
                     | d
     G ----+------ g[en]                en   drain CK, gate G, source Q
     |     |         | s                Cb   gate capacitor: gate G, source = drain = Q
     |     +--||-----+------------+-------------------------- Q  (parallel output)
     |        Cb     |            |
  s[iso]g-- VPWR     |            +-- d[di]s -- VGND          di   gate CKB (the other phase)
     d               |            |      g
     |               |            |      CKB
     D ----------- d[rs]s         +-- d,g[pa]s --+            pa   diode: gate = drain = Q
                     g                           |
     SO -------------+---------------------------+----------- SO (next stage's D)
                                                              rs   drain D, gate SO, source Q
```
Devices XEN (en), XCB (Cb), XISO (iso), XPA (pa), XRS (rs), XDI (di), on VNB: models and sizes under Devices.
G is internal (the bootstrapped node); VPWR only biases iso's gate (no DC current).

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__nrbl_stage.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8_lvt | W 0.42 / L 0.15 | VPWR | 1 | XISO |
| nfet_01v8_lvt | W 0.515 / L 0.15 | G | 1 | XEN |
| nfet_01v8_lvt | W 0.515 / L 5.885 | G | 1 | XCB |
| nfet_01v8_lvt | W 0.42 / L 0.15 | Q | 1 | XPA |
| nfet_01v8_lvt | W 0.42 / L 0.15 | SO | 1 | XRS |
| nfet_01v8_lvt | W 0.42 / L 0.15 | CKB | 1 | XDI |

Ports no device connects to: VPB.
<!-- /devices -->

Operation (Lee, Al-Sarawi, Abbott, Electronics Letters 2003, with an isolation device on the boot
node): while the previous stage's phase is high, its pass diode charges D to about Vclk - Vt and iso
passes it to G. When CK rises, en conducts and Q follows CK; Cb lifts G by about the swing of Q
(bootstrap), iso turns off as G rises above VPWR - Vt, so only G (en's and Cb's gates, iso's source)
goes above the clock, and Q reaches the full clock height. pa charges SO (the next stage's D) to
Q - Vt. When CK falls, Q falls with it; once Q is a Vt below SO, rs empties D and, through iso, G; CKB
(the next phase) then empties Q through di. A stage without the token keeps Q low: G is low and di
clears Q every other phase.

## Operating conditions (read this before using the pins)
- One token at a time: load the next token only after the previous one has left the register (n + 2
  phases after it was loaded). A second token loaded while the first is inside is lost: the acceptance
  loads one 8 phases behind the first and the walk fails (reports/nrbl.md, "one token at a time").
- Q swings the full clock height (bootstrapped) when the stage holds the token, else stays low.
- D and SO are dynamic, undriven nodes: charged to Vclk - Vt(body) only (table: SO level). Do not load
  them, do not buffer or probe them, connect SO only to the next stage's D (the last stage's SO to
  nrbl_end). The bootstrapped node G is internal; it peaks near 2.9 V at tt with a 1.8 V clock, and
  only en, Cb and iso meet it (gate-oxide voltage of every device against its rating: reports/nrbl.md).
- VPWR at the corner's supply, the clock height at most VPWR.
- The clock height sets the output amplitude (the letter's point); below the stated minimum clock
  height in the acceptance report the token is lost.

## Timing model (cells/views/lib/udon_sc_hd_nrbl__<corner>.lib, cells/views/udon_sc_hd_nrbl.v)
A clocked element on its phase: ff on CK (next_state D); SO = IQ (rising_edge arc from CK), Q = CK & IQ
(rising_edge and falling_edge arcs from CK); CK has a min_pulse_width (high) check: the shortest
clock pulse that walks the token, a bisection boundary (the register's speed limit; OpenSTA reports a
violation below it; the acceptance report states a guard-banded shortest flat top).
setup/hold of D to CK are 0: the token is written in the previous phase. dont_use / dont_touch:
instantiate explicitly, never synthesized. Scalar figures at the acceptance clocks (ramps 2 ns,
flat top 5 us) and load (128 minimum nfet gates on Q), extracted (rc) register, median of stages:

| | tt | ss | ff | ss_n40C_1v60 |
|---|---|---|---|---|
| clock height Vclk (V) | 1.8 | 1.6 | 1.95 | 1.6 |
| CK -> Q rise, 50 %-50 % (ns) | 0.29 | 0.72 | 0.17 | 4.32 |
| Q rise transition 20-80 % (ns) | 1.6 | 2.9 | 1.4 | 88.2 |
| CK -> Q fall (ns) | 0.25 | 0.45 | 0.15 | 0.55 |
| CK -> SO rise to 50 % of its level (ns) | 1.2 | 2.9 | 0.8 | 38.2 |
| SO level held for the next stage (V) | 1.256 | 1.061 | 1.403 | 0.907 |
| SO level / Vclk (reduced swing) | 0.70 | 0.66 | 0.72 | 0.57 |
| min CK pulse width high (ns) | 16 | 123 | 7 | 3429 |
| pin cap D / CK / CKB, no token (fF) | 10.55 / 1.07 / 1.72 | 10.45 / 1.12 / 1.71 | 10.69 / 1.03 / 1.73 | 10.45 / 1.12 / 1.71 |

## Acceptance
From reports/nrbl.md (extracted netlists, 32 stages, 128 minimum gates per output):
- tt (tt, 25 C, clock 1.8 V, flat top 5 us): walk pass, outputs reach 1.00 x Vclk, boot node peak 2.97 V; stated with guard band, passing on 2 ns and 10 ns clock edges: min clock height 1.29 V; overlap tolerance 1245 ns; 125 C hold: low phase 58.637 us; shortest flat top 40 ns
- ss (ss, 100 C, clock 1.6 V, flat top 5 us): walk pass, outputs reach 1.00 x Vclk, boot node peak 2.61 V; stated with guard band, passing on 2 ns and 10 ns clock edges: min clock height 1.22 V; overlap tolerance 1215 ns; 125 C hold: low phase 107.115 us; shortest flat top 250 ns
- ff (ff, -40 C, clock 1.95 V, flat top 5 us): walk pass, outputs reach 1.00 x Vclk, boot node peak 3.23 V; gate oxide over its rating: nrbl_stage XISO 1.995 V (rating 1.95 V), nrbl_stage XEN 1.964 V (rating 1.95 V): idle boot and precharge nodes below ground, not met (reports/nrbl_ff.md)
- ss_n40C_1v60 (ss, -40 C, clock 1.6 V, flat top 5 us): walk pass, outputs reach 1.00 x Vclk, boot node peak 2.39 V
- margin at ss_100C_1v60: the walk passes with a 1.5 V clock and +2 fF on every boot node: yes
- tt: Cb 22.0 fF, Cp 2.20 fF (extracted); Cb/(Cb+Cp) x Vclk = 1.636 V vs simulated bootstrap step 1.600 V; the letter's Vboot = Cp/(Cb+Cp) x Vclk = 0.164 V
- ss: Cb 21.8 fF, Cp 2.22 fF (extracted); Cb/(Cb+Cp) x Vclk = 1.452 V vs simulated bootstrap step 1.415 V; the letter's Vboot = Cp/(Cb+Cp) x Vclk = 0.148 V
- ff: Cb 22.2 fF, Cp 2.20 fF (extracted); Cb/(Cb+Cp) x Vclk = 1.774 V vs simulated bootstrap step 1.736 V; the letter's Vboot = Cp/(Cb+Cp) x Vclk = 0.176 V
- ss_n40C_1v60: Cb 21.4 fF, Cp 2.28 fF (extracted); Cb/(Cb+Cp) x Vclk = 1.446 V vs simulated bootstrap step 1.386 V; the letter's Vboot = Cp/(Cb+Cp) x Vclk = 0.154 V
