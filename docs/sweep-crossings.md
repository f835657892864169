# sapdrive: capacitance sweep and crossed corners

Block runs of issue 6 (deliverables 3 and 4), outside CI: `make sweep` (design review, finding R10)
and `make crossings`. Both ran on the schematic (no layout exists) with the circuits committed with
this version of the file (the final form of issue 6's output stage: the class-AB splitter),
2026-12-24 09:40-09:45 UTC. The crossings were run again on the extracted core in issue 8 (its
section below). Two earlier runs, on a development state (06:31 UTC) and on the first rework
(commit 5c190a9, 06:38 UTC), are summarised at the end.

Commands, from the project's root:

    make sweep         # python3 benches/sweep.py: 171 s (two simulations at a time)
    make crossings     # python3 benches/crossings.py: 60 s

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
| gp | sapdrive_select | 210.9 | 205.1 |
| gn | sapdrive_select | 187.6 | 186.2 |
| gpw | sapdrive_select | 74.1 | 75.9 |
| gnw | sapdrive_select | 124.8 | 126.0 |
| r | sapdrive_select | 56.3 | 61.2 |
| hb | sapdrive_select | 19.6 | 20.1 |
| lb | sapdrive_select | 47.9 | 48.7 |
| na | sapdrive_input | 663.2 | 663.0 |
| nb | sapdrive_input | 259.1 | 263.1 |
| pb | sapdrive_input | 207.4 | 201.7 |
| xa | sapdrive_input | 240.0 | 244.0 |
| xb | sapdrive_input | 240.7 | 244.7 |
| ibn | sapdrive_input | 358.6 | 370.9 |
| ibp | sapdrive_input | 364.8 | 350.1 |

Settle (full step 0.3-2.7 V; ts_us and overshoot_mv the worse edge) and loop, capacitance added
on every node at once. Limits: ts at most 8 us (150 pF) and 25 us (1 nF), overshoot at most
10 mV, phase margin at least 45 deg.

| pct | corner | cload | ts_us | overshoot_mv | pm_deg 0.3 V | pm_deg 1.65 V | pm_deg 2.7 V |
|---|---|---|---|---|---|---|---|
| 0 | ff_cold | 150p | 1.43 (met) | 5.25 (met) | 69.04 (met) | 58.83 (met) | 62.53 (met) |
| 0 | ff_cold | 1n | 13.44 (met) | 0.00 (met) | 86.81 (met) | 85.02 (met) | 85.68 (met) |
| 25 | ff_cold | 150p | 1.18 (met) | 14.19 (missed) | 65.22 (met) | 53.51 (met) | 57.64 (met) |
| 25 | ff_cold | 1n | 13.30 (met) | 0.00 (met) | 86.15 (met) | 84.00 (met) | 84.79 (met) |
| 50 | ff_cold | 150p | 1.06 (met) | 22.37 (missed) | 61.59 (met) | 48.63 (met) | 53.06 (met) |
| 50 | ff_cold | 1n | 13.17 (met) | 0.00 (met) | 85.49 (met) | 82.98 (met) | 83.90 (met) |
| 0 | ss_cold | 150p | 2.91 (met) | 0.46 (met) | 66.44 (met) | 61.76 (met) | 66.60 (met) |
| 0 | ss_cold | 1n | 21.42 (met) | 0.00 (met) | 86.36 (met) | 85.56 (met) | 86.39 (met) |
| 25 | ss_cold | 150p | 2.82 (met) | 0.79 (met) | 62.14 (met) | 56.72 (met) | 62.27 (met) |
| 25 | ss_cold | 1n | 21.33 (met) | 0.00 (met) | 85.60 (met) | 84.64 (met) | 85.64 (met) |
| 50 | ss_cold | 150p | 2.68 (met) | 6.55 (met) | 58.12 (met) | 52.02 (met) | 58.17 (met) |
| 50 | ss_cold | 1n | 21.23 (met) | 0.00 (met) | 84.83 (met) | 83.72 (met) | 84.88 (met) |

Every case gave its figures. The phase margin holds at every added capacitance (48.6 deg least,
ff_cold, 1.65 V, +50 %), and the 1 nF settling holds at every step (13.2-21.4 us). Missed: the 150
pF overshoot at ff_cold with 25 and 50 % added (14.2 and 22.4 mV against 10 mV; 5.3 mV at 0 %),
listed in signoff/pending as sweep_overshoot. No limit cycle was seen: every settle run printed a
settled figure.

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
| quiescent | - | iq_ua | quiescent: <= 8 uA | 7.517 (met) | 8.215 (missed) | 8.453 (missed) | 7.081 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 56.26 (met) | 59.42 (met) | 60.49 (met) | 55.7 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 1.894 (met) | 1.924 (met) | 1.704 (met) | 2.246 (met) |
| wake | - | twake_us | wake: <= 30 us | 8.331 (met) | 14.69 (met) | 12.03 (met) | 11.86 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 2.396 (met) | 13.28 (met) | 4.47 (met) | 2.228 (met) |

Every case gave its figure and met its row's limit, except the quiescent current at ff_lv_hot
(8.22 uA) and sf (8.45 uA), where the specification sets no limit (its row is at tt alone, 7.73 uA
there); a reference, listed in signoff/pending as crossing_iq since it leaves no margin on a
real die.

## The crossings on the extracted core (issue 8)

`make crossings` again on issue 8's final commit (note 40's output stage), 2026-12-24 19:03-19:05
UTC: signoff/crossings.toml includes signoff/sapdrive.toml, so since issue 7 it simulates the
extracted core with the schematic trim DAC. The same cases as above:

