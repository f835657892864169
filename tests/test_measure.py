# --------------------------------------------------------------------------------------------------
# test_measure.py: unit tests of sapdrive.measure on synthetic cases
# --------------------------------------------------------------------------------------------------
# A no-figure case: pytest.raises with the message. Expected figures: closed forms, or the
# generator's continuous waveform, never the function under test.

import math

import numpy as np
import pytest

from sapdrive.measure import (
    Loop,
    MeasureError,
    Settling,
    Wake,
    check_log,
    hold,
    load_wrdata,
    mean_current,
    own_offset,
    phase_margin,
    quiescent_ok,
    read_value,
    settling,
    step_pair,
    wake_time,
)

SETTLE_NAMES = ["v(inp)", "v(out)"]
WRDATA_NAMES = ["v(inp)", "v(out)", "i(vdd)"]
Q_NAMES = ["v(out)", "v(gp)", "v(gn)", "i(vdd)"]


# ---- continuous truth ----------------------------------------------------------------------------


def bisect(fn, a, b, tol=1e-16):
    """Root of fn in [a, b], fn(a) and fn(b) of opposite signs."""
    fa = fn(a)
    assert fa * fn(b) <= 0
    while b - a > tol:
        m = 0.5 * (a + b)
        fm = fn(m)
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return 0.5 * (a + b)


def last_exit_truth(fn, centre, band, t0, t1, dt=1e-9):
    """Last time in [t0, t1] where the continuous waveform leaves centre +- band."""
    n = int(round((t1 - t0) / dt))
    ts = [t0 + k * dt for k in range(n + 1)]
    out = [k for k, t in enumerate(ts) if abs(fn(t) - centre) > band]
    k = out[-1]
    return bisect(lambda t: abs(fn(t) - centre) - band, ts[k], ts[k + 1])


def first_time_truth(fn, pred, t0, t1, dt=1e-9):
    n = int(round((t1 - t0) / dt))
    for k in range(n + 1):
        if pred(fn(t0 + k * dt)):
            return t0 + k * dt
    raise AssertionError("never")


def load(cases, name, names=SETTLE_NAMES, **kw):
    return load_wrdata(cases / name, names, **kw)


# ---- load_wrdata ---------------------------------------------------------------------------------


def test_wrdata_good(cases):
    x, d = load(cases, "wrdata_good.txt", WRDATA_NAMES)
    assert list(d) == WRDATA_NAMES
    assert x.shape == (12,)
    assert x[3] == pytest.approx(3e-7, rel=1e-12)
    assert d["v(inp)"] == pytest.approx(np.full(12, 1.65))
    assert d["v(out)"][5] == pytest.approx(1.6505, rel=1e-12)
    assert d["i(vdd)"][11] == pytest.approx(-5.511e-6, rel=1e-12)


def test_wrdata_ngspice_vecnames_header(cases):
    x, d = load(cases, "wrdata_vecnames.txt", WRDATA_NAMES)
    x0, d0 = load(cases, "wrdata_good.txt", WRDATA_NAMES)
    assert np.array_equal(x, x0)
    for name in WRDATA_NAMES:
        assert np.array_equal(d[name], d0[name])


def test_wrdata_header_names_must_match(cases):
    with pytest.raises(MeasureError, match=r"header names .* do not match"):
        load(cases, "wrdata_vecnames.txt", ["v(out)", "v(inp)", "i(vdd)"])


def test_wrdata_wrong_vector_count(cases):
    with pytest.raises(MeasureError, match=r"6 columns, expected 4"):
        load(cases, "wrdata_good.txt", ["v(inp)", "v(out)"])


def test_wrdata_empty(cases):
    with pytest.raises(MeasureError, match=r"no data rows"):
        load(cases, "wrdata_empty.txt", WRDATA_NAMES)


def test_wrdata_zero_bytes(tmp_path):
    p = tmp_path / "zero.txt"
    p.write_text("")
    with pytest.raises(MeasureError, match=r"no data rows"):
        load_wrdata(p, WRDATA_NAMES)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match=r"no such wrdata file"):
        load_wrdata(tmp_path / "absent.txt", WRDATA_NAMES)


