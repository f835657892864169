# --------------------------------------------------------------------------------------------------
# measure.py: figures from ngspice bench output
# --------------------------------------------------------------------------------------------------
# A figure that cannot be measured raises MeasureError: no figure (R5-R7). V, s, A, Hz, deg.

from __future__ import annotations

import math
import re
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

__all__ = [
    "MeasureError",
    "Settling",
    "Step",
    "Wake",
    "Hold",
    "Loop",
    "load_wrdata",
    "settling",
    "step_pair",
    "own_offset",
    "slew_current",
    "wake_time",
    "hold",
    "phase_margin",
    "mean_current",
    "check_log",
    "read_value",
    "quiescent_ok",
]


class MeasureError(ValueError):
    """A figure cannot be measured from the data given."""


class Settling(NamedTuple):
    """One settle edge: ts (s, from the input step), overshoot (V, >= 0), final (V)."""

    ts: float
    overshoot: float
    final: float


class Step(NamedTuple):
    """Both edges of a step: rise (v_lo -> v_hi) and fall (v_hi -> v_lo)."""

    rise: Settling
    fall: Settling

    @property
    def ts(self) -> float:
        return max(self.rise.ts, self.fall.ts)

    @property
    def overshoot(self) -> float:
        return max(self.rise.overshoot, self.fall.overshoot)


class Hold(NamedTuple):
    """The pin held under load: ripple (V, peak to peak), error (V, mean of out - in)."""

    ripple: float
    error: float


class Wake(NamedTuple):
    """Wake from en: twake (s, from the en edge), overshoot above the input (V, >= 0)."""

    twake: float
    overshoot: float


class Loop(NamedTuple):
    """Open loop: phase margin (deg), unity-gain frequency (Hz), |T| at the lowest f."""

    pm_deg: float
    f_u: float
    dc_gain: float


# ---- wrdata files --------------------------------------------------------------------------------


