# --------------------------------------------------------------------------------------------------
# wake_post.py: en rising to the last exit from 3 mV of vin (plus the sample's own offset)
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in wake.sp -------------------------------------------------------------------------------
T_EN     = 10e-6     # s, en rises
T_END    = 90e-6     # s, end of the run
V_IN     = 1.65      # V, default vin
OWN_MAX  = 25e-3     # V, largest own offset of a sample (ownoff = 1)


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    v_in = post.param("vin", V_IN, log)
    offset = post.own_offsets(log, {"ownoff_in": "own_in_mv"}, OWN_MAX)["ownoff_in"]
    t, w = measure.load_wrdata(folder / "wake.dat", ["v(out)", "v(inp)"])
    wake = measure.wake_time(t, w["v(out)"], T_EN, T_END, v_in, offset=offset)
    print(f"overshoot_mv = {wake.overshoot * 1e3:.3f}")
    print(f"twake_us = {wake.twake * 1e6:.4f}")


if __name__ == "__main__":
    post.run("wake", figures)
