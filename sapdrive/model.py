# --------------------------------------------------------------------------------------------------
# model.py: sapdrive's model of offset, slewing, settling and noise
# --------------------------------------------------------------------------------------------------
# Every parameter comes from block runs at one corner (benches/model.py); nothing here simulates.
# Units: V, A, F, s, Hz, S. The equations, in the order of the sections below:
#
#   offset    V_os(c, T)  = V_os0(T) + S(T) (c - 16)            S = I_u (dV/dI_a - dV/dI_b)
#             range       = 31 |S|;   polarity = sign(S)
#   slewing   SR          = I_slew / C_L;   t_slew = C_L dV / I_slew   (I_slew: the boosted
#             plateau of the output stage's static transfer I(e))
#   loop      L(s)        = G_m / (s C_L (1 + s tau_n))              tau_n: the node poles, lumped
#             f_u, PM     : |L(j w_u)| = 1,  PM = 90 deg - atan(w_u tau_n)
#             linear step : t_s = (C_L / G_m) ln(e_0 / band)       (tau_n = 0)
#   settling  C_L dx/dt   = G_m z + I(e) - G_m u,  tau_n dz/dt = u - z,  u = e - e_r within +-e_lin
#             (the transfer I(e) in large signal; L(s) near rest; e = e0 - x)
#   boost     C_L r       = G_m z + I(e, r) - G_m u,  r = dx/dt     (issue 13: the tail boost backs
#             off with the pin's rate, I(e, r) falls with r, so one root r; I(e, r) tabulated at
#             rates r_k, linear in r between them; against the step, r < 0: I(e, r) = I(e, 0))
#   noise     S_out(f)    = S_in(f) |L / (1 + L)|^2;   v_n = sqrt(integral of S_out df)
#             white S_in, tau_n = 0:  v_n^2 = S_in (pi / 2) f_u    (the follower's noise bandwidth)
#
# The noise is an estimate: S_in is the open loop's input-referred density from ngspice's .noise.

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

__all__ = [
    "ModelError", "Trim", "Transfer", "RateTransfer", "Loop",
    "trim_step", "offset", "trim_range", "pick_code",
    "slew_rate", "slew_time",
    "unity_gain", "phase_margin", "linear_settle_time",
    "pin_rate", "step_response", "settle_time",
    "closed_loop", "output_noise_density", "rms_noise", "follower_noise_white",
]

MID_CODE = 16       # code 16: no differential trim current (the constant unit XUC)
CODES    = 32       # 5 bits


class ModelError(ValueError):
    """The model cannot give a figure from the parameters given."""


# ---- offset against trim code --------------------------------------------------------------------
@dataclass(frozen=True)
class Trim:
    """Offset parameters at one temperature."""

    v_os0:  float       # V, offset at code 16
    i_u:    float       # A, one unit current of the DAC
    dv_da:  float       # V/A, offset moved by current sunk from trima
    dv_db:  float       # V/A, offset moved by current sunk from trimb


def trim_step(p: Trim) -> float:
    """S = I_u (dV/dI_a - dV/dI_b): one code moves one unit from trimb to trima (V, signed)."""
    return p.i_u * (p.dv_da - p.dv_db)


def offset(p: Trim, code) -> np.ndarray | float:
    """V_os(c) = V_os0 + S (c - 16)."""
    return p.v_os0 + trim_step(p) * (np.asarray(code, dtype=float) - MID_CODE)


def trim_range(p: Trim) -> float:
    """Span of the trim: 31 |S| (V)."""
    return (CODES - 1) * abs(trim_step(p))


def pick_code(p: Trim) -> int:
    """The code that brings the model's offset nearest zero, within 0..31."""
    s = trim_step(p)
    if s == 0 or not math.isfinite(s):
        raise ModelError(f"trim step is {s}: no code moves the offset")
    return int(min(CODES - 1, max(0, round(MID_CODE - p.v_os0 / s))))


# ---- slewing -------------------------------------------------------------------------------------
def slew_rate(i_slew: float, c_load: float) -> float:
    """SR = I_slew / C_L (V/s)."""
    if not (c_load > 0 and i_slew > 0):
        raise ModelError(f"slew rate needs I_slew > 0 and C_L > 0, got {i_slew}, {c_load}")
    return i_slew / c_load


