# --------------------------------------------------------------------------------------------------
# boost_post.py: the boosted pin current at a 1.2 V error, both directions (finding R14)
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in boost.sp ------------------------------------------------------------------------------
I_MIN = 1e-6       # A, less than this is no boosted current: the reading is void


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    up = measure.read_value(log, "iup")
    down = measure.read_value(log, "idn")
    for name, value in (("up", up), ("down", down)):
        if not value > I_MIN:
            raise measure.MeasureError(f"the {name} pin current is {value * 1e6:.3f} uA, not a "
                                       f"current out of the stage in the step's direction")
    print(f"iup_ua = {up * 1e6:.3f}")
    print(f"idn_ua = {down * 1e6:.3f}")


if __name__ == "__main__":
    post.run("boost", figures)
