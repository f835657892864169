* powerdown: en low; the pin held by a source at 0.3, 1.65 and 2.7 V in turn (20 us each), input at
* 1.65 V, trim code 16. A transient, read over the last 10 us of each level. The post script
* (powerdown_post.py) prints I(vdd) + I(ibias) (the bench bias is part of it here), and also the
* current through the pin's source: the pin must be high-impedance, so no ipd_na is printed if
* that current exceeds 20 nA at any level (review case 3: a half-clamped gate would pull the pin
* through MON or MOP without showing in the supply current).
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vb 0 {vdd}
Bib vb ibias I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))
Ven en 0 0
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vin inp 0 1.65
Xdut vdd vss ibias inp out en t4 t3 t2 t1 t0 sapdrive
Vpin out 0 PWL(0 0.3 20u 0.3 {20u+1u} 1.65 40u 1.65 {40u+1u} 2.7 60u 2.7)
.control
save i(Vdd) i(Vbias) i(Vpin)
tran 50n 60u 0 50n
wrdata powerdown.dat i(Vdd) i(Vbias) i(Vpin)
.endc
.end
