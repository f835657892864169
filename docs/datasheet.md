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

sapdrive buffers a DAC or reference voltage from 0.3 to 2.7 V onto a pin loaded with 132 pF to
1 nF (150 pF to 1 nF specified), from a 3.0-3.6 V supply at -40 to 85 C, with at most 8 uA at rest
(tt) and 16 nA in power-down. The input stage is a pair of complementary pairs with tail switches;
current selectors drive a split class-AB output stage: floor devices MOP1/MON1 that carry the rest
loop at about 1 uA, and wide devices MOP2/MON2 that switch on beyond a dead zone of about 20 mV to
slew the pin, while replicas of their drive raise the input tails (the dynamic tail boost). A 5-bit
steered current DAC into the input stage's load nodes trims the offset at 27 C.

Features: rail-to-rail input from 0.3 to 2.7 V; unity-gain follower with the sense (fb) joined to
the pin inside the macro; 1 uA external bias; power-down with a high-impedance pin; wake in at most
16.9 us into 1 nF; offset within 2.7 mV after trim over -40 to 85 C on 100 mismatch samples.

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
       |     | stacked mirrors,  |---------->| splitter, 1:13 and|------------->| MOP2/MON2 (wide) |
       |     | tail switches     |           | 1:15 replicas;    |              | boost replicas   |
       |     +--^-----------^----+           | wide: 1.4 offset  |              +---+---------+----+
       |        |xa, xb     |ibn, ibp        +-------------------+                  |         |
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
| load capacitance | 150 (132: section 5) | | 1000 | pF |
| bias current into ibias | | 1.0 | | uA |
| logic levels en, t4..t0 | vss | | vdd | V |

## 5. Electrical characteristics

The transistors' figures come from the release sign-off run R1 unless another run is named; the
figures below the line "design figures" are not rows of the specification.

| parameter | conditions | min | typ | max | unit | From | Run |
|---|---|---:|---:|---:|---|---|---|
| quiescent current, enabled | no load, inp 0.3, 1.65, 2.7 V (worst level); limit 8 uA at tt | 7.02 (ss_cold) | 7.73 | 8.52 (ff_hot) | uA | X | R1 (tt), R4 |
| power-down current | en low, pin at 0.3, 1.65, 2.7 V; limit 100 nA at ff_hot | - | - | 15.3 (ff_hot) | nA | X | R1 |
| settling to 3 mV, 0.3-2.7 V step, 150 pF | worse edge; limit 8 us | 1.45 (ff_cold) | 2.01 | 3.03 (ss_cold) | us | X | R1 |
| settling to 3 mV, 0.3-2.7 V step, 1 nF | worse edge; limit 25 us (12 us typ, stretch) | 14.0 (ff_cold) | 18.5 | 23.4 (ss_hot) | us | X | R1 |
| phase margin | 150 pF and 1 nF, out 0.3, 1.65, 2.7 V; limit 45 deg | 50.4 (ff_hot, 150 pF, 1.65 V) | 50.9 (150 pF, 1.65 V) | 86.0 (ff_cold, 1 nF) | deg | X | R1 |
| minimum load | smallest C with phase margin 45 deg at every corner and level | | | 132 | pF | X | R3 |
| wake time | en rising, pin from 0 V to within 3 mV of 1.65 V, 1 nF; limit 30 us | 8.5 (ff_cold) | 12.5 | 16.9 (ss_hot) | us | X | R1 |
| model against transistors, 1 nF settling | 100 abs(model - transistor) / transistor; limit 15 % at tt | 0.35 (ff_cold) | 3.41 | 4.15 (ss_hot) | % | M, X | R1 (tt), R2 |
| *design figures* | | | | | | | |
| overshoot, 0.3-2.7 V step | 150 pF (project row 10 mV) | 0.57 (ss_hot) | 0.58 | 7.8 (ff_cold) | mV | X | R1 |
| overshoot, 0.3-2.7 V step | 1 nF | 0 | 0 | 0 | mV | X | R1 |
| overshoot, 1.55-1.75 V step | 150 pF (project row 10 mV) | 2.1 (ss_cold) | 4.8 | 9.2 (ff_hot) | mV | X | R1 |
| peak pin current, 1 nF step | the settle bench's ipeak | 2.05 (ss_hot) | 3.28 | 5.46 (ff_cold) | mA | X | R1 |
| slew rate into 1 nF | the model's plateau current over C_L, slower edge | 0.88 (ss_cold) | 1.82 | 2.95 (ff_cold) | V/us | M | R2 |
| unity-gain frequency, 150 pF | out 1.65 V | 214 (ss_hot) | 275 | 366 (ff_cold) | kHz | X | R1 |
| unity-gain frequency, 1 nF | out 1.65 V | 34.7 (ss_hot) | 44.6 | 59.2 (ff_cold) | kHz | X | R1 |
| DC loop gain | out 0.3, 1.65, 2.7 V, 150 pF | 53.5 (ff_hot, 0.3 V) | 54.4-62.5 | 63.1 (ff_cold, 1.65 V) | dB | X | R1 |
| DC error, nominal die, code 16 | final value less input after the step, at 2.7 V | -2.13 (ff_hot) | -1.96 | -1.69 (ff_cold) | mV | X | R1 |
| DC error, nominal die, code 16 | the same at 0.3 V | 0.33 (ff_hot) | 0.46 | 0.56 (ss_cold) | mV | X | R1 |
| mean pin error, +-20 uA drawn | 150 pF and 1 nF, inp 0.3, 1.65, 2.7 V, tt and ff_cold (project row 5 mV: missed) | 29.4 (ff_cold) | 41.5-61.1 | 61.1 (tt) | mV | X | R1 |
| pin ripple, +-20 uA drawn | the same cases | 0 | 0 | 0 | mV | X | R1 |
| phase margin, +-2 uA drawn | 150 pF and 1 nF, out 0.3, 1.65, 2.7 V | 62.4 (ff_cold) | 64.7 | 88.0 | deg | X | R1 |
| output noise, 1 Hz-10 MHz | 150 pF, 1.65 V, .noise | 95.5 (ss_cold) | 112.1 | 126.3 (ff_hot) | uV rms | X | R2 |
| output noise, 1 Hz-10 MHz, estimate | the model: the open loop's input noise through L / (1 + L) | 85.5 (ss_cold) | 97.9 | 109.9 (ff_hot) | uV rms | M | R2 |
| output noise density at 1 kHz | 150 pF, 1.65 V | 352 (ff_cold) | 382 | 423 (ss_hot) | nV/rtHz | X | R2 |

