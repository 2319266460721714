A measure and a print of known value
v1 a 0 dc 1 ac 1
r1 a b 3k
r2 b 0 1k
.control
op
print v(b)
ac lin 5 1e6 1e7
meas ac half find vm(b) at=5e6
.endc
.end
