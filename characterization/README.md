# characterization/: extraction, function check, Liberty, Verilog, PPA, datasheets

Everything runs ngspice-45 on the Magic-extracted netlist of our cells with one model file,
`kit.spice_models()` (`libs.tech/combined/sky130.lib.spice`), through `udon_audit.eda` (fail closed:
a missing or failed `.meas` raises `ToolFailed`; a bad cell name or missing input is one `InputError` line, exit 2).
Cells come from `cells.catalog.CELLS`; every CLI takes short names (`inv_1`), full names, or kit cells
as `kit:inv_1` (for development and comparison). Default: all our cells with inputs and one output.

| corner | model section | temperature | supply |
|---|---|---|---|
| tt_025C_1v80 | tt | 25 C | 1.80 V |
| ss_100C_1v60 | ss | 100 C | 1.60 V |
| ff_n40C_1v95 | ff | -40 C | 1.95 V |
| ss_n40C_1v60 | ss | -40 C | 1.60 V (Liberty only; the NRBL register does not walk here) |

## Pieces
- `extract.py`: Magic extraction mode **pex** (R and C, `extresist`) into `build/char/<cell>.spice`.
  Chosen over `rc` (C only) because the R matters: our buf_16 is 15-25 % slower with R than without
  (li1 output straps); pex costs ~5x more simulation time than rc on buf_16.
- `functional.py`: `check_function(cell, netlist, corner) -> {ok, rows, delays}`. Inputs walk a Gray code
  and back (each input both ways, one change per step), output sampled at the end of each 4 ns step and compared with
  the CellSpec function (evaluated with Verilog precedence); delays measured for every output change
  (load 5 fF x drive, 50 ps input slew). All cells of a corner share one deck: one ngspice per corner, tt and ss in parallel.
