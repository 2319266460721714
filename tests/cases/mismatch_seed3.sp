nfet drain current, mismatch seed 3
.param MC_MM_SWITCH=1
.option seed=3
.include mismatch_nfet.inc
.end
