# CI stage times

`.ci/run` (`make test`, `python -m flow.ci`) prints each stage's wall time and the total at the end of the
run. The runs below are the ones measured so far, each with its commit and machine; the machine is shared, so
only runs on an otherwise idle machine compare. Moved here from the README (issue 24), unchanged:

Measured on 2 cores (`taskset -c 0,1` on an otherwise idle 8-core machine, fresh clone, `CI=true bash
.ci/run`, at fdb913d): 780 s, 138 passed, 0 failed (unit 7, build 0, layout 72, check 47, yield 3, sim 19,
liberty 267, resim 34, views 1, nrbl 105, block 60, slow 166); at 26a6114 (two-token NRBL walk, oxide
stress and energy in the acceptance): 1030 s (liberty 379, nrbl 150, slow 199), 138 passed. The budget is 60 minutes.
Issue 16's stages alone, `taskset -c 0,1` on the shared machine (not idle): nrbl 245 s, block 172 s, the NRBL
Liberty 16 s and resim 8 s; its new slow tests about 75 s.
The corner ss_n40C_1v60 adds to the liberty stage 158 s on 2 cores (taskset -c 0,1, the three families at
that corner alone, machine load ~5: core 87 s, clocking 64 s, NRBL 7 s); the three commands of the stage took
536 s for three corners and 779 s for four on 2 cores while the machine's load rose from 3 to 17, so no idle
figure. The list of unmet figures takes about 2 s at the end of the run.

## Stage `figures` (issue 24)

`python -m flow.figures --check` (`python -m flow.ci --only figures`), `taskset -c 6,7` on the shared machine
at load 6.6-6.8, branch figures: 10.1 s wall, 9.7 s user (the kit's yield command on 442 cells about 6 s, ours
about 1 s, the README spans, ppa.md, the core datasheets and every Devices section about 3 s). Its tests in
the other stages: `tests/test_figures.py` 10 quick tests in unit (5 s in all), 1 slow test (2 s).

## Issues 22-28: every family's Liberty regenerated in CI (2026-12-17)

Fresh clone at 276758b, `CI=true taskset -c 0,1 bash .ci/run` on the shared 8-core machine (the other six cores
busy with other jobs, load 3-8): **3289 s, "302 passed, 0 failed"** (unit 56, build 1, layout 173, check 17,
yield 4, figures 14, sim 67, liberty 1735, resim 178, views 4, nrbl 227, block 117, realblock 216, slow 478). The
liberty stage: the core family (30 cells x 4 corners, every entry compared) 883 s of it in the run before (1731 s
CPU), the clocking family 182 s, NRBL about 30 s, the sequential check (`seqlib --check`, 5 cells x 4 corners,
seeded searches) the rest. Since this run the core family runs ss_100C_1v60 and ss_n40C_1v60 in one process
(the model file loaded 90 times instead of 120, about 4 s of CPU each). Before this work (38b06c0, the same
machine and pinning): 2324 s, the core family sampled at 8 points per table and the sequential Liberty not
regenerated. What made the full run fit: `eda.parse_meas` read a log once instead of once per measure (19.9 s
of Python for xor2_1 at tt, now 0.03 s); ngspice on one thread (its default is 2).

## CI time: the slow stage one module per process, blocks at once (2026-12-17)

Fresh clone at 2586ab8, `CI=true taskset -c 0,1 bash .ci/run`, the other six cores idle: **4345 s, "302 passed,
0 failed"**, over the budget (unit 59, build 1, layout 171, check 18, yield 4, figures 15, sim 63, liberty 1882,
resim 289, views 6, nrbl 442, block 242, realblock 327, slow 798). The liberty stage: core family 776 s (1519 s
CPU), clocking 185 s, NRBL about 30 s, `seqlib --check` about 890 s (1658 s of jobs on 2 workers). The slow
stage was one pytest process on 2 cores, the block stage ran its two token walks one after the other, the
realblock stage its two designs one after the other.

