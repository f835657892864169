"""The production trim search.

The trim is a binary code (5 bits: 0..31) into a steered current DAC whose offset step is
about 1 mV. Whether a higher code raises or lowers the offset is not known in advance: the
search reads both end codes to find it, then binary-searches the monotone offset curve for
its sign change and keeps the code of the smaller |offset| of the two codes around it.
With 2 end reads and bits - 1 halvings it takes at most bits + 1 reads, never the same
code twice.

A reading that is missing or garbled stops the search with TrimError naming the code; a
search never guesses a code.
"""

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
    """Result of a trim search.

    code      the chosen code
    offset    the reading at that code (V)
    polarity  +1 if a higher code raises the offset, -1 if it lowers it
    readings  every reading taken, {code: offset in V}
    """

    code: int
    offset: float
    polarity: int
    readings: Dict[int, float] = field(default_factory=dict)


_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def parse_reading(value) -> float:
    """One offset reading as a finite float.

    Accepts an int or float (numpy scalars too) or a string holding exactly one decimal
    number with optional surrounding whitespace, as read from a log. Raises TrimError for
    None, an empty string, NaN or infinity, a bool, or anything else ("garbled").
    """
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


def _sign(x: float) -> int:
    return (x > 0) - (x < 0)


def search(read: Callable[[int], object], bits: int = 5) -> Trim:
    """Find the trim code of the smallest |offset|.

    read(code) gives the offset reading (V) at a code, as a number or a string; it goes
    through parse_reading. A reading that raises ValueError (e.g. MeasureError from the
    log check), is missing or is garbled raises TrimError naming the code. Raises
    TrimError too if both end codes read the same sign (the offset is outside the trim
    range) or both read zero (the DAC does nothing).
    """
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
