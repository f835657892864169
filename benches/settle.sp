* settle: 0.3 -> 2.7 -> 0.3 V steps into {cload} through 1 kOhm, 20 ns edges, trim code 16.
* Each edge gets a 60 us window (>= 2 x the 25 us limit). The post script (settle_post.py) takes the
* settling time as the last exit from +-3 mV of the final value, and gives no figure unless the pin
* ends still, within 5 mV of the input, having crossed half of the step (finding R6).
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3 cload=1n
.param tw=60u
Vdd vdd 0 {vdd}
Vss vss 0 0
* the bench bias: 1 uA into ibias with compliance up to vdd, from its own source (excluded)
Vbias vb 0 {vdd}
Bib vb ibias I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))
Ven en 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vsrc src 0 PWL(0 0.3 5u 0.3 {5u+20n} 2.7 {5u+tw} 2.7 {5u+tw+20n} 0.3 {5u+2*tw} 0.3)
Rin src inp 1k
Xdut vdd vss ibias inp out en t4 t3 t2 t1 t0 sapdrive
Cl out 0 {cload}
.control
save v(out) v(inp) i(Vdd)
tran 5n 125u 0 5n
wrdata settle.dat v(out) v(inp) i(Vdd)
.endc
.end
