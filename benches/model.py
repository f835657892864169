# --------------------------------------------------------------------------------------------------
# model.py: command bench, the model's parameters from block runs, the model against transistors
# --------------------------------------------------------------------------------------------------
# One corner, one die. blocks.sp (one ngspice process, one core and one DAC): the output stage's
# static transfer along both edges (pin held), G_m(f) at rest and the open loop's input noise, at
# the corner's temperature; the trim's offsets and currents at -40, 27 and 85 C. ramp_r.sp,
# ramp_f.sp (issue 13): the transfer at pin rates r > 0, the input held and the pin driven by a
# ramp at r through the static transfer's errors, its current read along the ramp. step_1n.sp,
# step_150p.sp, noise.sp: the macro's own steps and output noise, as the settle bench. The model
# (sapdrive/model.py) takes only the block runs; error_pct compares its 1 nF settling time with the
# transistors' (row model_settle).

from __future__ import annotations

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapdrive import measure, model, ngspice  # noqa: E402
from sapdrive.measure import MeasureError  # noqa: E402
from sapdrive.ngspice import once  # noqa: E402

# ---- conditions ----------------------------------------------------------------------------------
V_LO, V_HI      = 0.3, 2.7              # V, the settle rows' step
V_REST          = 1.65                  # V, G_m, trim and noise level
LOADS           = (1e-9, 150e-12)       # F, the settle rows' loads
BAND            = 3e-3                  # V, settling band
T_EDGE, T_WIN   = 5e-6, 60e-6           # s, as benches/settle.sp
T_TRIM          = 27.0                  # C
TEMPS           = (27.0, -40.0, 85.0)   # C, trim block runs
I_TEST          = 20e-9                 # A, test current into trima, trimb: about 2 units
CHECK_CODES     = (0, 8, 16, 24, 31)    # the transistors' offsets against the model's line
NOISE_BAND      = (1.0, 10e6)           # Hz, integrated noise
NOISE_LOAD      = 150e-12               # F
MIN_VBN_SHIFT   = 1e-3                  # V, the bias diode must move between temperatures
# errors of the transfer (mV): dense about rest, out to the full step
ERRORS_MV = (-20, -10, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 6, 8, 10, 13, 16, 20, 25, 30, 40, 50,
             65, 80, 100, 130, 160, 200, 300, 500, 800, 1200, 1600, 2000, 2400)
# the transfer at pin rates (issue 13): ramps at these rates, each from the held pin's operating
# point E_LEAD (at most T_LEAD of ramp) beyond the errors it gives, so that its start stays off the
# table; a ramp lasts at most T_RAMP, so the slow ones give the errors near rest only and their
# rows are linear in r from their neighbours above that. The boost pulses along a ramp, so the
# current at an error is its mean over e +- max(AVG_MIN, AVG_FRAC e)
RATES_V_PER_US  = (0.01, 0.03, 0.1, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)  # V/us; r = 0: the held pin
E_LEAD          = 0.2                   # V
T_LEAD          = 2e-6                  # s
T_RAMP          = 30e-6                 # s
AVG_FRAC        = 0.35                  # of the error
AVG_MIN         = 10e-3                 # V
RAMP_POINTS     = 2000                  # time steps along a ramp
E_MID           = 1.2                   # V, the error at mid step: the model's slew rate there
# the pair devices: by the names that layout/merge_units.py gives the extracted units, or by the
# schematic's (--schematic: the netlist holds sapdrive_input)
PAIRS = {"extracted": ("xn_ibn_inp_trima_10_2p5.msky130_fd_pr__nfet_g5v0d10v5",
                       "xn_ibn_fb_trimb_10_2p5.msky130_fd_pr__nfet_g5v0d10v5",
                       "xp_ibp_inp_nb_7p5_5.msky130_fd_pr__pfet_g5v0d10v5",
                       "xp_ibp_fb_na_7p5_5.msky130_fd_pr__pfet_g5v0d10v5"),
         "schematic": ("xin.xmn1.msky130_fd_pr__nfet_g5v0d10v5",
                       "xin.xmn2.msky130_fd_pr__nfet_g5v0d10v5",
                       "xin.xmp1.msky130_fd_pr__pfet_g5v0d10v5",
                       "xin.xmp2.msky130_fd_pr__pfet_g5v0d10v5")}

