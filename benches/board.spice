.include board_network.spice

* DUT
xdut in_p in_n src_p src_n ld_p ld_n rf_out_p rf_out_n iref isense en
+ mc0 mc1 mc2 mc3 bc0 bc1 bc2 vdd vss lofnoise_lna

* REFERENCE CURRENT
iiref 0 iref {iref}
riref iref 0 1meg

* SENSE PIN
* held at vdd by the tester while trimming, tied low in use
vsense isense 0 {vsense}

* MIXER INPUT STAGE
* 1 pF MIM coupling into an nfet pair, gates at 0.6 V through 10 kohm, 1 mA tail, own supply
vmix vdd_mix 0 {vdd}
vmixg mix_bias 0 0.6
xcmix_p rf_out_p mg_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcmix_n rf_out_n mg_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rmixg_p mg_p mix_bias 10k
rmixg_n mg_n mix_bias 10k
xmix_p md_p mg_p mix_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=1.8 as=2.7 pd=12 ps=18
xmix_n md_n mg_n mix_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=1.8 as=2.7 pd=12 ps=18
rmixd_p vdd_mix md_p 500
rmixd_n vdd_mix md_n 500
imix mix_tail 0 1m
