# --------------------------------------------------------------------------------------------------
# test_model.py: unit tests of the model's equations, each on a case with a known answer
# --------------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sapdrive import model
from sapdrive.model import Loop, ModelError, RateTransfer, Transfer, Trim

# ---- cases ---------------------------------------------------------------------------------------
G_M     = 100e-6        # S
C_L     = 1e-9          # F
TAU     = C_L / G_M     # s, 10 us
BAND    = 3e-3          # V


def linear(gm=G_M, e_r=0.0, span=3.0, n=61):
    """I = G_m (e - e_r) over +-span: a rest loop with no limit."""
    e = np.linspace(-span, span, n)
    return Transfer(e, gm * (e - e_r))


# ---- offset against code -------------------------------------------------------------------------
def test_trim_step_is_unit_current_times_the_two_slopes():
    p = Trim(v_os0=0.0, i_u=10e-9, dv_da=60e3, dv_db=-40e3)
    assert model.trim_step(p) == pytest.approx(1e-3)
    assert model.trim_range(p) == pytest.approx(31e-3)


def test_offset_is_a_line_through_code_16():
    p = Trim(v_os0=2e-3, i_u=10e-9, dv_da=50e3, dv_db=-50e3)
    assert model.offset(p, 16) == pytest.approx(2e-3)
    assert model.offset(p, 14) == pytest.approx(0.0, abs=1e-12)
    assert np.allclose(model.offset(p, [0, 31]), [2e-3 - 16e-3, 2e-3 + 15e-3])
    assert model.pick_code(p) == 14


def test_reversed_polarity_moves_the_code_the_other_way():
    p = Trim(v_os0=2e-3, i_u=10e-9, dv_da=-50e3, dv_db=50e3)
    assert model.trim_step(p) == pytest.approx(-1e-3)
    assert model.pick_code(p) == 18


def test_pick_code_stops_at_the_ends_and_needs_a_step():
    assert model.pick_code(Trim(50e-3, 10e-9, 50e3, -50e3)) == 0
    assert model.pick_code(Trim(-50e-3, 10e-9, 50e3, -50e3)) == 31
    with pytest.raises(ModelError):
        model.pick_code(Trim(1e-3, 0.0, 50e3, -50e3))


# ---- slewing -------------------------------------------------------------------------------------
def test_slew_rate_and_time():
    assert model.slew_rate(2e-3, 1e-9) == pytest.approx(2e6)
    assert model.slew_time(-2.4, 2e-3, 1e-9) == pytest.approx(1.2e-6)
    with pytest.raises(ModelError):
        model.slew_rate(0.0, 1e-9)


# ---- the rest loop -------------------------------------------------------------------------------
def test_unity_gain_with_no_lag_is_gm_over_c():
    assert model.unity_gain(Loop(G_M, 0.0), C_L) == pytest.approx(G_M / C_L)
    assert model.phase_margin(Loop(G_M, 0.0), C_L) == pytest.approx(90.0)


def test_phase_margin_is_45_deg_where_the_lag_meets_unity_gain():
    # G_m / C_L = sqrt(2) / tau gives w_u = 1 / tau exactly
    tau = 1e-7
    loop = Loop(gm=math.sqrt(2) / tau * C_L, tau_n=tau)
    w_u = model.unity_gain(loop, C_L)
    assert w_u == pytest.approx(1 / tau)
    assert model.phase_margin(loop, C_L) == pytest.approx(45.0)
    s = 1j * w_u
    assert abs(loop.gm / (s * C_L * (1 + s * tau))) == pytest.approx(1.0)


def test_linear_settle_time():
    expect = TAU * math.log(0.1 / BAND)
    assert model.linear_settle_time(G_M, C_L, 0.1, BAND) == pytest.approx(expect)
    assert model.linear_settle_time(G_M, C_L, 1e-3, BAND) == 0.0


