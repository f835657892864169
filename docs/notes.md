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

## Figures still missed (in `signoff/pending`)

The run named "the sign-off run" below is `signoff run signoff/sapdrive.toml` by `.ci/run` in a clean
clone of commit 54af407 (the circuits of this issue's last commit), 2026-12-24.

settle_150p and settle_1n (attempts 1-3 in notes 1, 4, 5; the tail switches in note 6): met at every
corner in the sign-off run: 150 pF 2.7-3.4 us, 1 nF 10.4-18.2 us (worst ss_hot).

settle_1n_typ (stretch, 12 us at tt): 14.3 us at tt in the sign-off run. Attempts: 16.1 us (note 5),
22.4 us (note 6, before the tail switches), 16.2 us (tail switches), 11.9 us with a 2:1 offset but
limit cycles at the fast corners (note 7). What is left is the linear loop alone settling the last
50 mV near a rail; the selector law (the idle device held at I_floor/2, so G_m does not halve at
+-4 uA) is the next thing to try.

pretrim_sigma (stretch, 3 mV): 3.73 mV over 100 samples in the sign-off run, about twice the plan's
1.4 mV, which counted only the pairs. Estimated by hand from the kit's A_VT: in weak inversion a
mirror device's current error maps to the input as about its delta-VT times the ratio of the
pair's to the mirror's slope factor, whatever its current; the selector's 25 um2 PMOS copies
(MSPB, MSNB, MPDB: about 2.4 mV of delta-VT each) and the 0.42/1 shunt replicas (about 18 mV) give
more than the pairs (1.2-1.4 mV). Attempts: none yet; the trim range was widened for it (note 9),
which the residual row needed, but the spread itself was not worked on. Next: mirror devices in
moderate inversion (longer L) and larger replicas, weighed against the pole of pb.

Phase margin with current drawn at the pin (the project's stretch rows pm_loaded_2u and
pm_loaded_20u, finding R4): with +-2 uA, 52.9-86.6 deg at every corner (sign-off run); with +-20 uA
there is no figure at any corner: the idle gate rails (the selector law is not built). Attempts:
none yet.

Rest floor under mismatch (review case 1, rows rest_floor_p and rest_floor_n, bounded by 0.5-2 x the
plan's I_floor of 1 uA): 0.59 to 3.08 uA over 30 samples about a nominal 1.46 uA, 5 of 30 outside
(sign-off run). The case named the selector's
copies; by the estimate above the shunt replica's own delta-VT (MRP 0.42/1: about 18 mV, a factor
of 1.5 in weak inversion) is the larger cause. Attempts: none yet. Open: a larger replica costs gate capacitance, so this goes with the
selector law.

## Block runs

Run: `make blocks` on the circuits of the sign-off run (commit 54af407's cells), 2026-12-24.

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

## Traps met here (not in the shared notes)

- ngspice's notes on stderr can split a line of stdout when both go to one file: seen as
  "Doing analysis at TEMP = 8Note: Starting dynamic gmin stepping". The trim bench runs ngspice
  under `stdbuf -oL -eL` and rejects a log line that still mixes the two.
- In a .control block, `wrdata poles_$n.dat` reads a variable named `n.dat`: write `poles_$n`.
- `signoff sim ... --at cload=150p,vout=1.65` sweeps cload; give two `--at` options.
- `signoff sim ... trim --corner tt` runs all 100 samples of the trim rows; `--samples 0` gives the
  plain run.

## Block notes

The reasons for the sizes in `cells/`, which the cells give only as short labels. Currents and
voltages named "at tt" are from an operating point of the macro at tt, 3.3 V, 27 C, trim code 16,
inp 0.3, 1.65 and 2.7 V (device currents printed from a dev deck), 2026-12-24; where one figure is
given it is at 1.65 V. Every device has ad = as = 0.29 W and pd = ps = 2 (W + 0.29): a 0.29 um
diffusion on each side of the gate.

Wire loads (the architecture's amendment "Parasitics"): sapdrive_bias, sapdrive_input and
sapdrive_trim carry a capacitor Cw_<net> to vss on every routed net but the supplies, at 0.12 fF/um
of minimum-width metal1 or metal2. Each net's whole route is loaded once, in the block that drives
it (a pin in the block it enters; the trim DAC's route to the summing nodes in sapdrive_trim), with
lengths from a compact floorplan (a core of about 8,000 um2 and a DAC of about 2,500 um2): 10-30 um
inside a device group, 50-150 um between blocks. Totals: 80.4 fF in sapdrive_bias, 80.4 fF in
sapdrive_input, 81 fF in sapdrive_trim. At tt they moved the 1 nF settling from 14.28 to 14.26 us
(rising edge 11.49 to 11.38 us) and left the quiescent current and the trim figures as they were
(`signoff sim ... settle --corner tt --at cload=1n`, `quiescent --corner tt`, `trim --corner tt
--samples 0`). The select and output blocks carry none yet.

### sapdrive_bias
The bench's 1 uA comes in at ibias through the enable switch XSW into the NMOS diode MB1, which sets
vbn. MB1 (2/4, W/L 0.5) is in weak inversion at 1 uA and is the unit of every NMOS mirror; the
switch is W/L 4, so it drops only a few mV. MB2, half of MB1, feeds the PMOS diode MB3 (W/L 0.5),
which sets vbp: 0.46 uA at tt. MB4 from vbp into the NMOS diode MB5 sets vbt, whose copies are the
trim DAC's unit currents (MB5 W/L 0.35 against 0.025 a unit, 1:14). MB4 carries 0.147 uA at tt and a
unit 11.5 nA, rather than the 0.1 uA and 7 nA of the first cut's ratios (MB4 was a 0.42 um wide
fifth of MB3, and the kit's narrow-width terms gave it more); the trim bench's step (1.30 mV at tt,
`signoff sim ... trim --corner tt --samples 0`) is the figure that counts. The unit sets a step of
about 1.2 mV and a range of about +-19 mV, which the 100-sample spread needs (design failure 9).
Mirror lengths are 4 um and more so that the ratios hold in weak inversion. The en inverter is of
minimum 5 V devices and static. With en low the switch opens, XOFN and XOFT hold vbn and vbt at vss
and XOFP holds vbp at vdd, so the bias draws nothing.

Matching (design review R13, the architecture's amendment "Matching"): each device that sets a ratio
has area for sigma(delta VT) <= 4 mV, W L >= 4.2 um2 for an NMOS and 9 um2 for a PMOS (A_VT 8.2 and
12 mV um). MB1 (8 um2, 2.9 mV) and MB5 (5.6 um2, 3.5 mV) had it. MB4 was 0.42/4.2 (1.76 um2, 9.0 mV,
so the trim unit moved by about 25 % a sigma) and is now 1.2/8.5 (10.2 um2, 3.8 mV); MB3 was 2/4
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
sinks its two currents from na and nb (the summing nodes), so its differential current adds an input
offset of (I_ta - I_tb) / gm_in. ibn and ibp are the tail nodes, where the output stage's boost
currents add.

Sizes: the pairs have area for matching, 100 um2 a device (N, sigma about 1.2 mV a pair) and 150 um2
(P). The N pair's W/L 16 keeps its VGS low under a 20 uA boost, for headroom at inp 2.7 V and 3.0 V;
the loads and their copies (40/2, 80 um2, W/L 20) are in weak inversion at 0.5 uA and need a VSG of
only about 1.3 V at a 20 uA boost; the summing diodes (40/2.5, W/L 16) do the same for the P pair at
3.0 V (design failure 8). The N tail MTN is 1:1 of MB1 (0.99 uA at tt, Vdsat about 0.1 V); the P
tail MTP, drawn as 2:1 of MB3, carries 0.74 uA at tt.

Tail switches keep gm_in within about 1.3:1 over the input range (design failure 6). Near the low
rail the N pair's source falls below vrn - VGS(MSWN), and MSWN takes the N tail (with its boost) and
mirrors it 1:1 into the P tail (MPSD, MPSC); below about 1.1 V at inp. Near the high rail MSWP takes
the P tail once ibp rises above vrp + VSG(MSWP) (inp above about vdd - 1.2 V) and mirrors it 1:2
into the N tail (MNSD, MNSC): the N pair's current is paid twice (loads and their copies), so half
of it keeps the quiescent current near 6.7 uA at inp 2.7 V. Both switches are off in between. The
references are diodes of W/L 0.021 near strong inversion: MRFN at 0.15 uA from MRFNB (as MB4) gives
vrn 1.19 V at tt, and MRFP at 0.1 uA from MRFPB (1:10 of MB1) gives vrp 1.84 V, vdd - 1.46 V. Near a
rail the active pair's tail is 1.73 uA (P, at inp 0.3 V) or 1.34 uA (N, at 2.7 V) at tt; every load
stays in weak inversion at rest.

Matching (as in sapdrive_bias): MRFNB was 0.42/4.2 (9.0 mV) and is 1.2/8.5 as MB4 (3.8 mV); MNSC,
the 1:2 output of the P-to-N tail mirror, was 1/4 (4.1 mV) and is 1.05/4.25 (3.9 mV); both give
their old currents within 0.5 %. Left as they are: MRFP (0.42/20, 8.4 um2, 4.1 mV) sets a voltage,
the P switch's threshold, not a ratio, and 4 mV moves that threshold by 4 mV against hundreds of mV
of room; at L 20 (the model's longest is 20.2 um) it can grow only in width, and W 0.46 moved vrp by
20 mV through the narrow-width terms, more than the mismatch it would remove. MSWN (4/1, 4.1 mV) and
MSWP (4/1, 6.0 mV) are switches whose VGS sets the switch point in the same way. The other ratio
devices have the area: MTN and MNSD 8 um2 (2.9 mV), MRFN 8.4 um2 (2.8 mV), MRFPB 5 um2 (3.7 mV),
MTP, MPSD and MPSC 16 um2 (3.0 mV), MNCB and MPDB 25 um2 (1.6 and 2.4 mV), and the pairs, loads and
summing diodes 80-150 um2.

### sapdrive_trim
A 5-bit steered current DAC; it stays a schematic. 31 unit currents I_u, copies of the bias diode
MB5 on vbt, come in groups of 1, 2, 4, 8 and 16; each bit steers its group to trima (bit 1) or trimb
(bit 0). One more unit always goes to trimb, so code 16 gives no differential current: I_ta - I_tb =
(2 code - 32) I_u, at a constant total of 32 I_u. The steering switches are the units' cascodes, so
the DAC adds little capacitance to the summing nodes; they are minimum devices with the full supply
on the gate. Every unit is an instance of its own, so each has its own mismatch draw. The units are
0.5/20 (10 um2, sigma(delta VT) 2.6 mV against MB5's 3.5 mV, both within the 4 mV of the amendment
"Matching"): W/L 0.025 against MB5's 0.35, 11.5 nA at tt. No device of the bias, input or trim is
written `m=N`, so none needed `mult`. The bit inverters are static CMOS of minimum size. t4 is the
MSB.

### sapdrive_core
The four blocks of the core, the part that is drawn. fb is a port of its own so that the loop bench
can open the loop; in the macro it is joined to out at the pin. trima and trimb are the input
stage's summing nodes na and nb, where the trim DAC sinks its currents.

### sapdrive
The macro, wiring only: the core with fb joined to out at the pin, and the trim DAC, whose currents
go to the core's summing nodes.
