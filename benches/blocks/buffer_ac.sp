buffer_ac: lna_buffer gain and input capacitance at 1575 MHz into the mixer input stage

* SUPPLY AND BIAS
* lna_bias at bias code 3 supplies vbn, and its outputs see the core replica loads
vsupply vdd 0 {vdd}
iiref 0 iref {iref}
riref iref 0 1meg
ven en_drive 0 {vdd}
ren en_drive en 1k
vbc0 bc0_drive 0 {vdd}
rbc0 bc0_drive bc0 1k
vbc1 bc1_drive 0 {vdd}
rbc1 bc1_drive bc1 1k
rbc2 bc2 0 1k
xbias iref ibias icas vbn en bc0 bc1 bc2 vdd 0 lna_bias
xibias_load ibias ibias 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7
xicas_load icas icas cascode_resistor 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=3 ad=2.175 as=2.175 pd=16.74 ps=16.74
xrc cascode_resistor 0 0 sky130_fd_pr__res_high_po w=1.41 l=33.5

* DRAIN DRIVE
* 50 ohm per side from a vdd-level source, as the load tanks hold the drains at vdd
vdrive_p drive_p 0 dc {vdd} ac 0.5
vdrive_n drive_n 0 dc {vdd} ac 0.5 180
rdrive_p drive_p d_p 50
rdrive_n drive_n d_n 50

* BUFFER UNDER TEST
xbuffer d_p d_n out_p out_n vbn vdd 0 lna_buffer

* MIXER INPUT STAGE
vmix vdd_mix 0 {vdd}
vmixg mix_bias 0 0.6
xcmix_p out_p mg_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcmix_n out_n mg_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rmixg_p mg_p mix_bias 10k
rmixg_n mg_n mix_bias 10k
xmix_p md_p mg_p mix_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=1.8 as=2.7 pd=12 ps=18
xmix_n md_n mg_n mix_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=1.8 as=2.7 pd=12 ps=18
rmixd_p vdd_mix md_p 500
rmixd_n vdd_mix md_n 500
imix mix_tail 0 1m

.control
let errors = 0

* HEADROOM
let out_p_v = 1e99
op
let out_p_v = v(out_p)
let out_n_v = v(out_n)
let vbn_v = v(vbn)
if out_p_v = 1e99
  echo "error: the operating point failed"
  quit 1
end
echo "out_p_v = $&out_p_v out_n_v = $&out_n_v vbn_v = $&vbn_v"
let follower_margin_mv = 1e3*(@m.xbuffer.xfp.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xfp.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin_mv = 1e3*(@m.xbuffer.xtp.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xtp.msky130_fd_pr__nfet_01v8[vdsat])
let follower_n_margin_mv = 1e3*(@m.xbuffer.xfn.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xfn.msky130_fd_pr__nfet_01v8[vdsat])
let tail_n_margin_mv = 1e3*(@m.xbuffer.xtn.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xtn.msky130_fd_pr__nfet_01v8[vdsat])
let tail_ma = @m.xbuffer.xtp.msky130_fd_pr__nfet_01v8[id]*1e3
echo "tail_ma = $&tail_ma"
echo "vds_margin_mv: xfp $&follower_margin_mv xtp $&tail_margin_mv xfn $&follower_n_margin_mv xtn $&tail_n_margin_mv"

* GAIN AND INPUT CAPACITANCE
ac lin 3 1550e6 1600e6
let gain = mag((v(out_p) - v(out_n))/(v(d_p) - v(d_n)))
let mixer_gain = mag((v(mg_p) - v(mg_n))/(v(d_p) - v(d_n)))
let input_admittance = ((v(drive_p) - v(d_p))/50)/v(d_p)
let input_cap_fvec = 1e15*imag(input_admittance)/(2*pi*frequency)
let gain_dbvec = db(gain)
let mixer_gain_dbvec = db(mixer_gain)
let buffer_gain_db = 1e99
let mixer_gain_db = 1e99
let input_cap_ff = 1e99
meas ac buffer_gain_db find gain_dbvec at=1575e6
meas ac mixer_gain_db find mixer_gain_dbvec at=1575e6
meas ac input_cap_ff find input_cap_fvec at=1575e6
if buffer_gain_db = 1e99 | mixer_gain_db = 1e99 | input_cap_ff = 1e99
  echo "error: an ac measurement failed"
  let errors = errors + 1
end
echo "buffer_gain_db = $&buffer_gain_db mixer_gain_db = $&mixer_gain_db input_cap_ff = $&input_cap_ff"

if errors > 0
  quit 1
end
quit 0
.endc

.end