def _parse_float(token: str, where: str) -> float:
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: garbled value {token!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: non-finite value {token!r}")
    return value


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def load_wrdata(path, names: Sequence[str], complex_: bool = False):
    """(x, {name: y}) of an ngspice wrdata file: per vector x, y (real) or x, re, im.

    Skips blank and '#' lines and one 'set wr_vecnames' header (names must match). Raises on
    a missing, empty or garbled file, a wrong column count, < 2 rows, non-finite values, or
    x columns that differ.
    """
    names = list(names)
    if not names:
        raise MeasureError("load_wrdata: no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"load_wrdata: repeated vector names {names}")
    per = 3 if complex_ else 2
    ncol = per * len(names)
    p = Path(path)
    try:
        text = p.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such wrdata file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{p}: cannot read wrdata file: {exc}") from None

    rows: list[list[float]] = []
    header_seen = False
    for lineno, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        tokens = stripped.split()
        where = f"{p}:{lineno}"
        if not rows and not header_seen and not any(_is_number(tok) for tok in tokens):
            # The header that 'set wr_vecnames' adds: x name, then per vector its name
            # (twice for a complex vector, real and imaginary part).
            header_seen = True
            if len(tokens) != ncol:
                raise MeasureError(
                    f"{where}: header has {len(tokens)} columns, expected {ncol} "
                    f"for {len(names)} {'complex' if complex_ else 'real'} vectors"
                )
            got = [tokens[per * k + 1] for k in range(len(names))]
            if [g.lower() for g in got] != [n.lower() for n in names]:
                raise MeasureError(f"{where}: header names {got} do not match {names}")
            continue
        if len(tokens) != ncol:
            raise MeasureError(
                f"{where}: {len(tokens)} columns, expected {ncol} "
                f"({per} per vector for {len(names)} "
                f"{'complex' if complex_ else 'real'} vectors {names})"
            )
        rows.append([_parse_float(tok, where) for tok in tokens])

    if not rows:
        raise MeasureError(f"{p}: wrdata file holds no data rows")
    if len(rows) < 2:
        raise MeasureError(f"{p}: wrdata file holds {len(rows)} row, need at least 2")

    data = np.array(rows, dtype=float)
    x = data[:, 0].copy()
    out = {}
    for k, name in enumerate(names):
        xk = data[:, per * k]
        if not np.array_equal(xk, x):
            bad = int(np.flatnonzero(xk != x)[0])
            raise MeasureError(
                f"{p}: x column of vector {name!r} differs from the first at data row "
                f"{bad + 1} ({xk[bad]!r} against {x[bad]!r})"
            )
        if complex_:
            out[name] = data[:, per * k + 1] + 1j * data[:, per * k + 2]
        else:
            out[name] = data[:, per * k + 1].copy()
    return x, out


# ---- waveform helpers ----------------------------------------------------------------------------


def _as_wave(t, v, what: str):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: time and value must be 1-D arrays")
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise MeasureError(f"{what}: {t.size} samples, need at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time is not increasing")
    return t, v


def _window(t, v, t0: float, t1: float, what: str, min_inside: int = 2):
    """Samples of [t0, t1] with the ends interpolated in; raises unless the window lies
    inside the data and holds at least ``min_inside`` samples of its own."""
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise MeasureError(f"{what}: window ends must be finite")
    if not t1 > t0:
        raise MeasureError(f"{what}: empty window [{t0:.6g}, {t1:.6g}] s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"{what}: window [{t0:.6g}, {t1:.6g}] s is outside the data "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    inside = (t >= t0) & (t <= t1)
    n = int(np.count_nonzero(inside))
    if n < min_inside:
        raise MeasureError(
            f"{what}: window [{t0:.6g}, {t1:.6g}] s holds {n} samples, need at least "
            f"{min_inside}"
        )
    tw = t[inside]
    vw = v[inside]
    if tw[0] > t0:
        tw = np.concatenate(([t0], tw))
        vw = np.concatenate(([np.interp(t0, t, v)], vw))
    if tw[-1] < t1:
        tw = np.concatenate((tw, [t1]))
        vw = np.concatenate((vw, [np.interp(t1, t, v)]))
    return tw, vw


def _last_exit(tw, vw, centre: float, band: float):
    """Last exit from centre +- band, interpolated to the band edge; None if never out."""
    outside = np.flatnonzero(np.abs(vw - centre) > band)
    if outside.size == 0:
        return None
    k = int(outside[-1])
    if k == vw.size - 1:
        return None  # still outside at the window's end: the caller has raised before
    edge = centre + band * math.copysign(1.0, vw[k] - centre)
    dv = vw[k + 1] - vw[k]
    frac = 0.0 if dv == 0 else (edge - vw[k]) / dv
    frac = min(max(frac, 0.0), 1.0)
    return float(tw[k] + frac * (tw[k + 1] - tw[k]))


def _crossings(vw, level: float, direction: float) -> np.ndarray:
    """Indices k where the waveform passes level between samples k and k + 1 in the given
    direction (+1 up, -1 down)."""
    s = direction * (vw - level)
    return np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))


def _crossed(vw, level: float, direction: float) -> bool:
    """True if the waveform passes level in the given direction (+1 up, -1 down)."""
    return bool(_crossings(vw, level, direction).size)


def _check_fraction(still_frac: float, what: str) -> None:
    if not (0.0 < still_frac < 1.0):
        raise MeasureError(f"{what}: still_frac must be in (0, 1), got {still_frac}")


def _still(t, v, t_start, t_end, centre, band, still_frac, what, against):
    """Raise unless the last still_frac of [t_start, t_end] stays inside centre +- band."""
    t_still = t_end - still_frac * (t_end - t_start)
    ts_, vs_ = _window(t, v, t_still, t_end, f"{what}, still part", min_inside=2)
    dev = np.abs(vs_ - centre)
    worst = int(np.argmax(dev))
    if dev[worst] > band:
        raise MeasureError(
            f"{what}: not still: in the last {still_frac:.0%} of the window "
            f"([{t_still:.6g}, {t_end:.6g}] s) the output is {1e3 * (vs_[worst] - centre):+.3f} "
            f"mV off {against} at {ts_[worst]:.6g} s, beyond +-{1e3 * band:.3f} mV"
        )


# ---- settle and wake -----------------------------------------------------------------------------


def settling(
    t,
    v,
    t_step: float,
    t_end: float,
    v_from: float,
    v_to: float,
    band: float = 3e-3,
    still_frac: float = 0.2,
    target_tol: float = 5e-3,
    offset: float = 0.0,
) -> Settling:
    """One edge over [t_step, t_end] (finding R6); final = v(t_end).

    No figure unless: sampled; last still_frac inside final +- band; final within target_tol
    of v_to + offset (a sample's own offset; 0: the input); 50 % of the step crossed.
    ts = last exit from final +- band; overshoot = excursion beyond final, >= 0.
    """
    what = f"settling {v_from:g} -> {v_to:g} V at {t_step:.6g} s"
    t, v = _as_wave(t, v, what)
    if not band > 0:
        raise MeasureError(f"{what}: band must be positive, got {band}")
    if not target_tol >= 0:
        raise MeasureError(f"{what}: target_tol must not be negative, got {target_tol}")
    _check_fraction(still_frac, what)
    if not math.isfinite(offset):
        raise MeasureError(f"{what}: offset must be finite, got {offset}")
    step = v_to - v_from
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"{what}: the step must be nonzero and finite")
    direction = math.copysign(1.0, step)

    # (a) the window is sampled
    tw, vw = _window(t, v, t_step, t_end, what, min_inside=3)
    final = float(vw[-1])
    # (b) still over the last still_frac of the window
    _still(t, v, t_step, t_end, final, band, still_frac, what, "its final value")
    # (c) at the input, or at the input plus the sample's own offset
    if abs(final - v_to - offset) > target_tol:
        if offset == 0:
            raise MeasureError(
                f"{what}: final value {final:.6f} V is {1e3 * (final - v_to):+.3f} mV off "
                f"the input {v_to:.6f} V, not within {1e3 * target_tol:.3f} mV of inp"
            )
        raise MeasureError(
            f"{what}: final value {final:.6f} V is {1e3 * (final - v_to):+.3f} mV off "
            f"the input {v_to:.6f} V, not within {1e3 * target_tol:.3f} mV of its own "
            f"offset {1e3 * offset:+.3f} mV"
        )
    # (d) crossed 50 % of the step inside the window
    mid = 0.5 * (v_from + v_to)
    if not _crossed(vw, mid, direction):
        raise MeasureError(
            f"{what}: the output never crossed 50 % of the step ({mid:.4f} V) "
            f"{'upwards' if direction > 0 else 'downwards'} inside the window"
        )
    t_exit = _last_exit(tw, vw, final, band)
    if t_exit is None:
        raise MeasureError(
            f"{what}: the output never left final +- {1e3 * band:.3f} mV although it "
            f"crossed 50 % of the step; the step is smaller than the band"
        )
    overshoot = max(0.0, float(np.max(direction * (vw - final))))
    return Settling(ts=t_exit - t_step, overshoot=overshoot, final=final)


