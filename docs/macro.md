# sapdrive: the macro drawn, its pins and LEF (issue 14)

The hard macro `sapdrive`: the drawn core `sapdrive_core` and the trim DAC `sapdrive_trim` placed
as instances in one top cell, wired, with every pin on metal4 at the bottom edge. Built by
`make macro` (layout/sapdrive_macro.py, then layout/gds2lef.py), judged by
`signoff run signoff/macro.toml`; `make macro-views` renews the committed lef/sapdrive.lef and
docs/macro.png. Figures below: `make macro-views` on the final core (88.9 x 89.0 um, its out, vdd
and vss columns 1.3 um wide) and the flat DAC (84.4 x 15.1 um), 2026-12-26 07:06 UTC (issue 20's
circuits), unless named otherwise.

![sapdrive, whole macro](macro.png)

## Floorplan

**90.26 x 110.19 um = 9,945 um2** (signoff's sapdrive.area_um2; target 10,000 um2). Two
floorplans; `make macro` (`--floorplan auto`) takes the smaller of those the DAC's port columns
allow, and prints both areas (below 9,945, beside 16,925 um2):

- **below** (taken): bottom to top, the pins' edge (y = 0), the DAC, the channel, the core. The
  core's pin columns run straight down over the DAC to the edge; only the DAC's own metal4 (its
  port columns, all right of its x 53.8) must keep 1.0 um (KEEP, plus 2.0 um for out, vdd and
  vss) clear of them, and the script takes the least x that does: the DAC sits at MARGIN, its
  left edge under the core's. The DAC's t4..t0 run down to the edge, its vdd vss vbt trima trimb
  up to the tracks.
- **beside**: the pins' edge, the channel, then the core and the DAC side by side (2.5 um apart)
  over it; every DAC column runs down. Suits a tall DAC.

| part | place (lower left) | size | how |
|---|---|---|---|
| pins | bottom edge, y = 0 | 1.0 um tall pin shapes | each a core or DAC port's metal4 column run straight down |
| trim DAC | (0.70, 0.70) | 84.40 x 15.05 um | under the core's left edge; the core's pin columns cross its left half (docs/notes.md, Block notes, sapdrive_trim) |
| channel | tracks y 16.15-20.05 | one metal3 track a joined net, 0.4 um, 0.7 um pitch | from the top: out (fb), vbt, trima, trimb, vdd, vss; a row of via3 at each column (6, 2, 2, 2, 6, 6) |
| core | (0.70, 20.45) | 88.86 x 89.04 um | every port column runs down out of the core on metal4 |
| macro | outline 235/4 | 90.26 x 110.19 um = 9,945 um2 | margins 0.7 um (MARGIN, DAC_Y), 0.4 um from each subcell to the channel (CH_GAP) |

The margins: each subcell's 5 V marker (hvi) is its outline, 0.2 um or more around every
diffusion and tap (diff/tap.22, 0.18 um), and hvi must be 0.7 um from
another hvi or a low-voltage nwell (hvi.2a, hvi.5), so a neighbour drawn up to the macro's edge
keeps clear; across the channel the two markers are 4.7 um apart. The channel's tracks carry no
pin current (fb is the sense; the DAC draws under 1 uA), so one row of via3 and 0.4 um of metal3
do. The room left of the switch row under the DAC (about 50 x 4 um) is empty: the DAC's height is
set by its array (10.8 um) over the switch row (3.7 um with its well).

The script finds every port from the subcells' labels (metal4 text 71/5 on a metal4 shape) and
runs each column out of the subcell where no other metal4 lies within 0.4 um, so it serves a
redrawn core unchanged; a column that can't leave is refused by name.

Areas of other floorplans, on issue 14's subcells: the first cut (DAC beside, 27.8 x 70.4 um) was
121.2 x 99.8 um = 12,090 um2; the flat DAC under the core with the first cut's margins (1.0 um),
channel (0.8 um tracks, 1.3 um pitch) and DAC gap (1.5 um) would be 90.86 x 115.79 um = 10,520 um2.
With this commit's subcells and the margins and channel above: 9,945 um2.

## Pin map

Order: the `.subckt` line of cells/sapdrive.spice. All pins are on met4 at the bottom edge; x is
the pin shape's span from the macro's lower left corner.

| pin | side | layer | width (um) | x (um) | carries |
|---|---|---|---|---|---|
| vdd | bottom | met4 | 2.1 | 24.80-26.90 | supply 3.0-3.6 V; up to 3.92 mA peak (1 nF, ff_cold) |
| vss | bottom | met4 | 2.1 | 33.80-35.90 | ground; up to 3.92 mA peak |
| ibias | bottom | met4 | 0.4 | 2.50-2.90 | 1 uA bias current in |
| inp | bottom | met4 | 0.4 | 18.70-19.10 | input 0.3-2.7 V (gates only) |
| out | bottom | met4 | 2.0 | 27.90-29.90 | the buffered pin, 150 pF-1 nF; 3.92 mA peak; fb is joined to it inside |
| en | bottom | met4 | 0.4 | 36.70-37.10 | enable, CMOS level, high = on |
| t4 | bottom | met4 | 0.4 | 61.70-62.10 | trim code, CMOS level, the MSB |
| t3 | bottom | met4 | 0.4 | 63.50-63.90 | trim code |
| t2 | bottom | met4 | 0.4 | 64.40-64.80 | trim code |
| t1 | bottom | met4 | 0.4 | 65.30-65.70 | trim code |
| t0 | bottom | met4 | 0.4 | 67.10-67.50 | trim code, the LSB |

## Current

Limits: the kit's technology LEF (sky130_fd_sc_hd, nominal corner), DCCURRENTDENSITY AVERAGE at
Tj = 90 C: met3 and met4 6.8 mA/um, via3 0.48 mA a via. The peak pin current is 3.92 mA (the
settle bench's ipeak, 1 nF, ff_cold), taken here as if it were the average.

| net | narrowest metal of the macro's wiring | vias on the way | capacity | peak |
|---|---|---|---|---|
| out | met4 2.0 um from the pin to the core's column | none | 13.6 mA | 3.92 mA |
| vdd | met4 2.0 um | none | 13.6 mA | 3.92 mA |
| vss | met4 2.0 um | none | 13.6 mA | 3.92 mA |
| fb to out | met3 track 0.4 um (the sense, no load current) | 1 via3 at fb, 5 at out | - | ~0 |

Inside the core the out, vdd and vss columns are 1.3 um (two slots, 8.8 mA), with six via3 at each
crossing of their wide tracks in the output rows (2.9 mA at 0.48 mA a via): under the 3.92 mA peak,
which a 1 nF step at ff_cold draws for about 2 us; the DC average of a buffer that steps 1 nF by
2.4 V every 100 us is 24 uA. Ten via3 on 2.2 um columns cost the 1 nF stretch row (docs/notes.md
62; signoff/pending, core_current).

## LEF

lef/sapdrive.lef is generated by layout/gds2lef.py from build/gds/sapdrive.gds: CLASS BLOCK, SIZE
from the outline, one PIN a top-cell label with its pin box on its own metal (USE POWER, GROUND,
ANALOG or SIGNAL), OBS on every metal the layout uses (its outline less each pin box grown by the
metal's spacing). The [[rebuilt]] entry of signoff/macro.toml fails on a stale copy.

## Checks

`signoff run signoff/macro.toml` (2026-12-26 07:07-07:09 UTC, issue 20's circuits on the final
core and the flat DAC; `make macro` before it): **SIGNOFF PASS**. drc clean (the kit's KLayout deck
and Magic's rules), lvs 148 devices and 11 ports matched, pex, lef (size 90.26 by 110.185 um, 11
pins, no metal under no PIN or OBS), rebuilt (the committed LEF equals the built one), lock, and the
rows on the whole macro extracted (Magic's extraction, parallel units merged by
layout/merge_units.py): macro_quiescent 7.25 uA at tt (at most 8; unity gain at 1.65 V, code 16, 150
pF), macro_settle_150p 4.83, 5.44 and 4.18 us and macro_settle_1n 11.94, 13.39 and 10.74 us at tt,
ss_hot and ff_hot (at most 8 and 25 us; the leaves alone in issue 20's sign-off run: 4.82, 5.44,
4.18 and 11.94, 13.39, 10.74 us), and both planted faults: macro_stale_lef (every pin shape 0.8 um
tall, the LEF not renewed) caught by rebuilt, macro_lef_no_obs (no met3 OBS) caught by lef. An
earlier run (2026-12-25 04:11:22-04:12:12 UTC) failed only the fault macro_stale_lef, whose old
form no longer changed anything (docs/notes.md 59).

The sign-off's KLayout deck does not check diff/tap.22 (hvi at least 0.18 um around every
diffusion and tap); `make hvi-check` (layout/hvi_check.py, in CI after the macro's sign-off) does,
on the drawn core, DAC and macro: 0 places under 0.18 um in each (2026-12-26 07:55 UTC).

The routes between the DAC and the core in the macro's extraction (`make macro`, 2026-12-26 07:06
UTC), against the two leaves extracted alone (build/extracted), each net's capacitors summed: trima
69.4 fF (core 54.0, DAC 7.2), trimb 70.8 fF (53.0, 9.3), vbt 104.6 fF (28.8, 66.8), so the channel
and its columns add about 8.2, 8.5 and 9.0 fF (the first cut's estimate: 14.4, 14.4 and 18 fF).
Coupling from out, whose pin column crosses the channel, grows by 1.7 fF to trima (to 3.2 fF), 4.4
fF to trimb (to 6.0 fF) and 2.1 fF to vbt (to 3.0 fF). The sign-off benches (signoff/sapdrive.toml)
simulate the two leaves extracted alone, so none of this is in their rows; the macro's own rows
simulate it (signoff/pending, trim_routes).