def slew_time(dv: float, i_slew: float, c_load: float) -> float:
    """t_slew = C_L |dV| / I_slew (s)."""
    return abs(dv) / slew_rate(i_slew, c_load)


# ---- the rest loop, small signal -----------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    """Small-signal loop at rest."""

    gm:     float       # S, G_m: pin current over input error, pin at AC ground
    tau_n:  float       # s, the node poles lumped into one lag


def unity_gain(loop: Loop, c_load: float) -> float:
    """w_u of L(s) = G_m / (s C_L (1 + s tau_n)): w^2 C^2 (1 + w^2 tau^2) = G_m^2 (rad/s)."""
    g, c, tau = loop.gm, c_load, loop.tau_n
    if not (g > 0 and c > 0 and tau >= 0):
        raise ModelError(f"loop needs G_m > 0, C_L > 0, tau_n >= 0, got {g}, {c}, {tau}")
    if tau == 0:
        return g / c
    w2 = (-c * c + math.sqrt(c ** 4 + 4 * c * c * tau * tau * g * g)) / (2 * c * c * tau * tau)
    return math.sqrt(w2)


def phase_margin(loop: Loop, c_load: float) -> float:
    """PM = 90 deg - atan(w_u tau_n) (deg)."""
    return 90.0 - math.degrees(math.atan(unity_gain(loop, c_load) * loop.tau_n))


def linear_settle_time(gm: float, c_load: float, e0: float, band: float) -> float:
    """Single pole: e(t) = e0 exp(-t G_m / C_L), so t_s = (C_L / G_m) ln(e0 / band) (s)."""
    if not (gm > 0 and c_load > 0 and band > 0):
        raise ModelError("linear settling needs G_m, C_L and the band positive")
    return (c_load / gm) * math.log(abs(e0) / band) if abs(e0) > band else 0.0


# ---- large and small signal: the step ------------------------------------------------------------
@dataclass(frozen=True)
class Transfer:
    """The output stage's static transfer along one edge: pin current I (A, in the direction of
    the step) against the error e = |v_in - v| signed positive before the pin arrives (V)."""

    e: np.ndarray
    i: np.ndarray

    def __post_init__(self):
        e, i = np.asarray(self.e, dtype=float), np.asarray(self.i, dtype=float)
        if e.ndim != 1 or e.shape != i.shape or e.size < 3:
            raise ModelError("a transfer needs at least 3 points of e and I of one length")
        if not (np.all(np.isfinite(e)) and np.all(np.isfinite(i))):
            raise ModelError("a transfer has a non-finite point")
        if np.any(np.diff(e) <= 0):
            raise ModelError("a transfer's errors must rise")
        if not (i[0] < 0 < i[-1]):
            raise ModelError("a transfer must cross zero current inside its errors")
        object.__setattr__(self, "e", e)
        object.__setattr__(self, "i", i)

    def __call__(self, e):
        # beyond the table the end values hold: the plateau and the far side
        return np.interp(e, self.e, self.i)

    def rest_error(self) -> float:
        """The error at which the stage gives no current: the loop's DC error (V)."""
        k = int(np.flatnonzero((self.i[:-1] < 0) & (self.i[1:] >= 0))[0])
        e0, e1, i0, i1 = self.e[k], self.e[k + 1], self.i[k], self.i[k + 1]
        return float(e0 - i0 * (e1 - e0) / (i1 - i0))

    def gm_at_rest(self, span: float = 2e-3) -> float:
        """G_m as the transfer's slope over +-span about its rest error (S)."""
        e0 = self.rest_error()
        return float((self(e0 + span) - self(e0 - span)) / (2 * span))

    def linear_range(self, tol: float = 0.2, span: float = 2e-3) -> float:
        """e_lin: the least |e - e_r| at which I(e) leaves the line G_m (e - e_r) by tol (V)."""
        e_r, gm = self.rest_error(), self.gm_at_rest(span)
        d = self.e - e_r
        line = gm * d
        off = (np.abs(d) > span) & (np.abs(self.i - line) > tol * np.abs(line))
        return float(np.min(np.abs(d[off]))) if off.any() else float(np.max(np.abs(d)))

    def plateau(self) -> float:
        """The largest current of the table: the boosted slewing current (A)."""
        return float(self.i.max())


