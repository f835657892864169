# sapdrive: trimmed class-AB rail-to-rail buffer, SKY130 5 V devices: datasheet

Hard macro for a microcontroller's DAC and reference pin. Every figure below names where it comes
from, in the column "From":

- **X**: the transistors, with the core drawn and extracted (Magic's extraction with capacitance of
  `layout/sapdrive_core.py`'s GDS, parallel units merged by `layout/merge_units.py`) and the trim
  DAC as a schematic (it is not drawn);
- **S**: the schematic alone;
- **M**: the Python model (`sapdrive/model.py`), from its block runs at the same corner.

and the run that made it, in the column "Run" (section 13 lists the runs). "Corners" are the
specification's five: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold
(3.6 V, -40 C), ff_hot (3.6 V, 85 C). Min and max are over the corners (and the levels and loads
named); typ is tt. A dash is a figure that was not run.

## 1. Description

sapdrive buffers a DAC or reference voltage from 0.3 to 2.7 V onto a pin loaded with 112 pF to
1 nF (150 pF to 1 nF specified), from a 3.0-3.6 V supply at -40 to 85 C, with at most 8 uA at rest
(tt) and 15 nA in power-down. The input stage is a pair of complementary pairs with tail switches;
current selectors drive a split class-AB output stage: floor devices MOP1/MON1 that carry the rest
loop at about 1 uA, and wide devices MOP2/MON2 that switch on beyond a dead zone of about 20 mV.
The dynamic tail boost senses the floor devices' current through small replicas: above a
threshold of three times their rest current, a copy capped at 0.45 uA (less C dV/dt of the pin, so
that a small load gets less of it) goes 40:1 into both input tails, about 18 uA each, and the gates
slew fast while the rest current stays small. A 5-bit steered current DAC into the input stage's
load nodes trims the offset at 27 C.

Features: rail-to-rail input from 0.3 to 2.7 V; unity-gain follower with the sense (fb) joined to
the pin inside the macro; 1 uA external bias; power-down with a high-impedance pin; 1 nF settling
in 11.8 us at tt and 13.3 us at worst; wake in at most 16.0 us into 1 nF; offset within 2.43 mV
after trim over -40 to 85 C on 100 mismatch samples.

## 2. Block diagram

The macro `sapdrive` is wiring only; the core `sapdrive_core` (bias, input, select, output) is drawn;
the trim DAC `sapdrive_trim` stays a schematic.

```
 ibias (1 uA in) --+  en --+
               +---v-------v----+ vbn vbp vbt, en/enb
               | sapdrive_bias  |------------------------------------------+
               +----------------+                                          |
 inp ------->+-------------------+ na (A')   +-------------------+ gp, gn   |   +------------------+
 fb  --+---->| sapdrive_input    |---------->| sapdrive_select   |--------------->| sapdrive_output  |--> out
       |     | N + P pairs,      | pb (B'/4) | floor: class-AB   |  gpw, gnw    | MOP1/MON1 (floor)|
       |     | stacked mirrors,  |---------->| splitter, 1:11 and|------------->| MOP2/MON2 (wide) |
       |     | tail switches     |           | 1:12.5 replicas;  |              | boost: replicas, |
       |     +--^-----------^----+           | wide: 1.4 offset  |              | capped copy, 40:1|
       |        |           |                +-------------------+              +---+---------+----+
       |        |xa, xb     |ibn, ibp                                               |         |
       |        |           +<------------- boost currents (tails) -----------------+---------+
       |     +--+---------------+
       |     | sapdrive_trim    |<-- t4..t0 (pins), vbt
       |     +------------------+   5-bit steered current DAC into the load nodes xa, xb
       +------------------------------ fb: sense, joined to out at the pin --------------------+
```

## 3. Pins

The macro's pins, in the order of its subcircuit (`cells/sapdrive.spice`):

| pin | direction | function |
|---|---|---|
| vdd | supply | 3.0-3.6 V |
| vss | supply | ground |
| ibias | input (current) | sinks 1 uA from the user's source, which must comply up to vdd; turned off with en low |
| inp | input | the voltage to buffer, 0.3-2.7 V |
| out | output | the buffered pin; high-impedance in power-down, holding its charge |
| en | input (CMOS level of vdd) | 1: enabled; 0: power-down |
| t4..t0 | input (CMOS level of vdd) | trim code, t4 the MSB; static while enabled; code 16 (10000) is the untrimmed centre |

The core's own pins (`sapdrive_core`: vdd vss ibias inp fb out en vbt trima trimb) are labelled on
metal4 in the drawn core; fb is a pin of its own so that a bench can open the loop.

## 4. Operating conditions

The conditions under which the figures of sections 5-9 hold, as the specification sets them:

| parameter | min | typ | max | unit |
|---|---:|---:|---:|---|
| supply vdd | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| input inp | 0.3 | | 2.7 | V |
| load capacitance | 150 (112: section 5) | | 1000 | pF |
| bias current into ibias | | 1.0 | | uA |
| logic levels en, t4..t0 | vss | | vdd | V |

## 5. Electrical characteristics

The transistors' figures come from issue 13's sign-off run R1 unless another run is named; the
figures below the line "design figures" are not rows of the specification.

| parameter | conditions | min | typ | max | unit | From | Run |
|---|---|---:|---:|---:|---|---|---|
| quiescent current, enabled | no load, inp 0.3, 1.65, 2.7 V (worst level); limit 8 uA at tt | 7.03 (ss_cold) | 7.76 | 8.54 (ff_hot) | uA | X | R1 (tt), R4 |
| power-down current | en low, pin at 0.3, 1.65, 2.7 V; limit 100 nA at ff_hot | - | - | 14.2 (ff_hot) | nA | X | R1 |
| settling to 3 mV, 0.3-2.7 V step, 150 pF | worse edge; limit 8 us | 3.56 (ff_cold) | 3.93 | 5.37 (ss_hot) | us | X | R1 |
| settling to 3 mV, 0.3-2.7 V step, 1 nF | worse edge; limit 25 us (12 us typ, stretch: met) | 10.2 (ff_cold) | 11.8 | 13.3 (ss_hot) | us | X | R1 |
| phase margin | 150 pF and 1 nF, out 0.3, 1.65, 2.7 V; limit 45 deg | 54.8 (ff_hot, 150 pF, 1.65 V) | 55.3 (150 pF, 1.65 V) | 86.5 (ff_cold, 1 nF) | deg | X | R1 |
| minimum load | smallest C with phase margin 45 deg at every corner and level | | | 112 | pF | X | R3 |
| wake time | en rising, pin from 0 V to within 3 mV of 1.65 V, 1 nF; limit 30 us | 8.3 (ff_cold) | 9.7 | 11.1 (ss_cold) | us | X | R1 |
| wake time, 0.3 and 2.7 V | the same to a 0.3 or 2.7 V input (project row 30 us) | 8.7 (ff_cold, 0.3 V) | 13.9 (2.7 V) | 16.0 (ss_hot, 2.7 V) | us | X | R1 |
| model against transistors, 1 nF settling | 100 abs(model - transistor) / transistor; limit 15 % at tt | 0.30 (ss_hot) | 0.10 | 9.17 (ss_cold) | % | M, X | R1 (tt), R2 |
| *design figures* | | | | | | | |
| overshoot, 0.3-2.7 V step | 150 pF (project row 10 mV) | 1.8 (ss_cold) | 2.9 | 4.0 (ff_hot) | mV | X | R1 |
| overshoot, 0.3-2.7 V step | 1 nF | 0.10 | 0.11 | 0.17 | mV | X | R1 |
| overshoot, 1.55-1.75 V step | 150 pF (project row 10 mV) | 1.0 (tt) | 1.0 | 1.3 (ff_cold) | mV | X | R1 |
| peak pin current, 1 nF step | the settle bench's ipeak | 1.82 (ss_hot) | 2.73 | 3.92 (ff_cold) | mA | X | R1 |
| slewing current, 1 nF | pin current C dV/dt over 40-60 % of the swing, lesser edge | 245 (ss_hot) | 331 | 433 (ff_hot) | uA | X | R1 |
| boosted pin current, pin held, 1.2 V error | rising / falling (project rows: half to twice tt) | 450 / 611 (ss_cold) | 624 / 704 | 727 / 794 | uA | X | R1 |
| unity-gain frequency, 150 pF | out 1.65 V | 182 (ss_hot) | 234 | 311 (ff_cold) | kHz | X | R1 |
| unity-gain frequency, 1 nF | out 1.65 V | 29.2 (ss_hot) | 37.6 | 49.9 (ff_cold) | kHz | X | R1 |
| DC loop gain | out 0.3, 1.65, 2.7 V, 150 pF | 53.4 (ff_hot, 0.3 V) | 54.4-62.4 | 63.1 (ff_cold, 1.65 V) | dB | X | R1 |
| DC error, nominal die, code 16 | final value less input after the step, at 2.7 V | -2.02 (ff_hot) | -1.84 | -1.61 (ff_cold) | mV | X | R1 |
| DC error, nominal die, code 16 | the same at 0.3 V | 0.39 (ff_hot) | 0.52 | 0.62 (ss_cold) | mV | X | R1 |
| mean pin error, +-20 uA drawn | 150 pF and 1 nF, inp 0.3, 1.65, 2.7 V, tt and ff_cold (project row 5 mV: missed) | 9.8 (ff_cold) | | 26.9 (tt) | mV | X | R1 |
| pin ripple, +-20 uA drawn | the same cases | 0 | 0 | 0 | mV | X | R1 |
| phase margin, +-2 uA drawn | 150 pF and 1 nF, out 0.3, 1.65, 2.7 V; 18 of 60 cases give no margin (section 14) | 41.6 (ff_cold, 1 nF, 0.3 V) | | 87.3 | deg | X | R1 |
| phase margin, +-20 uA drawn | the same; 18 of 60 cases beyond the bench's +-20 mV check | 30.7 (ff_cold, 150 pF, 2.7 V) | | 85.7 | deg | X | R1 |
| output noise, 1 Hz-10 MHz | 150 pF, 1.65 V, .noise | 86.9 (ss_cold) | 101.2 | 113.9 (ff_hot) | uV rms | X | R2 |
| output noise, 1 Hz-10 MHz, estimate | the model: the open loop's input noise through L / (1 + L) | 79.6 (ss_cold) | 91.0 | 102.0 (ff_hot) | uV rms | M | R2 |
| output noise density at 1 kHz | 150 pF, 1.65 V | 352 (ff_cold) | 382 | 422 (ss_hot) | nV/rtHz | X | R2 |

The quiescent current is above 8 uA at the fast corners (8.45 uA at ff_cold, 8.54 uA at ff_hot, at
2.7 V, run R4; 8.23 and 8.46 uA at the crossed corners ff 3.0 V 85 C and sf, run R8), where the
specification sets no limit (its row is at tt); on a die at the fast corner the macro draws up to
8.5 uA. The row's 7.76 uA at tt is the mean over the 20 us after the bench's step to 2.7 V, while
the boost's release still decays (7.73 uA at the window's end; docs/notes.md 53). The phase margin
holds 45 deg down to 112 pF and is least at 1.65 V at every corner; below it falls quickly (41.3
deg at 100 pF, run R3). With a DC load the boost engages: it lifts the input tails, which took the
error with 20 uA drawn from 29-61 mV (issue 8) to 10-27 mV, and the loop bench reads a negative
loop gain at 1 Hz with 2 uA drawn in 18 of 60 cases (the boost's own loop at a gain above 1 with
the outer loop open); the closed loop shows no ripple in any load case.

