# --------------------------------------------------------------------------------------------------
# post.py: the frame every bench post script shares
# --------------------------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

from .measure import MeasureError, check_log, own_offset, read_value

# ---- deck parameters -----------------------------------------------------------------------------
_SCALE = {"t": 1e12,  "g": 1e9,   "meg": 1e6,  "k": 1e3,   "m": 1e-3,
          "u": 1e-6,  "n": 1e-9,  "p": 1e-12,  "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix ("150p", "-20u", "1.55") as a float."""
    match = _NUMBER.fullmatch(str(text).strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    value = float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def param(name, default, log=None):
    """The deck parameter that signoff set as SIGNOFF_<NAME>, else the deck's default. With the
    run's log, the deck must have printed the same value as deck_<name>."""
    told = os.environ.get(f"SIGNOFF_{name.upper()}")
    value = float(default) if told is None else spice_number(told)
    if log is not None:
        ran = read_value(log, f"deck_{name}")
        if abs(ran - value) > 1e-9 * max(1.0, abs(value)):
            raise MeasureError(f"the deck ran at {name} = {ran:g}, the post expects {value:g}")
    return value


def own_offsets(log, figures, limit):
    """{printed name: V} of a sample's own offsets, each printed by the deck as NAME = number and
    then by the post as its figure name in mV; all 0 (and none printed) unless the deck ran
    with ownoff = 1. figures: {name in the log: figure name}."""
    ownoff = param("ownoff", 0, log)
    if ownoff not in (0, 1):
        raise MeasureError(f"ownoff is {ownoff:g}, not 0 or 1")
    if not ownoff:
        return {name: 0.0 for name in figures}
    offsets = {name: own_offset(log, name, limit) for name in figures}
    for name, figure in figures.items():
        print(f"{figure} = {offsets[name] * 1e3:.3f}")
    return offsets


# ---- the frame -----------------------------------------------------------------------------------
def run(bench, figures):
    """Check run.log in $SIGNOFF_DIR, then figures(folder, log); a MeasureError prints why and
    no figure, anything else is a crash."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    try:
        check_log(log)
        figures(folder, log)
    except MeasureError as error:
        print(f"{bench}: no figure: {error}")
