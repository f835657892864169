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
