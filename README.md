# sapdrive

sapdrive is a trimmed class-AB rail-to-rail output buffer, a hard macro on SKY130's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5) for a microcontroller's DAC and reference pin. It drives 150 pF to
1 nF off-chip from a 3.0-3.6 V supply at -40 to 85 C, draws at most 8 uA at rest, powers down to a
high-impedance pin and wakes within 30 us. A 5-bit current DAC trims its offset. It rests on
dynamic-current feedback: during a step, replicas of the output drive raise the input tails.

Every block is hand-written SPICE and every row of the specification is measured by a bench. The
core (bias, input, select, output) is drawn by a klayout.db script, clean in the kit's KLayout DRC
deck, in Magic's rules and in netgen's LVS, and every transistor figure below comes from Magic's
extraction of it (capacitance) with the trim DAC as a schematic. A Python model of offset against
trim code, slewing with the tail boost, small-signal settling and noise takes its parameters from
block runs at each corner; its 1 nF settling time agrees with the transistors' within 3.4 % at tt
and 4.2 % at every corner. Every locked row of the specification is met at every corner, and so
are the 150 pF overshoot rows of the project (9.2 mV at most). Still open, in the project's own
rows: the phase margin on mismatch samples (40.6 deg on 4 of 120 against 45), 1 nF settling on
mismatch samples, the error with 20 uA drawn, and the area target (16,917 um2 against 8,000);
signoff/pending and docs/notes.md give each with its attempts. The datasheet is docs/datasheet.md.

## Block diagram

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

sapdrive_core (bias, input, select, output) is drawn (below); sapdrive_trim stays a schematic;
sapdrive is wiring only. The cells are in `cells/`, one block a file, with a short
label beside each device; the reasons for the sizes, how the design got here and what is open are
in docs/notes.md, the review table in docs/review.md.

## Results

The table below is the `spec/table.md` of the release sign-off, `signoff run signoff/sapdrive.toml
--release`, on this commit's circuits, layout and benches, 2026-12-24 18:26-18:51 UTC (about 25
minutes on 8 cores, shared with the block runs of other work): every corner of the specification (tt 3.3 V 27 C; ss 3.0 V -40 and 85 C; ff
3.6 V -40 and 85 C), 30 fixed-seed mismatch samples for the project's rows and 100 for the trim
rows, each sample's shifts drawn in the fixed device order of `layout/merge_units.py` (docs/notes.md
41). The transistor figures are from the extracted core (Magic's extraction of the drawn
sapdrive_core, parallel units merged, `make extract`) with the trim DAC as a schematic, as the
column "From" says (signoff's status column reads "on the schematic" because the trim DAC is one;
"From" is the netlist). The model's rows are the model bench's (`benches/model.py`). The rows after
"Trim range of the model" are the project's own (design checks of findings R4, R8, R9, R11, R12 and
review case 1).

