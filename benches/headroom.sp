headroom: Vds - Vdsat of every saturated device, settled after enable
.include benches/board.spice
.include spice/lofnoise_lna.spice

* SOURCE
rsrc_p port_p 0 50
rsrc_n port_n 0 50

* The tester holds isense at vdd so that MS and its cascode are biased too, and bc 7 turns on
* every DAC group.
.param mc=8 bc=7 en0=0 ten=20n vsense={vdd}

.control
set num_threads=1
save @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xm2p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xm2n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmbc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmbc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmcr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmcr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xms.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xms.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmsc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmsc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xdf.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xdf.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xd0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xd0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xd1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xd1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xd2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xd2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xd01.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xd01.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xd02.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xd02.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xd12.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xd12.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xpc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xpc.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xpv.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xpv.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmv.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmv.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuffer.xfp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuffer.xfp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuffer.xfn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuffer.xfn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuffer.xtp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuffer.xtp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuffer.xtn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuffer.xtn.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 2.02u 0 2n
let n = length(time) - 1
let m_core_m1p = 1e3*(abs(@m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_m1n = 1e3*(abs(@m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_m2p = 1e3*(abs(@m.xdut.xcore.xm2p.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xm2p.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_m2n = 1e3*(abs(@m.xdut.xcore.xm2n.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xm2n.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_mb = 1e3*(abs(@m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_mbc = 1e3*(abs(@m.xdut.xcore.xmbc.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xmbc.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_mcr = 1e3*(abs(@m.xdut.xcore.xmcr.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xmcr.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_ms = 1e3*(abs(@m.xdut.xcore.xms.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xms.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_core_msc = 1e3*(abs(@m.xdut.xcore.xmsc.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xcore.xmsc.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_bias_mr = 1e3*(abs(@m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_bias_mrc = 1e3*(abs(@m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_bias_mn = 1e3*(abs(@m.xdut.xbias.xmn.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbias.xmn.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_bias_mnc = 1e3*(abs(@m.xdut.xbias.xmnc.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbias.xmnc.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_bias_mp = 1e3*(abs(@m.xdut.xbias.xmp.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xmp.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_df = 1e3*(abs(@m.xdut.xbias.xdf.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xdf.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_d0 = 1e3*(abs(@m.xdut.xbias.xd0.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xd0.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_d1 = 1e3*(abs(@m.xdut.xbias.xd1.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xd1.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_d2 = 1e3*(abs(@m.xdut.xbias.xd2.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xd2.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_d01 = 1e3*(abs(@m.xdut.xbias.xd01.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xd01.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_d02 = 1e3*(abs(@m.xdut.xbias.xd02.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xd02.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_d12 = 1e3*(abs(@m.xdut.xbias.xd12.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xd12.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_pc = 1e3*(abs(@m.xdut.xbias.xpc.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xpc.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_pv = 1e3*(abs(@m.xdut.xbias.xpv.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xdut.xbias.xpv.msky130_fd_pr__pfet_01v8[vdsat][n]))
let m_bias_mv = 1e3*(abs(@m.xdut.xbias.xmv.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbias.xmv.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_buffer_fp = 1e3*(abs(@m.xdut.xbuffer.xfp.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbuffer.xfp.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_buffer_fn = 1e3*(abs(@m.xdut.xbuffer.xfn.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbuffer.xfn.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_buffer_tp = 1e3*(abs(@m.xdut.xbuffer.xtp.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbuffer.xtp.msky130_fd_pr__nfet_01v8[vdsat][n]))
let m_buffer_tn = 1e3*(abs(@m.xdut.xbuffer.xtn.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xdut.xbuffer.xtn.msky130_fd_pr__nfet_01v8[vdsat][n]))
let all_margins = vector(28)
let all_margins[0] = m_core_m1p
let all_margins[1] = m_core_m1n
let all_margins[2] = m_core_m2p
let all_margins[3] = m_core_m2n
let all_margins[4] = m_core_mb
let all_margins[5] = m_core_mbc
let all_margins[6] = m_core_mcr
let all_margins[7] = m_core_ms
let all_margins[8] = m_core_msc
let all_margins[9] = m_bias_mr
let all_margins[10] = m_bias_mrc
let all_margins[11] = m_bias_mn
let all_margins[12] = m_bias_mnc
let all_margins[13] = m_bias_mp
let all_margins[14] = m_bias_df
let all_margins[15] = m_bias_d0
let all_margins[16] = m_bias_d1
let all_margins[17] = m_bias_d2
let all_margins[18] = m_bias_d01
let all_margins[19] = m_bias_d02
let all_margins[20] = m_bias_d12
let all_margins[21] = m_bias_pc
let all_margins[22] = m_bias_pv
let all_margins[23] = m_bias_mv
let all_margins[24] = m_buffer_fp
let all_margins[25] = m_buffer_fn
let all_margins[26] = m_buffer_tp
let all_margins[27] = m_buffer_tn
let vds_margin_mv = vecmin(all_margins)
echo "vds_margin_mv = $&vds_margin_mv"
echo "core_m1p_margin_mv = $&m_core_m1p"
echo "core_m1n_margin_mv = $&m_core_m1n"
echo "core_m2p_margin_mv = $&m_core_m2p"
echo "core_m2n_margin_mv = $&m_core_m2n"
echo "core_mb_margin_mv = $&m_core_mb"
echo "core_mbc_margin_mv = $&m_core_mbc"
echo "core_mcr_margin_mv = $&m_core_mcr"
echo "core_ms_margin_mv = $&m_core_ms"
echo "core_msc_margin_mv = $&m_core_msc"
echo "bias_mr_margin_mv = $&m_bias_mr"
echo "bias_mrc_margin_mv = $&m_bias_mrc"
echo "bias_mn_margin_mv = $&m_bias_mn"
echo "bias_mnc_margin_mv = $&m_bias_mnc"
echo "bias_mp_margin_mv = $&m_bias_mp"
echo "bias_df_margin_mv = $&m_bias_df"
echo "bias_d0_margin_mv = $&m_bias_d0"
echo "bias_d1_margin_mv = $&m_bias_d1"
echo "bias_d2_margin_mv = $&m_bias_d2"
echo "bias_d01_margin_mv = $&m_bias_d01"
echo "bias_d02_margin_mv = $&m_bias_d02"
echo "bias_d12_margin_mv = $&m_bias_d12"
echo "bias_pc_margin_mv = $&m_bias_pc"
echo "bias_pv_margin_mv = $&m_bias_pv"
echo "bias_mv_margin_mv = $&m_bias_mv"
echo "buffer_fp_margin_mv = $&m_buffer_fp"
echo "buffer_fn_margin_mv = $&m_buffer_fn"
echo "buffer_tp_margin_mv = $&m_buffer_tp"
echo "buffer_tn_margin_mv = $&m_buffer_tn"
.endc
.end
