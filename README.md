# sapdrive

sapdrive is a trimmed class-AB rail-to-rail output buffer, a hard macro on SKY130's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5) for a microcontroller's DAC and reference pin. It drives 150 pF to
1 nF off-chip from a 3.0-3.6 V supply at -40 to 85 C, draws 7.74 uA at rest at tt (the
specification's limit there is 8 uA), and more at the fast corners and on some mismatch samples
(datasheet, section 5), powers down to a high-impedance pin and wakes within 30 us. A 5-bit current
DAC trims its offset in steps of 1.18 mV. It rests on dynamic-current feedback: during a step,
replicas of the output drive raise the input tails.

Every block is hand-written SPICE and every row of the specification is measured by a bench. The
whole macro is drawn by klayout.db scripts (issue 14): the core (bias, input, select, output) in
7,912 um2, the 5-bit trim DAC flat under it in 1,270 um2, and the macro `sapdrive` as one cell of
9,945 um2 with its pins on metal4 at the bottom edge and a LEF, each clean in the sign-off's DRC
(the kit's KLayout deck and Magic's rules), in diff/tap.22 (hvi around diffusion and tap, which that
deck does not check; `make hvi-check`) and in netgen's LVS; every transistor figure below comes from
Magic's extraction of both leaves (capacitance), and the macro's own rows from the extraction of the
whole macro. The tail boost (issue 13) senses the floor devices' current through small replicas,
less a threshold, and feeds a capped copy of it, less C dV/dt of the pin, 40:1 into both input
tails: its slewing level is set by sizes, so it holds on every mismatch sample. A Python model of
offset against trim code, slewing with the tail boost, small-signal settling and noise takes its
parameters from block runs at each corner; its 1 nF settling time agrees with the transistors'
within 1.04 % at tt. Every locked row of the specification is met at every corner, 1 nF settles in
11.94 us at tt (the stretch row's 12 us), and every mismatch row of the project is met on its 30
samples (phase margin 52.9 deg least, 1 nF settling 19.3 us at most at ss_hot, overshoot 8.7 mV at
most at ff_cold, 150 pF). Still open: the error with 20 uA drawn (26.9 mV against 5, out of reach
with this stage by analysis), the model's trim range (36.3 mV against the project's 44, which a step
near 1 mV cannot reach in 31 steps), the loaded-loop design checks, the via3 count inside the core
against the peak pin current, and the items of the review of the boost; signoff/pending and
docs/notes.md give each with its attempts. The datasheet is docs/datasheet.md.

## Block diagram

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

sapdrive_core (bias, input, select, output) and sapdrive_trim are drawn, and the macro sapdrive
places and wires them (below). signoff/sapdrive.toml simulates both leaves extracted, the macro's
wires between them ideal; signoff/macro.toml simulates the whole macro extracted. The cells are in
`cells/`, one block a file, with a short label beside each device; the reasons for the sizes, how
the design got here and what is open are in docs/notes.md, the review table in docs/review.md.

## Results

The table below is the `spec/table.md` of the sign-off run `signoff run signoff/sapdrive.toml -j 7`
on this commit's circuits, layout and benches, 2026-12-26 07:25-07:47 UTC (22 minutes on 8 cores):
every corner of the specification (tt 3.3 V 27 C; ss 3.0 V -40 and 85 C; ff 3.6 V -40 and 85 C), 30
fixed-seed mismatch samples for the project's rows and 100 for the trim rows, each sample's shifts
drawn in the fixed device order of `layout/merge_units.py` (docs/notes.md 41). The transistor
figures are from both leaves drawn and extracted (Magic's extraction of sapdrive_core and
sapdrive_trim, parallel units merged, `make extract`), as the column "From" says. The model's rows
are the model bench's (`benches/model.py`). The rows from "Trim step of the model" on are the
project's own (the trim rows of issues 8 and 20, the rest current on mismatch samples of issue 21,
and the design checks of findings R4, R8, R9, R11, R12, R14, R16, R17 and review case 1).

