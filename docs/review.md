# sapdrive: the project's review table

The architecture review's findings R1-R7 ("sapdrive architecture review", sections R1 to R7), and the
cases of the second review of the plan (issue 4, cases 1 to 4), each with the test or run of this
project that covers it and its status. "Run" names a bench or block run of `signoff/sapdrive.toml`;
"the sign-off run" is `signoff run signoff/sapdrive.toml` by `.ci/run` in a clean clone of commit
54af407, 2026-12-24, and "the block runs" are `make blocks` on the same circuits (figures in
docs/notes.md). These runs were on the schematic; from issue 7 on, the sign-off runs on the
extracted core (case 2 below), and from issue 14 on both leaves, the core and the trim DAC, drawn
and extracted.

## Findings R1-R7

| finding | test or run | status |
|---|---|---|
| R1 diode-loaded gate nodes too slow | block run `poles`: R_g, C_g of gp and gn and G_m at rest, at tt, ss_cold, ff_cold and 0.3, 1.65, 2.7 V; the settle rows | run: G_m 292-386 uS at tt (f_u 61.5 kHz at 1 nF, 1.65 V); settle_1n met at every corner, worst 18.2 us (ss_hot). R_g 1.0-2.0 MOhm, above the plan's 0.5-1 MOhm |
| R2 peak current and boost through linear mirrors | settle prints `ipeak_ma` (the peak pin current); block run `headroom` sweeps the tails 0-20 uA extra with fb at the far rail, ss_cold and ss_hot, 3.0 V, inp 0.3/1.65/2.7 V, and prints the least saturation margin | run: the gates swing to their rails and the wide devices give the peak (settle: 1.0-2.4 mA into 1 nF over the corners). Every pair device saturated at 20 uA extra (+121 mV or more); open: the P tail's boost mirror at 1.65 V falling (-250 mV), listed in signoff/pending. Issue 8 (make blocks on the extracted core, 2026-12-24 19:02 UTC): with the up boost of 9 units (docs/notes.md 40) MN1 leaves saturation while slewing up to 2.7 V at 3.0 V, -78 and -114 mV at ss_cold and ss_hot; listed as headroom; peak pin current 2.05-5.46 mA into 1 nF (release sign-off). Issue 14 (make blocks on the drawn core and DAC, 2026-12-25 05:23 UTC): MN1 +153 mV or more at 2.7 V rising, MBGD -215 and -259 mV at 1.65 V falling, to the mV as on issue 13's layout (still listed as headroom); peak pin current 1.83-3.85 mA into 1 nF (issue 14's sign-off run) |
| R3 phase budget | the loop bench at every corner, 150 pF and 1 nF, 0.3/1.65/2.7 V (row phase_margin); the per-node pole list of `poles` in docs/notes.md | run: phase_margin met at every corner, worst 59.5 deg (ff_cold, 150 pF, 2.7 V). Budget: pb at 2.7-4.0 x and gn at 4.4-4.8 x f_u(150 pF), below the plan's 10 x and 8 x: open for the drawn core |
| R4 stability away from the rest point | the loop bench's design-check rows pm_loaded_2u and pm_loaded_20u (+-2 uA, +-20 uA drawn at the pin, stretch rows of the project); settle and wake print overshoot | run: +-2 uA: 52.9-86.6 deg at every corner; +-20 uA: no figure (the idle gate rails): the selector law's floor on the idle device is not built, listed in signoff/pending. Overshoot at 150 pF up to 78 mV (settle; the plan asks at most 10 mV): open; none at 1 nF and in wake |
| R5 the loop cannot be opened inside `sapdrive` | the loop bench instantiates sapdrive_core and sapdrive_trim with its own wiring; planted fault tests/faults/fb_joined_to_out.patch must fail spec:phase_margin ([[fault]] in signoff/sapdrive.toml) | the fault is caught in the sign-off run (faults: 1 of 1 passed) |
| R6 benches that pass a buffer that does not follow | tests/test_measure.py on tests/cases/settle_flat, settle_parked, settle_ringing (each must give no figure) and wake (the last exit, not the first crossing); quiescent_ok on quiescent_railed; the settle, wake and quiescent posts call these functions | tests pass (`make test`); benches in place |
| R7 transient-op fallback corrupts DC figures | tests/test_measure.py feeds check_log tests/cases/log_op_fallback.log (no reading); every post reads run.log through check_log; the loop post bounds v(out)-v(fb), v(out)-v(inp), gp, gn; the trim bench has no load capacitor, checks its log and voids the run | tests pass; the loop's +-20 uA runs at ss_cold fell back and were voided (no figure) |

## Second review of the plan (issue 4)

| case | test or run | status |
|---|---|---|
| 1 comparator mismatch can remove the output floor | rows rest_floor_p and rest_floor_n (bench `floor`, 30 fixed-seed samples at tt): the rest currents of MOP1 and MON1 within 0.5-2 x the plan's I_floor of 1 uA | held: 0.59-3.08 uA about a nominal 1.46 uA, 5 of 30 samples outside (sign-off run). By hand estimate the shunt replica's own mismatch is the larger cause. Still open, listed in signoff/pending; the settling step on mismatch samples is not run yet (listed) |
| 2 settling and phase margin bind on the extracted core | signoff/sapdrive.toml signs off on the drawn core: its `[[cell]]` has the layout, parasitics "c" and the merged extraction (`make extract`), and every bench simulates it with the schematic trim DAC; the core's estimated wire loads are gone from the cells. settle_150p, settle_1n, settle_1n_typ and phase_margin run at all their corners, loads and levels; the mismatch, overshoot and load rows rerun on it. signoff/core.toml holds the drawn core: DRC (KLayout deck and Magic), LVS, its one row | met for every locked row but model_settle (sign-off run of issue 7, 2026-12-24 14:55 UTC): phase margin 50.6 deg or more, settle_150p at most 2.85 us, settle_1n at most 22.2 us; settle_1n_typ 17.6 us (stretch, missed). Project rows missed on the extracted core: overshoot_full 20.9 mV, overshoot_mid 13.4 mV (schematic 7.8, 9.3), settle_mm_1n (10 of 30), load_error; listed in signoff/pending with their attempts (docs/notes.md 33, "Figures still missed") |
| 3 the power-down bench cannot see the pin pulled | the powerdown bench measures the current through the pin's source at 0.3, 1.65 and 2.7 V and prints no ipd_na if it exceeds 20 nA | fixed: at ff_hot the pin takes under 1 nA, the supply 2.5 nA (sign-off run) |
| 4 signed figures pass one-sided limits | the trim bench: residual_mv is the largest \|out - inp\| over -40, 27 and 85 C (a magnitude); pretrim_mv, post_low_mv and post_high_mv stay signed. The model bench (`benches/model.py`) prints error_pct = 100 \|model - transistor\| / transistor, a magnitude, and the model's trim step as \|S\| with its polarity apart | fixed: model_settle met with 3.41 % at tt in the release sign-off (2026-12-24 18:26-18:51 UTC); 0.35-4.15 % at every corner (model bench, 18:54-18:56 UTC) |

## Findings R8-R13 (review of the first cut) and the rework of issue 6

"The sign-off run" here is `signoff run signoff/sapdrive.toml` on issue 6's final circuits (this
commit's cells), 2026-12-24 09:27 UTC; "the sweep" and "the crossings" are `make sweep` and `make
crossings` on the same circuits (docs/sweep-crossings.md). All on the schematic.

| finding | test or run | status |
|---|---|---|
| R8 phase margin on mismatch (26.0 deg on the first cut) | row pm_mm: loop bench, 30 fixed-seed samples, tt and ff_cold, 150 pF, 1.65 and 2.7 V | met: 48.9-70.2 deg over 120 sample-cases; ss corners on mismatch not run (review G3, listed as pm_mismatch_ss). Extracted core (issue 7 sign-off run): met, 47.7-67.3 deg; a moved layout (note 36) gave 38.0 deg on one sample (listed as mm_draw_order). Issue 8 (release sign-off, fixed draw order of docs/notes.md 41): missed, 40.6-64.4 deg, 4 of 120 below 45; listed as pm_mm |
| R9 1 nF settling on mismatch, voided samples | rows settle_mm_1n (ss_hot, 1 nF) and settle_mm_150p (ff_cold, 150 pF): 30 samples, each judged against its own offset (ownoff = 1), none voided | 150 pF met: 0.93-3.35 us; 1 nF open: 19.5-35.4 us, 11 of 30 over 25 us, with the nominal at 22.4 us; listed in signoff/pending. Extracted core (issue 7): 150 pF met, 0.76-4.20 us; 1 nF 19.0-40.3 us, 10 of 30 over, listed. Issue 8 (release sign-off, fixed draw order, note 40's output stage): 150 pF met, 0.66-3.71 us; 1 nF 18.7-36.2 us, 16 of 30 over, listed |
| R10 parasitics: limit cycle with 20-50 fF added | `make sweep`: 0, 25, 50 % of each high-impedance node's own capacitance on 14 nodes, ff_cold and ss_cold, 150 pF and 1 nF, settle and loop; wire loads Cw_* on every routed net of the core and the DAC | run: no limit cycle in any case; phase margin 48.6 deg least and 1 nF settling 13.2-21.4 us at +50 %; open: the 150 pF overshoot at ff_cold, 14.2 and 22.4 mV at +25 and +50 % (listed as sweep_overshoot). Issue 7, extracted core (the drawn wiring in place of the Cw_ estimates): no limit cycle, phase margin met, overshoot 20.9 mV at ff_hot, 150 pF (listed as overshoot_full). Issue 8: the sweep is not rerun (it edits schematic copies the extracted core does not read); the extracted core's own runs answer it: no limit cycle, overshoot met after docs/notes.md 40 (release sign-off); make crossings on the extracted core in docs/sweep-crossings.md Issue 14 (the core redrawn in 7,907 um2 with its tracks over the devices, the DAC drawn; both extracted; issue 14's sign-off run, 2026-12-25 04:53-05:06 UTC): no ripple in any load case, phase margin 55.6 deg least, overshoot 4.2 mV (full step, ff_hot); the whole macro extracted (signoff/macro.toml, 05:26 UTC) settles within 0.5 ns of the leaves at tt |
| R11 DC load at the pin | rows load_ripple and load_error: +-20 uA drawn, 150 pF and 1 nF, tt and ff_cold, inp 0.3/1.65/2.7 V | ripple met: 0 mV in all 24 cases (no limit cycle); mean error 26.0-58.0 mV against 5 mV: out of reach with this stage by analysis (docs/notes.md), listed; loads of 0.5-7 uA not swept (review F6, G7; listed as load_window). Extracted core (issue 7): the same, 0 mV ripple, 26.0-58.0 mV error. Issue 8 (release sign-off): ripple 0 mV, mean error 29.4-61.1 mV, listed |
| R12 overshoot when a wide device fires | rows overshoot_full and overshoot_mid (1.55-1.75 V): 150 pF and 1 nF, every corner | met: at most 7.8 mV (full) and 9.3 mV (mid), ff_hot, 150 pF; 0 mV at 1 nF (first cut: 75-105 mV). Extracted core (issue 7): missed, 20.9 and 13.4 mV at ff_hot, 150 pF (the drawn wiring on the gate nodes, notes 33 and 36), listed. Issue 8: met again with the wide devices sized for the drawn nodes (MOP2 32, MON2 40 units, up boost 9; docs/notes.md 39, 40): at most 7.8 mV (full, ff_cold) and 9.2 mV (mid, ff_hot) in the release sign-off |
| R13 matching of replicas | floor replicas with area (MRP 9.2 um2, MRN 4.2 um2, sigma(delta VT) 4.0 mV); every ratio device N units `m=N mult=N`; rows rest_floor_p and rest_floor_n on 30 samples | floor met: 0.87-1.33 uA (first cut 0.59-3.08 uA); open: the wide diodes, boost replicas and the splitter pair set large-signal ratios with more than 4 mV (review F7, G5; listed as matching_wide); pre-trim sigma 5.96 mV (stretch) |

The planted circuit fault of issue 6 (tests/faults/off_switch_wrong_rail.patch: gn's off switch
sourced from vdd) must fail spec:powerdown ([[fault]] in signoff/sapdrive.toml): caught in the
sign-off run ("faults: 2 of 2 items passed"), and by hand on a copy at ff_hot (the powerdown bench
gave no figure: 72.7 uA from the supply, the pin pulled down). From issue 7 the patch changes the
layout script as well and rebuilds the extraction (`build = "make extract"`): caught in issue 7's
sign-off run. The planted layout fault of issue 7 (tests/faults/pair_missing_contact.patch: no mcon
on MN2's drain column) must fail lvs ([[fault]] in signoff/core.toml): caught ("faults: 1 of 1").

## Reviews of the reworked stage (fresh reviewers)

Two reviewers, each with only the specification, the architecture's amendments (and its selector
law) and a description of the stage, hunted failing cases by hand estimate; neither ran a
simulation. The first (06:37 UTC) saw the first rework (two rectified floor paths, wide devices at
1:100, commit 5c190a9); the second (07:52 UTC) the final form (a class-AB splitter, wide devices
at 1:25 and 1:20). Their findings in short, and the answers with the runs that answer them; the
runs are the sign-off run unless named.

### First review (the first rework)

| finding | answer |
|---|---|
| F1 1 nF settling fails at ss_hot: one rectifier alone finishes inside the dead zone | agreed; the splitter (design failure 22) and floor ratios 1:13/1:15 (23): 13.4-22.4 us at every corner now |
| F2 overshoot above 10 mV at ff_cold: the wide path is a fast loop of its own | agreed; wide diodes of 4 and 5 units (21, 28): at most 9.3 mV |
| F3 wake over 30 us at ss_hot | agreed at the time (32.6 and 37.5 us); now 8.1-16.2 us |
| F4 the rest floor is a small difference of two large currents | agreed; the splitter's rest current no longer depends on the copies (22); floor 0.87-1.33 uA on 30 samples |
| F5 trim residual fails on the worst samples; pre-trim sigma 5-7 mV | the residual is met now (at most 3.26 mV), the sigma is not (5.96 mV, stretch) |
| F6 DC loads of 2.5-5 uA may limit-cycle; the static error is large | error agreed (load_error, listed); the window is not swept (load_window, listed); pm_loaded_2u met: 63.4 deg least |
| F7 the wide diodes and boost replicas break the 4 mV rule | agreed; listed as matching_wide |
| F8 the boost loop gain near 1 | no latch seen: every sample of settle_mm_150p and settle_mm_1n returned a settled figure |
| F9 G_m halves beyond about 5 mV: against the selector law | agreed for the first rework; the splitter keeps G_m about constant (22) |
| F10 phase margin shown only at 1.65 V | the locked row runs 0.3, 1.65, 2.7 V at every corner: 57.8 deg least |
| F11 a cut-off rectifier node recovers slowly | gone with the rectifiers |
| F12 power-down: bias left alive; a pull-up kick on waking | every bias branch is off with en (15.7 nA at ff_hot); the kick is not measured (wake_glitch, listed) |

### Second review (the final form)

| finding | answer |
|---|---|
| G1 1 nF at ss_hot misses the amendment's 15 us margin; mismatch may pass 25 us | agreed: 22.4 us nominal (listed as a design target), and 11 of 30 samples over 25 us (settle_mm_1n, listed) |
| G2 offset drift after trim for large trims | the trim residual row is met on 100 samples (at most 3.26 mV on the schematic, 2.27 mV on the extracted core). The model's step changes by -16 % at -40 C and +14 % at 85 C (model bench, tt); `make trim-yield` (100,000 dice, docs/trim-yield.md): 99.985 % within 3.5 mV, the 15 failures all beyond 14.9 mV of pre-trim offset, where that change alone exceeds 2.3 mV: agreed, large trims fail first |
| G3 phase margin on mismatch not run at ss corners, 2.7 V | agreed; listed as pm_mismatch_ss. Nominal ss_hot and ss_cold at 2.7 V are in the locked row (57.8 deg least over all) |
| G4 the stated crossing and the trim step disagree | the description's 250 kHz was a rounded figure; `poles` at tt gives the figures in docs/notes.md (block runs of the rework); the trim step is the trim bench's |
| G5 the wide diodes, boost replicas and splitter pair break the 4 mV rule | agreed; listed as matching_wide |
| G6 the boost loop may reach a gain of 1 | no runaway seen: the 150 pF steps settle in 0.9-3.3 us with at most 9.3 mV of overshoot at every corner, and the 30 samples of settle_mm_150p settle in 0.93-3.35 us |
| G7 the wide-path threshold near 5-7 uA of load; 40-60 mV static error at 20 uA | the error is measured (26-58 mV, load_error, listed); the window is not swept (load_window) |
| G8 the idle device below I_f/2 | agreed for the fixed parts described; fixed: 39 and 38 nA, idle 0.60-0.64 uA at 10 uA drawn against a 1.0 uA floor (design failure 30) |
| G9 thin overshoot margin, incomplete coverage | agreed: 9.3 mV against 10; steps near the dead zone, trim codes 0 and 31 and mismatch samples are not run for overshoot (the sweep's added capacitance is) |
| G10 the tail switch ratio is ambiguous | the P tail goes 1:2 into the N tail near the high rail (MNSC is half of MNSD), the N tail 1:1 into the P tail near the low rail; 7.73 uA at 2.7 V is the quiescent row's worst |
| G11 the splitter string and cascode stack start slowly on wake | the wake row (from 0 V) is 8.1-16.2 us; a wake with the pin already at its level is not run (wake_glitch) |
| G12 offsets the trim does not cover at the rails | post-trim offsets at 0.3 and 2.7 V are reported rows: -4.0 to 7.2 mV and -4.5 to 2.6 mV over 100 samples |

## Issue 8: the model and its planted fault

"The release sign-off" is `signoff run signoff/sapdrive.toml --release` on this commit, 2026-12-24
18:26-18:51 UTC (the README's table).

| item | test or run | status |
|---|---|---|
| the model's 1 nF settling against the transistors (row model_settle) | `benches/model.py`: the model's parameters from block runs at the corner, the transistors' 1 nF step in the same bench; `tests/test_model.py` checks each equation on a known case | met: 3.41 % at tt (limit 15); 0.35-4.15 % at every corner (model bench, 18:54-18:56 UTC) |
| the model's 150 pF settling and noise beside the transistors' | the same bench prints ts_150p_us, ts_150p_model_us, noise_uv, noise_model_uv | printed: 150 pF 21-117 % slow (the wide path's let-go taken as instantaneous; docs/notes.md 38, listed as model_150p), noise 10-13 % low (an estimate) |
| a planted circuit fault that moves a model figure | tests/faults/trim_unit_short.patch: every DAC unit at L 10 in place of 20; [[fault]] with fails = "spec:trim_step_model" (the model's step, at most 1.5 mV since issue 20) | caught in the release sign-off (faults: 3 of 3 passed); the model's step goes from 1.80 to 3.61 mV (`signoff sim ... model --corner tt` on a patched copy, before the release sign-off) |
| the trim's yield and residual beyond 100 samples | `make trim-yield`: 100,000 dice from the model with the model bench's step and range | recorded in docs/trim-yield.md: 99.985 % (15 failures) at the transistors' pre-trim sigma, 98.995 % at 1.5 times it |
| issue 20: the transistors' trim step against the specification's "step near 1 mV" | row trim_step (nominal die, tt, at most 1.5 mV) | met: 1.18 mV (1.84 before; MB5 2/3.8, sinks 84 nA); trim_range_model missed (36.3 mV, 31 steps), listed |

## Findings R14-R19 (review of the release) and the rework of issue 13

"Issue 13's sign-off run" is `signoff run signoff/sapdrive.toml -j 7` on this commit's circuits,
extracted, 2026-12-25 00:49-01:06 UTC (the README's table); the block runs are named in docs/notes.md,
"Block runs of issue 13's drawn core". CI (`.ci/run` on a clean clone of commit 0039e79, 01:32-01:51
UTC) gave the same table, SIGNOFF OPEN for the macro (load_error open) and SIGNOFF PASS for the core.

| finding | test or run | status |
|---|---|---|
| R14 the tail boost's level is 1/(1-G) of small copies | the boost reworked (docs/notes.md 49-53, block note of sapdrive_output): floor-gate replicas less a threshold, a copy capped at 0.45 uA less C dV/dt of the pin, 40:1 into both tails. Rows settle_mm_1n (ss_hot, 1 nF, 30 samples), slew_mm (the pin current at mid-step on the same runs, reported), boost_up, boost_dn (pin held, 1.2 V error, every corner) and boost_up_mm, boost_dn_mm (30 samples), within half and twice tt's 624 and 704 uA; planted fault tests/faults/boost_ratio.patch (the up diode at 20 units) must fail boost_up | met: settle_mm_1n 11.8-18.1 us (18.7-36.2, 16 over 25 us, on the release); slewing level 229-376 uA (nominal 245 uA, lesser edge; 170-801 uA on the release); boost 450-794 uA over the corners, 449-933 uA on 30 samples; settle_1n_typ 11.80 us at tt (18.5); settle_1n at ss_hot 13.28 us (23.4). Fault caught (faults: 4 of 4 items passed). Open: the boost relaxes in bursts while slewing (boost_burst, listed) |
| R15 no headroom of the rest G_m against the 150 pF margin | floor replicas 26 and 12 units (1:11, 1:12.5); row pm_mm (loop, 30 samples, tt and ff_cold, 150 pF, 1.65 and 2.7 V) | met: 51.8-66.9 deg (40.6 on the release); rest G_m 237 uS at tt (281), gate poles 2.8-5.1 x f_u(150 pF) (make blocks) |
| R16 overshoot on mismatch judged by no row | rows overshoot_mm_full and overshoot_mm_mid (ff_cold, 150 pF, 30 samples, own offset) | met: 1.3-8.3 mV and 0.4-5.6 mV (20.5 and 25.3 mV on the release circuit); the up slew sense at 0.3 pF (docs/notes.md 53; 11.9 mV at 0.2 pF) |
| R17 waking to a high input | rows wake_levels (0.3 and 2.7 V, every corner) and wake_mm (ss_hot, 30 samples, 0.3/1.65/2.7 V, own offset) | met: 8.7-16.0 us (28.7 at 2.7 V, ss_hot, on the release) and 8.8-21.3 us (37.1 on the release, sample 24) |
| R18 the powered-down pin leaks | `make leakage` (docs/leakage.md, generated; tt, ss, ff at -40, 27, 85 C, pin 0 to 3.3 V or vdd, both gmin values); the datasheet's pin-leakage section | run (01:21 UTC): at most 9.91 nA of the devices' own leakage (ff, 3.6 V, 85 C), a droop of 66 mV/ms on 150 pF and 9.9 mV/ms on 1 nF; in the datasheet |
| R19 5 mV of error with 20 uA drawn out of reach | row load_error kept and printed as unmet with its records (signoff/pending, docs/notes.md "Figures still missed") | missed: 9.8-26.9 mV (29.4-61.1 on the release; the boost now lifts the tails under the load); out_of_reach asked of the lead; ripple 0 mV in every case |

## Review of issue 13's plan (a fresh reviewer)

One reviewer, with only the specification and a description of the new tail boost (its form,
sizes and the figures at tt on the drawn form with 0.2 pF on both sides), hunted failing cases by
analysis and five single-device ngspice decks of its own (2026-12-25 00:30-01:05 UTC); it read none
of the project's files. Its findings in short, and the answers with the runs that answer them.

| finding | answer |
|---|---|
| F13-1 a mid-size step (5-100 mV) turns on a regenerative boost inside the dead zone | run (step sizes of 10, 20, 50 and 100 mV at 1.65 V, tt and ff_cold, 150 pF and 1 nF; block runs of issue 13): overshoot at most 1.0 mV in all 16 cases; steps up to 50 mV do not fire the boost and close on the floor loop (1 nF: up to 10.2 us for 50 mV at tt), 100 mV fires it (2.8-4.8 us). Not run: mid-size steps on mismatch samples |
| F13-2 a static load of a few uA keeps the boost on at DC (supply, trim, hysteresis) | agreed that it engages: load_error fell from 29.4-61.1 to 9.8-26.9 mV with it; load_ripple 0 mV in all 24 cases (no cycling at +-20 uA). Not run: loads of 0.5-7 uA (load_window, listed), the supply current and the offset under load, a load ramp for hysteresis |
| F13-3 the loop bench cannot see the boost; margin with the boost on | agreed: with 2 uA drawn the loop bench reads a negative loop gain at 1 Hz in 18 of 60 runs (the boost's own loop above a gain of 1 with the outer loop open); with 20 uA it reads 30.7 deg least (ff_cold, 150 pF, 2.7 V). Listed as stretch.pm_loaded_2u and stretch.pm_loaded_20u; the closed loop shows no ripple (load_ripple) and the mismatch overshoot rows hold |
| F13-4 the boost lingers after a step (1/t release), diluting the trim | agreed and measured: 0.60 and 0.38 nA in the up diode 39 and 58 us after a step (the quiescent bench's run with device currents), 20-30 nA a tail copy; it holds G_m up near the end (a faster release slowed 1 nF to 13.0 us, docs/notes.md 53) and shows in the quiescent row (7.76 against 7.73 uA at the window's end). The offset creep on large-code samples is not run (boost_after_step, listed); the settle rows on 30 samples judge each against its own offset and hold |
| F13-5 bursts while slewing 1 nF move the settling time | agreed (boost_burst, listed): settle_1n 10.2-13.3 us at the five corners, settle_1n_typ 11.80 us (0.2 us from 12), settle_mm_1n 11.8-18.1 us; model_settle 0.10 % at tt, at most 9.2 % at the corners. Not run: the end value swept to move the burst's phase |
| F13-6 the threshold's margin is about 2 x, not 3 x | not run on samples at -40 and 85 C (boost_threshold, listed); the trim rows on 100 samples from -40 to 85 C hold (residual at most 2.43 mV) and the rest floor rows hold on 30 samples |
| F13-7 cross clamps: both boosts off on a reversal, a slow restart | not run (boost_reversal, listed) |
| F13-8 the slew-sense capacitor couples pin kicks into the tails once biased | not run (boost_after_step, listed) |
| F13-9 the replica over-reads near the rails while slewing | not run as a replica-against-device plot (boost_reversal, listed); the 1 nF rise is the faster edge (8.49 against 11.80 us at tt) |
| F13-10 lu and ld float in power-down; leakage of the copies | powerdown 14.2 nA at ff_hot (row met), pin leakage unchanged (make leakage); a wake after the pin moved while powered down is not run (wake_glitch, listed) |
| F13-11 figures only at tt; the 13.5 mV sample of the other form not rerun | issue 13's sign-off run has every corner and 30 samples of the chosen form (README); the 13.5 mV form (docs/notes.md 52) is not kept |