# ---- the transfer --------------------------------------------------------------------------------
def test_transfer_rest_error_slope_and_plateau():
    tr = linear(e_r=2e-3)
    assert tr.rest_error() == pytest.approx(2e-3)
    assert tr.gm_at_rest() == pytest.approx(G_M)
    assert tr.plateau() == pytest.approx(G_M * (3.0 - 2e-3))
    assert tr.linear_range() == pytest.approx(3.0 + 2e-3)


def test_transfer_linear_range_where_it_leaves_the_line():
    e = np.linspace(-0.2, 0.2, 401)
    i = G_M * e * (1 + (e / 0.05) ** 2)          # 20 % above the line at |e| = 22.4 mV
    assert Transfer(e, i).linear_range() == pytest.approx(0.05 * math.sqrt(0.2), abs=1.5e-3)


@pytest.mark.parametrize("e, i", [
    ([0.0, 1.0], [-1.0, 1.0]),                    # too few points
    ([0.0, 2.0, 1.0], [-1.0, 0.0, 1.0]),          # errors not rising
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),           # no zero crossing
    ([0.0, 1.0, 2.0], [-1.0, float("nan"), 1.0]),
])
def test_transfer_refuses_a_bad_table(e, i):
    with pytest.raises(ModelError):
        Transfer(np.array(e), np.array(i))


# ---- the step ------------------------------------------------------------------------------------
def test_step_of_a_linear_loop_is_one_exponential():
    tr = linear()
    t, x = model.step_response(tr, C_L, 0.0, 0.1, 60e-6, dt=10e-9)
    assert np.allclose(x, 0.1 * (1 - np.exp(-t / TAU)), atol=1e-6)
    ts, final, over = model.settle_time(t, x, BAND, still_frac=0.1)
    assert over == 0.0
    # the band is about the final value, 0.1 (1 - exp(-6)) here
    expect = TAU * math.log(0.1 / (BAND + 0.1 - final))
    assert ts == pytest.approx(expect, rel=0.01)


def test_step_of_a_clipped_stage_slews_then_settles():
    # I = G_m e within +-10 mV, I_s = 1 uA beyond: slews 1 V at 1 mV/us, then one exponential
    e = np.array([-3.0, -0.01, 0.01, 3.0])
    tr = Transfer(e, np.array([-1e-6, -1e-6, 1e-6, 1e-6]))
    t, x = model.step_response(tr, C_L, 0.0, 1.01, 1.5e-3, dt=0.5e-6)
    k = int(np.flatnonzero(x >= 1.0)[0])
    assert t[k] == pytest.approx(model.slew_time(1.0, 1e-6, C_L), rel=0.01)
    ts, _, _ = model.settle_time(t, x, 1e-3)
    assert ts == pytest.approx(1e-3 + TAU * math.log(10e-3 / 1e-3), rel=0.01)


def test_step_with_the_lag_overshoots_as_a_second_order_loop():
    # zeta = 0.5 sqrt(C / (G_m tau)) = 0.354: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 30.5 %
    c, tau = 1e-10, 2e-6
    zeta = 0.5 * math.sqrt(c / (G_M * tau))
    t, x = model.step_response(linear(), c, tau, 10e-3, 60e-6, dt=5e-9)
    peak = (x.max() - 10e-3) / 10e-3
    assert peak == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)


def test_settle_time_refuses_a_moving_end():
    t = np.linspace(0, 1, 101)
    with pytest.raises(ModelError):
        model.settle_time(t, t, 1e-3)


# ---- the step with a rate-dependent boost (issue 13) ----------------------------------------------
I_0     = 1e-6          # A, the clipped stage's slewing current
C_S     = 0.5e-9        # F, current given up per pin rate
RATES   = np.array([0.0, 0.25e3, 0.5e3, 1e3, 2e3])    # V/s


def clipped():
    """I = G_m e within +-10 mV, +-I_0 beyond (as the clipped stage above): e and I."""
    e = np.array([-3.0, -0.01, 0.01, 3.0])
    return e, np.clip(G_M * e, -I_0, I_0)


