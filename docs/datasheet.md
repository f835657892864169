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

sapdrive buffers a DAC or reference voltage from 0.3 to 2.7 V onto a pin loaded with 128 pF to
1 nF (150 pF to 1 nF specified), from a 3.0-3.6 V supply at -40 to 85 C, with at most 8 uA at rest
(tt) and 16 nA in power-down. The input stage is a pair of complementary pairs with tail switches;
current selectors drive a split class-AB output stage: floor devices MOP1/MON1 that carry the rest
loop at about 1 uA, and wide devices MOP2/MON2 that switch on beyond a dead zone of about 20 mV to
slew the pin, while replicas of their drive raise the input tails (the dynamic tail boost). A 5-bit
steered current DAC into the input stage's load nodes trims the offset at 27 C.

Features: rail-to-rail input from 0.3 to 2.7 V; unity-gain follower with the sense (fb) joined to
the pin inside the macro; 1 uA external bias; power-down with a high-impedance pin; wake in at most
16.2 us into 1 nF; offset within 2.3 mV after trim over -40 to 85 C on 100 mismatch samples.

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
| load capacitance | 150 (128: section 5) | | 1000 | pF |
| bias current into ibias | | 1.0 | | uA |
| logic levels en, t4..t0 | vss | | vdd | V |

## 5. Electrical characteristics

The transistors' figures come from the release sign-off run R1 unless another run is named; the
figures below the line "design figures" are not rows of the specification.

| parameter | conditions | min | typ | max | unit | From | Run |
|---|---|---:|---:|---:|---|---|---|
| quiescent current, enabled | no load, inp 0.3, 1.65, 2.7 V (worst level); limit 8 uA at tt | 7.02 (ss_cold) | 7.73 | 8.53 (ff_hot) | uA | X | R1 (tt), R4 |
| power-down current | en low, pin at 0.3, 1.65, 2.7 V; limit 100 nA at ff_hot | - | - | 15.8 (ff_hot) | nA | X | R1 |
| settling to 3 mV, 0.3-2.7 V step, 150 pF | worse edge; limit 8 us | 1.15 (ff_hot) | 1.79 | 2.85 (ss_cold) | us | X | R1 |
| settling to 3 mV, 0.3-2.7 V step, 1 nF | worse edge; limit 25 us (12 us typ, stretch) | 13.3 (ff_cold) | 17.6 | 22.2 (ss_hot) | us | X | R1 |
| phase margin | 150 pF and 1 nF, out 0.3, 1.65, 2.7 V; limit 45 deg | 50.6 (ff_hot, 150 pF, 1.65 V) | 51.2 (150 pF, 1.65 V) | 86.0 (ff_cold, 1 nF) | deg | X | R1 |
| minimum load | smallest C with phase margin 45 deg at every corner and level | | | 128 | pF | X | R3 |
| wake time | en rising, pin from 0 V to within 3 mV of 1.65 V, 1 nF; limit 30 us | 8.1 (ff_cold) | 12.0 | 16.2 (ss_hot) | us | X | R1 |
| model against transistors, 1 nF settling | 100 abs(model - transistor) / transistor; limit 15 % at tt | 0.03 (ff_cold) | 0.63 | 3.99 (ss_hot) | % | M, X | R1 (tt), R2 |
| *design figures* | | | | | | | |
| overshoot, 0.3-2.7 V step | 150 pF (project row 10 mV: missed at ff_hot and ff_cold) | 0.85 (ss_hot) | 5.4 | 20.9 (ff_hot) | mV | X | R1 |
| overshoot, 0.3-2.7 V step | 1 nF | 0 | 0 | 0 | mV | X | R1 |
| overshoot, 1.55-1.75 V step | 150 pF (project row 10 mV: missed at ff_hot) | 3.7 (ss_cold) | 7.9 | 13.4 (ff_hot) | mV | X | R1 |
| peak pin current, 1 nF step | the settle bench's ipeak | 1.64 (ss_cold) | 3.06 | 5.07 (ff_cold) | mA | X | R1 |
| slew rate into 1 nF | the model's plateau current over C_L, slower edge | 1.07 (ss_cold) | 2.19 | 3.55 (ff_cold) | V/us | M | R2 |
| unity-gain frequency, 150 pF | out 1.65 V | 214 (ss_hot) | 275 | 366 (ff_cold) | kHz | X | R1 |
| unity-gain frequency, 1 nF | out 1.65 V | 34.7 (ss_hot) | 44.6 | 59.2 (ff_cold) | kHz | X | R1 |
| DC loop gain | out 0.3, 1.65, 2.7 V, 150 pF | 53.4 (ff_hot, 0.3 V) | 54.4-62.5 | 63.1 (ff_cold, 1.65 V) | dB | X | R1 |
| DC error, nominal die, code 16 | final value less input after the step, at 2.7 V | -2.23 (ff_hot) | -1.96 | -1.69 (ff_cold) | mV | X | R1 |
| DC error, nominal die, code 16 | the same at 0.3 V | 0.31 (ff_hot) | 0.46 | 0.56 (ss_cold) | mV | X | R1 |
| mean pin error, +-20 uA drawn | 150 pF and 1 nF, inp 0.3, 1.65, 2.7 V, tt and ff_cold (project row 5 mV: missed) | 26.0 (ff_cold) | 36.8-58.0 | 58.0 (tt) | mV | X | R1 |
| pin ripple, +-20 uA drawn | the same cases | 0 | 0 | 0 | mV | X | R1 |
| phase margin, +-2 uA drawn | 150 pF and 1 nF, out 0.3, 1.65, 2.7 V | 61.5 (ss_cold) | 64.8 | 88.0 | deg | X | R1 |
| output noise, 1 Hz-10 MHz | 150 pF, 1.65 V, .noise | 95.4 (ss_cold) | 111.9 | 126.2 (ff_hot) | uV rms | X | R2 |
| output noise, 1 Hz-10 MHz, estimate | the model: the open loop's input noise through L / (1 + L) | 85.5 (ss_cold) | 97.9 | 110.0 (ff_hot) | uV rms | M | R2 |
| output noise density at 1 kHz | 150 pF, 1.65 V | 352 (ff_cold) | 382 | 423 (ss_hot) | nV/rtHz | X | R2 |