- `nldm.py`: one ngspice process per (cell, corner): the cell once, a `.control` block that `alter`s the
  load and the input PWL for each of the 7x7 points (slews = the kit's index_1, 0.01-1.5 ns; loads
  0.0005 pF to 0.13 pF x drive, geometric) and runs one transient per point with both edges; per point: delay (50 %),
  transition (20-80 %), supply charge, input charge; an `op` per input state gives leakage, checked against the
  same state settled in a 20 us transient (`leak_current`: where the two disagree the `op` found a spurious
  solution, and the settled current is taken: xnor2_1 with A = B = 1 at tt gave +202 nA into the supply at
  the `op`, -8.5 pA settled; issue 34). Internal energy:
  supply energy minus leakage over the window, minus C_load*V^2 on a rising output (the energy that went to the
  external load, which the STA tool counts as switching power). Each edge's window is 8 x (11 kohm / drive x
  C_load + 20 ps) + 1 ns after the ramp, and at least 6 x the output's own longer transition there + 0.5 ns (the
  rule resim_entries' decks follow): points whose room was shorter run again, once, with that room
  (`short_windows`; nor3_1's three series pfets at large loads: rise_power at (6,6), tt, 11.99 fJ in the short
  window, 13.8 fJ in the long one; issue 34). A supply current that keeps creeping long after the output has
  settled (nor2_4's fall at (3,0): 1.65, 1.86, 2.06, 2.24, 2.40 fJ at 1, 2, 4, 8, 16 x the room) is not chased:
  an energy is the window's. Pin capacitance from the
  input charge at slew index 3, smallest load. KLU solver; step floor 2 ps. Model loading is ~4.5 s of each
  process.
- Arcs (`nldm.arcs_of`): a unate input gets one arc at its first sensitizing state of the other inputs
  (as the kit's Liberty: e.g. a21oi B1 with A1=A2=0), no `when`. A non-unate input (xor2, xnor2, mux2 S)
  gets one arc per sensitizing state, each with that state as its `when` (timing and internal_power), e.g.
  xor2 `A when !B` (positive_unate) and `A when B` (negative_unate), mux2 `S when !A0&A1` and `S when A0&!A1`.
  The kit writes the same two arcs per such pin without `when`; ours say which state each table belongs to.
  Pin capacitance of a pin with two arcs: the mean of the two. Read back, an arc is named by its related
  pin, `A when !B` where it has a condition (`nldm.arc_key`).
- `libformat.py` / `liberty.py`: writes `cells/views/lib/udon_sc_hd__<corner>.lib` (kit-shaped: units, operating
  conditions, `del_1_7_7` / `power_outputs_1` templates, pg_pin VPWR/VGND/VPB/VNB, leakage per state);
  processes run in parallel up to nproc; results cached as JSON in `build/char/data/<corner>/`.
- `stacheck.py`: OpenSTA reads every Liberty with no Error/Warning line, and times a chain of all cells.
- `verilog.py`: `cells/views/udon_sc_hd.v`: `assign` model + `specify` (`A -=> Y`, min:typ:max = ff:tt:ss at
  table point (3,3); a conditional arc as `if (!B) (A +=> X)`); check: `iverilog -gspecify` compiles it with a testbench that applies every input
  combination of every cell and `vvp` must print OK for all.
- `resim.py`: one arc per cell at table point (3,3) and two corner/edge points (`resim.OFF`, in turn from cell to
  cell), simulated with a plain `.tran/.meas` deck (one cell copy per point, no alter loop: independent of the
  characterization bench), compared with the Liberty: cell_rise/fall and rise/fall transition within 10 %;
  `--every` all 49 points (reports/resim_every_tt.md, _ss.md), `--points FILE` the entries a file lists (case
  c-libpoints1; a file with no entry fails).
- `resim_entries.py` (issue 34, what CI's resim stage runs for the core, clocking and physical families): every
  entry type of their Liberty against decks of its own, built from the Liberty (udon_audit's reader) and the
  extracted netlists; nothing of nldm.py, libformat.py, clockcells.py's or physical.py's decks but bench.header,
  bench.instance and the netlists. Copies (one per cell, arc and point, each with its own supply, sources and load)
  of many cells share a deck; decks are cut where their estimated time is least (netlist size x (steps + copies):
  every copy's edges force fine steps on the whole deck, so 20-copy decks beat both one deck per cell, which pays
  ~5 s of model loading each, and one deck for all). At tt: the resim arc's points as resim.py, every arc at (3,0)
  (pin capacitance: |input charge| / Vdd, a pin with two arcs the mean) and at its input max_transition and output
  max_capacitance (the output's max_transition: the largest simulated transition there): delay (input 50 % to the
  output's first 50 % crossing, either way), 20-80 % transition, energy (supply energy over the window, less the
  leakage of the two states from the `.dc` deck, less C_load*Vdd^2 on a rising output), timing_sense (from which
  way the output went). Each window is at least the bench's (8 x (11 kohm / drive x C_load + 20 ps) + 1 ns after
  the ramp: after a series pfet stack's output falls the supply current decays over nanoseconds, so the energy
  depends on the window, and the entry's is that one) and long enough for the output to settle (6 x its longest
  transition + 0.5 ns). A `.dc` deck per corner (tt, ss, ff, ss_n40C): each cell once, its inputs behavioural
  sources on a swept dummy source, leakage per state and the output levels (function); the physical cells in a
  `.tran` deck per corner (gmin 1e-18 as physical.py): decap supply current, diode current at DIODE = Vdd and 0 V,
  DIODE charge over a 20 mV ramp about Vdd/2. At ss, ff and ss_n40C (`--other-corners`): each cell's resim arc at
  (3,3) and (3,0) and that pin's capacitance, besides the `.dc` and physical decks. Tolerance: 10 % of the
  simulated value or 0.1 fJ / 0.05 fF / 1e-5 nW (measured at tt on the committed files: delays and transitions
  within 2.2 %, pin capacitance within 0.1 %, leakage within 0.12 %, energies within 3.3 % or 1 fJ where the
  bench's window holds the edge; what it fails on: README.md). The damaged-copy control and what it cannot tell
  apart: README.md.
- `specify.py`: every specify path delay of every family's Verilog against its Liberty entry (ff:tt:ss, table
  point (3,3) or the scalar), polarity against timing_sense.
- `ppa.py`: `reports/ppa.md` (with a table of where ours is larger, > 5 % slower or hungrier than the kit) and
  its rows `reports/ppa.json`; `datasheet.py`: `cells/datasheets/<cell>.md` from the Liberty and
  `reports/ppa.json`. Every datasheet writer puts in the Devices section `datasheet_devices.py` reads from the
  cell's CDL (model, size, count per gate net); `python -m flow.figures` rewrites the core sheets and every
  Devices section from the committed data, CI's stage `figures` compares them.
- `mapcheck.py`: yosys (`synth -flatten`, `abc -liberty` our tt Liberty) maps a combinational design to
  udon_sc_hd alone (any other cell type is a failure), then iverilog runs the mapped netlist with
  `cells/views/udon_sc_hd.v` beside the RTL on every input combination (tests/cases/adder4.v: 22 cells,
  512 combinations; compare4.v: 28 cells, 256; 0.5 s for both).

The core family (`udon_sc_hd__<corner>.lib`, the default cell set of every command here) holds the
inverters and buffers (cells.core) and the logic cells (cells.logic, issue 12): the CI liberty stage
regenerates and compares all 30 at every corner; resim, verilog, ppa and datasheet cover them by default.

## Sequential cells (issue 13; issue 22: in CI)
`seqcells.py` says what each cell is (dfxtp_1/2, dfrtp_1, edfxtp_1, dlxtp_1) and which netlist a bench uses
(the Magic R+C extraction once drawn, else the CDL). `seqchar.py` characterizes one cell at one corner in one
ngspice process: leakage per state (100 us), CLK->Q (RESET_B->Q, latch D->Q) 7x7 delay, transition and
energy (time step from `nldm.timing`; only the measured edges have the table's slew, the state-setting edges
are fast, and the data changes `LEAD` = 2 ns before a measured edge's ramp: with the data half a period
ahead, as before, dfxtp_1's CLK->Q fall at ss_n40C (0,0) came out 619.3 ps against 606.7 ps with it 1.1 ns
ahead, and with it 0.6 ns ahead the fall energy held the master latch's switching, 18.4 against 16.1 fJ at
2 ns), clock pin energy, pin caps, and every constraint
table entry by a search (`seqtests.py`: setup/hold/recovery/removal 3x3 per data edge, min_pulse_width;
CLK->Q pushed out 10 %, or Q within 20 % of VDD where it must hold). A search is a bisection on a 1 ps grid
(`seqwave.py`: x a whole number of picoseconds, floor midpoints), so it ends on two neighbouring grid points
[k, k + 1] whatever its path, and the value is interpolated in that bracket; the safe end must pass (its
metric within the limit), else the search fails. `seqlib.py` writes `cells/views/lib/udon_sc_hd_seq__<corner>.lib`.

CI (`python -m characterization.seqlib --check`, stage liberty) characterizes every cell at every corner
afresh and compares the files with the committed ones (`libformat.compare_dirs`): every NLDM entry, clock
power, pin cap, leakage and every attribute and group are simulated and compared as when written. Each
constraint search starts from the bracket its committed value lies in (`seqchar.seeds_from`): the run at
the safe end (it sets the 10 % limit), then k and k + 1; when k fails and k + 1 passes that is the bracket the
whole bisection ends in (passing is monotonic in x), and the same decks at the same grid points give the
same numbers, so the value is the whole search's. A point whose seeds do not hold (a changed netlist, bench
or committed value) is searched whole in a second process, and the fresh value is compared like any other.
A clean clone with dfxtp_1's ss_100C CLK->Q cell_rise halved, a dfrtp_1 setup entry +50 ps, a dlxtp_1
timing_sense and a dfxtp_2 timing_type changed at ff, an edfxtp_1 leakage value +1 % at ss_n40C and dfxtp_2
cut from the tt file: exit 1, one DIFF line naming cell, pin, group and table or attribute for each (the
setup entry's point searched whole: 0.125514 fresh vs 0.175514), 13.4 min on 2 cores; undamaged: exit 0.

Independent re-simulation (`seqresim.py`, issue 34; CI stage resim at tt; `--corners` for others): plain decks
(.tran and .meas only) that share with seqchar the model header, the instance line and the netlists, none of its
stimuli, measures, criteria or constants. What the Liberty states sets the stimulus: timing_type and
timing_sense the trigger edge, the table's edge the data value, each related pin's max_transition and Q's
max_capacitance the (6,6) point, so a Liberty with a wrong edge or sense measures nothing and fails. Values
within 10 % of the simulation: delay, transition and internal energy of every Q arc at (3,3), (6,6) and (6,0)
(energy not at (6,6): there the internal part is a tenth of the supply energy integrated); Q's max_transition against the largest
transition at (6,6); clock pin energy (Q held) at slew index 3 and 6; every input's rise/fall capacitance and
their mean (index 3, Q held); every leakage state and their mean. Constraints by brackets: the largest and
the smallest entry of each setup, hold, recovery and removal group (and the off-diagonal entry most unlike
its transposed one, where neither is) and each min_pulse_width table at its
smallest and largest slew must pass at t + d and fail at t - d, d = 10 % of |t|, at least 5 ps, against a
reference copy far from the edge (10 % push-out) or the 20 % glitch limit; a pulse narrower than its own ramps
cannot be drawn, so such an entry must be at least its ramp and only t + d runs; where a table holds the
larger of both data values, both run. Units, thresholds, the corner's voltage and temperature, templates,
violation_delay_degrade_pct, the indices behind max_transition/max_capacitance, what the file's own entries
give (Q's max_transition, capacitance, cell_leakage_power) and the drawn cells' area are rules. Every table and
numeric attribute must be met by a row, and each row is judged again against its entry x2, x0.5, with the
other edge's entry, mirrored (the minimum for a maximum) and transposed: a damage beyond the tolerance that
passes fails the run. Decks: per cell one with its (3,3) and (6,0) copies (5 ps steps where Q
moves: at 20 ps a 31 ps edge's 20-80 % points were 9 % off), one with every cell's (6,6) copy, constraint decks
of up to 20 copies whose measured edges line up, and one with every leakage state (100 us, gear integration:
the trapezoidal rule at 0.05-0.1 us steps put bumps of up to +50 % into 25 us averages of some states, while
gear and 500 us trapezoidal runs stay flat); constraint decks at trtol 0.2 (at the default 7 the delays of a
bracket's copies were up to 1.9 ps off those at 2 ps steps, enough to move dfrtp_1's flat recovery at ff across
the push-out; at 0.2 within 0.3 ps). It found the committed leakage_power of edfxtp_1 CLK&D&!DE&!Q,
CLK&!D&DE&Q, !CLK&D&!DE&!Q and dlxtp_1 !GATE&!D&Q 18, 53, 20 and 11 % above the simulation, such bumps in
seqchar's own runs; seqchar's leakage runs now integrate with gear and the sequential Liberty was regenerated:
363 of 363 rows agree at tt.

## Commands for the Makefile (PYTHONPATH=$(CURDIR), $(VPY) = .venv/bin/python; all exit non-zero on failure)
```make
# views (after python -m cells.build --out build/cells); the whole set, not a subset (the .lib holds what it ran)
views-lib:   ; $(VPY) -m characterization.liberty             # writes cells/views/lib/udon_sc_hd__{tt,ss,ff}*.lib
views-v:     ; $(VPY) -m characterization.verilog             # writes cells/views/udon_sc_hd.v, iverilog check
reports:     ; $(VPY) -m characterization.ppa && $(VPY) -m characterization.datasheet
# sign-off (CELLS="inv_1 buf_2" allowed)
signoff-sim: ; $(VPY) -m characterization.functional $(CELLS)  # tt and ss, every input combination
ci-lib:      ; $(VPY) -m characterization.stacheck && $(VPY) -m characterization.resim $(CELLS)
# committed == regenerated
lib-fresh:   ; $(VPY) -m characterization.liberty --fresh --out build/char/lib --compare-to cells/views/lib
```
Options: `--corners tt,ss` (functional, liberty), `--jobs N` (liberty), `--lib-dir` (verilog, resim, datasheet), `--corner` (resim).

## Tests
`tests/test_char_unit.py` (quick): function evaluation and precedence, unateness, Gray walk, ramps,
Liberty write/read round trip, table lookup. `tests/test_char_tools.py` (slow): buf_1 passes at tt/ss and fails with
A and X swapped in the `.subckt` line and with an output-stage gate cut off the inner node; OpenSTA
reads a fresh Liberty and rejects a damaged copy; resim passes and fails with cell_rise halved; the
Verilog compiles and every combination passes, a negated function and a syntax error fail.
`tests/test_resim_entries.py`, `tests/test_resim_nrbl.py` (quick, no ngspice): the comparisons at their tolerance
both ways, the damaged copies and the control (a damage that moves no entry far enough, or a comparison that lets
everything through, fails it), reading a Liberty, a deck's measures (edge and sense from the waveform, a switch that
does not happen fails), the `.dc` states, the NRBL pin capacitance, min_pulse_width walks and control; a points file
with no entry fails.
`tests/test_seqresim.py` (quick): each comparison of seqresim just inside and just past its limit both ways, the
brackets, the controls (with a comparison that ignores the entry every damage passes and the control fails),
the stimuli that the Liberty's edge, sense, max_transition and max_capacitance choose, coverage, bad input
(exit 2). `tests/test_seqresim_damage.py` (slow): dfrtp_1 and dfxtp_1 from a copy of the tt file damaged in 27
entries at once (every internal power x2, the clear's sense, CLK->Q on the falling edge, setup tables exchanged,
hold tables mirrored, Q's max_transition the smallest transition, ...): every row of a damaged entry fails,
every other row passes.
`tests/test_logic_proof.py` (slow, issue 12 proof, ~30 s): a21oi_1 passes at tt/ss and fails exactly on the
states where A1 and B1 matter once their labels are swapped; nand2_1 passes LVS and fails with its nfet
diffusion split at the uncontacted series node; nand2_1 is DRC-clean between taps and fails li.3 (Magic and
KLayout) with a li1 gap grown to 0.16 um; yosys maps adder4 and compare4 to udon_sc_hd alone and equal to
RTL, a mapped nand2 turned nor2 (or a21oi turned o21ai) is caught, and a Liberty with the logic cells cut out
makes yosys fail.

Committed == regenerated: `--compare-to` compares every group, attribute and table entry of the two files
(`libformat.differences`): strings exactly, numbers within 0.1 % (values within 1e-6 of their unit count as
equal). Exact text equality does not hold: a fresh Magic pex extraction orders nodes differently, which moved
some rise_power values in the 6th digit; delays were identical.

## Measured run times (8-core VM shared with other jobs; load average given)
| step | cells | wall | notes |
|---|---|---|---|
| extract (pex) | 13 | 6.3 s | 0.5 s per cell, 8 in parallel |
| functional, tt + ss | 13 | 4.2 s | 2 ngspice processes (load 8) |
| liberty, tt only, 1 job | 13 | 91.6 s | per cell 4.4 (clkinv_2) to 15.8 s (buf_16) (load 3-7) |
| liberty, tt only, 4 jobs | 13 | 29.8 s | (load 7.5); 8 jobs: 39.7 s (load 8) |
| liberty, 3 corners, 4 jobs | 13 | 106 s | --fresh, 426 s CPU; regenerated == committed within 0.1 % |
| liberty, 4 corners, 2 jobs on 2 cores (`taskset -c 6,7`, --fresh) | 17 logic | 1061 s | 1023 s CPU: the 2 cores were shared (load 9-11); ~520 s on 2 idle cores; per cell and corner: reports/benchmark_char.md |
| liberty, 4 corners, 3 jobs | 13 core + 17 logic | 1367 s | 1637 s CPU (load 8-19); logic cells 75 % of the process time |
| resim, tt | 13 | 8.6 s | |
| resim, tt | 30 | 39.7 s | (load ~8) |
| resim_entries, tt in full, ss/ff/ss_n40C in part, c-power1, c-libpoints1 (`taskset -c 2,3`) | 30 core + 4 clocking + 3 physical | 189-233 s | 434 cell copies in 33 decks (309-401 s of ngspice analysis), load 9-11; the whole resim stage run back to back with the one before issue 34 (load 10-11): 302 s against 341 s |
| stacheck | 6 libraries | 0.6 s | |
| seqresim, tt, 2 jobs (`taskset -c 4,5`) | 5 seq | 106-119 s | 199-225 s CPU (load 4-9); 18 ngspice processes, 363 rows; the former seqresim (CK->Q at (3,3) and the largest setup, 10 processes) run just before each: 61-64 s, 102-104 s CPU |
| seqlib --fresh, 4 corners, 4 jobs (`taskset -c 4-7`) | 5 seq | 32.8 min | 5457 s CPU (load 6-17), before noinit and one ngspice thread; 18499 transients, 18.5 M time points |
| seqlib --check, 4 corners, 2 jobs (`taskset -c 4,5`) | 5 seq | 12.3 min | 1415 s CPU (load 3-5); 5070 transients, 6.46 M time points; the 4 files byte-equal to the committed ones (a clean clone: 12.5 min, 1419 s) |
Per process ~4.5 s is model loading; the 49 transients of inv_1 take ~1 s, of buf_16 (40 FETs, 396 R) ~11 s.
Under heavy load (load average 40-57) the same set took 15-20 min: CPU time per process grows with contention.
