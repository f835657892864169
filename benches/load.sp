* --------------------------------------------------------------------------------------------------
* load.sp: the pin holding vin under a DC load step
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3  cload=1n  vin=1.65  iload=20u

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

* ---- input held at vin through 1 kOhm ------------------------------------------------------------
Vsrc   src   0      {vin}
Rin    src   inp    1k

* ---- macro, load capacitor, load current (> 0: out of the pin) -----------------------------------
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive
Cl     out   0      {cload}
Iload  out   0      PWL(0 0 10u 0 {10u+20n} {iload})              $ 0 -> iload at 10 us, 20 ns edge

.control
save v(out) v(inp)
tran 5n 100u 0 5n
wrdata load.dat v(out) v(inp)
.endc
.end
