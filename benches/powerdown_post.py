# --------------------------------------------------------------------------------------------------
# powerdown_post.py: supply plus bias current with en low
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in powerdown.sp: (pin V, read from s, to s) ----------------------------------------------
LEVELS = ((0.3,   10e-6,  20e-6),
          (1.65,  30e-6,  40e-6),
          (2.7,   50e-6,  60e-6))
PIN_LEAK = 20e-9   # A, largest current of a high-impedance pin (review case 3)


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    t, w = measure.load_wrdata(folder / "powerdown.dat", ["i(vdd)", "i(vbias)", "i(vpin)"])
    worst, worst_pin = 0.0, 0.0
    for vpin, t0, t1 in LEVELS:
        supply = -(measure.mean_current(t, w["i(vdd)"], t0, t1)
                   + measure.mean_current(t, w["i(vbias)"], t0, t1))
        pin = measure.mean_current(t, w["i(vpin)"], t0, t1)
        name = str(vpin).replace(".", "p")
        print(f"ipd_{name}_na = {abs(supply) * 1e9:.4f}")
        print(f"ipin_{name}_na = {pin * 1e9:.4f}")
        worst, worst_pin = max(worst, abs(supply)), max(worst_pin, abs(pin))
    if worst_pin > PIN_LEAK:
        raise measure.MeasureError(f"the pin is not high-impedance: {worst_pin * 1e9:.3f} nA through "
                                   f"its source (limit {PIN_LEAK * 1e9:g} nA)")
    print(f"ipd_na = {worst * 1e9:.4f}")


if __name__ == "__main__":
    post.run("powerdown", figures)
