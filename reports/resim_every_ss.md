# Liberty entries against an independent plain deck at ss_100C_1v60

`python -m characterization.resim --every --corner ss --md reports/resim_every_ss.md`: each cell's resim arc (see characterization/resim.py) at every listed point, re-simulated with one cell copy per point in a plain .tran deck (not the characterization bench), same netlist and model file; deviation = |Liberty - sim| / Liberty.

| table | entries | largest deviation | where | beyond 2 % | beyond 10 % |
|---|---|---|---|---|---|
| cell_rise | 1470 | 0.42 % | inv_2 (0, 4) | 0 | 0 |
| cell_fall | 1470 | 0.71 % | inv_2 (0, 4) | 0 | 0 |
| rise_transition | 1470 | 0.27 % | inv_2 (2, 0) | 0 | 0 |
| fall_transition | 1470 | 1.50 % | inv_4 (1, 0) | 0 | 0 |
