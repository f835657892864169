# --------------------------------------------------------------------------------------------------
# test_trim.py: unit tests of the production trim search
# --------------------------------------------------------------------------------------------------
# Synthetic 5-bit DAC curves, step near 1 mV; every search at most bits + 3 reads, no code twice.

import numpy as np
import pytest

from sapdrive.measure import MeasureError, check_log
from sapdrive.trim import Trim, TrimError, parse_reading, search

STEP = 1e-3


class Reader:
    """read(code) for the search, counting the calls."""

    def __init__(self, curve, override=None):
        self.curve = curve
        self.override = override or {}
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        if code in self.override:
            value = self.override[code]
            if callable(value):
                return value()
            return value
        return self.curve(code)


def linear(offset0, polarity=+1, step=STEP):
    """Offset of the untrimmed part offset0 plus the DAC: polarity step (code - 15.5)."""
    return lambda code: offset0 + polarity * step * (code - 15.5)


def check_counts(reader, result, bits=5):
    assert len(reader.calls) <= bits + 3
    assert len(reader.calls) == len(set(reader.calls)), "a code was read twice"
    assert set(result.readings) == set(reader.calls)
    assert 0 in result.readings and (1 << bits) - 1 in result.readings


# ---- parse_reading -------------------------------------------------------------------------------


@pytest.mark.parametrize(
    "raw, value",
    [
        (1.234e-3, 1.234e-3),
        (-2, -2.0),
        ("1.234000e-03", 1.234e-3),
        ("  -2.5E-3\n", -2.5e-3),
        ("+.5", 0.5),
        ("3.", 3.0),
        (np.float64(7e-4), 7e-4),
        (0, 0.0),
    ],
)
def test_parse_reading_good(raw, value):
    assert parse_reading(raw) == pytest.approx(value)


@pytest.mark.parametrize(
    "raw, message",
    [
        (None, r"missing reading \(None\)"),
        ("", r"missing reading \(empty string\)"),
        ("   ", r"missing reading \(empty string\)"),
        (float("nan"), r"not finite"),
        (float("inf"), r"not finite"),
        ("nan", r"garbled"),
        ("inf", r"garbled"),
        ("1.2e-3abc", r"garbled reading '1.2e-3abc'"),
        ("1.2e-3 4e-3", r"garbled"),
        ("voff = 1.2e-3", r"garbled"),
        ("1_000", r"garbled"),
        (True, r"garbled"),
        ([1e-3], r"garbled"),
        (1e-3 + 0j, r"garbled"),
        (object(), r"garbled"),
    ],
)
def test_parse_reading_bad(raw, message):
    with pytest.raises(TrimError, match=message):
        parse_reading(raw)


# ---- search --------------------------------------------------------------------------------------


def test_search_known_code():
    # offset 4.3 mV - 15.5 mV + 1 mV a code: zero at code 11.2, so code 11 (-0.2 mV) wins
    reader = Reader(linear(4.3e-3, +1))
    r = search(reader)
    assert isinstance(r, Trim)
    assert r.code == 11
    assert r.offset == pytest.approx(-0.2e-3)
    assert r.polarity == +1
    check_counts(reader, r)
    assert reader.calls[:2] == [0, 31]  # the ends first, for the polarity


def test_search_reversed_polarity():
    # a higher code lowers the offset: zero at code 19.8, so code 20 (-0.2 mV) wins
    reader = Reader(linear(4.3e-3, -1))
    r = search(reader)
    assert r.code == 20
    assert r.offset == pytest.approx(-0.2e-3)
    assert r.polarity == -1
    check_counts(reader, r)


def test_search_string_readings():
    curve = linear(-6.8e-3, +1)
    reader = Reader(lambda c: f"{curve(c):.6e}")
    r = search(reader)
    assert r.code == 22  # zero at 22.3
    assert r.readings[r.code] == pytest.approx(curve(22))
    check_counts(reader, r)


