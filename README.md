# sapdrive

sapdrive is a trimmed class-AB rail-to-rail output buffer, a hard macro on SKY130's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5) for a microcontroller's DAC and reference pin. It drives 150 pF to
1 nF off-chip from a 3.0-3.6 V supply at -40 to 85 C, draws at most 8 uA at rest, powers down to a
high-impedance pin and wakes within 30 us. A 5-bit current DAC trims its offset. It rests on
dynamic-current feedback: during a step, replicas of the output drive raise the input tails.

Every block is hand-written SPICE and every row of the specification is measured by a bench;
nothing is drawn yet, so all figures are from the schematic. Issue 6 reworked the output stage:
a class-AB splitter drives floor-held output devices through 1:13 and 1:15 replicas, and wide
devices, off at rest, let go continuously as the error closes. Every locked row but the model's
is met on the schematic at every corner; the phase margin holds on mismatch, no DC load starts a
limit cycle, and no step of the settle benches overshoots by more than 10 mV. Still open: 1 nF settling on mismatch
samples and the error with 20 uA drawn (signoff/pending, docs/notes.md).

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

sapdrive_core (bias, input, select, output) is the part to be drawn; sapdrive_trim stays a
schematic; sapdrive is wiring only. The cells are in `cells/`, one block a file, with a short
label beside each device; the reasons for the sizes, how the design got here and what is open are
in docs/notes.md, the review table in docs/review.md.

## Results

The table below is the `spec/table.md` of `signoff run signoff/sapdrive.toml` on this commit's
circuits and benches, 2026-12-24 09:27 UTC (8 min 50 s on 8 cores; `.ci/run` runs the same in a
clean clone): schematic netlists, every corner of the specification (tt 3.3 V 27 C; ss 3.0 V -40
and 85 C; ff 3.6 V -40 and 85 C), 30 fixed-seed mismatch samples for the project's rows and 100 for
the trim rows. With signoff/pending the verdict is SIGNOFF OPEN: every miss below is listed there
with its reason. The rows after "Model against transistors" are the project's own (design checks
of findings R4, R8, R9, R11, R12 and review case 1). `.ci/run` in a clean clone of commit 58133f8
(the same circuits and benches), 2026-12-24 10:24 UTC, gave the same table and SIGNOFF OPEN in
8 min 8 s, unit tests included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 3 mV of final value, 0.3-2.7 V step, 150 pF | at most 8 | 2.9128 | us | ss_cold cload=150p | 1.4286 | 2.9128 | met on the schematic |
| Settling to 3 mV of final value, 0.3-2.7 V step, 1 nF | at most 25 | 22.352 | us | ss_hot cload=1n | 13.442 | 22.352 | met on the schematic |
| Settling to 3 mV, 1 nF, typical (stretch) | at most 12 | 17.738 | us | tt cload=1n | 17.738 | 17.738 | missed on the schematic (stretch) |
| Quiescent supply current, bench bias excluded | at most 8 | 7.7326 | uA | tt | 7.7326 | 7.7326 | met on the schematic |
| Loop phase margin, output at 0.3, 1.65 and 2.7 V, 150 pF and 1 nF | at least 45 | 57.814 | deg | ff_hot cload=150p vout=1.65 | 57.814 | 86.814 | met on the schematic |
| Offset at 1.65 V after trim at 27 C, worst from -40 to 85 C | at most 3.5 | 3.2618 | mV | tt sample 44 | 0.030421 | 3.2618 | met on the schematic |
| Pre-trim offset sigma at 1.65 V (stretch) | at most 3 | 5.9574 | mV | tt, sigma of 100 samples | 5.9574 | 5.9574 | missed on the schematic (stretch) |
| Pre-trim offset at 1.65 V, reported | no limit | -3.0452 | mV | tt sample 1 | -15.415 | 15.425 | measured on the schematic (stretch) |
| Post-trim offset at a 0.3 V input, 27 C, reported | no limit | 1.9362 | mV | tt sample 1 | -4.025 | 7.2456 | measured on the schematic (stretch) |
| Post-trim offset at a 2.7 V input, 27 C, reported | no limit | -0.351 | mV | tt sample 1 | -4.4652 | 2.5517 | measured on the schematic (stretch) |
| From enable rising, pin at 0 V, to within 3 mV of a 1.65 V input, 1 nF | at most 30 | 16.223 | us | ss_hot | 8.0569 | 16.223 | met on the schematic |
| Power-down current | at most 100 | 15.725 | nA | ff_hot | 15.725 | 15.725 | met on the schematic |
| Model against transistors, 1 nF settling time | at most 15 |  | % |  |  |  | not measured |
| Phase margin with +-2 I_floor (2 uA) drawn at the pin, design check | at least 45 | 63.444 | deg | ss_cold cload=150p iload=2u vout=2.7 | 63.444 | 88.341 | met on the schematic (stretch) |
| Phase margin with 20 uA drawn at the pin, design check | at least 45 |  | deg |  |  |  | not measured (stretch) |
| Rest current of MOP1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.8697 | uA | tt sample 15 | 0.8697 | 1.333 | met on the schematic |
| Rest current of MON1 at 1.65 V, mismatch samples (review case 1) | at least 0.5, at most 2 | 0.8694 | uA | tt sample 15 | 0.8694 | 1.3327 | met on the schematic |
| Overshoot beyond the final value, 0.3-2.7 V step (R12) | at most 10 | 7.789 | mV | ff_hot cload=150p | 0 | 7.789 | met on the schematic |
| Overshoot beyond the final value, 1.55-1.75 V step (R12) | at most 10 | 9.294 | mV | ff_hot cload=150p vhi=1.75 vlo=1.55 | 0 | 9.294 | met on the schematic |
| Settling to 3 mV, 1 nF, mismatch samples, own offset (R9) | at most 25 | 35.36 | us | ss_hot cload=1n ownoff=1 sample 26 | 19.502 | 35.36 | missed on the schematic |
| Settling to 3 mV, 150 pF, mismatch samples, own offset (R9) | at most 8 | 3.3452 | us | ff_cold cload=150p ownoff=1 sample 26 | 0.9278 | 3.3452 | met on the schematic |
| Phase margin, 150 pF, mismatch samples (R8) | at least 45 | 48.896 | deg | ff_cold cload=150p vout=1.65 sample 19 | 48.896 | 70.214 | met on the schematic |
| Pin ripple, +-20 uA drawn at the pin (R11) | at most 3 | 0 | mV | tt cload=150p iload=-20u vin=0.3 | 0 | 0 | met on the schematic |
| Mean pin error, +-20 uA drawn at the pin (R11) | at most 5 | 58.003 | mV | tt cload=150p iload=-20u vin=0.3 | 25.999 | 58.003 | missed on the schematic |

