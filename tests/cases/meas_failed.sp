A measure that can never be met
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 1k
.control
ac lin 5 1e6 1e7
meas ac never when vm(b)=5
print never
.endc
.end
