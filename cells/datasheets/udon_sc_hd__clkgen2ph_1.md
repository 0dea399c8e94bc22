# udon_sc_hd__clkgen2ph_1

Two-phase non-overlapping clock generator: one clock in (CLK), two phases out (PHI1 high while
CLK is low, PHI2 high while CLK is high), never high together.

- Circuit: clkb = !CLK; na = NOR(CLK, PHI2) -> 2 inverters -> PHI1; nb = NOR(clkb, PHI1) -> 2
  inverters -> PHI2. Each phase rises only after the other has fallen through its NOR input
  (cross-coupling) and through the delay chain: that is the non-overlap gap. The NOR's series
  pfets are narrow (slow rise widens the gap); output inverters of two fingers (Devices below).
- Size: 11.50 x 2.72 um (SITE unithd), narrower than the platform's 14 um tap pitch.
- Pins: CLK (input, clock), PHI1, PHI2 (outputs); VPWR, VGND, VPB, VNB.
- Drive: each phase drives one udon_sc_hd__clkbuf_16, which drives one phase of the 32-stage
  register (80 fF).

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

22 devices in cells/cdl/udon_sc_hd__clkgen2ph_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | CLK | 2 | XI0N XA1N |
| pfet_01v8_hvt | W 1 / L 0.15 | CLK | 1 | XI0P |
| nfet_01v8 | W 0.42 / L 0.15 | PHI2 | 1 | XA2N |
| pfet_01v8_hvt | W 0.42 / L 0.15 | CLK | 1 | XA1P |
| pfet_01v8_hvt | W 0.42 / L 0.15 | PHI2 | 1 | XA2P |
| nfet_01v8 | W 0.42 / L 0.15 | clkb | 1 | XB1N |
| nfet_01v8 | W 0.42 / L 0.15 | PHI1 | 1 | XB2N |
| pfet_01v8_hvt | W 0.42 / L 0.15 | clkb | 1 | XB1P |
| pfet_01v8_hvt | W 0.42 / L 0.15 | PHI1 | 1 | XB2P |
| nfet_01v8 | W 0.42 / L 0.15 | na | 1 | XA3N |
| pfet_01v8_hvt | W 1 / L 0.15 | na | 1 | XA3P |
| nfet_01v8 | W 0.42 / L 0.15 | a1 | 2 | XA4N XA5N |
| pfet_01v8_hvt | W 1 / L 0.15 | a1 | 2 | XA4P XA5P |
| nfet_01v8 | W 0.42 / L 0.15 | nb | 1 | XB3N |
| pfet_01v8_hvt | W 1 / L 0.15 | nb | 1 | XB3P |
| nfet_01v8 | W 0.42 / L 0.15 | b1 | 2 | XB4N XB5N |
| pfet_01v8_hvt | W 1 / L 0.15 | b1 | 2 | XB4P XB5P |
<!-- /devices -->

## Measured (extracted netlist with R and C, ngspice, model file kit.spice_models())

CLK period 4 ns, CLK slew 100 ps (20-80 %). Gap: one phase falling
through 10 % VDD to the other rising through 10 % VDD (both off). Duty: time above 50 % VDD per
period. d1: CLK falling -> PHI1 rising, d2: CLK rising -> PHI2 rising (50 %); skew = d1 - d2.
"ck" columns: the same at the clkbuf_16 outputs (the register's clocks).

| corner | gap PHI1->PHI2 / PHI2->PHI1 (ps) | ck gap (ps) | duty PHI1 / PHI2 (%) | d1 / d2 (ps) | skew (ps) | stated min gap (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 285.2 / 281.5 | 267.1 / 258.8 | 38.8 / 42.4 | 635.0 / 563.0 | +72.0 | 150 |
| ss | 506.3 / 499.9 | 480.7 / 466.9 | 31.4 / 36.5 | 1020.9 / 921.2 | +99.7 | 250 |
| ff | 188.8 / 186.1 | 174.4 / 167.8 | 41.8 / 45.0 | 466.4 / 404.0 | +62.4 | 100 |

Corners: tt = tt, 25 C, 1.80 V; ss = ss, 100 C, 1.60 V; ff = ff, -40 C, 1.95 V.
The stated minimum gap is checked by `python -m characterization.clkgen` and by
tests/test_clocking_clkgen.py, which also shows that a copy with the cross-coupling cut fails it.

## Timing model

Liberty (characterization/clockcells.py, cells/views/lib/udon_sc_hd_clocking__*.lib): CLK is a clock pin; PHI1 and PHI2 have
combinational arcs from CLK (PHI1 negative unate, PHI2 positive unate) with the delays above;
a timer can also declare them as generated clocks (`create_generated_clock -source CLK -invert`
for PHI1, `-source CLK` for PHI2).
