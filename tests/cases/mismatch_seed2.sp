nfet drain current, mismatch seed 2
.param MC_MM_SWITCH=1
.option seed=2
.include mismatch_nfet.inc
.end
