# --------------------------------------------------------------------------------------------------
# macro_iq_post.py: mean supply current of the macro at rest, the last 20 us of 60 us
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in macro_iq.sp ---------------------------------------------------------------------------
VIN    = 1.65
T0, T1 = 40e-6, 60e-6
NAMES  = ["v(out)", "v(inp)", "i(vdd)"]
TRACK  = 5e-3      # pin within 5 mV of the input: the loop is closed and at rest
STILL  = 1e-3      # peak to peak of the pin over the window


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    t, w = measure.load_wrdata(folder / "macro_iq.dat", NAMES)
    held = measure.hold(t, w["v(out)"], w["v(inp)"], T0, T1)
    if abs(held.error) > TRACK or held.ripple > STILL:
        raise measure.MeasureError(f"the pin is not at rest: error {held.error * 1e3:.2f} mV, "
                                   f"ripple {held.ripple * 1e3:.2f} mV")
    iq = -measure.mean_current(t, w["i(vdd)"], T0, T1)                          # source: negative
    if not iq > 0:
        raise measure.MeasureError(f"the supply current is {iq:g} A, not positive")
    print(f"error_mv = {held.error * 1e3:.3f}")
    print(f"iq_ua = {iq * 1e6:.4f}")


if __name__ == "__main__":
    post.run("macro_iq", figures)