## 6. Offset and trim

The offset at 1.65 V on the 100 fixed-seed mismatch samples of the trim rows, at tt and 3.3 V, each
trimmed at 27 C by the production search and read again at -40 and 85 C (run R1); the step and
range from the model's block runs (run R2) and the trim bench's plain run (R5):

| parameter | conditions | min | typ | max | unit | samples | From | Run |
|---|---|---:|---:|---:|---|---:|---|---|
| pre-trim offset | code 16, 27 C | -14.6 | | 8.8 | mV | 100 | X | R1 |
| pre-trim offset sigma | code 16, 27 C (stretch row 3 mV: missed) | | 5.21 | | mV | 100 | X | R1 |
| residual after trim | worst of -40, 27, 85 C; limit 3.5 mV | 0.10 | | 2.43 | mV | 100 | X | R1 |
| offset after trim, inp 0.3 V | 27 C | -3.39 | | 6.42 | mV | 100 | X | R1 |
| offset after trim, inp 2.7 V | 27 C | -3.95 | | 2.63 | mV | 100 | X | R1 |
| trim step | 27 C, 1.65 V, mean of the 31 steps, nominal die | | 1.84 | | mV | 1 | X | R5 |
| trim step | the model's: I_u (dV/dI_a - dV/dI_b), over the corners | 1.80 (tt) | 1.80 | 1.99 (ff) | mV | 1 | M | R2 |
| trim range | 31 steps | 55.7 (tt) | 55.7 | 61.6 (ff) | mV | 1 | M | R2 |
| trim polarity | a higher code raises out - inp | | +1 | | | 1 | M, X | R2, R5 |
| step's change with temperature | at -40 C and 85 C against 27 C, tt | -16.3 | | +14.0 | % | 1 | M | R2 |
| model's line against the transistors | largest difference over codes 0, 8, 16, 24, 31, 27 C | 0.80 (tt) | 0.80 | 1.09 (ff) | mV | 1 | M, X | R2 |
| trim yield, 3.5 mV at -40, 27, 85 C | pre-trim sigma 5.21 mV and the DAC's unit mismatch | | 99.968 | | % | 100,000 | M | R6 |
| trim yield, stress case | pre-trim sigma 1.5 x 5.21 mV | | 98.681 | | % | 100,000 | M | R6 |

