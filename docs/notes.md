# sapdrive: design notes

Design failures met while building the first cut (issue 2), reworking its output stage (issue 6),
drawing the core (issue 7), building the model (issue 8), reworking the tail boost (issue 13),
drawing the trim DAC (issue 14) and bringing the trim step near 1 mV (issue 20), each with its cause
and fix, the figures still missed, and the figures of the block runs. Every figure names the run
that made it: `signoff sim` or `signoff run` of `signoff/sapdrive.toml`, on the schematic until
issue 7 and on the extracted core from then on, 2026-12-24 and 2026-12-25 UTC.

## Design failures of the first cut (issue 2)

### 1. Capped gate nodes on one output pair: a large-signal limit cycle (attempt 1 of settling)
The plan's first form: one output pair (MOP 40/0.5, MON 12/0.5) whose gates are gain nodes with a
capped rest shunt (cascoded 1:20 replica, cap 3 x the rest current), and a 1:95 boost replica.
Run: settle at tt, 1 nF (`signoff sim ... settle --corner tt --at cload=1n`). The pin reached 2.65 V
and then oscillated by about 0.1 V with a period near 100 ns; both gates swung rail to rail and the
supply drew 3 to 4 mA; no figure.
Cause: beyond the cap a gate node is an integrator, and the boosted comparator reverses only once the
error has reversed, so the pin overshoots by (slew rate x gate release time) every half cycle, which
is more than the linear range. Output current that grows exponentially with the gate voltage makes
the loop's crossover frequency grow with the current (finding R4).
Fix: the split output stage that the architecture allows (the dual output stage of the
dynamic-current-feedback paper, without its series resistor): a floor-held pair MOP1/MON1 with plain
diode-replica shunts for the linear loop, and a wide pair MOP2/MON2 driven by current comparators
with a ratio offset, off inside a dead zone of tens of mV, which slews the pin.

### 2. A 0.42 um shunt is no replica of a 16.8 um device
Run: operating point of the macro at tt, 1.65 V (device currents printed from a dev deck). The shunt
MRP (0.42/0.5) carried 50 nA while MOP1 (16.8/0.5) carried 0.38 uA: a ratio of 7.5, not 40.
Cause: the kit's 5 V models give narrow devices a different threshold (narrow-width terms), and in
weak inversion a few tens of mV are a factor of several.
Fix: MOP1 and MON1 are 40 units equal to their shunts (`m=40`).

### 3. DC loop gain too low for the settle bench's 5 mV check
Run: DC sweep of the closed loop, tt. With L = 0.5 output units the error ran from +3.7 mV at 0.3 V to
-9.7 mV at 2.7 V (loop gain about 300), so the settle bench rightly gave no figure at 2.7 V.
Cause: the output resistance of the floor-held units at L = 0.5.
Fix: L = 1 for MOP1, MON1 and their shunts: -0.5, -2.0 and -3.5 mV at 0.3, 1.65 and 2.7 V (tt).
Still above the architecture's 1 mV budget for systematic offset: open.

### 4. A 2:1 comparator offset leaves a limit cycle at 150 pF (attempt 2 of settling)
Run: settle at tt, 150 pF. After the rising edge the pin wandered 2.675-2.77 V for 60 us with the
wide pull-up's gate hovering half on (2.3-2.6 V); no figure.
Cause: the trim DAC takes its 16 units out of the summing diodes, so near a rail (one pair, 1 uA)
the ratio A'/B' reaches 2 at a smaller error than n U_T ln 2: the dead zone shrank to about 20 mV,
less than the pin's run past it.
Fix: a 3:1 ratio offset. Settle at tt then gave 3.8 us (150 pF) and 20.6 us (1 nF).

### 5. The wide pull-down was too weak
Run: settle at tt, 1 nF: the falling edge took 20.6 us; the supply drew only 0.14 mA while MON2
(1/0.5) was fully on.
Cause: the 5 V NMOS gives about 0.15 mA per um at VGS 3.3 V and L 0.5 here, not the 0.3 mA assumed.
Fix: MON2 3/0.5. Settle at tt: 5.5 us (150 pF), 16.1 us (1 nF) (attempt 3 of settling).

### 6. Halving the trim unit slowed the 1 nF settling at the rails
Run: `signoff run` after the trim unit went from 10 to 5 nA (its step had measured 2.1 mV against
the 1 mV target, since gm_in at 1.65 V is about 10 uS, not 21 uS): settle_1n 29.3 us at ss_hot
(limit 25 us), settle_1n_typ 22.4 us at tt.
Cause: the DAC's 16 units come out of the summing diodes; with less taken out, the 3:1 ratio of the
wide comparators is reached at a larger error, so the linear loop has more to settle, and near a
rail it has only one pair: G_m was 140 uS at 0.3 V against 336 uS at 1.65 V.
Fix: the tail switches of the plan (MSWN, MSWP and their mirrors in sapdrive_input): near a rail
the idle pair's tail goes to the active pair, so G_m is 273-336 uS at tt over 0.3-2.7 V (run:
`make blocks`). Settling then met at every corner: 150 pF 2.3-2.9 us, 1 nF 12-21.5 us.

### 7. A 2:1 offset with the tail switches: limit cycles at the fast corners (attempt 4 of settle_1n_typ)
Run: `signoff sim ... settle` at every corner with 2:1 comparators: 1 nF at tt 11.9 us (the stretch
goal met) but no figure at ff_cold and ff_hot, 150 pF: the pin was still moving 100 mV and more at
the window's end. Cause as in note 4: the dead zone is smaller than the pin's run past it when the
fast corners' wide devices slew 150 pF at over 10 V/us. Fix: back to 3:1; the stretch row stays open.

### 8. The boosted path left saturation at 3.0 V (finding R2)
Run: block run `headroom` (below) with the first loads (20/4) and summing diodes (20/5): MN1 at
2.7 V down to -181 mV (ss_cold) and MP2 down to -126 mV (ss_hot) at 20 uA of boost; the boost
mirror outputs (1/1) down to -700 mV.
Cause: the loads' and summing diodes' VGS at 20 uA (W/L 5 and 4) ate the pairs' drain room.
Fix: the same areas at W/L 20 (loads 40/2), 16 (pairs 40/2.5, summing diodes 40/2.5, their copies
at L 2.5) and 10 (boost mirror outputs 10/1). What is left is in the headroom section below.

