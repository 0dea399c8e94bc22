# Benchmark: udon-audit check on whole libraries

Machine: 8 cores (Intel Xeon Processor, KVM guest, `nproc` = 8, 1 thread per core), 23 GB RAM, shared with
other engineers' jobs (ngspice, Python, Magic/KLayout sign-off of other branches) during every run below.
Inputs read where they lie (commands in `kit_check.md`, `kit_check_hs.md`). Wall times from `/usr/bin/time`
and the report's `summary.seconds` (the whole command since issue 15: inputs read, batch tasks, cells);
CPU = user + sys of the command and every process it started. Load = the 1-minute load average sampled
every 5 s during the run (it counts our own 8 workers). Not a timed test.

## Branch check-speed (the row kit-check-time; same findings and pin counts as before)

| library | cells | --jobs | code | wall | CPU | load during the run | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd (kit), all 7 checks | 437 | 8 | 02f9d3f | **82 s** | 459 s | 3.5 (others' ngspice and Python, ~3 cores) rising to 9.5 | 404 pass, 33 fail; full JSON = before |
| sky130_fd_sc_hd, earlier run | 437 | 8 | 44af5e1 | 146 s | 520 s | 0.8 at the start, 20 at the end (others started ~12 processes) | same |
| sky130_fd_sc_hd, earlier run | 437 | 8 | 44af5e1 | 159 s | 682 s | 4.6 rising to 13.3 | same |
| sky130_fd_sc_hd, A/B one after the other | 437 | 3 | 4ff2d36 (before) | 269 s | 777 s | 9.2 to 12.1 | same |
| sky130_fd_sc_hd, A/B one after the other | 437 | 3 | 87eb451 | 199 s | 576 s | 11.6 to 13.0 | same |
| udon_sc_hd (ours), A/B one after the other | 46 | 8 | 4ff2d36 + the old LEF | 31.1 s | 110 s | 8.2 to 9.3 | 46 pass |
| udon_sc_hd (ours), A/B one after the other | 46 | 8 | 02f9d3f | **18.4 s** | 93 s | 7.7 to 8.2 | 46 pass, same findings and pin counts |
| udon_sc_hd | 46 | 3 | 4ff2d36 | 32.9 s | 85 s | 10.2 to 10.8 | 46 pass |
| udon_sc_hd, the new LEF only | 46 | 3 | e32a724 | 38.4 s | 97 s | 7.4 to 8.3 | same |
| udon_sc_hd | 46 | 3 | 02f9d3f | 23.9 s | 62 s | 13.0 to 13.5 | same |

Both goals of issue 15 are met as measured: the kit in 82 s on 8 cores (goal 120 s; the row
`kit-check-time` is removed) and our library in 18.4 s (goal 30 s). The machine was never quiet: at the
quietest start (load 0.8) others started about 12 processes a minute later and that run took 146 s, so
the kit's time still depends on what else runs: the work is now ~460-580 s of CPU (777 s before, in the
A/B at load ~11), which needs about 5 free cores for 120 s. Results: each run's full JSON was compared
cell by cell with a --jobs 3 run at 4ff2d36: the same findings (rule, box, message, pair) and the same
access-point and preferred-access-point count for every pin of the 437 cells; the digest
(`kit_check.json`) differs only in `seconds`, `task_seconds` and the order of rules with equal cell
counts. For ours, the same with the run before the branch.

What changed, each measured on its own:
- **OpenROAD and KLayout with jemalloc** (`udon_audit/eda.py` `alloc_env`: Debian's libjemalloc2 preloaded
  where installed, here as tmux's dependency; else glibc's `tcache_count` raised to 65535). OpenROAD's pin
  access spent ~45 % of its time in glibc's malloc/free (perf: `_int_malloc`, `malloc`, `cfree`,
  `_int_free_chunk`). A 25-cell kit chunk alone, three times each, alternating: 21.0 s without, 13.5-14.1 s
  with jemalloc; earlier on a quieter machine 12.5-16.6 s without, 8.0-8.2 s with jemalloc, 8.4-8.8 s with
  the larger tcache. dlxtp_1 alone 29.6-30.1 s -> 20.0-20.9 s. The KLayout deck on 49 flat arrays 13.9-14.3 s
  -> 11.2-12.4 s (the tcache alone: 13.5 s). The same APCOUNT lines and the same lyrdb, byte for byte.
  Magic gains nothing from it (8.8-9.4 s against 8.5-9.0 s) and runs as before. jemalloc's own options
  (no decay, one arena) gave nothing more.
