# Benchmark: udon-audit check on all 437 sky130_fd_sc_hd cells

Machine: 8 cores (Intel Xeon Processor, `nproc` = 8), 23 GB RAM. Kit LEF + kit GDS from $PDK_ROOT.
Wall times from `/usr/bin/time`; not a timed test.

| checks | --jobs | wall | notes |
|---|---|---|---|
| all six (abutment, grid, wells, pin_access, lef_gds, double_height) | 8 | 1572 s (26.2 min) | pin_access OpenROAD precompute 240 s, then 1331 s over cells; per cell median 22.6 s, max 69.1 s, sum 10574 s |
| grid, wells, lef_gds, double_height | 1 | 3.1 s | includes reading LEF (0.3 s), GDS and platform |
| grid, wells, lef_gds, double_height | 8 | 2.3 s | |

The full run shared the machine with other jobs: load average 38-41 on the 8 cores while it ran,
so the all-checks figure is an upper bound. Nearly all of it is the abutment check (Magic and
KLayout DRC per cell array) and the OpenROAD pin_access run; the geometric checks take milliseconds
per cell.
