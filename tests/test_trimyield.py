# --------------------------------------------------------------------------------------------------
# test_trimyield.py: unit tests of the trim-yield Monte Carlo, known answers on small cases
# --------------------------------------------------------------------------------------------------
# Step 1 mV a code unless named; cases built by hand (Cases) or drawn with a fixed seed.

import importlib.util
import math

import numpy as np
import pytest

from sapdrive import trimyield as ty

STEP = 1e-3
ZERO_D = np.zeros(len(ty.GROUP_NAMES))

# the figures of a model bench run (tt, 2026-12-24 16:28 UTC), as its command log prints them
LOG = """\
model: ngspice took 36.2 s, the model 0.4 s
error_pct = 0.755761
trim_step_mv = 1.79672
trim_range_mv = 55.6984
trim_polarity = 1
trim_fit_mv = 0.807587
step_cold_pct = -16.3138
step_hot_pct = 13.937
vos_mv = -0.863048
vos_cold_mv = -0.780985
vos_hot_mv = -0.981813
iu_na = 11.5835
trim_code_model = 16
"""


def params(step=STEP, cold=1.0, hot=1.0, vos=(0.0, 0.0, 0.0), sigma_pre=0.0, sigma_u=0.0):
    return ty.Params(step=step, ratio={-40.0: cold, 27.0: 1.0, 85.0: hot},
                     vos=dict(zip(ty.TEMPS, vos)), i_u=10e-9, sigma_pre=sigma_pre,
                     sigma_u=sigma_u)


def one(v_mm, d=ZERO_D):
    return ty.Cases(v_mm=np.array([v_mm]), d=np.array([d]))