@dataclass(frozen=True)
class RateTransfer:
    """The output stage's transfer along one edge at several pin rates: I(e, r_k) (A, in the
    direction of the step) on one rising grid of errors e (V), r_k (V/s) rising from 0 in the
    step's direction. Row 0 is the static transfer (pin held); between rates I is linear in r."""

    e:      np.ndarray                                     # V, rising
    rates:  np.ndarray                                     # V/s, rising from 0
    i:      np.ndarray                                     # A, shape (rates, errors)
    static: Transfer = field(init=False, repr=False)       # row 0, pin held

    def __post_init__(self):
        e, r = np.asarray(self.e, dtype=float), np.asarray(self.rates, dtype=float)
        i = np.asarray(self.i, dtype=float)
        if r.ndim != 1 or r.size < 1 or r[0] != 0 or np.any(np.diff(r) <= 0):
            raise ModelError("a rate transfer's rates must rise from 0")
        if i.shape != (r.size, np.size(e)):
            raise ModelError(f"a rate transfer needs I of shape {(r.size, np.size(e))}, "
                             f"got {i.shape}")
        if not np.all(np.isfinite(i)):
            raise ModelError("a rate transfer has a non-finite point")
        object.__setattr__(self, "static", Transfer(e, i[0]))   # checks the grid and row 0
        object.__setattr__(self, "e", e)
        object.__setattr__(self, "rates", r)
        object.__setattr__(self, "i", i)

    def __call__(self, e) -> np.ndarray:
        """I(e, r_k) at every tabulated rate (A); beyond the grid the end values hold."""
        return np.array([np.interp(e, self.e, row) for row in self.i])


def pin_rate(transfer: RateTransfer, c_load: float, e: float, extra: float = 0.0) -> float:
    """The root r of C_L r = I(e, r) + extra (V/s), I linear in r between the tabulated rates;
    extra: the lagged part of the rest loop, G_m (z - u). Against the step (I(e, 0) + extra
    <= 0) the static row holds: r = (I(e, 0) + extra) / C_L. Raises ModelError where C_L r stays
    below I(e, r) up to the last rate (no root in the table) or crosses it more than once."""
    g = transfer(e) + extra - c_load * transfer.rates       # C_L r = I + extra where g = 0
    if g[0] <= 0:
        return float(g[0] / c_load)
    down = np.flatnonzero(g <= 0)
    if not down.size:
        raise ModelError(f"no pin rate up to {transfer.rates[-1]:.3g} V/s carries "
                         f"{g[-1] + c_load * transfer.rates[-1]:.3g} A into {c_load:.3g} F "
                         f"at e = {e:.4g} V: the root is beyond the table")
    k = int(down[0])
    if np.any(g[k:] > 0):
        raise ModelError(f"C_L r = I(e, r) has more than one root at e = {e:.4g} V")
    r0, r1 = transfer.rates[k - 1], transfer.rates[k]
    return float(r0 + g[k - 1] * (r1 - r0) / (g[k - 1] - g[k]))


