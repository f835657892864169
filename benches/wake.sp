* --------------------------------------------------------------------------------------------------
* wake.sp: from en rising, pin at 0 V, to vin
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3  cload=1n  vin=1.65  ownoff=0
.csparam deck_vin={vin}
.csparam deck_ownoff={ownoff}
.csparam deck_vdd={vdd}

* ---- supply, bias, enable at 10 us, trim code 16 -------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}                                         $ bench bias: own source, excluded
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    enp   0      PWL(0 0 10u 0 {10u+20n} {vdd})
Venop  en    enp    0                                             $ vdd in the own-offset op
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- input, macro, load --------------------------------------------------------------------------
Vin    inp   0      {vin}
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      {cload}

* ---- pin held at 0 V until en rises: 1 Ohm, then 1 TOhm ------------------------------------------
Vhold  hcp   0      PWL(0 1 10u 1 {10u+20n} 0)
Vholdop hc   hcp    0                                             $ -1 in the own-offset op: released
Shold  out   0      hc 0  hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e12

.control
print deck_vin
print deck_ownoff
save v(out) v(inp)
* ---- ownoff = 1: the sample's own DC offset at vin, en high, pin released ------------------------
if deck_ownoff > 0.5
  alter venop dc = $&deck_vdd
  alter vholdop dc = -1
  op
  let ownoff_in = v(out) - v(inp)
  print ownoff_in
  alter venop dc = 0
  alter vholdop dc = 0
end
* ---- 80 us window (>= 2 x the 30 us limit) -------------------------------------------------------
tran 10n 90u 0 10n
wrdata wake.dat v(out) v(inp)
.endc
.end