The residual's budget is half a step (0.9 mV), the step's change with temperature times the
correction (16 % of up to 15 mV) and the raw drift of the untrimmed die (-0.73, -0.81 and -0.90 mV
at -40, 27 and 85 C, R2). The model's record (docs/trim-yield.md) finds its 32 failures at pre-trim
offsets beyond 13.6 mV (2.6 sigma), where the step's change with temperature alone exceeds 2 mV.

## 7. Mismatch

Each row on mismatch runs its fixed-seed samples (signoff's seeds 1 to N, one die a sample) at the
corners the design review names (run R1); each sample's shifts are drawn in the fixed device order
of `layout/merge_units.py` (docs/notes.md 41). Settling, overshoot and wake are judged against each
sample's own offset:

| figure | conditions | samples | min | max | limit | met | From |
|---|---|---:|---:|---:|---|---|---|
| phase margin | 150 pF, out 1.65 and 2.7 V, tt and ff_cold | 30 x 4 = 120 | 51.8 | 66.9 | at least 45 deg | 120 of 120 | X |
| settling to 3 mV, 150 pF | ff_cold | 30 | 3.28 | 5.22 | at most 8 us | 30 of 30 | X |
| settling to 3 mV, 1 nF | ss_hot | 30 | 11.8 | 18.1 | at most 25 us | 30 of 30 | X |
| slewing current, 1 nF | ss_hot, lesser edge (reported; nominal 245 uA) | 30 | 229 | 376 | none | | X |
| overshoot, 0.3-2.7 V step | ff_cold, 150 pF | 30 | 1.28 | 8.34 | at most 10 mV | 30 of 30 | X |
| overshoot, 1.55-1.75 V step | ff_cold, 150 pF | 30 | 0.44 | 5.60 | at most 10 mV | 30 of 30 | X |
| wake to 0.3, 1.65, 2.7 V | ss_hot, 1 nF | 30 x 3 = 90 | 8.78 | 21.3 | at most 30 us | 90 of 90 | X |
| boosted pin current, rising | tt, pin held, 1.2 V error | 30 | 449 | 833 | 312-1248 uA | 30 of 30 | X |
| boosted pin current, falling | tt, pin held, 1.2 V error | 30 | 530 | 933 | 352-1408 uA | 30 of 30 | X |
| rest current of MOP1 | 1.65 V, tt | 30 | 0.73 | 1.07 | 0.5-2 uA | 30 of 30 | X |
| rest current of MON1 | 1.65 V, tt | 30 | 0.73 | 1.07 | 0.5-2 uA | 30 of 30 | X |
| residual offset after trim | tt, -40 to 85 C | 100 | 0.10 | 2.43 | at most 3.5 mV | 100 of 100 | X |

The boost's level is set by the copy's cap and unit counts, not by a loop gain near 1 (docs/notes.md
49-53), so the slowest 1 nF sample settles in 18.1 us (36.2 us before issue 13) and the fastest
overshoots 8.3 mV at 150 pF (20.5 mV before). The overshoot on mismatch follows the phase of the
boost's bursts at the pin's arrival more than the boost's level (docs/notes.md 53).

## 8. The model against the transistors

The model bench (`benches/model.py`) takes the model's parameters from block runs at the corner,
on one core and one DAC: the output stage's current I(e, r) from held-pin ramps at 0 and 0.01-8
V/us (the boost is cut back by the pin's rate, so the current is a function of the error e and the
rate r; docs/notes.md 47, 48), G_m(f) at rest with the pin at AC ground (its magnitude is G_m, the
frequency where its phase has fallen 45 deg gives the lumped lag tau_n), the DAC's unit current and
the offset moved by a test current into each load node at -40, 27 and 85 C, and the open loop's
input-referred noise (`.noise`). The step is C_L r = G_m z + I(e, r) - G_m u with r = dx/dt the
root. The same bench runs the transistors' 1 nF and 150 pF steps and their output noise. Run R2,
at every corner (R1 at tt gives the same figures):

| corner | 1 nF, transistors (us) | 1 nF, model (us) | error (%) | 150 pF, transistors (us) | 150 pF, model (us) | noise, transistors (uV) | noise, model (uV) | G_m at rest (uS) | phase margin 150 pF, model (deg) | phase margin 150 pF, 1.65 V, loop bench (deg) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 11.80 | 11.79 | 0.10 | 3.93 | 3.97 | 101.2 | 91.0 | 240 | 56.1 | 55.3 |
| ss_cold | 13.28 | 12.06 | 9.17 | 5.14 | 4.07 | 86.9 | 79.6 | 232 | 57.9 | 59.1 |
| ss_hot | 13.28 | 13.32 | 0.30 | 5.37 | 4.41 | 109.4 | 98.4 | 187 | 56.0 | 55.4 |
| ff_cold | 10.18 | 9.60 | 5.65 | 3.56 | 2.97 | 93.2 | 84.0 | 318 | 56.6 | 56.0 |
| ff_hot | 10.61 | 11.16 | 5.19 | 4.09 | 3.53 | 113.9 | 102.0 | 227 | 56.2 | 54.8 |

The model's 1 nF settling agrees within 9.2 % at every corner (the locked row: 15 % at tt, met
with 0.10 %). Its 150 pF settling is 1.1-20.7 % fast: the transistors' boost starts from rest and
turns on through the sense's threshold and the 0.2 pF on its node, while the law, quasi-static in
e and r, has no such delay (docs/notes.md 48). Its noise is an estimate, 8-10 % below the
transistors': the density agrees within 0.1 % at 1 kHz (382.4 against 382.1 nV/rtHz at tt), and
the model's single lag rounds off the transistors' peak near 300 kHz (section 12). The phase margin
from G_m and tau_n lies within 1.4 deg of the loop bench's.

