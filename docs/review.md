# sapdrive: the project's review table

The architecture review's findings R1-R7 ("sapdrive architecture review", sections R1 to R7), and the
cases of the second review of the plan (issue 4, cases 1 to 4), each with the test or run of this
project that covers it and its status. "Run" names a bench or block run of `signoff/sapdrive.toml`;
"the sign-off run" is `signoff run signoff/sapdrive.toml` by `.ci/run` in a clean clone of commit
54af407, 2026-12-24, and "the block runs" are `make blocks` on the same circuits (figures in
docs/notes.md). All runs are on the schematic: the core is not drawn yet.

## Findings R1-R7

| finding | test or run | status |
|---|---|---|
| R1 diode-loaded gate nodes too slow | block run `poles`: R_g, C_g of gp and gn and G_m at rest, at tt, ss_cold, ff_cold and 0.3, 1.65, 2.7 V; the settle rows | run: G_m 292-386 uS at tt (f_u 61.5 kHz at 1 nF, 1.65 V); settle_1n met at every corner, worst 18.2 us (ss_hot). R_g 1.0-2.0 MOhm, above the plan's 0.5-1 MOhm |
| R2 peak current and boost through linear mirrors | settle prints `ipeak_ma` (the peak pin current); block run `headroom` sweeps the tails 0-20 uA extra with fb at the far rail, ss_cold and ss_hot, 3.0 V, inp 0.3/1.65/2.7 V, and prints the least saturation margin | run: the gates swing to their rails and the wide devices give the peak (settle: 1.0-2.4 mA into 1 nF over the corners). Every pair device saturated at 20 uA extra (+121 mV or more); open: the P tail's boost mirror at 1.65 V falling (-250 mV), listed in signoff/pending |
| R3 phase budget | the loop bench at every corner, 150 pF and 1 nF, 0.3/1.65/2.7 V (row phase_margin); the per-node pole list of `poles` in docs/notes.md | run: phase_margin met at every corner, worst 59.5 deg (ff_cold, 150 pF, 2.7 V). Budget: pb at 2.7-4.0 x and gn at 4.4-4.8 x f_u(150 pF), below the plan's 10 x and 8 x: open for the drawn core |
| R4 stability away from the rest point | the loop bench's design-check rows pm_loaded_2u and pm_loaded_20u (+-2 uA, +-20 uA drawn at the pin, stretch rows of the project); settle and wake print overshoot | run: +-2 uA: 52.9-86.6 deg at every corner; +-20 uA: no figure (the idle gate rails): the selector law's floor on the idle device is not built, listed in signoff/pending. Overshoot at 150 pF up to 78 mV (settle; the plan asks at most 10 mV): open; none at 1 nF and in wake |
| R5 the loop cannot be opened inside `sapdrive` | the loop bench instantiates sapdrive_core and sapdrive_trim with its own wiring; planted fault tests/faults/fb_joined_to_out.patch must fail spec:phase_margin ([[fault]] in signoff/sapdrive.toml) | the fault is caught in the sign-off run (faults: 1 of 1 passed) |
| R6 benches that pass a buffer that does not follow | tests/test_measure.py on tests/cases/settle_flat, settle_parked, settle_ringing (each must give no figure) and wake (the last exit, not the first crossing); quiescent_ok on quiescent_railed; the settle, wake and quiescent posts call these functions | tests pass (`make test`); benches in place |
| R7 transient-op fallback corrupts DC figures | tests/test_measure.py feeds check_log tests/cases/log_op_fallback.log (no reading); every post reads run.log through check_log; the loop post bounds v(out)-v(fb), v(out)-v(inp), gp, gn; the trim bench has no load capacitor, checks its log and voids the run | tests pass; the loop's +-20 uA runs at ss_cold fell back and were voided (no figure) |

## Second review of the plan (issue 4)