- **Magic reads a batch without queueing it for DRC** (`gds drccheck false`, `magic_drc_many(flat=True)`,
  only for the abutment batches, whose array cells are flat): the first `drc catchup` after `gds read`
  checked every cell read (2.4-3.5 s for 25 arrays) before each array was checked again
  by its own `drc check`. 25 arrays: 10.5 s -> 7.2 s, the same DRC_BOX lines; the slow test compares both
  reads on a batch with errors (tapvgnd_1, an isowell cell) and a clean inv_1. What is left of a 25-array
  run: 0.8 s start and `drc style drc(full)`, 2.0 s `gds read`, 4.5 s of DRC (0.18 s an array).
- **PDKMaster without its package `__init__`** (`udon_audit/yield_rules.py` `tech()` loads
  `c4m/pdk/sky130/pdkmaster.py` alone): the package builds its IO cell library on import, 5.2 s of the
  5.6 s, for the five mcon numbers pin_access needs. The serial start of the kit check: 7.7 s -> 4.5 s.
- **The views precompute (Liberty/Verilog read, 1.7-2.5 s for the kit) in the CLI process while the
  workers start on the tasks**; each cell's part goes with the cell (a few hundred bytes). The first task
  now starts 1.3 s after the command (was ~7 s).
- **A ready cell goes ahead of the tasks not started yet** (the pool queues nothing; `cli._run_cells`).
  In the 146 s run every cell waited behind all 45 queued tasks: the 437 cells ran in the last 30 s, at
  load 20, 154 s of cell checks summed (23-29 s at lower load). Now they run as their batches finish
  (60-82 s in the 82 s run, between the Magic batches) and the run ends 0.2 s after its last task.
- Progress lines say when each task and cell finished (`(at 43.0 s)`), which is how the timelines here were read.

Where the time goes now (the 82 s run, --jobs 8, summed over the workers; first task started at 1.3 s):

| part | tasks | summed | per task | when |
|---|---|---|---|---|
| OpenROAD pin_access, one thread a chunk | 18 chunks of 24-25 cells | 285 s | 9.5-21.8 s | 0-43 s |
| abutment, KLayout deck | 9 batches of 48-49 arrays | 151 s | 15.8-17.9 s | 33-67 s |
| abutment, Magic | 18 batches of 24-25 arrays | 154 s | 5.4-11.0 s | 51-82 s |
| the cells' own checks | 437 | 29 s | 0.0-0.24 s | 60-82 s |

The 8 workers were busy 94 % of the run (619 s of tasks and cells in 82 s). Against the A/B at --jobs 3
(same inputs, one run after the other, load ~11): OpenROAD 402 -> 278 s, Magic 193 -> 134 s, KLayout
156 -> 149 s summed.

