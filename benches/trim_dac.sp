* --------------------------------------------------------------------------------------------------
* trim_dac.sp: the trim DAC alone, every code: the currents it sinks from trima and trimb
* --------------------------------------------------------------------------------------------------
* trima and trimb held at vdd - 1 V (the core holds them at 2.33 V at tt, 3.3 V: its PMOS load
* diodes); vbt from a diode like the core's MB5 fed 0.15 uA, as MB4 feeds it. One DC sweep of the
* code (0 to 31, t4 the MSB); each bit's level from the code by floor(), 0.5 off the integers.
.include ../cells/sapdrive_trim.spice
.param vdd=3.3

* ---- supply, trim reference, held summing nodes --------------------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Ibt    vdd   vbt    0.15u                                         $ MB4's 0.15 uA
XMB5   vbt   vbt    vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=3.8  ad=0.58  as=0.58  pd=4.58  ps=4.58
Vta    trima 0      {vdd-1}
Vtb    trimb 0      {vdd-1}

* ---- the code: one source, five bit levels at 0 or vdd -------------------------------------------
Vcode  code  0      0
Bt4    t4    0      V = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bt3    t3    0      V = v(vdd) * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
Bt2    t2    0      V = v(vdd) * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
Bt1    t1    0      V = v(vdd) * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
Bt0    t0    0      V = v(vdd) * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))

Xtrim  vdd vss vbt t4 t3 t2 t1 t0 trima trimb  sapdrive_trim

.control
dc Vcode 0 31 1
let ia = -i(Vta)
let ib = -i(Vtb)
let vb = v(vbt)
let b4 = v(t4)
let b0 = v(t0)
wrdata trim_dac.dat ia ib vb b4 b0
let vd = v(vdd)[0]
print vd
.endc
.end