SUPPLIES = """\
Vdd    vdd   0      {vdd}
Vss    vss   0      0
Vbias  vb    0      {vdd}
Bib    vb    ibias  I=1u*(1-exp(-max(v(vb)-v(ibias),0)/0.05))
Ven    en    0      {vdd}
Vt4    t4    0      {vdd}
Vt3    t3    0      0
Vt2    t2    0      0
Vt1    t1    0      0
Vt0    t0    0      0
"""


# ---- decks ---------------------------------------------------------------------------------------
def code_lines(code: int) -> list[str]:
    return [f"alter vt{b} dc = {'$vdval' if (code >> b) & 1 else 0}" for b in range(4, -1, -1)]


def blocks_deck(header: Path, netlist: Path, t_corner: float) -> tuple[str, list[float]]:
    """Block runs on one core and one DAC: the transfer, G_m(f) and the noise at the corner's
    temperature, the trim at -40, 27 and 85 C; returns the deck and each analysis' temperature."""
    drawn = "schematic" if ".subckt sapdrive_input" in netlist.read_text().lower() else "extracted"
    tails = " + ".join(f"abs(@m.xcore.{p}[id])" for p in PAIRS[drawn])
    lines = [
        "* model: block runs of sapdrive at one corner",
        f".include {header}",
        f".include {netlist}",
        SUPPLIES,
        "* core and DAC with ammeters on trima, trimb; test sinks; fb to out at DC (Lbrk)",
        f"Vin    inp   0      DC {V_REST} AC 0",
        "Xcore  vdd vss ibias inp fb out en vbt ta tb  sapdrive_core",
        "Xtrim  vdd vss vbt t4 t3 t2 t1 t0 da db       sapdrive_trim",
        "Vta    ta    da     0",
        "Vtb    tb    db     0",
        "Ita    ta    0      DC 0",
        "Itb    tb    0      DC 0",
        "Lbrk   out   fb     1G",
        "Cinj   fb    src    1G",
        f"Vsrc   src   0      DC {V_REST} AC 0",
        "* the pin held through Rpin (1 mOhm), or free (1 TOhm) with its load",
        f"Vpin   hold  0      DC {V_REST} AC 0",
        "Rpin   out   hold   1m",
        f"Cl     out   0      {NOISE_LOAD:g}",
        ".option reltol=1e-5",
        ".control",
        f"option temp={t_corner:g}",
        "op",
        "let vd = v(vdd)",
        "print vd",
        "set vdval = $&vd",
    ]
    temps = [t_corner]
    # transfer: pin held at v, inp at the edge's end; e > 0 before the pin arrives
    for edge, v_in, sign in (("r", V_HI, 1), ("f", V_LO, -1)):
        lines.append(f"alter vin dc = {v_in}")
        for k, e_mv in enumerate(ERRORS_MV):
            v = v_in - sign * e_mv * 1e-3
            lines += [f"alter vpin dc = {v:.6f}", "op",
                      f"let i_{edge}{k:02d} = i(vpin)", f"print i_{edge}{k:02d}",
                      f"let t_{edge}{k:02d} = {tails}", f"print t_{edge}{k:02d}"]
            temps.append(t_corner)
        lines.append("destroy all")
    # G_m(f): pin held at rest level, fb at AC ground, 1 V AC at inp
    lines += [f"alter vin dc = {V_REST}", "alter @vin[acmag] = 1", f"alter vpin dc = {V_REST}",
              "ac dec 20 1k 100meg", "wrdata gm i(vpin)", "alter @vin[acmag] = 0", "destroy all"]
    temps.append(t_corner)
    # trim at each temperature: the pin free (unity feedback at DC), no load current
    lines.append("alter rpin = 1e12")
    for temp in TEMPS:
        tag = f"{'m' if temp < 0 else ''}{abs(temp):g}"
        lines.append(f"option temp={temp:g}")
        codes = CHECK_CODES if temp == T_TRIM else (0, 16, 31)
        for code in codes:
            lines += code_lines(code) + ["op",
                      f"let o_{tag}_c{code:02d} = v(out) - v(inp)", f"print o_{tag}_c{code:02d}",
                      f"let ia_{tag}_c{code:02d} = i(vta)", f"print ia_{tag}_c{code:02d}",
                      f"let ib_{tag}_c{code:02d} = i(vtb)", f"print ib_{tag}_c{code:02d}"]
            temps.append(temp)
            if code == 16:
                lines += [f"let vbn_{tag} = v(xcore.vbn)", f"print vbn_{tag}"]
        lines += code_lines(16)
        for name in ("ita", "itb"):
            lines += [f"alter {name} dc = {I_TEST:g}", "op",
                      f"let o_{tag}_{name} = v(out) - v(inp)", f"print o_{tag}_{name}",
                      f"alter {name} dc = 0"]
            temps.append(temp)
        lines.append("destroy all")
    # open loop's input-referred noise at rest, the pin free with its load
    lines += [f"option temp={t_corner:g}", "alter @vsrc[acmag] = 1",
              f"noise v(out) vsrc dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot noise1", "wrdata noise_open inoise_spectrum", ".endc", ".end", ""]
    temps.append(t_corner)
    return "\n".join(lines), temps