def test_wrdata_garbled(cases):
    with pytest.raises(MeasureError, match=r"wrdata_garbled.txt:7: garbled value '1.65050000e\+0o'"):
        load(cases, "wrdata_garbled.txt", WRDATA_NAMES)


def test_wrdata_binary_garbage(tmp_path):
    p = tmp_path / "bin.txt"
    p.write_bytes(b"\x00\xff\xfe garbage \x81\n")
    with pytest.raises(MeasureError, match=r"cannot read wrdata file"):
        load_wrdata(p, WRDATA_NAMES)


def test_wrdata_truncated(cases):
    with pytest.raises(MeasureError, match=r"wrdata_truncated.txt:13: 3 columns, expected 6"):
        load(cases, "wrdata_truncated.txt", WRDATA_NAMES)


def test_wrdata_nan(cases):
    with pytest.raises(MeasureError, match=r"non-finite value 'nan'"):
        load(cases, "wrdata_nan.txt", WRDATA_NAMES)


def test_wrdata_one_row(cases):
    with pytest.raises(MeasureError, match=r"holds 1 row, need at least 2"):
        load(cases, "wrdata_onerow.txt", WRDATA_NAMES)


def test_wrdata_x_columns_differ(cases):
    with pytest.raises(MeasureError, match=r"x column of vector 'v\(out\)' differs .* row 8"):
        load(cases, "wrdata_xmismatch.txt", WRDATA_NAMES)


def test_wrdata_complex(cases, mc):
    f, d = load(cases, "ac_loop.txt", ["v(out)", "v(fb)"], complex_=True)
    assert np.iscomplexobj(d["v(out)"]) and np.iscomplexobj(d["v(fb)"])
    assert f[0] == pytest.approx(1.0) and f[-1] == pytest.approx(1e8)
    assert d["v(fb)"][10] == pytest.approx(mc.V_FB_AC)
    assert d["v(out)"][0] == pytest.approx(-mc.loop_gain(1.0) * mc.V_FB_AC, rel=1e-7)


def test_wrdata_complex_read_as_real(cases):
    with pytest.raises(MeasureError, match=r"6 columns, expected 4"):
        load(cases, "ac_loop.txt", ["v(out)", "v(fb)"])


# ---- settling ------------------------------------------------------------------------------------


def test_settle_good_rising(cases, mc):
    t, d = load(cases, "settle_good.txt")
    r = settling(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.V_LO, mc.V_HI)
    assert isinstance(r, Settling)
    # first order: the error STEP exp(-x / tau) reaches the band at tau ln(STEP / band)
    assert r.ts == pytest.approx(mc.TAU_RISE * math.log(mc.STEP / mc.BAND), abs=5e-9)
    truth = last_exit_truth(mc.v_settle_good, mc.V_HI, mc.BAND, mc.T_RISE, mc.T_FALL) - mc.T_RISE
    assert r.ts == pytest.approx(truth, abs=2e-9)
    assert r.overshoot == pytest.approx(0.0, abs=1e-9)
    assert r.final == pytest.approx(mc.V_HI, abs=1e-9)


def test_settle_good_falling(cases, mc):
    t, d = load(cases, "settle_good.txt")
    r = settling(t, d["v(out)"], mc.T_FALL, mc.T_STOP, mc.V_HI, mc.V_LO)
    z = mc.ZETA_FALL
    assert r.overshoot == pytest.approx(mc.STEP * math.exp(-z * math.pi / math.sqrt(1 - z * z)), abs=1e-6)
    # last exit: after the undershoot peak at TP_FALL the error comes back through -band
    tp = mc.T_FALL + mc.TP_FALL
    t_exit = bisect(lambda tt: mc.v_settle_good(tt) - (mc.V_LO - mc.BAND), tp, tp + mc.TP_FALL)
    assert r.ts == pytest.approx(t_exit - mc.T_FALL, abs=5e-9)
    # ... which is the last exit, well after the first entry into the band
    first_in = first_time_truth(mc.v_settle_good, lambda v: v < mc.V_LO + mc.BAND, mc.T_FALL, mc.T_STOP)
    assert r.ts > first_in - mc.T_FALL + 0.3e-6
    assert r.final == pytest.approx(mc.V_LO, abs=1e-9)


