Parameterised resistor for Session checks
.param rval=1k
v1 a 0 dc 1
r1 a 0 {rval}
.end
