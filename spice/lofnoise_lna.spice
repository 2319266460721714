.subckt lofnoise_lna rf_in_p rf_in_n src_p src_n ld_p ld_n rf_out_p rf_out_n iref isense en
+ mc0 mc1 mc2 mc3 bc0 bc1 bc2 vdd vss
xcore rf_in_p rf_in_n src_p src_n ld_p ld_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss lna_core
xbias iref ibias icas vbn en bc0 bc1 bc2 vdd vss lna_bias
xtank ld_p ld_n vdd vss lna_tank
xbuffer ld_p ld_n rf_out_p rf_out_n vbn vdd vss lna_buffer
xdecap vdd vss lna_decap
.ends lofnoise_lna
