stability: four-port S-parameters for mu, match codes 0 and 15
.include benches/board.spice
.include spice/lofnoise_lna.spice

* SOURCE PORTS
* in place of the 50 ohm source resistors
vport_p port_p 0 dc 0 ac 1 portnum 1 z0 50
vport_n port_n 0 dc 0 ac 1 portnum 2 z0 50

* LOAD PORTS
* A port drives its node through z0 in every analysis. At 10 kohm and the 0.6 V gate bias they
* leave the mixer gates on bias and barely load them.
vport_mp mg_p 0 dc 0.6 ac 1 portnum 3 z0 10k
vport_mn mg_n 0 dc 0.6 ac 1 portnum 4 z0 10k

.control
set wr_vecnames
set wr_singlescale
foreach code 0 15
  alterparam mc=$code
  reset
  sp dec 100 50e6 10.5e9
  wrdata stability_mc{$code}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
quit 0
.endc

.end
