* --------------------------------------------------------------------------------------------------
* quiescent.sp: supply current at rest, inputs 0.3, 1.65, 2.7 V; ownoff = 1: pin at its own offset
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3  ownoff=0
.csparam deck_ownoff={ownoff}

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

* ---- input: three 60 us levels, the last 20 us of each read --------------------------------------
Vin    inq   0      PWL(0 0.3 60u 0.3 {60u+1u} 1.65 120u 1.65 {120u+1u} 2.7 180u 2.7)
Vlev   inp   inq    0                                             $ 0, 1.35, 2.4 V in the own-offset ops

* ---- macro and load ------------------------------------------------------------------------------
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      1n

* ---- a transient, not an op (no transient-op fallback) -------------------------------------------
.control
print deck_ownoff
save v(out) v(inp) i(Vdd) v(xdut.xcore.gp) v(xdut.xcore.gn)
* ---- ownoff = 1: the sample's own DC offset at each level, which the pin then tracks --------------
if deck_ownoff > 0.5
  op
  let ownoff_030 = v(out) - v(inp)
  print ownoff_030
  alter vlev dc = 1.35
  op
  let ownoff_165 = v(out) - v(inp)
  print ownoff_165
  alter vlev dc = 2.4
  op
  let ownoff_270 = v(out) - v(inp)
  print ownoff_270
  alter vlev dc = 0
end
tran 20n 180u 0 20n
wrdata quiescent.dat v(out) v(inp) i(Vdd) v(xdut.xcore.gp) v(xdut.xcore.gn)
.endc
.end