## 9. Area

| block | area | unit | From | how |
|---|---:|---|---|---|
| sapdrive_core (drawn) | 22,073 | um2 | X | signoff's sapdrive_core.area_um2 of the GDS, 114.8 x 192.3 um (run R7) |
| sapdrive_trim (not drawn) | about 2,700 | um2 | S | estimate: its devices' gate area (324 um2) times issue 8's drawn core's ratio of area to gate area (8.25) |
| sapdrive (core and trim DAC) | about 24,800 | um2 | X, S | the sum |

The specification's targets are 8,000 um2 for the core and 2,500 um2 for the DAC; the core misses
its target (half of its area is metal3 channels and rings of a row's full height, and issue 13's
boost added its devices and four MIM capacitors in a row of their own; signoff/pending, core_area).

## 10. Trim procedure

At 27 C, with inp at 1.65 V and no load current, the production search (`sapdrive/trim.py`):

1. reads the offset (out - inp) at codes 0 and 31: their difference gives the polarity; if both
   readings have one sign, the offset is beyond the range and the search refuses the die;
2. halves the interval between the codes whose readings bracket zero, reading one code a step,
   until two neighbouring codes bracket zero (at most 7 reads in all, no code read twice);
3. keeps the code of the smaller reading, writes it to t4..t0, which stay static from then on.