The release verdict is **SIGNOFF FAIL**: every locked row is met, the three planted faults are
caught, and three of the project's own rows are missed (pm_mm, settle_mm_1n, load_error), which at
a release may stand only with the lead's `out_of_reach`; without --release the same run is SIGNOFF
OPEN, since each is listed in signoff/pending with its attempts. `.ci/run` runs the sign-off
without --release: on a clean clone of commit c24be26 (the circuits, layout and benches of this
table), with ../shared beside it and an empty environment, 2026-12-24 19:06-19:18 UTC, it gave
SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn core, exit 0, in 11 min 18 s. An earlier release sign-off of this issue (16:35-16:48 UTC, before the output
stage's wide devices were resized, docs/notes.md 40, and before the fixed draw order) missed
overshoot_full, overshoot_mid, settle_mm_1n and load_error instead.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Settling to 3 mV of final value, 0.3-2.7 V step, 150 pF | at most 8 | 3.0324 | us | ss_cold cload=150p | 1.4452 | 3.0324 | met on the schematic | extracted core, schematic DAC |
| Settling to 3 mV of final value, 0.3-2.7 V step, 1 nF | at most 25 | 23.444 | us | ss_hot cload=1n | 13.999 | 23.444 | met on the schematic | extracted core, schematic DAC |
| Settling to 3 mV, 1 nF, typical (stretch) | at most 12 | 18.542 | us | tt cload=1n | 18.542 | 18.542 | missed on the schematic (stretch) | extracted core, schematic DAC |
| Quiescent supply current, bench bias excluded | at most 8 | 7.7329 | uA | tt | 7.7329 | 7.7329 | met on the schematic | extracted core, schematic DAC |
| Loop phase margin, output at 0.3, 1.65 and 2.7 V, 150 pF and 1 nF | at least 45 | 50.359 | deg | ff_hot cload=150p vout=1.65 | 50.359 | 85.965 | met on the schematic | extracted core, schematic DAC |
| Offset at 1.65 V after trim at 27 C, worst from -40 to 85 C | at most 3.5 | 2.6822 | mV | tt sample 39 | 0.10462 | 2.6822 | met on the schematic | extracted core, schematic DAC |
| Pre-trim offset sigma at 1.65 V (stretch) | at most 3 | 5.0354 | mV | tt, sigma of 100 samples | 5.0354 | 5.0354 | missed on the schematic (stretch) | extracted core, schematic DAC |
| Pre-trim offset at 1.65 V, reported | no limit | 7.8682 | mV | tt sample 1 | -18.224 | 13.662 | measured on the schematic (stretch) | extracted core, schematic DAC |
| Post-trim offset at a 0.3 V input, 27 C, reported | no limit | 0.55203 | mV | tt sample 1 | -5.2008 | 6.0069 | measured on the schematic (stretch) | extracted core, schematic DAC |
| Post-trim offset at a 2.7 V input, 27 C, reported | no limit | -2.8477 | mV | tt sample 1 | -4.4296 | 3.4441 | measured on the schematic (stretch) | extracted core, schematic DAC |
| From enable rising, pin at 0 V, to within 3 mV of a 1.65 V input, 1 nF | at most 30 | 16.919 | us | ss_hot | 8.5489 | 16.919 | met on the schematic | extracted core, schematic DAC |
| Power-down current | at most 100 | 15.262 | nA | ff_hot | 15.262 | 15.262 | met on the schematic | extracted core, schematic DAC |
| Model against transistors, 1 nF settling time | at most 15 | 3.4077 | % | tt | 3.4077 | 3.4077 | met on the schematic | model and extracted core |
| Trim step of the model, from its block runs (issue 8) | at most 2.5 | 1.7967 | mV | tt | 1.7967 | 1.7967 | met on the schematic | model (block runs on the extracted core, schematic DAC) |
| Trim range of the model, from its block runs (issue 8) | at least 44 | 55.698 | mV | tt | 55.698 | 55.698 | met on the schematic | model (block runs on the extracted core, schematic DAC) |
| Phase margin with +-2 I_floor (2 uA) drawn at the pin, design check | at least 45 | 62.372 | deg | ff_cold cload=150p iload=-2u vout=2.7 | 62.372 | 88.007 | met on the schematic (stretch) | extracted core, schematic DAC |
| Phase margin with 20 uA drawn at the pin, design check | at least 45 |  | deg |  |  |  | not measured (stretch) | not measured |
| Rest current of MOP1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.8313 | uA | tt sample 17 | 0.8313 | 1.1548 | met on the schematic | extracted core, schematic DAC |
| Rest current of MON1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.8313 | uA | tt sample 17 | 0.8313 | 1.1548 | met on the schematic | extracted core, schematic DAC |
| Overshoot beyond the final value, 0.3-2.7 V step (R12) | at most 10 | 7.773 | mV | ff_cold cload=150p | 0 | 7.773 | met on the schematic | extracted core, schematic DAC |
| Overshoot beyond the final value, 1.55-1.75 V step (R12) | at most 10 | 9.166 | mV | ff_hot cload=150p vhi=1.75 vlo=1.55 | 0 | 9.166 | met on the schematic | extracted core, schematic DAC |
| Settling to 3 mV, 1 nF, mismatch samples, own offset (R9) | at most 25 | 36.215 | us | ss_hot cload=1n ownoff=1 sample 24 | 18.741 | 36.215 | missed on the schematic | extracted core, schematic DAC |
| Settling to 3 mV, 150 pF, mismatch samples, own offset (R9) | at most 8 | 3.7133 | us | ff_cold cload=150p ownoff=1 sample 24 | 0.6635 | 3.7133 | met on the schematic | extracted core, schematic DAC |
| Phase margin, 150 pF, mismatch samples (R8) | at least 45 | 40.606 | deg | ff_cold cload=150p vout=1.65 sample 16 | 40.606 | 64.354 | missed on the schematic | extracted core, schematic DAC |
| Pin ripple, +-20 uA drawn at the pin (R11) | at most 3 | 0 | mV | tt cload=150p iload=-20u vin=0.3 | 0 | 0 | met on the schematic | extracted core, schematic DAC |
| Mean pin error, +-20 uA drawn at the pin (R11) | at most 5 | 61.145 | mV | tt cload=150p iload=-20u vin=0.3 | 29.371 | 61.145 | missed on the schematic | extracted core, schematic DAC |

The drawn core alone (`signoff run signoff/core.toml`, 2026-12-24 18:24 UTC): DRC clean (the
kit's KLayout deck and Magic), LVS matched, area 16,917 um2 (signoff's figure
sapdrive_core.area_um2; target 8,000, missed), and its one row, the core's supply current at rest
in unity gain at 1.65 V without the DAC: 6.08-6.69 uA at tt, ss_hot and ff_hot (at most 8), and its
planted layout fault caught: SIGNOFF PASS.

## Model and datasheet

`sapdrive/model.py` reads as its equations: the offset against trim code (V_os0 + S (c - 16), S =
I_u (dV/dI_a - dV/dI_b)), slewing (the boosted plateau of the output stage's static transfer over
C_L), the rest loop L(s) = G_m / (s C_L (1 + s tau_n)) with its phase margin, the step as C_L dx/dt
= I(e) with the rest loop's part lagging by tau_n, and the output noise as the open loop's input
noise through L / (1 + L). `benches/model.py` takes every parameter from block runs at the corner
(the transfer with the pin held, G_m(f), the DAC's unit current and the offset moved by a test
current at -40, 27 and 85 C, `.noise`), runs the transistors' 1 nF and 150 pF steps and noise
beside it, and prints error_pct for the row model_settle (3.41 % at tt; 0.35-4.15 % at every
corner, `signoff sim ... model --corner` all five, 18:54-18:56 UTC). The model's 150 pF settling is
21-117 % slow and its noise 10-13 % low (docs/datasheet.md, section 8; docs/notes.md 37, 38).
`tests/test_model.py` checks each equation on a case with a known answer.

`make trim-yield` trims 100,000 dice of the model (the step and range of the model bench, the
transistors' pre-trim sigma of 5.04 mV, the DAC's unit mismatch) with the production search:
99.985 % within 3.5 mV at -40, 27 and 85 C, 15 failures, all beyond 14.9 mV of pre-trim offset
(docs/trim-yield.md, 2026-12-24 19:00-19:01 UTC). The planted fault
tests/faults/trim_unit_short.patch (every DAC unit at half its length) doubles the model's trim
step to 3.61 mV and is caught by the project's row trim_step_model (at most 2.5 mV).

docs/datasheet.md gives the pins, operating conditions, electrical characteristics over the
corners, the mismatch figures with their sample counts, the model against the transistors, the
area (16,917 um2 drawn core; about 19,600 um2 with the trim DAC, an estimate), the minimum load
(132 pF: the smallest load with 45 deg of phase margin at every corner, `make minload`,
docs/minload.md), the trim procedure, power-down and wake, and the curves of `make curves`.

## Layout

![the drawn core](docs/layout.png)

`layout/sapdrive_core.py` places the core's devices in rows of groups, each group in its own tap
ring (its guard ring): the output arrays at the bottom (MOP1 with its floor replica MRP at the
centre of an 11 x 28 array of 0.42/1 units, MON1 with MRN likewise), then the N pair (A B B A on
its tail, dummies tied to vss), the boost mirrors, the P pair in a well of its own on ibp (A B B A
A B B A), the loads and their copies in four common-centroid islands, the summing diodes with the
selector copies interdigitated, the selector, bias and long-channel devices. `layout/draw.py`
draws the devices (diffusion, poly, contacts, the 5 V thick-oxide marker) and the wiring: every
terminal has a metal2 stub to its net's metal3 track in the channel under its row, and metal4
columns join a net's tracks. `docs/layout.png` is made by `docs/plot_layout.py` from the GDS.

Rows that are missed or not built yet are listed in `signoff/pending`, which CI prints. Block runs
outside CI: `make sweep` (added node capacitance, R10) and `make crossings` (crossed and skewed
corners), in docs/sweep-crossings.md.

## Commands

The project needs the machine's sign-off tool `signoff`, which runs every bench (it supplies the
kit's models, corners and mismatch seeds to ngspice). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine, from the project's root:

    make step     # the main job: draws and extracts the core, then a 1 nF step at typical on it,
                  # its settling time, and build/step_1n_tt.png
    make test     # the unit tests of the measurements, the trim search and the model (pytest)

and also `make layout` (build/gds/sapdrive_core.gds), `make extract` (Magic's extraction through
`signoff extract`, then its parallel units merged by `layout/merge_units.py`), `make signoff` (the
whole sign-off, about 13 minutes on 8 cores, then the drawn core alone), `make model` (the model
bench at tt), `make minload` (docs/minload.md), `make curves` (the datasheet's PNGs), `make
trim-yield` (docs/trim-yield.md), `make blocks` (the block runs of docs/notes.md), `make sweep` and
`make crossings` (docs/sweep-crossings.md), and `bash .ci/run` (what CI runs: installs, tests,
sign-off, pending list). The release bars: `signoff run signoff/sapdrive.toml --release`.

![1 nF step at tt](docs/step_1n_tt.png)

`docs/step_1n_tt.png` was made by `docs/plot_step.py` from `make step` (2026-12-24 19:02 UTC,
18.54 us).

## Layout of the repository

- `cells/`: the SPICE blocks.
- `layout/`: `sapdrive_core.py` (the core's floorplan), `draw.py` (devices, rings, wiring) and
  `merge_units.py` (the extraction with parallel units as m=N mult=N).
- `benches/`: the ngspice decks and their post scripts (settle, loop, quiescent, wake, powerdown,
  floor, load), the command benches `trim.py` (trim search and residual) and `model.py` (the model's
  block runs, the model against the transistors), the block runs poles and headroom, and the
  drivers of `make minload`, `make trim-yield`, `make sweep` and `make crossings`.
- `sapdrive/`: Python: `measure.py` (settling, wake, phase margin, mean current, log checks),
  `trim.py` (the production trim search), `model.py` (the model's equations), `trimyield.py` (the
  trim yield from the model), `ngspice.py` (the command benches' runs and logs), `blockrun.py`.
- `tests/`: unit tests; `tests/cases/` the synthetic inputs, written by `tests/cases/make_cases.py`;
  `tests/faults/` the planted test bugs that signoff applies to a copy.
- `signoff/`: `sapdrive.limits.toml` (the locked copy of the specification's limits),
  `sapdrive.toml` (cells, benches, the project's own rows and faults), `core.toml` (the drawn core:
  DRC, LVS, its one row and the planted layout fault), `sweep.toml` and
  `crossings.toml` (the block runs), `pending`.
- `docs/`: `datasheet.md`, `notes.md` (design failures, figures still missed, block runs, block
  notes), `review.md` (the review table), `minload.md` and `trim-yield.md` (generated by
  `benches/minload.py` and `benches/trimyield.py`), `sweep-crossings.md`, the plots and their
  generators (`plot_curves.py`, `plot_step.py`, `plot_layout.py`).
