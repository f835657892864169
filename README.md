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

From `signoff run signoff/sapdrive.toml` (the run of CI on this commit's circuits, 2026-12-24;
its `build/signoff/sapdrive/spec/table.md`), schematic netlists, every corner of the specification
(tt 3.3 V 27 C; ss 3.0 V -40/85 C; ff 3.6 V -40/85 C) and 100 mismatch samples for the trim rows:

RESULTS_TABLE

Rows that are missed or not built yet are listed in `signoff/pending`, which CI prints.

## Commands

The project needs the machine's sign-off tool `signoff`, which runs every bench (it supplies the
kit's models, corners and mismatch seeds to ngspice). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine, from the project's root:

    make step     # the main job: a 1 nF step at typical, its settling time, and build/step_1n_tt.png
    make test     # the unit tests of the measurements and the trim search (pytest)

and also `make signoff` (the whole sign-off, about 5 minutes on 8 cores), `make blocks` (the block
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
