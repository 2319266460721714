.subckt lofnoise_lna rf_in_p src_p out_p icas vdd vss
xcore rf_in_p src_p out_p icas vdd vss lna_core
.ends lofnoise_lna
