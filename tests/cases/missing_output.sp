A wrdata of a vector that does not exist
v1 a 0 dc 1
r1 a 0 1k
.control
op
wrdata missing_output.dat v(nonexistent)
.endc
.end