def _edge(mc, edge):
    """(t_step, t_end, v_from, v_to) of the synthetic settle cases' edge."""
    if edge == "rise":
        return mc.T_RISE, mc.T_FALL, mc.V_LO, mc.V_HI
    return mc.T_FALL, mc.T_STOP, mc.V_HI, mc.V_LO


@pytest.mark.parametrize(
    "case, edge, offset, message",
    [
        ("settle_flat.txt", "rise", 0.0, r"-2400.000 mV off the input .* not within 5.000 mV of inp"),
        # the pin sits at the falling edge's target, but it never moved: no 50 % crossing
        ("settle_flat.txt", "fall", 0.0, r"never crossed 50 % of the step \(1.5000 V\) downwards"),
        ("settle_parked.txt", "rise", 0.0, r"-20.000 mV off the input .* not within 5.000 mV of inp"),
        ("settle_parked.txt", "fall", 0.0, r"\+20.000 mV off the input .* not within 5.000 mV of inp"),
        ("settle_ringing.txt", "rise", 0.0, r"not still: in the last 20% of the window"),
        ("settle_ringing.txt", "fall", 0.0, r"not still: in the last 20% of the window"),
        # a sample's own offset: void against the input, or against a wrong offset
        ("settle_own.txt", "rise", 0.0, r"\+12.000 mV off the input .* not within 5.000 mV of inp$"),
        ("settle_own.txt", "rise", -12e-3, r"not within 5.000 mV of its own offset -12.000 mV"),
        ("settle_own.txt", "rise", math.nan, r"offset must be finite"),
    ],
)
def test_settle_gives_no_figure(cases, mc, case, edge, offset, message):
    t, d = load(cases, case)
    with pytest.raises(MeasureError, match=message):
        settling(t, d["v(out)"], *_edge(mc, edge), offset=offset)


def test_settle_window_outside_data(cases, mc):
    t, d = load(cases, "settle_good.txt")
    with pytest.raises(MeasureError, match=r"outside the data"):
        settling(t, d["v(out)"], mc.T_FALL, mc.T_STOP + 1e-6, mc.V_HI, mc.V_LO)


def test_settle_window_not_sampled(cases, mc):
    t, d = load(cases, "settle_good.txt")
    with pytest.raises(MeasureError, match=r"holds 0 samples, need at least 3"):
        settling(t, d["v(out)"], 2.01e-6, 2.04e-6, mc.V_LO, mc.V_HI)


def test_settle_zero_step(cases, mc):
    t, d = load(cases, "settle_good.txt")
    with pytest.raises(MeasureError, match=r"step must be nonzero"):
        settling(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.V_HI, mc.V_HI)


# ---- own offset and both edges -------------------------------------------------------------------


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settle_own_offset_judged(cases, mc, edge):
    t, d = load(cases, "settle_own.txt")
    lo, hi = mc.V_LO + mc.OWN_LO, mc.V_HI + mc.OWN_HI
    offset, final = (mc.OWN_HI, hi) if edge == "rise" else (mc.OWN_LO, lo)
    r = settling(t, d["v(out)"], *_edge(mc, edge), offset=offset)
    assert r.final == pytest.approx(final, abs=1e-9)
    assert r.ts == pytest.approx(mc.TAU_OWN * math.log((hi - lo) / mc.BAND), abs=5e-9)
    assert r.overshoot == pytest.approx(0.0, abs=1e-9)


