* floor: the output devices' rest currents (review case 1: mismatch of the selector copies against
* the 25 nA shunts). The macro at rest, input 1.65 V, trim code 16, no load; one operating point.
* The post script (floor_post.py) voids the reading if ngspice reached it by its transient fallback.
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
Vin inp 0 1.65
Xdut vdd vss ibias inp out en t4 t3 t2 t1 t0 sapdrive
.control
save all @m.xdut.xcore.xout.xmop1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xout.xmon1.msky130_fd_pr__nfet_g5v0d10v5[id]
op
print @m.xdut.xcore.xout.xmop1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xout.xmon1.msky130_fd_pr__nfet_g5v0d10v5[id]
print v(out)-v(inp)
.endc
.end
