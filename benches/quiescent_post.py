# --------------------------------------------------------------------------------------------------
# quiescent_post.py: mean supply current at rest, worst of three inputs
# --------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in quiescent.sp: (input V, read from s, to s, own-offset name) ---------------------------
LEVELS  = ((0.3,   40e-6,   60e-6,   "ownoff_030"),
           (1.65,  100e-6,  120e-6,  "ownoff_165"),
           (2.7,   160e-6,  180e-6,  "ownoff_270"))
NAMES   = ["v(out)", "v(inp)", "i(vdd)", "v(xdut.xcore.gp)", "v(xdut.xcore.gn)"]
OWN_MAX = 25e-3     # V, largest own offset of a sample (ownoff = 1)


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    vdd = float(os.environ["SIGNOFF_VDD"])
    own = post.own_offsets(log, {name: f"own_{name[7:]}_mv" for *_, name in LEVELS}, OWN_MAX)
    t, w = measure.load_wrdata(folder / "quiescent.dat", NAMES)
    worst = 0.0
    for vin, t0, t1, name in LEVELS:
        inside = (t >= t0) & (t <= t1)
        measure.quiescent_ok(w["v(out)"][inside], vin + own[name], w["v(xdut.xcore.gp)"][inside],
                             w["v(xdut.xcore.gn)"][inside], vdd)                 # finding R6
        iq = -measure.mean_current(t, w["i(vdd)"], t0, t1)                      # source: negative
        if not iq > 0:
            raise measure.MeasureError(f"the supply current at {vin} V is {iq:g} A, not positive")
        print(f"iq_{str(vin).replace('.', 'p')}_ua = {iq * 1e6:.4f}")
        worst = max(worst, iq)
    print(f"iq_ua = {worst * 1e6:.4f}")


if __name__ == "__main__":
    post.run("quiescent", figures)
