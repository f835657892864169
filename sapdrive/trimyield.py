# --------------------------------------------------------------------------------------------------
# trimyield.py: Monte Carlo of the trim's yield, from the model's offset against code
# --------------------------------------------------------------------------------------------------
# A case is one die: the nominal die's offset V_os0(T) (model bench), a pre-trim mismatch offset
# V_mm (normal, constant with temperature) and the DAC's unit mismatch (each group of k units
# k I_u (1 + d), d normal with sigma sigma_u / sqrt(k); the constant unit alike). In units of
# I_u the differential trim current is D(c) = sum_g s_g(c) k_g (1 + d_g) - (1 + d_c), s_g = +1
# when bit g is set, so that D(c) = 2 c - 32 without mismatch, and
#
#   V_os(c, T) = V_os0(T) + V_mm + r(T) (S / 2) D(c)      S: step at 27 C, signed
#                                                         r(T) = S(T) / S(27 C)
#
# The production search (sapdrive.trim.search) reads V_os(c, 27 C); the residual is V_os at its
# code at -40, 27 and 85 C. The common part of the trim current, (dV/dI_a + dV/dI_b) / 2, is
# left out: the model's D moves only the difference.

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from sapdrive.trim import TrimError, search

__all__ = [
    "YieldError", "Params", "Cases", "Record",
    "FIGURES", "read_figures", "params_from_figures", "check_csv",
    "draw", "dac_current", "offsets", "trim_cases", "summary",
]

# ---- the kit, the cell and the sign-off run ------------------------------------------------------
# sigma(dVT) = A_VT / sqrt(W L); in weak inversion I ~ exp((V_GS - V_T) / (n U_T)), so a unit's
# sigma(dI/I) = sigma(dVT) / (n U_T): an upper bound if the unit sits in moderate inversion.
A_VT_N        = 8.2e-3      # V um, nfet per device: the kit's models (architecture, Budgets)
UNIT_W        = 0.5         # um, one DAC unit XU* (sapdrive_trim)
UNIT_L        = 20.0        # um
N_SLOPE       = 1.3         # weak-inversion slope factor, about 1.3 (assumed)
K_BOLTZMANN   = 1.380649e-23        # J/K
Q_ELECTRON    = 1.602176634e-19     # C
T_TRIM        = 27.0        # C, the trim temperature
TEMPS         = (-40.0, 27.0, 85.0) # C, the residual's temperatures
U_T           = K_BOLTZMANN * (T_TRIM + 273.15) / Q_ELECTRON                # V, 25.86 mV
SIGMA_VT_U    = A_VT_N / math.sqrt(UNIT_W * UNIT_L)                         # V, sigma(dVT)
SIGMA_U       = SIGMA_VT_U / (N_SLOPE * U_T)                                # sigma(dI/I)
SIGMA_PRE     = 5.0527e-3   # V, pre-trim sigma, 100 samples at tt (issue 20's sign-off run)
SIGMA_PRE_RUN = ("issue 20's sign-off run, 2026-12-25 14:54-15:15 UTC (README, Results), "
                 "row pretrim_sigma")

# ---- the DAC and the row -------------------------------------------------------------------------
BITS          = 5
CODES         = 1 << BITS   # 32
MID_CODE      = 16          # no differential trim current
GROUPS        = (16, 8, 4, 2, 1)    # units a group, t4..t0
GROUP_NAMES   = ("g16", "g8", "g4", "g2", "g1", "uc")   # the five groups and the constant unit
LIMIT         = 3.5e-3      # V, row trim_residual: at most 3.5 mV from -40 to 85 C

