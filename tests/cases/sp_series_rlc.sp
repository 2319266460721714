Series RLC across two sp ports, 1575 MHz and Q 4.95
* L 10 nH and C 1.021 pF resonate at 1575.0 MHz, and R 20 ohm gives Q = w0 L / R = 4.948
vp p 0 dc 0 ac 1 portnum 1 z0 50
vn n 0 dc 0 ac 1 portnum 2 z0 50
rs p a 20
ls a b 10n
cs b n 1.02111p
.control
sp lin 801 1.2e9 2.0e9
wrdata sp_series_rlc.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