### 9. One sample of 100 beyond the trim range
Run: `signoff run` after note 8: the trim bench gave no figure at sample 63: code 0 read -0.85 mV
and code 31 -27.3 mV (a pre-trim offset near -14.5 mV, with a 0.85 mV step).
Cause: a 3.5-sigma sample (sigma about 3.8 mV, about twice the plan's estimate) against a range of
+-13 mV about a systematic -2 mV.
Fix: a unit of 7 nA (step 1.0-1.5 mV over the samples, range about +-19 mV): run
`signoff sim ... trim --corner tt`: all 100 samples trimmed, codes 5 to 22, residual at most 2.28 mV.
The spread itself is open (pretrim_sigma, below).

## Design failures of the output-stage rework (issue 6)

Runs below are `signoff sim` of a development copy of `signoff/sapdrive.toml` with three extra
decks (an operating point that prints every device's current, a step that also writes the gate
and summing nodes, and the loop bench at one corner), on the schematic, 2026-12-24; "eval" is the
set: 1 nF full step at ss_hot, 150 pF full and mid step (1.55-1.75 V) at tt and ff_cold, the
quiescent current at tt and the phase margin at tt, 150 pF, 1.65 V with its 30 mismatch samples.
The first cut's failures on review (findings R8 to R13) are in the design review; what follows
are the failures met while reworking it.

### 10. A linear rest loop through the shunt replicas: the overshoot came from the input stage
The first rework (v2) kept one gate node for each output device, fed by A'/2 - B'/2 plus a fixed
current, and wide devices on their own diode nodes with a 1.5:1 ratio offset. Run: settle at tt,
150 pF: 57 mV of overshoot. Cause: on a large step the fb-side nodes of the input stage cut off
(xb with no current, and the trim DAC's sink pulled nb to 0 V), and they took hundreds of ns to
come back, so the wide device kept pushing after the error had closed; gpw turned off slowly.
A Miller capacitor on the gates (v2 + Miller) made it worse: 189 mV. Fix: a keep-alive sink on xa
and xb (50 nA, later 25 nA), and the trim DAC moved from na/nb to xa/xb, where its current is
copied and never pulls a diode node to the rail: overshoot 52 to 13 mV (tt, 150 pF).

### 11. The idle side cut off: the selector law had no floor
Run: settle at tt, 150 pF, mid step: the rising edge overshot by 12 mV and the falling by 28 mV,
with gp at vdd during the fall. Cause: with A'/2 - B'/2 fed straight into the diode, the idle
device's current went to zero under drive. Fix: each gate's diode takes a fixed half, I_f/(2N),
from a long current source, and the signal half through a rectifier cascode from a node that sums
A'/2, B'/2 and a second I_f/(2N): the idle device holds I_f/2 (the selector law) and the active one
grows linearly.

### 12. Wide copies of narrow units are no copies (the kit's width bins)
Run: operating point at tt: the PMOS copies of W = 10 taken from a W = 5 diode carried 7-9 % less
than twice its current, and the systematic offset was +3.6 mV. Cause: the kit's models bin by
width and length, so W/L is no guide across bins (as in note 2). Fix: every ratio device is N units
of one size, written `m=N mult=N` (signoff-notes, "Matching"): offset -0.6 mV. The same trap: a
device longer than 20 um lies outside the model's length bins, so the long current sources are
two devices in series.

### 13. A larger output ratio killed the phase margin (attempt 1 of settle_1n on the rework)
MOP1/MON1 at 330/300 units against 22/10-unit diodes, for more G_m at 1 nF: phase margin 20-33 deg
at tt and ff_cold, 150 pF (loop). Cause: the gate pole falls as the square of the ratio (the
diode's current falls and the gate's capacitance grows with it). Fix: back to 220/200.

### 14. The gn pole at 1.6 x f_u: phase margin 22 deg on mismatch
Run: loop at tt, 150 pF, 1.65 V: 50.1 deg nominal, 21.9-59.1 deg over the 30 samples (pm_mm);
`poles` at tt: gn at 0.49 MHz, 1.6 x f_u, with 1.46 MOhm and 221 fF (MON1 200 units, the diode's
current 34 nA). Fix: MON1 100 units at 1:10 of a 10-unit diode whose fixed half is 47 nA (a single
0.84/20 source): gn at 1.9 MHz, 9.5 x f_u; phase margin 72.3 deg nominal, 62.1-77.3 deg on
mismatch at tt and ff_cold.

### 15. A smaller dead zone turned the wide devices on at rest (attempt 2 of settle_1n)
Ratio offset 1.5 to 1.2: 1 nF at ss_hot 37.6/26.4 us (rise/fall) to 26.1/19.4 us, but the 150 pF
overshoot rose to 14-16 mV (tt, ff_cold), the mid step's to 41 mV, and on mismatch gpw sat at
2.71 V at rest in one sample (MOP2 on): phase margin 21.9-59.1 deg, 13.8 deg with 2 uA drawn.
Cause: mismatch of the wide copies is a few % of A', as large as the 1.2 offset's margin. Back to
1.5.

### 16. The pb pole and the mid-step overshoot (attempt 1 of overshoot_mid)
Run: settle, 150 pF, 1.55-1.75 V at ff_cold: 18.9/22.4 mV (rise/fall). The wide gate kept its
drive about 150 ns after the error closed; the slowest node on the way was pb (1.5 MHz: the
PMOS copies at L 5 load it with 417 fF). Fix: the PMOS copies and MPDB at L 3 (15 um2, 3.1 mV):
pb 2.7 MHz, mid step 11.2/15.9 mV. L 2 gave 4 MHz and 9.3/13.2 mV, but -3.6 mV of systematic
offset from the copies' channel-length modulation: L 3 kept.

### 17. Halved wide copies of unequal widths (attempt 2 of overshoot_mid)
The wide copies at A'/8 and B'/8 (W 5 NMOS, W 2.5 PMOS) to save 0.3 uA: the mid step's falling
overshoot went to 40 mV at tt and ff_cold. Cause: note 12 again; the down path's ratio offset fell
below 1.5. Reverted.

### 18. Wide devices of 100 units (attempt 3 of overshoot_mid)
MOP2/MON2 200 to 100 units with single-unit diodes (the same ratio of wide current to the copies)
and boost replicas of 2 units: half the gate capacitance to turn off. Mid step at tt 7.7/9.3 mV,
ff_cold 14.5/12.6 mV; 1 nF at ss_hot 29.6/38.5 us. Kept; overshoot at ff_cold still open.

### 19. A 1:15 floor ratio: the rectifier's idle went to the copies' error
MOP1 330 and MON1 150 units at 1:15, the fixed halves 25 nA (two sources in series): the floor
fell to 0.5 uA, the rectifier cascodes ran at 7 nA, gate poles 0.42-0.47 MHz, phase margin 38 deg.
Cause: the rectifier's idle is the difference of two copies of 0.6 uA (A'/2, B'/2); their
systematic error (a few %) is as large as a 25 nA idle. Reverted to 1:10.

### 20. Quiescent current over 8 uA
With the rework's selectors (floor copies 1.1 uA, wide copies 0.6 uA, pb 0.3 uA), the trim DAC on
xa/xb (its 0.37 uA paid twice, load and copy) and the keep-alive sinks, the quiescent current was
7.7/8.1/8.5 uA at 0.3/1.65/2.7 V at tt (limit 8 uA). Fix: the N tail from 1.0 to 0.75 uA (MTN
1.5/4) and the keep-alive sinks from 50 to 25 nA: 6.8/7.1/7.5 uA. The price: G_m down by about
15 % near the high rail, so the 1 nF settling at ss_hot went from 29.0/37.9 to 33.4/40.5 us.

The second round, after commit 5c190a9 (the same eval, 2026-12-24 06:55-08:00 UTC):

### 21. A wide gain of 100 was the overshoot (attempt 4 of overshoot_mid)
After the first rework's commit the 150 pF mid step still overshot by 14-24 mV at the fast corners.
Cause: MOP2 and MON2 at 1:100 of single-unit diodes turn a few hundred nA of copy current into
tens of uA, and their gates let go later than the pin arrives. Fix: diodes of 4 units (1:25) and
boost replicas of 8 units (the same boost loop gain): overshoot 0.6-3.6 mV at every 150 pF case
in eval, but the 1 nF settling at ss_hot went to 45/48 us (rise/fall) with the 1.5 offset.

### 22. Two rectifiers halve G_m beyond a few mV: a class-AB splitter instead (attempt 4 of settle_1n)
Cause of the slow 1 nF tail (review finding F1): with two rectified halves, one path cuts off a
few mV from rest and G_m halves; and each rectifier's idle is the difference of two 0.6 uA copies
(design failure 19, review finding F4). Fix: one node r takes A' and B' once; MKP (to gp) and MKN
(to gn) share it as their source, and a replica string (MHN, MHP from MHS) fixes VGS(MKP) +
VSG(MKN), so I(MKP) I(MKN) = I_b^2 (the floating class-AB control of the Monticelli stage): at rest
both carry I_b whatever the copies' errors; far from rest the push side takes the whole
difference. The fixed parts on the diodes keep the idle device at or above I_f/2. One pair of
copies instead of two: the same current. eval: 1 nF at ss_hot 31.5/31.5 us (ratio offset 1.3),
phase margin 76 deg.

### 23. Floor ratios 1:13 and 1:15 (attempt 5 of settle_1n)
With the splitter G_m no longer halves, so the gate poles could be spent: 1:13 gave 25.8/25.4 us
and 1:15 22.8/22.3 us at ss_hot, 1 nF, phase margin 64 deg nominal, but with a 1.3 offset 44.5 deg
on one mismatch sample at ff_cold, where the wide devices conducted at rest (eval and `loop` at
ff_cold with its 30 samples). Kept 1.4 on the up path.

### 24. The fixed and splitter currents at 1:15 set the floor too high for the quiescent row
1:15 with 42/38 nA fixed parts and a 32 nA string gave a 1.2 uA floor and 7.6-7.7 uA at 2.7 V;
cutting them to about 30 nA gave 0.9 uA and 7.35 uA but moved the gate poles down (phase margin
58 deg nominal, 52 on mismatch). Kept: 1:13 for MOP1 and 1:15 for MON1 (the gn pole is the faster),
copies of 1.25 A' and 1.25 B', fixed parts 39 and 38 nA, I_b 27 nA (design failure 30): floor 1.0 uA,
7.75 uA at 2.7 V.

### 25. The splitter's string starved at ss_cold
Run: operating point at ss_cold, 3.0 V: the string carried 0.3 nA and both floors fell to their
fixed parts. Cause: a diode at lb put the string at VGS + VSG + VGS + a source's room, over 3.0 V
at -40 C. Fix: lb held near vss by a sink twice I_b (MHL, in triode); r sits one VSG above it.

### 26. The copies of A' and B' drift apart with corner and temperature: -3 mV at ff_hot
Run: operating points at five corners: offset at 1.65 V from -0.7 (ff_cold) to -3.0 mV (ff_hot);
the wake bench, judged against the input at code 16, gave no figure at ff_hot (3.04 mV off).
Cause: B' passes two mirrors (MNCB, then MPDB to MSB) whose drains sit far from their diodes'
voltages, and the PMOS's channel-length modulation grows at ff_hot: the B' copy ran 6.4 % over
B against 1.7 % for A' (device currents at ff_hot). Attempts: MNCB 3 % narrower moved the offset
by +2.5 mV at every corner but left the spread; a cascode whose bias diode sat under MPDB took
MNCB out of saturation at 3.0 V (block run `headroom`, -74 mV at rest) and slowed the 1 nF fall
at ss_cold to 28 us. Fix: a cascode MSBC on MSB, its gate pbc from a small stack of its own
(MCB1, MCB2 at 42 nA, the current densities of MPDB and MSBC): offset at 1.65 V -0.9 to -1.5 mV
over the five corners; wake 7.9-15.9 us.

### 27. The cascode's size loaded pb (attempt 5 of overshoot_mid)
The first cascode (four units of 5/3, its bias diode the same) put 130 fF more on pb: pb's pole
1.6 MHz instead of 2.6 and the mid step 17 mV at ff_cold. Fix: short devices at the same current
density (MSBC 25/0.5): pb 2.6 MHz.

### 28. Stronger boost or a weaker wide pull-down: slow at ss or overshoot at ff (attempts 6, 7)
Boost replicas of 12 units: the 1 nF rise at ss_hot 17.6 us but the mid step 25 mV at ff_cold. The
gnw diode of 6 units (1:17): every overshoot at most 8 mV but the 1 nF fall 27 us at ss_cold. Kept:
5 units (1:20) and a 1.45 offset on the down path, 1.4 on the up path: overshoot at most 9.4 mV
(ff_hot, mid step) and 1 nF at most 22.4 us (ss_hot) (`signoff sim` of settle at every corner).

### 29. Halved wide copies at twice the length (for quiescent margin)
A'/8 and B'/8 copies made of the reference units at twice L, to save 0.3 uA: the offsets of the
two wide paths moved apart (the NMOS's and PMOS's length bins differ), the wide devices conducted
at rest, the quiescent current rose to 8.0 uA and the phase margin fell to 46 deg. Reverted.

### 30. The idle device below I_f/2 (second review, finding G8)
With fixed parts of 27 and 30 nA against a 1.0 uA floor, the idle device held 0.35 and 0.45 uA
under drive. Fix: 39 and 38 nA fixed parts and a 27 nA string: at +-10 uA drawn the idle device
holds 0.60-0.64 uA against a 1.0 uA floor (operating points at tt). The 39 nA source is two
0.42/10 in series (see the traps below).

## Design failures of the drawn core (issue 7)

"The first drawing" is the layout of this issue before note 33's fix, signed off in a copy of the
project (2026-12-24 14:26 UTC); "the sign-off run" is the run of the final layout (2026-12-24 14:44-14:55
UTC, and CI's on a clean clone of c94934e, 15:02-15:12 UTC, the same table), the README's table. All with Magic's extraction (capacitance) and the schematic trim DAC.

### 31. A metal3 track that stopped short of its metal4 column: the pair's drains split (LVS)
The first GDS placed each multi-row net's metal4 column at the left and ran the tracks only over
their stubs: a via3 beyond a track's end landed on nothing, and trima, trimb and gn split in two.
LVS named the split nets (and the kit's deck an unenclosed via3). Fix: a track runs to its column.

### 32. Each drawn unit a device: 200 s for one 1 nF step
Magic writes every unit of 0.42 um as a device of its own (902 in the core), and one 1 nF settle
run took about 200 s instead of 15-20 s. Fix: `layout/merge_units.py` writes the extraction's
parallel units as one device of m=N mult=N, as the schematic writes them, keeping every
capacitor; the signed-off netlist is this one (`extracted` in signoff/sapdrive.toml). Check: the
1 nF step at tt gives 17.5058 us unmerged and 17.506 us merged (`signoff sim`, same seed); a
merged device draws one mismatch for its N units, as in the schematic.

### 33. The first drawing's wiring: phase margin 44.9 deg, overshoot 27.8 mV
Every gate finger had its own stub, and the metal4 columns stood side by side at the left edge,
150 um tall: gp carried 122 fF of wiring (41 fF to vdd, 27 fF to gpw), gn 121, gpw 106, gnw 89,
against the schematic's 14-18 fF. The first drawing gave phase margin 44.9 deg (ff_hot, 150 pF,
1.65 V; schematic 57.8), pm_mm 36.6 deg, overshoot 27.8 and 15.8 mV. Fix: the gates of an island
of one gate net share a poly bar and one contact and stub, and each metal4 column stands at its
net's mean stub position: gp 82 fF, gn 59, gpw 51, gnw 48, hb 16 (was 62). The sign-off run:
phase margin 50.6 deg, pm_mm 47.7 deg, both met; overshoot 20.9 and 13.4 mV, still over 10 (listed;
the sweep of issue 6 had shown this sensitivity: sweep_overshoot). Note 36 tried one step further.

### 34. Two wells of one net 1 um apart
Groups side by side in one row each had their own nwell, 1.0 um apart (Magic's 2.0 um rule for
5 V wells, the deck's 1.27 um). Fix: wells of one net are joined under the gap; wells of different
nets (the P pair's on ibp) keep 2.1 um.

### 35. Implant islands 0.02 um apart
Dummy islands 0.32 um from their array had implant boxes of their own, 0.02 um apart (psdm.1,
0.38 um). Fix: one implant box for each array.

### 36. The off switches and MFN beside the output arrays: less overshoot, less margin on mismatch (attempt 3 on the overshoot, not kept)
gp, gn, gpw and gnw run from the output rows to the bias rows at the top, where their off switches
and gn's fixed source MFN stand. Tried: the output stage's off switches in the output groups and
MFN beside MKN (commit 7e14daa): gn 50 fF (59), gpw 42 (51), gnw 41 (48), gp unchanged at 82. CI on
a clean clone of 7e14daa (2026-12-24 15:15-15:25 UTC): overshoot at ff_hot, 150 pF 19.2 mV (20.9)
on the full step and 13.0 mV (13.4) on the mid step, but pm_mm 38.0 deg (ff_cold, 150 pF, 1.65 V,
sample 15; 2 of 120 below 45) and settle_mm_1n 14 of 30 over 25 us (10). Likely cause of the
mismatch change (not checked device by device): a sample's shifts are drawn in the netlist's device
order, and the moved devices changed Magic's order, so every sample was drawn anew (trap below):
the margin on mismatch is thinner than one order shows. Not kept: the layout went back to c94934e's; the layout alone will
not bring the overshoot to 10 mV.

## Design failures of the model (issue 8)

"The model run" is `make model` (the model bench at tt, `signoff sim signoff/sapdrive.toml model
--corner tt --samples 0`) on the extracted core with issue 7's output stage (before note 40),
2026-12-24 16:33 UTC; the datasheet's figures are from this commit's circuits.

### 37. One lag on the whole pin current: a 1 V overshoot at 150 pF
The first model put the node poles (tau_n, 0.48 us from G_m(f) at rest) on the whole pin current,
the boosted slewing current too: at 150 pF the pin ran on past its input by 0.5-1.0 V, since mA of
slewing current lagged as long as the rest loop's uA. Cause: the wide devices' gates carry their
current's own charge and move in nanoseconds under drive; only the rest loop's nodes are slow.
Fix: the lag acts on the rest loop's linear part only (G_m u, u the error within the transfer's
linear range e_lin, 22 mV), the rest of the static transfer acts at once (sapdrive/model.py,
step_response). The 1 nF settling then agrees within 0.6 % (17.46 against 17.57 us).

### 38. The model's 150 pF settling is 83 % slow (a figure, not a row; not mended; issue 7's stage)
With the wide path taken at once, the model's pin creeps through the last 100 mV along the static
transfer (20 uA at 50 mV) and settles in 3.26 us at 150 pF; the transistors arrive at speed, overshoot
5.4 mV and settle in 1.79 us. Tried in a dev script on the model run's block data: a lag on the whole
current that is constant up to the current at 100 mV error and falls as 1/I above it (as a gate
node in weak inversion does), with the lag from G_m(f) at 100 mV error (f at -45 deg: 1.0 MHz rising,
1.4 MHz falling): 20-50 mV overshoot and 2.1-2.6 us, or with a lag of 0.1 us (a fit, not a block
run) 1.8 us. Not kept: no lag measured at the corner reproduces the let-go, and a fitted one is not
a model from block runs. The datasheet gives the model's 150 pF figure beside the transistors'.

### 39. Wide devices of 48 and 40 units, boost kept at 8 units (attempt 4 on the overshoot, not kept)
The overshoot rows missed on the extracted core (20.9 and 13.4 mV at ff_hot, 150 pF; three layout
attempts, notes 33 and 36). Screens on copies of the extracted netlist (unit counts edited, drawn
wiring kept; orientation only) showed the full-step overshoot set by the wide gain (100 units: 20.9
mV, 60: 10.0, 50: 7.3) and the 1 nF settling by the boost loop, the boost replicas against the wide
diode (wide diodes of 5 and 6 units: 2.2 mV but 30.2 us at ss_hot). Tried: MOP2 100 to 48 units
(1:12 of MDWP) and MON2 100 to 40 (1:8 of MDWN), the boost replicas at 8 units (`signoff sim` on
the extracted core, 2026-12-24 17:19-17:42 UTC, in a clone): overshoot at most 9.25 mV (mid step)
and 6.95 mV (full step) at every corner and load, settle_1n 23.53 us at ss_hot (22.19), phase
margin 50.0 deg or more; but settle_mm_1n 16 of 30 over 25 us (19.5-42.9 us). Cause: the lower
wide gain slows the 1 nF approach beyond the dead zone on both edges. Not kept.

### 40. Wide devices of 32 and 40 units, up boost 9 units (attempt 5 on the overshoot, kept)
As note 39 with MOP2 at 32 units (1:8 of MDWP) and the up path's boost replicas at 9 units (2.25
times MDWP's current) to win back the rising edge; MON2 at 40 units (1:8 of MDWN) with its boost
at 8. DRC and LVS clean, area unchanged. In the clone (17:43-18:14 UTC): overshoot at most 9.17
mV (ff_hot, mid step) and 7.77 mV (ff_cold, full step), settle_1n 23.44 us at ss_hot (the falling
edge; rising 21.17), phase margin 50.4 deg or more, quiescent 7.73 uA, wake 16.9 us at ss_hot.
The down path cannot take a stronger boost (9 units gave an 11.1 mV mid step on a screen). Kept:
the overshoot rows are met; the price is the 1 nF margin at ss_hot (23.4 us against 25) and the
1 nF fall on mismatch (note 41). The release sign-off of this commit gives the figures in
"Figures still missed".

### 41. The mismatch draws follow the netlist's order: pm_mm 40.6 deg in a fixed order
Magic's device order moves with the layout, and a sample's threshold shifts are drawn in the
netlist's order (note 36), so a layout change re-drew every sample. `layout/merge_units.py` now
writes the devices in the order of their names, which no placement moves (a change of a unit
count keeps a device's name and place). In that order, on issue 8's first commit's circuits
(2026-12-24 17:36-18:15 UTC, a clone): pm_mm 40.85 deg (ff_cold, 150 pF, 1.65 V, sample 16; 4 of
120 below 45; Magic's order gave 47.7) and settle_mm_1n 15 of 30 over (17.8-41.3 us; 10 of 30);
with note 40's circuit on the same draws: pm_mm 40.61 deg (4 of 120), settle_mm_1n 16 of 30 over
(18.7-36.2 us). Cause: the floor loop's nominal margin at 150 pF and 1.65 V (51.2-51.9 deg at tt
and ff_cold) leaves 6-7 deg, and the floor replicas' and splitter's mismatch moves G_m and the gate
poles by up to 11 deg; the wide gain does not enter. Not mended: pm_mm is listed in signoff/pending
with its figure.

### 42. The model bench's block runs at 27 C at every corner
The first model bench set `option temp=27` before its block runs (the trim's temperature) and
kept it for the transfer, G_m(f) and the noise, while its transistor steps ran at the corner's
temperature: at ss_cold and ss_hot (and ff_cold, ff_hot) the model's parameters came out the same,
and the model's 1 nF error reached 13.1 % at ff_cold (model bench at four corners, 2026-12-24 16:52
UTC). Seen because two corners gave one model figure to the digit. Fix: the transfer, G_m(f) and
the noise run at the corner's temperature ($SIGNOFF_TEMP), the trim at -40, 27 and 85 C; the log's
temperatures are checked against that list. At tt nothing changed (0.63 % before and after); at
the other corners the error fell to 0.03-4.0 % (16:55-16:57 UTC).

### 43. A planted trim fault out of the kit's bins
The first trim fault drew every DAC unit at L 40; ngspice found no model for a 0.5/40 nfet ("could
not find a valid modelname") and the run gave no figure, which a [[fault]] does not count as a
catch. Fix: the units at L 10 (inside the bins), which doubles the step; caught by
trim_step_model (3.61 mV against 2.5).

## Design failures of the model (issue 13)

The circuit is branch boost's (the tail boost from replicas of MOP1 and MON1, less C_s dV/dt of
the pin). The model is now C_L r = G_m z + I(e, r) - G_m u, r = dx/dt, with I(e, r) tabulated at
pin rates 0 and 0.01 to 8 V/us from held-pin ramps (benches/model.py). "The model run" is `signoff
sim signoff/sapdrive.toml model --corner X --samples 0 --schematic -j 2` on the schematic core (the
drawn core was then being redrawn; the runs on the final extraction follow note 48's table).

### 46. The model bench ran only on the extracted core
With `--schematic` the bench gave no figures: ngspice found no device
m.xcore.xn_ibn_inp_trima_20_2p5 (the block runs read the input pairs' currents by the names that
layout/merge_units.py gives the extracted units). Fix: the pair devices by the schematic's names
(xin.xmn1, xin.xmn2, xin.xmp1, xin.xmp2) where the netlist holds sapdrive_input, by the
extraction's otherwise.

### 47. The current along a held-pin ramp pulses: read at one error it is no function of e and r
The first ramps (by hand on the tt run's netlist, 2026-12-24 23:55 UTC) read the pin's current at
each error of the table. At 0.1 V/us it swings between about 150 uA and over 1 mA with a period of
about 0.5 us (a relaxation of the boost's positive loop, replica, copy, tails, gp; not traced device
by device); at 1 V/us two pulses of about 1 mA span 1.7 V of the ramp; at 8 V/us the slew sense
holds the boost off and the current is smooth (50-90 uA). Read at one error, a row was the pulses'
phase there (319, 146 and 269 uA at 1.2, 1.6 and 2.0 V of error, 0.1 V/us, rising). The transistors'
own steps pulse the same way (tt: seven bursts on the 1 nF rise, three on the 150 pF rise). Fix:
each row is the ramp's mean current over the errors e +- max(10 mV, 0.35 e) (charge over time on the
ramp), and each ramp starts 0.2 V (at most 2 us) beyond the errors it gives, so that its start from
the held pin's operating point (boost fully on) stays off the table.

### 48. Rates from 0.1 V/us only: the model's 1 nF approach slow (model_settle 25 % at ff_hot)
The first table had rows at 0, 0.1, 0.25, 0.5, 1, 2, 4 and 8 V/us. The model runs of 2026-12-24
23:59 to 2026-12-25 00:05 UTC gave error_pct 15.40 % at tt, 6.36 ss_cold, 21.37 ss_hot, 8.96
ff_cold and 25.17 ff_hot (three corners missed), 150 pF 2.28 us against 3.57 at tt. The table's
current matched the transistors' along their 1 nF steps (C_L dV/dt) within 7 % from 100 mV to
25 mV of error, but at 8 mV and below the transistors carried 2-3.5 times as much (tt, falling:
4.3 uA at 8 mV against 1.7). Cause: the approach runs at 0.001-0.02 V/us, below the first rate, and
there the current is not linear in r between 0 and 0.1 V/us: the nodes lag (about tau_n, 0.37 us
at tt, inferred from the shift), which moves the steep part of the transfer (8-13 mV) by r tau_n,
a few mV. Fix: rows at 0.01 and 0.03
V/us; a ramp lasts at most 30 us, so these two give errors up to 0.26 and 0.82 V, and above that
their rows are linear in r between the rows that reach there. The table then follows the
transistors' current down to 3 mV (tt, falling: 3.0 against 4.3 uA at 8 mV, 0.6 against 0.9 at 3
mV). The old law, C_L dx/dt = I(e) on the held pin's transfer, gave 1.0-21.3 % on the same block
runs (21.3 at ff_hot; a scratch script, not the bench).

Model runs with both fixes (tt 2026-12-25 00:05-00:06 UTC, the other corners 00:06-00:11 UTC):

| Corner | ts 1 nF, transistors | model | error_pct | ts 150 pF, transistors | model | error |
|---|---|---|---|---|---|---|
| tt      | 11.85 us | 12.00 us | 1.22 % | 3.57 us | 3.03 us | 14.9 % |
| ss_cold | 13.23 us | 12.57 us | 4.98 % | 4.63 us | 3.23 us | 30.3 % |
| ss_hot  | 13.42 us | 14.19 us | 5.72 % | 3.93 us | 3.72 us |  5.4 % |
| ff_cold | 10.13 us |  9.81 us | 3.18 % | 3.21 us | 2.29 us | 28.5 % |
| ff_hot  | 10.71 us | 11.58 us | 8.09 % | 3.58 us | 2.97 us | 17.0 % |

Still open (a figure, not a row): the model's 150 pF settling is 5-30 % fast. The transistors take
0.7-0.9 us to reach 10 % of the step at tt and ff_hot (150 pF; 1.1-1.6 us at 1 nF): the boost
starts from rest and turns on through the copy's threshold and the 0.2 pF on its node, while a
held-pin ramp starts with the boost on; the law, quasi-static in e and r, has no such delay. Mid
step the model slews as the transistors do (tt, 10-90 %: 1.40-1.42 us against 1.49-1.99 at 150
pF, 4.32-4.53 against 4.39-4.66 at 1 nF). The model's 150 pF overshoot is 3.6-4.6 mV against the
transistors' 1.3-3.2 mV.

On the final extraction (the model bench at every corner, `signoff sim signoff/sapdrive.toml model
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`, 2026-12-25 01:15-01:17 UTC): model_settle
0.10 % at tt (11.79 against 11.80 us), 0.30-9.17 % at the other corners (ss_cold the worst: 12.06
against 13.28 us); 150 pF 1.1 % at tt (3.97 against 3.93 us) and 13.6-20.7 % fast at the other
corners (listed as model_150p); the model's 150 pF overshoot 4.3-5.6 mV against the transistors'
1.8-4.0 mV.

## Design failures of the output stage (issue 13)

The tail boost of R14: dynamic-current feedback taken from the floor gates (the block note of
sapdrive_output gives its form and sizes). Screens were run on a development copy of the release
extraction (commit a3c0226's `make extract`, the old boost retired with its terminals tied, the new
devices appended, and a matching schematic copy), then on the drawn core; "issue 13's sign-off run"
is `signoff run signoff/sapdrive.toml -j 7` on the final extraction, 2026-12-25 00:49-01:06 UTC.
The screens of attempts 1 to 3 ran in a session whose machine was shut down; their logs went with
it, so they are told by their cause and fix, without figures.

### 49. The slew-sense capacitors cross-couple: both boosts on (attempt 1 of the new boost)
The first form had each side's copy sourced on a node (lu, ld) that a capacitor ties to the pin.
On a falling edge the pin pulls lu below vss through its capacitor; with the copy's gate at mu
near 0 V its VGS turns positive and the up boost fires on the falling edge, against the down
boost. Fix: cross clamps. While the down sense is on (md low), XMBXU (2 x PMOS 2/4 on md) holds bu
at vdd; while the up sense is on, XMBXD (2 x NMOS 1/4 on mu) holds bd at vss. Each sinks about
twice the other side's sense current, so the clamp wins only where its own side is on.

### 50. A standing keep current on the boost node: 0.8 uA at rest (attempt 2, not kept)
To start the boost quickly the boost node was held near its diode's knee by a small standing
current; copied 40 x into both tails it cost about 0.8 uA at rest, against the issue's "no higher
than the release's 7.73 uA". Fix: no standing current in the boost; the sense diode takes only the
replica's current above a threshold (XMBTU 42 nA, XMBTD 38 nA, about 3 x the replicas' rest
current), so the boost is dark at rest and costs only the replicas' 14 and 12 nA.

### 51. The copy's node uncapped: the turn-on rings; boost ratios of 30 and 20 too slow (attempt 3)
With the slew capacitor on lu alone the boost turned on at the rate of the copy's node and the
boost diode (a few fF) and rang; 0.2 pF from bu to vdd (XCBU, and XCBD from bd to vss) sets the
turn-on at the copy's current, 0.45 uA into 0.2 pF. The copy's ratio into the tails: 40:1 (two
2-unit diodes, 80-unit copies) gives about 18 uA a tail at the cap; ratios of 30 and 20 gave 13.7
and 17.5 us at 1 nF, tt (screens on the development copy), against the stretch row's 12 us. Kept:
40:1 with 0.2 pF on bu and bd (commit 81424b9, drawn in 2184c81).

### 52. The drawn form slews 1 nF in bursts; a smooth form overshoots on mismatch (attempt 4, not kept)
The drawn form (0.2 pF from lu to out) slews 1 nF in bursts: lu's capacitor is a charge reservoir;
when the pin slows, lu falls and the copy dumps up to 2.5 uA against its 0.45 uA cap; the tails
pulse between about 3 and 50 uA and the pin current between 0.1 and 2.1 mA, about every 0.7 us
(a relaxation of the loop replica, copy, bu, tails, gates, pin). The mean slew is as designed.
Tried: the slew capacitor from out to bu and bd (no capacitor on lu, ld, nor on bu, bd to the
rails), on the development copy: a smooth plateau (the copy at its cap, tails about 20 uA), 1 nF
8.18/11.15 us at tt and 9.6/12.5 us at ss_hot (rise/fall), 150 pF 3.7/4.8 us, overshoot at most
6.6 mV (ff_cold) and 3 mV (mid step); but 30 samples at ff_cold, 150 pF, full step overshot 13.5
mV at worst (sample 6), 11.1 mV with two replica units in place of four and 12.0 mV with 0.25 pF,
where the drawn form gave 8.9 mV on the same draws (sample 27). Without the wide devices the
nominal overshoot fell only from 6.6 to 4.9 mV: the boost's own turn-off sets it. Not kept; the
bursts are listed (boost_burst in signoff/pending).

### 53. overshoot_mm_full 11.9 mV on the drawn core (sample 25); the up sense at 0.3 pF (attempts 5 and 6)
The first sign-off run on the drawn form (2026-12-25 00:29-00:46 UTC) met every locked row and
every mismatch row but overshoot_mm_full: 11.92 mV (ff_cold, 150 pF, sample 25, rising; 1.28-11.92
mV over 30 samples; the nominal 3.85 mV). Read on sample 25's run with the boost's nodes saved
(a copy of its deck): the pin rises at 0.23 V/us for 1 us (the P pair alone), then the boost
bursts at 1.0-2.4 V/us and the pin arrives at 1.6 V/us in a burst. The overshoot follows the
burst's phase at arrival, not the boost's level (sample 25's slewing level is below nominal).
Attempt 5, on copies of the run decks: a pull-up of about 25 nA on bu and a pull-down of about
20 nA on bd (long devices on vbp, vbn), to end the boost's 1/t release: sample 25 8.37 mV, but 1
nF at tt 11.12/13.01 us and 150 pF at ss_cold 6.34 us (from 8.49/11.80 and 3.85 us): the release
tail is what holds G_m up near the end. Not kept. Attempt 6: the up side's slew capacitor XCSU
from 0.2 to 0.3 pF (12.25 x 12.25 um): the up copy is off at 1.5 V/us in place of 2.25. On copies:
sample 25 7.06 mV, sample 22 2.11 mV (7.97), nominal ff_cold 1.69 mV (3.85), 1 nF at tt 9.44/11.80
us, ss_hot sample 26 18.09 us (16.85). Kept, redrawn (area 22,073 um2), DRC and LVS clean: issue
13's sign-off run gives overshoot_mm_full 8.34 mV at worst (sample 15; 1.28-8.34 mV), every other
row as before (README). The down side is left at 0.2 pF: its falling overshoot on the 30 samples
was at most 4.7 mV.

The boost's 1/t release also shows in the quiescent row. The bench steps inp to 1.65 and 2.7 V and
reads the mean supply current over the last 20 us of each level; the up boost diode still carries
0.60 nA 39 us after the step and 0.38 nA 58 us after (copy of the tt run with device currents,
01:00 UTC), 20-30 nA a tail copy, so the supply falls from 7.80 to 7.73 uA across the window and
the row reads 7.76 uA (7.73 at the window's end), against the release's 7.73 uA. Not mended
(attempt 5 shows what a faster release costs); listed under stretch.quiescent_margin.

### 54. The quiescent row reads the boost's release: 7.76 uA against the release's 7.73 (three attempts, none kept)
Issue 13 asks no more quiescent current at tt than the release's 7.73 uA; the row reads 7.76 uA
(issue 13's sign-off run). The bench's windows follow its steps to 1.65 and 2.7 V by 39-59 us,
while the boost's release still decays as 1/t (note 53): a pull-up on bu that ends the release
takes the windows from 7.42 and 7.76 to 7.27 and 7.61 uA, and leaves the 0.3 V window, which no
step precedes, at 7.05 uA: at rest the boost is dark, and the 0.15 uA is the release of the last
step, carried by the tails through the input stage. Attempts, each on copies of issue 13's
sign-off run decks with the devices added to the extracted core (2026-12-25 01:55-01:58 UTC):
- pull-ups of about 25 nA on bu and 20 nA on bd (note 53's attempt 5): 7.61 uA, but 1 nF at tt
  11.12/13.01 us (rise/fall), the stretch row's 12 us missed;
- the boost nodes' capacitors XCBU and XCBD at 0.1 pF in place of 0.2 (the release's charge
  halved): 7.72 uA and 1 nF at tt 9.83/11.77 us, but the 150 pF rise at ff_cold overshoots 5.6 mV
  (1.7) and sample 15 9.9 mV (8.3), at the row's 10 mV;
- a weak pull-up on bu alone (four or sixteen 0.42/20 PMOS in series on vbp; on both nodes the 1
  nF fall took 12.02-12.09 us): 7.61 and 7.63 uA, 1 nF at tt 10.67/11.83 and 10.48/11.84 us, but
  with four, ss_cold 150 pF 6.32 us (5.14), ss_hot sample 26 20.16 us (18.14; the design target
  20 us) and sample 25 8.7 mV (6.7).
The release that the bench reads is what holds G_m up near the end of a step (1 nF at tt) and keeps
the 150 pF overshoot low; each attempt trades 0.03-0.15 uA of the bench's figure for speed or
overshoot margin. Not kept: the row's 8 uA holds with 0.24 uA to spare; the target is listed
(stretch.quiescent_margin) and the lead asked how it is read.

## Design failures of the drawn trim DAC (issue 14)

The DAC drawn by `layout/sapdrive_trim.py` and signed off alone by `signoff run signoff/trim.toml`
(DRC in the kit's KLayout deck and Magic's rules, LVS, extraction, the row dac_dnl at tt, ss_hot
and ff_hot, the planted fault trim_switch_swapped), 2026-12-25 UTC. LVS matched at the first
drawing (52 devices, 10 ports).

### 55. The dummies' li ties ended at their contacts (li.5)
Run: `signoff run signoff/trim.toml --only drawn`, the first drawing (2026-12-25, 03:06-03:14 UTC):
DRC failed li.5, 8 places in the KLayout deck and 32 in Magic's rules, all at the dummies' gate and
drain contacts. Cause: the li that ties each dummy's gate and drain to the ring's li ended flush
with the contact's inner edge, so no side had the 0.08 um of li past the licon that li.5 asks. Fix:
each tie runs 0.09 um (LIE) past its contact on the inner side. DRC clean since.

### 56. The flat DAC's first drawings: vbt's line short of its stub; two spacings to the ring
Runs: `signoff run signoff/trim.toml --only drc,lvs -j 2` on the flat redraw (issue 14, the DAC
under the core; 2026-12-25 04:04-04:09 UTC). First drawing: lvs found six merged unit devices'
gates (two columns' sheets) on a net apart from the port vbt, and drc via.4a_a, met1.6 and
via.5a-via.4a at one via1. Cause: the metal1 line that joins the four sheets' contacts in the
middle gap ended at the last contact, 3 um short of the via1 of vbt's stub. Fix: the line runs on
to the stub (VBT_DX). Then drc and lvs passed (52 devices, 10 ports). Tightened (licon on poly
0.25 from the strips, the dummies' tabs 0.10 from the ring's tap, the P inverters' nwell 0.30
from the array's ring), Magic's rules failed licon.14 and licon.9 + psdm.5a (12 each: the
dummies' tab contacts 0.18 um from the ring's p-tap, which counts as p-diffusion, 0.235) and
diff/tap.20 + 17,19 (2: the P group's n-tap 0.70 um from the array's p-tap, 0.76). Fix: the tabs
0.16 um from the tap (PTAP), the nwell 0.40 um from the ring (NP_GAP). DRC and LVS clean since;
84.3 x 15.0 um.

## Design failures of the macro drawn (issue 14)

### 57. The core's port columns carry 2.72 mA, the pin 3.92 mA (columns mended in the redrawn core, note 62)
Run: `make macro` (layout/sapdrive_macro.py on issue 13's core GDS, 2026-12-25 03:19 UTC). The
core's out, vdd and vss ports are metal4 columns 0.40 um wide, 2.72 mA at the kit's 6.8 mA/um
(technology LEF sky130_fd_sc_hd, nominal: met4 DCCURRENTDENSITY AVERAGE), and each joins its metal3
tracks by one via3 (0.48 mA) a track; the settle bench's peak pin current is 3.92 mA (1 nF,
ff_cold). Cause: draw.py gives every net the same 0.40 um column and one via3 a track.
Fix in the macro: from each column's end to the pin, metal4 2.0 um wide with no via (13.6 mA).
For the core: out, vdd and vss columns of 0.6 um or more and 9 via3 or more where the output
rows' tracks join them; the redrawn core has 1.3 um columns (8.8 mA) and six via3 (2.9 mA) at
each such crossing (note 62: ten via3 on 2.2 um columns cost the 1 nF stretch row; signoff/pending,
core_current).

### 58. The DAC's own vdd and vss taken to the edge as pins (stand-in DAC; mended)
Run: `make macro` with a throwaway stand-in DAC (draw.py arrays; not committed) and `signoff run`
of a copy of signoff/macro.toml on it (2026-12-25 03:15 UTC): drc failed (m4.3_a, via3 without
metal4 on the vdd and vss tracks) and lvs found the DAC's inverters' well apart from vdd.
Cause: the script took every column of a pin's net to the bottom edge, so the DAC's vdd and vss
columns went down instead of up to their tracks. Fix: each pin comes from one named column
(PIN_OF: vdd, vss and out from the core's, t4..t0 from the DAC's); the DAC's vdd and vss rise to
the tracks. Then drc, lvs (150 devices, 11 ports), pex and lef passed on the stand-in (03:21 UTC).

### 59. The planted fault macro_stale_lef changed nothing: the core's columns are 2.2 um wide
Run: `signoff run signoff/macro.toml -j 2` with the flat DAC under the core (2026-12-25
04:11-04:12 UTC): every check passed but faults, where macro_stale_lef was not caught ("no item of
rebuilt went from pass to fail"). Cause: the patch narrowed the widening of out, vdd and vss from
2.0 to 1.5 um, but since the core's own columns are 2.2 um wide (merge area14b) the script never
narrows a pin below its column, so the patched macro and its LEF were the same as the committed
ones: the fault had stopped planting anything. Fix: the patch now draws every pin shape 0.8 um
tall in place of 1.0 um (PIN_H), which every core leaves visible in the LEF; caught by rebuilt
(04:13 UTC run, SIGNOFF PASS).

## Design failures of the redrawn core (issue 14)

Issue 14 asks the core within 8,000 um2 (issue 13's drawn core: 22,073 um2, 114.8 x 192.3 um, half
of it metal3 channels, one track a net a row, and rings of a row's full height). Each attempt was
drawn by `layout/sapdrive_core.py` on `layout/floorplan.py` and checked by `signoff run
signoff/core.toml --only drc,lvs` (clean at each step below), 2026-12-25 03:05-03:40 UTC; the areas
are the script's bounding box, equal to signoff's sapdrive_core.area_um2.

### 60. Rows back to back on shared channels: 19,017 um2 (attempt 1)
Rows in pairs, the upper one mirrored, so that each channel between two pairs serves the pair
under it and the pair over it; tracks packed left-edge, with a vertical constraint where stubs from
under and over a channel meet in x (a net split into two tracks, joined at its metal4 column, where
the constraints made a cycle). 132.8 x 143.2 um: the channels still held 71 tracks in all, as the
nets of a row span most of its width (channel 2: 15 tracks for 25 nets, 13-14 overlapping at its
middle), and the capacitors beside the pairs set the width. Kept: the packing.

### 61. Each row routed over itself: 11,391 um2 (attempt 2)
Every column's and gate's metal2 stub reaches its track over its own column (the arrays use
metal1 and metal2 only, and no other stub crosses a column), so a row's tracks lie over the row
and the channels go. 113.8 x 100.1 um: a row of issue 13's long devices (97.8 um) and the
capacitors in a column right of the rows set the width; thin rows of many nets grew to hold their
tracks.

### 62. Rows rebalanced, stacks of rows in one ring: 7,907 um2 (attempt 3, kept)
Rows of one kind and ring net share one tap ring (arrays of two rows 0.35 um apart; a tap within
15 um of every device); the N pair re-fingered to eight fingers of 10/2.5 (A B B A A B B A, its
area unchanged) to match the summing mirrors' height, MWDA to two of 7.25/2.5 and MSBC to four of
6.25/0.5; rings 0.4 um from devices (MV diffusion to tap 0.37), arrays in a group 0.7 um apart
(implants 0.38), tracks 0.63 um apart; the P pair's well (on ibp) between N rows (0.9 um to a ptap
ring, not 2.9 um to an nwell of vdd); the four capacitors in a line right of three short N rows
at the top, whose split was chosen among 400 random draws of their nine arrays (the least area);
each port's metal4 column run down to the bottom edge for the macro. 88.9 x 89.0 um, signoff/core.toml
SIGNOFF PASS. Supply and pin nets have metal4 columns 1.3 um wide (8.8 mA average at 90 C) and, in
the rows of the output devices, metal3 tracks 0.96 um wide with six via3 at each crossing (2.9 mA
average, against the 3.92 mA peak pin current of a 1 nF step at ff_cold). Columns 2.2 um wide with
ten via3 a crossing (4.8 mA) were drawn too (commit d70bcc0, same area), but their coupling took
the 1 nF fall at tt from 11.947 to 12.007 us (settle bench at tt on the extracted core and DAC,
2026-12-25 04:45-04:50 UTC; 11.967 and 11.976 us with only out, or only vdd and vss, at 2.2 um),
past the stretch row's 12 us: not kept (signoff/pending, core_current).

### 63. A longer wire on gpw: the 150 pF fall at tt from 4.04 to 4.83 us
On the stacked floorplan the wide pull-up's gate gpw carries 58 fF of wiring against 29 fF on
attempt 2's layout (its devices lie in four rows: MWUA with the summing mirrors, MWUB with the P
pair, OFPW with the bias P devices, MOP2 with the output P devices; its tracks total about 160 um
over devices). The 150 pF fall at tt (settle bench at tt, 2026-12-25 03:36 UTC) then overshoots
3.35 mV against 2.88 mV, past the 3 mV band less the 1.9 mV of systematic error, and settles once
the overshoot has decayed: 4.83 us against 4.04 us. The row's 8 us holds (5.44 us at worst,
ss_hot). A slot for gpw's column chosen for least metal3 (in place of the nearest to the mean of
its stubs) moved its tracks' left ends from 26.5 to 32.8 um and took the core to 7,960 um2: not kept.

### 64. The planted fault trim_unit_short planted nothing on the extracted DAC
Run: issue 14's sign-off run (`signoff run signoff/sapdrive.toml -j 7`, 2026-12-25 04:53-05:06
UTC): faults 3 of 4, trim_unit_short not caught ("no item of spec:trim_step_model went from pass
to fail": in the copy the model bench gave no value, as build/extracted/sapdrive_trim.units.spice
was no extraction of the patched schematic). Cause: the patch halved the DAC's units in
cells/sapdrive_trim.spice only; since the DAC is drawn, the benches read its extraction, which the
patch left as it was. Fix: the patch halves the units in the layout script too (UL 10 in
layout/sapdrive_trim.py) and the fault is rebuilt by `make extract`: in the patched copy the model
bench's trim step reads 3.61 mV against the row's 2.5 (`signoff run signoff/sapdrive.toml --only
faults -j 4`, the fault's run at 05:08-05:09 UTC; that job was stopped before its clean copy had run
every row); caught in CI's run on a clean clone of c65328f (2026-12-25 05:33-05:46 UTC: faults 4 of
4).

## Design failures of the trim step (issue 20)

Issue 20 asks the transistors' trim step near the specification's 1 mV. Each attempt is one
`signoff run signoff/sapdrive.toml -j 7` on both leaves extracted (`make extract` first).

### 65. A trim step of 1.84 mV against the specification's "step near 1 mV"
Run: row trim_step (the trim bench's mean of the 31 steps, nominal die, tt, 27 C, 1.65 V; at most
1.5 mV), `signoff sim signoff/sapdrive.toml trim --corner tt --samples 0`, 2026-12-25 14:17 UTC:
1.839 mV, missed (commit cde3aa2). Cause: the step is 2 I_u / gm_in, and gm_in at 1.65 V is about
12.6 uS, not the plan's 21 uS; the unit had gone to 7 nA for range (note 9) and to 11.5 nA when MB4
was resized for matching, and no row held the transistors' step (trim_step_model, then at most 2.5
mV, was set to catch a planted fault). Fix (attempt 2, kept; attempt 1 in note 66): MB5 from 1.4/4
to 2/3.8, 1:19.5 to a unit in place of 1:12.7 (MB4 unchanged, 0.147 uA): I_u 7.5 nA, step 1.184 mV;
the keep-alive sinks XMKA and XMKB from 22 nA (two 0.5/20 in series) to 84 nA (two 0.42/20 in
parallel, `m=2 mult=2`), so that xa and xb carry about 0.2 uA at rest as before (16 I_u and the
sink, from single-device operating points at tt: 207 nA before, 204 nA now). Issue 20's sign-off run
(2026-12-25 14:54-15:15 UTC): trim_step 1.184 mV; on 100 samples codes 8 to 27 (the range reaches 15
steps up and 16 down from code 16), residual at most 2.17 mV (2.31), pre-trim sigma 5.05 mV (5.19);
quiescent 7.74 uA at tt (7.75); every row held where it held, but trim_range_model (note 67).
trim_step_model is held to 1.5 mV as trim_step: at 2.5 mV the planted fault trim_unit_short (the
model's step 2.36 mV in its copy) would pass. The sinks are now one device a side, so the merged
netlist has two devices fewer and the draws of every device after them in name order moved (note
41): issue 20's mismatch samples are other dice than issue 14's, and their spreads compare as
distributions, not die by die.

### 66. A smaller unit alone: overshoot_mm_full 11.1 mV (attempt 1, not kept)
Run: MB5 at 2/3.8 and the sinks as they were, 2026-12-25 14:30-14:48 UTC: trim_step 1.187 mV,
residual at most 2.00 mV, pre-trim sigma 4.84 mV, quiescent 7.33 uA at tt, every locked row met,
but overshoot_mm_full 11.09 mV at ff_cold, 150 pF, sample 15 (8.99 mV before; at most 10). Cause:
the DAC's 16 I_u a side are part of the loads' rest current, which the copies carry on to na, nb
and the selectors; the smaller unit took 64 nA a side out of it. Sample 15's deck rerun by hand
follows the standing current: 11.09 mV as run, 8.99 mV with MB5 at 1.4/4, 10.08, 9.27 and 8.51 mV
with ideal sinks of 32, 64 and 100 nA added on xa and xb, 8.84 mV with the sinks as two 0.5/20 in
parallel (99 nA). Fix: the sinks of note 65, sized to restore the rest current (8.70 mV at worst
on 30 samples in issue 20's sign-off run).

### 67. The model's trim range against a step near 1 mV
A 5-bit binary DAC's range is 31 steps, so trim_range_model (at least 44 mV, 4.5 sigma of issue 8's
pre-trim spread) needs a step of 1.42 mV or more, and issue 20 asks a step near 1 mV (1.0-1.3 mV,
row trim_step at most 1.5 mV): only 1.42-1.5 mV meets both rows, which is not near 1 mV. The step
asked is kept: the model's range is 36.3 mV at tt (step 1.172 mV; issue 20's sign-off run), missed
and listed; the range covers every sample of the 100-sample run (codes 8 to 27), which is what the
specification asks of it; the model's trim yield at the transistors' pre-trim sigma is in
docs/trim-yield.md. The lead is asked whether the row stands.

## Figures still missed (in `signoff/pending`)

"Issue 20's sign-off run" below is `signoff run signoff/sapdrive.toml -j 7` on issue 20's circuits
(the trim unit at 7.5 nA, the keep-alive sinks at 84 nA, issue 14's layout otherwise; both leaves
extracted), 2026-12-25 14:54-15:15 UTC, on 8 cores: every corner, 30 fixed-seed samples for the
project's mismatch rows and 100 for the trim rows. Its spec group is OPEN: every locked row is met,
every mismatch row is met, and load_error and trim_range_model are missed (listed with their
reasons); its faults group caught all four. Issue 14's sign-off run (04:53-05:06 UTC, the unit at
11.5 nA) stands beside the figures in brackets; its mismatch samples are other dice (note 65). The
sign-off run on issue 24's layout (2026-12-26 07:25-07:47 UTC) gives every figure below to the digit
("Runs on issue 24's layout"); the README's table is its table.

What the extracted core and DAC hold: phase margin 55.7-86.6 deg at every corner, load and level
(55.6); settle_150p 3.57-5.44 us (3.58-5.44) and settle_1n 10.3-13.4 us (10.3-13.4); settle_1n_typ
11.94 us at tt (11.95), the stretch row's 12 us met; overshoot at most 4.2 mV (full step, ff_hot)
and 1.5 mV (mid step) (4.2, 1.5); on 30 samples: settle_mm_1n 11.6-19.3 us at ss_hot (12.0-18.0),
pm_mm 52.9-69.6 deg (52.8-67.4), overshoot_mm_full 1.9-8.7 mV and overshoot_mm_mid 0.4-6.9 mV at
ff_cold, 150 pF (1.0-9.0, 0.4-6.1), wake_mm 8.1-22.2 us at ss_hot (8.6-21.1), slewing level 221-358
uA at ss_hot, 1 nF (231-379); the boost's level at a 1.2 V error 450-727 uA up and 611-794 uA down
over the corners (the same) and 464-902 uA on 30 samples at tt (449-934); wake 8.1-10.7 us at 1.65
V and 8.6-16.0 us at 0.3 and 2.7 V (8.2-10.8, 8.7-16.0); quiescent 7.74 uA at tt (7.75); trim step
1.18 mV on the nominal die (1.84); trim residual at most 2.17 mV (2.31); power-down 14.3 nA at
ff_hot (14.3); model_settle 1.04 % (1.06). The parts alone, on issue 24's layout (2026-12-26
07:07-07:09 UTC): the core SIGNOFF PASS, 7,912 um2; the DAC SIGNOFF PASS, 1,270 um2; the macro
SIGNOFF PASS, 9,945 um2, its settling rows on the whole macro extracted within 0.5 ns of the leaves'
at tt (11.944 us).

trim_range_model (project row of issue 8, the model's range at least 44 mV): 36.3 mV at tt (55.7).
A step near 1 mV gives at most about 40 mV in 31 steps (note 67); the range covers every sample of
the 100-sample run, codes 8 to 27. Listed; the lead is asked whether the row stands.

load_error (project row, 5 mV mean error with +-20 uA drawn; R11, R19): 9.7-26.9 mV (9.7-26.9). Out
of reach with this architecture by analysis: 20 uA at 5 mV needs about 4 mS of DC transconductance;
the floor path gives (1.25 gm_in) x 11-12.5, about 0.2 mS, and saturates at its copies' currents, so
20 uA comes from a wide device beyond its dead zone, or now from the boost, which a 20 uA load turns
partly on: its tails lift gm_in and took the worst case from 61.1 to 26.9 mV. Even with every pole
scaling with the load current the error would be at least (I_f / G_m0) ln(I_L / I_f), about 11 mV
(R19). States recorded: the first cut (a 126 mV p-p limit cycle at 12 uA, no mean), the first rework
(22.9-63.7 mV, no ripple), issue 6's and issue 7's final state (26.0-58.0 mV), note 40's (29.4-61.1
mV), issue 13's (9.8-26.9 mV, no ripple), issue 14's layout (9.7-26.9 mV) and issue 20's trim
(9.7-26.9 mV). The row stays printed as unmet with its best figure, 26.9 mV at worst; the lead is
asked for its out_of_reach.

Loaded loop (stretch rows pm_loaded_2u and pm_loaded_20u, the project's design check of R4): with
a DC load the boost is partly on. With 2 uA drawn it sits at its threshold, and in 18 of those 60
runs the loop bench reads a negative loop gain at 1 Hz: with the outer loop open at fb, the boost's
own loop (pin current, replica, copy, tails, gates) has a DC gain above 1 there and the open stage
latches, so no margin is defined. With 20 uA drawn the boost is at its cap and the margin is
defined wherever the error is within the bench's +-20 mV check (20 of 60 runs are not). Where it
reads one: 41.6 deg least with 2 uA drawn (ff_cold, 1 nF, 0.3 V), 36.5 deg with 20 uA (ff_cold,
150 pF, 1.65 V; 36.6). Closed, the load rows show no ripple in any of their 24 cases (tt and
ff_cold, 150 pF and 1 nF, +-20 uA, three levels). Listed.

Area (issue 7 target, 8,000 um2): met in issue 14, now 7,912 um2, 88.9 x 89.0 um (22,073 um2
before; notes 60-62). The macro: 9,945 um2 (target 10,000).

Via3 inside the core (core_current): six via3 (2.9 mA average) join each of the out, vdd and vss
columns to its wide track in the output rows, against the 3.92 mA peak pin current; ten via3 on
2.2 um columns took the 1 nF stretch row past 12 us (note 62). Listed.

Stretch rows and design targets: pretrim_sigma 5.05 mV (3 mV; 5.19); the issue-6 target of 6.5 uA
quiescent is missed (7.74 uA at tt), and so, by 0.01 uA on the bench's window, is issue 13's "no
higher than 7.73 uA" (notes 53, 54).

## Block runs of the first cut

Run: `make blocks` on the first cut's circuits (commit 54af407's cells), 2026-12-24; the rework's
block runs are in the next section.

### Node poles and G_m at rest (findings R1, R3)
`signoff sim ... poles --corner tt,ss_cold,ff_cold --at vout=0.3,1.65,2.7`. The loop is opened as in
the loop bench and the pin held at AC ground; 1 A AC into each node in turn gives its resistance R
and, from the -3 dB corner, its capacitance C. A node of a pair that is off at that output level
(xa, xb at 0.3 V) carries no current and is left out. At tt, vout 1.65 V:

| node | R (MOhm) | C (fF) | pole (MHz) | pole / f_u(150 pF) |
|---|---|---|---|---|
| gp | 1.69 | 39 | 2.39 | 5.8 |
| gn | 1.63 | 54 | 1.80 | 4.4 |
| na (trima) | 0.068 | 666 | 3.54 | 8.6 |
| nb (trimb) | 0.071 | 272 | 8.27 | 20 |
| pb | 0.35 | 339 | 1.34 | 3.3 |
| xa | 0.103 | 228 | 6.80 | 17 |
| xb | 0.107 | 231 | 6.47 | 16 |

G_m at rest: 292, 386 and 338 uS at tt and 0.3, 1.65, 2.7 V (1.32:1 with the tail switches); f_u at
1.65 V is 410 kHz at 150 pF and 61.5 kHz at 1 nF. ss_cold: 318-393 uS; ff_cold: 360-521 uS (f_u
552 kHz at 150 pF, above the plan's 0.3-0.4 MHz). R_g of gp and gn is 1.0-2.0 MOhm over the three
corners, above the plan's 0.5-1 MOhm (the shunts run at 25 nA, not 50 nA); C_g is 39-56 fF.
Against the plan's phase budget, pb (the PMOS diode of the pull-up copies, 0.2 uA into 335 fF) is the
slowest node at 2.7-4.0 x f_u(150 pF), and gn sits at 4.4-4.8 x at 1.65 and 2.7 V: below the plan's
10 x for a current node and 8 x for a gate. The loop bench still gives 59.5 deg or more at every
corner (sign-off run), because the A and B paths run in parallel and pb carries only half the
signal; the sum of the seven nodes' lags (an overstatement) is 54-58 deg at 1.65 and 2.7 V.

### Headroom of the boosted path (finding R2)
`signoff sim ... headroom --corner ss_cold,ss_hot --at vin=0.3,1.65,2.7 --at dir=1,-1`: fb at the far
rail, the pin held at inp, 0 to 20 uA added to both tails; least of |VDS| - |Vdsat| over the active
pairs with their tails, loads and load copies, the summing and pb diodes, and the boost mirror
outputs (a pair that is off at that input is left out, and so are the selector's outputs, whose
drains are the gate nodes).

| corner | rising 0.3 V | rising 1.65 V | rising 2.7 V | falling 0.3 V | falling 1.65 V | falling 2.7 V |
|---|---|---|---|---|---|---|
| ss_cold | +514 (MP2) | +274 (MTN) | +128 (MN1) | +121 (MN2) | -250 (MFCP) | +260 (MN1) |
| ss_hot | +409 (MP2) | +251 (MP2) | +152 (MN1) | +171 (MN2) | -235 (MFCP) | +301 (MN1) |

(mV at 20 uA of extra tail current, the least device in brackets.) Every pair device now keeps its
saturation at 3.0 V. Open: falling at 1.65 V the P tail sits near vdd (at 3.0 V the P pair has only
a few hundred mV there), so the P tail's boost mirror MFCP is in triode and that boost is throttled.

## Block runs of the rework

Node poles at tt, 1.65 V (`signoff sim ... poles --corner tt --at vout=1.65`, this commit's cells,
2026-12-24 10:00 UTC): G_m 281 uS at rest (f_u 298 kHz at 150 pF, 44.8 kHz at 1 nF); gp 1.00 MHz
(3.4 x f_u), gn 0.93 MHz (3.1 x), na 2.68 MHz (9.0 x, with the splitter's five copies on it), nb
11.7 MHz, pb 2.62 MHz (8.8 x), xa 7.0 MHz, xb 6.7 MHz. The gate nodes sit well below the plan's 8 x:
the floor ratios spend them for 1 nF speed (design failures 23, 24); the loop bench still gives
57.8 deg or more at every corner and 48.9 deg or more on mismatch (sign-off run).

Headroom (`signoff sim ... headroom --corner ss_cold,ss_hot --at vin=0.3,1.65,2.7 --at dir=-1,1`,
same cells): at rest every device is saturated but at inp 1.65 V falling (-2.2 mV at ss_cold, +3.3
at ss_hot); at 20 uA of extra tail current the pairs themselves leave saturation at several points
(MN2 -179 mV at ss_hot, 1.65 V falling; MN1, MP1, MP2, MTP and MFCN elsewhere), down to -179 mV.
Listed in signoff/pending (headroom).

The capacitance sweep (R10) and the crossed and skewed corners: docs/sweep-crossings.md. In short:
the phase margin holds at 48.6 deg or more with 50 % added on every high-impedance node and the 1 nF
settling at 21.4 us or less; the 150 pF overshoot at ff_cold grows from 5.3 to 14.2 and 22.4 mV;
at the crossings every figure met its row but the quiescent current at ff 3.0 V 85 C and sf (8.22
and 8.45 uA, where the row is set at tt only).

## Block runs of the drawn core (issue 8)

`make blocks` on this commit (the extracted core with note 40's output stage and the schematic trim
DAC), 2026-12-24 19:02 UTC. Node poles at tt, 1.65 V: G_m 281 uS (f_u 298 kHz at 150 pF, 44.8 kHz
at 1 nF, as the schematic's 281 uS); gp 281 fF, 0.76 MHz (2.6 x f_u; the schematic 1.00 MHz, 3.4 x);
gn 225 fF, 0.75 MHz (2.5 x; 0.93 MHz); na 1170 fF, 2.66 MHz (8.9 x); nb 296 fF, 10.4 MHz; pb 306 fF,
2.11 MHz (7.1 x; 2.62 MHz). The same run before note 40 (17:23 UTC) gave these within 2 %. The gate
nodes sit at 2.5-4.6 x f_u(150 pF) over tt, ss_cold and ff_cold and 0.3, 1.65, 2.7 V, below the
plan's 8 x; the loop bench gives 50.4 deg or more (README), and this is the floor loop's thin
margin on mismatch (note 41). The model's lumped lag, from G_m(f)'s phase (0.33 MHz at tt), stands
for these poles together.

Headroom at 3.0 V (ss_cold, ss_hot; inp 0.3, 1.65, 2.7 V; both directions; fb at the far rail, so
the wide device and its boost conduct): with note 40's up boost of 9 units the N pair's MN1 leaves
saturation at inp 2.7 V rising before any extra tail current, -78 mV at ss_cold and -114 mV at
ss_hot (before note 40: +88 and +41 mV), and down to -264 mV with 20 uA extra (ss_hot); elsewhere
as before: -2.2 mV at rest at worst (ss_cold, 1.65 V falling) and -178.9 mV with 20 uA extra
(ss_hot, 1.65 V falling, the P tail MTP). The settle and wake rows hold at every corner with it
(listed as headroom).

## Block runs of issue 13's drawn core

On the final extraction of issue 13, 2026-12-25 UTC. `make blocks` (01:15 UTC): node poles at tt,
1.65 V: G_m 237 uS (f_u 252 kHz at 150 pF, 37.7 kHz at 1 nF; 281 uS before: the floor replicas at
26 and 12 units, R15); gp 301 fF, 0.71 MHz (2.8 x f_u); gn 242 fF, 0.70 MHz (2.8 x); na 1117 fF,
2.78 MHz; pb 315 fF, 2.06 MHz (8.2 x). Over tt, ss_cold and ff_cold and 0.3, 1.65, 2.7 V the gate
nodes sit at 2.8-5.1 x f_u(150 pF). The headroom part of `make blocks` gave no figure at first:
its deck read the old boost's 40/1 mirrors by their extracted names; it now reads the boost's
outputs into the tails (MBGU, MBND into ibn; MBGD, MBPU into ibp) and ran (`signoff sim ...
headroom --corner ss_cold,ss_hot --at vin=0.3,1.65,2.7 --at dir=1,-1 -j 3`, 01:19 UTC). With fb at
the far rail the boost is on at its cap (about 18 uA a tail) before any extra current: MN1 keeps
+153 mV (ss_cold) and +161 mV (ss_hot) at inp 2.7 V rising with 20 uA extra (-78 and -114 mV on
issue 8's circuit); at 1.65 V falling the down boost's P mirror output MBGD (4/1) leaves saturation,
-215 and -259 mV with no extra, -319 and -386 mV with 20 uA extra, so the P tail takes less of the
down boost there; elsewhere +153 mV or more. Listed as headroom; the settle and wake rows hold.

`make crossings` (01:16-01:17 UTC, docs/sweep-crossings.md): every locked row met at ss_hv_cold,
ff_lv_hot, sf and fs but the quiescent current, 8.23 uA at ff_lv_hot and 8.46 uA at sf (the row is
at tt). Quiescent at the five corners (`signoff sim ... quiescent --corner ... --samples 0 -j 5`,
01:21 UTC), inp 0.3/1.65/2.7 V: tt 7.05/7.42/7.76, ss_cold 6.41/6.94/7.03, ss_hot 6.69/7.26/7.48,
ff_cold 7.64/8.04/8.45, ff_hot 7.64/8.09/8.54 uA.

Step sizes (review finding F13-1; `signoff sim ... settle --corner tt,ff_cold --at cload=150p,1n
--at vlo=... --at vhi=... --samples 0 -j 4`, 01:20-01:32 UTC), steps of 10, 20, 50 and 100 mV
about 1.65 V: overshoot at most 1.0 mV in all 16 cases (no regenerative boost on a mid-size step);
150 pF settles in 0.62-1.86 us; 1 nF in 3.7-8.1 us, and 10.23 us for the 50 mV fall at tt (7.94 at
ff_cold): a step that does not fire the boost closes on the floor loop alone (tau about 4.4 us at 1
nF), while the 100 mV step fires it (pin current 113-217 uA) and settles in 2.8-4.8 us.

Pin leakage (R18), `make leakage` (01:21 UTC, docs/leakage.md): as on the release circuit within
0.001 nA: the devices' own leakage at most 9.91 nA (ff, 3.6 V, 85 C, pin at 3.3 V), 10.44 nA at
ngspice's default gmin; the boost adds no device on the pin but the MIM capacitors.

## Block runs of issue 14's drawn core and DAC

On issue 14's final extraction (the core of note 62, the flat DAC), 2026-12-25 UTC. `make blocks`
(05:23 UTC): node poles at tt, 1.65 V: G_m 237 uS (f_u 252 kHz at 150 pF, 37.7 kHz at 1 nF, as in
issue 13); gp 293 fF, 0.73 MHz (2.9 x f_u); gn 249 fF, 0.68 MHz (2.7 x); over tt, ss_cold and
ff_cold and 0.3, 1.65, 2.7 V the gate nodes sit at 2.7-5.0 x f_u(150 pF). Headroom (ss_cold,
ss_hot, 3.0 V): MN1 keeps +153 mV (ss_cold) and +161 mV (ss_hot) at inp 2.7 V rising with 20 uA
extra; at 1.65 V falling MBGD leaves saturation, -215 and -259 mV with no extra, -319 and -386 mV
with 20 uA extra, to the mV as on issue 13's layout (listed as headroom). `make crossings`
(05:20-05:21 UTC, docs/sweep-crossings.md): every locked row met at the four crossings but the
quiescent current, 8.22 uA at ff_lv_hot and 8.45 uA at sf. Quiescent at the five corners
(05:19 UTC), inp 0.3/1.65/2.7 V: tt 7.05/7.41/7.75, ss_cold 6.41/6.94/7.02, ss_hot 6.69/7.25/7.47,
ff_cold 7.65/8.04/8.45, ff_hot 7.64/8.08/8.54 uA. Pin leakage (`make leakage`, 05:24 UTC): at most
9.91 nA (ff, 3.6 V, 85 C, pin at 3.3 V), as before.

## Block runs of issue 20's circuits

On issue 20's circuits (the trim unit at 7.5 nA, the keep-alive sinks at 84 nA; issue 14's layout
otherwise), both leaves extracted, 2026-12-25 UTC. `make blocks` (15:18-15:19 UTC): node poles at
tt, 1.65 V: G_m 237 uS (f_u 252 kHz at 150 pF, 37.7 kHz at 1 nF); gp 292 fF, 0.73 MHz (2.9 x f_u);
gn 249 fF, 0.68 MHz (2.7 x); over tt, ss_cold and ff_cold and 0.3, 1.65, 2.7 V the gate nodes sit
at 2.7-5.0 x f_u(150 pF). Headroom (ss_cold, ss_hot, 3.0 V): MN1 keeps +153 mV (ss_cold) and +161
mV (ss_hot) at inp 2.7 V rising with 20 uA extra; at 1.65 V falling MBGD leaves saturation, -215
and -259 mV with no extra, -319 and -386 mV with 20 uA extra, to the mV as in issue 14 (listed as
headroom). `make crossings` (15:20-15:22 UTC, docs/sweep-crossings.md): every locked row met at the
four crossings but the quiescent current, 8.27 uA at ff_lv_hot and 8.46 uA at sf. Quiescent at the
five corners (15:18 UTC), inp 0.3/1.65/2.7 V: tt 7.03/7.39/7.74, ss_cold 6.33/6.86/6.95, ss_hot
6.67/7.23/7.45, ff_cold 7.63/8.02/8.43, ff_hot 7.68/8.12/8.57 uA. `make minload` (15:18-15:20 UTC):
109 pF, as before. Pin leakage (`make leakage`, 15:19 UTC): at most 9.91 nA (ff, 3.6 V, 85 C, pin
at 3.3 V), as before.

## The rest current on mismatch samples (issue 21)

The quiescent bench voided a sample whose pin sat more than 5 mV from its input, which a pre-trim
offset of 5 mV sigma does, by the normal law, on about a third of the samples; with ownoff = 1 it
first takes the sample's own offset at each level by an operating point and judges the pin against
it, as the settle and wake benches do. Reported rows quiescent_mm (100 samples at tt) and
quiescent_mm_fast (30 at ff_cold and ff_hot), `signoff sim signoff/sapdrive.toml quiescent -j 7`,
2026-12-25 15:31-15:35 UTC, on issue 20's circuits: at tt 7.07-8.30 uA, mean 7.70 uA, 13 of 100
above 8 uA (the nominal die 7.74 uA, the same run); at ff_cold 7.79-9.23 uA, mean 8.46 uA; at ff_hot
8.08-9.09 uA, mean 8.59 uA. The specification's row is the nominal die's; the README and the
datasheet state these beside it.

## Runs on issue 24's layout

Each leaf's hvi is its outline, 0.2 um or more around every diffusion and tap (HVE in
layout/draw.py; diff/tap.22, 0.18 um): the core reaches 0.05 um lower at its bottom edge, the DAC
is 0.1 um wider and 0.05 um taller, its array and wiring 0.05 um right of where they were against
its switch row. The core's extraction is the same to the byte; the DAC's differs only in its wire
capacitances, each within 5.3 aF (167.0 fF in all), its devices written in the same order, so the
mismatch samples are the same dice. Rerun on it, 2026-12-26 UTC, on 8 cores: the sign-off run
(07:25-07:47), the parts alone (07:07-07:09, SIGNOFF PASS), the model bench at every corner
(07:12-07:15), the quiescent bench at every corner (07:12-07:13) and on mismatch samples
(07:50-07:54), `make minload` (07:19-07:22), `make trim-yield` (07:12-07:14), `make crossings`
(07:16-07:19), `make leakage` (07:16), `make blocks` (07:54) and `make curves` with `make step`
(07:22-07:25). Every figure is issue 20's to its printed digit but three: the slewing level's
first sample, 233.37 uA (233.36; a reported figure); the margin at 109 pF, ff_hot, 45.58 deg
(45.59; the minimum load stays 109 pF); the power-down current at fs, 4.993 nA (4.994). The areas:
7,912, 1,270 and 9,945 um2 (7,907, 1,265 and 9,936).

## Issue 13's rows and the pin leakage, on the release circuit (commit a3c0226)

These figures are of the release circuit, commit a3c0226's cells and layout (the extracted core
with the schematic trim DAC, `make extract` first), run with this issue's benches; they are not
in the README's table and are to be run again on the reworked output stage. Each is one `signoff
sim signoff/sapdrive.toml ... -j 2` of a clone, 2026-12-24/25 UTC; the other rows that such a
run prints at its overridden parameters are not figures of those rows.

- wake_levels (R17), `wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, 23:40-23:41:
  met, 10.36-28.70 us. At 2.7 V: tt 21.15, ss_cold 23.66, ss_hot 28.70, ff_cold 12.89, ff_hot
  20.40 us; at 0.3 V 10.36-15.94 us. The locked wake row (1.65 V) reads as before, 8.55-16.92 us.
- wake_mm (R17), `wake --corner ss_hot --samples 30`, 23:34-23:40: missed, 37.06 us at 2.7 V,
  sample 24, 1 of 90 runs over 30 us (then 29.66 us, sample 22; 29.59 us, sample 29); 0.3 V
  14.30-18.78 us, 1.65 V 12.36-17.81 us; own offsets -11.6 to +12.3 mV.
- overshoot_mm_full (R16), `settle --corner ff_cold --samples 30 --at cload=150p --at ownoff=1`,
  23:41-23:52: missed, 20.46 mV (sample 25), 12 of 30 over 10 mV (0.42-20.46 mV), all on the
  rising edge (falling 0.21-1.70 mV).
- overshoot_mm_mid (R16), the same run: missed, 25.26 mV (sample 8), 13 of 30 over 10 mV
  (2.66-25.26 mV); rising up to 25.26 mV, falling up to 19.02 mV.
- slew_mm (R14, reported), `settle --corner ss_hot --samples 30 --at cload=1n --at ownoff=1 --at
  vlo=0.3 --at vhi=2.7`, 23:54-00:00: 170.0-801.0 uA (nominal 522.4 uA, the falling edge; rising
  694.9 uA). The three lowest are the three slowest settlers: sample 18, 170.0 uA (falling; ts
  34.2 us), sample 25, 193.7 uA (falling; 30.3 us), sample 24, 197.7 uA (rising; 36.2 us).
  settle_mm_1n on the same runs: 16 of 30 over 25 us, 18.74-36.22 us, as the release sign-off.

Cause of the three misses: R14 and R16 (the tail boost's level is a loop gain near 1 of small
copies, so the fast-boost samples overshoot and the slow-boost ones wake and settle late); left
to the rework of the tail boost, not mended here.

Leakage (R18), `make leakage` (docs/leakage.md), 2026-12-25 00:03 UTC: the devices' own leakage
into the pin is at most 9.91 nA (ff, 3.6 V, 85 C, pin at 3.3 V), 3.48 nA at tt 85 C and 0.19 nA
at tt 27 C; a floating pin at ff 85 C falls at 66 mV/ms on 150 pF and 9.9 mV/ms on 1 nF. R18's
8.5 nA at 1.65 V is not what this bench reads at 1.65 V (5.47 nA at the default gmin, 5.78 nA at
1e-15 S) but is what it reads at 2.7 V (8.57 nA).

### 44. The leakage bench's first form read a transient 10 us after each pin step: low at 85 C
It held the pin at each level for 20 us (as the powerdown bench) and read the mean current over
the last 10 us: at ff 85 C, 3.3 V, 9.35 nA against 10.44 nA from an operating point (00:00 and
00:01 UTC). Cause: the powered-down nodes that the pin couples to settle through leakage, slower
than 10 us. Fix: one operating point a level (alter of the holding source), the steady state of
a held pin; a transient-op fallback voids the run.

### 45. ngspice's default gmin is 1 nA of the pin's leakage
At the default gmin (1e-12 S across every junction, times the instance's m) a 0 V pin drew
-1.05 nA at tt at every temperature, in proportion to vdd over the corners (0.318 nS). Cause: the
output arrays' drain junctions, 318 PMOS units from vdd and 190 NMOS units to vss; with gmin at
1e-15 S the same pin reads -0.002 nA. Fix: the leakage bench runs at both and states both; the
powerdown bench's figures (ipin_*_na, ipd_na) carry the same conductances and are left as they are.

## Traps met here (not in the shared notes)

- A build folder outlives a `git checkout` of the layout: after going back to an earlier layout
  the extraction in build/ was still the moved layout's until `make extract` ran again (a helper
  saw attempt 3's 19.2 mV overshoot on HEAD's sources). CI builds from source; local runs should
  start with `make extract`.
- `signoff sim BENCH --corner a,b` runs every row of the bench at every corner named, the
  mismatch rows' samples too (the trim's 100 samples at three corners), whatever the rows' own
  corners.
- The loop bench's AC answer can come out as garbage at a rest point: at ss_hot and ff_hot, with
  gp's fixed source drawn as one 0.42/20 NMOS, the loop gain alternated between 1 and -5993 from
  one frequency point to the next (the post rightly gave no figure: "the loop is not open", "wrong
  polarity"), while +-2 uA drawn at the pin, or the same source as two 0.42/10 in series, gave a
  clean answer. Not understood; the row gives no figure in such a case, so it cannot pass unseen.
- ngspice's notes on stderr can split a line of stdout when both go to one file: seen as
  "Doing analysis at TEMP = 8Note: Starting dynamic gmin stepping". The trim bench runs ngspice
  under `stdbuf -oL -eL` and rejects a log line that still mixes the two.
- In a .control block, `wrdata poles_$n.dat` reads a variable named `n.dat`: write `poles_$n`.
- `signoff sim ... --at cload=150p,vout=1.65` sweeps cload; give two `--at` options.
- `signoff sim ... trim --corner tt` runs all 100 samples of the trim rows; `--samples 0` gives the
  plain run.
- Once a cell has a layout, benches simulate its extraction, so a [[fault]] patch on the cell's
  schematic alone reaches nothing but LVS ("not an extraction of this cell"): a planted circuit
  fault patches the layout script too and rebuilds the extraction (`build = "make extract"`).
- A schematic device name is gone after extraction (Magic writes X0, X1, ...): the floor and
  headroom benches probe the names that `layout/merge_units.py` builds from nets and sizes.
- Magic's extraction has one device for each drawn unit; see note 32.
- ngspice's gmin (1e-12 S) sits across every junction of an instance times its m: on a device of
  hundreds of units it is a conductance of a few tenths of a nS, about 1 nA at 3.3 V. In .control,
  `option gmin=1e-15` before an `op` leaves the devices' own leakage (note 45).
- A mismatch sample seems to draw its shifts in the netlist's device order: moving devices in the
  layout changed every sample's figures (note 36), so sample N of two layouts are different dice.
- The sign-off's KLayout deck does not check diff/tap.22 (hvi at least 0.18 um around every
  diffusion and tap). `make hvi-check` (layout/hvi_check.py) checks it on the drawn core, DAC and
  macro; CI runs it.

## Block notes

The reasons for the sizes in `cells/`, which the cells give only as short labels. Currents and
voltages named "at tt" are from an operating point of the macro at tt, 3.3 V, 27 C, trim code 16,
inp 0.3, 1.65 and 2.7 V (device currents printed from a dev deck), 2026-12-24; where one figure is
given it is at 1.65 V. Every device has ad = as = 0.29 W and pd = ps = 2 (W + 0.29): a 0.29 um
diffusion on each side of the gate.

Wire loads (the architecture's amendment "Parasitics"): sapdrive_bias, sapdrive_input and
sapdrive_trim (until issue 14 drew it) carry a capacitor Cw_<net> to vss on every routed net but the
supplies, at 0.12 fF/um of minimum-width metal1 or metal2. Each net's whole route is loaded once, in
the block that drives it (a pin in the block it enters; the trim DAC's route to the summing nodes in
sapdrive_trim), with lengths from a compact floorplan (a core of about 8,000 um2 and a DAC of about
2,500 um2): 10-30 um inside a device group, 50-150 um between blocks. Totals: 80.4 fF in
sapdrive_bias, 80.4 fF in sapdrive_input, 81 fF in sapdrive_trim. At tt they moved the 1 nF settling
from 14.28 to 14.26 us (rising edge 11.49 to 11.38 us) and left the quiescent current and the trim
figures as they were (`signoff sim ... settle --corner tt --at cload=1n`, `quiescent --corner tt`,
`trim --corner tt --samples 0`). The reworked select and output blocks carry theirs too (74.4 fF and
26.4 fF: the gate nets gp, gn, gpw and gnw at 120-150 um to their arrays, the splitter's nodes, the
boost mirrors and the pin); added to the first rework they moved the 150 pF mid step's overshoot at
ff_cold from 14.1/12.6 to 16.0/13.9 mV (rise/fall) and the phase margin at tt from 75.6 to 74.8 deg
(eval).

### sapdrive_bias
The bench's 1 uA comes in at ibias through the enable switch XSW into the NMOS diode MB1, which sets
vbn. MB1 (2/4, W/L 0.5) is in weak inversion at 1 uA and is the unit of every NMOS mirror; the
switch is W/L 4, so it drops only a few mV. MB2, half of MB1, feeds the PMOS diode MB3 (W/L 0.5),
which sets vbp: 0.46 uA at tt. MB4 from vbp into the NMOS diode MB5 sets vbt, whose copies are the
trim DAC's unit currents. MB4 carries 0.147 uA at tt (it was a 0.42 um wide fifth of MB3 for 0.1
uA, and the kit's narrow-width terms gave the matched size more). MB5 is 2/3.8, W/L 0.53 against
0.025 a unit, 1:19.5 at tt with the kit's width and length terms (single-device operating points),
so a unit carries 7.5 nA and the trim bench's step on the nominal die is 1.18 mV (row trim_step,
issue 20's sign-off run), the figure that counts. The range, 15 steps up and 16 down from code 16,
covers the 100-sample spread with codes 8 to 27 (design failures 9, 65, 67). MB5 is as wide as MB1,
the widest device of its row, so the row keeps its height.
Mirror lengths are 4 um and more so that the ratios hold in weak inversion. The en inverter is of
minimum 5 V devices and static. With en low the switch opens, XOFN and XOFT hold vbn and vbt at vss
and XOFP holds vbp at vdd, so the bias draws nothing.

Matching (design review R13, the architecture's amendment "Matching"): each device that sets a ratio
has area for sigma(delta VT) <= 4 mV, W L >= 4.2 um2 for an NMOS and 9 um2 for a PMOS (A_VT 8.2 and
12 mV um). MB1 (8 um2, 2.9 mV) and MB5 (7.6 um2, 3.0 mV) have it. MB4 was 0.42/4.2 (1.76 um2, 9.0
mV, so the trim unit moved by about 25 % a sigma) and is now 1.2/8.5 (10.2 um2, 3.8 mV); MB3 was 2/4
(4.2 mV) and is 2.25/4.3 (9.7 um2, 3.9 mV); MB2 was 1/4 (4.1 mV) and is 1.05/4.25 (4.5 um2, 3.9 mV).
Each new size gives its old current at the old bias within 0.7 % (single devices at the macro's
operating point, tt), for the kit's narrow-width and length-bin terms make W/L a poor guide: at W/L
0.1, a 1 um wide MB4 gave 22 % less than the 0.42 um one, and 1.2/8.5 (W/L 0.14) gives the same
0.147 uA. The wider MB4 drifts the other way with temperature: 0.151, 0.147 and 0.144 uA at -40, 27
and 85 C against 0.145, 0.147 and 0.150 uA before (macro operating points at tt), and the trim
bench's residual at tt moved from 0.81 to 0.69 mV with it.

### sapdrive_input
Complementary rail-to-rail pairs with a stacked-mirror load. The N pair MN1 (inp) and MN2 (fb) works
into the PMOS diode loads MPL1 and MPL2, with its body at vss; the P pair MP1 (inp) and MP2 (fb) has
its body at its source, for headroom at inp 1.65 V and 3.0 V. The N pair's load currents are copied
(MPC1, MPC2) and stacked onto the P pair's drains, so that two NMOS diodes carry the summed
currents: on na, A = I(MP2) + I(MN1), which grows when inp > fb; on nb, B = I(MP1) + I(MN2). MNCB
copies B/4 into the PMOS diode pb, the reference of the selectors' pull-up copies. The trim DAC
sinks its two currents from xa and xb, the N pair's loads (design failure 10): the copies carry them
on to na and nb, so its differential current adds an input offset of (I_ta - I_tb) / gm_in, and no
sink can pull a summing diode to the rail. The keep-alive sinks XMKA and XMKB (84 nA each, two
0.42/20 units in parallel) keep xa and xb conducting at trim codes that give one side nothing, and
with the DAC's 16 I_u a side hold the loads' rest current about 0.2 uA above the pair's own, which
the 150 pF overshoot on mismatch follows (design failure 66). ibn and ibp are the tail nodes, where
the output stage's boost currents add.

Sizes: the pairs have area for matching, 100 um2 a device (N, sigma about 1.2 mV a pair) and 150 um2
(P). The N pair's W/L 16 keeps its VGS low under a 20 uA boost, for headroom at inp 2.7 V and 3.0 V;
the loads and their copies (40/2, 80 um2, W/L 20) are in weak inversion at 0.5 uA and need a VSG of
only about 1.3 V at a 20 uA boost; the summing diodes (40/2.5, W/L 16) do the same for the P pair at
3.0 V (design failure 8). The N tail MTN is 1.5/4 against MB1's 2/4 (0.73 uA at tt, design failure
20: the N pair is paid twice, load and copy); the P tail MTP, drawn as 2:1 of MB3, carries 0.75 uA
at tt. MPDB and the selectors' PMOS copies of pb are 5/3 units (15 um2): at L 5 they set pb's pole at
1.5 MHz, at L 2 their channel-length modulation gave -3.6 mV of offset (design failure 16).

Tail switches keep gm_in within about 1.3:1 over the input range (design failure 6). Near the low
rail the N pair's source falls below vrn - VGS(MSWN), and MSWN takes the N tail (with its boost) and
mirrors it 1:1 into the P tail (MPSD, MPSC); below about 1.1 V at inp. Near the high rail MSWP takes
the P tail once ibp rises above vrp + VSG(MSWP) (inp above about vdd - 1.2 V) and mirrors it 1:2
into the N tail (MNSD, MNSC): the N pair's current is paid twice (loads and their copies), so half
of it keeps the quiescent current near 7.5 uA at inp 2.7 V. Both switches are off in between. The
references are diodes of W/L 0.021 near strong inversion: MRFN at 0.15 uA from MRFNB (as MB4) gives
vrn 1.19 V at tt, and MRFP at 0.1 uA from MRFPB (1:10 of MB1) gives vrp 1.84 V, vdd - 1.46 V. Near a
rail the active pair's tail is about 1.5 uA (P, at inp 0.3 V) or 1.1 uA (N, at 2.7 V) at tt; every load
stays in weak inversion at rest.

Matching (as in sapdrive_bias): MRFNB was 0.42/4.2 (9.0 mV) and is 1.2/8.5 as MB4 (3.8 mV); MNSC,
the 1:2 output of the P-to-N tail mirror, was 1/4 (4.1 mV) and is 1.05/4.25 (3.9 mV); both give
their old currents within 0.5 %. Left as they are: MRFP (0.42/20, 8.4 um2, 4.1 mV) sets a voltage,
the P switch's threshold, not a ratio, and 4 mV moves that threshold by 4 mV against hundreds of mV
of room; at L 20 (the model's longest is 20.2 um) it can grow only in width, and W 0.46 moved vrp by
20 mV through the narrow-width terms, more than the mismatch it would remove. MSWN (4/1, 4.1 mV) and
MSWP (4/1, 6.0 mV) are switches whose VGS sets the switch point in the same way. The other ratio
devices have the area: MTN 6 um2 (3.3 mV), MNSD 8 um2 (2.9 mV), MRFN 8.4 um2 (2.8 mV), MRFPB 5 um2
(3.7 mV), MTP, MPSD and MPSC 16 um2 (3.0 mV), MNCB 25 um2 (1.6 mV), MPDB 15 um2 (3.1 mV), the
keep-alive sinks 16.8 um2 a side (2.0 mV), and the pairs, loads and summing diodes 80-150 um2.

### sapdrive_select
The gate drives of the output stage (design failures 10-30 tell how they came to be). A' and B' are
the currents of na and nb as copied here: NMOS copies of the summing diode MNDA (units of 10/2.5)
and PMOS copies of pb (units of 5/3, B/4 a unit).

Floor paths: a class-AB splitter (design failure 22). Node r takes 1.25 A' (MSA, five NMOS units,
sinking) and 1.25 B' (MSB, five PMOS units, sourcing through the cascode MSBC). MKP (NMOS 4/1,
from gp) and MKN (PMOS 8/1, to gn) both have their source on r; their gates hb and lb come from the
replica string MHS (27 nA, 0.42/20 from vbp), MHN (as MKP) and MHP (as MKN), with lb held near vss
by MHL (a sink of about twice I_b, in triode, design failure 25). So VGS(MKP) + VSG(MKN) = VGS(MHN) +
VSG(MHP) and, in weak inversion, I(MKP) I(MKN) = I_b^2, with I(MKP) - I(MKN) = 1.25 (A' - B'). At
rest both carry I_b (24-32 nA over the corners); far from rest the push side takes the whole
difference and the other falls as I_b^2 / I, so G_m is about the same at rest and far from it.
The cascode MSBC holds MSB's drains near pb's level, so that the B' copy tracks the A' copy over
corners (design failure 26); its gate pbc comes from its own stack (MCB1, MCB2 on a 42 nA sink,
at the current densities of MPDB and MSBC), which costs no room in the B/4 branch.

Floor replicas: MRP, 26 units of 0.42/1 (10.9 um2, sigma(delta VT) 3.6 mV at A_VT 12 mV um), is
1:11 of MOP1's 286 units; MRN, 12 units (5.0 um2, 3.7 mV at 8.2 mV um), is 1:12.5 of MON1's 150
(issue 13, R15: 22 and 10 units, 1:13 and 1:15, before). The lower ratios take the rest G_m from
281 to 237 uS at tt and the gate poles from 2.5 to 2.8 x f_u(150 pF), which gives pm_mm its margin
on every sample (51.8 deg least, issue 13's sign-off run; 40.6 before); the 1 nF speed comes from
the boost. Each takes a fixed part from a long source (MFP 39 nA, two 0.42/10 in series from vbn;
MFN 38 nA, 0.6/20 from vbp) and the splitter's share: at rest a floor I_f of about 0.7-1.1 uA over
30 samples (rows rest_floor_p, rest_floor_n); under drive the idle device holds at least 11 x 39
or 12.5 x 38 nA, about 0.43-0.48 uA (design failure 30).

Wide paths: gpw is the diode of 4 units of 0.42/0.5 (1:8 of MOP2); it takes A'/4 (MWUA, one NMOS
unit) against 1.4 B'/4 (MWUB, 7/3): no current while A' < 1.4 B' (a dead zone of about +-20 to
+-25 mV of input error at ss_hot), beyond it MOP2 carries 8 (A'/4 - 1.4 B'/4), which falls
continuously to zero as the error closes (the amendment's handover). gnw is the mirror image
with a 5-unit diode (1:8 of MON2) and a 1.45 offset (MWDA 14.5/2.5 against MWDB's B'/4): the
down path a little weaker than the up path, which kept the mid step's fall within 10 mV at the
fast corners (design failure 28). MWUB and MWDA are not whole units of their references: the
offsets are margins against the copies' mismatch (design failures 15, 23), not precise ratios.

### sapdrive_output
The output devices in units of 0.42 um, written m=N mult=N: MOP1 286 and MON1 150 units at L 1 (L 1
for output resistance, design failure 3), held at I_f by the floor replicas; MOP2 32 and MON2 40 units
at L 0.5 (design failure 40), off at rest, which slew the pin with the boost (2.2 mA peak into 1 nF
at tt, settle's `ipeak_ma`).

Boost (dynamic-current feedback, issue 13, R14; notes 49-53): the output drive is taken from the
floor gates, whose devices carry most of the slewing current, and its level is set by sizes, not
by a loop gain near 1. Up side: XMBRP, 4 units of MOP1 on gp (4/286), sends the pull-up's current
into mu; XMBTU (0.42/20 on vbn) takes the first 42 nA, three times the replica's rest current (14
nA at tt), so the boost is dark at rest and on small steps (a 50 mV step does not fire it: block
runs of issue 13); the sense diode XMBSU (1/4, 4 um2) takes the rest, and the copy XMBCU (1/4, 1:1)
sinks it from bu, its source on lu, where XMBLU (1/4 on vbn) caps it at 0.45 uA. XCSU, 0.3 pF
(12.25 x 12.25 um MIM) from the pin to lu, takes C dV/dt of a rising pin out of that cap: the copy
is off at 1.5 V/us, so a 150 pF load, which the boost would drive 6.7 times faster than 1 nF, gets
less of it (note 53; 0.2 pF gave 11.9 mV of overshoot on a sample). The boost diode XMBDU (2 units
0.42/1) and its two 80-unit copies XMBPU (into the P tail ibp) and XMBQU (through the 4/1 NMOS
mirror XMBFU/XMBGU into the N tail ibn) give 40 x the copy: about 18 uA a tail at the cap, 624 uA
at the pin with a 1.2 V error at tt (row boost_up). XCBU, 0.2 pF from bu to vdd, sets the turn-on at
the copy's current (note 51); the diode alone recharges it after a step, a 1/t release that holds
G_m up near the end of a step (note 53). The copies are small (0.42/1 units, 34 um2 an 80-unit copy) so
that the boost is fast; the level is the cap times unit counts, not a loop gain near 1: it holds
within 449-933 uA on 30 samples. XMBXD (2 x 1/4 on mu) holds bd at vss while
the up sense is on (note 49). Down side, the mirror image: XMBRN 2 units of MON1 (2/150), XMBTD
0.6/20 on vbp (38 nA), XMBSD and XMBCD PMOS 2/4 (8 um2), XMBLD 2.25/4.3 on vbp (as MB3, 0.45 uA),
XCSD 0.2 pF from the pin to ld (its falling overshoot stays at 4.7 mV or less on 30 samples),
XMBDD 2 units, XMBND into ibn and XMBOD through XMBFD/XMBGD (PMOS 4/1) into ibp, XCBD 0.2 pF,
XMBXU (2 x PMOS 2/4 on md) holding bu at vdd. Standing current: the replicas' rest current through
the thresholds, 14 and 12 nA at tt.

Layout (layout/sapdrive_core.py): XMBRP sits on the middle strip of MOP1's array, between the
two halves of MOP1 and MRP, and XMBRN likewise in MON1's, so that each replica sees its output
device's gradients; the 80-unit copies are drawn as two halves of A B A B fingers about their
2-unit diode's strip (MBPU/MBQU about MBDU, MBND/MBOD about MBDD); the cross clamp's two units sit
at both ends of the sense row. The sense diode and its copy are neighbours in one row (MBSU |
MBCU, MBSD | MBCD), not common-centroid: their 1:1 is of 4 um2 NMOS and 8 um2 PMOS devices
(sigma(delta VT) 4.1 and 4.2 mV), inside the boost rows' 30-sample spread (449-933 uA).

Power-down: with en low XOFP and XOFPW hold gp and gpw at vdd, XOFN and XOFNW hold gn and gnw at vss,
XOFBU holds bu at vdd and XOFBD bd at vss, so the pin is high-impedance and the boost dark (the
planted fault tests/faults/off_switch_wrong_rail.patch puts XOFN's source on vdd: powerdown must
fail). The planted fault tests/faults/boost_ratio.patch draws the up boost diode at 20 units (its
40:1 at 4:1): boost_up must fail.

### sapdrive_trim
A 5-bit steered current DAC, drawn since issue 14 (its layout below). 31 unit currents I_u, copies
of the bias diode MB5 on vbt, come in groups of 1, 2, 4, 8 and 16; each bit steers its group to
trima (bit 1) or trimb (bit 0). One more unit always goes to trimb, so code 16 gives no differential
current: I_ta - I_tb = (2 code - 32) I_u, at a constant total of 32 I_u. The steering switches are
the units' cascodes, so the DAC adds little capacitance to the summing nodes; they are minimum
devices with the full supply on the gate. Every unit is an instance of its own, so each has its own
mismatch draw. The units are 0.5/20 (10 um2, sigma(delta VT) 2.6 mV against MB5's 3.5 mV, both
within the 4 mV of the amendment "Matching"): W/L 0.025 against MB5's 0.53, 7.5 nA at tt. No device
of the bias, input or trim is written `m=N`, so none needs `mult`. The bit inverters are static CMOS
of minimum size. t4 is the MSB.

Layout (issue 14, redrawn flat to lie under the core; `layout/sapdrive_trim.py`, `make
layout-trim`; picture `docs/layout_trim.png`).
- Floorplan, from the bottom: the row of the ten steering switches (one island of 10 fingers,
  each group's u column between its trima and trimb switches) and the N bit inverters in a ptap
  ring, the P inverters in an ntap ring in their well, under the array's right half (x 50.5-76.2);
  then the unit array in its own ptap ring (the guard ring), 84.0 x 10.8 um, as wide as the block.
  No channels: 17 metal3 tracks over the devices, packed left-edge over the block's whole height
  (the u and vbt tracks over the array; the switch row's nets over the row and, where that is
  full, over the array's right half), each source, drain and gate joined to its track by a metal2
  stub over its own column, as layout/floorplan.py routes the core.
- Ports: metal4 columns only, all right of x 53.8 (KEEP_X 44): vdd, vss, vbt, trima and trimb run
  from their tracks to the top edge, t4..t0 to the bottom edge, each labelled there (71/5, 71/16).
  Port x (centres): trimb 54.0, trima 54.9, vss 58.5, t4 61.2, t3 63.0, t2 63.9, t1 64.8, t0 66.6,
  vdd 72.0, vbt 75.6. In the macro the DAC sits under the core's left edge, and the core's pin
  columns (ibias, inp, vdd, out, vss, en, macro x 2.5-37.1) cross its left half on metal4, where
  the DAC has only metal3 and below; the macro script checks that the DAC's metal4 keeps 1 um
  (3 um from out, vdd and vss) clear of them and moves the DAC right where it would not.
- Matching: the 32 units are one cell, `sapdrive_trim_unit` (a 0.5 um strip under 20 um of poly,
  the poly running in x; source contact at one end, drain contact with its li pad at the other),
  placed 4 columns x 8 rows at a row pitch of 0.82 um (strips 0.32 um apart under the sheet).
  Columns 0 and 1, and 2 and 3, are pairs mirrored about a shared source contact; every unit ends
  at its own drain contact, 0.32 um of diffusion past its gate, so all 32 see the same diffusion;
  the two pairs are 0.4 um apart. Each column's poly is one sheet over its 8 strips, filled across
  the middle gap (0.68 um, between rows 3 and 4) and contacted there once; one metal1 line joins
  the four contacts (vbt). Each source column is one li line from the ring's bottom to its top
  (vss). Each drain reaches its metal2 stub by a metal1 bar into its own gate, 0.45 + 0.6 r um
  long for row r, so the eight stubs of a drain column never meet.
- Common centroid, rows from the top, columns left to right: `4 3 3 4 / 4 4 4 4 / 3 4 4 3 /
  2 1 c 2 / 2 0 1 2 / 3 4 4 3 / 4 4 4 4 / 4 3 3 4`. Every group of 2 or more is made of unit pairs
  placed point-symmetric about the array's centre, so its centroid is the centre (the script
  checks it, `FLOORPLAN=1`); groups 4, 3 and 2 are also symmetric about both axes; bit 0 and the
  constant unit c are the two middle units of the middle rows, half a column and half a row off
  the centre, one each side. Each point-symmetric pair has one unit of each orientation.
- Dummies: a dummy row of four units ends the array at the top and the bottom (the outer strips
  see a strip on both sides, 0.52 um off instead of 0.32, under a poly of their own); the dummy's
  gate is contacted on a tab outwards, and its gate and drain are tied by li to the ring's li
  (vss), its source is on the source column (vss), so LVS drops it and the merged extraction
  leaves it out. The ends of each row need no dummy: every unit ends at its own drain contact.
- Area: 84.4 x 15.05 um = 1,270.2 um2 (signoff's sapdrive_trim.area_um2; was 1,977 um2 as 27.8 x
  70.4 um in channels): from the bottom, the P group's well margin 0.4, the switch row 2.87, the
  well and its gap to the array's ring 0.8, the array in its ring 10.78, hvi 0.2 um over its tap
  (HVE; diff/tap.22, 0.18), as at its left and right.
  Wiring 167.0 fF (pex): vbt 66.8 fF (the sheets and the metal1 line), trima 7.2 fF, trimb 9.3 fF.
- Figures of the DAC alone, extracted: `signoff run signoff/trim.toml` (2026-12-26 07:07-07:09
  UTC, SIGNOFF PASS: DRC clean in the KLayout deck and Magic's rules, LVS, pex, the planted fault
  trim_switch_swapped caught by LVS). Its bench trim_dac holds trima and trimb at vdd - 1 V, feeds
  a copy of MB5 (2/3.8) 0.15 uA for vbt and sweeps the 32 codes. Step 15.435 / 14.187 / 17.075 nA
  at tt / ss_hot / ff_hot, 1.9998 I_u each (I_u 7.718 / 7.094 / 8.539 nA); largest code step off
  the mean by 0.00512 / 0.00522 / 0.00425 steps (row dac_dnl, at most 0.5), INL 0.0026 steps, code
  16 within 0.0028 steps of zero; total current the same at every code (0.0000 %); vbt 834 mV at
  tt. With MB5 at 1.4/4 (issue 14): step 23.666 nA at tt, 0.0042 / 0.0044 / 0.0037 steps.
- The trim bench on both leaves extracted, 100 fixed-seed samples, in issue 20's sign-off run
  (2026-12-25 14:54-15:15 UTC): trim_residual worst 2.172 mV (sample 86; at most 3.5), pretrim
  sigma 5.053 mV (stretch, 3 mV: missed), pretrim -12.70 to 9.71 mV, post-trim at 0.3 V -3.67 to
  6.64 mV, at 2.7 V -3.55 to 2.87 mV, each sample's step (trim_step_mv) 1.052 to 1.430 mV, codes 8
  to 27; on the nominal die the step is 1.184 mV (row trim_step). Issue 14's unit (11.5 nA), the
  same bench at 04:14-04:30 UTC: worst 2.307 mV, sigma 5.186 mV, steps 1.570 to 2.123 mV, codes 11
  to 24.
- The routes between the DAC and the core are drawn in the macro (docs/macro.md, Checks): its
  extraction adds about 8.2, 8.5 and 9.0 fF to trima, trimb and vbt over the two leaves, and 1.7 and
  4.4 fF of coupling from out to trima and trimb (`make macro`, 2026-12-26 07:06 UTC); the sign-off benches
  simulate the leaves alone, so these are in no row but macro_quiescent (signoff/pending,
  trim_routes).

### sapdrive_core
The four blocks of the core. fb is a port of its own so that the loop bench can open the loop; in
the macro it is joined to out at the pin. trima and trimb are the input stage's load nodes xa and
xb, where the trim DAC sinks its currents.

Layout (issue 14, layout/sapdrive_core.py on layout/floorplan.py; notes 60-63): thirteen rows, each
routed over itself, in stacks of one tap ring where rows share a kind and a ring net, 88.9 x 89.0 um
= 7,912 um2, under one hvi 0.2 um or more around every diffusion and tap. Matching kept from issue
13's drawing: the N pair A B B A A B B A (now eight fingers of 10/2.5) on its tail with end dummies;
the P pair A B B A A B B A in its own well on ibp; the loads and copies in four common-centroid
islands; the summing diodes and the selector copies interdigitated; MRP/MBRP and MRN/MBRN at the
centres of MOP1's and MON1's arrays; the boost's 40:1 copies in halves about their diodes. Every
port's metal4 column runs to the bottom edge.

### sapdrive
The macro: the core with fb joined to out at the pin, and the trim DAC, whose currents go to the
core's load nodes xa and xb. Drawn by layout/sapdrive_macro.py (issue 14): the DAC under the core,
a metal3 channel between them, every pin on metal4 at the bottom edge; 90.26 x 110.19 um = 9,945
um2; its LEF lef/sapdrive.lef (docs/macro.md).
