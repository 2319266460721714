100 ohm across two sp ports, open to common mode
vp p 0 dc 0 ac 1 portnum 1 z0 50
vn n 0 dc 0 ac 1 portnum 2 z0 50
rd p n 100
.control
sp lin 41 1.5e9 1.65e9
wrdata sp_floating.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
