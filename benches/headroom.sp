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
  print @m.xcore.xin.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xin.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xin.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xin.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xin.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xin.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xin.xmnda.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xin.xmnda.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xin.xmnda.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xin.xmndb.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xin.xmndb.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xin.xmndb.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xin.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xin.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xin.xmncb.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xsel.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xsel.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xsel.xmsa.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xsel.xmwua.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xsel.xmwua.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xsel.xmwua.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xsel.xmwda.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xsel.xmwda.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xsel.xmwda.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xin.xmtn.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xin.xmtn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xin.xmtn.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xout.xmfcn.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcore.xout.xmfcn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcore.xout.xmfcn.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xcore.xin.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmpl1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmpl1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmpl1.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmpl2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmpl2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmpl2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmpdb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmpdb.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmpdb.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xsel.xmsb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xsel.xmsb.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xsel.xmsb.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xsel.xmwub.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xsel.xmwub.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xsel.xmwub.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xsel.xmwdb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xsel.xmwdb.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xsel.xmwdb.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xin.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xin.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xin.xmtp.msky130_fd_pr__pfet_g5v0d10v5[id]
  print @m.xcore.xout.xmfcp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcore.xout.xmfcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcore.xout.xmfcp.msky130_fd_pr__pfet_g5v0d10v5[id]
  let k = k + 1
end
.endc
.end
