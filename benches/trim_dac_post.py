# --------------------------------------------------------------------------------------------------
# trim_dac_post.py: the DAC's differential step and DNL over the 32 codes
# --------------------------------------------------------------------------------------------------
# I_d(code) = I(trima) - I(trimb), sunk by the DAC; the architecture's law is (2 code - 32) I_u at a
# constant total of 32 I_u. Step: the end-point step (I_d(31) - I_d(0)) / 31, about 2 I_u. DNL: each
# code step against it, in steps; INL: I_d against the end-point line, in steps.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as in trim_dac.sp ---------------------------------------------------------------------------
NAMES = ["ia", "ib", "vb", "b4", "b0"]
CODES = 32


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, w = measure.load_wrdata(folder / "trim_dac.dat", NAMES)
    if len(code) != CODES or np.any(np.abs(code - np.arange(CODES)) > 1e-6):
        raise measure.MeasureError(f"the sweep has {len(code)} points, not the codes 0 to 31")
    # the bit levels follow the code (t4 and t0, the ends of the decoder)
    want4 = (np.arange(CODES) >> 4) & 1
    want0 = np.arange(CODES) & 1
    for name, want in (("b4", want4), ("b0", want0)):
        if np.any(np.abs(w[name] - want * vdd) > 1e-6 * vdd):
            raise measure.MeasureError(f"the level of {name} does not follow the code")
    ia, ib = w["ia"], w["ib"]
    idiff, itot = ia - ib, ia + ib
    if not np.all(itot > 0):
        raise measure.MeasureError("the DAC sinks no current at some code")
    step = (idiff[-1] - idiff[0]) / (CODES - 1)
    if not step > 0:
        raise measure.MeasureError(f"the end-point step is {step:g} A, not positive")
    dnl = np.diff(idiff) / step - 1.0
    inl = (idiff - (idiff[0] + step * np.arange(CODES))) / step
    unit = itot.mean() / CODES
    print(f"step_na = {step * 1e9:.4f}")
    print(f"unit_na = {unit * 1e9:.4f}")
    print(f"step_units = {step / unit:.5f}")
    print(f"dnl_steps = {np.max(np.abs(dnl)):.5f}")
    print(f"inl_steps = {np.max(np.abs(inl)):.5f}")
    print(f"mid_steps = {idiff[16] / step:.5f}")
    print(f"total_pct = {(itot.max() - itot.min()) / itot.mean() * 100:.4f}")
    print(f"vbt_mv = {w['vb'].mean() * 1e3:.2f}")


if __name__ == "__main__":
    post.run("trim_dac", figures)
