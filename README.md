# sapdrive

sapdrive is a trimmed class-AB rail-to-rail output buffer, a hard macro on SKY130's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5) for a microcontroller's DAC and reference pin. It drives 150 pF to
1 nF off-chip from a 3.0-3.6 V supply at -40 to 85 C, draws at most 8 uA at rest, powers down to a
high-impedance pin and wakes within 30 us. A 5-bit current DAC trims its offset. It rests on
dynamic-current feedback: during a step, replicas of the output drive raise the input tails.

Every block is hand-written SPICE and every row of the specification is measured by a bench. The
core (bias, input, select, output) is drawn by a klayout.db script, clean in the kit's KLayout DRC
deck, in Magic's rules and in netgen's LVS, and every figure below comes from Magic's extraction of
it (capacitance) with the trim DAC as a schematic. Every locked row but the model's is met at every
corner on the extracted core; still open: the 150 pF overshoot of the project's own rows (20.9 mV
at ff_hot against 10), 1 nF settling on mismatch samples, the error with 20 uA drawn, and the area
target (16,917 um2 against 8,000); signoff/pending and docs/notes.md give each with its attempts.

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

The table below is the `spec/table.md` of `signoff run signoff/sapdrive.toml` on this commit's
circuits, layout and benches, 2026-12-24 14:55 UTC (about 10 minutes on 8 cores; `.ci/run` runs the same
in a clean clone): every corner of the specification (tt 3.3 V 27 C; ss 3.0 V -40 and 85 C; ff
3.6 V -40 and 85 C), 30 fixed-seed mismatch samples for the project's rows and 100 for the trim
rows. Every figure is from the extracted core (Magic's extraction of the drawn sapdrive_core,
parallel units merged, `make extract`) with the trim DAC as a schematic, as the column "From"
says (signoff's status column reads "on the schematic" in this run too; "From" is the netlist). The
schematic-only figures of issue 6 are in docs/notes.md for comparison. With signoff/pending the
verdict is SIGNOFF OPEN: every miss below is listed there with its reason. The rows after "Model
against transistors" are the project's own (design checks of findings R4, R8, R9, R11, R12 and
review case 1). `.ci/run` in a clean clone of commit c94934e (the same circuits, layout and
benches), 2026-12-24 15:02-15:12 UTC, gave the same table, SIGNOFF OPEN and exit 0 in 10 min 3 s,
unit tests and the layout's build included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Settling to 3 mV of final value, 0.3-2.7 V step, 150 pF | at most 8 | 2.8484 | us | ss_cold cload=150p | 1.1498 | 2.8484 | met on the schematic | extracted core, schematic DAC |
| Settling to 3 mV of final value, 0.3-2.7 V step, 1 nF | at most 25 | 22.185 | us | ss_hot cload=1n | 13.287 | 22.185 | met on the schematic | extracted core, schematic DAC |
| Settling to 3 mV, 1 nF, typical (stretch) | at most 12 | 17.572 | us | tt cload=1n | 17.572 | 17.572 | missed on the schematic (stretch) | extracted core, schematic DAC |
| Quiescent supply current, bench bias excluded | at most 8 | 7.7333 | uA | tt | 7.7333 | 7.7333 | met on the schematic | extracted core, schematic DAC |
| Loop phase margin, output at 0.3, 1.65 and 2.7 V, 150 pF and 1 nF | at least 45 | 50.55 | deg | ff_hot cload=150p vout=1.65 | 50.55 | 85.994 | met on the schematic | extracted core, schematic DAC |
| Offset at 1.65 V after trim at 27 C, worst from -40 to 85 C | at most 3.5 | 2.2729 | mV | tt sample 64 | 0.1377 | 2.2729 | met on the schematic | extracted core, schematic DAC |
| Pre-trim offset sigma at 1.65 V (stretch) | at most 3 | 4.8507 | mV | tt, sigma of 100 samples | 4.8507 | 4.8507 | missed on the schematic (stretch) | extracted core, schematic DAC |
| Pre-trim offset at 1.65 V, reported | no limit | -6.2431 | mV | tt sample 1 | -14.188 | 11.54 | measured on the schematic (stretch) | extracted core, schematic DAC |
| Post-trim offset at a 0.3 V input, 27 C, reported | no limit | -0.35591 | mV | tt sample 1 | -3.6651 | 7.4697 | measured on the schematic (stretch) | extracted core, schematic DAC |
| Post-trim offset at a 2.7 V input, 27 C, reported | no limit | -0.26343 | mV | tt sample 1 | -5.5563 | 2.7297 | measured on the schematic (stretch) | extracted core, schematic DAC |
| From enable rising, pin at 0 V, to within 3 mV of a 1.65 V input, 1 nF | at most 30 | 16.192 | us | ss_hot | 8.0807 | 16.192 | met on the schematic | extracted core, schematic DAC |
| Power-down current | at most 100 | 15.764 | nA | ff_hot | 15.764 | 15.764 | met on the schematic | extracted core, schematic DAC |
| Model against transistors, 1 nF settling time | at most 15 |  | % |  |  |  | not measured | not measured |
| Phase margin with +-2 I_floor (2 uA) drawn at the pin, design check | at least 45 | 61.453 | deg | ss_cold cload=150p iload=2u vout=2.7 | 61.453 | 88.01 | met on the schematic (stretch) | extracted core, schematic DAC |
| Phase margin with 20 uA drawn at the pin, design check | at least 45 |  | deg |  |  |  | not measured (stretch) | not measured |
| Rest current of MOP1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.8674 | uA | tt sample 11 | 0.8674 | 1.1712 | met on the schematic | extracted core, schematic DAC |
| Rest current of MON1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.867 | uA | tt sample 11 | 0.867 | 1.1709 | met on the schematic | extracted core, schematic DAC |
| Overshoot beyond the final value, 0.3-2.7 V step (R12) | at most 10 | 20.932 | mV | ff_hot cload=150p | 0 | 20.932 | missed on the schematic | extracted core, schematic DAC |
| Overshoot beyond the final value, 1.55-1.75 V step (R12) | at most 10 | 13.369 | mV | ff_hot cload=150p vhi=1.75 vlo=1.55 | 0 | 13.369 | missed on the schematic | extracted core, schematic DAC |
| Settling to 3 mV, 1 nF, mismatch samples, own offset (R9) | at most 25 | 40.252 | us | ss_hot cload=1n ownoff=1 sample 2 | 19.014 | 40.252 | missed on the schematic | extracted core, schematic DAC |
| Settling to 3 mV, 150 pF, mismatch samples, own offset (R9) | at most 8 | 4.1957 | us | ff_cold cload=150p ownoff=1 sample 2 | 0.7594 | 4.1957 | met on the schematic | extracted core, schematic DAC |
| Phase margin, 150 pF, mismatch samples (R8) | at least 45 | 47.735 | deg | ff_cold cload=150p vout=1.65 sample 15 | 47.735 | 67.343 | met on the schematic | extracted core, schematic DAC |
| Pin ripple, +-20 uA drawn at the pin (R11) | at most 3 | 0 | mV | tt cload=150p iload=-20u vin=0.3 | 0 | 0 | met on the schematic | extracted core, schematic DAC |
| Mean pin error, +-20 uA drawn at the pin (R11) | at most 5 | 58.008 | mV | tt cload=150p iload=-20u vin=0.3 | 25.985 | 58.008 | missed on the schematic | extracted core, schematic DAC |

