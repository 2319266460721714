.subckt lofnoise_lp rf_in src ld lo_p lo_n if_p if_n en mc0 mc1 mc2 mc3 bc0 bc1 bc2 bc3 iref vdd vss
xcore rf_in src ld ibias icas fast mc0 mc1 mc2 mc3 vdd vss lp_core
xbias iref ibias icas fast vcm en bc0 bc1 bc2 bc3 vdd vss lp_bias
xtank ld vdd vss lp_tank
xmixer ld lop lon if_p if_n vcm vdd vss lp_mixer
xlobuf lo_p lo_n lop lon en vdd vss lp_lobuf
xdecap vdd vss lp_decap
.ends lofnoise_lp
