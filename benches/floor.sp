* --------------------------------------------------------------------------------------------------
* floor.sp: rest currents of MOP1 and MON1 at 1.65 V
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3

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

* ---- input, macro at rest, no load ---------------------------------------------------------------
Vin    inp   0      1.65
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive

* ---- one operating point (the post voids a transient-op fallback) --------------------------------
* MOP1 and MON1 by the names that layout/merge_units.py gives the extracted units
.control
save all @m.xdut.xcore.xp_out_gp_vdd_0p42_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xn_out_gn_vss_0p42_1.msky130_fd_pr__nfet_g5v0d10v5[id]
op
print @m.xdut.xcore.xp_out_gp_vdd_0p42_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xn_out_gn_vss_0p42_1.msky130_fd_pr__nfet_g5v0d10v5[id]
print v(out)-v(inp)
.endc
.end
