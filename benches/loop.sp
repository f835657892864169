* loop: open-loop gain of sapdrive, broken at the feedback input with its DC operating point held
* The core and the trim DAC are wired here, not through the macro, whose fb is joined to out
* (design review, finding R5). A 1 GH inductor closes the loop at DC only, and a 1 GF capacitor
* couples the AC source into fb; the source's DC value is {vout}, so that even a fallback
* transient operating point leaves fb at the output level (finding R7). The loop gain is
* T = -v(out)/v(fb); the post script (loop_post.py) gives pm_deg from it, and no figure unless
* the operating point is right: v(out) - v(fb) and v(out) - v(inp) small, gp and gn off their rails.
* Design-check cases (finding R4): iload is a DC current drawn from the pin (positive: out of the
* pin into ground, so the pull-up carries it), 0 for the locked row.
.include ../cells/sapdrive_core.spice
.include ../cells/sapdrive_trim.spice
.param vdd=3.3 cload=150p vout=1.65 iload=0
Vdd vdd 0 {vdd}
Vss vss 0 0
* the bench bias: 1 uA into ibias, with compliance up to vdd
Bib vdd ibias I=1u*(1-exp(-max(v(vdd)-v(ibias),0)/0.05))
Ven en 0 {vdd}
* trim code 16: the DAC's differential current is zero
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vin inp 0 {vout}
Xcore vdd vss ibias inp fb out en vbt trima trimb sapdrive_core
Xtrim vdd vss vbt t4 t3 t2 t1 t0 trima trimb sapdrive_trim
* the break: closed at DC, open above a fraction of a hertz (the L-C resonance is near 0.16 nHz)
Lbrk out fb 1G
Cinj fb src 1G
Vsrc src 0 DC {vout} AC 1
Cl out 0 {cload}
Iload out 0 DC {iload}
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