def step_pair(
    t,
    v,
    t_rise: float,
    t_fall: float,
    t_end: float,
    v_lo: float,
    v_hi: float,
    off_lo: float = 0.0,
    off_hi: float = 0.0,
) -> Step:
    """Both edges of a step: rise over [t_rise, t_fall] judged at v_hi + off_hi, fall over
    [t_fall, t_end] judged at v_lo + off_lo (settling)."""
    rise = settling(t, v, t_rise, t_fall, v_lo, v_hi, offset=off_hi)
    fall = settling(t, v, t_fall, t_end, v_hi, v_lo, offset=off_lo)
    return Step(rise=rise, fall=fall)


def own_offset(text: str, name: str, limit: float = 25e-3) -> float:
    """A sample's own DC offset printed as ``name = number`` (V); raises unless it is
    within +-limit."""
    value = read_value(text, name)
    if abs(value) > limit:
        raise MeasureError(
            f"own offset {name} is {1e3 * value:+.3f} mV, beyond +-{1e3 * limit:g} mV: "
            f"the pin does not follow its input"
        )
    return value


def wake_time(
    t,
    v,
    t_en: float,
    t_end: float,
    v_in: float,
    band: float = 3e-3,
    min_window: float = 60e-6,
    still_frac: float = 0.2,
    offset: float = 0.0,
) -> Wake:
    """Wake over [t_en, t_end], the pin starting low (finding R6), judged at v_in + offset (a
    sample's own offset; 0: the input).

    No figure unless: >= min_window, sampled; last still_frac inside the target +- band; rose
    through v_in / 2. twake = last exit from the target +- band; overshoot = max(v - target, 0).
    """
    what = f"wake to {v_in:g} V from {t_en:.6g} s"
    t, v = _as_wave(t, v, what)
    if not band > 0:
        raise MeasureError(f"{what}: band must be positive, got {band}")
    _check_fraction(still_frac, what)
    if not (math.isfinite(v_in) and v_in > 0):
        raise MeasureError(f"{what}: v_in must be positive, got {v_in}")
    if not math.isfinite(offset):
        raise MeasureError(f"{what}: offset must be finite, got {offset}")
    if not (t_end - t_en >= min_window):
        raise MeasureError(
            f"{what}: window of {1e6 * (t_end - t_en):.3f} us is shorter than "
            f"{1e6 * min_window:.3f} us"
        )
    target = v_in + offset
    against = "the input" if offset == 0 else f"the input plus its own offset {1e3 * offset:+.3f} mV"
    tw, vw = _window(t, v, t_en, t_end, what, min_inside=3)
    _still(t, v, t_en, t_end, target, band, still_frac, what, against)
    if not _crossed(vw, 0.5 * v_in, +1.0):
        raise MeasureError(
            f"{what}: the output never rose through half the input ({0.5 * v_in:.4f} V) "
            f"inside the window"
        )
    t_exit = _last_exit(tw, vw, target, band)
    if t_exit is None:
        raise MeasureError(f"{what}: the output never left the target +- band; cannot time the wake")
    overshoot = max(0.0, float(np.max(vw - target)))
    return Wake(twake=t_exit - t_en, overshoot=overshoot)


