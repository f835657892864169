* quiescent: supply current at rest with the input at 0.3, 1.65 and 2.7 V (trim code 16, 1 nF).
* A transient (not an operating point, which ngspice may reach only by its transient fallback): each
* level is held 60 us and the last 20 us of it are read. The post script (quiescent_post.py) averages
* I(vdd), the bench bias excluded (it has its own source), and gives no figure unless the pin tracks
* the input within 5 mV, moves less than 1 mV peak to peak, and gp and gn sit 0.3 V or more off their
* rails (finding R6).
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vb 0 {vdd}
Bib vb ibias I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))
Ven en 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vin inp 0 PWL(0 0.3 60u 0.3 {60u+1u} 1.65 120u 1.65 {120u+1u} 2.7 180u 2.7)
Xdut vdd vss ibias inp out en t4 t3 t2 t1 t0 sapdrive
Cl out 0 1n
.control
save v(out) v(inp) i(Vdd) v(xdut.xcore.gp) v(xdut.xcore.gn)
tran 20n 180u 0 20n
wrdata quiescent.dat v(out) v(inp) i(Vdd) v(xdut.xcore.gp) v(xdut.xcore.gn)
.endc
.end