def test_step_pair_mid_step(cases, mc):
    t, d = load(cases, "settle_mid.txt")
    r = step_pair(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.T_STOP, mc.V_MID_LO, mc.V_MID_HI)
    step = mc.V_MID_HI - mc.V_MID_LO

    def peak(z):
        return step * math.exp(-z * math.pi / math.sqrt(1 - z * z))

    assert r.rise.overshoot == pytest.approx(peak(mc.ZETA_MID_RISE), abs=1e-6)
    assert r.fall.overshoot == pytest.approx(peak(mc.ZETA_MID_FALL), abs=1e-6)
    assert r.overshoot == r.rise.overshoot > r.fall.overshoot
    rise = last_exit_truth(mc.v_settle_mid, mc.V_MID_HI, mc.BAND, mc.T_RISE, mc.T_FALL) - mc.T_RISE
    fall = last_exit_truth(mc.v_settle_mid, mc.V_MID_LO, mc.BAND, mc.T_FALL, mc.T_STOP) - mc.T_FALL
    assert r.rise.ts == pytest.approx(rise, abs=5e-9)
    assert r.fall.ts == pytest.approx(fall, abs=5e-9)
    assert r.ts == max(r.rise.ts, r.fall.ts)


def test_step_pair_is_both_settlings(cases, mc):
    t, d = load(cases, "settle_good.txt")
    r = step_pair(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.T_STOP, mc.V_LO, mc.V_HI)
    assert r.rise == settling(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.V_LO, mc.V_HI)
    assert r.fall == settling(t, d["v(out)"], mc.T_FALL, mc.T_STOP, mc.V_HI, mc.V_LO)


def test_step_pair_mid_flat_gives_no_figure(cases, mc):
    t, d = load(cases, "settle_mid.txt")
    flat = np.full_like(d["v(out)"], mc.V_MID_LO)
    with pytest.raises(MeasureError, match=r"-200.000 mV off the input"):
        step_pair(t, flat, mc.T_RISE, mc.T_FALL, mc.T_STOP, mc.V_MID_LO, mc.V_MID_HI)


def test_step_pair_own_offsets(cases, mc):
    t, d = load(cases, "settle_own.txt")
    r = step_pair(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.T_STOP, mc.V_LO, mc.V_HI,
                  off_lo=mc.OWN_LO, off_hi=mc.OWN_HI)
    assert r.fall.final == pytest.approx(mc.V_LO + mc.OWN_LO, abs=1e-9)
    with pytest.raises(MeasureError, match=r"-9.000 mV off the input 0.300000 V"):
        step_pair(t, d["v(out)"], mc.T_RISE, mc.T_FALL, mc.T_STOP, mc.V_LO, mc.V_HI,
                  off_hi=mc.OWN_HI)


def test_own_offset_read(cases, mc):
    text = (cases / "log_ownoff.log").read_text()
    assert own_offset(text, "ownoff_lo") == pytest.approx(mc.OWN_LO)
    assert own_offset(text, "ownoff_hi") == pytest.approx(mc.OWN_HI)


def test_own_offset_too_far(cases):
    text = (cases / "log_ownoff_far.log").read_text()
    with pytest.raises(MeasureError, match=r"ownoff_hi is \+31.000 mV, beyond \+-25 mV"):
        own_offset(text, "ownoff_hi")


def test_own_offset_missing(cases):
    text = (cases / "log_clean.log").read_text()
    with pytest.raises(MeasureError, match=r"'ownoff_lo' is not printed"):
        own_offset(text, "ownoff_lo")


# ---- pin under load ------------------------------------------------------------------------------

LOAD_NAMES = ["v(out)", "v(inp)"]


def test_hold_held_pin(cases, mc):
    t, d = load(cases, "load_held.txt", LOAD_NAMES)
    r = hold(t, d["v(out)"], d["v(inp)"], mc.T_LOAD_STOP - 20e-6, mc.T_LOAD_STOP)
    assert r.ripple == pytest.approx(2 * mc.LOAD_A, abs=1e-9)
    assert r.error == pytest.approx(mc.LOAD_ERR, abs=1e-9)


def test_hold_limit_cycle(cases, mc):
    t, d = load(cases, "load_cycle.txt", LOAD_NAMES)
    r = hold(t, d["v(out)"], d["v(inp)"], mc.T_LOAD_STOP - 20e-6, mc.T_LOAD_STOP)
    assert r.ripple == pytest.approx(mc.CYCLE_PP, abs=1e-9)
    assert r.error == pytest.approx(mc.CYCLE_ERR, abs=1e-9)