def step_response(transfer: Transfer | RateTransfer, c_load: float, tau_n: float, e0: float,
                  t_end: float, dt: float | None = None):
    """The pin's progress x (V) after the input steps so that the error is e0, from rest; the
    input's edge is taken as ideal. The rest loop's part of the current lags by the node poles,
    the rest of the transfer (wide devices, boost) does not:

        C_L dx/dt = G_m z + I(e) - G_m u(e),   tau_n dz/dt = u(e) - z,   e = e0 - x,
        u(e) = e - e_r clipped to +-e_lin      (G_m, e_r, e_lin: the static transfer's own)

    so that the current is I(e) at rest and the loop is L(s) near it. With a RateTransfer the
    current also depends on the pin's rate: C_L r = G_m z + I(e, r) - G_m u(e), r = dx/dt the
    root of pin_rate. Returns t and x. Fixed-step RK4; tau_n = 0 gives C_L dx/dt = I(e) (or
    C_L r = I(e, r))."""
    if not (c_load > 0 and t_end > 0 and tau_n >= 0 and e0 > 0):
        raise ModelError("step response needs C_L, t_end, e0 positive and tau_n >= 0")
    static = transfer.static if isinstance(transfer, RateTransfer) else transfer
    g_max = float(np.max(np.abs(np.diff(static.i) / np.diff(static.e))))
    tau_fast = c_load / g_max
    if dt is None:
        dt = min(tau_fast / 4, tau_n / 4 if tau_n > 0 else tau_fast / 4, t_end / 2000)
    n = int(math.ceil(t_end / dt))
    dt = t_end / n
    gm, e_r, e_lin = static.gm_at_rest(), static.rest_error(), static.linear_range()

    if isinstance(transfer, RateTransfer):
        def rate(e, extra):                         # C_L r = I(e, r) + extra
            return pin_rate(transfer, c_load, e, extra)
    else:
        def rate(e, extra):                         # C_L r = I(e) + extra
            return (float(transfer(e)) + extra) / c_load

    if tau_n > 0:
        def f(y):
            e = e0 - y[0]
            u = min(e_lin, max(-e_lin, e - e_r))
            return np.array([rate(e, gm * (y[1] - u)), (u - y[1]) / tau_n])
        y = np.array([0.0, 0.0])
    else:
        def f(y):
            return np.array([rate(e0 - y[0], 0.0)])
        y = np.array([0.0])

    x = np.empty(n + 1)
    x[0] = 0.0
    for k in range(n):
        k1 = f(y)
        k2 = f(y + 0.5 * dt * k1)
        k3 = f(y + 0.5 * dt * k2)
        k4 = f(y + dt * k3)
        y = y + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        x[k + 1] = y[0]
    if not np.all(np.isfinite(x)):
        raise ModelError("the step response diverged")
    return np.linspace(0.0, t_end, n + 1), x


def settle_time(t, x, band: float, still_frac: float = 0.2) -> tuple[float, float, float]:
    """(t_s, final, overshoot) of a response x(t): final = x(t_end); t_s = the last time outside
    final +- band; overshoot beyond final (V). Raises unless the last still_frac is inside."""
    t, x = np.asarray(t), np.asarray(x)
    final = float(x[-1])
    outside = np.flatnonzero(np.abs(x - final) > band)
    if outside.size and t[outside[-1]] > t[-1] * (1 - still_frac):
        raise ModelError("the model's step is not still over the last part of its window")
    ts = float(t[outside[-1] + 1]) if outside.size else 0.0
    return ts, final, max(0.0, float(x.max() - final))


# ---- noise ---------------------------------------------------------------------------------------
def closed_loop(loop: Loop, c_load: float, f) -> np.ndarray:
    """H(jw) = L / (1 + L) of the follower, L(s) = G_m / (s C_L (1 + s tau_n))."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    big_l = loop.gm / (s * c_load * (1 + s * loop.tau_n))
    return big_l / (1 + big_l)


def output_noise_density(s_in, loop: Loop, c_load: float, f) -> np.ndarray:
    """S_out(f) = S_in(f) |H(jw)|^2 (V^2/Hz)."""
    return np.asarray(s_in, dtype=float) * np.abs(closed_loop(loop, c_load, f)) ** 2


def rms_noise(f, s_out) -> float:
    """v_n = sqrt(integral of S_out df), trapezoids on the given frequencies (V rms)."""
    f, s_out = np.asarray(f, dtype=float), np.asarray(s_out, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(s_out < 0):
        raise ModelError("noise needs rising frequencies and densities of at least zero")
    return float(math.sqrt(np.sum(0.5 * (s_out[1:] + s_out[:-1]) * np.diff(f))))


def follower_noise_white(s_in: float, gm: float, c_load: float) -> float:
    """White S_in, one pole: v_n^2 = S_in (pi / 2) f_u, f_u = G_m / (2 pi C_L) (V rms)."""
    return math.sqrt(s_in * (math.pi / 2) * gm / (2 * math.pi * c_load))
