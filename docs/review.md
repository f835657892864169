# sapdrive: the project's review table

The architecture review's findings R1-R7 ("sapdrive architecture review", sections R1 to R7), and the
cases of the second review of the plan (issue 4, cases 1 to 4), each with the test or run of this
project that covers it and its status. "Run" names a bench or block run of `signoff/sapdrive.toml`;
figures are in docs/notes.md and in the sign-off's spec table. All runs are on the schematic: the
core is not drawn yet.

## Findings R1-R7

| finding | test or run | status |
|---|---|---|
| R1 diode-loaded gate nodes too slow | block run `poles` (`make blocks`): R_g, C_g of gp and gn and G_m at rest, at tt, ss_cold, ff_cold and 0.3, 1.65, 2.7 V | run: G_m 336 uS at tt 1.65 V (f_u 53.5 kHz at 1 nF); settle_1n met at every corner (worst 22.6 us, ss_hot). R_g 1.2-2.4 MOhm, above the plan's 0.5-1 MOhm |
| R2 peak current and boost through linear mirrors | settle prints `ipeak_ma` (the peak pin current); block run `headroom` sweeps the tails 0-20 uA extra with fb at the far rail at ss_cold and ss_hot and prints the least saturation margin | run: peak 1.0-2.2 mA into 1 nF over the corners (settle). Headroom open: MN1 at 2.7 V and the boost mirrors leave saturation at 3.0 V (down to -813 mV) |
| R3 phase budget | the loop bench at every corner, 150 pF and 1 nF, 0.3/1.65/2.7 V (row phase_margin); the per-node pole list of `poles` in docs/notes.md | run: phase_margin met, worst 56.0 deg (ff_cold, 150 pF, 0.3 V). Budget open: pb and na below 10 x f_u |
| R4 stability away from the rest point | the loop bench's design-check rows pm_loaded_2u and pm_loaded_20u (+-2 uA, +-20 uA drawn at the pin, stretch rows of the project); settle and wake print overshoot | run: both rows missed (negative margin with 2 uA at 0.3 V, cold corners; no figure with 20 uA: the idle gate rails). The selector law's floor on the idle device is not built: open |
| R5 the loop cannot be opened inside `sapdrive` | the loop bench instantiates sapdrive_core and sapdrive_trim with its own wiring; planted fault tests/faults/fb_joined_to_out.patch must fail spec:phase_margin ([[fault]] in signoff/sapdrive.toml) | test in place; the fault is caught (its run is part of the sign-off) |
| R6 benches that pass a buffer that does not follow | tests/test_measure.py on tests/cases/settle_flat, settle_parked, settle_ringing (each must give no figure) and wake (the last exit, not the first crossing); settle, wake and quiescent posts use these functions; quiescent's validity check (tests on quiescent_railed) | tests pass; benches in place |
| R7 transient-op fallback corrupts DC figures | tests/test_measure.py feeds check_log tests/cases/log_op_fallback.log (no reading); every post reads run.log through check_log; the loop post bounds v(out)-v(fb), v(out)-v(inp), gp, gn; the trim bench has no load capacitor and voids a run whose log has the note | tests pass; benches in place |

## Second review of the plan (issue 4)

| case | test or run | status |
|---|---|---|
| 1 comparator mismatch can remove the output floor | rows rest_floor_p and rest_floor_n (bench `floor`, 30 fixed-seed samples at tt): the rest currents of MOP1 and MON1 within 0.5-2 x their nominal 2 uA | held: 0.70-2.36 uA, sigma 0.41 uA, 7 of 30 samples below 1 uA. Still open, listed in signoff/pending. The settling step on mismatch samples is not run yet (listed) |
| 2 settling and phase margin bind on the extracted core | not built yet: the core is not drawn. Rule for the next issue: settle_150p, settle_1n, settle_1n_typ and phase_margin run at all their corners, loads and outputs on the extracted sapdrive_core with the schematic trim DAC (`layout` and `parasitics = "c"` on the core's [[cell]]), and signoff/core.toml holds the drawn core to the same rows | not built yet; listed in signoff/pending |
| 3 the power-down bench cannot see the pin pulled | the powerdown bench measures the current through the pin's source at 0.3, 1.65 and 2.7 V and prints no ipd_na if it exceeds 20 nA | fixed: at ff_hot the pin current is 0.25-0.66 nA |
| 4 signed figures pass one-sided limits | trim bench: residual_mv is the largest \|out - inp\| over -40, 27, 85 C (a magnitude); pretrim_mv, post_low_mv, post_high_mv are signed. The model's error_pct is defined as 100 \|model - transistor\| / transistor in its pending row | fixed for the trim figures; the model is not built yet (its rule is in the pending row) |