def test_hold_window_outside(cases, mc):
    t, d = load(cases, "load_held.txt", LOAD_NAMES)
    with pytest.raises(MeasureError, match=r"outside the data"):
        hold(t, d["v(out)"], d["v(inp)"], mc.T_LOAD_STOP - 20e-6, mc.T_LOAD_STOP + 1e-6)


def test_hold_lengths_differ(cases, mc):
    t, d = load(cases, "load_held.txt", LOAD_NAMES)
    with pytest.raises(MeasureError, match=r"time points but"):
        hold(t, d["v(out)"], d["v(inp)"][:-1], 80e-6, 100e-6)


# ---- wake ----------------------------------------------------------------------------------------

WAKE_END = 85e-6


def test_wake_takes_last_exit_not_first_crossing(cases, mc):
    t, d = load(cases, "wake.txt", ["v(en)", "v(out)"])
    r = wake_time(t, d["v(out)"], mc.T_EN, WAKE_END, mc.V_IN_WAKE)
    assert isinstance(r, Wake)
    truth = last_exit_truth(mc.v_wake, mc.V_IN_WAKE, mc.BAND, mc.T_EN, WAKE_END) - mc.T_EN
    # The last lobe of this case peaks only 0.044 mV beyond the 3 mV band, so the exit is
    # ill-conditioned: linear interpolation of the 100 ns samples lands 12 ns early. The
    # tolerance is a quarter of the sample step (the figure is judged in microseconds).
    assert r.twake == pytest.approx(truth, abs=mc.H_WAKE / 4)
    first = first_time_truth(mc.v_wake, lambda v: v >= mc.V_IN_WAKE, mc.T_EN, WAKE_END) - mc.T_EN
    first_in = first_time_truth(mc.v_wake, lambda v: abs(v - mc.V_IN_WAKE) <= mc.BAND, mc.T_EN, WAKE_END) - mc.T_EN
    # it reaches the input early (6.05 us after en, inside the band at 5.81 us) ...
    assert first < 6.5e-6 and first_in < 6.5e-6
    # ... and rings out of the band until about 13 us: twake is that last exit
    assert r.twake > first + 6e-6
    dense = max(mc.v_wake(mc.T_EN + k * 1e-9) for k in range(int(80e-6 / 1e-9)))
    assert r.overshoot == pytest.approx(dense - mc.V_IN_WAKE, abs=0.2e-3)
    assert r.overshoot > 5e-3


def test_wake_window_too_short(cases, mc):
    t, d = load(cases, "wake.txt", ["v(en)", "v(out)"])
    with pytest.raises(MeasureError, match=r"window of 50.000 us is shorter than 60.000 us"):
        wake_time(t, d["v(out)"], mc.T_EN, mc.T_EN + 50e-6, mc.V_IN_WAKE)


def test_wake_pin_not_at_input(cases, mc):
    t, d = load(cases, "wake.txt", ["v(en)", "v(out)"])
    with pytest.raises(MeasureError, match=r"not still: .* off the input"):
        wake_time(t, d["v(out)"], mc.T_EN, WAKE_END, mc.V_IN_WAKE + 50e-3)


def test_wake_never_rose_in_window(cases, mc):
    # a window that opens after the pin is already up has no rise through v_in / 2
    t, d = load(cases, "wake.txt", ["v(en)", "v(out)"])
    with pytest.raises(MeasureError, match=r"never rose through half the input"):
        wake_time(t, d["v(out)"], 20e-6, WAKE_END, mc.V_IN_WAKE)


def test_wake_flat_pin(cases, mc):
    t, d = load(cases, "wake.txt", ["v(en)", "v(out)"])
    flat = np.zeros_like(d["v(out)"])
    with pytest.raises(MeasureError, match=r"not still"):
        wake_time(t, flat, mc.T_EN, WAKE_END, mc.V_IN_WAKE)


# ---- loop ----------------------------------------------------------------------------------------