The drawn core alone (`signoff run signoff/core.toml`, same run): DRC clean (the kit's KLayout
deck and Magic), LVS matched, area 16,917 um2 (signoff's figure sapdrive_core.area_um2; target
8,000, missed), and its one row, the core's supply current at rest in unity gain at 1.65 V without
the DAC: 6.08-6.69 uA at tt, ss_hot and ff_hot (at most 8): SIGNOFF PASS.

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
    make test     # the unit tests of the measurements and the trim search (pytest)

and also `make layout` (build/gds/sapdrive_core.gds), `make extract` (Magic's extraction through
`signoff extract`, then its parallel units merged by `layout/merge_units.py`), `make signoff` (the
whole sign-off, about 10 minutes on 8 cores, then the drawn core alone), `make blocks` (the block
runs of docs/notes.md), `make sweep` and `make crossings` (docs/sweep-crossings.md), and `bash .ci/run` (what CI runs: installs, tests, sign-off, pending list).

![1 nF step at tt](docs/step_1n_tt.png)

`docs/step_1n_tt.png` was made by `docs/plot_step.py` from `make step`.

## Layout of the repository

- `cells/`: the SPICE blocks.
- `layout/`: `sapdrive_core.py` (the core's floorplan), `draw.py` (devices, rings, wiring) and
  `merge_units.py` (the extraction with parallel units as m=N mult=N).
- `benches/`: the ngspice decks and their post scripts (settle, loop, quiescent, wake, powerdown,
  floor, load), the trim command bench (`trim.py`), the block runs poles and headroom, and the
  drivers of `make sweep` and `make crossings`.
- `sapdrive/`: Python: `measure.py` (settling, wake, phase margin, mean current, log checks) and
  `trim.py` (the production trim search).
- `tests/`: unit tests; `tests/cases/` the synthetic inputs, written by `tests/cases/make_cases.py`;
  `tests/faults/` the planted test bugs that signoff applies to a copy.
- `signoff/`: `sapdrive.limits.toml` (the locked copy of the specification's limits),
  `sapdrive.toml` (cells, benches, the project's own rows and faults), `core.toml` (the drawn core:
  DRC, LVS, its one row and the planted layout fault), `sweep.toml` and
  `crossings.toml` (the block runs), `pending`.
- `docs/`: `notes.md` (design failures, figures still missed, block runs, block notes), `review.md`
  (the review table), `sweep-crossings.md`, the plots and their generators.
