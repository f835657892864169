* --------------------------------------------------------------------------------------------------
* macro_iq.sp: the macro sapdrive (core and trim DAC as drawn), unity gain at 1.65 V: supply at rest
* --------------------------------------------------------------------------------------------------
* Code 16 (t4 high), the DAC's centre: its 16 units and the constant unit split equally between
* trima and trimb. fb is joined to out inside the macro.
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3

* ---- supply, bias, enable, code ------------------------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}                                         $ bench bias: own source, excluded
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    en    0      {vdd}
Vin    inp   0      1.65
Vt4    t4    0      {vdd}                                         $ code 16
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- macro, 150 pF -------------------------------------------------------------------------------
Xm     vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      150p

* ---- a transient, not an op (no transient-op fallback) -------------------------------------------
.control
save v(out) v(inp) i(Vdd)
tran 20n 60u 0 20n
wrdata macro_iq.dat v(out) v(inp) i(Vdd)
.endc
.end