def macro_deck(header: Path, netlist: Path, macro: Path, title: str, body: list[str]) -> str:
    return "\n".join([f"* model: {title}", f".include {header}", f".include {netlist}",
                      f".include {macro}", SUPPLIES,
                      "Xdut   vdd vss ibias inp out en t4 t3 t2 t1 t0  sapdrive", *body, ""])


def step_deck(header, netlist, macro, c_load: float, name: str) -> str:
    """The settle bench's step (benches/settle.sp): 20 ns edges through 1 kOhm, code 16."""
    t1, t2 = T_EDGE + T_WIN, T_EDGE + 2 * T_WIN
    return macro_deck(header, netlist, macro, f"the transistors' step into {c_load:g} F", [
        f"Vsrc   src   0      PWL(0 {V_LO} {T_EDGE:g} {V_LO} {T_EDGE + 20e-9:g} {V_HI} "
        f"{t1:g} {V_HI} {t1 + 20e-9:g} {V_LO} {t2:g} {V_LO})",
        "Rin    src   inp    1k",
        f"Cl     out   0      {c_load:g}",
        ".control", "save v(out)", f"tran 5n {t2:g} 0 5n", f"wrdata {name} v(out)", ".endc",
        ".end"])


def ramp_span(rate: float) -> tuple[float, float]:
    """(e_start, e_top) of the ramp at rate (V/s): it starts at e_start and gives the table's
    errors up to e_top."""
    e_min, e_max = 1e-3 * min(ERRORS_MV), 1e-3 * max(ERRORS_MV)
    e_start = min(e_max + E_LEAD, e_min + rate * T_RAMP)
    return e_start, e_start - min(E_LEAD, rate * T_LEAD)


def ramp_deck(header, netlist, macro, edge: str) -> str:
    """The transfer at each pin rate along one edge: the input held at the edge's end, the pin
    driven through Rpin (1 mOhm) from its ramp_span start to the least error, at rate r."""
    v_in, sign = (V_HI, 1) if edge == "r" else (V_LO, -1)
    v1 = v_in - sign * 1e-3 * min(ERRORS_MV)
    body = [f"Vin    inp   0      DC {v_in}",
            ".param tramp=1u v0=0",
            f"Vpin   hold  0      PWL(0 {{v0}} {{tramp}} {v1:.6f})",
            "Rpin   out   hold   1m",
            ".control", "save v(hold) i(vpin)"]
    for k, rate in enumerate(RATES_V_PER_US):
        v0 = v_in - sign * ramp_span(rate * 1e6)[0]
        t_ramp = abs(v1 - v0) / (rate * 1e6)
        step = t_ramp / RAMP_POINTS
        body += [f"alterparam v0 = {v0:.6f}", f"alterparam tramp = {t_ramp:.6g}", "reset",
                 f"tran {step:.6g} {t_ramp:.6g} 0 {step:.6g}",
                 f"wrdata ramp_{edge}{k} v(hold) i(vpin)"]
    body += [".endc", ".end"]
    return macro_deck(header, netlist, macro,
                      f"the transfer at pin rates, {'rising' if sign > 0 else 'falling'} edge", body)