Then (39858a2) `flow/testqueue.py` runs the slow stage one pytest process per test module, as many at once as
the run has cores; the block stage runs the nrbl32 walks at tt and ss at once; the realblock stage runs gcd_step
and gcd at once (`--jobs 2`; `make realblock`'s report still runs one at a time). Fresh clone at 39858a2, the
same command: **3522 s wall with the venv install (flow.ci total 3484 s), "302 passed, 0 failed"** (unit 78,
build 1, layout 227, check 23, yield 8, figures 18, sim 93, liberty 1770, resim 229, views 6, nrbl 252, block 99,
realblock 212, slow 470). Within the 60 minutes, by 78 s.

This machine's speed moved by more than the change itself during the day: the kit's model file alone
(`ngspice -b` on a deck that only loads `sky130.lib.spice tt`) took 3.2-3.4 s on an idle core at 08:40, 6.6-9.3 s
at 09:25; nrbl took 442 s in the first run and 252 s in the second on the same code. Stage times compare only
within one run.

Fresh clone at 996ed48 (39858a2's code; README and this file only after it), the same command, started at
09:24 while this machine ran at about half that speed (the model-file load 7.4 s on an idle core at 10:15):
**5796 s wall (flow.ci total 5756 s), "302 passed, 0 failed"**: past the 60-minute budget and past CI's 90-minute
limit (unit 91, build 1, layout 308, check 32, yield 9, figures 28, sim 130, liberty 3028, resim 348, views 7,
nrbl 546, block 233, realblock 366, slow 628; the core family's Liberty 1356 s wall, 2655 s CPU, against 777 s
and 1509 s in the run before). The work is the same in both runs; the run holds the budget only while the
machine runs at its usual speed.

## Issue 38: the run cut where it was redundant or idle (2026-12-17)

Baseline, fresh clone at e6174a6, `CI=true taskset -c 0,1 bash .ci/run` while four other sessions kept the
other six cores busy (load 7-9): **4681 s, "302 passed, 0 failed"** (unit 90, layout 249, check 34, yield 7,
figures 20, sim 111, liberty 2411, resim 312, views 6, nrbl 427, block 174, realblock 277, slow 561). A tool log
of that run (a wrapper on PATH timing every tool process): the liberty stage's core family ran 90 ngspice
processes, 6-83 s each (2194 s in all), of which about 6 s each is the kit's model file loading; the layout
stage ran about 100 KLayout processes (median 3.5 s, of which about 1.8 s is start-up and deck load) and 224
Magic processes (about 1.1 s each). The sequential check (`seqlib --check`) ran 20 processes of 65-126 s
(dfxtp_1: 199 transients, 264 000 time points at every corner: fixed steps, not the corner, set its work).

What changed:
- layout: the KLayout deck runs once per batch on the test layouts of many cells placed 20 um apart, Magic DRC
  and the LVS extraction once per batch (`flow/signoff_layout.py`); the same results per cell (every test layout
  accounted for, a marker outside every region fails). Measured on 2 cores, back to back: 27-44 s against
  361-619 s one layout at a time.
- unit: the quick tests in as many pytest processes as the run has cores (`flow.testqueue --groups`): 52-63 s
  against 90 s.
- sim, liberty and resim: their independent commands run at once (`flow/ci.py` `run_stage`), so one family's
  last job overlaps the others' work instead of leaving a core idle.
- slow: the NRBL and clocking cells' sign-off tests through the layout stage's batched path (18 s for both
  modules' sign-off tests, about 106 s before).
- flow.ci prints the machine's speed at the start and end of each run: the seconds ngspice takes to load the
  kit's model file.
What was added by issues 32-37 in the same run: the lvscase stage (netgen on four routed blocks and three
cells, about 60 s), the independent decks of every Liberty entry type (resim_entries, seqresim), and a
characterization bench that checks each leakage operating point against a settled transient and gives each
edge a window of at least 6 x its output's transition (the core family's CPU time about 40 % more).

Fresh clone at f38e113 (issues 32-38 in), `CI=true taskset -c 0,1 bash .ci/run`, the other six cores idle:
**4494 s wall (flow.ci total 4457 s), "303 passed, 0 failed"**, the kit's model file loading in 4.9 s at the start
and 5.2 s at the end (unit 50, build 1, layout 14, check 23, yield 8, figures 22, sim 89, liberty 2899, resim 298,
views 7, nrbl 317, block 135, realblock 244, lvscase 8, slow 338). The liberty stage's four commands ran at once:
NRBL 114 s, clocking 1089 s, sequential 2113 s, core 2899 s. The core family is the tail: its bench now gives
each edge a window of at least 6 x the output's transition and runs the points whose window was shorter a second
time (nand2_1: 13 of 98 points, a21oi_1: 88 of 147 at tt; a21oi_1 at tt took 26.2 s on an idle core), so the stage
is longer than before despite the overlap. Past the 60-minute budget at this speed; within CI's 90 minutes.
