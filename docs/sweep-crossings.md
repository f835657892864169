# sapdrive: capacitance sweep and crossed corners

Block runs of issue 6 (deliverables 3 and 4), outside CI: `make sweep` (design review, finding R10)
and `make crossings`. Both ran on the schematic (no layout exists) with the circuits committed with
this version of the file (the reworked output stage of issue 6), 2026-12-24 06:38-06:42 UTC. An
earlier run on a development state of the same cells (MON1 200 units at 1:20, 06:31 UTC) is
summarised at the end.

Commands, from the project's root:

    make sweep         # python3 benches/sweep.py: 138 s (two simulations at a time)
    make crossings     # python3 benches/crossings.py: 86 s

Each case is one `signoff sim` with `--samples 0 -j 2`; its log is `sim.log` in its folder
under build/sweep/runs/ or build/crossings/, the tables also in build/sweep/table.md and
build/crossings/table.md. In brackets, each figure against its row's limit, read from the locked
limits file (overshoot: the project's row overshoot_full in signoff/sapdrive.toml). Neither run
adds a gating row.

## Capacitance sweep (finding R10)

Own capacitance: the command bench `nodecap` (signoff/sweep.toml) takes the loop bench's rest
point (inp 1.65 V, fb on out, code 16, 150 pF) at the corner, holds every circuit node to ground
by 1 F (open at DC, so the operating point stays), lifts the hold of one node, injects 1 A AC
there and reads C = Im(1/v)/w at 1 MHz: the node's capacitance with all its neighbours held,
device capacitance (intrinsic, overlap, junction) and the cells' wire loads included. Check, at
ff_cold: 39.0 fF added on gp, 60.8 fF on xa and 8.3 fF on rp read back to 0.01 fF.

The sweep adds 0, 25 and 50 % of that capacitance on all 13 nodes at once, one capacitor a node
to vss in the block that holds it (copies of the cells in build/sweep/CORNER/PCT/). In these cells
xa and xb are ports of sapdrive_input, joined to trima and trimb in the core: the trim DAC's
switches load them and count. The run deck holds the copies first and, after them, the blocks
that the deck's own `.include` brings from cells/; ngspice keeps the first definition
("redefinition ignored"), so the copies are the ones simulated (the phase margin moves with the
percentage). The loop ran at its three usual output levels.

Own capacitance at the loop bench's rest point (1.65 V), fF:

| node | block | ff_cold | ss_cold |
|---|---|---|---|
| gp | sapdrive_select | 174.3 | 169.5 |
| gn | sapdrive_select | 140.3 | 140.0 |
| gpw | sapdrive_select | 70.9 | 72.8 |
| gnw | sapdrive_select | 120.4 | 121.2 |
| rp | sapdrive_select | 36.9 | 40.7 |
| rn | sapdrive_select | 35.9 | 38.7 |
| na | sapdrive_input | 608.5 | 609.2 |
| nb | sapdrive_input | 259.1 | 263.1 |
| pb | sapdrive_input | 186.9 | 182.0 |
| xa | sapdrive_input | 240.1 | 244.1 |
| xb | sapdrive_input | 240.6 | 244.6 |
| ibn | sapdrive_input | 339.8 | 349.6 |
| ibp | sapdrive_input | 346.4 | 328.8 |

Settle (full step 0.3-2.7 V; ts_us and overshoot_mv the worse edge) and loop, capacitance added
on every node at once. Limits: ts at most 8 us (150 pF) and 25 us (1 nF), overshoot at most
10 mV, phase margin at least 45 deg.

| pct | corner | cload | ts_us | overshoot_mv | pm_deg 0.3 V | pm_deg 1.65 V | pm_deg 2.7 V |
|---|---|---|---|---|---|---|---|
| 0 | ff_cold | 150p | 3.20 (met) | 14.11 (missed) | 77.23 (met) | 74.52 (met) | 75.85 (met) |
| 0 | ff_cold | 1n | 27.74 (missed) | 0.00 (met) | 88.19 (met) | 87.69 (met) | 87.91 (met) |
| 25 | ff_cold | 150p | 2.96 (met) | 24.44 (missed) | 74.88 (met) | 71.66 (met) | 73.18 (met) |
| 25 | ff_cold | 1n | 27.53 (missed) | 0.00 (met) | 87.81 (met) | 87.23 (met) | 87.49 (met) |
| 50 | ff_cold | 150p | 3.29 (met) | 33.78 (missed) | 72.58 (met) | 68.86 (met) | 70.55 (met) |
| 50 | ff_cold | 1n | 27.32 (missed) | 0.00 (met) | 87.44 (met) | 86.78 (met) | 87.07 (met) |
| 0 | ss_cold | 150p | 5.10 (met) | 1.21 (met) | 74.08 (met) | 74.32 (met) | 73.47 (met) |
| 0 | ss_cold | 1n | 38.60 (missed) | 0.00 (met) | 87.66 (met) | 87.67 (met) | 87.55 (met) |
| 25 | ss_cold | 150p | 4.83 (met) | 6.17 (met) | 71.22 (met) | 71.37 (met) | 70.37 (met) |
| 25 | ss_cold | 1n | 38.44 (missed) | 0.00 (met) | 87.19 (met) | 87.20 (met) | 87.05 (met) |
| 50 | ss_cold | 150p | 4.50 (met) | 13.71 (missed) | 68.44 (met) | 68.48 (met) | 67.35 (met) |
| 50 | ss_cold | 1n | 38.28 (missed) | 0.00 (met) | 86.72 (met) | 86.73 (met) | 86.55 (met) |

Every case gave its figures. The phase margin holds with margin at every added capacitance (68-77
deg at 150 pF, +50 %). Missed: the 150 pF overshoot at ff_cold at every step (14.1, 24.4, 33.8
mV) and at ss_cold at +50 % (13.7 mV); the 1 nF settling at ff_cold (27.3-27.7 us) and ss_cold
(38.3-38.6 us) at every step, as on the nominal schematic (signoff/pending). No limit cycle was
seen: every settle run printed a settled figure.

## Crossed and skewed corners

Corners of signoff/crossings.toml, which includes signoff/sapdrive.toml and adds them (the locked
corners pair slow with 3.0 V and fast with 3.6 V): ss_hv_cold is ss, 3.6 V, -40 C, resistors
and capacitors high; ff_lv_hot is ff, 3.0 V, 85 C, low; sf and fs are the kit's skewed corners
at 3.3 V, 27 C, resistors and capacitors nominal. Each block's shortest bench once a corner; the
`--at` values (loop iload 0; settle vlo 0.3, vhi 2.7, ownoff 0) pin the rows of sapdrive.toml
that share a bench to one run. The quiescent and powerdown rows are set at tt and ff_hot alone:
here their limits are a reference.

| bench | at | figure | locked row: limit | ss_hv_cold | ff_lv_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| quiescent | - | iq_ua | quiescent: <= 8 uA | 7.138 (met) | 7.958 (met) | 8.094 (missed) | 6.876 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 71.7 (met) | 76.2 (met) | 75.63 (met) | 73.78 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 4.116 (met) | 3.751 (met) | 3.379 (met) | 4.545 (met) |
| wake | - | twake_us | wake: <= 30 us | 18.61 (met) | 28.93 (met) | 23.56 (met) | 26.08 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 1.891 (met) | 5.296 (met) | 2.407 (met) | 1.737 (met) |

Every case gave its figure. Missed: the quiescent current at sf, 8.09 uA (the row is set at tt
alone, 7.5 uA at 2.7 V there; a reference here). Wake at ff_lv_hot, 28.9 us, holds with 1.1 us to
spare.

## The earlier run (development cells, 06:31 UTC)

With MON1 at 200 units (1:20) and the N tail at 1.0 uA, the same targets gave: phase margin below
45 deg at 150 pF from 0 % at ss_cold (39.8 deg, 2.7 V) and at ss_hv_cold (43.7 deg); quiescent
current 8.1-9.0 uA at ss_hv_cold, ff_lv_hot and sf; and no powerdown figure at ff_lv_hot (36.9 nA
through the pin's source against the bench's 20 nA bound). The gn pole (design failure 14) and the
tail current (design failure 20) caused the first two; the run above is after both fixes. The
powerdown miss did not recur (5.3 nA); its cause was not examined.