@pytest.mark.parametrize("bits", [3, 4, 5, 6])
@pytest.mark.parametrize("polarity", [+1, -1])
def test_search_matches_brute_force(bits, polarity):
    """Every trimmable offset, on a DAC with gain error and a bowed (still monotone) curve:
    the search finds the code of the least |offset| over all codes."""
    n = 1 << bits
    centre = (n - 1) / 2

    def dac(code):
        u = (code - centre) / centre
        return polarity * 0.93 * STEP * (code - centre) * (1 + 0.08 * u * u)

    span = abs(dac(n - 1) - dac(0)) / 2
    reads = []
    for offset0 in np.arange(-span + 0.1e-3, span - 0.1e-3, 0.137e-3):
        curve = lambda c, o=offset0: o + dac(c)
        reader = Reader(curve)
        r = search(reader, bits=bits)
        best = min(range(n), key=lambda c: abs(curve(c)))
        assert abs(curve(r.code)) == pytest.approx(abs(curve(best)), abs=1e-15), offset0
        assert r.polarity == polarity
        check_counts(reader, r, bits)
        reads.append(len(reader.calls))
    assert max(reads) <= bits + 3


def test_search_exact_zero_at_an_end():
    reader = Reader(lambda c: STEP * c)
    r = search(reader)
    assert (r.code, r.offset, r.polarity) == (0, 0.0, +1)
    check_counts(reader, r)


def test_search_exact_zero_inside():
    reader = Reader(lambda c: STEP * (c - 15))
    r = search(reader)
    assert (r.code, r.offset) == (15, 0.0)
    check_counts(reader, r)


def test_search_offset_outside_range():
    reader = Reader(lambda c: 20e-3 + STEP * c)
    with pytest.raises(TrimError, match=r"outside the trim range: code 0 reads \+20.0000 mV and code 31 reads \+51.0000 mV"):
        search(reader)
    assert reader.calls == [0, 31]


def test_search_offset_outside_range_negative():
    reader = Reader(lambda c: -20e-3 + STEP * (c - 15.5) * -1)
    with pytest.raises(TrimError, match=r"code 0 reads -4.5000 mV and code 31 reads -35.5000 mV, the same sign"):
        search(reader)


def test_search_dac_does_nothing():
    with pytest.raises(TrimError, match=r"both read 0 V"):
        search(Reader(lambda c: 0.0))


def test_search_missing_reading():
    reader = Reader(linear(4.3e-3), override={15: None})
    with pytest.raises(TrimError, match=r"^code 15: missing reading \(None\)"):
        search(reader)


def test_search_garbled_reading():
    reader = Reader(linear(4.3e-3), override={15: "1.2e-3abc"})
    with pytest.raises(TrimError, match=r"^code 15: garbled reading '1.2e-3abc'"):
        search(reader)


def test_search_missing_end_reading():
    reader = Reader(linear(4.3e-3), override={31: ""})
    with pytest.raises(TrimError, match=r"^code 31: missing reading \(empty string\)"):
        search(reader)


def test_search_garbled_late_reading():
    # the garble at the last halving step (code 11 for this curve) still stops the search
    reader = Reader(linear(4.3e-3), override={11: "nan"})
    with pytest.raises(TrimError, match=r"^code 11: garbled"):
        search(reader)


def test_search_void_reading_from_log(cases):
    """A reading whose ngspice log holds the transient-op fallback (finding R7) stops the
    search, naming the code."""
    log = (cases / "log_op_fallback.log").read_text()

    def void():
        check_log(log)
        return 1.45231

    reader = Reader(linear(4.3e-3), override={15: void})
    with pytest.raises(TrimError, match=r"^code 15: no reading: .*Transient op") as info:
        search(reader)
    assert isinstance(info.value.__cause__, MeasureError)


@pytest.mark.parametrize("bits", [0, -1, 2.5, True, "5"])
def test_search_bad_bits(bits):
    with pytest.raises(TrimError, match=r"bits must be a positive integer"):
        search(Reader(linear(0.0)), bits=bits)


def test_search_read_count_worst_case():
    """The read count over every crossing position of a 5-bit DAC: ends plus 5 halvings at
    most (bits + 2 <= bits + 3)."""
    counts = []
    for k in range(-1, 33):
        reader = Reader(lambda c, k=k: STEP * (c - k - 0.4))
        try:
            r = search(reader)
        except TrimError:
            assert k in (-1, 31, 32)  # crossing beyond an end
            continue
        check_counts(reader, r)
        assert r.code in (k, k + 1)
        counts.append(len(reader.calls))
    assert max(counts) <= 5 + 2