| bench | at | figure | locked row: limit | ss_hv_cold | ff_lv_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| quiescent | - | iq_ua | quiescent: <= 8 uA | 7.518 (met) | 8.204 (missed) | 8.45 (missed) | 7.082 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 48.59 (met) | 52.19 (met) | 53.54 (met) | 47.92 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 1.926 (met) | 1.966 (met) | 1.755 (met) | 2.27 (met) |
| wake | - | twake_us | wake: <= 30 us | 8.829 (met) | 15.29 (met) | 12.4 (met) | 12.53 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 2.259 (met) | 12.87 (met) | 4.35 (met) | 2.102 (met) |

The drawn core's wiring takes 7.0-7.8 deg of phase margin at these corners (47.9 deg least, at fs,
against 55.7 on the schematic); the quiescent current is that of the schematic. The same run on
issue 8's first commit (issue 7's output stage, 17:23-17:25 UTC) gave these within 0.3 deg, 0.3 us
and 0.7 us. The capacitance sweep is not rerun: it adds capacitance to copies of the schematic
cells, which the extracted core no longer reads; the extracted core carries its drawn capacitance,
and its figures (the README's table) are the answer to finding R10.

## The crossings on issue 13's extracted core

`make crossings` on issue 13's final circuits (the tail boost from the floor gates), 2026-12-25
01:16-01:17 UTC, 97 s, the same cases; the quiescent row is printed at the crossings as issue 13
asks:

| bench | at | figure | locked row: limit | ss_hv_cold | ff_lv_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| quiescent | - | iq_ua | quiescent: <= 8 uA | 7.537 (met) | 8.231 (missed) | 8.455 (missed) | 7.128 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 53.16 (met) | 56.41 (met) | 57.66 (met) | 52.46 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 4.684 (met) | 4.297 (met) | 4.306 (met) | 4.384 (met) |
| wake | - | twake_us | wake: <= 30 us | 9.629 (met) | 9.633 (met) | 9.629 (met) | 9.699 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 5.405 (met) | 12.48 (met) | 5.899 (met) | 4.931 (met) |

The floor replicas at 26 and 12 units (R15) give 4.5-4.6 deg more margin at every crossing (52.5
deg least, at fs); the 150 pF settling is 4.3-4.7 us, slower than issue 8's 1.8-2.3 us (the boost
starts from rest and its slew sense cuts it back at 150 pF; docs/notes.md 53), and inside 8 us; the quiescent current at the crossings
is within 0.04 uA of issue 8's (the row is at tt).

## The crossings on issue 14's drawn core and DAC

`make crossings` on issue 14's layout (the core redrawn in 7,907 um2, the trim DAC drawn and
extracted), 2026-12-25 05:19:53-05:21:20 UTC, 87 s, the same cases:

| bench | at | figure | locked row: limit | ss_hv_cold | ff_lv_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| quiescent | - | iq_ua | quiescent: <= 8 uA | 7.531 (met) | 8.222 (missed) | 8.448 (missed) | 7.121 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 54.08 (met) | 57.21 (met) | 58.38 (met) | 53.37 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 4.7 (met) | 4.34 (met) | 4.413 (met) | 5.176 (met) |
| wake | - | twake_us | wake: <= 30 us | 9.487 (met) | 9.651 (met) | 9.563 (met) | 9.655 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 5.446 (met) | 12.52 (met) | 5.956 (met) | 5.061 (met) |

The margin is 0.7-0.9 deg above issue 13's at every crossing; the 150 pF settling at fs moves from
4.38 to 5.18 us, the overshoot of the fall waiting past the 3 mV band as at tt (docs/notes.md 63),
and stays inside 8 us; the quiescent current is within 0.01 uA of issue 13's (the row is at tt).

## The crossings on issue 20's circuits

`make crossings` on issue 20's circuits (the trim unit at 7.5 nA, the keep-alive sinks on the load
nodes at 84 nA) on this commit's layout, 2026-12-26 07:16-07:18 UTC, 156 s, the same cases:

| bench | at | figure | locked row: limit | ss_hv_cold | ff_lv_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| quiescent | - | iq_ua | quiescent: <= 8 uA | 7.438 (met) | 8.268 (missed) | 8.461 (missed) | 7.086 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 53.97 (met) | 57.3 (met) | 58.42 (met) | 53.35 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 4.695 (met) | 4.336 (met) | 4.41 (met) | 5.186 (met) |
| wake | - | twake_us | wake: <= 30 us | 9.389 (met) | 9.564 (met) | 9.442 (met) | 9.567 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 5.309 (met) | 12.54 (met) | 5.975 (met) | 4.993 (met) |

Against issue 14's at every crossing: the margin within 0.11 deg, the 150 pF settling within 0.01
us, the wake 0.09-0.13 us faster, the power-down current within 0.14 nA and the quiescent current
within 0.1 uA (the row is at tt).

## The earlier runs

The first rework (commit 5c190a9, 06:38 UTC): phase margin 68-77 deg at +50 %, 150 pF overshoot at
ff_cold 14.1, 24.4 and 33.8 mV at 0, 25 and 50 %, 1 nF settling 27.3-27.7 us (ff_cold) and
38.3-38.6 us (ss_cold) at every step; crossings all met but the quiescent current at sf (8.09 uA).

The development cells (06:31 UTC):

With MON1 at 200 units (1:20) and the N tail at 1.0 uA, the same targets gave: phase margin below
45 deg at 150 pF from 0 % at ss_cold (39.8 deg, 2.7 V) and at ss_hv_cold (43.7 deg); quiescent
current 8.1-9.0 uA at ss_hv_cold, ff_lv_hot and sf; and no powerdown figure at ff_lv_hot (36.9 nA
through the pin's source against the bench's 20 nA bound). The gn pole (design failure 14) and the
tail current (design failure 20) caused the first two; the run above is after both fixes. The
powerdown miss did not recur (5.3 nA); its cause was not examined.
