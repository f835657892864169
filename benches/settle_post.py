"""Post script of the settle bench: settling time of each edge, the worse one as ts_us.

Reads settle.dat (time, v(out), v(inp), i(Vdd)) that the deck wrote in $SIGNOFF_DIR, and run.log.
Prints nothing for ts_us unless both edges measure (finding R6): see sapdrive.measure.settling.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

T_EDGE, T_WINDOW = 5e-6, 60e-6   # as in settle.sp (5u, tw)
LOW, HIGH = 0.3, 2.7
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def figures(folder, log):
    # the row's load (the deck's own default when run without one), for the peak pin current C dV/dt
    text = os.environ.get("SIGNOFF_CLOAD", "1n")
    cload = float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)
    t, w = measure.load_wrdata(folder / "settle.dat", ["v(out)", "v(inp)", "i(vdd)"])
    out = w["v(out)"]
    rise = measure.settling(t, out, T_EDGE, T_EDGE + T_WINDOW, LOW, HIGH)
    fall = measure.settling(t, out, T_EDGE + T_WINDOW, T_EDGE + 2 * T_WINDOW, HIGH, LOW)
    print(f"ts_rise_us = {rise.ts * 1e6:.4f}")
    print(f"ts_fall_us = {fall.ts * 1e6:.4f}")
    print(f"overshoot_rise_mv = {rise.overshoot * 1e3:.3f}")
    print(f"overshoot_fall_mv = {fall.overshoot * 1e3:.3f}")
    print(f"final_err_high_mv = {(rise.final - HIGH) * 1e3:.3f}")
    print(f"final_err_low_mv = {(fall.final - LOW) * 1e3:.3f}")
    slope = abs((out[1:] - out[:-1]) / (t[1:] - t[:-1]))
    print(f"ipeak_ma = {cload * slope.max() * 1e3:.4f}")   # finding R2
    print(f"ts_us = {max(rise.ts, fall.ts) * 1e6:.4f}")


if __name__ == "__main__":
    post.run("settle", figures)