| case | test or run | status |
|---|---|---|
| 1 comparator mismatch can remove the output floor | rows rest_floor_p and rest_floor_n (bench `floor`, 30 fixed-seed samples at tt): the rest currents of MOP1 and MON1 within 0.5-2 x the plan's I_floor of 1 uA | held: 0.59-3.08 uA about a nominal 1.46 uA, 5 of 30 samples outside (sign-off run). By hand estimate the shunt replica's own mismatch is the larger cause. Still open, listed in signoff/pending; the settling step on mismatch samples is not run yet (listed) |
| 2 settling and phase margin bind on the extracted core | not built yet: the core is not drawn. The rule for the next issue is in signoff/pending (row `extracted`): settle_150p, settle_1n, settle_1n_typ and phase_margin run at all their corners, loads and outputs on the extracted sapdrive_core with the schematic trim DAC, and signoff/core.toml holds the drawn core | not built yet; listed |
| 3 the power-down bench cannot see the pin pulled | the powerdown bench measures the current through the pin's source at 0.3, 1.65 and 2.7 V and prints no ipd_na if it exceeds 20 nA | fixed: at ff_hot the pin takes under 1 nA, the supply 2.5 nA (sign-off run) |
| 4 signed figures pass one-sided limits | the trim bench: residual_mv is the largest \|out - inp\| over -40, 27 and 85 C (a magnitude); pretrim_mv, post_low_mv and post_high_mv stay signed. The model's error_pct is defined as 100 \|model - transistor\| / transistor in its pending row | fixed for the trim figures; the model is not built yet (rule in signoff/pending) |

## Findings R8-R13 (review of the first cut) and the rework of issue 6

