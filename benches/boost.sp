* --------------------------------------------------------------------------------------------------
* boost.sp: the boosted pin current at a large error, pin held at 1.5 V, inp 2.7 V then 0.3 V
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

* ---- input 1.2 V above the pin, then 1.2 V below; the pin held (no dV/dt: the static level) ------
Vin    inp   0      2.7
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Vpin   out   0      1.5

* ---- two operating points (the post voids a transient-op fallback) -------------------------------
.control
op
let iup = i(Vpin)
print iup
alter vin dc = 0.3
op
let idn = -i(Vpin)
print idn
.endc
.end
