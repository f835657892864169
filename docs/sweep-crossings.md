# sapdrive: capacitance sweep and crossed corners

Block runs of issue 6 (deliverables 3 and 4), outside CI: `make sweep` (design review, finding R10)
and `make crossings`. Both ran once, on the schematic (no layout exists), on commit 0e022d6 of
branch h1-benches with the scripts of the commit that adds this file and the uncommitted cells of
the lead's working copy, copied in on 2026-12-24 06:21 UTC (sha256 prefixes: sapdrive f0c3e2dd27ef,
sapdrive_bias 336e8a61f11b, sapdrive_core 0e656173443b, sapdrive_input d79e93f39d25, sapdrive_output
a3792fe78a9e, sapdrive_select 56cc6a437642, sapdrive_trim 4a7b1aaa7281). Runs: 2026-12-24
06:31-06:35 UTC.

Commands, from the project's root:

    make sweep         # python3 benches/sweep.py: 167 s (two simulations at a time)
    make crossings     # python3 benches/crossings.py: 75 s; exit 1 (one run gave no figure)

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
| gp | sapdrive_select | 156.0 | 150.7 |
| gn | sapdrive_select | 231.2 | 229.0 |
| gpw | sapdrive_select | 104.7 | 108.6 |
| gnw | sapdrive_select | 153.3 | 152.5 |
| rp | sapdrive_select | 33.2 | 36.9 |
| rn | sapdrive_select | 31.6 | 34.1 |
| na | sapdrive_input | 609.0 | 610.0 |
| nb | sapdrive_input | 259.3 | 263.4 |
| pb | sapdrive_input | 316.3 | 309.4 |
| xa | sapdrive_input | 243.2 | 247.1 |
| xb | sapdrive_input | 243.9 | 248.0 |
| ibn | sapdrive_input | 341.7 | 351.5 |
| ibp | sapdrive_input | 346.7 | 328.9 |

Settle (full step 0.3-2.7 V; ts_us and overshoot_mv the worse edge) and loop, capacitance added
on every node at once. Limits: ts at most 8 us (150 pF) and 25 us (1 nF), overshoot at most
10 mV, phase margin at least 45 deg.

| pct | corner | cload | ts_us | overshoot_mv | pm_deg 0.3 V | pm_deg 1.65 V | pm_deg 2.7 V |
|---|---|---|---|---|---|---|---|
| 0 | ff_cold | 150p | 2.67 (met) | 10.05 (missed) | 64.75 (met) | 50.90 (met) | 48.90 (met) |
| 0 | ff_cold | 1n | 19.03 (met) | 0.00 (met) | 86.01 (met) | 82.99 (met) | 82.42 (met) |
| 25 | ff_cold | 150p | 4.38 (met) | 19.65 (missed) | 60.45 (met) | 45.56 (met) | 43.53 (missed) |
| 25 | ff_cold | 1n | 18.86 (met) | 0.00 (met) | 85.19 (met) | 81.53 (met) | 80.83 (met) |
| 50 | ff_cold | 150p | 5.62 (met) | 28.31 (missed) | 56.47 (met) | 40.97 (missed) | 38.99 (missed) |
| 50 | ff_cold | 1n | 18.68 (met) | 0.00 (met) | 84.37 (met) | 80.09 (met) | 79.25 (met) |
| 0 | ss_cold | 150p | 2.80 (met) | 1.68 (met) | 56.12 (met) | 45.19 (met) | 39.77 (missed) |
| 0 | ss_cold | 1n | 35.93 (missed) | 0.00 (met) | 84.36 (met) | 81.61 (met) | 78.91 (met) |
| 25 | ss_cold | 150p | 4.80 (met) | 6.76 (met) | 50.93 (met) | 39.61 (missed) | 35.49 (missed) |
| 25 | ss_cold | 1n | 35.74 (missed) | 0.00 (met) | 83.23 (met) | 79.88 (met) | 76.73 (met) |
| 50 | ss_cold | 150p | 7.37 (met) | 14.05 (missed) | 46.26 (met) | 34.90 (missed) | 32.18 (missed) |
| 50 | ss_cold | 1n | 35.56 (missed) | 0.00 (met) | 82.10 (met) | 78.17 (met) | 74.61 (met) |

Every case gave its figures. Missed: the phase margin falls below 45 deg at 150 pF and 2.7 V from
+25 % at ff_cold and already at 0 % at ss_cold (39.8 deg), at 1.65 V from +50 % at ff_cold and
+25 % at ss_cold; the 150 pF overshoot exceeds 10 mV at ff_cold at every step (10.05, 19.7,
28.3 mV) and at ss_cold at +50 %; ss_cold 1 nF settling is 35.6-35.9 us against 25 us at every
percentage. No limit cycle was seen: every settle run printed a settled figure.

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
| quiescent | - | iq_ua | quiescent: <= 8 uA | 8.14 (missed) | 8.837 (missed) | 8.955 (missed) | 7.828 (met) |
| loop | cload 150p, vout 1.65 | pm_deg | phase_margin: >= 45 deg | 43.65 (missed) | 53.6 (met) | 52.05 (met) | 49.11 (met) |
| settle | cload 150p | ts_us | settle_150p: <= 8 us | 2.937 (met) | 4.035 (met) | 4.069 (met) | 3.606 (met) |
| wake | - | twake_us | wake: <= 30 us | 16.06 (met) | 22.97 (met) | 20.67 (met) | 19.98 (met) |
| powerdown | - | ipd_na | powerdown: <= 100 nA | 2.25 (met) | FAIL: no figure | 2.921 (met) | 2.086 (met) |

Failed: powerdown at ff_lv_hot gave no figure: the bench's pin check found 36.9 nA through the
pin's source (its bound is 20 nA), so the pin is not high-impedance there; a fail. Missed:
quiescent current above 8 uA at ss_hv_cold (8.14), ff_lv_hot (8.84) and sf (8.96); phase margin
43.7 deg at ss_hv_cold.