The run's spec group is OPEN: every row but load_error and trim_range_model is met, and both,
project rows, are missed and listed in signoff/pending (load_error out of reach by analysis;
trim_range_model in conflict with the specification's step near 1 mV, docs/notes.md 67; the lead is
asked about both); its four planted faults are caught. Issue 20 took the trim unit from 11.5 to 7.5
nA (MB5 2/3.8 in place of 1.4/4) and raised the keep-alive sinks on the load nodes from 22 to 84 nA
so that their rest current stays as it was (docs/notes.md 65, 66); the sinks are one device a side
now, so the mismatch samples are other dice than issue 14's (docs/notes.md 41, 65).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Settling to 3 mV of final value, 0.3-2.7 V step, 150 pF | at most 8 | 5.4405 | us | ss_hot cload=150p | 3.572 | 5.4405 | met | extracted core and DAC |
| Settling to 3 mV of final value, 0.3-2.7 V step, 1 nF | at most 25 | 13.411 | us | ss_cold cload=1n | 10.344 | 13.411 | met | extracted core and DAC |
| Settling to 3 mV, 1 nF, typical (stretch) | at most 12 | 11.944 | us | tt cload=1n | 11.944 | 11.944 | met (stretch) | extracted core and DAC |
| Quiescent supply current, bench bias excluded | at most 8 | 7.7376 | uA | tt | 7.7376 | 7.7376 | met | extracted core and DAC |
| Loop phase margin, output at 0.3, 1.65 and 2.7 V, 150 pF and 1 nF | at least 45 | 55.697 | deg | ff_hot cload=150p vout=1.65 | 55.697 | 86.612 | met | extracted core and DAC |
| Offset at 1.65 V after trim at 27 C, worst from -40 to 85 C | at most 3.5 | 2.1723 | mV | tt sample 86 | 0.09255 | 2.1723 | met | extracted core and DAC |
| Pre-trim offset sigma at 1.65 V (stretch) | at most 3 | 5.0527 | mV | tt, sigma of 100 samples | 5.0527 | 5.0527 | missed (stretch) | extracted core and DAC |
| Pre-trim offset at 1.65 V, reported | no limit | -2.5153 | mV | tt sample 1 | -12.705 | 9.7098 | measured (stretch) | extracted core and DAC |
| Post-trim offset at a 0.3 V input, 27 C, reported | no limit | -1.2472 | mV | tt sample 1 | -3.6695 | 6.6419 | measured (stretch) | extracted core and DAC |
| Post-trim offset at a 2.7 V input, 27 C, reported | no limit | 0.97245 | mV | tt sample 1 | -3.551 | 2.8706 | measured (stretch) | extracted core and DAC |
| From enable rising, pin at 0 V, to within 3 mV of a 1.65 V input, 1 nF | at most 30 | 10.682 | us | ss_cold | 8.1468 | 10.682 | met | extracted core and DAC |
| Power-down current | at most 100 | 14.322 | nA | ff_hot | 14.322 | 14.322 | met | extracted core and DAC |
| Model against transistors, 1 nF settling time | at most 15 | 1.038 | % | tt | 1.038 | 1.038 | met | model and extracted core and DAC |
| Trim step of the model, from its block runs (issue 8) | at most 1.5 | 1.1721 | mV | tt | 1.1721 | 1.1721 | met | model (block runs on the extracted core and DAC) |
| Trim range of the model, from its block runs (issue 8) | at least 44 | 36.334 | mV | tt | 36.334 | 36.334 | missed | model (block runs on the extracted core and DAC) |
| Trim step of the transistors, mean of the 31 steps, 1.65 V, 27 C, nominal die (issue 20) | at most 1.5 | 1.184 | mV | tt | 1.184 | 1.184 | met | extracted core and DAC |
| Quiescent supply current, mismatch samples, own offset, reported (issue 21) | no limit | 7.4049 | uA | tt ownoff=1 sample 1 | 7.0694 | 8.296 | measured (stretch) | extracted core and DAC |
| Quiescent supply current at the fast corners, mismatch samples, own offset, reported (issue 21) | no limit | 7.9877 | uA | ff_cold ownoff=1 sample 1 | 7.789 | 9.2281 | measured (stretch) | extracted core and DAC |
| Phase margin with +-2 I_floor (2 uA) drawn at the pin, design check | at least 45 |  | deg |  |  |  | not measured (stretch) | extracted core and DAC (partly measured: signoff/pending) |
| Phase margin with 20 uA drawn at the pin, design check | at least 45 |  | deg |  |  |  | not measured (stretch) | extracted core and DAC (partly measured: signoff/pending) |
| Rest current of MOP1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.7328 | uA | tt sample 26 | 0.7328 | 0.9432 | met | extracted core and DAC |
| Rest current of MON1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.7327 | uA | tt sample 26 | 0.7327 | 0.9432 | met | extracted core and DAC |
| Overshoot beyond the final value, 0.3-2.7 V step (R12) | at most 10 | 4.188 | mV | ff_hot cload=150p | 0.097 | 4.188 | met | extracted core and DAC |
| Overshoot beyond the final value, 1.55-1.75 V step (R12) | at most 10 | 1.52 | mV | ff_cold cload=150p vhi=1.75 vlo=1.55 | 0.03 | 1.52 | met | extracted core and DAC |
| Settling to 3 mV, 1 nF, mismatch samples, own offset (R9) | at most 25 | 19.308 | us | ss_hot cload=1n ownoff=1 sample 26 | 11.552 | 19.308 | met | extracted core and DAC |
| Settling to 3 mV, 150 pF, mismatch samples, own offset (R9) | at most 8 | 5.9366 | us | ff_cold cload=150p ownoff=1 sample 22 | 3.3552 | 5.9366 | met | extracted core and DAC |
| Phase margin, 150 pF, mismatch samples (R8) | at least 45 | 52.855 | deg | tt cload=150p vout=1.65 sample 23 | 52.855 | 69.569 | met | extracted core and DAC |
| Pin ripple, +-20 uA drawn at the pin (R11) | at most 3 | 0 | mV | tt cload=150p iload=-20u vin=0.3 | 0 | 0 | met | extracted core and DAC |
| Mean pin error, +-20 uA drawn at the pin (R11) | at most 5 | 26.866 | mV | tt cload=150p iload=-20u vin=0.3 | 9.7327 | 26.866 | missed | extracted core and DAC |
| Overshoot beyond the final value, 0.3-2.7 V step, 150 pF, mismatch samples (R16) | at most 10 | 8.702 | mV | ff_cold cload=150p ownoff=1 sample 15 | 1.893 | 8.702 | met | extracted core and DAC |
| Overshoot beyond the final value, 1.55-1.75 V step, 150 pF, mismatch samples (R16) | at most 10 | 6.923 | mV | ff_cold cload=150p ownoff=1 vhi=1.75 vlo=1.55 sample 15 | 0.447 | 6.923 | met | extracted core and DAC |
| From enable rising, pin at 0 V, to within 3 mV of a 0.3 and a 2.7 V input, 1 nF (R17) | at most 30 | 15.978 | us | ss_hot vin=2.7 | 8.5836 | 15.978 | met | extracted core and DAC |
| Wake to 0.3, 1.65 and 2.7 V, 1 nF, mismatch samples, own offset (R17) | at most 30 | 22.151 | us | ss_hot ownoff=1 vin=2.7 sample 26 | 8.0859 | 22.151 | met | extracted core and DAC |
| Slewing level, pin current at mid-step, 1 nF, mismatch samples, reported (R14) | no limit | 233.37 | uA | ss_hot cload=1n ownoff=1 sample 1 | 221.47 | 358.29 | measured (stretch) | extracted core and DAC |
| Boosted pin current at a 1.2 V error, rising, pin held (R14) | at least 312, at most 1248 | 449.74 | uA | ss_cold | 449.74 | 727.45 | met | extracted core and DAC |
| Boosted pin current at a 1.2 V error, falling, pin held (R14) | at least 352, at most 1408 | 611.36 | uA | ss_cold | 611.36 | 794.47 | met | extracted core and DAC |
| Boosted pin current at a 1.2 V error, rising, mismatch samples (R14) | at least 312, at most 1248 | 464.28 | uA | tt sample 6 | 464.28 | 769.22 | met | extracted core and DAC |
| Boosted pin current at a 1.2 V error, falling, mismatch samples (R14) | at least 352, at most 1408 | 512.33 | uA | tt sample 26 | 512.33 | 902.3 | met | extracted core and DAC |

