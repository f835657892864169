* --------------------------------------------------------------------------------------------------
* settle.sp: step response vlo <-> vhi into cload, code 16
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3  cload=1n  vlo=0.3  vhi=2.7  ownoff=0  tw=60u
.csparam deck_vlo={vlo}
.csparam deck_vhi={vhi}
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

* ---- input: vlo -> vhi at 5 us, back at 5 us + tw; 20 ns edges, 1 kOhm ---------------------------
Vsrc   srcp  0      PWL(0 {vlo} 5u {vlo} {5u+20n} {vhi} {5u+tw} {vhi}
+                   {5u+tw+20n} {vlo} {5u+2*tw} {vlo})
Vstep  src   srcp   0                                             $ vhi - vlo in the own-offset op
Rin    src   inp    1k

* ---- macro and load ------------------------------------------------------------------------------
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      {cload}

.control
print deck_vlo
print deck_vhi
print deck_ownoff
save v(out) v(inp) i(Vdd)
* ---- ownoff = 1: the sample's own DC offset at vlo and vhi ---------------------------------------
if deck_ownoff > 0.5
  op
  let ownoff_lo = v(out) - v(inp)
  print ownoff_lo
  alter vstep dc = $&deck_vhi - $&deck_vlo
  op
  let ownoff_hi = v(out) - v(inp)
  print ownoff_hi
  alter vstep dc = 0
end
* ---- the step ------------------------------------------------------------------------------------
tran 5n 125u 0 5n
wrdata settle.dat v(out) v(inp) i(Vdd)
.endc
.end
