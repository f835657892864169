# --------------------------------------------------------------------------------------------------
# settle_post.py: settling time and overshoot of both edges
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
def own_offsets(log):
    """(at vlo, at vhi): 0 unless the deck ran with ownoff = 1."""
    ownoff = post.param("ownoff", 0, log)
    if ownoff not in (0, 1):
        raise measure.MeasureError(f"ownoff is {ownoff:g}, not 0 or 1")
    if not ownoff:
        return 0.0, 0.0
    low = measure.own_offset(log, "ownoff_lo", OWN_MAX)
    high = measure.own_offset(log, "ownoff_hi", OWN_MAX)
    print(f"own_lo_mv = {low * 1e3:.3f}")
    print(f"own_hi_mv = {high * 1e3:.3f}")
    return low, high


def figures(folder, log):
    cload = post.param("cload", CLOAD)
    v_lo, v_hi = post.param("vlo", V_LO, log), post.param("vhi", V_HI, log)
    off_lo, off_hi = own_offsets(log)
    t, w = measure.load_wrdata(folder / "settle.dat", ["v(out)", "v(inp)", "i(vdd)"])
    out = w["v(out)"]
    step = measure.step_pair(t, out, T_EDGE, T_EDGE + T_WINDOW, T_EDGE + 2 * T_WINDOW,
                             v_lo, v_hi, off_lo, off_hi)
    print(f"ts_rise_us = {step.rise.ts * 1e6:.4f}")
    print(f"ts_fall_us = {step.fall.ts * 1e6:.4f}")
    print(f"overshoot_rise_mv = {step.rise.overshoot * 1e3:.3f}")
    print(f"overshoot_fall_mv = {step.fall.overshoot * 1e3:.3f}")
    print(f"final_err_high_mv = {(step.rise.final - v_hi) * 1e3:.3f}")
    print(f"final_err_low_mv = {(step.fall.final - v_lo) * 1e3:.3f}")
    slope = abs((out[1:] - out[:-1]) / (t[1:] - t[:-1]))
    print(f"ipeak_ma = {cload * slope.max() * 1e3:.4f}")                # finding R2
    print(f"overshoot_mv = {step.overshoot * 1e3:.3f}")                 # finding R12
    print(f"ts_us = {step.ts * 1e6:.4f}")


if __name__ == "__main__":
    post.run("settle", figures)
