# Benchmark: udon-audit check on all 437 sky130_fd_sc_hd cells

Machine: 8 cores (Intel Xeon Processor, `nproc` = 8), 23 GB RAM. Kit LEF + kit tech LEF + kit GDS from
$PDK_ROOT (command in kit_check.md). Wall times from `/usr/bin/time`; not a timed test.

| code | checks | --jobs | wall | notes |
|---|---|---|---|---|
| 5df288f | all six | 8 | 837 s (13.9 min) | pin_access OpenROAD precompute 168 s, then 668 s over cells; per cell median 11.1 s, max 46.6 s, sum 5293 s; peak RSS 413 MB (parent) |
| a6b9ab0 | all six | 8 | 1572 s (26.2 min) | earlier run: precompute 240 s, 1331 s over cells; per cell median 22.6 s, max 69.1 s, sum 10574 s |
| a6b9ab0 | grid, wells, lef_gds, double_height | 1 | 3.1 s | includes reading LEF (0.3 s), GDS and platform |
| a6b9ab0 | grid, wells, lef_gds, double_height | 8 | 2.3 s | |

Machine load (`uptime`, 1-min load average on the 8 cores; other jobs ran at the same time): the 5df288f run
started at 58.9 (02:35), sampled every minute 40.0-65.7 while it ran, 36.9 at its end (02:49); the a6b9ab0
run saw 38-41. Both figures are upper bounds. The two runs are not a like-for-like comparison of the code:
the abutment array is larger now (baseline row and tapped rows above and below every row) and KLayout now
reads a flat copy of it; why the new run took about half the time was not measured. Nearly all of the time is the abutment check
(Magic and KLayout DRC per cell array) and the OpenROAD pin_access run.

`make audit` (our 13 cells in cells/views/udon_sc_hd.lef, build + check --jobs 8 + yield): 38.9 s wall,
check 32.5 s, load 10.5-17.9; all 13 cells pass all checks.
