A model file that cannot be found
.include /opt/pdk/nokit/libs.tech/models.spice
v1 a 0 dc 1
r1 a 0 1k
.control
op
wrdata bad_include.dat v(a)
.endc
.end
