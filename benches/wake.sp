* wake: en rises at 10 us with the pin held at 0 V until then (a switch that opens at en), the input
* at 1.65 V, 1 nF, trim code 16; an 80 us window (>= 2 x the 30 us limit). The post script
* (wake_post.py) takes the last exit from +-3 mV of the input, and prints the overshoot.
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3 cload=1n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vb 0 {vdd}
Bib vb ibias I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))
Ven en 0 PWL(0 0 10u 0 {10u+20n} {vdd})
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vin inp 0 1.65
Xdut vdd vss ibias inp out en t4 t3 t2 t1 t0 sapdrive
Cl out 0 {cload}
* the hold: closed (1 Ohm) before en rises, open (1 TOhm) from then on
Vhold hc 0 PWL(0 1 10u 1 {10u+20n} 0)
Shold out 0 hc 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e12
.control
save v(out) v(inp)
tran 10n 90u 0 10n
wrdata wake.dat v(out) v(inp)
.endc
.end
