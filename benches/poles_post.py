# --------------------------------------------------------------------------------------------------
# poles_post.py: node R, C, poles and G_m (R1, R3)
# --------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in poles.sp ------------------------------------------------------------------------------
NODES      = ("gp", "gn", "na", "nb", "pb", "xa", "xb")
PROBES     = ["v(xcore.gp)", "v(xcore.gn)", "v(xcore.na)", "v(xcore.nb)", "v(xcore.pb)",
              "v(trima)", "v(trimb)"]
IDLE_OHMS  = 10e6       # Ohm, above this at low frequency a node carries no current


# ---- figures -------------------------------------------------------------------------------------
def corner(f, z):
    """Low-frequency |Z| and the first frequency where |Z| falls below it by 3 dB."""
    r = abs(z[0])
    below = np.nonzero(np.abs(z) < r / math.sqrt(2))[0]
    if not below.size:
        raise measure.MeasureError("the node impedance never falls by 3 dB in the sweep")
    i = below[0]
    # interpolate in log f between the two points around the corner
    a, b = np.log10(f[i - 1]), np.log10(f[i])
    za, zb = abs(z[i - 1]), abs(z[i])
    x = a + (b - a) * (za - r / math.sqrt(2)) / (za - zb)
    return r, 10 ** x


def figures(folder, log):
    f, w = measure.load_wrdata(folder / "poles_gm", ["i(vm)"], complex_=True)
    gm = abs(w["i(vm)"][0])
    fu150, fu1n = gm / (2 * math.pi * 150e-12), gm / (2 * math.pi * 1e-9)
    print(f"gm_us = {gm * 1e6:.2f}")
    print(f"fu_150p_khz = {fu150 / 1e3:.1f}")
    print(f"fu_1n_khz = {fu1n / 1e3:.2f}")
    phase = 0.0
    for node, probe in zip(NODES, PROBES):
        f, w = measure.load_wrdata(folder / f"poles_{node}", PROBES, complex_=True)
        if abs(w[probe][0]) > IDLE_OHMS:
            # idle: the pair that is off at this level
            print(f"# {node}: idle, |Z| {abs(w[probe][0]) / 1e6:.0f} MOhm at {f[0]:g} Hz")
            continue
        r, fc = corner(f, w[probe])
        print(f"r_{node}_mohm = {r / 1e6:.4f}")
        print(f"c_{node}_ff = {1e15 / (2 * math.pi * fc * r):.1f}")
        print(f"fp_{node}_mhz = {fc / 1e6:.3f}")
        print(f"ratio_{node} = {fc / fu150:.2f}")
        phase += math.degrees(math.atan(fu150 / fc))
    # every node in one sum: overstates the lag (the A and B paths run in parallel)
    print(f"phase_sum_deg = {phase:.1f}")


if __name__ == "__main__":
    post.run("poles", figures)