The quiescent current is above 8 uA at the fast corners (8.49 uA at ff_cold, 8.53 uA at ff_hot, at
2.7 V, run R4), where the specification sets no limit (its row is at tt); on a die at the fast
corner the macro draws up to 8.5 uA. The phase margin holds 45 deg down to 128 pF and is least at
1.65 V at every corner; below 128 pF it falls quickly (36.0 deg at 100 pF, run R3).

## 6. Offset and trim

The offset at 1.65 V on the 100 fixed-seed mismatch samples of the trim rows, at tt and 3.3 V, each
trimmed at 27 C by the production search and read again at -40 and 85 C (run R1); the step and
range from the model's block runs (run R2) and the trim bench's plain run (R5):

| parameter | conditions | min | typ | max | unit | samples | From | Run |
|---|---|---:|---:|---:|---|---:|---|---|
| pre-trim offset | code 16, 27 C | -14.2 | | 11.5 | mV | 100 | X | R1 |
| pre-trim offset sigma | code 16, 27 C (stretch row 3 mV: missed) | | 4.85 | | mV | 100 | X | R1 |
| residual after trim | worst of -40, 27, 85 C; limit 3.5 mV | 0.14 | | 2.27 | mV | 100 | X | R1 |
| offset after trim, inp 0.3 V | 27 C | -3.67 | | 7.47 | mV | 100 | X | R1 |
| offset after trim, inp 2.7 V | 27 C | -5.56 | | 2.73 | mV | 100 | X | R1 |
| trim step | 27 C, 1.65 V, mean of the 31 steps, nominal die | | 1.84 | | mV | 1 | X | R5 |
| trim step | the model's: I_u (dV/dI_a - dV/dI_b), over the corners | 1.80 (tt) | 1.80 | 1.99 (ff) | mV | 1 | M | R2 |
| trim range | 31 steps | 55.7 (tt) | 55.7 | 61.6 (ff) | mV | 1 | M | R2 |
| trim polarity | a higher code raises out - inp | | +1 | | | 1 | M, X | R2, R5 |
| step's change with temperature | at -40 C and 85 C against 27 C, tt | -16.3 | | +13.9 | % | 1 | M | R2 |
| model's line against the transistors | largest difference over codes 0, 8, 16, 24, 31, 27 C | 0.81 (tt) | 0.81 | 1.10 (ff) | mV | 1 | M, X | R2 |
| trim yield, 3.5 mV at -40, 27, 85 C | pre-trim sigma 4.85 mV and the DAC's unit mismatch | | 99.985 | | % | 100,000 | M | R6 |
| trim yield, stress case | pre-trim sigma 1.5 x 4.85 mV | | 99.21 | | % | 100,000 | M | R6 |

The residual's budget is half a step (0.9 mV), the step's change with temperature times the
correction (16 % of up to 15 mV) and the raw drift of the untrimmed die (-0.78, -0.86 and -0.98 mV
at -40, 27 and 85 C). The model's record (docs/trim-yield.md) finds its failures at pre-trim
offsets beyond 15 mV (3.1 sigma), where the step's change with temperature alone exceeds 2.4 mV.

## 7. Mismatch