**Our library and dlxtp_1's OBS.** `cells/lef_writer.py` now writes each layer's OBS as the fewest
rectangles that tile the same metal exactly (`partition`: the union of the OBS shapes on a grid of their
edges, chords between facing concave corners chosen as a maximum independent set of the horizontal/vertical
chord crossing graph (Konig), a vertical cut from every other concave corner; minimal against an exhaustive
search on 300 random shapes, no piece overlapping another, the union equal to the shapes' union in every
layer of every cell). OBS rectangles: 1121 -> 1027 over the 46 cells; dlxtp_1 185 -> 172 (li1 139 -> 133,
met1 32 -> 25, mcon 14), mux2_1 89 -> 85, clkgen2ph_1 81 -> 61. OpenROAD's pin access on dlxtp_1 did not
change: 22.0 and 24.7 s with the old LEF, 26.6 and 24.8 s with the new one, alternating (load 8-10). The
metal is the cost, not how many rectangles describe it: dlxtp_1's li1 OBS merges into 16 polygons with 338
vertices (staircases of 10-45 nm steps, e.g. x 0.895, 0.940, 0.950, 0.980 at y 0.925-1.095), and the few
rectangles the partition saves leave those polygons, and OpenROAD's work on them, as they were. Diagnosis
on copies of the LEF in /tmp only: the whole run 25.8 s, of which 23.5 s generating access points (135
candidates, 18 valid: 0.17 s a candidate, against 8 ms in a kit chunk; Q ends with 2 access points); with the OBS removed 1.5 s, li1 OBS removed 5.2 s, met1 OBS removed 9.9 s. So
dlxtp_1 stays our slowest cell (now 17 s in its 3-cell chunk in the 18.4 s run); making it cheaper means
other li1 in the generator (cells/route.py), not another LEF. The lef_gds check passes on all 46 cells with
the new LEF (OBS still covers all the metal); `tests/test_lef_obs.py` shows the OBS is no more than the
metal, the shapes' exact union and minimal, and fails on a copy with a rectangle dropped, one added below
the cell, or one split in two.

