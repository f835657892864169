* --------------------------------------------------------------------------------------------------
* wake.sp: from en rising, pin at 0 V, to 1.65 V
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3  cload=1n

* ---- supply, bias, enable at 10 us, trim code 16 -------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}                                         $ bench bias: own source, excluded
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    en    0      PWL(0 0 10u 0 {10u+20n} {vdd})
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- input, macro, load --------------------------------------------------------------------------
Vin    inp   0      1.65
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      {cload}

* ---- pin held at 0 V until en rises: 1 Ohm, then 1 TOhm ------------------------------------------
Vhold  hc    0      PWL(0 1 10u 1 {10u+20n} 0)
Shold  out   0      hc 0  hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e12

* ---- 80 us window (>= 2 x the 30 us limit) -------------------------------------------------------
.control
save v(out) v(inp)
tran 10n 90u 0 10n
wrdata wake.dat v(out) v(inp)
.endc
.end
