# --------------------------------------------------------------------------------------------------
# test_slew.py: unit tests of the slewing level (R14) and the wake's own offset (R17)
# --------------------------------------------------------------------------------------------------
# Expected figures are closed forms of the generator's waveforms, never the function under test.

import math

import pytest

from sapdrive.measure import MeasureError, load_wrdata, slew_current, wake_time

SETTLE_NAMES = ["v(inp)", "v(out)"]
WAKE_NAMES   = ["v(out)", "v(inp)"]


def load(cases, name, names=SETTLE_NAMES):
    return load_wrdata(cases / name, names)


def _rise(mc):
    return mc.T_RISE, mc.T_FALL, mc.V_LO, mc.V_HI


# ---- slewing level -------------------------------------------------------------------------------


def test_slew_ramp_rise(cases, mc):
    t, d = load(cases, "slew_ramp.txt")
    i = slew_current(t, d["v(out)"], *_rise(mc), mc.CLOAD_SLEW)
    # linear from 20 to 80 % of the swing: C_L times the slope
    assert i == pytest.approx(mc.CLOAD_SLEW * mc.SLEW_RISE, rel=1e-9)


def test_slew_ramp_fall(cases, mc):
    t, d = load(cases, "slew_ramp.txt")
    # the falling edge starts where the rise left off (within a few uV of V_HI)
    start = mc.v_slew(mc.T_FALL - 1e-15)
    i = slew_current(t, d["v(out)"], mc.T_FALL, mc.T_STOP, start, mc.V_LO, mc.CLOAD_SLEW)
    assert i == pytest.approx(mc.CLOAD_SLEW * mc.SLEW_FALL, rel=1e-6)


def test_slew_scales_with_load(cases, mc):
    t, d = load(cases, "slew_ramp.txt")
    i = slew_current(t, d["v(out)"], *_rise(mc), 150e-12)
    assert i == pytest.approx(150e-12 * mc.SLEW_RISE, rel=1e-9)


def test_slew_middle_only(cases, mc):
    # 10-90 % would take in the slow start and the tail: the level is the middle's slope only
    t, d = load(cases, "slew_ramp.txt")
    wide = slew_current(t, d["v(out)"], *_rise(mc), mc.CLOAD_SLEW, low=0.1, high=0.9)
    assert wide < 0.8 * mc.CLOAD_SLEW * mc.SLEW_RISE


def test_slew_never_crosses_half(cases, mc):
    t, d = load(cases, "slew_stall_45.txt")
    with pytest.raises(MeasureError, match=r"never crossed 50 % of the step \(1.5000 V\) upwards"):
        slew_current(t, d["v(out)"], *_rise(mc), mc.CLOAD_SLEW)


def test_slew_never_crosses_high(cases, mc):
    t, d = load(cases, "slew_stall_55.txt")
    with pytest.raises(MeasureError, match=r"never crossed 60% of the step \(1.7400 V\) upwards"):
        slew_current(t, d["v(out)"], *_rise(mc), mc.CLOAD_SLEW)


def test_slew_window_opens_late(cases, mc):
    # opened after the pin passed 40 %: no start of the middle part inside the window
    t, d = load(cases, "slew_ramp.txt")
    t40 = mc.T_RISE + 0.2 * mc.STEP / (mc.SLEW_START * mc.SLEW_RISE) + 0.2 * mc.STEP / mc.SLEW_RISE
    with pytest.raises(MeasureError, match=r"started beyond 40% of the step"):
        slew_current(t, d["v(out)"], t40 + 0.1e-6, mc.T_FALL, mc.V_LO, mc.V_HI, mc.CLOAD_SLEW)


@pytest.mark.parametrize("cload, message", [(0.0, r"cload must be positive"),
                                            (math.nan, r"cload must be positive")])
def test_slew_bad_load(cases, mc, cload, message):
    t, d = load(cases, "slew_ramp.txt")
    with pytest.raises(MeasureError, match=message):
        slew_current(t, d["v(out)"], *_rise(mc), cload)


def test_slew_bad_fractions(cases, mc):
    t, d = load(cases, "slew_ramp.txt")
    with pytest.raises(MeasureError, match=r"need 0 < low < 0.5 < high < 1"):
        slew_current(t, d["v(out)"], *_rise(mc), mc.CLOAD_SLEW, low=0.5, high=0.6)


# ---- wake against the sample's own offset --------------------------------------------------------


def _wake(cases, mc, offset):
    t, d = load(cases, "wake_deck_own.txt", WAKE_NAMES)
    return wake_time(t, d["v(out)"], mc.T_DECK_EN, mc.T_DECK_WAKE_STOP, mc.V_IN_OWN, offset=offset)


def test_wake_own_offset(cases, mc):
    r = _wake(cases, mc, mc.OWN_IN)
    final = mc.V_IN_OWN + mc.OWN_IN
    # first order from 0 V: the error final exp(-x / tau) reaches the band at tau ln(final / band)
    truth = mc.WAKE_OWN_DELAY + mc.WAKE_OWN_TAU * math.log(final / mc.BAND)
    assert r.twake == pytest.approx(truth, abs=5e-9)
    assert r.overshoot == pytest.approx(0.0, abs=1e-9)


def test_wake_own_offset_void_against_input(cases, mc):
    with pytest.raises(MeasureError, match=r"not still: .* -7.000 mV off the input at"):
        _wake(cases, mc, 0.0)


def test_wake_own_offset_wrong(cases, mc):
    with pytest.raises(MeasureError, match=r"off the input plus its own offset \+7.000 mV"):
        _wake(cases, mc, -mc.OWN_IN)


def test_wake_own_offset_not_finite(cases, mc):
    with pytest.raises(MeasureError, match=r"offset must be finite"):
        _wake(cases, mc, math.nan)
