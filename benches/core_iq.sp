* --------------------------------------------------------------------------------------------------
* core_iq.sp: the drawn core alone, in unity gain at 1.65 V: its supply current at rest
* --------------------------------------------------------------------------------------------------
* No trim DAC: trima and trimb carry no trim current (code 16 sinks equal currents from both).
.include ../cells/sapdrive_core.spice
.param vdd=3.3

* ---- supply, bias, enable ------------------------------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}                                         $ bench bias: own source, excluded
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    en    0      {vdd}
Vin    inp   0      1.65

* ---- core, fb on out, 150 pF ---------------------------------------------------------------------
Xcore  vdd vss ibias inp out out en vbt trima trimb  sapdrive_core
Cl     out   0      150p

* ---- a transient, not an op (no transient-op fallback) -------------------------------------------
.control
save v(out) v(inp) i(Vdd) v(xcore.gp) v(xcore.gn)
tran 20n 60u 0 20n
wrdata core_iq.dat v(out) v(inp) i(Vdd) v(xcore.gp) v(xcore.gn)
.endc
.end
