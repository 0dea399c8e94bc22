# Characterization time per cell and corner

`python -m characterization.liberty --fresh --jobs 4 --times-md reports/benchmark_char.md` (one ngspice process per cell and corner: 7x7 points per arc, both edges per run, an `op` per input state). Wall seconds of each process while the others ran beside it; the machine is shared, so these grow with its load.

30 cells x 4 corners in 1757 s wall, 2558 s CPU in ngspice, 4 jobs, load average 5.4 at the end

| cell | arcs | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| inv_1 | 1 | 37.9 | 12.8 | 26.5 | 11.3 |
| inv_2 | 1 | 40.6 | 39.4 | 36.7 | 17.7 |
| inv_4 | 1 | 46.6 | 35.4 | 29.0 | 21.9 |
| inv_8 | 1 | 61.6 | 39.0 | 30.4 | 49.6 |
| buf_1 | 1 | 44.1 | 17.4 | 19.7 | 29.7 |
| buf_2 | 1 | 29.0 | 15.7 | 35.8 | 25.1 |
| buf_4 | 1 | 36.9 | 17.9 | 38.9 | 42.6 |
| buf_8 | 1 | 70.4 | 22.3 | 49.7 | 57.5 |
| buf_16 | 1 | 118.3 | 56.4 | 73.0 | 112.0 |
| clkinv_2 | 1 | 23.3 | 10.4 | 25.4 | 20.1 |
| clkinv_4 | 1 | 47.8 | 13.5 | 23.9 | 35.9 |
| clkbuf_4 | 1 | 39.6 | 19.6 | 21.9 | 34.8 |
| clkbuf_8 | 1 | 56.5 | 30.1 | 35.4 | 55.6 |
| nand2_1 | 2 | 52.6 | 21.1 | 34.7 | 37.6 |
| nand2_2 | 2 | 67.8 | 26.0 | 30.7 | 35.2 |
| nand2_4 | 2 | 76.1 | 66.2 | 52.3 | 56.4 |
| nor2_1 | 2 | 36.1 | 21.6 | 24.1 | 27.7 |
| nor2_2 | 2 | 55.2 | 48.6 | 31.1 | 35.8 |
| nor2_4 | 2 | 72.7 | 67.6 | 54.0 | 58.7 |
| a21oi_1 | 3 | 68.1 | 70.7 | 45.9 | 41.0 |
| a21oi_2 | 3 | 87.2 | 143.1 | 56.3 | 58.4 |
| o21ai_1 | 3 | 59.0 | 88.9 | 39.1 | 42.9 |
| o21ai_2 | 3 | 91.8 | 169.7 | 61.7 | 65.2 |
| nand3_1 | 3 | 45.7 | 112.0 | 33.1 | 38.8 |
| nor3_1 | 3 | 52.4 | 83.3 | 53.1 | 44.3 |
| and2_1 | 2 | 32.3 | 63.4 | 42.0 | 34.4 |
| or2_1 | 2 | 31.7 | 41.1 | 32.5 | 31.3 |
| xor2_1 | 4 | 174.9 | 164.3 | 172.6 | 94.3 |
| xnor2_1 | 4 | 175.4 | 152.2 | 169.2 | 97.4 |
| mux2_1 | 4 | 184.0 | 176.0 | 193.7 | 99.9 |
