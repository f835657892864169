# sapdrive

sapdrive is a trimmed class-AB rail-to-rail output buffer, a hard macro on SKY130's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5) for a microcontroller's DAC and reference pin. It drives 150 pF to
1 nF off-chip from a 3.0-3.6 V supply at -40 to 85 C, draws at most 8 uA at rest, powers down to a
high-impedance pin and wakes within 30 us. A 5-bit current DAC trims its offset. It rests on
dynamic-current feedback: during a step, replicas of the output drive raise the input tails.

This is the first cut at transistor level (issue 2): every block as hand-written SPICE, every row of
the specification measured by a bench. Nothing is drawn yet: all figures are from the schematic.

## Block diagram

```
 ibias (1 uA in) --+  en --+
               +---v-------v----+ vbn vbp vbt, en/enb
               | sapdrive_bias  |------------------------------------------+
               +----------------+                                          |
 inp ------->+-------------------+ na (A')   +------------------+ gp, gn    |   +------------------+
 fb  --+---->| sapdrive_input    |---------->| sapdrive_select  |---------------->| sapdrive_output  |--> out
       |     | N + P pairs,      | pb (B'/4) | linear gates with |  gpw, gnw     | MOP1/MON1 (floor)|
       |     | stacked mirrors,  |---------->| 1:40 shunts; wide |-------------->| MOP2/MON2 (wide) |
       |     | tail switches     |           | comparators 3:1   |               | boost replicas   |
       |     +--^-----------^----+           +------------------+               +---+---------+----+
       |        |na, nb     |ibn, ibp (tails) <---- boost currents -----------------+---------+
       |     +--+-----------+---+
       |     | sapdrive_trim    |<-- t4..t0 (pins), vbt
       |     +------------------+   5-bit steered current DAC into the summing nodes na, nb
       +------------------------------ fb: sense, joined to out at the pin --------------------+
```

sapdrive_core (bias, input, select, output) is the part to be drawn; sapdrive_trim stays a
schematic; sapdrive is wiring only. The cells are in `cells/`, one block a file, with the reason
for each size beside the device. docs/notes.md tells how the design got here and what is open.

## Results

The table below is the `spec/table.md` of `signoff run signoff/sapdrive.toml` as run by `.ci/run`
in a clean clone of commit 54af407 ("Post scripts share one frame ...", whose circuits and benches
are this commit's; later commits changed comments, docs, the Makefile's install step and the loop post script's frame, not its figures), 2026-12-24: schematic netlists,
every corner of the specification (tt 3.3 V 27 C; ss 3.0 V -40 and 85 C; ff 3.6 V -40 and 85 C) and
100 fixed-seed mismatch samples for the trim rows. The verdict was SIGNOFF OPEN. The last four rows
are the project's own (a design check of finding R4, and review case 1).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 3 mV of final value, 0.3-2.7 V step, 150 pF | at most 8 | 3.3645 | us | ss_hot cload=150p | 2.7062 | 3.3645 | met on the schematic |
| Settling to 3 mV of final value, 0.3-2.7 V step, 1 nF | at most 25 | 18.237 | us | ss_hot cload=1n | 10.435 | 18.237 | met on the schematic |
| Settling to 3 mV, 1 nF, typical (stretch) | at most 12 | 14.287 | us | tt cload=1n | 14.287 | 14.287 | missed on the schematic (stretch) |
| Quiescent supply current, bench bias excluded | at most 8 | 6.6976 | uA | tt | 6.6976 | 6.6976 | met on the schematic |
| Loop phase margin, output at 0.3, 1.65 and 2.7 V, 150 pF and 1 nF | at least 45 | 59.475 | deg | ff_cold cload=150p vout=2.7 | 59.475 | 86.899 | met on the schematic |
| Offset at 1.65 V after trim at 27 C, worst from -40 to 85 C | at most 3.5 | 2.2822 | mV | tt sample 63 | 0.054946 | 2.2822 | met on the schematic |
| Pre-trim offset sigma at 1.65 V (stretch) | at most 3 | 3.7327 | mV | tt, sigma of 100 samples | 3.7327 | 3.7327 | missed on the schematic (stretch) |
| Pre-trim offset at 1.65 V, reported | no limit | -5.7758 | mV | tt sample 1 | -13.738 | 7.2444 | measured on the schematic (stretch) |
| Post-trim offset at a 0.3 V input, 27 C, reported | no limit | 4.807 | mV | tt sample 1 | -5.556 | 7.9315 | measured on the schematic (stretch) |
| Post-trim offset at a 2.7 V input, 27 C, reported | no limit | -2.2259 | mV | tt sample 1 | -4.808 | 1.8832 | measured on the schematic (stretch) |
| From enable rising, pin at 0 V, to within 3 mV of a 1.65 V input, 1 nF | at most 30 | 18.52 | us | ss_hot | 9.0899 | 18.52 | met on the schematic |
| Power-down current | at most 100 | 2.4737 | nA | ff_hot | 2.4737 | 2.4737 | met on the schematic |
| Model against transistors, 1 nF settling time | at most 15 |  | % |  |  |  | not measured |
| Phase margin with +-2 I_floor (2 uA) drawn at the pin, design check | at least 45 | 52.907 | deg | ff_cold cload=150p iload=2u vout=2.7 | 52.907 | 86.583 | met on the schematic (stretch) |
| Phase margin with 20 uA drawn at the pin, design check | at least 45 |  | deg |  |  |  | not measured (stretch) |
| Rest current of MOP1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 3.0771 | uA | tt sample 19 | 0.5877 | 3.0771 | missed on the schematic |
| Rest current of MON1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 3.0771 | uA | tt sample 19 | 0.5877 | 3.0771 | missed on the schematic |

Rows that are missed or not built yet are listed in `signoff/pending`, which CI prints.

## Commands

The project needs the machine's sign-off tool `signoff`, which runs every bench (it supplies the
kit's models, corners and mismatch seeds to ngspice). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine, from the project's root:

    make step     # the main job: a 1 nF step at typical, its settling time, and build/step_1n_tt.png
    make test     # the unit tests of the measurements and the trim search (pytest)

and also `make signoff` (the whole sign-off, about 4 minutes on 8 cores), `make blocks` (the block
runs of docs/notes.md), and `bash .ci/run` (what CI runs: installs, tests, sign-off, pending list).

![1 nF step at tt](docs/step_1n_tt.png)

`docs/step_1n_tt.png` was made by `docs/plot_step.py` from `make step`.

## Layout of the repository

- `cells/`: the SPICE blocks.
- `benches/`: the ngspice decks and their post scripts (settle, loop, quiescent, wake, powerdown,
  floor), the trim command bench (`trim.py`), and the block runs poles and headroom.
- `sapdrive/`: Python: `measure.py` (settling, wake, phase margin, mean current, log checks) and
  `trim.py` (the production trim search).
- `tests/`: unit tests; `tests/cases/` the synthetic inputs, written by `tests/cases/make_cases.py`;
  `tests/faults/` the planted test bugs that signoff applies to a copy.
- `signoff/`: `sapdrive.limits.toml` (the locked copy of the specification's limits),
  `sapdrive.toml` (cells, benches, the project's own rows and faults), `pending`.
- `docs/`: `notes.md` (design failures and block runs), `review.md` (the review table), the plot.