def load_driver():
    path = ty.__file__.replace("sapdrive/trimyield.py", "benches/trimyield.py")
    spec = importlib.util.spec_from_file_location("trimyield_driver", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- constants -----------------------------------------------------------------------------------
def test_unit_mismatch_constant():
    # 8.2 mV um / sqrt(0.5 um x 20 um) = 2.593 mV; / (1.3 x 25.865 mV) = 7.71 %
    assert ty.SIGMA_VT_U == pytest.approx(8.2e-3 / math.sqrt(10), rel=1e-12)
    assert ty.U_T == pytest.approx(25.865e-3, abs=2e-6)
    assert ty.SIGMA_U == pytest.approx(0.07712, abs=2e-5)


# ---- the DAC -------------------------------------------------------------------------------------
def test_dac_without_mismatch():
    assert np.array_equal(ty.dac_current(ZERO_D)[0], 2 * np.arange(32) - 32.0)


def test_dac_msb_one_unit_heavy():
    # group 16 carries 17 units: D rises by 1 where t4 is set, falls by 1 elsewhere
    d = ZERO_D.copy()
    d[0] = 1 / 16
    codes = np.arange(32)
    expected = 2 * codes - 32.0 + np.where(codes >= 16, 1.0, -1.0)
    assert ty.dac_current(d)[0] == pytest.approx(expected, abs=1e-12)


def test_dac_constant_unit():
    d = ZERO_D.copy()
    d[5] = 0.5                                   # the constant unit sinks 1.5 I_u from trimb
    assert ty.dac_current(d)[0] == pytest.approx(2 * np.arange(32) - 32.5, abs=1e-12)


# ---- trim and residual ---------------------------------------------------------------------------
def test_zero_offset_code_16_residual_is_drift():
    p = params(vos=(0.4e-3, 0.0, -0.7e-3), cold=0.8, hot=1.2)
    rec = ty.trim_cases(p, one(0.0))
    assert rec.code[0] == 16 and not rec.refused[0]
    assert rec.residual[0] == pytest.approx([0.4e-3, 0.0, -0.7e-3], abs=1e-15)
    assert rec.worst[0] == pytest.approx(0.7e-3)


@pytest.mark.parametrize("polarity", [+1, -1])
@pytest.mark.parametrize("k", [-15, -7, -1, 1, 3, 9, 15])
def test_offset_of_k_steps(k, polarity):
    # V_mm = k steps: code 16 - k (polarity +1) or 16 + k (-1); no residual at 27 C, and at
    # -40 C the correction's 20 % shortfall: k (1 - 0.8) steps
    p = params(step=polarity * STEP, cold=0.8, hot=1.1)
    rec = ty.trim_cases(p, one(k * STEP))
    assert rec.code[0] == 16 - polarity * k
    assert rec.residual[0][1] == pytest.approx(0.0, abs=1e-15)
    assert rec.residual[0][0] == pytest.approx(0.2 * k * STEP, rel=1e-9)
    assert rec.residual[0][2] == pytest.approx(-0.1 * k * STEP, rel=1e-9)


def test_offset_of_16_steps_ends_at_code_0():
    p = params()
    cases = one(16 * STEP)
    rec = ty.trim_cases(p, cases)
    assert rec.code[0] == 0 and not rec.refused[0]
    s = ty.summary(p, cases, rec)
    assert (s["at_end"], s["refused"], s["failed"]) == (1, 0, 0)


@pytest.mark.parametrize("polarity", [+1, -1])
@pytest.mark.parametrize("v_mm, end_plus", [(40e-3, 0), (-40e-3, 31)])
def test_far_beyond_range(v_mm, end_plus, polarity):
    # 40 mV against a range of -16..+15 steps: refused, code at the end nearer zero (code 0
    # corrects 16 steps, code 31 15), fails
    p = params(step=polarity * STEP)
    cases = one(v_mm)
    rec = ty.trim_cases(p, cases)
    assert rec.refused[0]
    assert rec.code[0] == (end_plus if polarity > 0 else 31 - end_plus)
    left = 40 - (16 if rec.code[0] == 0 else 15)
    assert abs(rec.residual[0][1]) == pytest.approx(left * STEP, rel=1e-9)
    s = ty.summary(p, cases, rec)
    assert (s["refused"], s["failed"], s["passed"], s["yield"]) == (1, 1, 0, 0.0)
    assert s["trimmed"] == 0 and s["stats"]["worst"] == {"n": 0}
    assert s["worst_cases"][0]["refused"] and s["worst_cases"][0]["fails"]


def test_refused_case_fails_even_within_limit():
    # 16.6 steps: code 0 would leave 0.6 mV, but the search refuses, so the case fails
    p = params()
    cases = one(16.6 * STEP)
    rec = ty.trim_cases(p, cases)
    assert rec.refused[0] and rec.worst[0] == pytest.approx(0.6e-3)
    assert ty.summary(p, cases, rec)["failed"] == 1


def test_summary_counts_failures():
    # 10 steps with the cold step at half: 5 mV at -40 C fails; 0 and 2 steps pass
    p = params(cold=0.5)
    cases = ty.Cases(v_mm=np.array([0.0, 10 * STEP, 2 * STEP]), d=np.zeros((3, 6)))
    rec = ty.trim_cases(p, cases)
    s = ty.summary(p, cases, rec, worst_n=2)
    assert (s["n"], s["passed"], s["failed"]) == (3, 2, 1)
    assert s["yield"] == pytest.approx(2 / 3)
    assert s["over_at"] == {-40.0: 1, 27.0: 0, 85.0: 0}
    assert [c["case"] for c in s["worst_cases"]] == [1, 2]
    assert s["worst_cases"][0]["residual"][0] == pytest.approx(5e-3)
    assert s["least_pre_failed"] == pytest.approx(10 * STEP)
    assert s["stats"][27.0]["max"] == pytest.approx(0.0, abs=1e-15)


def test_search_finds_best_code_without_dac_mismatch():
    p = params(step=-STEP, vos=(0.0, 0.3e-3, 0.0))
    cases = ty.Cases(v_mm=np.linspace(-14.9e-3, 14.9e-3, 301), d=np.zeros((301, 6)))
    rec = ty.trim_cases(p, cases)
    at = ty.offsets(p, cases, 27.0)
    rows = np.arange(301)
    assert np.abs(at[rows, rec.code]) == pytest.approx(np.abs(at[rows, rec.best]), abs=1e-15)
    assert np.all(np.abs(rec.residual[:, 1]) <= STEP / 2 + 1e-15)


def test_non_monotone_dac_misleads_the_search():
    # group 16 at 12.16 units (d = -0.24): below code 16 V_os = V_mm + (c - 14.08) mV, from 16 up
    # V_mm + (c - 17.92) mV. V_mm = -0.99 mV: code 15 reads -0.07 mV, but the search, halving on
    # signs from code 15 (negative) upwards, ends at code 19 (+0.09 mV)
    d = ZERO_D.copy()
    d[0] = -0.24
    p = params()
    cases = one(-0.99e-3, d)
    rec = ty.trim_cases(p, cases)
    assert (rec.code[0], rec.best[0]) == (19, 15)
    assert rec.residual[0][1] == pytest.approx(0.09e-3, abs=1e-12)
    s = ty.summary(p, cases, rec)
    assert (s["off_best"], s["off_best_failed"]) == (1, 0)
    assert s["extra_max"] == pytest.approx(0.02e-3, abs=1e-12)


# ---- draws ---------------------------------------------------------------------------------------
def test_draw_fixed_seed_and_sigmas():
    p = params(sigma_pre=4e-3, sigma_u=0.08)
    a, b = ty.draw(p, 20000, seed=7), ty.draw(p, 20000, seed=7)
    assert np.array_equal(a.v_mm, b.v_mm) and np.array_equal(a.d, b.d)
    assert np.std(a.v_mm) == pytest.approx(4e-3, rel=0.03)
    k = np.array(ty.GROUPS + (1,), float)
    assert np.std(a.d, axis=0) == pytest.approx(0.08 / np.sqrt(k), rel=0.03)
    # one seed, a larger sigma: the same dice scaled
    c = ty.draw(params(sigma_pre=6e-3, sigma_u=0.08), 20000, seed=7)
    assert c.v_mm == pytest.approx(1.5 * a.v_mm) and np.array_equal(c.d, a.d)


@pytest.mark.parametrize("n", [0, -3, 2.5, True])
def test_draw_bad_n(n):
    with pytest.raises(ty.YieldError, match="positive integer"):
        ty.draw(params(), n, seed=1)


# ---- the model bench's figures -------------------------------------------------------------------
def test_params_from_log():
    p = ty.params_from_figures(ty.read_figures(LOG))
    assert p.step == pytest.approx(1.79672e-3)
    assert p.ratio[-40.0] == pytest.approx(0.836862) and p.ratio[85.0] == pytest.approx(1.13937)
    assert p.vos == pytest.approx({-40.0: -0.780985e-3, 27.0: -0.863048e-3, 85.0: -0.981813e-3})
    assert p.i_u == pytest.approx(11.5835e-9)
    assert p.sigma_pre == ty.SIGMA_PRE and p.sigma_u == ty.SIGMA_U


def test_params_reversed_polarity():
    text = LOG.replace("trim_polarity = 1", "trim_polarity = -1")
    p = ty.params_from_figures(ty.read_figures(text))
    assert p.step == pytest.approx(-1.79672e-3)


@pytest.mark.parametrize("name", ["trim_step_mv", "step_hot_pct", "vos_cold_mv", "iu_na"])
def test_params_missing_figure(name):
    text = "\n".join(l for l in LOG.splitlines() if not l.startswith(name))
    with pytest.raises(ty.YieldError, match=f"printed no {name}"):
        ty.params_from_figures(ty.read_figures(text))


@pytest.mark.parametrize("old, new, message", [
    ("vos_mv = -0.863048", "vos_mv = nan", r"garbled figures: vos_mv"),
    ("vos_mv = -0.863048", "vos_mv = -0.86abc", r"garbled figures: vos_mv"),
    ("trim_polarity = 1", "trim_polarity = 0", r"not \+1 or -1"),
    ("trim_step_mv = 1.79672", "trim_step_mv = 0", r"does not move"),
    ("trim_range_mv = 55.6984", "trim_range_mv = 40", r"is not 31 trim_step_mv"),
    ("step_cold_pct = -16.3138", "step_cold_pct = -120", r"changes sign"),
])
def test_params_bad_figure(old, new, message):
    with pytest.raises(ty.YieldError, match=message):
        ty.params_from_figures(ty.read_figures(LOG.replace(old, new)))


def csv_of(p):
    lines = ["code,temp_c,offset_mv"]
    for t in ty.TEMPS:
        lines += [f"{c},{t:g},{1e3 * (p.vos[t] + p.ratio[t] * p.step * (c - 16)):.5f}"
                  for c in range(32)]
    return "\n".join(lines) + "\n"


def test_check_csv():
    p = ty.params_from_figures(ty.read_figures(LOG))
    assert ty.check_csv(p, csv_of(p)) < 2e-6
    good = csv_of(p).splitlines()
    code, temp, value = good[6].split(",")                  # code 5 at 27 C, 0.01 mV off
    good[6] = f"{code},{temp},{float(value) + 0.01:.5f}"
    text = "\n".join(good)
    with pytest.raises(ty.YieldError, match="not the same run"):
        ty.check_csv(p, text)
    with pytest.raises(ty.YieldError, match="no code 31 at 85 C"):
        ty.check_csv(p, csv_of(p).strip().rsplit("\n", 1)[0])
    with pytest.raises(ty.YieldError, match="line 35: garbled"):
        ty.check_csv(p, csv_of(p).replace("\n1,27,", "\n1;27,", 1))


# ---- the driver ----------------------------------------------------------------------------------
def test_driver_record(tmp_path):
    p = ty.params_from_figures(ty.read_figures(LOG))
    (tmp_path / "command.log").write_text(LOG)
    (tmp_path / "model_offset.csv").write_text(csv_of(p))
    doc = tmp_path / "trim-yield.md"
    rc = load_driver().main(["--n", "300", "--from-run", str(tmp_path), "--doc", str(doc)])
    text = doc.read_text()
    assert rc == 0
    assert text.startswith("# Trim yield from the model\n\n"
                           "Generated by `python3 benches/trimyield.py`")
    assert "## Record 1" in text and "## Record 2: 1.5 times" in text
    assert "| 300 |" in text and "model bench not run" in text


def test_driver_no_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text("model: no figures: the deck's supply is 3.0 V\n")
    doc = tmp_path / "trim-yield.md"
    rc = load_driver().main(["--n", "10", "--from-run", str(tmp_path), "--doc", str(doc)])
    assert rc == 1
    text = doc.read_text()
    assert "No record" in text and "printed no trim_step_mv" in text
    assert "model: no figures: the deck's supply is 3.0 V" in text


def test_driver_no_log_fails(tmp_path):
    doc = tmp_path / "trim-yield.md"
    rc = load_driver().main(["--n", "10", "--from-run", str(tmp_path), "--doc", str(doc)])
    assert rc == 1 and "No record" in doc.read_text()