"The sign-off run" here is `signoff run signoff/sapdrive.toml` on the rework's circuits (this
commit's cells), 2026-12-24 06:42 UTC; "the sweep" and "the crossings" are `make sweep` and `make
crossings` on the same circuits (docs/sweep-crossings.md). All on the schematic.

| finding | test or run | status |
|---|---|---|
| R8 phase margin on mismatch (26.0 deg on the first cut) | row pm_mm: loop bench, 30 fixed-seed samples, tt and ff_cold, 150 pF, 1.65 and 2.7 V | improved, open: 119 of 120 sample-cases at 64.6 deg or more; sample 28 (tt, 2.7 V) gives no figure, its -20.5 mV offset beyond the bench's +-20 mV check; listed in signoff/pending |
| R9 1 nF settling on mismatch, voided samples | rows settle_mm_1n (ss_hot, 1 nF) and settle_mm_150p (ff_cold, 150 pF): 30 samples, each judged against its own offset (ownoff = 1), none voided | open: 150 pF 2.40-9.61 us, 2 of 30 over 8 us; 1 nF 34.7-47.4 us on 25 samples, 5 not settled in the window (3.5-24.8 mV off late in it); the nominal settle_1n fails too (27.7-40.5 us); listed |
| R10 parasitics: limit cycle with 20-50 fF added | `make sweep`: 0, 25, 50 % of each high-impedance node's own capacitance on 13 nodes, ff_cold and ss_cold, 150 pF and 1 nF, settle and loop; wire loads Cw_* on every routed net of the core and the DAC | held for stability: phase margin 68-77 deg at +50 %, no limit cycle in any case; open: 150 pF overshoot at ff_cold 14-34 mV |
| R11 DC load at the pin | rows load_ripple and load_error: +-20 uA drawn, 150 pF and 1 nF, tt and ff_cold, inp 0.3/1.65/2.7 V | ripple met: 0 mV in all 24 cases (no limit cycle); mean error 22.9-63.7 mV against 5 mV: out of reach with this stage by analysis (docs/notes.md), listed; loads of 0.5-5 uA not swept (review F6, listed) |
| R12 overshoot when a wide device fires | rows overshoot_full and overshoot_mid (1.55-1.75 V): 150 pF and 1 nF, every corner | improved, open: 1 nF 0 mV everywhere; 150 pF 1.2-7.6 mV at ss corners, 6.5/9.2-10.7 mV at tt, 14-24 mV at ff corners (first cut: 75-105 mV); listed |
| R13 matching of replicas | floor replicas with area (MRP 9.2 um2, MRN 4.2 um2, sigma(delta VT) 4.0 mV), every ratio device N units `m=N mult=N`; rows rest_floor_p and rest_floor_n on 30 samples | floor met: 0.60-1.21 uA (first cut 0.59-3.08 uA); open: the wide diodes and boost replicas are single or two units (review F7, listed as matching_wide); pre-trim sigma 6.21 mV (stretch), trim_residual one sample over (listed) |

The planted circuit fault of issue 6 (tests/faults/off_switch_wrong_rail.patch: gn's off switch
sourced from vdd) must fail spec:powerdown ([[fault]] in signoff/sapdrive.toml); on a copy with the
patch the powerdown bench at ff_hot gave no figure (72.7 uA from the supply, the pin pulled down),
run by hand on 2026-12-24; the sign-off run's fault check is in the CI log.

## Review of the reworked stage (fresh reviewer)

A reviewer with only the specification, the architecture's amendments (and its selector law) and a
description of the new stage (at 06:37 UTC, before the wire loads of the select and output
blocks) hunted failing cases by hand estimate; it ran no simulation. Its findings in short, and
the answers, with the runs that answer them.

| finding | answer |
|---|---|
| F1 1 nF settling fails at ss_hot and probably at tt: the floor path alone finishes inside the dead zone at G_m 80-110 uS | agreed; the sign-off run gives 27.7-40.5 us at every corner (tt 33.8 us); listed (settle_1n), next step in docs/notes.md |
| F2 overshoot above 10 mV at ff_cold: the wide path is a fast loop of its own | agreed: ff_cold and ff_hot 14-24 mV at 150 pF; listed |
| F3 wake from 0 V into 1 nF likely over 30 us at ss_hot | agreed: 32.6 us (ss_hot) and 37.5 us (ff_hot) in the sign-off run; listed |
| F4 the rest floor under mismatch is a small difference of two large currents; both rectifiers may cut off at rest | partly: over the 30 floor samples MOP1 and MON1 rest at 0.60-1.21 uA (met), and the phase margin holds on 119 of 120 sample-cases; the copies' error does show as offset (F5) and as the failed 1:15 ratio (design failure 19) |
| F5 trim residual fails on the worst samples; pre-trim sigma 5-7 mV | agreed: sigma 6.21 mV, one sample at 3.63 mV; listed |
| F6 DC loads of 2.5-5 uA may limit-cycle; the static error is large | error agreed (load_error, out of reach, listed); the 0.5-5 uA window is not swept: listed as load_window. The +-2 uA loop rows give no figure where the offset exceeds 20 mV |
| F7 the wide diodes and boost replicas break the 4 mV rule | agreed: listed as matching_wide; they set large-signal currents, not the floor |
| F8 the boost loop gain is near 1; mismatch could latch it | no latch seen: every sample of settle_mm_150p settled, and the 5 samples of settle_mm_1n without a figure were 3.5-24.8 mV off late in the window, not railed; peak 4.0 mA into 1 nF at ff_cold; the NMOS replica feeds the N tail directly and the P tail through a PMOS mirror (the description omitted it) |
| F9 the stage contradicts the selector law: G_m halves beyond about 5 mV | agreed; listed (selector_law). I_f is about 0.9 uA at tt, the idle device holds 10 x its fixed half |
| F10 phase margin shown only at 1.65 V | the locked row runs 0.3, 1.65 and 2.7 V at every corner: 73.5 deg least; pm_mm runs 1.65 and 2.7 V |
| F11 a cut-off rectifier node runs to a rail and recovers slowly | seen as part of the mid-step overshoot and the slow tail; not measured apart |
| F12 power-down: bias left alive; a pull-up kick on waking | every bias branch is switched off with en (powerdown 6.3 nA at ff_hot, met); the kick is not measured: listed as wake_glitch |