The two rows of issue 21 (quiescent_mm and quiescent_mm_fast: the rest current on mismatch samples,
each pin judged at its sample's own offset, no limit, as the specification's 8 uA is the nominal
die's at tt) read 7.07-8.30 uA on the 100 samples at tt, 13 of them above 8 uA, and 7.79-9.23 uA on
30 samples each at ff_cold and ff_hot; `signoff sim signoff/sapdrive.toml quiescent -j 7`,
2026-12-26 07:50-07:54 UTC, gives the same to the digit (docs/datasheet.md, sections 5 and 7).
`.ci/run` on a clean clone of commit 39d2882 (these circuits, layout and benches), with ../shared
beside it and an empty HOME, 2026-12-26 07:56-08:16 UTC: unit tests 268 passed; SIGNOFF OPEN for the
macro's rows (this table to the digit; load_error and trim_range_model the open rows; the four
planted faults caught), SIGNOFF PASS for the drawn core, the drawn DAC and the drawn macro with its
LEF, and diff/tap.22 with 0 places in each (`make hvi-check`); exit 0.

The drawn parts alone, each `signoff run` on this commit's layout, 2026-12-26 07:07-07:09 UTC (core,
DAC and macro side by side, after `make extract` and `make macro`), all SIGNOFF PASS: the core
(`signoff/core.toml`): DRC clean (the kit's KLayout deck and Magic), LVS matched, 7,912 um2
(sapdrive_core.area_um2; target 8,000), its supply current at rest in unity gain at 1.65 V without
the DAC 6.45 uA at tt (6.34-7.02 uA at tt, ss_hot and ff_hot; at most 8) and its planted layout
fault caught; the trim DAC (`signoff/trim.toml`): DRC, LVS, 1,270 um2, the row dac_dnl 0.0043-0.0052
steps (at most 0.5; step 15.4 nA at tt, vbt from a copy of MB5 fed 0.15 uA) and its planted layout
fault caught; the macro (`signoff/macro.toml`): DRC, LVS against cells/sapdrive.spice, extraction,
the LEF check, the committed LEF equal to a fresh one, 9,945 um2 (sapdrive.area_um2; target 10,000),
its rows on the whole macro extracted (supply current at rest 7.25 uA at tt; settling 150 pF
4.18-5.44 us and 1 nF 10.74-13.39 us at tt, ss_hot and ff_hot, 11.94 us at tt) and its two planted
LEF faults caught. `make hvi-check` (diff/tap.22, hvi at least 0.18 um around every diffusion and
tap, which the sign-off's deck does not check) on the same three GDS, 07:55 UTC: 0 places under 0.18
um in each.

## Model and datasheet

`sapdrive/model.py` reads as its equations: the offset against trim code (V_os0 + S (c - 16), S =
I_u (dV/dI_a - dV/dI_b)), the rest loop L(s) = G_m / (s C_L (1 + s tau_n)) with its phase margin,
the step as C_L r = G_m z + I(e, r) - G_m u with the pin's rate r = dx/dt the root (I(e, r), the
output stage's current at an error e and a pin rate r, follows the tail boost, which the pin's
rate cuts back), and the output noise as the open loop's input noise through L / (1 + L).
`benches/model.py` takes every parameter from block runs at the corner (held-pin ramps of the
output stage at 0 and 0.01-8 V/us, G_m(f), the DAC's unit current and the offset moved by a test
current at -40, 27 and 85 C, `.noise`), runs the transistors' 1 nF and 150 pF steps and noise
beside it, and prints error_pct for the row model_settle (1.04 % at tt; 0.10-7.84 % at every
corner, `signoff sim ... model --corner` all five, 2026-12-26 07:12-07:15 UTC). The model's 150 pF
settling is 16.8-20.7 % fast (the boost's turn-on from rest is not in the law) and its noise 8-10 %
low (docs/datasheet.md, section 8; docs/notes.md 46-48). `tests/test_model.py` checks each
equation on a case with a known answer.

`make trim-yield` trims 100,000 dice of the model (the step and range of the model bench, the
transistors' pre-trim sigma of 5.05 mV, the DAC's unit mismatch) with the production search:
99.949 % within 3.5 mV at -40, 27 and 85 C, 51 failures, all beyond 17.3 mV of pre-trim offset, 50
of them beyond the trim's range (docs/trim-yield.md, 2026-12-26 07:12-07:14 UTC). The planted fault
tests/faults/trim_unit_short.patch (every DAC unit at half its length, in the schematic and the
layout) doubles the model's trim step (2.36 mV in the fault's copy in the sign-off run above) and
is caught by the project's row trim_step_model (at most 1.5 mV); the planted fault
tests/faults/boost_ratio.patch (the up boost's diode at 20 units) is caught by boost_up.

docs/datasheet.md gives the pins, operating conditions, electrical characteristics over the
corners, the mismatch figures with their sample counts, the model against the transistors, the
areas (core 7,912 um2, DAC 1,270 um2, macro 9,945 um2), the pin map, the pin's leakage in
power-down (R18), the minimum load (109 pF: the smallest load with 45 deg of phase margin at
every corner, `make minload`, docs/minload.md), the trim procedure, power-down and wake, and the
curves of `make curves`.

## Layout

![the drawn core](docs/layout.png)

`layout/sapdrive_core.py` places the core's devices in thirteen rows, routed over themselves by
`layout/floorplan.py` (issue 14): each source/drain column and gate reaches its net's metal3 track
over its own column, tracks share a line where their spans do not overlap, and metal4 columns join a
net's tracks in several rows; rows of one kind and ring net share one tap ring (a stack), so that
two rows' arrays lie 0.35 um apart. From the bottom: the N stack (MON1 with its floor replica MRN
and the boost's replica MBRN at the centre; the N pair, eight fingers A B B A A B B A on its tail,
beside the summing mirrors; the boost down and the selector's N devices), the P pair in a well of
its own on ibp (A B B A A B B A) beside the selector's P devices, the keep-alive and long N devices,
the long and bias P devices, the P stack (the loads and their copies in four common-centroid
islands, MOP1 with MRP and MBRP at the centre of 13 strips of 0.42/1 units, the boost's 40:1
copies), and at the top left three short rows of bias and boost-sense devices beside the boost's
four MIM capacitors. Every matched array has end dummies tied to its rail. The supply and pin nets
(vdd, vss, out) have metal4 columns 1.3 um wide and, in the output rows, metal3 tracks 0.96 um wide
with six via3 at each crossing; every port's column runs to the core's bottom edge, where the macro
meets it. 88.9 x 89.0 um = 7,912 um2 (target 8,000). `layout/draw.py` draws the devices (diffusion,
poly, contacts, the 5 V thick-oxide marker hvi, 0.2 um or more around every diffusion and tap) and
the rings. `docs/layout.png` is made by `docs/plot_layout.py` from the GDS (2026-12-26 07:06 UTC).

![the drawn trim DAC](docs/layout_trim.png)

`layout/sapdrive_trim.py` (issue 14, `make layout-trim`) draws the trim DAC flat, to lie under the
core, in 1,270.2 um2 (84.4 x 15.05 um; budget 2,500): its 32 units are one cell, poly running in x,
placed 4 x 8 in a common-centroid order with a dummy row at the top and the bottom tied to vss,
in a guard ring, with the steering switches and bit inverters in a row below the array's right
half; metal3 tracks run over the devices, and its ports are metal4 columns right of the core's pin
columns, which cross it in the macro. It reuses the devices, rings and rule constants of
`layout/draw.py` and `layout/floorplan.py`. `signoff run signoff/trim.toml` signs it off alone:
DRC, LVS, extraction, its one row (dac_dnl, the largest code step against the mean step of 2 I_u)
and its planted layout fault (docs/notes.md, Block notes, sapdrive_trim). `docs/layout_trim.png`
is made by `docs/plot_layout.py`.

![the macro](docs/macro.png)

`layout/sapdrive_macro.py` (`make macro`) draws the macro `sapdrive` as one cell: the flat DAC under
the core, a metal3 channel between them joining vbt, trima, trimb, vdd, vss and fb to out, and every
pin on metal4 at the bottom edge (the core's pin columns run straight down over the DAC; vdd, vss
and out 2.0-2.1 um wide, 13.6-14.3 mA at the kit's 6.8 mA/um against the 3.92 mA peak pin current):
90.3 x 110.2 um = 9,945 um2 (target 10,000). `layout/gds2lef.py` writes its LEF (CLASS BLOCK, each
pin on its own metal, OBS over the rest), committed as lef/sapdrive.lef. `signoff run
signoff/macro.toml` signs it off: DRC, LVS against cells/sapdrive.spice, extraction, the LEF check,
the committed LEF equal to a fresh one, its rows on the whole macro extracted (the supply current at
rest, the specification's settling rows at tt, ss_hot and ff_hot) and two planted LEF faults.
docs/macro.md gives the floorplan, the pin map and the currents.

Rows that are missed or not built yet are listed in `signoff/pending`, which CI prints. Block runs
outside CI: `make sweep` (added node capacitance, R10) and `make crossings` (crossed and skewed
corners), in docs/sweep-crossings.md.

## Commands

The project needs the machine's sign-off tool `signoff`, which runs every bench (it supplies the
kit's models, corners and mismatch seeds to ngspice). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine, from the project's root:

    make step     # the main job: draws and extracts the core and the DAC, then a 1 nF step at typical on them,
                  # its settling time, and build/step_1n_tt.png
    make test     # the unit tests of the measurements, the trim search and the model (pytest)

and also `make layout` (build/gds/sapdrive_core.gds), `make layout-trim`
(build/gds/sapdrive_trim.gds), `make extract` (Magic's extraction of both through `signoff extract`,
then their parallel units merged by `layout/merge_units.py`), `make signoff` (the whole sign-off,
about 12 minutes on 8 cores, then the drawn core, the drawn DAC and the drawn macro alone), `make
model` (the model bench at tt), `make minload` (docs/minload.md), `make curves` (the datasheet's
PNGs), `make trim-yield` (docs/trim-yield.md), `make blocks` (the block runs of docs/notes.md),
`make sweep` and `make crossings` (docs/sweep-crossings.md), `make leakage` (the powered-down pin's
leakage, docs/leakage.md), `make macro` (the macro drawn: build/gds/sapdrive.gds and
build/lef/sapdrive.lef; judged by `signoff run signoff/macro.toml`; `make macro-views` renews
lef/sapdrive.lef and docs/macro.png; docs/macro.md), `make hvi-check` (diff/tap.22 on the drawn
core, DAC and macro, which the sign-off's DRC deck does not check), and `bash .ci/run` (what CI
runs: installs, tests, sign-off, that check, pending list). The release bars: `signoff run
signoff/sapdrive.toml --release`.

![1 nF step at tt](docs/step_1n_tt.png)

`docs/step_1n_tt.png` was made by `docs/plot_step.py` from `make step` (2026-12-26 07:24 UTC,
11.94 us).

## Layout of the repository

- `cells/`: the SPICE blocks.
- `layout/`: `sapdrive_core.py` (the core's rows), `floorplan.py` (rows, stacks, tracks and
  columns), `sapdrive_trim.py` (the trim DAC: its unit cell, array, switch row and wiring),
  `draw.py` (devices, rings), `merge_units.py` (the extraction with parallel units as m=N
  mult=N), `sapdrive_macro.py` (the macro: core and DAC placed and wired; pins), `gds2lef.py`
  (the macro's LEF from its GDS) and `hvi_check.py` (hvi around every diffusion and tap,
  diff/tap.22).
- `lef/`: `sapdrive.lef`, generated by `layout/gds2lef.py` (`make macro-views`).
- `benches/`: the ngspice decks and their post scripts (settle, loop, quiescent, wake, powerdown,
  floor, load, boost, trim_dac: the DAC alone), the command benches `trim.py` (trim search and residual) and `model.py`
  (the model's block runs, the model against the transistors), the block runs poles and headroom, and the
  drivers of `make minload`, `make trim-yield`, `make sweep`, `make crossings` and `make leakage`.
- `sapdrive/`: Python: `measure.py` (settling, wake, phase margin, mean current, log checks),
  `trim.py` (the production trim search), `model.py` (the model's equations), `trimyield.py` (the
  trim yield from the model), `ngspice.py` (the command benches' runs and logs), `blockrun.py`.
- `tests/`: unit tests; `tests/cases/` the synthetic inputs, written by `tests/cases/make_cases.py`;
  `tests/faults/` the planted test bugs that signoff applies to a copy.
- `signoff/`: `sapdrive.limits.toml` (the locked copy of the specification's limits),
  `sapdrive.toml` (cells, benches, the project's own rows and faults), `core.toml` (the drawn core:
  DRC, LVS, its one row and the planted layout fault), `trim.toml` (the drawn trim DAC, the same),
  `macro.toml` (the macro drawn: DRC, LVS, extraction, LEF, its one row and two planted LEF
  faults), `sweep.toml` and
  `crossings.toml` (the block runs), `pending`.
- `docs/`: `datasheet.md`, `notes.md` (design failures, figures still missed, block runs, block
  notes), `review.md` (the review table), `minload.md` and `trim-yield.md` (generated by
  `benches/minload.py` and `benches/trimyield.py`), `sweep-crossings.md`, the plots and their
  generators (`plot_curves.py`, `plot_step.py`, `plot_layout.py`, `plot_macro.py`); `macro.md`
  (the macro's floorplan, pin map, current and checks).
