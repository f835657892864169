# --------------------------------------------------------------------------------------------------
# load_post.py: ripple and mean error of the loaded pin
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in load.sp -------------------------------------------------------------------------------
T_STOP  = 100e-6      # s, end of the run
T_READ  = 20e-6       # s, the last 20 us are read


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    t, w = measure.load_wrdata(folder / "load.dat", ["v(out)", "v(inp)"])
    pin = measure.hold(t, w["v(out)"], w["v(inp)"], T_STOP - T_READ, T_STOP)
    print(f"err_signed_mv = {pin.error * 1e3:.4f}")
    print(f"ripple_mv = {pin.ripple * 1e3:.4f}")                        # finding R11
    print(f"err_mv = {abs(pin.error) * 1e3:.4f}")                       # finding R11


if __name__ == "__main__":
    post.run("load", figures)