The quiescent current is above 8 uA at the fast corners (8.49 uA at ff_cold, 8.52 uA at ff_hot, at
2.7 V, run R4), where the specification sets no limit (its row is at tt); on a die at the fast
corner the macro draws up to 8.5 uA. The phase margin holds 45 deg down to 132 pF and is least at
1.65 V at every corner; below 132 pF it falls quickly (35.7 deg at 100 pF, run R3).

## 6. Offset and trim

The offset at 1.65 V on the 100 fixed-seed mismatch samples of the trim rows, at tt and 3.3 V, each
trimmed at 27 C by the production search and read again at -40 and 85 C (run R1); the step and
range from the model's block runs (run R2) and the trim bench's plain run (R5):

| parameter | conditions | min | typ | max | unit | samples | From | Run |
|---|---|---:|---:|---:|---|---:|---|---|
| pre-trim offset | code 16, 27 C | -18.2 | | 13.7 | mV | 100 | X | R1 |
| pre-trim offset sigma | code 16, 27 C (stretch row 3 mV: missed) | | 5.04 | | mV | 100 | X | R1 |
| residual after trim | worst of -40, 27, 85 C; limit 3.5 mV | 0.10 | | 2.68 | mV | 100 | X | R1 |
| offset after trim, inp 0.3 V | 27 C | -5.20 | | 6.01 | mV | 100 | X | R1 |
| offset after trim, inp 2.7 V | 27 C | -4.43 | | 3.44 | mV | 100 | X | R1 |
| trim step | 27 C, 1.65 V, mean of the 31 steps, nominal die | | 1.84 | | mV | 1 | X | R5 |
| trim step | the model's: I_u (dV/dI_a - dV/dI_b), over the corners | 1.80 (tt) | 1.80 | 1.99 (ff) | mV | 1 | M | R2 |
| trim range | 31 steps | 55.7 (tt) | 55.7 | 61.6 (ff) | mV | 1 | M | R2 |
| trim polarity | a higher code raises out - inp | | +1 | | | 1 | M, X | R2, R5 |
| step's change with temperature | at -40 C and 85 C against 27 C, tt | -16.3 | | +13.9 | % | 1 | M | R2 |
| model's line against the transistors | largest difference over codes 0, 8, 16, 24, 31, 27 C | 0.81 (tt) | 0.81 | 1.10 (ff) | mV | 1 | M, X | R2 |
| trim yield, 3.5 mV at -40, 27, 85 C | pre-trim sigma 5.04 mV and the DAC's unit mismatch | | 99.985 | | % | 100,000 | M | R6 |
| trim yield, stress case | pre-trim sigma 1.5 x 5.04 mV | | 98.995 | | % | 100,000 | M | R6 |