# ---- slewing level -------------------------------------------------------------------------------


def _crossing_time(tw, vw, level: float, direction: float, k0: int, first: bool) -> float | None:
    """Time of the first (or last) crossing of level in direction at or after sample k0 (or
    before it), interpolated; None if there is none."""
    ks = _crossings(vw, level, direction)
    ks = ks[ks >= k0] if first else ks[ks < k0]
    if ks.size == 0:
        return None
    k = int(ks[0] if first else ks[-1])
    frac = (level - vw[k]) / (vw[k + 1] - vw[k])
    return float(tw[k] + frac * (tw[k + 1] - tw[k]))


def slew_current(
    t,
    v,
    t_step: float,
    t_end: float,
    v_from: float,
    v_to: float,
    cload: float,
    low: float = 0.4,
    high: float = 0.6,
) -> float:
    """The pin current C_L dV/dt as the pin crosses 50 % of the step (R14's slewing level), A,
    >= 0: its average over the middle of the swing, C_L (high - low) |v_to - v_from| / (t_high -
    t_low), from the last crossing of low before the first of 50 % to the first of high after it.

    No figure unless the pin crosses 50 % and then high of the step inside [t_step, t_end].
    """
    what = f"slewing {v_from:g} -> {v_to:g} V at {t_step:.6g} s"
    t, v = _as_wave(t, v, what)
    if not (math.isfinite(cload) and cload > 0):
        raise MeasureError(f"{what}: cload must be positive, got {cload}")
    if not (0.0 < low < 0.5 < high < 1.0):
        raise MeasureError(f"{what}: need 0 < low < 0.5 < high < 1, got {low}, {high}")
    step = v_to - v_from
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"{what}: the step must be nonzero and finite")
    direction = math.copysign(1.0, step)
    way = "upwards" if direction > 0 else "downwards"
    tw, vw = _window(t, v, t_step, t_end, what, min_inside=3)
    level = {x: v_from + x * step for x in (low, 0.5, high)}
    mids = _crossings(vw, level[0.5], direction)
    if mids.size == 0:
        raise MeasureError(
            f"{what}: the output never crossed 50 % of the step ({level[0.5]:.4f} V) {way} "
            f"inside the window"
        )
    k_mid = int(mids[0])
    t_low = _crossing_time(tw, vw, level[low], direction, k_mid + 1, first=False)
    t_high = _crossing_time(tw, vw, level[high], direction, k_mid, first=True)
    if t_low is None:
        raise MeasureError(
            f"{what}: the output started beyond {low:.0%} of the step ({level[low]:.4f} V)"
        )
    if t_high is None:
        raise MeasureError(
            f"{what}: the output never crossed {high:.0%} of the step ({level[high]:.4f} V) "
            f"{way} after 50 %"
        )
    return cload * (high - low) * abs(step) / (t_high - t_low)


# ---- loop ----------------------------------------------------------------------------------------


