# --------------------------------------------------------------------------------------------------
# test_post.py: unit tests of the post frame and bench posts
# --------------------------------------------------------------------------------------------------
import importlib.util
import math

import pytest

from conftest import CASES, ROOT
from sapdrive import post
from sapdrive.measure import MeasureError


def _folder(tmp_path, monkeypatch, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figures_are_printed(tmp_path, monkeypatch, capsys):
    _folder(tmp_path, monkeypatch, (CASES / "log_clean.log").read_text())
    post.run("demo", lambda folder, log: print("x_mv = 1.0"))
    assert capsys.readouterr().out == "x_mv = 1.0\n"


def test_measure_error_gives_no_figure(tmp_path, monkeypatch, capsys):
    _folder(tmp_path, monkeypatch, (CASES / "log_clean.log").read_text())

    def figures(folder, log):
        raise MeasureError("the pin never moved")

    post.run("demo", figures)
    out = capsys.readouterr().out
    assert out == "demo: no figure: the pin never moved\n"
    assert " = " not in out


def test_fallback_log_gives_no_figure(tmp_path, monkeypatch, capsys):
    _folder(tmp_path, monkeypatch, (CASES / "log_op_fallback.log").read_text())
    post.run("demo", lambda folder, log: print("x_mv = 1.0"))
    out = capsys.readouterr().out
    assert out.startswith("demo: no figure:") and "x_mv" not in out


def test_missing_log_is_a_crash(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.run("demo", lambda folder, log: None)


# ---- deck parameters -----------------------------------------------------------------------------


@pytest.mark.parametrize("text, value", [("150p", 150e-12), ("1n", 1e-9), ("-20u", -20e-6),
                                         ("1.55", 1.55), ("1", 1.0), ("2MEG", 2e6), ("3e-3", 3e-3)])
def test_spice_number(text, value):
    assert post.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.5x", "150pF", "nan", "1e999"])
def test_spice_number_bad(text):
    with pytest.raises(MeasureError, match=r"not (a SPICE number|finite)"):
        post.spice_number(text)


def test_param_default_and_told(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VLO", raising=False)
    assert post.param("vlo", 0.3) == 0.3
    monkeypatch.setenv("SIGNOFF_VLO", "1.55")
    assert post.param("vlo", 0.3) == 1.55


def test_param_against_the_deck(monkeypatch):
    log = (CASES / "log_ownoff.log").read_text()
    monkeypatch.setenv("SIGNOFF_OWNOFF", "1")
    assert post.param("ownoff", 0, log) == 1
    monkeypatch.delenv("SIGNOFF_OWNOFF")
    with pytest.raises(MeasureError, match=r"the deck ran at ownoff = 1, the post expects 0"):
        post.param("ownoff", 0, log)
    with pytest.raises(MeasureError, match=r"'deck_cload' is not printed"):
        post.param("cload", 1e-9, log)


# ---- the settle and load posts on synthetic runs -------------------------------------------------


def _bench(name):
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines())}


def _settle_run(tmp_path, monkeypatch, log):
    folder = _folder(tmp_path, monkeypatch, log)
    (folder / "settle.dat").write_text((CASES / "settle_deck_own.txt").read_text())
    for name in ("CLOAD", "VLO", "VHI"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    return folder


def test_settle_post_own_offset(tmp_path, monkeypatch, capsys, mc):
    _settle_run(tmp_path, monkeypatch, (CASES / "log_ownoff.log").read_text())
    monkeypatch.setenv("SIGNOFF_OWNOFF", "1")
    post.run("settle", _bench("settle_post").figures)
    got = _figures(capsys.readouterr().out)
    assert got["own_lo_mv"] == pytest.approx(1e3 * mc.OWN_LO)
    assert got["own_hi_mv"] == pytest.approx(1e3 * mc.OWN_HI)
    span = mc.V_HI + mc.OWN_HI - mc.V_LO - mc.OWN_LO
    assert got["ts_us"] == pytest.approx(1e6 * mc.TAU_DECK * math.log(span / mc.BAND), abs=0.01)
    assert got["overshoot_mv"] == pytest.approx(0.0, abs=1e-3)
    # first order: 40 to 60 % of the swing takes tau ln(0.6 / 0.4), so C_L 0.2 span / that; the
    # crossings are interpolated on 0.25 us samples of a 2 us exponential: within 1 %
    islew = 1e6 * 1e-9 * 0.2 * span / (mc.TAU_DECK * math.log(1.5))      # the default 1 nF
    assert got["islew_rise_ua"] == pytest.approx(islew, rel=1e-2)
    assert got["islew_fall_ua"] == pytest.approx(islew, rel=1e-2)
    assert got["islew_ua"] == min(got["islew_rise_ua"], got["islew_fall_ua"])


def test_settle_post_offset_void_without_ownoff(tmp_path, monkeypatch, capsys):
    log = (CASES / "log_ownoff.log").read_text().replace("deck_ownoff = 1.0", "deck_ownoff = 0.0")
    _settle_run(tmp_path, monkeypatch, log)
    monkeypatch.delenv("SIGNOFF_OWNOFF", raising=False)
    post.run("settle", _bench("settle_post").figures)
    out = capsys.readouterr().out
    assert out.startswith("settle: no figure:") and "not within 5.000 mV of inp" in out
    assert "ts_us" not in out


def test_settle_post_own_offset_too_far(tmp_path, monkeypatch, capsys):
    _settle_run(tmp_path, monkeypatch, (CASES / "log_ownoff_far.log").read_text())
    monkeypatch.setenv("SIGNOFF_OWNOFF", "1")
    post.run("settle", _bench("settle_post").figures)
    out = capsys.readouterr().out
    assert out == "settle: no figure: own offset ownoff_hi is +31.000 mV, beyond +-25 mV: " \
                  "the pin does not follow its input\n"


# ---- the wake post with the sample's own offset (R17) --------------------------------------------


def _wake_run(tmp_path, monkeypatch, log, ownoff):
    folder = _folder(tmp_path, monkeypatch, log)
    (folder / "wake.dat").write_text((CASES / "wake_deck_own.txt").read_text())
    monkeypatch.setenv("SIGNOFF_VIN", "2.7")
    monkeypatch.setenv("SIGNOFF_OWNOFF", ownoff)
    post.run("wake", _bench("wake_post").figures)


def test_wake_post_own_offset(tmp_path, monkeypatch, capsys, mc):
    _wake_run(tmp_path, monkeypatch, (CASES / "log_wake_own.log").read_text(), "1")
    got = _figures(capsys.readouterr().out)
    assert got["own_in_mv"] == pytest.approx(1e3 * mc.OWN_IN)
    final = mc.V_IN_OWN + mc.OWN_IN
    twake = mc.WAKE_OWN_DELAY + mc.WAKE_OWN_TAU * math.log(final / mc.BAND)
    assert got["twake_us"] == pytest.approx(1e6 * twake, abs=1e-3)
    assert got["overshoot_mv"] == pytest.approx(0.0, abs=1e-3)


def test_wake_post_own_offset_missing(tmp_path, monkeypatch, capsys):
    _wake_run(tmp_path, monkeypatch, (CASES / "log_wake_own_missing.log").read_text(), "1")
    out = capsys.readouterr().out
    assert out == "wake: no figure: read_value: 'ownoff_in' is not printed in the log\n"


def test_wake_post_offset_void_without_ownoff(tmp_path, monkeypatch, capsys):
    log = (CASES / "log_wake_own.log").read_text().replace("deck_ownoff = 1.0", "deck_ownoff = 0.0")
    _wake_run(tmp_path, monkeypatch, log, "0")
    out = capsys.readouterr().out
    assert out.startswith("wake: no figure:") and "-7.000 mV off the input at" in out
    assert "twake_us" not in out


def test_wake_post_deck_ran_without_ownoff(tmp_path, monkeypatch, capsys):
    log = (CASES / "log_wake_own.log").read_text().replace("deck_ownoff = 1.0", "deck_ownoff = 0.0")
    _wake_run(tmp_path, monkeypatch, log, "1")
    assert capsys.readouterr().out == ("wake: no figure: the deck ran at ownoff = 0, "
                                       "the post expects 1\n")


@pytest.mark.parametrize("case, ripple, err", [("load_held.txt", 1.2, 1.5), ("load_cycle.txt", 120.0, 25.0)])
def test_load_post(tmp_path, monkeypatch, capsys, case, ripple, err):
    folder = _folder(tmp_path, monkeypatch, (CASES / "log_clean.log").read_text())
    (folder / "load.dat").write_text((CASES / case).read_text())
    post.run("load", _bench("load_post").figures)
    got = _figures(capsys.readouterr().out)
    assert got["ripple_mv"] == pytest.approx(ripple, abs=1e-4)
    assert got["err_mv"] == pytest.approx(err, abs=1e-4)


def test_load_post_no_data(tmp_path, monkeypatch, capsys):
    _folder(tmp_path, monkeypatch, (CASES / "log_clean.log").read_text())
    post.run("load", _bench("load_post").figures)
    assert capsys.readouterr().out.startswith("load: no figure: ")


# ---- trim_dac: the DAC alone over its 32 codes (generated cases) ---------------------------------
def _trim_dac_run(tmp_path, monkeypatch, to_a, vdd=3.3, b4=None):
    """trim_dac.dat of a DAC of 10 nA units that steers to_a(code) units to trima, the rest of 32
    to trimb."""
    folder = _folder(tmp_path, monkeypatch, (CASES / "log_clean.log").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    rows = []
    for code in range(32):
        ia, ib = 10e-9 * to_a(code), 10e-9 * (32 - to_a(code))
        level4 = vdd * ((code >> 4) & 1) if b4 is None else b4
        cols = [ia, ib, 0.86, level4, vdd * (code & 1)]
        rows.append("  ".join(f"{code:.6e} {v:.9e}" for v in cols))
    (folder / "trim_dac.dat").write_text("\n".join(rows) + "\n")
    return folder


def test_trim_dac_post_ideal(tmp_path, monkeypatch, capsys):
    _trim_dac_run(tmp_path, monkeypatch, lambda code: code)
    post.run("trim_dac", _bench("trim_dac_post").figures)
    got = _figures(capsys.readouterr().out)
    assert got["step_na"] == pytest.approx(20.0, abs=1e-3)
    assert got["unit_na"] == pytest.approx(10.0, abs=1e-3)
    assert got["step_units"] == pytest.approx(2.0, abs=1e-4)
    assert got["dnl_steps"] == pytest.approx(0.0, abs=1e-4)
    assert got["inl_steps"] == pytest.approx(0.0, abs=1e-4)
    assert got["mid_steps"] == pytest.approx(0.0, abs=1e-4)
    assert got["total_pct"] == pytest.approx(0.0, abs=1e-4)


def test_trim_dac_post_inverted_bit(tmp_path, monkeypatch, capsys):
    # bit 3's group steered the wrong way: code 7 to 8 falls by 7 steps
    _trim_dac_run(tmp_path, monkeypatch, lambda code: code ^ 8)
    post.run("trim_dac", _bench("trim_dac_post").figures)
    got = _figures(capsys.readouterr().out)
    assert got["dnl_steps"] > 1.0


def test_trim_dac_post_stuck_bit(tmp_path, monkeypatch, capsys):
    _trim_dac_run(tmp_path, monkeypatch, lambda code: code, b4=0.0)
    post.run("trim_dac", _bench("trim_dac_post").figures)
    assert capsys.readouterr().out == "trim_dac: no figure: the level of b4 does not follow the code\n"