def noise_deck(header, netlist, macro) -> str:
    """The follower's own output noise at rest into the noise load."""
    return macro_deck(header, netlist, macro, "the transistors' output noise", [
        f"Vin    inp   0      DC {V_REST} AC 1",
        f"Cl     out   0      {NOISE_LOAD:g}",
        ".control", f"noise v(out) vin dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise1", "wrdata noise_closed onoise_spectrum", ".endc", ".end"])


# ---- parameters from the block runs --------------------------------------------------------------
def transfers(log: str) -> dict:
    """{'r': Transfer, 'f': Transfer} and the tail currents along each."""
    out = {}
    errors = np.array(ERRORS_MV) * 1e-3
    for edge, sign in (("r", 1), ("f", -1)):
        i = np.array([sign * once(log, f"i_{edge}{k:02d}") for k in range(len(ERRORS_MV))])
        tail = np.array([once(log, f"t_{edge}{k:02d}") for k in range(len(ERRORS_MV))])
        out[edge] = (model.Transfer(errors, i), tail)
    return out


def ramp_row(folder: Path, edge: str, k: int, rate: float, errors: np.ndarray) -> np.ndarray:
    """One ramp's row: the mean current over e +- max(AVG_MIN, AVG_FRAC e) (charge over time
    on the ramp) at each of the errors up to the ramp's e_top, NaN above it."""
    sign, v_in = (1, V_HI) if edge == "r" else (-1, V_LO)
    e_top = ramp_span(rate)[1]
    t, w = measure.load_wrdata(folder / f"ramp_{edge}{k}", ["v(hold)", "i(vpin)"])
    e, i = sign * (v_in - w["v(hold)"]), sign * w["i(vpin)"]
    if np.any(np.diff(e) > 0) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"ramp_{edge}{k}: the pin's error does not fall along the ramp")
    if not (e[0] > e_top and e[-1] <= errors[0] + 1e-6):
        raise MeasureError(f"ramp_{edge}{k}: the ramp does not span its errors")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    half = np.maximum(AVG_MIN, AVG_FRAC * np.abs(errors))

    def at(err):                            # time on the ramp (e falls linearly), clipped to it
        return t[0] + (e[0] - np.clip(err, e[-1], e[0])) / (e[0] - e[-1]) * (t[-1] - t[0])

    row = np.full(errors.size, np.nan)
    ok = errors <= e_top
    t_lo, t_hi = at(errors[ok] + half[ok]), at(errors[ok] - half[ok])
    row[ok] = (np.interp(t_hi, t, q) - np.interp(t_lo, t, q)) / (t_hi - t_lo)
    return row


def rate_transfers(folder: Path, tr: dict) -> dict:
    """{'r': RateTransfer, 'f': RateTransfer}: row 0 the held pin's transfer, then one row for
    each ramp; above a ramp's e_top, linear in r between the rows that reach there."""
    out = {}
    errors = np.array(ERRORS_MV) * 1e-3
    rates = np.array((0.0,) + RATES_V_PER_US) * 1e6
    if ramp_span(rates[-1])[1] < errors[-1]:
        raise MeasureError("the fastest ramp does not reach the table's largest error")
    for edge in ("r", "f"):
        table = np.array([tr[edge][0].i] + [ramp_row(folder, edge, k, rate, errors)
                                            for k, rate in enumerate(rates[1:])])
        for column in table.T:              # views: filled in place
            ok = np.isfinite(column)
            column[~ok] = np.interp(rates[~ok], rates[ok], column[ok])
        out[edge] = model.RateTransfer(errors, rates, table)
    return out


