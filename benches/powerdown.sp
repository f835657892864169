* --------------------------------------------------------------------------------------------------
* powerdown.sp: supply current and pin leakage with en low
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3

* ---- supply, bias (counted here), en low, trim code 16 -------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    en    0      0
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- input, macro --------------------------------------------------------------------------------
Vin    inp   0      1.65
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive

* ---- pin held at 0.3, 1.65, 2.7 V, 20 us each; the last 10 us read -------------------------------
Vpin   out   0      PWL(0 0.3 20u 0.3 {20u+1u} 1.65 40u 1.65 {40u+1u} 2.7 60u 2.7)

.control
save i(Vdd) i(Vbias) i(Vpin)
tran 50n 60u 0 50n
wrdata powerdown.dat i(Vdd) i(Vbias) i(Vpin)
.endc
.end