def test_phase_margin_two_poles(cases, mc):
    f, d = load(cases, "ac_loop.txt", ["v(out)", "v(fb)"], complex_=True)
    r = phase_margin(f, d["v(out)"], d["v(fb)"])
    assert isinstance(r, Loop)
    pm, f_u, dc = mc.loop_expected()
    assert 60 < pm < 66  # the closed form itself: 180 - atan(fu / 100 Hz) - atan(fu / 350 kHz)
    assert r.pm_deg == pytest.approx(pm, abs=0.05)
    assert r.f_u == pytest.approx(f_u, rel=1e-3)
    assert r.dc_gain == pytest.approx(dc, rel=1e-6)


def test_phase_margin_fb_joined_to_out_fails(cases):
    f, d = load(cases, "ac_fb_joined.txt", ["v(out)", "v(fb)"], complex_=True)
    with pytest.raises(MeasureError, match=r"loop gain at 1 Hz is 1, below 10: the loop is not open"):
        phase_margin(f, d["v(out)"], d["v(fb)"])


def test_phase_margin_wrong_polarity(cases):
    f, d = load(cases, "ac_loop.txt", ["v(out)", "v(fb)"], complex_=True)
    with pytest.raises(MeasureError, match=r"wrong polarity"):
        phase_margin(f, -d["v(out)"], d["v(fb)"])


def test_phase_margin_no_unity_crossing(cases):
    f, d = load(cases, "ac_loop.txt", ["v(out)", "v(fb)"], complex_=True)
    keep = f < 1e5
    with pytest.raises(MeasureError, match=r"never falls through 1"):
        phase_margin(f[keep], d["v(out)"][keep], d["v(fb)"][keep])


def test_phase_margin_needs_complex(cases):
    f, d = load(cases, "ac_loop.txt", ["v(out)", "v(fb)"], complex_=True)
    with pytest.raises(MeasureError, match=r"complex AC data"):
        phase_margin(f, np.abs(d["v(out)"]), np.abs(d["v(fb)"]))


# ---- currents and quiescent validity -------------------------------------------------------------


def test_mean_current_linear(cases):
    t, d = load(cases, "wrdata_good.txt", WRDATA_NAMES)
    # i(vdd) = -5.5 uA - 1 nA per 100 ns: its mean over [0.15, 0.85] us is its value at 0.5 us
    assert mean_current(t, d["i(vdd)"], 0.15e-6, 0.85e-6) == pytest.approx(-5.505e-6, rel=1e-9)


def test_mean_current_quiescent(cases, mc):
    t, d = load(cases, "quiescent_good.txt", Q_NAMES)
    assert mean_current(t, d["i(vdd)"], 0.0, mc.Q_STOP) == pytest.approx(mc.Q_IVDD, rel=1e-6)


def test_mean_current_window_outside(cases):
    t, d = load(cases, "wrdata_good.txt", WRDATA_NAMES)
    with pytest.raises(MeasureError, match=r"outside the data"):
        mean_current(t, d["i(vdd)"], 0.5e-6, 2e-6)


def test_mean_current_window_too_short(cases):
    t, d = load(cases, "wrdata_good.txt", WRDATA_NAMES)
    with pytest.raises(MeasureError, match=r"holds 1 samples, need at least 2"):
        mean_current(t, d["i(vdd)"], 0.25e-6, 0.35e-6)


def test_quiescent_good(cases, mc):
    t, d = load(cases, "quiescent_good.txt", Q_NAMES)
    assert quiescent_ok(d["v(out)"], mc.Q_VIN, d["v(gp)"], d["v(gn)"], mc.Q_VDD) is None


def test_quiescent_railed_gates_void(cases, mc):
    t, d = load(cases, "quiescent_railed.txt", Q_NAMES)
    with pytest.raises(MeasureError, match=r"v\(gp\) spans .* railed gate"):
        quiescent_ok(d["v(out)"], mc.Q_VIN, d["v(gp)"], d["v(gn)"], mc.Q_VDD)


