* --------------------------------------------------------------------------------------------------
* loop.sp: open-loop gain, broken at fb, DC point held
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.param vdd=3.3  cload=150p  vout=1.65  iload=0

* ---- supply, bias, enable, trim code 16 ----------------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Bib    vdd   ibias  I=1u*(1-exp(-max(v(vdd)-v(ibias),0)/0.05))    $ 1 uA, compliance to vdd
Ven    en    0      {vdd}
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- core and DAC wired here, fb separate (finding R5) -------------------------------------------
Vin    inp   0      {vout}
Xcore  vdd vss ibias inp fb out en vbt trima trimb  sapdrive_core
Xtrim  vdd vss vbt t4 t3 t2 t1 t0 trima trimb       sapdrive_trim

* ---- the break: closed at DC, open above a fraction of a hertz -----------------------------------
Lbrk   out   fb     1G
Cinj   fb    src    1G
Vsrc   src   0      DC {vout} AC 1                                $ DC at vout (finding R7)

* ---- load; iload > 0 draws out of the pin (finding R4) -------------------------------------------
Cl     out   0      {cload}
Iload  out   0      DC {iload}

* ---- operating point, bounded by the post; then T = -v(out)/v(fb) --------------------------------
.control
op
let op_out_fb = v(out) - v(fb)
let op_out_inp = v(out) - v(inp)
let op_gp = v(xcore.gp)
let op_gn = v(xcore.gn)
let op_gpw = v(xcore.gpw)
let op_gnw = v(xcore.gnw)
let op_vdd = v(vdd)
print op_out_fb
print op_out_inp
print op_gp
print op_gn
print op_gpw
print op_gnw
print op_vdd
save v(out) v(fb)
ac dec 40 1 100meg
wrdata loop.dat v(out) v(fb)
.endc
.end