Tried and not kept: the KLayout deck in flat instead of deep mode on the flat batch (14.4 s against 13.5 s,
same 12 items); jemalloc for Magic (above); fewer, larger batches (the fixed costs left are ~0.8 s a Magic
run, ~3.8 s a KLayout run, ~0.8 s an OpenROAD run; other OpenROAD chunks would also change which neighbours
a cell gets, and with them two pins' access-point counts).

## Issue 15 (same findings as before)

Code: 654fafa for the last (quietest) hd run and the last run of ours; f1032f3 for the other 8-job hd run,
the hs run and the first two runs of ours (35 s; 47 s with two OpenROAD chunks per job still weighed
0.8 s a cell), 565d522 for the 53 s run of ours. The 4-job runs: b172b65 (hd) and 28cae73 (hs).

| library | cells | --jobs | cores | wall | CPU | load during the run | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd (kit), all 7 checks | 437 | 8 | all 8 | **143 s** | 766 s | 1.7 rising to 9.8 (our 8 workers) | 404 pass, 33 fail (= kit_check.json) |
| sky130_fd_sc_hd, earlier run | 437 | 8 | all 8 | 161 s | 583 s | 5.3 rising to 13.7 | same |
| sky130_fd_sc_hd, earlier run | 437 | 8 | all 8 | 193 s | 707 s | 4.5 rising to 14.9 | same |
| sky130_fd_sc_hd | 437 | 4 | `taskset -c 0-3` | 262 s | 656 s | 10.0 at the start, 9.8 at the end (not sampled) | same |
| sky130_fd_sc_hs (platform), all 7 checks | 390 | 8 | all 8 | 204 s | 666 s | 10.3 to 15.4 | 4 pass, 386 fail (= kit_check_hs.json) |
| sky130_fd_sc_hs | 390 | 4 | `taskset -c 0-3` | 240 s | 852 s | 9.2 at the start, 5.7 at the end (not sampled) | same |
| udon_sc_hd (ours, cells/views LEF + built GDS) | 46 | 8 | all 8 | 35 s | 105 s | 11.0 to 12.9 | 46 pass |
| udon_sc_hd, chunks weighed lighter than the DRC batches | 46 | 8 | all 8 | 47 s | 103 s | 13.1 to 14.4 | 46 pass |
| udon_sc_hd, after the chunk change (below) | 46 | 8 | all 8 | 53 s | 140 s | 8.5 to 11.4 | 46 pass |
| udon_sc_hd, right after the 143 s kit run | 46 | 8 | all 8 | 34 s | 123 s | 9.8 to 10.7 | 46 pass |

Goal (issue 15): the hd kit in at most 120 s on 8 cores, and our library within 30 s. Neither is met as
measured: 143 s for the kit at the quietest moment of the afternoon (other jobs held about one core), 34 to
53 s for ours on the loaded machine. The unmet row `kit-check-time` keeps 143 s.

Why 8 workers do not give 8 times one: the work, measured one tool process per core with 4 at a time
(`taskset -c 0-3`), is about 370 s of OpenROAD (the 18 chunks of the kit: 13 to 31 s each, 371 s CPU),
about 210 s of Magic (25 arrays: 11.9 s) and about 160 s of the KLayout deck (49 arrays: 18 s), plus
~25 s of the cells' own checks and ~7 s serial at the start (reading LEF, GDS, platform, Liberty;
PDKMaster's rules): ~770 s. 8 at a time, OpenROAD's chunks took 18 to 50 s (602 s summed) where 4 at a
time they take 13 to 31 s (387 s), while the KLayout batches took about what they take alone (18.7 s)
and Magic's 1.1 times as long: two OpenROAD chunks on cores i and i+4 take 15.2-15.7 s against 12.7-13.1 s
on cores 0 and 1 (the guest's 8 vCPUs share the host's cores and caches). So the kit needs about 20 % less
work, or a quieter 8 cores, for 120 s; `--jobs 8` is not the limit (the 8 workers were busy 93 % of the run:
1047 s of tasks and cells in 142 s).

Before issue 15 (1e441d3): 623 s with --jobs 3 (the unmet row), 692 s with --jobs 3 (kit_check.md at
38a993a), 837 s with --jobs 8 (5df288f below): each cell ran its own Magic and its own KLayout deck
(5-6 s, of which 3.8 s is the deck's fixed cost: 785 rule steps, measured on an empty layout), and OpenROAD
ran once with every core whatever --jobs said.

Where the time goes now (the 143 s kit run, --jobs 8, summed over the workers):

| part | tasks | summed | per task |
|---|---|---|---|
| OpenROAD pin_access, one thread a chunk | 18 chunks of 24-25 cells | 602 s | 18-50 s |
| abutment, KLayout deck (each task builds its flat batch GDS) | 9 batches of 48-49 arrays | 169 s | 17.5-19.6 s |
| abutment, Magic (each task builds its batch GDS) | 18 batches of 24-25 arrays | 240 s | 9.8-18.6 s |
| the cells' own checks (geometry, grid, wells, lef_gds, our pin hit points, views) | 437 | 37 s | 0.0-0.8 s |

Measured alone on one pinned core at load ~9 (a 25-cell batch of the kit, `/usr/bin/time` children):
building the batch GDS 0.25 s, Magic 11.9 s (0.48 s an array), the KLayout deck 11.0 s on the flat batch
(3.8 s fixed + 0.29 s an array), OpenROAD pin access 15.2 s (0.6 s a cell: 35 % generating access
points, 65 % the per-instance access patterns). OpenROAD's pin access is the largest part and the one
this issue could not make cheaper without changing what it computes: one instance per master, so no
instance shares another's patterns, and its cost per cell ranges from 0.3 s to 16 s (ours dlxtp_1).

What changed (issue 15):
- Batches per tool (`udon_audit/checks/__init__.py` tasks/run_task/absorb): a batch GDS holds each
  array flattened into a cell of its own, 20 um apart; Magic loads each array cell in one process (0.33-0.48
  s an array instead of 1.5 s a run); the KLayout deck runs once per 50 flattened arrays (its 3.8 s fixed
  cost paid 9 times instead of 437); each error box goes back to its array by position.
- `--jobs N` bounds everything: N workers, each running one single-threaded tool at a time (KLayout
  `thr=1`, OpenROAD `set_thread_count 1`), OpenROAD in chunks (two per job) instead of one all-core run.
- Longest tasks first; a cell's own checks run in the same pool as soon as the batches holding it are done.
- PDKMaster's rules are loaded once before the workers fork (each worker spent 3-5 s on its first cell).
- Chunk change (after the 35 s run of ours): two OpenROAD chunks per job, weighed so they start before the
  DRC batches: in the 35 s run the chunk holding dlxtp_1 started in the first wave and ran 30 s at load 12;
  with chunks weighed lighter than the DRC batches it started last (47 s run). After the change it starts
  first and holds 3 cells, yet ran 46 s at load 8.5-11.4 (53 s run): the wall time of our library is that
  one OpenROAD run.

**Our library's 30 s hinges on one cell's LEF.** OpenROAD's pin access on `udon_sc_hd__dlxtp_1` alone takes
16 s on an idle core (21 s at load 10, 24 s with 4 threads: one instance does not spread over threads),
against 0.2-2.6 s for every other cell of ours. Its LEF OBS is 171 rectangles, many of them slivers (0.175
0.490 0.380 0.500 is 10 nm tall; the kit's dlxtp_1 has 52): with the OBS removed from a copy of the LEF
(in /tmp, only to find the cause) the same run takes 0.8 s. The OBS comes from `cells/lef_writer.py`
(not this issue's to change); merged OBS shapes should bring our library near 20 s on 8 cores, the
critical path being then the KLayout batches.

Results are unchanged by the batching: the kit gives the same 404/33 cells and the same count per rule as
before (kit_check.json), `tests/test_abutment.py::test_a_batch_finds_what_the_arrays_alone_find` compares
a batch of three kit cells with the three arrays alone for both tools. OpenROAD's access-point counts
depend a little on the neighbours a chunk gives a cell: against one all-cell run, 2 of 1751 pins differ
(fahcon_1 COUT_N 8 against 10, probe_p_8 X 15 against 14), every pin keeps a preferred access point.

## Before issue 15

| code | checks | --jobs | wall | notes |
|---|---|---|---|---|
| 38a993a | all seven | 3 | 692 s | kit_check.md of issue 19; load 4.2-9.9; pin_access precompute 66 s |
| 5df288f | all six | 8 | 837 s (13.9 min) | pin_access OpenROAD precompute 168 s, then 668 s over cells; per cell median 11.1 s, max 46.6 s, sum 5293 s; peak RSS 413 MB (parent); load 37-66 |
| a6b9ab0 | all six | 8 | 1572 s (26.2 min) | earlier run: precompute 240 s, 1331 s over cells; load 38-41 |
| a6b9ab0 | grid, wells, lef_gds, double_height | 1 | 3.1 s | includes reading LEF (0.3 s), GDS and platform |

`make audit` (our 13 cells then, build + check --jobs 8 + yield): 38.9 s wall, check 32.5 s, load 10.5-17.9.

## Our library with 48 cells (issue 24)

The README's figure for our library (18.4 s, 46 cells, --jobs 8 at 02f9d3f) was for two cells fewer. Rerun
at 38b06c0 (branch figures; nothing under `udon_audit/` changed), the check `make audit` runs, on 2 cores:

    taskset -c 6,7 .venv/bin/python -m udon_audit check --platform sky130hd --lef cells/views/udon_sc_hd.lef \
      --gds build/cells/udon_sc_hd.gds --lib cells/views/lib/*.lib (each) --verilog cells/views/*.v (each) \
      --jobs 2 --json build/fig/check_udon_full.json --digest reports/check_udon.json

| library | cells | --jobs | code | wall | CPU (user + sys) | load during the run | result |
|---|---|---|---|---|---|---|---|
| udon_sc_hd (ours) | 48 | 2 (`taskset -c 6,7`) | 38b06c0 | 84.6 s (`summary.seconds` 84.3) | 57 s | 13.3 rising to 18.4 (others' ngspice and tests) | 48 pass; batch tasks: pin_access 65.7 s, abutment 95.9 s summed |

Not comparable with the 8-job runs above (2 cores here, load 13-18); no 8-job run of the 48 cells was made.
The README quotes this run through `reports/check_udon.json`.