Each row on mismatch runs its fixed-seed samples (signoff's seeds 1 to N, one die a sample) at the
corners the design review names (run R1):

| figure | conditions | samples | min | max | limit | met | From |
|---|---|---:|---:|---:|---|---|---|
| phase margin | 150 pF, out 1.65 and 2.7 V, tt and ff_cold | 30 x 4 = 120 | 47.7 | 67.3 | at least 45 deg | 120 of 120 | X |
| settling to 3 mV, own offset, 150 pF | ff_cold | 30 | 0.76 | 4.20 | at most 8 us | 30 of 30 | X |
| settling to 3 mV, own offset, 1 nF | ss_hot | 30 | 19.0 | 40.3 | at most 25 us | 20 of 30 | X |
| rest current of MOP1 | 1.65 V, tt | 30 | 0.87 | 1.17 | 0.5-2 uA | 30 of 30 | X |
| rest current of MON1 | 1.65 V, tt | 30 | 0.87 | 1.17 | 0.5-2 uA | 30 of 30 | X |
| residual offset after trim | tt, -40 to 85 C | 100 | 0.14 | 2.27 | at most 3.5 mV | 100 of 100 | X |

The 1 nF settling on mismatch misses on 10 of 30 samples (a project row; the nominal die settles in
22.2 us at ss_hot): on those samples the wide up path's dead zone comes out wider and the floor path
closes the last 20-40 mV alone (docs/notes.md, "Figures still missed").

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
| tt | 17.57 | 17.46 | 0.63 | 1.79 | 3.26 | 111.9 | 97.9 | 286 | 53.5 | 51.2 |
| ss_cold | 21.34 | 20.85 | 2.28 | 2.85 | 3.81 | 95.4 | 85.5 | 276 | 55.3 | 55.4 |
| ss_hot | 22.18 | 21.30 | 3.99 | 2.39 | 4.32 | 121.0 | 105.9 | 223 | 53.4 | 51.4 |
| ff_cold | 13.29 | 13.29 | 0.03 | 1.26 | 1.64 | 102.8 | 90.3 | 379 | 54.1 | 51.9 |
| ff_hot | 16.54 | 16.20 | 2.06 | 1.15 | 3.31 | 126.2 | 110.0 | 271 | 53.7 | 50.6 |

The model's 1 nF settling agrees within 4 % at every corner (the locked row: 15 % at tt, met with
0.63 %). Its 150 pF settling is 30-190 % slow: the model takes the wide devices' let-go as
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
holds over temperature: the residual after trim at -40 and 85 C is within 2.27 mV on the 100
samples of run R1.

## 11. Power-down and wake

With en low the ibias switch opens; vbn and vbt go to vss, vbp to vdd; the output gates go to their
off rails (gp, gpw to vdd; gn, gnw to vss), so that no path from vdd to vss remains and the pin is
high-impedance and holds its charge. The power-down current is at most 15.8 nA (ff_hot, 3.6 V,
85 C, pin at 0.3, 1.65 or 2.7 V; run R1), including what the pin draws.

On en rising the bias settles, the gate shunts release the gates and the loop slews the pin to the
input: from a pin at 0 V to within 3 mV of a 1.65 V input into 1 nF in 8.1 us (ff_cold) to 16.2 us
(ss_hot), 12.0 us at tt (run R1; limit 30 us). A wake with the pin already near its level is not
run (signoff/pending, wake_glitch).

## 12. Typical curves

Made by `docs/plot_curves.py` from the runs named under each (`make curves`: runs R5 and R3, and
`make model` at tt, 16:51 UTC, for the model's lines and the noise; its figures are R2's at tt).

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
| R1 | `signoff run signoff/sapdrive.toml --release`: every row at its corners, 30 or 100 fixed-seed samples where a row says, the planted faults | 16:35-16:48 |
| R2 | `signoff sim signoff/sapdrive.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` (the model bench at every corner; tt also as `make model`) | 16:55-16:57 |
| R3 | `make minload` (`benches/minload.py`: the loop bench over 22 pF-1 nF and a bisection; docs/minload.md) | 16:49-16:51 |
| R4 | `signoff sim signoff/sapdrive.toml quiescent --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` | 16:53 |
| R5 | `make curves`: the settle bench at tt into 150 pF and 1 nF, the trim bench's plain run at tt | 16:51-16:52 |
| R6 | `make trim-yield` (`benches/trimyield.py`: the model bench at tt, then 100,000 dice; docs/trim-yield.md) | 17:04-17:05 |
| R7 | `signoff run signoff/core.toml`: the drawn core alone (DRC, LVS, area, its supply current row): SIGNOFF PASS | 16:58-16:59 |

## 14. Figures not met

Each is listed in `signoff/pending` with its reason and attempts (docs/notes.md):

- the 150 pF overshoot (project rows of 10 mV): 20.9 mV full step and 13.4 mV mid step at ff_hot;
- 1 nF settling on mismatch at ss_hot (project row): 10 of 30 samples over 25 us;
- the mean pin error with 20 uA drawn (project row of 5 mV): 26-58 mV;
- stretch rows: 1 nF settling at tt 17.6 us (12 us), pre-trim sigma 4.85 mV (3 mV);
- the core's area, 16,917 um2 against 8,000 um2;
- the model's 150 pF settling (a figure, no row): 30-190 % slow.