def phase_margin(freq, v_out, v_fb, min_dc_gain: float = 10.0) -> Loop:
    """Phase margin of T = -v_out / v_fb (findings R5, R7).

    Raises if |T| at the lowest frequency < min_dc_gain (fb joined to out: 1), Re(T) there
    <= 0 (polarity), or |T| never falls through 1. f_u: first fall through 1, log-log
    interpolated; pm = 180 + phase(T(f_u)), unwrapped from the lowest frequency.
    """
    what = "phase margin"
    f = np.asarray(freq)
    vo = np.asarray(v_out)
    vf = np.asarray(v_fb)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise MeasureError(f"{what}: frequency has an imaginary part")
        f = f.real
    f = f.astype(float)
    if not (np.iscomplexobj(vo) and np.iscomplexobj(vf)):
        raise MeasureError(f"{what}: v_out and v_fb must be complex AC data")
    if not (f.ndim == vo.ndim == vf.ndim == 1) or not (f.size == vo.size == vf.size):
        raise MeasureError(
            f"{what}: freq, v_out and v_fb must be 1-D of one length, got "
            f"{f.shape}, {vo.shape}, {vf.shape}"
        )
    if f.size < 2:
        raise MeasureError(f"{what}: {f.size} frequency points, need at least 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(vo)) and np.all(np.isfinite(vf))):
        raise MeasureError(f"{what}: non-finite AC data")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{what}: frequencies must be positive and increasing")
    if np.any(vf == 0):
        raise MeasureError(f"{what}: v(fb) is zero at some frequency; the loop is not driven")
    if not min_dc_gain >= 1:
        raise MeasureError(f"{what}: min_dc_gain must be at least 1, got {min_dc_gain}")

    T = -vo / vf
    mag = np.abs(T)
    dc_gain = float(mag[0])
    if dc_gain < min_dc_gain:
        raise MeasureError(
            f"{what}: loop gain at {f[0]:.4g} Hz is {dc_gain:.4g}, below {min_dc_gain:g}: "
            f"the loop is not open (fb joined to out gives |T| = 1)"
        )
    if not T[0].real > 0:
        raise MeasureError(
            f"{what}: loop gain at {f[0]:.4g} Hz is {T[0].real:.4g}{T[0].imag:+.4g}j, "
            f"not positive real: wrong polarity (positive feedback or swapped nodes)"
        )
    if np.any(mag == 0):
        raise MeasureError(f"{what}: |T| is zero at some frequency")
    falls = np.flatnonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))
    if falls.size == 0:
        raise MeasureError(
            f"{what}: |T| never falls through 1 between {f[0]:.4g} and {f[-1]:.4g} Hz "
            f"(|T| at the top: {mag[-1]:.4g})"
        )
    k = int(falls[0])
    lf = np.log(f[k : k + 2])
    lm = np.log(mag[k : k + 2])
    frac = (0.0 - lm[0]) / (lm[1] - lm[0])
    lf_u = lf[0] + frac * (lf[1] - lf[0])
    phase = np.unwrap(np.angle(T))
    ph_u = phase[k] + frac * (phase[k + 1] - phase[k])
    pm = 180.0 + math.degrees(float(ph_u))
    return Loop(pm_deg=pm, f_u=float(math.exp(lf_u)), dc_gain=dc_gain)


# ---- currents ------------------------------------------------------------------------------------


def _time_mean(t, y, t0: float, t1: float, what: str) -> float:
    """Time average of y over [t0, t1]: trapezoid, window ends interpolated."""
    t, y = _as_wave(t, y, what)
    tw, yw = _window(t, y, t0, t1, what, min_inside=2)
    return float(np.trapezoid(yw, tw) / (t1 - t0))


def mean_current(t, i, t0: float, t1: float) -> float:
    """Time average of i over [t0, t1] (trapezoid, window ends interpolated)."""
    return _time_mean(t, i, t0, t1, f"mean current over [{t0:.6g}, {t1:.6g}] s")


def hold(t, v_out, v_in, t0: float, t1: float) -> Hold:
    """The pin over [t0, t1]: ripple = peak to peak of v_out, error = time average of
    v_out - v_in (window ends interpolated)."""
    what = f"pin hold over [{t0:.6g}, {t1:.6g}] s"
    t, v_out = _as_wave(t, v_out, what)
    _, v_in = _as_wave(t, v_in, what)
    error = _time_mean(t, v_out - v_in, t0, t1, what)
    _, out = _window(t, v_out, t0, t1, what)
    return Hold(ripple=float(np.ptp(out)), error=error)


# ---- logs and printed values ---------------------------------------------------------------------

_LOG_RULES = (
    (re.compile(r"transient op", re.IGNORECASE),
     "ngspice fell back to a transient operating point; a DC reading is void (R7)"),
    (re.compile(r"^\s*error\b", re.IGNORECASE), "ngspice reported an error"),
    (re.compile(r"timestep too small", re.IGNORECASE), "the transient failed (timestep too small)"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "the simulation was aborted"),
)