A missing or garbled reading stops the search with its code named; no code is guessed. The code
holds over temperature: the residual after trim at -40 and 85 C is within 2.43 mV on the 100
samples of run R1.

## 11. Power-down and wake

With en low the ibias switch opens; vbn and vbt go to vss, vbp to vdd; the output gates go to their
off rails (gp, gpw to vdd; gn, gnw to vss) and the boost's nodes bu and bd to theirs, so that no
path from vdd to vss remains and the pin is high-impedance and holds its charge. The power-down
current is at most 14.2 nA (ff_hot, 3.6 V, 85 C, pin at 0.3, 1.65 or 2.7 V; run R1), including
what the pin draws.

Pin leakage in power-down (finding R18; `make leakage`, docs/leakage.md, run R9): the current into
a held pin, from an operating point at each level, tt, ss and ff at -40, 27 and 85 C. The devices'
own leakage (ngspice's gmin at 1e-15 S):

| process, supply | temperature | pin 0 V | 0.3 V | 1.65 V | 2.7 V | 3.3 V or vdd | unit |
|---|---:|---:|---:|---:|---:|---:|---|
| tt, 3.3 V | 27 C | -0.002 | 0.051 | 0.112 | 0.162 | 0.192 | nA |
| tt, 3.3 V | 85 C | -0.051 | 1.071 | 2.107 | 2.945 | 3.475 | nA |
| ss, 3.0 V | 85 C | -0.015 | 0.438 | 0.787 | 1.063 | 1.151 | nA |
| ff, 3.6 V | 85 C | -0.199 | 2.655 | 5.775 | 8.346 | 9.912 | nA |

Into the pin is positive: a floating pin falls at I / C_L, at worst 66 mV/ms on 150 pF and 9.9
mV/ms on 1 nF (ff, 85 C); at -40 C every level is within 0.006 nA. At ngspice's default gmin
(1e-12 S across every junction, as every other bench) a 0 V pin reads about -1 nA more; both
tables are in docs/leakage.md.

On en rising the bias settles, the gate shunts release the gates and the loop slews the pin to the
input: from a pin at 0 V to within 3 mV of a 1.65 V input into 1 nF in 8.3 us (ff_cold) to 11.1 us
(ss_cold), 9.7 us at tt; to a 0.3 or 2.7 V input in 8.7-16.0 us; on 30 mismatch samples at ss_hot
in at most 21.3 us (run R1; limit 30 us). A wake with the pin already near its level, or after the
pin was moved while powered down, is not run (signoff/pending, wake_glitch).

## 12. Typical curves

Made by `docs/plot_curves.py` from the runs named under each (`make curves`: runs R5 and R3, and
`make model` at tt, 2026-12-25 01:24 UTC, for the model's lines and the noise; its figures are R2's
at tt).

The 0.3 -> 2.7 -> 0.3 V step at tt into 150 pF and 1 nF, and its error against the 3 mV band:

![step at 150 pF and 1 nF](step_150p_1n.png)

Phase margin against load, the worst over 0.3, 1.65 and 2.7 V at each corner (run R3):

![phase margin against load](pm_load.png)

Offset against trim code at 1.65 V on the nominal die at -40, 27 and 85 C, transistors and model:

![offset against code](offset_code.png)

Output noise density at 1.65 V into 150 pF, transistors (.noise) and the model's estimate:

![output noise density](noise.png)

## 13. Runs

All on this commit's circuits, layout and benches, 2026-12-25, on 8 cores:

| run | what | time (UTC) |
|---|---|---|
| R1 | `signoff run signoff/sapdrive.toml -j 7`: every row at its corners, 30 or 100 fixed-seed samples where a row says, the planted faults | 00:49-01:06 |
| R2 | `signoff sim signoff/sapdrive.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3` (the model bench at every corner) | 01:15-01:17 |
| R3 | `make minload` (`benches/minload.py`: the loop bench over 22 pF-1 nF and a bisection; docs/minload.md) | 01:22-01:24 |
| R4 | `signoff sim signoff/sapdrive.toml quiescent --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5` | 01:21 |
| R5 | `make curves`: the settle bench at tt into 150 pF and 1 nF, the trim bench's plain run at tt; `make step` (docs/step_1n_tt.png in the README) | 01:24-01:26 |
| R6 | `make trim-yield` (`benches/trimyield.py`: the model bench at tt, then 100,000 dice; docs/trim-yield.md) | 01:27-01:28 |
| R7 | `signoff run signoff/core.toml`: the drawn core alone (DRC, LVS, area, its supply current row): SIGNOFF PASS | 00:48 |
| R8 | `make crossings` (ss 3.6 V -40 C, ff 3.0 V 85 C, sf, fs; docs/sweep-crossings.md) | 01:16-01:17 |
| R9 | `make leakage` (docs/leakage.md) | 01:21 |

## 14. Figures not met

Each is listed in `signoff/pending` with its reason and attempts (docs/notes.md):

- the mean pin error with 20 uA drawn (project row of 5 mV): 9.8-26.9 mV, out of reach with this
  output stage by analysis;
- the loaded-loop design checks: with 2 uA drawn, 18 of 60 cases give no margin (the boost's own
  loop above a gain of 1 with the outer loop open), 41.6 deg least elsewhere; with 20 uA drawn 30.7
  deg least; the closed loop shows no ripple;
- stretch row: pre-trim sigma 5.21 mV (3 mV);
- the core's area, 22,073 um2 against 8,000 um2;
- the model's 150 pF settling (a figure, no row): 1.1-20.7 % fast;
- the boost slews 1 nF in bursts (tails 3-50 uA at about 1.4 MHz); its release after a step decays
  as 1/t, and the review's cases of reversals, pin kicks and the boost's dark margin on mismatch
  at -40 and 85 C are not run.
