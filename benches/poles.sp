* --------------------------------------------------------------------------------------------------
* poles.sp: block run (R1, R3): G_m, node R, C, poles
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.param vdd=3.3  vout=1.65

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

* ---- core and DAC, loop opened as in the loop bench ----------------------------------------------
Vin    inp   0      DC {vout} AC 1                                $ 1 V AC for G_m
Xcore  vdd vss ibias inp fb out en vbt trima trimb  sapdrive_core
Xtrim  vdd vss vbt t4 t3 t2 t1 t0 trima trimb       sapdrive_trim
Lb     out   fb     1G
Cb     fb    fbs    1G
Vfb    fbs   0      DC {vout}

* ---- pin at AC ground; Vm reads the pin current --------------------------------------------------
Vm     out   outc   0
Cbig   outc  0      1

* ---- 1 A AC into one node at a time, by alter ----------------------------------------------------
Igp    0     xcore.gp      DC 0 AC 0
Ign    0     xcore.gn      DC 0 AC 0
Ina    0     xcore.na      DC 0 AC 0
Inb    0     xcore.nb      DC 0 AC 0
Ipb    0     xcore.pb      DC 0 AC 0
Ixa    0     trima         DC 0 AC 0     $ xa: the trim DAC sinks here
Ixb    0     trimb         DC 0 AC 0     $ xb

* ---- G_m, then each node's impedance -------------------------------------------------------------
.control
op
print v(out)-v(inp) v(out)-v(fb) v(xcore.gp) v(xcore.gn)
ac dec 20 10 1g
wrdata poles_gm i(Vm)
alter Vin ac = 0
foreach n gp gn na nb pb xa xb
  alter I$n ac = 1
  ac dec 20 10 1g
  wrdata poles_$n v(xcore.gp) v(xcore.gn) v(xcore.na) v(xcore.nb) v(xcore.pb) v(trima) v(trimb)
  alter I$n ac = 0
end
.endc
.end
