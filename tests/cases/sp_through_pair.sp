Two 30 ohm series resistors, in p to out p and in n to out n, on the stability bench's port impedances
vinp inp 0 dc 0 ac 1 portnum 1 z0 50
vinn inn 0 dc 0 ac 1 portnum 2 z0 50
voutp outp 0 dc 0 ac 1 portnum 3 z0 10k
voutn outn 0 dc 0 ac 1 portnum 4 z0 10k
rp inp outp 30
rn inn outn 30
.control
set numdgt=12
sp lin 3 1e9 2e9
wrdata sp_through_pair.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
