"""NRBL register acceptance bench (issue 6): 32-stage register, overlap/gap/clock-height searches,
125 C hold, report and plot. Entry point: python -m characterization.nrbl.run (make nrbl-sim)."""
