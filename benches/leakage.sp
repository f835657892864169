* --------------------------------------------------------------------------------------------------
* leakage.sp: the powered-down pin's current against pin voltage (finding R18; block run, no row)
* --------------------------------------------------------------------------------------------------
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.include ../cells/sapdrive.spice
.param vdd=3.3  gmin=1e-12
.param vtop={min(3.3, vdd)}
.csparam deck_vtop={vtop}
.csparam deck_gmin={gmin}

* ---- supply, bias, en low, trim code 16 (as powerdown.sp) ----------------------------------------
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))     $ 1 uA, compliance to vdd
Ven    en    0      0
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0

* ---- input, macro --------------------------------------------------------------------------------
Vin    inp   0      1.65
Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive

* ---- pin held by a DC source: one operating point a level, the steady state of a held pin --------
* gmin: ngspice's conductance across every junction (1e-12 S, times each device's m, as in every
* other bench); 1e-15 leaves the devices' own leakage.
Vpin   out   0      0

.control
print deck_vtop
print deck_gmin
option gmin=$&deck_gmin
alter vpin dc = 0
op
let ipin_0 = -i(vpin)
print ipin_0
alter vpin dc = 0.3
op
let ipin_0p3 = -i(vpin)
print ipin_0p3
alter vpin dc = 1.65
op
let ipin_1p65 = -i(vpin)
print ipin_1p65
alter vpin dc = 2.7
op
let ipin_2p7 = -i(vpin)
print ipin_2p7
alter vpin dc = $&deck_vtop
op
let ipin_top = -i(vpin)
print ipin_top
.endc
.end
