# udon-audit

A Python 3.11 QA kit for SkyWater SKY130 standard-cell libraries, proved on our own cell library
**udon_sc_hd** (<!--fig cells-->48<!--/fig--> cells, `udon_sc_hd__inv_1` and so on): inverters, buffers, clock cells (single
and double height), a two-phase non-overlapping clock generator, a tie cell, logic cells (nand2/nor2 in three
drives, a21oi, o21ai, nand3, nor3, and2, or2, xor2, xnor2, mux2), a latch and D flip-flops drawn by a
netlist-driven generator,
fill/decap/antenna-diode cells, and the cells of a bootstrapped serial-to-parallel register in non-ratioed
bootstrap logic (NRBL), with a 32-stage register block placed and routed by OpenROAD.

## Two commands on a fresh machine

The EDA tools (magic, netgen, klayout, ngspice, openroad, sta, yosys, iverilog) and the kit (`$PDK_ROOT`,
`$PDK=sky130A`, OpenROAD-flow-scripts at `$FLOW_HOME`) must be on the machine. Everything else is installed by
the Makefile into a local venv `.venv` (Python 3.11: klayout, gdstk, PDKMaster, c4m-pdk-sky130, pytest, matplotlib).

    make audit      # main job: build our cells, run every udon-audit check and the strict yield gate on them
    make test       # the tests and the whole sign-off (what .ci/run calls), ends with 'N passed, N failed'

`make audit` writes `build/audit/check.json` and `build/audit/yield.json` and prints a table per command.
A missing tool or kit gives one line naming it (exit 2), not a traceback.

Other targets: `make cells` (GDS + LEF into `build/cells`), `make signoff [CELLS="inv_1 buf_2"]` (layout
sign-off per cell), `make unit` (quick tests only), `make liberty`, `make nrbl-sim`, `make block`, `make figures`
(the figures of this README and the reports made from committed data, below).

## udon-audit check

    udon-audit check --platform sky130hd|sky130hs --lef CELLS.lef [--tech-lef TECH.lef] --gds CELLS.gds
                     [--lib CELLS.lib ...] [--verilog CELLS.v ...] [--cell NAME ...] [--check NAME ...]
                     [--json OUT.json] [--digest OUT.json] [--lyrdb OUT.lyrdb] [--jobs N]

(`python -m udon_audit check ...` inside the venv.) Exit 0 when every selected cell passes every check,
1 on any finding, 2 on bad input (one line on stderr). Progress per batch task and per cell on stderr, a
table on stdout. Input files are only read. `--json`: the full report (schema below); `--digest`: its short
form for committing (no per-cell entries; cells per rule, failing cells per check, pin_access counts
summarised); `--lyrdb`: every finding as a KLayout marker database (category = rule id, cell = the cell,
the box in um and the message as values), to open beside the GDS in KLayout's marker browser (never
committed). The whole kit library is checked in one call:

    K=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
    udon-audit check --platform sky130hd --lef $K/lef/sky130_fd_sc_hd.lef --tech-lef $K/techlef/sky130_fd_sc_hd__nom.tlef \
        --gds $K/gds/sky130_fd_sc_hd.gds --lib $K/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        --verilog $K/verilog/sky130_fd_sc_hd.v --jobs 8 --json kit.json

and the sky130hs library as its platform ships it:

    P=$FLOW_HOME/platforms/sky130hs
    udon-audit check --platform sky130hs --lef $P/lef/sky130_fd_sc_hs_merged.lef --gds $P/gds/sky130_fd_sc_hs.gds \
        --lib $P/lib/sky130_fd_sc_hs__tt_025C_1v80.lib --lib $P/lib/sky130_fd_sc_hs__tt_100C_1v80.lib --jobs 8 --json hs.json

