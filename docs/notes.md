# sapdrive: design notes

Design failures met while building the first cut (issue 2), each with its cause and fix, and the
figures of the block runs. Every figure names the run that made it; runs are `signoff sim` of
`signoff/sapdrive.toml` on the schematic (no layout exists yet), on 2026-12-24.

## Design failures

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

## Limits still missed (in `signoff/pending`)

settle_150p. Attempt 1 (note 1): no figure at tt (limit cycle). Attempt 2 (note 4): no figure at tt.
Attempt 3 (notes 4, 5), run `signoff sim ... settle` at every corner: tt 5.5 us, ss_cold 10.3 us,
ss_hot 9.1 us, ff_hot 5.7 us, and no figure at ff_cold, where the pin was still 174 mV off at 54 us
(a limit cycle between the wide devices). The slow corners are slow on the falling edge, where the
wide pull-down lingers half on; ff_cold's faster devices run the pin past the dead zone. Next:
the selector law of the plan (the idle device held at I_floor/2, so no gate has to come back from
its rail), a larger dead zone at the rails, and the tail switch that holds gm_in within 1.3:1.

settle_1n_typ (stretch, 12 us at tt): 16.1 us at tt (attempt 3). The falling edge's last 30 mV are
settled by the linear loop alone at f_u = 22 kHz (0.3 V, one pair on).

Phase margin with current drawn at the pin (the project's stretch rows pm_loaded_2u and
pm_loaded_20u, finding R4): with 2 uA drawn at 0.3 V and cold corners the wide comparator sits half
on and the margin is negative (down to -65 deg at ff_cold, 150 pF); with 20 uA there is no figure:
the idle gate rails. Cause: the dead zone is smaller than the linear error needed at 0.3 V, where one
pair is off, and the idle device is not held at I_floor/2. Open, with the selector law above.

Rest floor under mismatch (review case 1, rows rest_floor_p and rest_floor_n): run
`signoff sim ... floor --corner tt --samples 30`: 0.70 to 2.36 uA (sigma 0.41 uA) about a nominal
2 uA, 7 of 30 samples below 1 uA. Open: see docs/review.md.

## Block runs

### Node poles and G_m at rest (findings R1, R3)
Run: `make blocks` (`signoff sim ... poles --corner tt,ss_cold,ff_cold --at vout=0.3,1.65,2.7`). The
loop is opened as in the loop bench, the pin held at AC ground; 1 A AC into each node in turn gives
its resistance R and, from the -3 dB corner, its capacitance C. At tt, vout 1.65 V:

| node | R (MOhm) | C (fF) | pole (MHz) | pole / f_u(150 pF) |
|---|---|---|---|---|
| gp | 1.81 | 36 | 2.45 | 6.9 |
| gn | 1.76 | 51 | 1.80 | 5.0 |
| na (trima) | 0.088 | 616 | 2.93 | 8.2 |
| nb (trimb) | 0.093 | 242 | 7.12 | 20 |
| pb | 0.44 | 328 | 1.11 | 3.1 |
| xa | 0.118 | 223 | 6.04 | 17 |
| xb | 0.122 | 225 | 5.81 | 16 |

G_m at rest: 336 uS at tt, 1.65 V (f_u 357 kHz at 150 pF, 53.5 kHz at 1 nF); 140 uS at 0.3 V and
213 uS at 2.7 V, where one pair is off. ss_cold 1.65 V: 362 uS; ff_cold 1.65 V: 440 uS (f_u 467 kHz
at 150 pF, above the plan's 0.3-0.4 MHz). R_g of gp and gn is 1.2-2.4 MOhm over the three corners,
above the plan's 0.5-1 MOhm (the shunts run at 25 nA, not 50 nA), and C_g is 35-52 fF.
Against the plan's phase budget, pb (the PMOS diode of the pull-up copies, 0.2 uA into 330 fF) is
the slowest node, at 1.6-3.2 x f_u(150 pF), and na at 0.3 V sits at 2.9-4.8 x: both below the
10 x that the plan asks of a current node. The loop bench still gives 56-64 deg at 150 pF
(docs/review.md, R3), because the A and B paths run in parallel and pb carries only half the signal.

### Headroom of the boosted path (finding R2)
Run: `signoff sim ... headroom --corner ss_cold,ss_hot --at vin=0.3,1.65,2.7 --at dir=1,-1`: fb at the
far rail, the pin held at inp, 0 to 20 uA added to both tails; least of |VDS| - |Vdsat| over the
active pairs, their loads and load copies, the summing and pb diodes, and the boost mirror outputs.
At ss_cold, rising (dir 1): +595 mV at 0.3 V and no extra, but -92 mV from 15 uA extra (the N tail);
-0.9 to -79 mV at 1.65 V (the boost mirror MFCN); -4.5 to -181 mV at 2.7 V (MN1, the N pair's
inp-side device, as R2 predicted). Falling (dir -1) at 1.65 V: -660 to -710 mV at the P-tail boost
mirror MFCP (its drain, the P tail, sits near vdd when the P pair is off at 3.0 V). ss_hot is alike,
down to -259 mV (rising, 2.7 V) and -813 mV (falling, 1.65 V).
So the boosted path is not saturated at 3.0 V: the N pair's drain (the PMOS load's VSG at 20 uA) and
the boost mirrors' outputs leave the pair or the mirror in triode. Open for the next issue: wider
loads (lower VSG under boost), a folded pair drain, and boost mirrors that feed only an active tail.