# ---- the model bench's figures: (name in command.log, what) --------------------------------------
FIGURES = (
    ("trim_step_mv",  "|S| at 27 C, mV a code"),
    ("trim_polarity", "sign of S"),
    ("trim_range_mv", "31 |S|, mV"),
    ("step_cold_pct", "S(-40 C) / S(27 C) - 1, %"),
    ("step_hot_pct",  "S(85 C) / S(27 C) - 1, %"),
    ("vos_mv",        "nominal die's offset at code 16, 27 C, mV"),
    ("vos_cold_mv",   "nominal die's offset at code 16, -40 C, mV"),
    ("vos_hot_mv",    "nominal die's offset at code 16, 85 C, mV"),
    ("iu_na",         "DAC unit current I_u, nA"),
)
_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class YieldError(ValueError):
    """No record can be made: a figure is missing or wrong, or a case cannot be trimmed."""


# ---- parameters ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Params:
    """The model's offset against code and temperature, and the mismatch sigmas."""

    step:       float       # V a code at 27 C, signed (polarity = its sign)
    ratio:      dict        # {T: S(T) / S(27 C)}, T in TEMPS
    vos:        dict        # {T: V}, the nominal die's offset at code 16
    i_u:        float       # A, DAC unit current (recorded; D is in units of it)
    sigma_pre:  float       # V, sigma of V_mm
    sigma_u:    float       # sigma(dI/I) of one unit


def read_figures(text: str) -> dict:
    """{name: value} of the 'name = value' lines of a command log; other lines are skipped."""
    out = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = m.group(2)        # kept garbled: params_from_figures names it
    return out


def params_from_figures(fig: dict, sigma_pre: float = SIGMA_PRE,
                        sigma_u: float = SIGMA_U) -> Params:
    """Params from the model bench's figures; raises YieldError naming every missing, garbled or
    impossible figure (no default stands in for one)."""
    missing = [name for name, _ in FIGURES if name not in fig]
    if missing:
        raise YieldError("the model bench printed no " + ", ".join(missing))
    bad = [f"{name} = {fig[name]!r}" for name, _ in FIGURES
           if isinstance(fig[name], bool) or not isinstance(fig[name], (int, float))
           or not math.isfinite(fig[name])]
    if bad:
        raise YieldError("garbled figures: " + ", ".join(bad))
    if fig["trim_polarity"] not in (1, -1):
        raise YieldError(f"trim_polarity = {fig['trim_polarity']:g}: not +1 or -1")
    if not fig["trim_step_mv"] > 0:
        raise YieldError(f"trim_step_mv = {fig['trim_step_mv']:g}: the DAC does not move the "
                         "offset")
    if not fig["iu_na"] > 0:
        raise YieldError(f"iu_na = {fig['iu_na']:g}: no unit current")
    if abs(fig["trim_range_mv"] - (CODES - 1) * fig["trim_step_mv"]) > 1e-3 * fig["trim_range_mv"]:
        raise YieldError(f"trim_range_mv = {fig['trim_range_mv']:g} is not 31 trim_step_mv "
                         f"({(CODES - 1) * fig['trim_step_mv']:g})")
    ratio = {-40.0: 1 + fig["step_cold_pct"] / 100, 27.0: 1.0, 85.0: 1 + fig["step_hot_pct"] / 100}
    if min(ratio.values()) <= 0:
        raise YieldError(f"step ratios {ratio}: the step changes sign with temperature")
    if not (sigma_pre >= 0 and sigma_u >= 0):
        raise YieldError(f"sigmas must be at least 0, got {sigma_pre}, {sigma_u}")
    return Params(step=fig["trim_polarity"] * fig["trim_step_mv"] * 1e-3, ratio=ratio,
                  vos={-40.0: fig["vos_cold_mv"] * 1e-3, 27.0: fig["vos_mv"] * 1e-3,
                       85.0: fig["vos_hot_mv"] * 1e-3},
                  i_u=fig["iu_na"] * 1e-9, sigma_pre=sigma_pre, sigma_u=sigma_u)