Rows that are missed or not built yet are listed in `signoff/pending`, which CI prints. Block runs
outside CI: `make sweep` (added node capacitance, R10) and `make crossings` (crossed and skewed
corners), in docs/sweep-crossings.md.

## Commands

The project needs the machine's sign-off tool `signoff`, which runs every bench (it supplies the
kit's models, corners and mismatch seeds to ngspice). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine, from the project's root:

    make step     # the main job: a 1 nF step at typical, its settling time, and build/step_1n_tt.png
    make test     # the unit tests of the measurements and the trim search (pytest)

and also `make signoff` (the whole sign-off, about 8 minutes on 8 cores), `make blocks` (the block
runs of docs/notes.md), `make sweep` and `make crossings` (docs/sweep-crossings.md), and `bash .ci/run` (what CI runs: installs, tests, sign-off, pending list).

![1 nF step at tt](docs/step_1n_tt.png)

`docs/step_1n_tt.png` was made by `docs/plot_step.py` from `make step`.

## Layout of the repository

- `cells/`: the SPICE blocks.
- `benches/`: the ngspice decks and their post scripts (settle, loop, quiescent, wake, powerdown,
  floor, load), the trim command bench (`trim.py`), the block runs poles and headroom, and the
  drivers of `make sweep` and `make crossings`.
- `sapdrive/`: Python: `measure.py` (settling, wake, phase margin, mean current, log checks) and
  `trim.py` (the production trim search).
- `tests/`: unit tests; `tests/cases/` the synthetic inputs, written by `tests/cases/make_cases.py`;
  `tests/faults/` the planted test bugs that signoff applies to a copy.
- `signoff/`: `sapdrive.limits.toml` (the locked copy of the specification's limits),
  `sapdrive.toml` (cells, benches, the project's own rows and faults), `sweep.toml` and
  `crossings.toml` (the block runs), `pending`.
- `docs/`: `notes.md` (design failures, figures still missed, block runs, block notes), `review.md`
  (the review table), `sweep-crossings.md`, the plot.