def test_quiescent_gn_railed_void(cases, mc):
    t, d = load(cases, "quiescent_good.txt", Q_NAMES)
    with pytest.raises(MeasureError, match=r"v\(gn\) spans .* railed gate"):
        quiescent_ok(d["v(out)"], mc.Q_VIN, d["v(gp)"], d["v(gn)"] - 0.6, mc.Q_VDD)


def test_quiescent_not_tracking(cases, mc):
    t, d = load(cases, "quiescent_good.txt", Q_NAMES)
    with pytest.raises(MeasureError, match=r"does not track the input: mean v\(out\) is -19.600 mV"):
        quiescent_ok(d["v(out)"], mc.Q_VIN + 20e-3, d["v(gp)"], d["v(gn)"], mc.Q_VDD)


def test_quiescent_not_still(cases, mc):
    t, d = load(cases, "quiescent_good.txt", Q_NAMES)
    wobble = d["v(out)"] + 1e-3 * np.sin(2 * np.pi * t / 3e-6)
    with pytest.raises(MeasureError, match=r"not still: .* peak-to-peak"):
        quiescent_ok(wobble, mc.Q_VIN, d["v(gp)"], d["v(gn)"], mc.Q_VDD)


# ---- logs and printed values ---------------------------------------------------------------------


def reading(text, name):
    """How a bench takes a DC reading: the log check first, then the value."""
    check_log(text)
    return read_value(text, name)


def test_log_clean(cases):
    text = (cases / "log_clean.log").read_text()
    assert check_log(text) is None
    assert reading(text, "voff") == pytest.approx(1.234e-3)  # the last of two prints


def test_log_op_fallback_gives_no_reading(cases):
    text = (cases / "log_op_fallback.log").read_text()
    # the reading is well-formed (and wrong): only the log check stops it
    assert read_value(text, "voff") == pytest.approx(1.45231)
    with pytest.raises(MeasureError, match=r"Transient op started.*transient operating point"):
        reading(text, "voff")


@pytest.mark.parametrize("note", ["Note: Transient op finished successfully", "TRANSIENT OP started"])
def test_log_any_transient_op_line(note):
    with pytest.raises(MeasureError, match=r"void"):
        check_log(f"Circuit: * x\n{note}\nvoff = 1e-3\n")


def test_log_tran_abort(cases):
    text = (cases / "log_tran_abort.log").read_text()
    with pytest.raises(MeasureError, match=r"Timestep too small.*simulation\(s\) aborted"):
        check_log(text)


def test_log_error_line():
    text = "Circuit: * x\nError: measure  tbad  when(WHEN) : out of interval\n"
    with pytest.raises(MeasureError, match=r"line 2: 'Error: measure"):
        check_log(text)


def test_log_empty():
    with pytest.raises(MeasureError, match=r"empty"):
        check_log("  \n\n")


def test_read_value_spacing_and_trailer(cases):
    text = (cases / "log_clean.log").read_text()
    assert read_value(text, "vout_fb") == pytest.approx(-2.5e-6)
    assert read_value(text, "iq") == pytest.approx(-5.51234e-6)  # '.meas ... at=' form
    assert read_value(text, "VOFF") == pytest.approx(1.234e-3)


def test_read_value_missing(cases):
    text = (cases / "log_clean.log").read_text()
    with pytest.raises(MeasureError, match=r"'ipd' is not printed"):
        read_value(text, "ipd")


def test_read_value_not_a_prefix():
    with pytest.raises(MeasureError, match=r"'voff' is not printed"):
        read_value("voff_max = 1.0e-3\nxvoff = 2e-3\n", "voff")


@pytest.mark.parametrize(
    "line, message",
    [
        ("voff = failed", r"printed as failed"),
        ("voff               =  1.234000e-03abc", r"'1.234000e-03abc' is garbled"),
        ("voff = nan", r"not a finite number"),
        ("voff = -inf", r"not a finite number"),
        ("voff =", r"printed with no value"),
    ],
)
def test_read_value_bad(line, message):
    with pytest.raises(MeasureError, match=message):
        read_value(f"voff = 1.0e-3\n{line}\n", "voff")