def check_csv(p: Params, text: str, tol: float = 2e-6) -> float:
    """The model bench's model_offset.csv (code, temp_c, offset_mv) against the figures' line
    V_os0(T) + r(T) S (c - 16); returns the largest difference (V), raises YieldError beyond
    tol or for a missing or garbled row."""
    rows = {}
    for k, line in enumerate(text.strip().splitlines()[1:], start=2):
        try:
            code, temp, value = line.split(",")
            rows[(int(code), float(temp))] = float(value) * 1e-3
        except ValueError:
            raise YieldError(f"model_offset.csv line {k}: garbled: {line!r}") from None
    worst = 0.0
    for temp in TEMPS:
        for code in range(CODES):
            if (code, temp) not in rows:
                raise YieldError(f"model_offset.csv has no code {code} at {temp:g} C")
            line = p.vos[temp] + p.ratio[temp] * p.step * (code - MID_CODE)
            worst = max(worst, abs(rows[(code, temp)] - line))
    if worst > tol:
        raise YieldError(f"model_offset.csv is {worst * 1e3:.4f} mV off the figures' line: not "
                         "the same run")
    return worst


# ---- cases ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Cases:
    """N dice: V_mm (V, shape N) and the DAC's unit mismatch d (shape N x 6: GROUP_NAMES)."""

    v_mm:   np.ndarray
    d:      np.ndarray

    def __post_init__(self):
        v, d = np.atleast_1d(np.asarray(self.v_mm, float)), np.asarray(self.d, float)
        if d.ndim == 1:
            d = d.reshape(1, -1)
        if d.shape != (v.size, len(GROUP_NAMES)):
            raise YieldError(f"d must be N x {len(GROUP_NAMES)}, got {d.shape} for N = {v.size}")
        object.__setattr__(self, "v_mm", v)
        object.__setattr__(self, "d", d)

    def __len__(self):
        return self.v_mm.size