def check_log(text: str) -> None:
    """Raise unless an ngspice log (stderr included) is clean: no transient-op fallback
    (R7), "Error" line, "Timestep too small" or "simulation(s) aborted"; not empty."""
    if not isinstance(text, str):
        raise MeasureError(f"check_log: expected the log text, got {type(text).__name__}")
    if not text.strip():
        raise MeasureError("check_log: the ngspice log is empty; nothing ran")
    problems = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        for pattern, meaning in _LOG_RULES:
            if pattern.search(line):
                problems.append(f"line {lineno}: {line.strip()!r}: {meaning}")
                break
    if problems:
        shown = "; ".join(problems[:5])
        more = f" (and {len(problems) - 5} more)" if len(problems) > 5 else ""
        raise MeasureError(f"ngspice log is not clean: {shown}{more}")
    return None


def read_value(text: str, name: str) -> float:
    """The last value printed as 'name = number' (print, .meas); raises if missing,
    failed, or not one finite number."""
    if not isinstance(text, str):
        raise MeasureError(f"read_value: expected the log text, got {type(text).__name__}")
    if not name or not name.strip():
        raise MeasureError("read_value: empty name")
    pattern = re.compile(
        r"^[ \t]*" + re.escape(name.strip()) + r"[ \t]*=[ \t]*(.*?)[ \t]*$",
        re.IGNORECASE | re.MULTILINE,
    )
    matches = pattern.findall(text)
    if not matches:
        raise MeasureError(f"read_value: {name!r} is not printed in the log")
    rest = matches[-1]
    token = rest.split()[0] if rest.split() else ""
    if not token:
        raise MeasureError(f"read_value: {name!r} is printed with no value")
    if token.lower().startswith("fail"):
        raise MeasureError(f"read_value: {name!r} is printed as failed ({rest!r})")
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"read_value: {name!r} = {token!r} is garbled") from None
    if not math.isfinite(value):
        raise MeasureError(f"read_value: {name!r} = {token!r} is not a finite number")
    return value


# ---- quiescent validity --------------------------------------------------------------------------


def quiescent_ok(
    v_out,
    v_in,
    v_gp,
    v_gn,
    vdd: float,
    track_tol: float = 5e-3,
    still_pp: float = 1e-3,
    rail_gap: float = 0.3,
) -> None:
    """Raise unless a quiescent reading is valid (finding R6): |mean(v_out) - v_in| <=
    track_tol, peak to peak of v_out < still_pp, gp and gn inside [rail_gap, vdd - rail_gap]."""
    what = "quiescent"
    arrays = {}
    for label, arr in (("v(out)", v_out), ("v(gp)", v_gp), ("v(gn)", v_gn)):
        a = np.asarray(arr, dtype=float).ravel()
        if a.size == 0:
            raise MeasureError(f"{what}: no samples of {label}")
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{what}: non-finite samples of {label}")
        arrays[label] = a
    vin = np.asarray(v_in, dtype=float).ravel()
    if vin.size == 0 or not np.all(np.isfinite(vin)):
        raise MeasureError(f"{what}: no finite input voltage")
    vin_mean = float(np.mean(vin))
    if not (math.isfinite(vdd) and vdd > 2 * rail_gap):
        raise MeasureError(f"{what}: vdd {vdd} V leaves no room for a {rail_gap} V rail gap")
    out = arrays["v(out)"]
    if out.size < 2:
        raise MeasureError(f"{what}: {out.size} sample of v(out), need at least 2")
    err = float(np.mean(out)) - vin_mean
    if abs(err) > track_tol:
        raise MeasureError(
            f"{what}: the pin does not track the input: mean v(out) is {1e3 * err:+.3f} mV "
            f"off {vin_mean:.4f} V (limit {1e3 * track_tol:.3f} mV)"
        )
    pp = float(np.ptp(out))
    if not pp < still_pp:
        raise MeasureError(
            f"{what}: the pin is not still: {1e3 * pp:.3f} mV peak-to-peak "
            f"(limit {1e3 * still_pp:.3f} mV)"
        )
    lo, hi = rail_gap, vdd - rail_gap
    for label in ("v(gp)", "v(gn)"):
        a = arrays[label]
        if a.min() < lo or a.max() > hi:
            raise MeasureError(
                f"{what}: {label} spans {a.min():.4f} to {a.max():.4f} V, not at least "
                f"{rail_gap} V off both rails ({lo:.4f} to {hi:.4f} V): a railed gate"
            )
    return None