def gm_and_lag(folder: Path) -> tuple[float, float]:
    """G_m at 1 kHz and tau_n: the node poles lumped into the one lag with G_m(f)'s phase,
    taken where that phase has fallen 45 deg."""
    f, w = measure.load_wrdata(folder / "gm", ["i(vpin)"], complex_=True)
    g = w["i(vpin)"]
    if not g[0].real > 0:
        raise MeasureError(f"G_m at {f[0]:g} Hz is {g[0]:.4g}: not a transconductance of the "
                           f"right sign")
    phase = np.unwrap(np.angle(g)) - np.angle(g[0])
    below = np.flatnonzero(phase < -math.pi / 4)
    if not below.size:
        raise MeasureError("G_m(f)'s phase never falls by 45 deg below 100 MHz")
    k = int(below[0])
    lf = np.log(f[k - 1:k + 1])
    x = (-math.pi / 4 - phase[k - 1]) / (phase[k] - phase[k - 1])
    f_p = math.exp(lf[0] + x * (lf[1] - lf[0]))
    return float(abs(g[0])), 1.0 / (2 * math.pi * f_p)


def trims(log: str) -> dict:
    """{temp: model.Trim}, from the DAC's currents and the offsets moved by the test sinks."""
    out = {}
    for temp in TEMPS:
        tag = f"{'m' if temp < 0 else ''}{abs(temp):g}"
        diff = {c: once(log, f"ia_{tag}_c{c:02d}") - once(log, f"ib_{tag}_c{c:02d}")
                for c in (0, 31)}
        i_u = (diff[31] - diff[0]) / 62.0             # I_a - I_b = (2 c - 32) I_u
        v0 = once(log, f"o_{tag}_c16")
        out[temp] = model.Trim(v_os0=v0, i_u=i_u,
                               dv_da=(once(log, f"o_{tag}_ita") - v0) / I_TEST,
                               dv_db=(once(log, f"o_{tag}_itb") - v0) / I_TEST)
    vbn = [once(log, f"vbn_{'m' if t < 0 else ''}{abs(t):g}") for t in TEMPS]
    if min(abs(vbn[0] - vbn[1]), abs(vbn[0] - vbn[2]), abs(vbn[1] - vbn[2])) < MIN_VBN_SHIFT:
        raise MeasureError(f"vbn is {vbn} V at {TEMPS} C: the temperature did not reach the models")
    return out


def noise_density(folder: Path, name: str, vector: str) -> tuple[np.ndarray, np.ndarray]:
    f, w = measure.load_wrdata(folder / name, [vector])
    return f, w[vector] ** 2


# ---- the model against the transistors -----------------------------------------------------------
def model_step(tr: dict, rtr: dict, c_load: float, tau_n: float) -> tuple[float, float]:
    """(t_s, overshoot) of the model's worse edge: rise from the fall's rest point and back,
    C_L r = I(e, r) on the transfer at pin rates."""
    worst = (0.0, 0.0)
    for edge, other in (("r", "f"), ("f", "r")):
        e0 = (V_HI - V_LO) - tr[other][0].rest_error()
        t, x = model.step_response(rtr[edge], c_load, tau_n, e0, T_WIN)
        ts, _, over = model.settle_time(t, x, BAND)
        worst = (max(worst[0], ts), max(worst[1], over))
    return worst


def transistor_step(folder: Path, name: str) -> tuple[float, float]:
    t, w = measure.load_wrdata(folder / name, ["v(out)"])
    step = measure.step_pair(t, w["v(out)"], T_EDGE, T_EDGE + T_WIN, T_EDGE + 2 * T_WIN,
                             V_LO, V_HI)
    return step.ts, step.overshoot


