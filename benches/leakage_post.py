# --------------------------------------------------------------------------------------------------
# leakage_post.py: current into the powered-down pin at each held level (finding R18)
# --------------------------------------------------------------------------------------------------
# Into the pin (out of the holding source) is positive: a floating pin then falls at I / C_L.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in leakage.sp: the levels' names (ipin_NAME, A, into the pin) ----------------------------
LEVELS     = ("0", "0p3", "1p65", "2p7", "top")    # top: 3.3 V, or vdd below it (deck_vtop)
PIN_DRIVEN = 1e-6  # A, beyond this the pin is driven, not leaking: no figure


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    post.param("gmin", 1e-12, log)
    vtop = measure.read_value(log, "deck_vtop")
    currents = {name: measure.read_value(log, f"ipin_{name}") for name in LEVELS}
    worst = max(abs(i) for i in currents.values())
    if worst > PIN_DRIVEN:
        raise measure.MeasureError(f"the pin is not high-impedance: {worst * 1e9:.3f} nA through "
                                   f"its source (limit {PIN_DRIVEN * 1e9:g} nA)")
    print(f"vtop_v = {vtop:.3f}")
    for name, current in currents.items():
        print(f"ipin_{name}_na = {current * 1e9:.4f}")
    print(f"ipin_na = {worst * 1e9:.4f}")


if __name__ == "__main__":
    post.run("leakage", figures)
