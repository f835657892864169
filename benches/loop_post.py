# --------------------------------------------------------------------------------------------------
# loop_post.py: phase margin of the opened loop
# --------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sapdrive import post  # noqa: E402
from sapdrive.measure import MeasureError, load_wrdata, phase_margin, read_value  # noqa: E402

# ---- operating-point bounds (findings R5, R7) ----------------------------------------------------
OUT_FB_MAX   = 1e-3     # V, the 1 GH break is a short at DC
OUT_INP_MAX  = 20e-3    # V, the pin follows the input
RAIL_GAP     = 0.2      # V, gp and gn off both rails
VDD_TOL      = 1e-3     # V, the deck's supply against the corner's


# ---- checks and figures --------------------------------------------------------------------------
def operating_point(log: str) -> dict:
    """The deck's printed operating point, checked; raises MeasureError if it is not right."""
    names = ("op_out_fb", "op_out_inp", "op_gp", "op_gn", "op_vdd")
    op = {name: read_value(log, name) for name in names}
    told = os.environ.get("SIGNOFF_VDD")
    if told is not None:
        try:
            vdd_corner = float(told)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is {told!r}, not a number") from None
        if abs(op["op_vdd"] - vdd_corner) > VDD_TOL:
            raise MeasureError(
                f"the deck ran at vdd {op['op_vdd']:.4f} V, not at the corner's {vdd_corner:.4f} V"
            )
    vdd = op["op_vdd"]
    problems = []
    if not abs(op["op_out_fb"]) < OUT_FB_MAX:
        problems.append(
            f"v(out) - v(fb) is {1e3 * op['op_out_fb']:+.4f} mV, not within "
            f"+-{1e3 * OUT_FB_MAX:g} mV: the break is not closed at DC (transient operating point?)"
        )
    if not abs(op["op_out_inp"]) < OUT_INP_MAX:
        problems.append(
            f"v(out) - v(inp) is {1e3 * op['op_out_inp']:+.3f} mV, not within "
            f"+-{1e3 * OUT_INP_MAX:g} mV: the loop does not hold the pin at the input"
        )
    for name in ("op_gp", "op_gn"):
        v = op[name]
        if not (RAIL_GAP <= v <= vdd - RAIL_GAP):
            problems.append(
                f"v({name[3:]}) is {v:.4f} V, not at least {RAIL_GAP} V off both rails "
                f"(0 and {vdd:.4f} V): a railed gate"
            )
    if problems:
        raise MeasureError("operating point not right: " + "; ".join(problems))
    return op


def figures(folder: Path, log: str) -> None:
    operating_point(log)
    freq, v = load_wrdata(folder / "loop.dat", ["v(out)", "v(fb)"], complex_=True)
    loop = phase_margin(freq, v["v(out)"], v["v(fb)"])
    mag = np.abs(v["v(out)"] / v["v(fb)"])
    crossings = int(np.count_nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0)))
    if crossings > 1:
        print(f"loop: note: |T| falls through 1 {crossings} times; pm_deg is at the first")
    print(f"pm_deg = {loop.pm_deg:.4f}")
    print(f"fu_hz = {loop.f_u:.6g}")
    print(f"dc_gain_db = {20 * math.log10(loop.dc_gain):.3f}")


if __name__ == "__main__":
    post.run("loop", figures)