def draw(p: Params, n: int, seed: int) -> Cases:
    """N cases of one seed: V_mm = sigma_pre z, d_g = sigma_u / sqrt(k_g) z_g. The standard
    normals depend only on n and seed, so records of one seed differ only by their sigmas."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise YieldError(f"n must be a positive integer, got {n!r}")
    rng = np.random.default_rng(seed)
    z_mm = rng.standard_normal(n)
    z_d = rng.standard_normal((n, len(GROUP_NAMES)))
    k = np.array(GROUPS + (1,), float)
    return Cases(v_mm=p.sigma_pre * z_mm, d=z_d * (p.sigma_u / np.sqrt(k)))


def dac_current(d: np.ndarray, codes=range(CODES)) -> np.ndarray:
    """D(c) = I_a - I_b in units of I_u, N x len(codes): each group k (1 + d) to trima when its
    bit is set, else to trimb; the constant unit (1 + d_c) to trimb."""
    d = np.atleast_2d(np.asarray(d, float))
    codes = np.asarray(list(codes), int)
    sign = np.array([[1 if (c >> (BITS - 1 - g)) & 1 else -1 for c in codes]
                     for g in range(BITS)], float)                  # 5 x len(codes), t4 first
    groups = np.array(GROUPS, float) * (1 + d[:, :BITS])            # N x 5
    return groups @ sign - (1 + d[:, BITS])[:, None]


def offsets(p: Params, cases: Cases, temp: float, codes=range(CODES)) -> np.ndarray:
    """V_os(c, T) = V_os0(T) + V_mm + r(T) (S / 2) D(c), N x len(codes) (V)."""
    return (p.vos[temp] + cases.v_mm[:, None]
            + p.ratio[temp] * (p.step / 2) * dac_current(cases.d, codes))


# ---- trim and residual ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Record:
    """The trim of every case."""

    code:       np.ndarray  # the search's code; for a refused case the end code nearer zero
    refused:    np.ndarray  # bool: the search refused (end codes of one sign: beyond the range)
    best:       np.ndarray  # the code of least |V_os(c, 27 C)| over all codes
    residual:   np.ndarray  # N x 3, V_os at the code at TEMPS (V)
    worst:      np.ndarray  # max |residual| over TEMPS (V)


def trim_cases(p: Params, cases: Cases) -> Record:
    """Each case trimmed by the production search on V_os(c, 27 C), the residual at its code at
    -40, 27 and 85 C. A case whose end codes read one sign (the search's TrimError) is refused:
    it fails whatever its residual, which is given at the end code nearer zero."""
    at_trim = offsets(p, cases, T_TRIM)
    n = len(cases)
    code = np.empty(n, int)
    refused = np.zeros(n, bool)
    for i in range(n):
        row = at_trim[i]
        try:
            code[i] = search(lambda c, row=row: float(row[c]), bits=BITS).code
        except TrimError as exc:
            o_lo, o_hi = row[0], row[-1]
            if not (np.sign(o_lo) == np.sign(o_hi) and o_lo != 0):
                raise YieldError(f"case {i}: the search failed inside the range: {exc}") from exc
            refused[i] = True
            code[i] = 0 if abs(o_lo) <= abs(o_hi) else CODES - 1
    best = np.argmin(np.abs(at_trim), axis=1)
    d_at = dac_current(cases.d, range(CODES))[np.arange(n), code]
    residual = np.stack([p.vos[t] + cases.v_mm + p.ratio[t] * (p.step / 2) * d_at
                         for t in TEMPS], axis=1)
    return Record(code=code, refused=refused, best=best, residual=residual,
                  worst=np.max(np.abs(residual), axis=1))


# ---- summary -------------------------------------------------------------------------------------
def _stats(x: np.ndarray) -> dict:
    """mean and sigma of x (signed), 99th and 99.9th percentile and largest of |x|."""
    if x.size == 0:
        return {"n": 0}
    a = np.abs(x)
    return {"n": int(x.size), "mean": float(np.mean(x)), "sigma": float(np.std(x)),
            "p99": float(np.percentile(a, 99)), "p999": float(np.percentile(a, 99.9)),
            "max": float(a.max())}


def summary(p: Params, cases: Cases, rec: Record, limit: float = LIMIT, worst_n: int = 10) -> dict:
    """The record's figures: yield, residual statistics over the trimmed cases, the end codes,
    the failures (every case over the limit or refused) and the worst_n worst by residual."""
    n = len(cases)
    over_t = np.abs(rec.residual) > limit                          # N x 3
    fail = over_t.any(axis=1) | rec.refused
    at_end = ~rec.refused & ((rec.code == 0) | (rec.code == CODES - 1))
    trimmed = ~rec.refused
    order = np.argsort(-rec.worst, kind="stable")[:worst_n]
    off_best = trimmed & (rec.code != rec.best)
    at_trim = rec.residual[:, TEMPS.index(T_TRIM)]
    best_27 = offsets(p, cases, T_TRIM)[np.arange(n), rec.best]
    extra = np.abs(at_trim) - np.abs(best_27)
    pre = offsets(p, cases, T_TRIM, [MID_CODE])[:, 0]              # pre-trim: code 16
    return {
        "n":          n,
        "passed":     int(n - fail.sum()),
        "yield":      float((n - fail.sum()) / n),
        "failed":     int(fail.sum()),
        "over_at":    {t: int(over_t[:, k].sum()) for k, t in enumerate(TEMPS)},
        "refused":    int(rec.refused.sum()),
        "at_end":     int(at_end.sum()),
        "trimmed":    int(trimmed.sum()),
        "stats":      {**{t: _stats(rec.residual[trimmed, k]) for k, t in enumerate(TEMPS)},
                       "worst": _stats(rec.worst[trimmed])},
        "pre":        _stats(pre),
        "off_best":   int(off_best.sum()),
        "off_best_failed": int((off_best & fail).sum()),
        "extra_max":  float(extra[off_best].max()) if off_best.any() else 0.0,
        "least_pre_failed": float(np.min(np.abs(pre[fail]))) if fail.any() else None,
        "worst_cases": [{"case": int(i), "v_mm": float(cases.v_mm[i]), "d": cases.d[i].tolist(),
                         "code": int(rec.code[i]), "best": int(rec.best[i]),
                         "refused": bool(rec.refused[i]),
                         "residual": rec.residual[i].tolist(), "worst": float(rec.worst[i]),
                         "fails": bool(fail[i])} for i in order],
    }
