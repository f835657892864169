# --------------------------------------------------------------------------------------------------
# trim.py: the production trim search over the 5-bit DAC
# --------------------------------------------------------------------------------------------------
# Both end codes for the polarity, then halving: at most bits + 2 reads, never a code twice.
# A missing or garbled reading raises TrimError naming the code; no code is guessed.

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Callable, Dict

__all__ = ["TrimError", "Trim", "parse_reading", "search"]


class TrimError(ValueError):
    """The trim search cannot pick a code."""


@dataclass(frozen=True)
class Trim:
    """Result of a trim search."""

    code:      int                                                  # the chosen code
    offset:    float                                                # its reading, V
    polarity:  int                                                  # +1: a higher code raises it
    readings:  Dict[int, float] = field(default_factory=dict)       # every reading, {code: V}


# ---- readings ------------------------------------------------------------------------------------
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def parse_reading(value) -> float:
    """One reading as a finite float: a number, or a string of exactly one decimal number.
    Raises TrimError for None, "", NaN, infinity, a bool or anything else ("garbled")."""
    if value is None:
        raise TrimError("missing reading (None)")
    if isinstance(value, bool):
        raise TrimError(f"garbled reading {value!r}: a bool is not an offset")
    if isinstance(value, (bytes, bytearray)):
        try:
            value = value.decode("ascii")
        except UnicodeDecodeError:
            raise TrimError(f"garbled reading {value!r}") from None
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise TrimError("missing reading (empty string)")
        if not _NUMBER.fullmatch(text):
            raise TrimError(f"garbled reading {value!r}: not one number")
        number = float(text)
    else:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"garbled reading {value!r} of type {type(value).__name__}") from None
        if hasattr(value, "__len__"):
            raise TrimError(f"garbled reading {value!r}: not one number")
    if not math.isfinite(number):
        raise TrimError(f"garbled reading {value!r}: not finite")
    return number


# ---- search --------------------------------------------------------------------------------------
def _sign(x: float) -> int:
    return (x > 0) - (x < 0)


def search(read: Callable[[int], object], bits: int = 5) -> Trim:
    """The code of the smallest |offset|; read(code) gives the reading (V). Raises TrimError
    naming the code for a failed, missing or garbled reading, and for end codes of one sign
    (outside the range) or both zero (the DAC does nothing)."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise TrimError(f"bits must be a positive integer, got {bits!r}")
    readings: Dict[int, float] = {}

    def take(code: int) -> float:
        if code in readings:
            return readings[code]
        try:
            raw = read(code)
        except ValueError as exc:  # MeasureError, TrimError and the like from the bench
            raise TrimError(f"code {code}: no reading: {exc}") from exc
        try:
            value = parse_reading(raw)
        except TrimError as exc:
            raise TrimError(f"code {code}: {exc}") from None
        readings[code] = value
        return value

    lo, hi = 0, (1 << bits) - 1
    o_lo, o_hi = take(lo), take(hi)
    if o_lo == 0 and o_hi == 0:
        raise TrimError(
            f"code {lo} and code {hi} both read 0 V: the DAC does not move the offset"
        )
    if _sign(o_lo) == _sign(o_hi):
        raise TrimError(
            f"offset outside the trim range: code {lo} reads {o_lo * 1e3:+.4f} mV and code "
            f"{hi} reads {o_hi * 1e3:+.4f} mV, the same sign"
        )
    polarity = 1 if o_hi > o_lo else -1
    for code, value in ((lo, o_lo), (hi, o_hi)):
        if value == 0:
            return Trim(code=code, offset=value, polarity=polarity, readings=dict(readings))

    # Invariant: the reading at lo has the sign of o_lo, the one at hi the other sign.
    s_lo = _sign(o_lo)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        o_mid = take(mid)
        if o_mid == 0:
            return Trim(code=mid, offset=o_mid, polarity=polarity, readings=dict(readings))
        if _sign(o_mid) == s_lo:
            lo = mid
        else:
            hi = mid
    best = lo if abs(readings[lo]) <= abs(readings[hi]) else hi
    return Trim(code=best, offset=readings[best], polarity=polarity, readings=dict(readings))
