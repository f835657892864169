* --------------------------------------------------------------------------------------------------
* quiescent.sp: supply current at rest, inputs 0.3, 1.65, 2.7 V
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3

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
Vin    inp   0      PWL(0 0.3 60u 0.3 {60u+1u} 1.65 120u 1.65 {120u+1u} 2.7 180u 2.7)

* ---- macro and load ------------------------------------------------------------------------------
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      1n

* ---- a transient, not an op (no transient-op fallback) -------------------------------------------
.control
save v(out) v(inp) i(Vdd) v(xdut.xcore.gp) v(xdut.xcore.gn)
tran 20n 180u 0 20n
wrdata quiescent.dat v(out) v(inp) i(Vdd) v(xdut.xcore.gp) v(xdut.xcore.gn)
.endc
.end
