# --------------------------------------------------------------------------------------------------
# settle_post.py: settling time, overshoot and slewing level of both edges
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in settle.sp -----------------------------------------------------------------------------
T_EDGE    = 5e-6      # s, first edge
T_WINDOW  = 60e-6     # s, tw: one edge's window
CLOAD     = 1e-9      # F, default cload
V_LO      = 0.3       # V, default vlo
V_HI      = 2.7       # V, default vhi
OWN_MAX   = 25e-3     # V, largest own offset of a sample (ownoff = 1)


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    cload = post.param("cload", CLOAD)
    v_lo, v_hi = post.param("vlo", V_LO, log), post.param("vhi", V_HI, log)
    own = post.own_offsets(log, {"ownoff_lo": "own_lo_mv", "ownoff_hi": "own_hi_mv"}, OWN_MAX)
    off_lo, off_hi = own["ownoff_lo"], own["ownoff_hi"]
    t, w = measure.load_wrdata(folder / "settle.dat", ["v(out)", "v(inp)", "i(vdd)"])
    out = w["v(out)"]
    step = measure.step_pair(t, out, T_EDGE, T_EDGE + T_WINDOW, T_EDGE + 2 * T_WINDOW,
                             v_lo, v_hi, off_lo, off_hi)
    lo, hi = v_lo + off_lo, v_hi + off_hi                               # finding R14
    rise = measure.slew_current(t, out, T_EDGE, T_EDGE + T_WINDOW, lo, hi, cload)
    fall = measure.slew_current(t, out, T_EDGE + T_WINDOW, T_EDGE + 2 * T_WINDOW, hi, lo, cload)
    print(f"ts_rise_us = {step.rise.ts * 1e6:.4f}")
    print(f"ts_fall_us = {step.fall.ts * 1e6:.4f}")
    print(f"overshoot_rise_mv = {step.rise.overshoot * 1e3:.3f}")
    print(f"overshoot_fall_mv = {step.fall.overshoot * 1e3:.3f}")
    print(f"final_err_high_mv = {(step.rise.final - v_hi) * 1e3:.3f}")
    print(f"final_err_low_mv = {(step.fall.final - v_lo) * 1e3:.3f}")
    slope = abs((out[1:] - out[:-1]) / (t[1:] - t[:-1]))
    print(f"ipeak_ma = {cload * slope.max() * 1e3:.4f}")                # finding R2
    print(f"islew_rise_ua = {rise * 1e6:.3f}")
    print(f"islew_fall_ua = {fall * 1e6:.3f}")
    print(f"islew_ua = {min(rise, fall) * 1e6:.3f}")                     # finding R14
    print(f"overshoot_mv = {step.overshoot * 1e3:.3f}")                 # finding R12
    print(f"ts_us = {step.ts * 1e6:.4f}")


if __name__ == "__main__":
    post.run("settle", figures)
