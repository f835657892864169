# --------------------------------------------------------------------------------------------------
# core_iq_post.py: mean supply current of the core alone at rest, the last 20 us of 60 us
# --------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in core_iq.sp ----------------------------------------------------------------------------
VIN    = 1.65
T0, T1 = 40e-6, 60e-6
NAMES  = ["v(out)", "v(inp)", "i(vdd)", "v(xcore.gp)", "v(xcore.gn)"]


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, w = measure.load_wrdata(folder / "core_iq.dat", NAMES)
    inside = (t >= T0) & (t <= T1)
    measure.quiescent_ok(w["v(out)"][inside], VIN, w["v(xcore.gp)"][inside],
                         w["v(xcore.gn)"][inside], vdd)
    iq = -measure.mean_current(t, w["i(vdd)"], T0, T1)                          # source: negative
    if not iq > 0:
        raise measure.MeasureError(f"the supply current is {iq:g} A, not positive")
    print(f"iq_ua = {iq * 1e6:.4f}")


if __name__ == "__main__":
    post.run("core_iq", figures)
