# udon_sc_hd__nrbl_stage

One stage of the NRBL serial-to-parallel register (non-ratioed bootstrap logic).
Size 9.66 x 2.72 um (SITE unithd). Pins: D (boot node in), CK, CKB, Q (parallel output),
SO (boot node of the next stage), VPWR/VGND/VPB/VNB. Clock pin sites: P1 (li1 x 3.45, y 1.53-1.87)
and P2 (x 3.91, y 2.21), P1 = CK, P2 = CKB; in a row of alternating nrbl_stage / nrbl_stage_mirrored each phase
lands on the same site. Hand-written schematic: cells/cdl/udon_sc_hd__nrbl_stage.cdl.

## Schematic

```
                    CK (this stage's phase)
                     |
                     | d
     D ----+------ g[en]                en   drain CK, gate D, source Q
           |         | s                Cb   nfet_01v8 gate capacitor: gate D, source = drain = Q
           +--||-----+------------+-------------------------- Q  (parallel output)
           |  Cb     |            |
           |         |            +-- d[di]s -- VGND          di   gate CKB (the other phase)
           +--- d[rs]s            |      g
                  g               |      CKB
                  |               +-- d,g[pa]s --+            pa   diode: gate = drain = Q
     SO ----------+------------------------------+----------- SO (next stage's D)
                                                              rs   drain D, gate SO, source Q
```
All five devices nfet_01v8 on VNB; en, rs, pa, di W 0.42 / L 0.15; Cb W 0.65 / L 5.5. No device
touches VPWR: the stage runs from its two clocks (VPWR/VPB only carry the row's rail and nwell).

Operation (Lee, Al-Sarawi, Abbott, Electronics Letters 2003): while the previous stage's phase
is high, its pass diode charges D to about Vclk - Vt (reduced swing). When CK rises, en conducts
and Q follows CK; Cb lifts D by Cb/(Cb+Cp) x the swing of Q (bootstrap), so en stays on and Q
reaches the full clock height. pa charges SO (the next stage's D) to Q - Vt. When CK falls, Q falls
with it until Q is 2 Vt below SO, when rs shorts Cb and turns en off; CKB (the next phase) then
empties Q through di. A stage without the token keeps Q low: en's gate is low and di clears Q
every other phase.

## Reduced swing (read this before using the pins)
- Q swings the full clock height (bootstrapped) when the stage holds the token, else stays low.
- D and SO are dynamic, undriven nodes: charged to Vclk - Vt(body) only (table: SO level), then
  lifted above Vclk by the bootstrap while the stage fires (boot node peak in the acceptance
  report: 2.9 V at tt with a 1.8 V clock). Do not load them (their capacitance sets the bootstrap
  ratio), do not buffer or probe them, connect SO only to the next stage's D (the last stage's SO to nothing).
- The gate oxide of the previous stage's rs (gate D, channel grounded) and pa (source D, gate at
  0 V) sees the bootstrapped D (up to ~2.9 V at tt): above the nfet_01v8 1.8 V rating. The letter's circuit does the same
  (Vclk + Vboot on 2.5 V devices); it is a reliability risk, reported, not waived.
- The clock height sets the output amplitude (the letter's point); below the minimum clock height
  in the acceptance report the token is lost.

## Timing model (cells/views/lib/udon_sc_hd_nrbl__<corner>.lib, cells/views/udon_sc_hd_nrbl.v)
A clocked element on its phase: ff on CK (next_state D); SO = IQ (rising_edge arc from CK), Q = CK & IQ
(rising_edge and falling_edge arcs from CK); CK has a min_pulse_width (high) check: the shortest
clock pulse that walks the token (the register's speed limit; OpenSTA reports a violation below it).
setup/hold of D to CK are 0: the token is written in the previous phase. dont_use / dont_touch:
instantiate explicitly, never synthesized. Scalar figures at the acceptance clocks (ramps 2 ns,
flat top 5 us) and load (128 minimum nfet gates on Q), extracted (rc) register, median of stages:

| | tt | ss | ff |
|---|---|---|---|
| clock height Vclk (V) | 1.8 | 1.6 | 1.95 |
| CK -> Q rise, 50 %-50 % (ns) | 1.24 | 7.19 | 0.49 |
| Q rise transition 20-80 % (ns) | 6.3 | 75.3 | 2.4 |
| CK -> Q fall (ns) | 0.50 | 0.81 | 0.31 |
| CK -> SO rise to 50 % of its level (ns) | 6.0 | 52.3 | 2.0 |
| SO level held for the next stage (V) | 1.210 | 1.031 | 1.335 |
| SO level / Vclk (reduced swing) | 0.67 | 0.64 | 0.68 |
| min CK pulse width high (ns) | 245 | 2839 | 37 |
| pin cap D / CK / CKB, no token (fF) | 10.86 / 1.13 / 1.60 | 10.98 / 1.16 / 1.59 | 10.77 / 1.07 / 1.60 |

## Acceptance
From reports/nrbl.md (extracted netlists, 32 stages, 128 minimum gates per output):
- tt (tt, 25 C, clock 1.8 V, flat top 5 us): walk pass, outputs reach 1.00 x Vclk, boot node peak 2.91 V; tolerates 2371 ns clock overlap; min clock height 1.540 V; 125 C hold: clock period up to 704 us
- ss (ss, 100 C, clock 1.6 V, flat top 5 us): walk pass, outputs reach 1.00 x Vclk, boot node peak 2.52 V; tolerates 992 ns clock overlap; min clock height 1.556 V; 125 C hold: clock period up to 347 us
- tt: Cb 28.4 fF, Cp 4.20 fF (extracted); Cb/(Cb+Cp) x Vclk = 1.568 V vs simulated bootstrap step 1.585 V; the letter's Vboot = Cp/(Cb+Cp) x Vclk = 0.232 V
- ss: Cb 27.9 fF, Cp 4.33 fF (extracted); Cb/(Cb+Cp) x Vclk = 1.385 V vs simulated bootstrap step 1.376 V; the letter's Vboot = Cp/(Cb+Cp) x Vclk = 0.215 V