def run() -> dict:
    run_dir, header, netlist, vdd = ngspice.signoff_inputs()
    macro = (ROOT / "cells" / "sapdrive.spice").resolve()
    if not macro.is_file():
        raise MeasureError(f"{macro}: no such file")
    t0 = time.monotonic()
    blocks, temps = blocks_deck(header, netlist, float(ngspice.env("SIGNOFF_TEMP")))
    # two ngspice runs at a time, one thread each
    jobs = {"blocks": ngspice.start(run_dir, "blocks", blocks),
            "step_1n": ngspice.start(run_dir, "step_1n",
                                     step_deck(header, netlist, macro, 1e-9, "step_1n"))}
    logs = {name: ngspice.finish(run_dir, name, job) for name, job in jobs.items()}
    jobs = {"step_150p": ngspice.start(run_dir, "step_150p",
                                       step_deck(header, netlist, macro, 150e-12,
                                                 "step_150p")),
            "noise": ngspice.start(run_dir, "noise", noise_deck(header, netlist, macro))}
    logs.update({name: ngspice.finish(run_dir, name, job) for name, job in jobs.items()})
    jobs = {f"ramp_{edge}": ngspice.start(run_dir, f"ramp_{edge}",
                                          ramp_deck(header, netlist, macro, edge))
            for edge in ("r", "f")}
    logs.update({name: ngspice.finish(run_dir, name, job) for name, job in jobs.items()})
    ngspice.check_temperatures(logs["blocks"], temps)
    for edge in ("r", "f"):
        ngspice.check_temperatures(logs[f"ramp_{edge}"],
                                   [temps[0]] * len(RATES_V_PER_US))
    vd = once(logs["blocks"], "vd")
    if abs(vd - vdd) > 1e-9 * max(1.0, vdd):
        raise MeasureError(f"the deck's supply is {vd} V, SIGNOFF_VDD is {vdd} V")
    sim_s = time.monotonic() - t0

    # parameters
    tr = transfers(logs["blocks"])
    rtr = rate_transfers(run_dir, tr)
    gm_ac, tau_n = gm_and_lag(run_dir)
    loop = model.Loop(gm=gm_ac, tau_n=tau_n)        # at rest, 1.65 V: phase margin and noise
    trim = trims(logs["blocks"])
    p27 = trim[T_TRIM]

    # settling
    ts_1n, over_1n = transistor_step(run_dir, "step_1n")
    ts_150p, over_150p = transistor_step(run_dir, "step_150p")
    ts_1n_m, over_1n_m = model_step(tr, rtr, 1e-9, tau_n)
    ts_150p_m, over_150p_m = model_step(tr, rtr, 150e-12, tau_n)

    # trim: the model's line against the transistors' offsets; the residual at the model's code
    lines = ["code,temp_c,offset_mv"]
    for temp in TEMPS:
        lines += [f"{c},{temp:g},{1e3 * model.offset(trim[temp], c):.5f}" for c in range(32)]
    (run_dir / "model_offset.csv").write_text("\n".join(lines) + "\n")
    fit = max(abs(model.offset(p27, c) - once(logs["blocks"], f"o_27_c{c:02d}"))
              for c in CHECK_CODES)
    code = model.pick_code(p27)
    resid_model = max(abs(model.offset(trim[t], code)) for t in TEMPS)

    # noise: the model's estimate from the open loop's input noise, and the transistors'
    f_in, s_in = noise_density(run_dir, "noise_open", "inoise_spectrum")
    f_out, s_out = noise_density(run_dir, "noise_closed", "onoise_spectrum")
    if f_in.shape != f_out.shape or np.any(np.abs(f_in / f_out - 1) > 1e-9):
        raise MeasureError("the two noise runs are not on one frequency grid")
    s_model = model.output_noise_density(s_in, loop, NOISE_LOAD, f_in)
    vn_model, vn_tran = model.rms_noise(f_in, s_model), model.rms_noise(f_out, s_out)
    lines = ["freq_hz,tran_nv_rthz,model_nv_rthz"]
    lines += [f"{a:.6g},{1e9 * math.sqrt(b):.5g},{1e9 * math.sqrt(c):.5g}"
              for a, b, c in zip(f_in, s_out, s_model)]
    (run_dir / "noise.csv").write_text("\n".join(lines) + "\n")
    k1k = int(np.argmin(np.abs(np.log(f_in / 1e3))))

    i_slew = {edge: tr[edge][0].plateau() for edge in ("r", "f")}
    boost = {edge: tr[edge][1][-1] / np.interp(tr[edge][0].rest_error(), tr[edge][0].e, tr[edge][1])
             for edge in ("r", "f")}
    print(f"model: ngspice took {sim_s:.1f} s, the model {time.monotonic() - t0 - sim_s:.1f} s",
          file=sys.stderr)
    return {
        "error_pct":        100 * abs(ts_1n_m - ts_1n) / ts_1n,
        "ts_1n_us":         1e6 * ts_1n,
        "ts_1n_model_us":   1e6 * ts_1n_m,
        "ts_150p_us":       1e6 * ts_150p,
        "ts_150p_model_us": 1e6 * ts_150p_m,
        "err_150p_pct":     100 * abs(ts_150p_m - ts_150p) / ts_150p,
        "over_150p_mv":     1e3 * over_150p,
        "over_150p_model_mv": 1e3 * over_150p_m,
        "gm_us":            1e6 * gm_ac,
        "gm_rise_us":       1e6 * tr["r"][0].gm_at_rest(),
        "gm_fall_us":       1e6 * tr["f"][0].gm_at_rest(),
        "fp_mhz":           1e-6 / (2 * math.pi * tau_n),
        "e_lin_mv":         1e3 * tr["r"][0].linear_range(),
        "pm_150p_model_deg": model.phase_margin(loop, 150e-12),
        "pm_1n_model_deg":  model.phase_margin(loop, 1e-9),
        "islew_rise_ma":    1e3 * i_slew["r"],
        "islew_fall_ma":    1e3 * i_slew["f"],
        "sr_1n_v_per_us":   1e-6 * model.slew_rate(min(i_slew.values()), 1e-9),
        "sr_1n_model_v_per_us":   1e-6 * min(model.pin_rate(rtr[edge], 1e-9, E_MID)
                                             for edge in ("r", "f")),
        "sr_150p_model_v_per_us": 1e-6 * min(model.pin_rate(rtr[edge], 150e-12, E_MID)
                                             for edge in ("r", "f")),
        "boost_rise_x":     boost["r"],
        "boost_fall_x":     boost["f"],
        "trim_step_mv":     1e3 * abs(model.trim_step(p27)),
        "trim_range_mv":    1e3 * model.trim_range(p27),
        "trim_polarity":    int(np.sign(model.trim_step(p27))),
        "trim_fit_mv":      1e3 * fit,
        "step_cold_pct":    100 * (model.trim_step(trim[-40.0]) / model.trim_step(p27) - 1),
        "step_hot_pct":     100 * (model.trim_step(trim[85.0]) / model.trim_step(p27) - 1),
        "vos_mv":           1e3 * p27.v_os0,
        "vos_cold_mv":      1e3 * trim[-40.0].v_os0,
        "vos_hot_mv":       1e3 * trim[85.0].v_os0,
        "iu_na":            1e9 * p27.i_u,
        "trim_code_model":  code,
        "residual_model_mv": 1e3 * resid_model,
        "noise_uv":         1e6 * vn_tran,
        "noise_model_uv":   1e6 * vn_model,
        "noise_err_pct":    100 * abs(vn_model - vn_tran) / vn_tran,
        "en_1k_nv":         1e9 * math.sqrt(s_out[k1k]),
        "en_1k_model_nv":   1e9 * math.sqrt(s_model[k1k]),
    }


def main() -> int:
    try:
        figures = run()
    except (MeasureError, model.ModelError, OSError, ValueError) as exc:
        print(f"model: no figures: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: no figures: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