The residual's budget is half a step (0.9 mV), the step's change with temperature times the
correction (16 % of up to 15 mV) and the raw drift of the untrimmed die (-0.78, -0.86 and -0.98 mV
at -40, 27 and 85 C). The model's record (docs/trim-yield.md) finds its 15 failures at pre-trim
offsets beyond 14.9 mV (3.0 sigma), where the step's change with temperature alone exceeds 2.3 mV.

## 7. Mismatch

Each row on mismatch runs its fixed-seed samples (signoff's seeds 1 to N, one die a sample) at the
corners the design review names (run R1); each sample's shifts are drawn in the fixed device order
of `layout/merge_units.py` (docs/notes.md 41):

| figure | conditions | samples | min | max | limit | met | From |
|---|---|---:|---:|---:|---|---|---|
| phase margin | 150 pF, out 1.65 and 2.7 V, tt and ff_cold | 30 x 4 = 120 | 40.6 | 64.4 | at least 45 deg | 116 of 120 | X |
| settling to 3 mV, own offset, 150 pF | ff_cold | 30 | 0.66 | 3.71 | at most 8 us | 30 of 30 | X |
| settling to 3 mV, own offset, 1 nF | ss_hot | 30 | 18.7 | 36.2 | at most 25 us | 14 of 30 | X |
| rest current of MOP1 | 1.65 V, tt | 30 | 0.83 | 1.15 | 0.5-2 uA | 30 of 30 | X |
| rest current of MON1 | 1.65 V, tt | 30 | 0.83 | 1.15 | 0.5-2 uA | 30 of 30 | X |
| residual offset after trim | tt, -40 to 85 C | 100 | 0.10 | 2.68 | at most 3.5 mV | 100 of 100 | X |

Two project rows miss on mismatch. The phase margin falls to 40.6 deg on 4 of 120 sample-cases
(ff_cold and tt, 150 pF, 1.65 V): the floor loop's nominal 50.9-51.6 deg there leaves 6-7 deg for
mismatch, which moves it by up to 11 deg. The 1 nF settling misses on 16 of 30 samples (the
nominal die settles in 23.4 us at ss_hot): on those samples the wide path's dead zone comes out
wider and the floor path closes the last 20-40 mV alone (docs/notes.md 41, "Figures still missed").

## 8. The model against the transistors

The model bench (`benches/model.py`) takes the model's parameters from block runs at the corner,
on one core and one DAC: the output stage's static transfer along both edges (the pin held, 35
errors from -20 mV to the full step), G_m(f) at rest with the pin at AC ground (its magnitude is
G_m, the frequency where its phase has fallen 45 deg gives the lumped lag tau_n), the DAC's unit
current and the offset moved by a test current into each load node at -40, 27 and 85 C, and the
open loop's input-referred noise (`.noise`). The same bench runs the transistors' 1 nF and 150 pF
steps and their output noise. Run R2, at every corner (R1 at tt gives the same figures):

| corner | 1 nF, transistors (us) | 1 nF, model (us) | error (%) | 150 pF, transistors (us) | 150 pF, model (us) | noise, transistors (uV) | noise, model (uV) | G_m at rest (uS) | phase margin 150 pF, model (deg) | phase margin 150 pF, 1.65 V, loop bench (deg) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 18.54 | 17.91 | 3.41 | 2.01 | 3.48 | 112.1 | 97.9 | 286 | 53.4 | 50.9 |
| ss_cold | 22.88 | 22.41 | 2.07 | 3.03 | 4.05 | 95.5 | 85.5 | 276 | 55.2 | 55.2 |
| ss_hot | 23.44 | 22.47 | 4.15 | 2.64 | 4.50 | 121.2 | 105.9 | 222 | 53.3 | 51.2 |
| ff_cold | 14.00 | 13.95 | 0.35 | 1.45 | 1.75 | 103.0 | 90.3 | 379 | 54.0 | 51.6 |
| ff_hot | 17.42 | 16.98 | 2.54 | 1.58 | 3.43 | 126.3 | 109.9 | 271 | 53.5 | 50.4 |

The model's 1 nF settling agrees within 4.2 % at every corner (the locked row: 15 % at tt, met
with 3.41 %). Its 150 pF settling is 21-117 % slow: the model takes the wide devices' let-go as
instantaneous and creeps through the last 100 mV along the static transfer, while the transistors'
pin arrives at speed and overshoots into the band (docs/notes.md, design failures 37 and 38). Its
noise is an estimate, 10-13 % below the transistors': the density agrees within 0.1 % at 1 kHz
(382.7 against 382.4 nV/rtHz at tt), and the model's single lag rounds off the transistors' peak
near 300 kHz (section 12). The phase margin from G_m and tau_n lies within 3.1 deg of the loop
bench's.

## 9. Area

