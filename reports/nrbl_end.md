# Why the NRBL register needs non-overlapping clocks: the end termination

Reproduce: `python -m characterization.nrbl.end_variants [--netlists extracted]` (6-stage register, tt,
nominal clocks, one token; about 40 s for all variants). Figures below: schematic and extracted cells
gave the same verdicts (extracted run for current, cap_bn1, dummy).

| end | gap +20 ns | 0 | -10 ns | -100 ns | -1000 ns | failure |
|---|---|---|---|---|---|---|
| current nrbl_end (b6 -> o5, gate clock of phase 7) | PASS | PASS | FAIL | FAIL | FAIL | o6 never fires, o5 fires again |
| none | FAIL | FAIL | FAIL | FAIL | FAIL | o6 fires again on every later phase 8, 10, ... |
| nfet b7 -> VGND, gate clock 7 | FAIL | FAIL | FAIL | FAIL | FAIL | o6 fires again |
| nfet b6 -> o6, gate clock 7 | FAIL | FAIL | FAIL | FAIL | FAIL | b6 held low in phase 5: o5 1.17 V, o6 dead |
| nfet b7 -> o6, gate clock 7 | FAIL | FAIL | FAIL | FAIL | FAIL | o6 fires again |
| nfet b7 -> VGND, gate clock 8 | FAIL | FAIL | FAIL | FAIL | FAIL | b7 held low: o6 1.11 V and fires again |
| one more unloaded stage, nrbl_end behind it | PASS | PASS | FAIL | FAIL | FAIL | o6 fires again (the dummy fails instead) |
| Cb-sized capacitor b7 -> VGND, no end device | PASS | PASS | PASS | PASS | PASS | (one token only, see below) |

What happens (node voltages read from the 'none' run): a stage k is emptied in phase k+1 by its own reset
device (drain b(k), gate b(k+1), source o(k)) while its discharge device grounds o(k); that needs b(k+1) high
through phase k+1. Inside the register b(k+1) is the next stage's boot node, held by its 28 fF Cb and
bootstrapped. After the last stage (6) b7 has only the reset gate on it: when o6 falls at the end of
phase 6, b7 is coupled down from 1.37 V to 0.25 V, the reset device stays off in phase 7, b6 keeps 1.22 V and
stage 6 fires again in phase 8.
The current nrbl_end empties b6 into o5 on phase 7's clock; but with overlap, at the phase 5 -> 6 edge stage
5's discharge device (gate = clock 6) already pulls o5 down while clock 5 (the end device's gate) is still
high, so b6 is dumped into o5 before stage 6 can bootstrap: o6 never fires and b5 is never emptied.

A capacitor on b7 (an nfet gate, 0.65 x 5.5 um, as Cb) makes the last stage behave like every other one and
tolerates 1 us of overlap. It is not a fix yet: b7 then stays charged after the walk, and the last stage's
reset device, on while b7 is high, would hold b6 at o6 = 0 V when the next token arrives. b7 must be emptied
between tokens, for example by an nfet to VGND gated by the serial input (high only while a new token is
loaded). That end cell (Cb + reset gated by SIN, one more net to the register's far end) and a two-token
acceptance run are the next step; not done in this session.
