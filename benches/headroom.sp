* --------------------------------------------------------------------------------------------------
* headroom.sp: block run (R2): boosted-path saturation margins
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.param vdd=3.3  vin=2.7  dir=1

* ---- supply, bias, enable, trim code 16 ----------------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}                                         $ bench bias: own source, excluded
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    en    0      {vdd}
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- full error: fb at the far rail from inp; pin held at inp ------------------------------------
Vin    inp   0      {vin}
Vfb    fb    0      {dir > 0 ? 0.3 : 2.7}                         $ dir = 1 up, -1 down
Vout   out   0      {vin}
Xcore  vdd vss ibias inp fb out en vbt trima trimb  sapdrive_core
Xtrim  vdd vss vbt t4 t3 t2 t1 t0 trima trimb       sapdrive_trim

* ---- extra tail current (the boost), swept 0-20 uA below -----------------------------------------
Ibn    xcore.ibn  0          0
Ibp    0          xcore.ibp  0

* ---- five points: VDS, Vdsat, Id of the boosted path ---------------------------------------------
.control
let k = 0
while k < 5
  let iextra = k * 5u
  alter Ibn dc = iextra
  alter Ibp dc = iextra
  op
  echo "point $&k"
  print iextra
  print @m.xcore.xn_ibn_inp_trima_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_ibn_inp_trima_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_ibn_inp_trima_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_ibn_fb_trimb_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_ibn_fb_trimb_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_ibn_fb_trimb_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_na_na_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_na_na_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_na_na_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_nb_nb_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_nb_nb_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_nb_nb_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_pb_nb_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_pb_nb_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_pb_nb_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_vss_na_xsel_r_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_vss_na_xsel_r_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_vss_na_xsel_r_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_gpw_na_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_gpw_na_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_gpw_na_vss_10_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_gnw_na_vss_7p25_2p5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_gnw_na_vss_7p25_2p5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_gnw_na_vss_7p25_2p5.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_ibn_vbn_vss_1p5_4.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_ibn_vbn_vss_1p5_4.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_ibn_vbn_vss_1p5_4.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_ibn_xout_fu_vss_4_1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_ibn_xout_fu_vss_4_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_ibn_xout_fu_vss_4_1.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xn_ibn_xout_bd_vss_0p42_1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xn_ibn_xout_bd_vss_0p42_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xn_ibn_xout_bd_vss_0p42_1.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xp_ibp_inp_nb_7p5_5.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_ibp_inp_nb_7p5_5.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_ibp_inp_nb_7p5_5.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_ibp_fb_na_7p5_5.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_ibp_fb_na_7p5_5.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_ibp_fb_na_7p5_5.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_trima_trima_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_trima_trima_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_trima_trima_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_trimb_trimb_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_trimb_trimb_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_trimb_trimb_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_na_trima_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_na_trima_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_na_trima_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_nb_trimb_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_nb_trimb_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_nb_trimb_vdd_10_2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_pb_pb_vdd_5_3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_pb_pb_vdd_5_3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_pb_pb_vdd_5_3.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_vdd_pb_xsel_c_5_3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_vdd_pb_xsel_c_5_3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_vdd_pb_xsel_c_5_3.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_gpw_pb_vdd_7_3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_gpw_pb_vdd_7_3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_gpw_pb_vdd_7_3.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_gnw_pb_vdd_5_3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_gnw_pb_vdd_5_3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_gnw_pb_vdd_5_3.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_ibp_vbp_vdd_4_4.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_ibp_vbp_vdd_4_4.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_ibp_vbp_vdd_4_4.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_ibp_xout_fd_vdd_4_1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_ibp_xout_fd_vdd_4_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_ibp_xout_fd_vdd_4_1.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xp_ibp_xout_bu_vdd_0p42_1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xp_ibp_xout_bu_vdd_0p42_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xp_ibp_xout_bu_vdd_0p42_1.msky130_fd_pr__pfet_g5v0d10v5[id]
  let k = k + 1
end
.endc
.end
