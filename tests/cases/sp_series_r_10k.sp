A 30 ohm series resistor between two 10 kohm sp ports
vp p 0 dc 0 ac 1 portnum 1 z0 10k
vn n 0 dc 0 ac 1 portnum 2 z0 10k
rs p n 30
.control
set numdgt=12
sp lin 3 1e9 2e9
wrdata sp_series_r_10k.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
