nfet drain current, no mismatch
.param MC_MM_SWITCH=0
.option seed=2
.include mismatch_nfet.inc
.end
