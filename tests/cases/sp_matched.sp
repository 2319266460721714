Two 50 ohm loads on two sp ports
vp p 0 dc 0 ac 1 portnum 1 z0 50
vn n 0 dc 0 ac 1 portnum 2 z0 50
rp p 0 50
rn n 0 50
.control
sp lin 41 1.5e9 1.65e9
wrdata sp_matched.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