| block | area | unit | From | how |
|---|---:|---|---|---|
| sapdrive_core (drawn) | 16,917 | um2 | X | signoff's sapdrive_core.area_um2 of the GDS, 109 x 155 um (run R7) |
| sapdrive_trim (not drawn) | about 2,700 | um2 | S | estimate: its devices' gate area (324 um2) times the drawn core's ratio of area to gate area (8.25) |
| sapdrive (core and trim DAC) | about 19,600 | um2 | X, S | the sum |

The specification's targets are 8,000 um2 for the core and 2,500 um2 for the DAC; the core misses
its target (half of its area is metal3 channels and rings of a row's full height; signoff/pending,
core_area).

## 10. Trim procedure

At 27 C, with inp at 1.65 V and no load current, the production search (`sapdrive/trim.py`):

1. reads the offset (out - inp) at codes 0 and 31: their difference gives the polarity; if both
   readings have one sign, the offset is beyond the range and the search refuses the die;
2. halves the interval between the codes whose readings bracket zero, reading one code a step,
   until two neighbouring codes bracket zero (at most 7 reads in all, no code read twice);
3. keeps the code of the smaller reading, writes it to t4..t0, which stay static from then on.

A missing or garbled reading stops the search with its code named; no code is guessed. The code
holds over temperature: the residual after trim at -40 and 85 C is within 2.68 mV on the 100
samples of run R1.

## 11. Power-down and wake

With en low the ibias switch opens; vbn and vbt go to vss, vbp to vdd; the output gates go to their
off rails (gp, gpw to vdd; gn, gnw to vss), so that no path from vdd to vss remains and the pin is
high-impedance and holds its charge. The power-down current is at most 15.3 nA (ff_hot, 3.6 V,
85 C, pin at 0.3, 1.65 or 2.7 V; run R1), including what the pin draws.

On en rising the bias settles, the gate shunts release the gates and the loop slews the pin to the
input: from a pin at 0 V to within 3 mV of a 1.65 V input into 1 nF in 8.5 us (ff_cold) to 16.9 us
(ss_hot), 12.5 us at tt (run R1; limit 30 us). A wake with the pin already near its level is not
run (signoff/pending, wake_glitch).

## 12. Typical curves

Made by `docs/plot_curves.py` from the runs named under each (`make curves`: runs R5 and R3, and
`make model` at tt, 18:58 UTC, for the model's lines and the noise; its figures are R2's at tt).

The 0.3 -> 2.7 -> 0.3 V step at tt into 150 pF and 1 nF, and its error against the 3 mV band:

![step at 150 pF and 1 nF](step_150p_1n.png)

Phase margin against load, the worst over 0.3, 1.65 and 2.7 V at each corner (run R3):

![phase margin against load](pm_load.png)

Offset against trim code at 1.65 V on the nominal die at -40, 27 and 85 C, transistors and model:

![offset against code](offset_code.png)

Output noise density at 1.65 V into 150 pF, transistors (.noise) and the model's estimate:

![output noise density](noise.png)

## 13. Runs

All on this commit's circuits, layout and benches, 2026-12-24, on 8 cores:

| run | what | time (UTC) |
|---|---|---|
| R1 | `signoff run signoff/sapdrive.toml --release`: every row at its corners, 30 or 100 fixed-seed samples where a row says, the planted faults | 18:26-18:51 |
| R2 | `signoff sim signoff/sapdrive.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` (the model bench at every corner; tt also as `make model`) | 18:54-18:56 |
| R3 | `make minload` (`benches/minload.py`: the loop bench over 22 pF-1 nF and a bisection; docs/minload.md) | 18:56-18:58 |
| R4 | `signoff sim signoff/sapdrive.toml quiescent --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` | 18:56 |
| R5 | `make curves`: the settle bench at tt into 150 pF and 1 nF, the trim bench's plain run at tt | 18:58-19:00 |
| R6 | `make trim-yield` (`benches/trimyield.py`: the model bench at tt, then 100,000 dice; docs/trim-yield.md) | 19:00-19:01 |
| R7 | `signoff run signoff/core.toml`: the drawn core alone (DRC, LVS, area, its supply current row): SIGNOFF PASS | 18:24 |

## 14. Figures not met

Each is listed in `signoff/pending` with its reason and attempts (docs/notes.md):

- the phase margin on mismatch (project row, 45 deg): 40.6 deg on 4 of 120 sample-cases;
- 1 nF settling on mismatch at ss_hot (project row, 25 us): 16 of 30 samples over;
- the mean pin error with 20 uA drawn (project row of 5 mV): 29-61 mV;
- stretch rows: 1 nF settling at tt 18.5 us (12 us), pre-trim sigma 5.04 mV (3 mV);
- the core's area, 16,917 um2 against 8,000 um2;
- the model's 150 pF settling (a figure, no row): 21-117 % slow.