def backing_off(c_s=C_S, rates=RATES):
    """I(e, r) = I(e) - C_s r: the clipped stage less a capacitor's current at the pin's rate."""
    e, i = clipped()
    return RateTransfer(e, rates, i[None, :] - c_s * rates[:, None])


def test_a_rate_free_table_gives_the_static_step():
    e, i = clipped()
    static = Transfer(e, i)
    flat = RateTransfer(e, RATES, np.tile(i, (RATES.size, 1)))
    for tau in (0.0, 2e-6):
        t, x = model.step_response(static, C_L, tau, 1.01, 1.5e-3, dt=0.2e-6)
        t2, x2 = model.step_response(flat, C_L, tau, 1.01, 1.5e-3, dt=0.2e-6)
        assert np.allclose(t, t2) and np.allclose(x, x2, atol=1e-9)


def test_a_stage_that_gives_up_c_s_r_slews_at_i0_over_c_l_plus_c_s():
    tr = backing_off()
    sr = I_0 / (C_L + C_S)                       # 667 V/s, inside the table
    assert model.pin_rate(tr, C_L, 2.0) == pytest.approx(sr)
    t, x = model.step_response(tr, C_L, 0.0, 1.01, 2.5e-3, dt=0.5e-6)
    k = int(np.flatnonzero(x >= 1.0)[0])
    assert t[k] == pytest.approx(1.0 / sr, rel=0.01)
    ts, final, _ = model.settle_time(t, x, 1e-3)
    assert final == pytest.approx(1.01, abs=1e-4)


def test_against_the_step_the_static_row_holds():
    tr = backing_off()
    assert model.pin_rate(tr, C_L, -2.0) == pytest.approx(-I_0 / C_L)
    assert model.pin_rate(tr, C_L, 2.0, extra=-I_0) == pytest.approx(0.0, abs=1e-9)


def test_no_root_in_the_table_raises():
    tr = backing_off(c_s=0.0, rates=RATES[:3])   # C_L r stays below I_0 up to 500 V/s
    with pytest.raises(ModelError):
        model.pin_rate(tr, C_L, 2.0)
    with pytest.raises(ModelError):
        model.step_response(tr, C_L, 0.0, 1.01, 1.5e-3, dt=0.5e-6)


def test_a_current_that_rises_with_rate_past_c_l_raises():
    e, i = clipped()
    rising = RateTransfer(e, RATES, i[None, :] + 2 * C_L * RATES[:, None])
    with pytest.raises(ModelError):
        model.pin_rate(rising, C_L, 2.0)


@pytest.mark.parametrize("rates, shape", [
    ([0.0, 2e3, 1e3], (3, 4)),                    # rates not rising
    ([1e3, 2e3], (2, 4)),                         # no static row
    ([0.0, 1e3], (3, 4)),                         # rows and rates of two lengths
])
def test_rate_transfer_refuses_a_bad_table(rates, shape):
    e, i = clipped()
    with pytest.raises(ModelError):
        RateTransfer(e, np.array(rates), np.resize(i, shape))


# ---- noise ---------------------------------------------------------------------------------------
def test_closed_loop_is_one_at_low_frequency():
    h = model.closed_loop(Loop(G_M, 1e-7), C_L, [1.0, 1e9])
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(h[1]) < 1e-3


def test_white_noise_of_the_follower_is_its_noise_bandwidth():
    s_in = (50e-9) ** 2
    f = np.logspace(-1, 11, 12001)
    loop = Loop(G_M, 0.0)
    vn = model.rms_noise(f, model.output_noise_density(np.full(f.size, s_in), loop, C_L, f))
    assert vn == pytest.approx(model.follower_noise_white(s_in, G_M, C_L), rel=0.01)
    assert model.follower_noise_white(s_in, G_M, C_L) == pytest.approx(
        math.sqrt(s_in * 0.25 * G_M / C_L))


def test_rms_noise_refuses_a_bad_grid():
    with pytest.raises(ModelError):
        model.rms_noise([1.0, 1.0], [1.0, 1.0])
