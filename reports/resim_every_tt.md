# Liberty entries against an independent plain deck at tt_025C_1v80

`python -m characterization.resim --every --md reports/resim_every_tt.md`: each cell's resim arc (see characterization/resim.py) at every listed point, re-simulated with one cell copy per point in a plain .tran deck (not the characterization bench), same netlist and model file; deviation = |Liberty - sim| / Liberty.

| table | entries | largest deviation | where | beyond 2 % | beyond 10 % |
|---|---|---|---|---|---|
| cell_rise | 1470 | 0.53 % | inv_2 (0, 4) | 0 | 0 |
| cell_fall | 1470 | 4.26 % | inv_4 (6, 2) | 1 | 0 |
| rise_transition | 1470 | 0.46 % | inv_8 (1, 0) | 0 | 0 |
| fall_transition | 1470 | 3.40 % | inv_4 (0, 0) | 6 | 0 |