Measured, each figure from the committed `--digest` of the run (`reports/*.json`; the commit, the load of the
shared machine and the earlier runs beside each: `reports/kit_check.md`, `reports/benchmark_check.md`):
`reports/kit_check.json`: <!--fig json | kit_check | summary/cells_pass-->404<!--/fig--> of <!--fig json | kit_check | summary/cells-->437<!--/fig--> hd cells pass, <!--fig json | kit_check | summary/seconds | .0f-->82<!--/fig--> s with
--jobs <!--fig json | kit_check | summary/jobs-->8<!--/fig--> (issue 15's goal: 120 s on 8 cores). `reports/kit_check_hs.json`: <!--fig json | kit_check_hs | summary/cells_pass-->4<!--/fig--> of <!--fig json | kit_check_hs | summary/cells-->390<!--/fig--> hs
cells pass (every other cell has the platform LEF's VNB/VPB met1 squares beyond the rails), <!--fig json | kit_check_hs | summary/seconds | .0f-->239<!--/fig--> s with
--jobs <!--fig json | kit_check_hs | summary/jobs-->4<!--/fig-->. `reports/check_udon.json`, our library as `make audit` checks it: <!--fig json | check_udon | summary/cells_pass-->48<!--/fig--> of <!--fig json | check_udon | summary/cells-->48<!--/fig--> cells
pass, <!--fig json | check_udon | summary/seconds | .1f-->84.3<!--/fig--> s with --jobs <!--fig json | check_udon | summary/jobs-->2<!--/fig--> (issue 15's goal, 30 s with --jobs 8,
was met at 02f9d3f on the 46 cells of then: `reports/benchmark_check.md`).

Platform facts come from the platform's own files (`$FLOW_HOME/platforms/PLATFORM`), never typed in:
sites from its tech LEF (config.mk `TECH_LEF`: `unithd` <!--fig platform | sky130hd | site_width-->0.46<!--/fig--> x <!--fig platform | sky130hd | row_height-->2.72<!--/fig-->, `unit` <!--fig platform | sky130hs | site_width-->0.48<!--/fig--> x <!--fig platform | sky130hs | row_height-->3.33<!--/fig--> for sky130hs),
li1/met1..met5 tracks from `make_tracks.tcl`, the tap distance from `tapcell.tcl`, the tap cell
(`TAP_CELL_NAME`), the fill cells (`FILL_CELLS`) and the library's cell LEF (`SC_LEF`) from `config.mk`;
the GDS is the one of `GDS_FILES` that holds the tap cell; the nwell lower edge (hd <!--fig platform | sky130hd | nwell_y-->1.305<!--/fig-->, hs <!--fig platform | sky130hs | nwell_y-->1.66<!--/fig-->) and the
met1/li1 rails (the full-width bands of the tap cell's merged met1 and li1) are measured on the tap cell in
that GDS. The abutment neighbours are the platform library's own tap cell and `LIBRARY__inv_1` (the tap
cell's prefix), sized by `SC_LEF`. The LEF reader is our own (`udon_audit/lef.py`), with line-numbered errors.

| check | what it means (module docstrings give every rule id) |
|---|---|
| `abutment` | the cell beside itself, beside its MX/MY mirrors (as SYMMETRY allows), beside the platform library's `inv_1` and tap cell, built with klayout.db between tap cells, each row tapped above and below as placed rows are (tap cell + fill cells); Magic full DRC and the kit KLayout deck, both on the flattened array (as a merged design is checked; no subcell-overlap messages); a finding names the pair that made it (errors at the rails of the flipped rows above/below are named by that pair, never by a tap|cell edge); errors within 1 um of a shared edge are findings unless the cell alone between two taps (the baseline, same run) has them too; the baseline's own errors are reported as `abutment.cell_drc:<rule>`; rails on the tap cell's y and width (the finding says what the cell has there: its band, the pieces, or no metal), nwell on the neighbour's y, nothing outside the boundary that the neighbour does not also have |
| `grid` | width a multiple of the site, height one of the tech LEF's CORE site heights, origin 0,0; every li1 pin holds a crossing of the li1 x and y tracks |
| `wells` | nwell from the platform's fixed y to the row top across the whole width (cells without pfet too); tap policy: taps only from the kit tap cells at the tapcell.tcl distance, a cell with its own tap is reported |
| `pin_access` | per signal pin, the met1-track points where an mcon with its li1/met1 enclosures fits inside the pin without a spacing error (rules from PDKMaster); cross-checked with OpenROAD `pin_access`: both counts per pin, fail where either finds none |
| `lef_gds` | SIZE equals the GDS boundary (prBoundary 235/4, else areaid.sc), SITE exists and fits, SYMMETRY X Y, every PIN shape inside a GDS shape of its layer on the net labelled with the pin's name (by connectivity, `udon_audit/nets.py`: poly, diff, tap, nwell, licon, li1, mcon, met1, via, met2; a net labelled once on li1 passes for its met1 shapes; another net's label is `pin_label_other`, no label `pin_unlabelled`), OBS covers the rest of the metal, ANTENNAGATEAREA/ANTENNADIFFAREA of each signal pin equal the GDS (poly∩diff and diff−poly area on the pin's net, `udon_audit/antenna.py`; on the kit: `reports/kit_check.md`) |
| `double_height` | cells two rows high: a SITE of their own, VGND on both outer rails, VPWR on the middle one (LEF and GDS) |
| `views` | with `--lib` / `--verilog` (else not applicable): LEF pins against every Liberty file that holds the cell (signal pin set, DIRECTION, Liberty `clock : true` against LEF `USE CLOCK`, each pg_pin's pg_type against LEF `USE POWER`/`GROUND`) and against every definition of its Verilog module (ports other than LEF power pins, direction); a cell in no Liberty (except CORE SPACER/WELLTAP cells) or no Verilog given is a finding; readers `udon_audit/liberty.py`, `udon_audit/verilog_ports.py` (line-numbered errors) |

**Batches and `--jobs`.** The tools run for many cells at once (`tasks`/`run_task`/`absorb` in
`udon_audit/checks/__init__.py`): abutment writes up to <!--fig const | udon_audit.checks.abutment | BATCH_CELLS | magic-->25<!--/fig--> (Magic) or <!--fig const | udon_audit.checks.abutment | BATCH_CELLS | klayout-->50<!--/fig--> (KLayout) cells' arrays into one
GDS, each array flattened into a cell of its own and stacked <!--fig const | udon_audit.checks.abutment | BATCH_GAP_UM-->20<!--/fig--> um apart (beyond every rule's reach,
Magic's LU.2/LU.3 look 15 um for a tap); Magic loads each array cell in turn in one process, the KLayout
deck runs once on the flattened batch and each error box goes back to its array by position, then to its
pair as before (a box outside every array fails the batch). pin_access runs OpenROAD on chunks of up to <!--fig const | udon_audit.checks.pin_access | OR_CHUNK-->25<!--/fig-->
cells. There is at least one batch per job and tool (two OpenROAD chunks per job). `--jobs N` bounds every
process the check starts: N workers run the batches (longest first), each starting one single-threaded tool
at a time (Magic; KLayout with `thr=1`; OpenROAD with `set_thread_count 1`), and a cell's own checks run in
the same pool as soon as every batch holding it is done, ahead of the batches not started yet (the pool
queues nothing). While the workers start, the CLI process reads the Liberty and Verilog (the views
precompute) and sends each cell its part. A batch that fails (a tool without a report) fails those cells'
check (`<check>.error`), never passes it. A batch finds what the arrays alone find (test on three kit cells).
OpenROAD and KLayout run with jemalloc preloaded where Debian's libjemalloc2 is installed, else with glibc's
per-thread cache raised (`udon_audit/eda.py` `alloc_env`: both spend much of their time in malloc; the same
results, faster: `reports/benchmark_check.md`); Magic reads a batch of flat arrays without queueing it for DRC (`gds
drccheck false`), so each array is checked once. Progress on stderr says when each batch and cell finished.

### udon-audit rank

    udon-audit rank CHECK.json --md OUT.md [--json OUT.json] [--png OUT.png [--png-cell NAME]] [--top N]

Reads a `check --json` report and puts every finding in a severity class by its rule id
(`udon_audit/rank.py`, `CLASS_RULES`; a rule id it does not know is class 1 and said so):

| class | meaning | rules |
|---|---|---|
| 1 | breaks DRC or LVS once placed or abutted | abutment DRC (`magic:*`, `klayout:*`, `abutment.cell_drc:*`), `abutment.rail`/`nwell`, `wells.tap_distance`, `double_height.rail_net`, `lef_gds.pin_label_other`, a check that could not decide (`*.error`) |
| 2 | the router or the placer can fail | `pin_access.*`, `grid.*` but off-track pins, `lef_gds.size`/`site*`/`symmetry`/`foreign`, `double_height.site` |
| 3 | the views disagree | the other `lef_gds.*` (pin shape off the metal, OBS missing, antenna areas), `abutment.outside` (layout beyond the LEF SIZE), `views.*` |
| 4 | style or convention | `grid.pin_off_track` (pin_access says whether the pin stays reachable), `wells.nwell_*` (abutment DRC says whether the nwell bites), `wells.own_tap`, `lef_gds.pin_unlabelled` |

Cells are ranked by their worst class, then the number of findings in it, then all findings; the Markdown
lists the classes, the rules with their class, the ranked cells and the top findings of the first `--top`
cells with their boxes; `--png` draws the first ranked cell from the checked GDS with a numbered box per
finding (`klayout -zz`, a LayoutView with the platform's `.lyp`). `reports/kit_rank_hd.md` and
`reports/kit_rank_hs.md` (with `kit_rank_hd.png`, `kit_rank_hs.png`) are the two kit libraries.

### JSON schema (`--json`)

    {"tool": "udon-audit", "version": str, "platform": str,
     "inputs": {"lef": [path], "tech_lef": path, "gds": path, "lib": [path], "verilog": [path]},
     "checks_run": [name],
     "cells": {CELL: {"pass": bool, "seconds": float,      # the cell's own checks, after its batches
                      "checks": {CHECK: {"pass": bool, "applicable": bool (only when false),
                                         "findings": [{"check": str, "rule": str, "message": str,
                                                       "where": [x1, y1, x2, y2] or [x, y] (um, cell coordinates),
                                                       "pin": str, "extra": {...}}],
                                         "details": {...}}}}},   # only from checks with a details() hook
     # pin_access details, every signal pin, passing or not: {PIN: {"ours": hit points (null: no li1/met1),
     #   "openroad": access points of the master pin, "pref": preferred ones (null: OpenROAD did not place it)}}
     "summary": {"cells": n, "cells_pass": n, "cells_fail": n,
                 "per_check": {CHECK: {"cells_fail": n, "findings": n, "not_applicable": n}},
                 "rules": {RULE: n}, "seconds": float (the whole command), "jobs": n,
                 "task_seconds": {CHECK: seconds of its batch tasks, summed}}}

## udon-audit yield

    udon-audit yield --gds CELLS.gds [--lef CELLS.lef] [--cell NAME ...] [--margin-um M] [--threshold T] [--strict]
                     [--json OUT.json]

Per cell: every licon and mcon connection (a distinct pair of connected shapes on the two layers a cut
joins) with its cut count, the share with two or more cuts, the single-cut connections with coordinates and
whether a second cut would fit (DFM hint: same size, with the enclosures and spacings of the kit's Magic
sign-off deck, read from its tech file); every edge pair closer than a relaxed rule (kit rule read from the
c4m-pdk-sky130 PDKMaster technology at run time, plus the margin stated per rule in
`udon_audit/relaxed_rules.tsv`, printed in the report), found with klayout.db width/space/separation/enclosing
checks with projection metrics.

Where a second cut fits (`udon_audit/yield_geom.py`, `udon_audit/yield_room.py`): every centre on the 5 nm
grid, row by row in integer arithmetic, in line with the cut or diagonal to it, where the cut lies inside the
lower shape (its own source/drain island, for a diffusion contact) and the li1 or met1 above with the deck's
enclosures, keeps the cut spacing to every cut of its layer and the deck's spacings to gates and diffusion.
Spacings are Euclidean, as the decks measure them (the kit's magicrc sets `drc euclidean on`; its KLayout deck
says `euclidian`): two mcons 0.17 apart in x and 0.09 in y are 0.192 apart and legal. Enclosures are first
taken as a box round the cut; where that leaves no room, a one-direction enclosure (licon.5c, licon.7,
licon.8a, li.5, met1.5) is asked as Magic asks it, corner by corner: less than the value on two adjacent sides
is legal where the shape goes on past the corner between them (`yield_room.directional_ok`; it takes each side
whole where Magic may split it, so it asks as much as Magic or more). So the room reported is the box rule's
when it has any, not every legal place. Not modelled: Magic reads two licons exactly 0.17 apart in line as one
contact; each cut is asked alone here.

So the place of a cut removed from a legal two-cut contact fits and the copy scores lower, measured with
`python -m flow.cuts_case --gds CELLS.gds --plant`: each cut of every two-cut licon and mcon connection removed
in turn (connections found with klayout.db, not with the code under test), every copy gated in one run. Our 48
cells: 298 of 298 copies caught (149 connections; licon 282, mcon 16), the 48 cells as built pass, 22 s. The
kit's cells: 6926 of 6926 caught (3463 connections in 428 cells; licon 6848, mcon 78). The places the search
claims are checked by Magic in slow tests (`tests/test_yield.py::test_cuts_placed_where_yield_says_they_fit_are_drc_clean`:
a second cut at the place nearest to each avoidable single cut of the kit, in line or diagonal; two cuts where
two fit if the one moves): no Magic error added. Before issue 33 the spacings were taken as squares and the
enclosures only as boxes, so a diagonal place was refused (dlxtp_1's diagonal mcon pair lost a cut unseen:
case `tests/fixtures/cases/c-cuts2`), and tap contacts were judged by the diffusion rules; with only the
spacings made Euclidean, 50 of the kit's copies were still not caught (32 tap contacts, 18 one-direction
enclosures met corner by corner).

**Score = 100 x C x M.** C is the share of connections with two or more cuts or one cut and no room for a
second (an avoidable single cut counts 0). M = 1 - (edge length in pairs closer than the relaxed rule) /
(perimeter of the layers each rule checks), a stand-in for critical area. **Threshold 80**: across the <!--fig json | yield_kit | cells-->442<!--/fig--> kit
cells M is never below <!--fig json | yield_kit | margin_share/min | .4f-->0.8177<!--/fig-->, so no cell drawn no tighter than the kit fails on margins; an inv_1-sized
cell fails with one avoidable single cut. Exit 0 when every cell meets the threshold, 1 otherwise, 2 on bad input.

The kit itself (`reports/yield_kit.md`, written from the command it names and rerun in CI): <!--fig yield_avoidable | kit-->68<!--/fig-->
avoidable single cuts in <!--fig json | yield_kit | cells_with_avoidable-->52<!--/fig--> cells; of its <!--fig json | yield_kit | cells-->442<!--/fig--> cells <!--fig json | yield_kit | pass-->435<!--/fig--> pass and <!--fig json | yield_kit | fail-->7<!--/fig--> score below 80. These
counts are right. The 1327 avoidable single cuts in 280 cells and 169 cells below 80 stated here before are what
the same command gave before c26aa72 (rerun at its parent: 273 pass / 169 fail, 1327 in 280 cells): the room
for a second diffusion cut was the whole diffusion shape less the gates' spacing, so it reached across a gate
onto the next source/drain island. A cut there is DRC-clean (the 90 hints that were checked by adding the cut),
but it joins the contact's li1 to another node: another circuit, not a second cut of the same connection.
c26aa72 keeps the room on the cut's own island (`udon_audit/yield_geom.py`;
`tests/test_yield.py::test_room_for_a_second_cut_on_another_node_does_not_count`) and the report was not rerun
then; the kit's fails are now the cells listed in its report.

**Our cells: `--strict`, "double cuts wherever they fit" (issues 1, 26).** A score of 80 let a dropped second
cut through: of 140 copies of our cells with one cut of a two-cut connection removed, 126 still pass on score
(buf_16: 89.9). With `--strict` a cell also fails (exit 1) on any licon or mcon connection with one cut where a second
cut fits beside it, or where two cuts fit if the one moves (two centres open to a cut, that cut taken away,
whose cuts keep the cut spacing, in line or diagonal: `moved_at_um`; reported as `two_fit_if_moved`, not
charged in the score), and each such cut gets a line (the room: the box of the centres where a second fits):

    udon_sc_hd__dfxtp_1: licon single cut at x 10.295..10.465, y 0.305..0.475 um (sd-li, pin Q): a second cut fits, centred in x 10.38..10.38, y 0.73..0.73 um

`make audit` and CI's yield stage run it on our cells; the kit keeps the score and threshold as its report
(no `--strict`, the default). Measured on our 48 cells (`reports/yield_udon.md`): no avoidable single cut and
none where two fit if it moves, 48 pass, 1.6 s. Across the kit <!--fig json | yield_kit | two_fit_if_moved-->61<!--/fig--> single cuts hold two only if moved; two cuts
put in their room add no Magic error to those cells (slow test). `python -m flow.cuts_case --gds CELLS.gds
[--case DIR]` runs a case of this kind (`damages.json`: cell, via, and the connection either in words, as in
`tests/fixtures/cases/c-cuts1`: "the leftmost rail (VGND) source contact", "any li1-met1 connection with two
or more cuts", "the source/drain contact whose cuts include x A-B, y C-D um", the grammar in the module's
docstring, its first cut kept; or by the boxes of its two cuts, `remove_um` and `keep_um`, as in
`tests/fixtures/cases/c-cuts2`): each connection (the cuts joining one source/drain island or poly shape to one
li1 shape, or one li1 shape to one met1 shape, found with klayout.db) is cut down to the kept cut in a copy of
the cell under `build/cuts_case`, and the gate must fail naming the cell and that cut, and the copy must score
lower than the cell as built; the cells as built must pass. A case with no entry is bad input (exit 2).
c-cuts1: 4 of 4 damages caught (10 copies), control passes; c-cuts2 (dlxtp_1's diagonal mcon pair, each cut
removed): 2 of 2 caught, control passes; CI's yield stage runs both.

What the gate does not hold: room that needs the li1 or met1 above to grow. "A second cut fits" means inside
the shapes as drawn, and the generator adds second cuts only there. The report's `fits_if_grown` (not gated,
not charged) finds a second cut beside a single cut if the li1 (licon) or met1 (mcon) grows over both, clear of
other shapes and without a notch: <!--fig json | yield_udon | fits_if_grown-->37<!--/fig--> single cuts in our cells, in
<!--fig json | yield_udon | cells_fits_if_grown-->15<!--/fig--> cells (`reports/yield_udon.md`; the 26 found before dlxtp_1, nor2_2 and xor2_1 were redrawn were each
Magic-clean with the cut added and the shape grown, cells alone; kit: <!--fig json | yield_kit | fits_if_grown-->187<!--/fig-->, slow test). Gating it would fail those cells until the
generator grows its metal for them.
So a contact drawn with one cut and an li1 strap ending at it passes the gate (a scratch build of buf_16 with
its first VGND contact cut to one licon and its strap shortened: 0 flagged by --strict, 1 `fits_if_grown`).

## Our cells (udon_sc_hd)

Generator sources are under `cells/` (see `cells/README.md`): `cells/draw.py` (row template and primitives),
`cells/core.py`, `cells/clocking.py`, `cells/tie.py`, `cells/nrbl.py`, `cells/physical.py`; the logic and
sequential families `cells/logic.py`, `cells/sequential.py` are data (function, pins) drawn from their
hand-written CDL by the netlist-driven generator `cells/generator.py` + `cells/route.py` (column pairing,
Euler-path order search, pads in the npc band, a negotiated li1/met1 maze router, contacts grown after
routing, second cuts where the yield geometry finds room); the search (`python -m cells.generator --search
[CELL ...]`) stores each cell's placement in `cells/placements.json`, from which the build draws in about a
second per cell. Hand-written schematics in `cells/cdl/`; committed views in `cells/views/` (LEF, Liberty,
Verilog) and datasheets in `cells/datasheets/`.

State of the generated cells (<!--fig cells-->48<!--/fig--> cells in the library; every one: Magic/KLayout DRC 0/0 between taps and in
abutment arrays, LVS match, udon-audit check and yield pass): nand2_1/2/4, nor2_1/2/4, a21oi_1/2, o21ai_1/2,
nand3_1, nor3_1, and2_1, or2_1, xor2_1, xnor2_1, mux2_1 (NAND-NAND), dlxtp_1, dfxtp_1 and dfxtp_2. At the kit's
width (LEF SIZE) all but <!--fig wider | logic sequential-->dfxtp_1 (11.50 vs 7.36 um), dfxtp_2 (11.50 vs 7.82 um), dlxtp_1 (7.82 vs 5.52 um), mux2_1 (4.60 vs 4.14 um), nand2_4 (4.60 vs 4.14 um), xor2_1 (3.68 vs 3.22 um)<!--/fig-->. Cells whose li1 alone does not close use met1 hops (declared as pin
where the net is a pin, else OBS): nand2_2/4, nor2_2/4, a21oi_2, o21ai_1/2, xor2_1, xnor2_1, mux2_1, dlxtp_1 and
the flip-flops. The flip-flops are drawn in blocks (master latch with its clock inverter, slave latch with its
two, output inverter), and dlxtp_1 in two (the latch with its gate and input inverters, the output inverter),
each searched and routed as a small cell in the router's "hv" style (li1 vertical,
met1 horizontal), then joined one site apart (cells/README.md). dfrtp_1 and edfxtp_1 (CDLs in the same style
and CDL-level Liberty committed) are not drawn: their blocks route but the join does not (reports/unmet.tsv).
Sequential views (`characterization.seqlib`, `seqverilog`, `seqresim`, `seqppa`): Liberty at the four corners
from `characterization.seqchar` on the Magic R+C extraction of dlxtp_1, dfxtp_1 and dfxtp_2 (on the CDL for
dfrtp_1 and edfxtp_1, stated per cell in the file), Verilog models with specify and timing checks,
`reports/ppa_seq.md` and the datasheets. CI characterizes the whole sequential Liberty afresh and compares it
(`python -m characterization.seqlib --check`: every entry simulated, each constraint search started from the
1 ps bracket of its committed value; 5070 transients against 18499 for the unseeded characterization, 12.3
min wall and 1415 s CPU on 2 cores at machine load 3-5; `characterization/README.md`). `python -m
characterization.seqresim` (CI stage resim) re-simulates every table and numeric attribute of every cell of that
Liberty at tt (area: the LEF's, drawn cells only) with plain decks that share no measuring code with seqchar: values within 10 %, constraints by
brackets at +-10 %, and the same simulations must fail copies of each entry x2, x0.5, with the other edge's
entry, mirrored and transposed (`characterization/README.md`). dfxtp_1 against the kit's (its schematic, no parasitics) at tt
(`reports/ppa_seq.md`): area <!--fig table | ppa_seq.md | dfxtp_1 vs | area um2 | ours-->31.28<!--/fig--> vs <!--fig table | ppa_seq.md | dfxtp_1 vs | area um2 | kit-->20.02<!--/fig--> um2, CK->Q <!--fig table | ppa_seq.md | dfxtp_1 vs | CK->Q rise ns | ours | .2f-->0.40<!--/fig-->/<!--fig table | ppa_seq.md | dfxtp_1 vs | CK->Q fall ns | ours | .2f-->0.41<!--/fig--> vs
<!--fig table | ppa_seq.md | dfxtp_1 vs | CK->Q rise ns | kit | .2f-->0.26<!--/fig-->/<!--fig table | ppa_seq.md | dfxtp_1 vs | CK->Q fall ns | kit | .2f-->0.22<!--/fig--> ns, setup <!--fig table | ppa_seq.md | dfxtp_1 vs | setup ns | ours | .2f-->0.27<!--/fig--> vs <!--fig table | ppa_seq.md | dfxtp_1 vs | setup ns | kit | .2f-->0.08<!--/fig--> ns, clock energy <!--fig table | ppa_seq.md | dfxtp_1 vs | energy/clock, Q held fJ | ours | .0f-->33<!--/fig--> vs <!--fig table | ppa_seq.md | dfxtp_1 vs | energy/clock, Q held fJ | kit | .0f-->17<!--/fig--> fJ,
CLK pin <!--fig table | ppa_seq.md | dfxtp_1 vs | clock pin cap fF | ours | .1f-->5.3<!--/fig--> vs <!--fig table | ppa_seq.md | dfxtp_1 vs | clock pin cap fF | kit | .1f-->1.3<!--/fig--> fF (each latch's transmission gate and feedback take CLK itself beside its own
clock inverter).
Generator search time per cell: `reports/benchmark_generator.md`.

**Inverters, buffers and clock cells at the kit's area (issue 18).** Core cells over the area of the kit cell of
the same function and drive (`reports/ppa.md`): <!--fig ppa_over | area_um2 | core-->none<!--/fig-->; clkbuf_16 and clkinv_16 have the kit's area
(<!--fig table | ppa_clocking.md | Issue-5 | clkbuf_16 ; udon | area (um2)-->25.02<!--/fig--> and <!--fig table | ppa_clocking.md | Issue-5 | clkinv_16 ; udon | area (um2)-->30.03<!--/fig--> um2, `reports/ppa_clocking.md`). The inverter chains use a 0.43 um gate pitch over a shared
contact (licon.11's 0.055 without areaid.sc; the kit's 0.42 is inside its areaid.sc) and end their diffusion
0.04 beside the end contacts; buf_1/2/4 and clkbuf_4 (one-finger first stage) have a layout of their own
(`cells/README.md`). FO4 against the kit cell extracted like ours (`reports/ppa.md`, column `ours vs kit pex`),
over the core cells: <!--fig ppa_range | fo4_ps | core-->-12.0 % (clkinv_4) to +1.9 % (buf_8)<!--/fig-->; slower than it: <!--fig ppa_over | fo4_ps | core-->inv_1, buf_8, buf_16<!--/fig--> (buf_8
<!--fig ppa | buf_8 | fo4_ps-->134.2 vs 131.7<!--/fig--> ps, input capacitance <!--fig ppa | buf_8 | cin_ff | .2f-->4.79 vs 7.34<!--/fig--> fF). Internal energy at FO4 against the kit's extracted cell:
<!--fig ppa_range | energy_fj | core-->-33.2 % (clkinv_2) to -0.0 % (inv_1)<!--/fig-->. buf_1 and buf_2 have one nfet and one pfet width each (<!--fig widths | buf_1-->0.42/0.79<!--/fig-->,
<!--fig widths | buf_2-->0.58/0.90<!--/fig--> um, cells/cdl): a narrower first stage at the shared contact column needs 0.475 um between
the two gates (poly.7), which their kit widths do not leave. clkbuf_16 (<!--fig size | clkbuf_16-->4.60 x 5.44<!--/fig--> um, <!--fig fingers | clkbuf_16-->4 + 14<!--/fig--> nfets per
stage) and clkinv_16 (<!--fig size | clkinv_16-->5.52 x 5.44<!--/fig--> um, <!--fig fingers | clkinv_16-->22<!--/fig--> nfets, input fed at the middle on met1) fill both rows; at
122 ps / 129 fF (`reports/ppa_clocking.md`, mean delay) they take <!--fig table | ppa_clocking.md | Issue-5 | clkbuf_16 ; udon | mean-->220.2<!--/fig--> and <!--fig table | ppa_clocking.md | Issue-5 | clkinv_16 ; udon | mean-->108.2<!--/fig--> ps,
the kit cells extracted like ours <!--fig table | ppa_clocking.md | Issue-5 | clkbuf_16 ; kit pex | mean-->234.2<!--/fig--> and <!--fig table | ppa_clocking.md | Issue-5 | clkinv_16 ; kit pex | mean-->113.3<!--/fig--> ps, the kit's spice netlists <!--fig table | ppa_clocking.md | Issue-5 | clkbuf_16 ; kit | mean-->186.0<!--/fig--> and
<!--fig table | ppa_clocking.md | Issue-5 | clkinv_16 ; kit | mean-->100.3<!--/fig--> ps (no wiring, no diffusion areas; rows of the unmet list).

**Generator: gdstk, not c4m-flexcell.** The first choice was PDKMaster with c4m-flexcell on a canvas
retemplated to 2.72 um rows and the 0.46 um site. `python -m cells.flexcell_probe` builds that canvas and puts
flexcell's stock inverter between two kit tap cells: 48 Magic DRC errors over 20 rules. The errors come from
flexcell's fixed cell frame (li1 rails inside the cell, no met1 rails centred on the cell edge, psdm over the
lower diffusion that Magic reads as a tap, implant bands unlike the kit's), so reaching zero means rewriting
the frame and the compaction. We draw with gdstk in our own flexcell-style finger generator instead.

Row template: <!--fig platform | sky130hd | row_height-->2.72<!--/fig--> um (5.44 um double height), `unithd` site <!--fig platform | sky130hd | site_width-->0.46<!--/fig--> um, met1 rails 0.48 um centred on the cell
edges, nwell from y=<!--fig platform | sky130hd | nwell_y-->1.305<!--/fig--> (measured on the kit tap cell), <!--fig model | inv_1 | XMP0-->pfet_01v8_hvt<!--/fig--> pull-ups, <!--fig model | inv_1 | XMN0-->nfet_01v8<!--/fig--> pull-downs, no
taps inside the cells (the kit's `tapvpwrvgnd_1` provides them).

## Cell sign-off, views and characterization

Per cell (`make signoff [CELLS=...]`, `python -m flow.signoff_layout`): Magic `drc(full)` and the kit's
KLayout deck (feol, beol, offgrid) on the cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1` and on an abutment
array (the cell beside itself, its mirrors and kit `inv_1`, a flipped row above sharing the rail; double-height
cells in two-row arrays), netgen LVS of the Magic extraction against the hand-written CDL (match only when
netgen's one final result is `Circuits match uniquely.`, every subcircuit it compares says `Netlists match
uniquely.` (or `... with N symmetries.`: a multi-finger cell's parallel fingers are interchangeable; netgen,
with the kit's setup, also adds their W before comparing, so the 1 % tolerance applies to the sum of fingers
in parallel) and no line names a property error: in a block's hierarchical report a subcell's W or L error shows
only in that subcell's block and after the final result, `udon_audit/eda.py` `lvs_verdict`; the same verdict
judges the blocks' LVS), with the CDL's `.subckt` line, and its `* Ports:` line, in the cell's declared port
order: inputs, outputs, VGND VNB VPB VPWR (`cells/spec.py` `ports`; netgen pairs pins by name and passes two
swapped ports, which a netlist instantiating the cell by position would wire wrongly), and a KLayout XOR of diff, poly, li1 and met1 against every
kit cell of the same width (a cell equal to a kit cell fails). One exemption, stated here because the XOR would
otherwise fail it: our four fill cells (`fill_1/2/4/8`) equal the kit's `fill_1/2/4/8` on diff, poly, li1 and
met1 (and on nwell, mcon, hvtp, nsdm and psdm; they differ on npc and the boundary). A fill holds nothing but the
row frame, and the hd row fixes that frame (rails with an mcon per site, wells, implants), so any sky130hd fill
equals the kit's there. `flow.signoff_layout` passes a cell that is equal to a kit cell only when it is, on every
layer, exactly our generator's bare row frame (`cells/draw.py` `frame`, which every one of our cells carries):
a renamed kit fill is not (no npc band) and fails, as does a fill with anything of its own that equals a kit
cell (`tests/test_cells_signoff.py`). The tools run in batches, not once per test layout (`-j N`: N at a time):
one Magic process checks many test layouts in turn, one extracts many cells, and the deck runs once per batch
on one flat layout of its test layouts stacked <!--fig const | flow.signoff_layout | GAP_UM-->20<!--/fig--> um apart (the deck reaches 6.3 um at most),
each error going to the test layout whose region holds it; a test layout missing from its batch or read in
part, a report that cannot be read, or an error outside every region fails the stage, and the counts are
those of one run per test layout (`tests/test_signoff_batch.py`, damaged copies).

`characterization/` (see its README) simulates the Magic-extracted netlist with R and C (`pex`) in ngspice with
one model file (`libs.tech/combined/sky130.lib.spice`) for our cells and the kit cells alike. The `pex` netlist
keeps extresist's R network and takes its capacitors from the C-only extraction of the same run
(`udon_audit/eda.py`): Magic 8.3.629's extresist adds every coupling capacitance again to the substrate
(magic issue #550; inv_1's Y had 0.576 fF against 0.338 fF C-only). `tests/test_extract_caps.py`: each net's
total C in `pex` equals the C-only one within 5 %, and a copy with each net's C added again to VNB fails.
- `python -m characterization.functional`: every input combination at tt (25 C, 1.80 V) and ss (100 C, 1.60 V)
  against the Verilog function, with delays;
- `python -m characterization.liberty`: NLDM 7x7 delay/transition/internal power, pin capacitance and leakage per
  state at every corner of `characterization/corners.py` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95,
  ss_n40C_1v60) into `cells/views/lib/` (clock cells: `characterization.clockcells`; NRBL cells:
  `characterization.nrbl.liberty_nrbl`). The transient step follows each point's output edge (`nldm.timing`):
  before issue 25 it followed the input ramp, 20 ps at a 0.65 ns input, and two-stage cells' sharp output
  edges at slow inputs and small loads came out up to 13 % slow in the transition tables (buf_16 rise_transition
  at (5,1) 42.4 ps against 37.4 ps); the tables now agree with a 0.5 ps-step run of the same bench within 0.5 %
  (5 cells, 16 slow-input points), and every entry of the 30 core cells' resim arcs (49 points x 4 tables) lies
  within 10 % of the independent deck at tt and ss (`reports/resim_every_tt.md`, `_ss.md`: the largest deviations
  and how many entries exceed 2 %);
- `python -m characterization.resim_entries` (issue 34; CI stage resim): every entry type of the core, clocking and
  physical Liberty against plain decks of its own (`.tran`/`.meas` and `.dc`/`.meas`, one cell copy per point, the
  copies of many cells in one deck; it shares with the characterization only the model header, the instance line
  and the extracted netlists, and reads the Liberty with udon_audit's own reader). At tt: cell_rise/fall,
  rise/fall_transition, rise/fall_power and timing_sense of each cell's resim arc at (3,3) and two corner/edge
  points, and of every arc at (3,0) and at its input's max_transition and output's max_capacitance; rise/fall
  capacitance and capacitance of every input; the output's max_transition. Which way the output went, in the
  waveform, decides timing_sense and which table an edge belongs to. At tt, ss, ff and ss_n40C: leakage per `when`
  state, cell_leakage_power and the function of every output (a `.dc` sweep through every input state), and the
  physical family (decap leakage, diode leakage per state and DIODE capacitance). A numeric entry must lie within
  10 % of the simulated value or a floor (0.1 fJ, 0.05 fF, 1e-5 nW), a string equal; every compared entry is also
  compared doubled, halved, with rise and fall exchanged, the sense exchanged, a maximum (or the mean leakage) set
  to the smallest value and the function negated, and the run fails where such a damaged entry passes although it
  moved by more than twice its band, or where a damage can be shown on no entry of a family (it names the entries
  it cannot tell apart: energies below about 0.2 fJ, rise and fall capacitances, which differ by less than 1 %,
  delays and transitions of cells whose two edges are alike, the fW leakage of the physical cells). At ss, ff and
  ss_n40C also each cell's resim arc at (3,3) and (3,0) (the six tables and timing_sense) and the capacitance of
  that arc's pin. Not re-simulated independently: the other 7x7 table entries (at ss, ff and ss_n40C all but those
  two points of one arc per cell, and the other pins' capacitance and the output max_transition there), area,
  footprints and pg pins (not simulated figures). `--points FILE`: the entries a case lists, each in a copy of its
  own at its file's corner (c-power1: 40 internal power and pin capacitance entries, each also against the case's
  reference value; c-libpoints1: 14 transition entries at tt and ss). On the files as committed before issue 34 it failed on entries the characterization had got wrong and which its own fresh run repeated: xnor2_1 `leakage_power` when A&B (tt -364.4 nW: the bench's `op` had found a spurious solution, +202 nA into the supply; settled 0.0154 nW) with its cell_leakage_power and the energies that subtract it; nor3_1 rise_power at (6,6), 13-19 % low (its supply current had not settled when the bench's window ended); nrbl_stage_mirrored's pin capacitances (nrbl_stage's written again: CK 1.07 fF, its own 1.40 fF); and (seqresim) sequential leakage states 10-53 % high (trapezoidal steps in 25 us averages). The bench now checks each state's `op` against a settled transient and gives each edge a window of at least 6 x the output's own transition, as the independent decks do (characterization/README.md), liberty_nrbl measures the mirrored cell's own pins, the sequential leakage runs integrate with gear, and every family's Liberty was regenerated (then: resim_entries 4295/4295 entries, resim_nrbl 30/30, seqresim 363/363 rows);
- `python -m characterization.resim`: one arc per cell re-simulated by an independent deck at the table's middle
  and two corner/edge points, within 10 % (`--every`: all 49 points, reports/resim_every_<corner>.md; `--points FILE`: listed
  entries; CI runs resim_entries instead, which holds the same arcs and points and case c-libpoints1's entries);
- `python -m characterization.verilog`: `cells/views/udon_sc_hd.v` with specify blocks, checked in iverilog;
- `python -m characterization.ppa`: `reports/ppa.md` (ours vs the kit cell of the same function and drive,
  the kit cell simulated from its own spice netlist and from its layout extracted like ours).

Clock generator, tie and double-height cells: `characterization/clkgen.py` (non-overlap gap, duty, skew at
tt/ss/ff), `characterization/tie.py` (DC test), `reports/ppa_clocking.md`.

## NRBL register (issues 6, 16)

`make nrbl-sim` runs the 32-stage acceptance on the extracted cells (`python -m characterization.nrbl.run`):
token walk (two tokens) at tt, ss and ff, every device's gate-oxide voltage against its model's rating, at
tt and ss the searches (overlap, clock height, 125 C hold, flat top) with guard-banded figures re-run on two
clock shapes, the one-token limit, and at ss a margin run; it writes `reports/nrbl.md`, `reports/nrbl.json`
and `reports/nrbl_outputs.png`. The circuit and figures are in `reports/nrbl.md` and the cells' datasheets.

The stage is the letter's with an isolation device: iso (gate VPWR) between the precharge node D and the
bootstrapped enable gate G, so only G (en's and Cb's gates, iso's source) goes above the clock; D, SO and the
pass and reset devices stay below it (issue 16: before, pa and the reset saw 2.80 V at tt). VPWR biases iso's
gate only (no DC current). The stage's devices are <!--fig model | nrbl_stage-->nfet_01v8_lvt<!--/fig--> (lvtn over both strips, raised to y 0.37 so that
lvtn keeps 0.38 um from a mirrored row's; no hvtp), <!--fig size | nrbl_stage-->10.12 x 2.72<!--/fig--> um; nrbl_in's switch is low-Vt too
(<!--fig model | nrbl_in | XIN-->nfet_01v8_lvt<!--/fig-->; without it the register did not walk at ss_n40C_1v60) and it has a hold capacitor on its Q
(issue 16: in the routed block its Q wire beside stage 0's output lifted it to 2.07 V while its gate was at 0 V). Thick-oxide devices
(nfet_g5v0d10v5), the first way out, do not fit the row: Magic's full deck wants a 5 V diffusion 0.825 um
from any 1.8 V nwell (`MV diffusion to LV nwell spacing`, 12 boxes on a drawn stage with hvi abutting the
nwell, with and without `gds maskhints`), i.e. below y 0.48, where 0.42 um of diffusion and its 0.3/0.36 um
spacings to a mirrored row's diffusion do not fit.

Measured on extracted cells (`reports/nrbl.json`): the walk passes at <!--fig nrbl_walks-->tt, ss, ff, ss_n40C_1v60<!--/fig-->; largest gate-oxide voltage
at tt <!--fig oxide | tt-->1.84 V (nrbl_stage XISO)<!--/fig-->, at ss <!--fig oxide | ss-->1.64 V (nrbl_stage XISO)<!--/fig-->, at ss_n40C_1v60 <!--fig oxide | ss_n40C_1v60-->1.64 V (nrbl_stage XISO)<!--/fig-->, against the <!--fig json | nrbl | corners/tt/stress/nrbl_stage XISO/rating | .2f-->1.95<!--/fig--> V rating of
nfet_01v8 and nfet_01v8_lvt (SkyWater PDK device pages, V_GS range where the models are valid); at ff (clock,
sin and VPWR at 1.95 V, the rating itself) iso reaches <!--fig json | nrbl | corners/ff/stress/nrbl_stage XISO/v | .3f-->1.995<!--/fig--> V and en <!--fig json | nrbl | corners/ff/stress/nrbl_stage XEN/v | .3f-->1.964<!--/fig--> V: reported, not met
(reports/unmet.tsv). Why, measured by `make nrbl-ff-study` (`python -m characterization.nrbl.ff_study`,
reports/nrbl_ff.md and .json): an idle stage's G and D keep the charge they had when the reset device let them
go, at the end of the phase after the stage's own, as CKB and SO fall together: <!--fig json | nrbl_ff | variants/0/lowest/0 | neg.0f-->45<!--/fig--> mV below ground, lowest in
the gaps between the clocks, and iso's gate is VPWR. Without any wire capacitance between the stage's nets they
still fall to <!--fig json | nrbl_ff | variants/2/lowest/0 | neg.0f-->27<!--/fig--> mV below ground (the devices' own overlaps); with a regular-Vt reset device to <!--fig json | nrbl_ff | variants/3/lowest/0 | neg.0f-->46<!--/fig--> mV, with
the reset into CK instead of Q to <!--fig json | nrbl_ff | variants/4/lowest/0 | neg.0f-->32<!--/fig--> mV; at ss_n40C_1v60 the walk stops with iso's gate (VPWR) at
<!--fig json | nrbl_ff | vpwr/2/vpwr | .2f-->1.56<!--/fig--> V and walks at <!--fig json | nrbl_ff | vpwr/1/vpwr | .2f-->1.58<!--/fig--> V; no kit device clamps a node above about -0.5 V (junction) or -Vt (diode-connected
nfet), and no net of the stage is high only while it is idle (a keeper's gate). The nominal walk (oxides,
energy) runs at reltol <!--fig json | nrbl | nominal_reltol | g-->1e-05<!--/fig-->: at ngspice's default 1e-3 the trapezoidal rule rang for a time step where a
strong device empties a node within a clock ramp, and at ff nrbl_in's switch, di and nrbl_end's reset read
<!--fig json | nrbl_ff | tolerance/0/stress/nrbl_in XIN/v | .3f-->1.960<!--/fig-->, <!--fig json | nrbl_ff | tolerance/0/stress/nrbl_stage XDI/v | .3f-->1.970<!--/fig--> and <!--fig json | nrbl_ff | tolerance/0/stress/nrbl_end XRS/v | .3f-->1.967<!--/fig--> V and iso <!--fig json | nrbl_ff | tolerance/0/stress/nrbl_stage XISO/v | .3f-->2.003<!--/fig--> V (<!--fig json | nrbl_ff | tolerance/2/stress/nrbl_in XIN/v | .3f-->1.950<!--/fig-->, <!--fig json | nrbl_ff | tolerance/2/stress/nrbl_stage XDI/v | .3f-->1.950<!--/fig-->, <!--fig json | nrbl_ff | tolerance/2/stress/nrbl_end XRS/v | .3f-->1.950<!--/fig--> and <!--fig json | nrbl_ff | tolerance/2/stress/nrbl_stage XISO/v | .3f-->1.995<!--/fig--> V at 1e-5). Stated
figures tt / ss (bisection boundary with guard band, passing on 2 ns / 20 ns-gap and 10 ns / 100 ns-gap
clocks): minimum clock height <!--fig json | nrbl | corners/tt/stated/min clock height/value | g-->1.29<!--/fig--> / <!--fig json | nrbl | corners/ss/stated/min clock height/value | g-->1.22<!--/fig--> V, overlap tolerance <!--fig json | nrbl | corners/tt/stated/overlap tolerance/value | g-->1245<!--/fig--> / <!--fig json | nrbl | corners/ss/stated/overlap tolerance/value | g-->1215<!--/fig--> ns,
125 C hold low phase <!--fig json | nrbl | corners/tt/stated/125 C hold: low phase/value | .1f-->58.6<!--/fig--> / <!--fig json | nrbl | corners/ss/stated/125 C hold: low phase/value | .1f-->107.1<!--/fig--> us, shortest flat top <!--fig json | nrbl | corners/tt/stated/shortest flat top/value | g-->40<!--/fig--> / <!--fig json | nrbl | corners/ss/stated/shortest flat top/value | g-->250<!--/fig--> ns. Margin: at
<!--fig json | nrbl | margin/corner-->ss_100C_1v60<!--/fig--> the walk passes with a <!--fig json | nrbl | margin/vclk | .2f-->1.50<!--/fig--> V clock and +<!--fig json | nrbl | margin/boot_cap_ff | g-->2<!--/fig--> fF on every boot node G and every
precharge node, on both clock shapes. One token at a time: a second token loaded <!--fig json | nrbl | corners/tt/one_token/spacing-->8<!--/fig--> phases behind the
first makes the walk fail (datasheets: an operating condition). Letter comparison: see reports/nrbl.md (at tt
the letter's Vboot = Cp/(Cb+Cp) Vclk is <!--fig json | nrbl | parasitics/tt/letter_vboot | .2f-->0.16<!--/fig--> V against a simulated bootstrap step of <!--fig json | nrbl | parasitics/tt/sim_step | .2f-->1.60<!--/fig--> V, close to
Cb/(Cb+Cp) Vclk = <!--fig json | nrbl | parasitics/tt/divider_cb | .2f-->1.64<!--/fig--> V).

The register's end: `nrbl_end` sits on the last stage's SO node, a capacitor holding it through the next
phase and an nfet that empties it when the serial input loads the next token (`reports/nrbl_end.md`, made on
the issue-6 stage, `python -m characterization.nrbl.end_variants`).

Energy (`characterization/nrbl/energy.py`, net energy from the clocks, serial input and VPWR in the nominal
two-token walk): <!--fig json | nrbl | corners/tt/energy/per_phase_fj | .0f-->110<!--/fig--> / <!--fig json | nrbl | corners/ss/energy/per_phase_fj | .0f-->114<!--/fig--> fJ per clock pulse at tt / ss (reports/nrbl.md). Area: nrbl_stage is <!--fig area | nrbl_stage-->27.53<!--/fig--> um2
(<!--fig size | nrbl_stage-->10.12 x 2.72<!--/fig--> um), the kit's flip-flop sky130_fd_sc_hd__dfxtp_1 <!--fig area | dfxtp_1 | kit-->20.02<!--/fig--> um2 (`reports/nrbl_vs_kit.md`).

## Blocks (issue 7)

`make block-signoff` places and routes `block/nrbl32.v` (clock generator, clkbuf_16 clock buffers, nrbl_in,
32 alternating stages, nrbl_end, buf_2 on every output) and `block/allcells.v` with OpenROAD (`block/flow.tcl`:
`-additional_sites unithddbl`, platform tapcell and pdn, no CTS or resizing on our cells, our fill_1/2/4/8 by the
filler), merges with the kit tap cell in KLayout, and runs Magic and KLayout DRC, netgen LVS against the Verilog
with our CDLs, OpenSTA at tt and ss, and a token walk on the extracted routed register at tt and ss at 2 us periods (it fails
too if a precharge node rises above 1.95 V; their peaks at tt and ss: `reports/block.md`). `block/netlist.py`
writes `block/allcells.v` from the committed LEF: one instance of each MACRO that nrbl32 does not use (41 of
the 48: core, logic, clocking with the double-height clkinv_16, dlxtp_1, dfxtp_1/2, conb_1, decap, diode,
fill), chained from port a by the pins' LEF direction, clocked pins on port clk (`block/allcells.sdc`); a MACRO
added to the LEF lands there with no edit. The stage then checks that every MACRO of the committed LEF is among
the COMPONENTS of the two routed DEFs and fails if one is not (48 of 48 now). `reports/block.md` and
`reports/block.png` give the figures. Nothing routed is committed.

Measured (`python -m block.run --threads 2 --report`, 2 cores, 124 s; `reports/block.md`): both designs pass every
step. allcells: detailed route 0 violations, Magic and KLayout DRC 0/0, LVS match, STA setup and hold met at tt and
ss (slacks in the report). Before, it failed at dlxtp_1 alone: its Q was a li1 bar hemmed in by the cell's own met1, and OpenROAD's via1
at it (x 4.31, y 1.53 in the cell, the centre of one of the pin's li1 rectangles) put its met1 pad 0.125 um from
that met1 (rule 0.14; the router gave up after 16 iterations). The generator now gives every pin a point where the
router's mcon and via1 fit, on the met2 and met1 tracks (cells/README.md, Routing); of its 20 cells dlxtp_1, nor2_2
and xor2_1 had none and were searched again, dlxtp_1 in two blocks at 7.82 um (was 6.44). The whole netlist on the
kit's cells of the same names (`--standin`) routes with 0 violations too (pnr 6 s).

## A real block through OpenROAD-flow-scripts (issue 14)

`make realblock` (`python -m block.realblock --design gcd gcdstep --report`) runs OpenROAD-flow-scripts as
installed at `$FLOW_HOME` (its own Makefile, scripts unchanged) on two platforms: `platform/udon_sc_hd/` (ours:
the kit's tech LEF and sky130hd rules by path, the kit tap cell, our LEF/Liberty/GDS; fill, tie, buffers,
ABC driver, CTS buffers and antenna diode are ours) and the kit's sky130hd. Designs: gcd
(`$FLOW_HOME/designs/src/gcd`, its constraint at a stated 10 ns clock, `block/gcd/`) and gcd_step
(`block/gcdstep/`, gcd's datapath step, combinational). ORFS repairs setup at
ss_n40C_1v60 and hold at ff_n40C_1v95 (`block/realblock_corners.mk`). Then, on ORFS's merged `6_final.gds` with the block's pin shapes also on the drawing layers (ORFS writes
them on the pin purpose only; a route landing on a met3 pin in 0.23 um failed KLayout's m3.6 minimum area without
the pin's metal):
Magic full DRC, the kit's KLayout deck, netgen LVS of the Magic extraction against the routed power-aware
Verilog with our CDLs (block/lvs.py), OpenSTA with ORFS's SPEF at tt, ss_100C_1v60, ss_n40C_1v60 and
ff_n40C_1v95 (setup and hold met, power at tt, SDF; one SPEF for all four corners, extracted with the
sky130hd rules' one RC set, no derate), an Icarus simulation of the routed netlist (our Verilog
models, SDF from OpenSTA) against the RTL on 28 input pairs, a PNG. `reports/realblock.md` puts both
platforms side by side.

Before the flow `block/realblock_views.py` writes into `build/realblock/views` the kit tap cell's LEF/GDS, one
Liberty per corner of every usable cell, and the cells kept out of the flow (DONT_USE) with the reason,
measured each run: a pin OpenROAD cannot reach or no access pattern (`block/realblock_access.py`), metal above
met1 under the PDN's met1-met4 via stacks (clkbuf_16, clkinv_16: 4 of 22 clkinv_16 shorted Y to VDD in an
earlier gcd_step), and `platform/udon_sc_hd/unroutable.mk` (cells the detailed router does not finish around:
none now; o21ai_1 and xnor2_1 were there, 14 violations after 45 min in gcd_step, until they were relaid with two
or more pin-access points per pin, issue 23). The merged Liberty holds only cells with a LEF
macro (dfrtp_1 and edfxtp_1 have CDL-level Liberty but no layout) and every file's table templates (without
the sequential file's, OpenSTA dropped the flip-flops' setup/hold checks). Our LEF lists each cell's own
mcons as OBS (a router mcon 0.03 um from mux2_1's internal one was mcon.2 in gcd_step). The gate-level
simulation renames escaped instance names in netlist and SDF alike and leaves SDF TIMINGCHECK to the models'
`$setuphold`/`$width` (Icarus reads neither).

Measured (`reports/realblock.md`, made by `python -m block.realblock --design gcd gcdstep --report`; its run's
cores and times are there): **gcd on udon_sc_hd alone passes every step**: <!--fig table | realblock.md | gcd (top | cells (no tap/fill) | udon_sc_hd-->503<!--/fig--> cells
(gcd's enable flip-flops as mux2_1 + dfxtp_1), <!--fig table | realblock.md | gcd (top | cell area (um2, no tap/fill) | udon_sc_hd-->3500.86<!--/fig--> um2 of cells (kit <!--fig table | realblock.md | gcd (top | cells (no tap/fill) | sky130hd-->351<!--/fig--> cells,
<!--fig table | realblock.md | gcd (top | cell area (um2, no tap/fill) | sky130hd-->3271.88<!--/fig--> um2), core <!--fig table | realblock.md | gcd (top | core area (um2) | udon_sc_hd-->7807.5<!--/fig--> um2 (kit <!--fig table | realblock.md | gcd (top | core area (um2) | sky130hd-->6060.8<!--/fig-->), wirelength <!--fig table | realblock.md | gcd (top | wirelength (um, detailed route) | udon_sc_hd-->8245<!--/fig--> um (kit
<!--fig table | realblock.md | gcd (top | wirelength (um, detailed route) | sky130hd-->6694<!--/fig-->), detailed-route DRC <!--fig table | realblock.md | gcd (top | detailed-route DRC | udon_sc_hd-->0<!--/fig-->, Magic/KLayout 0/0, LVS match,
setup and hold met at all four corners at 10 ns (the slacks per corner: the report), power at tt <!--fig table | realblock.md | gcd (top | power at tt (mW, OpenSTA, SPEF) | udon_sc_hd-->0.5662<!--/fig--> mW (kit <!--fig table | realblock.md | gcd (top | power at tt (mW, OpenSTA, SPEF) | sky130hd-->0.6087<!--/fig-->), GLS with SDF
28/28 pairs. gcd_step passes every step too (<!--fig table | realblock.md | gcdstep (top | cells (no tap/fill) | udon_sc_hd-->276<!--/fig--> cells, <!--fig table | realblock.md | gcdstep (top | cell area (um2, no tap/fill) | udon_sc_hd-->1300.0<!--/fig--> um2; kit <!--fig table | realblock.md | gcdstep (top | cells (no tap/fill) | sky130hd-->245<!--/fig-->,
<!--fig table | realblock.md | gcdstep (top | cell area (um2, no tap/fill) | sky130hd-->1805.48<!--/fig--> um2). On sky130hd both pass all but Magic DRC, where the kit's clkdlybuf4s15_1 has licon.8a
errors: gcd <!--fig table | realblock.md | gcd (top | Magic full DRC | sky130hd-->**FAIL** (106)<!--/fig-->, gcd_step <!--fig table | realblock.md | gcdstep (top | Magic full DRC | sky130hd-->**FAIL** (133)<!--/fig-->.

### Your own design

Copy `block/gcdstep/config.mk` next to your Verilog and SDC, set `DESIGN_NAME`, `DESIGN_NICKNAME`,
`VERILOG_FILES` and `SDC_FILE` (absolute paths or relative to `$(dir $(DESIGN_CONFIG))`), keep
`PLATFORM_DIR` pointing at this project's `platform/udon_sc_hd` (and drop the `include` of
`realblock_corners.mk` or give its path), then after `make realblock-views`:

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/your/config.mk WORK_HOME=/path/to/work

(`PLATFORM=sky130hd` on the same line runs it on the kit's cells). A block under about 30 um across stops at
PDN-0185 (no room for the met4 straps): give `DIE_AREA`/`CORE_AREA` instead of `CORE_UTILIZATION` (a 4-bit
adder with `DIE_AREA = 0 0 50 50`, `CORE_AREA = 5.52 5.44 44.62 43.52` went to GDS in 54 s). For the sign-off as above, put the folder
under `block/<name>/`, add it to `DESIGNS` in `block/realblock.py` and run `python -m block.realblock --design
<name>`; the gate-level simulation is written for gcd's ports.

## CI

`.ci/run` calls `make test`, which runs `python -m flow.ci`. Stages, in order (each timed, each a command a
person can run alone; `python -m flow.ci --only STAGE`, `--skip STAGE`, `--cells inv_1 ...`):

| stage | what it proves |
|---|---|
| unit | quick unit tests (no tool runs), the modules dealt into as many pytest processes as the run has cores (`python -m flow.testqueue --groups`) |
| build | every cell rebuilt from source; committed LEF equals the regenerated one |
| layout | Magic full DRC + KLayout deck between taps and on abutment arrays, netgen LVS vs the hand-written CDL and its declared port order, XOR vs every kit cell of the same width |
| check, yield | `udon-audit check` and `udon-audit yield --strict` on every cell (score, and no single cut where a second fits); cases c-cuts1 and c-cuts2: every damage caught, naming the cell and the cut, the copy scoring lower (`flow.cuts_case`) |
| sim | extracted (R+C) netlists at tt and ss: logic cells against their Verilog function on every input combination; clkgen2ph_1 keeps its stated non-overlap gap; conb_1 holds HI/LO within its stated DC limit; decap capacitance, diode leakage and clamp (at 1.80 V on the tt and ss models), fills without devices (their Liberty compared); sequential cells (kind seq) capture, hold, reset, enable and latch sequences |
| liberty | (the four families' commands run at once, as do the sim stage's five: one command's last job overlaps the others' work) the committed Liberty of every family (core with the logic cells, clocking, NRBL, sequential; the physical family in the sim stage) at every corner equals a fresh characterization: every group, attribute and table entry (timing_sense, timing_type, functions, pin caps, leakage per state, delay/transition/power and constraint tables), strings exactly, numbers within 0.1 % (a number within 1e-6 of its unit, an energy within 1e-4 pJ, counts as equal: a fresh extraction moved energies by up to 1.8e-5 pJ and nothing else) (`characterization/libformat.py` `differences`; a line per difference naming cell, pin, timing group and table or attribute); the sequential family by `python -m characterization.seqlib --check`: every entry simulated afresh, each constraint search started from the 1 ps bracket its committed value lies in and searched whole where that bracket does not hold (`characterization/README.md`) |
| resim | Liberty entries against an independent plain deck (not the characterization bench; one cell copy per point, copies of many cells per deck) within 10 % (or a floor: 0.1 fJ, 0.05 fF, 1e-5 nW; strings exactly), `characterization.resim_entries`: every entry type of the core (with the logic cells), clocking and physical families at tt (delay, transition, internal power, timing_sense from the simulated waveform, pin capacitance, output max_transition, max_capacitance and input max_transition, leakage per state, cell leakage, function; the resim arc of each cell at the table's middle and two corners or edges, every arc at (3,0) and at its largest point); at ss, ff and ss_n40C each cell's resim arc at (3,3) and (3,0), that pin's capacitance, leakage, function and the physical family; each compared entry also doubled, halved, rise/fall exchanged, sense exchanged and a maximum set to its smallest value, in the same run: a damaged copy that passes fails the stage; case c-power1 (`tests/fixtures/cases/`); every entry of case c-libpoints1 (its two ss entries in an ss deck of the same run); NRBL (`characterization.nrbl.resim_nrbl`): CK->Q and CK->SO arcs of nrbl_stage and nrbl_stage_mirrored, nrbl_in's arc, the capacitance of every input pin of the four cells, CK's min_pulse_width (the register walks at 1.1 x it and not at 0.9 x), each doubled and halved too; sequential cells at tt (`characterization.seqresim`, many cell copies per deck): every table and numeric attribute of every cell (area: the LEF's, drawn cells only), values within 10 % (CLK->Q, RESET_B->Q, GATE->Q and D->Q delay, transition and internal energy at (3,3), at (6,6) simulated at max_transition and max_capacitance, and at (6,0); Q max_transition; clock pin energy; every input capacitance; every leakage state), setup/hold/recovery/removal (largest, smallest and most transposition-telling entry) and min_pulse_width (smallest and largest slew) by brackets: passing at +10 %, failing at -10 % (at least 5 ps), and the same simulations must fail each entry's copy x2, x0.5, with the other edge's entry, mirrored and transposed; at ss, ff and ss_n40C the other table entries, the other pins' capacitance and max_transition are not re-simulated independently |
| views | OpenSTA reads every Liberty; the Verilog compiles and matches every input combination; every specify path delay of every family's Verilog equals its Liberty entry at ff:tt:ss to the digits written, with its polarity the timing_sense (`characterization.specify`); case c-views1: each damaged view caught by the check of its kind, the undamaged pass (`flow.view_damages`); the sequential models follow the sequence check; yosys maps a 4-bit adder and comparator (`tests/cases/`) to udon_sc_hd alone, equal to their RTL in iverilog |
| nrbl | the 32-stage NRBL acceptance on extracted cells: walks at tt, ss, ff; oxides within rating at tt and ss; stated figures, one-token limit, ss margin |
| block | nrbl32 and allcells: OpenROAD route, merged-GDS DRC and LVS, STA tt/ss, token walk on the routed register at tt and ss (the two corners at once) |
| realblock | gcd_step and gcd through ORFS on udon_sc_hd, signed off (route, DRC 0/0, LVS, STA at 4 corners, GLS with SDF); the two designs at once (`--jobs 2`), so their ORFS runtimes overlap: `reports/realblock.md` (`make realblock`) runs one at a time |
| figures | `reports/yield_kit.md`, `reports/yield_udon.md` and their digests equal a fresh run of the command each names (`python -m flow.yield_reports --check`); every README figure (a marked span, below) equals what its data gives; `reports/ppa.md` and the core datasheets equal what their writers make of `reports/ppa.json` and the committed Liberty; every datasheet's Devices section is its CDL's and no datasheet states a device model or size outside it |
| lvscase | case c-lvs1 (`python -m flow.lvs_case`): each schematic damage applied alone to a copy of `cells/cdl` (a W and an L just past netgen's 1 % tolerance, two ports swapped in a `.subckt` line) fails the cell's LVS, and the W and L damages fail the LVS of every routed block of this run that places the cell (allcells, nrbl32, gcd, gcd_step), its reference rebuilt with the damaged CDLs against the block's own extraction; the undamaged cells and blocks pass |
| slow | every damaged copy caught (tool-running tests; `python -m flow.testqueue`: one pytest process per test module, as many at once as the run has cores, and a module passes only when every test it holds ran and passed) |

The issues' cases (c-cuts1, c-cuts2, c-libpoints1, c-lvs1, c-power1, c-views1) are read from
`../shared/cases/<name>` when that folder is beside the project (where the issues point), else from their copies
in `tests/fixtures/cases/` (`flow/ci.py` `case`). A case runner given a case that holds no entry fails (exit 2, a
line saying so): a case with nothing in it checks nothing.

The sim column of the summary table comes from the sim stage (logic, clkgen2ph_1, conb_1) and from the nrbl
stage (the four NRBL cells pass when the register walks at tt and ss). The run ends with a table cell x
DRC/LVS/XOR/sim/check/yield and the line `N passed, N failed`.

ngspice runs one process per usable core, each with `OMP_NUM_THREADS=1` and `OMP_WAIT_POLICY=PASSIVE`
(Makefile, `flow/ci.py`, `udon_audit/eda.py`): with the default spinning OpenMP wait, two ngspice processes
sharing 2 cores took over 100 s each on a deck that takes 15 s, and the NRBL acceptance ran 14 minutes
instead of 2.

**Figures in this README** are marked spans (an HTML comment `fig NAME | ARG ...` before the value and `/fig`
after it, invisible when rendered) that `python -m flow.figures` rewrites from committed data: a report's JSON (`reports/*.json`) or
Markdown table, the LEF, the CDL, a constant of the code, the platform's files (`flow/figures.py` names each
kind). `tests/test_figures.py` and the CI stage `figures` fail on a span that differs from what its function makes
of its data; a function that takes the wrong extreme (a smallest for a largest) is caught by `tests/test_extremes.py`
(unit stage). It lists every min(), max() and sorted(...)[0] / [-1] of the project's Python with the tests that
hold it or why it is no figure (a job count, a drawn shape) and fails on one not listed; each pick whose value is
judged, reported or written to Liberty (and the few such picks written otherwise, as a `>` between two oxide
voltages) has a test on unequal inputs, in both orders where they can come in either, shown there to fail with
min and max exchanged in it; and the README's oxide and PPA-range spans and the reported yield, sequential and
Liberty extremes are recomputed from their data. A figure that takes an expensive command (the kit check, ppa with
the kit's extraction, the NRBL acceptance, ORFS) stays in its report, with the command and commit named there, and is quoted here only through a span.
When the Liberty, the characterization or the cells change, rerun the commands whose reports move (each
family's Liberty writer also writes its datasheets; `python -m characterization.ppa` for `reports/ppa.md` and
`.json`, `python -m characterization.seqppa`, `make nrbl-sim`, `make block-signoff`, `make realblock`), then
`make figures`; `python -m flow.figures --check` says what still differs.

Stage times: `reports/benchmark_ci.md`, each run with its commit, cores and machine load (the budget is 60
minutes on 2 cores); `flow.ci` prints the machine's speed at the start and end of a run (the seconds ngspice takes
to load the kit's model file). Issue 38 cut what was idle or redundant: the layout stage runs its tools in batches
(27-44 s on 2 cores, was 249-619 s), the quick tests in two pytest processes, the sim, liberty and resim stages
their commands at once, the slow NRBL and clocking sign-off tests through the batched path. Issues 32-37 added
work in the same run (the lvscase stage; resim_entries and seqresim, every Liberty entry type against independent
decks; a bench whose slow edges run again with a longer window). **What does not hold: the budget with a margin for
this machine's speed.** The run's time follows the speed of this shared machine, which moved by 2.9 x over one day
(model-file load 3.2 to 9.3 s), and about half of it is the liberty stage, every family characterized afresh at
four corners and compared entry by entry (issue 22): a run that fits 60 minutes at the usual speed does not at the
slowest measured, and the run at f38e113 does not fit it even at the usual speed: a fresh clone on 2 cores took 4494 s (74.9 minutes, flow.ci 4457 s; model-file load 4.9 s at the start, 5.2 s at the end), "303 passed, 0 failed", the liberty stage 2899 s of it (the bench's longer windows run about half the points of the slower cells a second time). Within CI's 90-minute limit at that speed, not at the slowest measured. The runs and their speeds: `reports/benchmark_ci.md`. The stage `figures` reruns the yield reports' commands (the kit's cells and ours) and
compares every README figure, report and datasheet made from committed data (`python -m flow.figures --check`).

## Corner ss_n40C_1v60 (issue 17)

At 1.60 V cold is slower than hot: OpenSTA's chain of every cell of a Liberty file
(`python -m characterization.stacheck` prints its arrival per file) is slower in `udon_sc_hd__ss_n40C_1v60.lib`
than in `udon_sc_hd__ss_100C_1v60.lib`. Corners are data (`characterization/corners.py`): every family's
Liberty is written and compared in CI for every corner there, new cells included. Every family has its `*__ss_n40C_1v60.lib`: the NRBL
register walks there since nrbl_in's switch is low-Vt (`reports/nrbl.json`); `liberty_nrbl` writes no
Liberty at a corner where it does not walk and says so (`flow/measures.py` `nrbl_liberty_missing` measures it). tt_100C_1v80 and ff_100C_1v95 are not added: each corner
costs the liberty stage about as much again as this one (see the CI section).

## Unmet figures and `make release` (issue 17)

`reports/unmet.tsv` lists every figure the project states as a goal and does not meet yet: id, what, the figure
when written, the goal (`<= 1.95`), and the measurement (`nrbl_oxide_v(tt, stage pa)`) from
`flow/measures.py`, which reads this run's stage outputs under build/ (NRBL acceptance, block, fresh Liberty
data), the views, the committed kit reports, or runs yosys. CI prints the list with each figure measured at
the end of every run, after the summary, with its row count (`python -m flow.unmet` alone). The list is wrong
and CI fails when a row's figure is met (remove the row) or when a row names an unknown measurement or one
whose data this run did not write (a partial run with `--only/--skip/--cells` does not count rows it did not
measure). Nothing is skipped: `tests/conftest.py` turns a skip or an xfail into a failure, a missing tool into
one line, and a test scans the suite for skip/xfail.

`make release` copies LEF, Liberty, Verilog, CDL and GDS into `dist/udon_sc_hd-<version>/` (version from
pyproject.toml) and tags `v<version>`; it refuses, printing the rows, while the list holds a row.

## Packages

All named Python packages are served by PyPI here (klayout, gdstk, PDKMaster, c4m-pdk-sky130, c4m-flexcell);
none was replaced.
