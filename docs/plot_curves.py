# --------------------------------------------------------------------------------------------------
# plot_curves.py: the datasheet's curves, each from the run or table given on the command line
# --------------------------------------------------------------------------------------------------
"""The datasheet's curves; a plot is made only when its input is given.

Usage: python3 docs/plot_curves.py [--settle OUT] [--minload CSV] [--trim OUT [--offset-model CSV]]
                                   [--noise CSV] [--outdir DIR]

Each PNG goes to DIR (default docs) and names its source in its footer:
- step_150p_1n.png: --settle, the --out folder of `signoff sim signoff/sapdrive.toml settle --corner
  tt --at cload=150p,1n --at vlo=0.3 --at vhi=2.7 --at ownoff=0 --samples 0` (its settle.dat
  waveforms and the post's ts_rise_us, ts_fall_us); make curves writes it to build/curves/settle.
- pm_load.png: --minload, build/minload/pm_load.csv of `python3 benches/minload.py` (load_pf,
  corner, vout, pm_deg); the worst over vout at each corner, the locked row's 45 deg, the minimum
  load by minload's rule (the smallest load from which every load of the table holds).
- offset_code.png: --trim, the --out folder of `signoff sim signoff/sapdrive.toml trim --corner tt
  --samples 0` (trim.log's off_<cond>_cNN at 1.65 V, -40, 27 and 85 C; the code that the trim
  search chose, from command.log); --offset-model adds the model's CSV (code, temp_c, offset_mv),
  dashed.
- noise.png: --noise, the model bench's CSV (freq_hz, tran_nv_rthz, model_nv_rthz).
A missing or garbled input is an error (exit 1): no plot is drawn from it.
"""
import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sapdrive import blockrun, measure  # noqa: E402

# ---- settings ------------------------------------------------------------------------------------
SIZE        = (8, 3)                     # inches
DPI         = 90
FOOT        = 6                          # pt, the footer naming the source
FOOT_CHARS  = 175                        # characters a footer line
LABEL       = 8                          # pt, axis labels
BAND_MV     = 3.0                        # mV, the settling rows' band
T_EDGE      = 5e-6                       # s, first edge (settle.sp)
T_WINDOW    = 60e-6                      # s, one edge's window (settle.sp tw)
V_LO, V_HI  = 0.3, 2.7                   # V, step levels
ERR_SPAN    = 30e-6                      # s, error panel: time from the edge
ERR_LIM_MV  = 10.0                       # mV, error panel: y range
LOADS       = (("150p", "150 pF"), ("1n", "1 nF"))
TRIM_CONDS  = (("tm40_v165", -40), ("t27_v165", 27), ("t85_v165", 85))
PM_ROW      = "phase_margin"
PM_TICKS    = (22, 47, 100, 150, 220, 470, 1000)   # pF
LIMITS      = ROOT / "signoff" / "sapdrive.limits.toml"
CONFIG      = ROOT / "signoff" / "sapdrive.toml"


class InputError(ValueError):
    """An input that is missing or garbled: no plot."""


# ---- shared --------------------------------------------------------------------------------------
def stamp(path):
    """A file's modification time, UTC, as the run's time."""
    return datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def netlist(run):
    """'extracted core' or 'schematic core', with the DAC's, from a run's cells.spice."""
    found = blockrun.netlist_of(run)
    if found == "netlist not found":
        return "netlist unknown"
    core, dac = found.split(", ")
    return f"{core}{extraction_age() if core.startswith('extracted') else ''}, {dac}"


def extraction_age():
    """' (extraction older than its GDS: ...)' where a drawn cell's files say so, else ''."""
    for cell in tomllib.loads(CONFIG.read_text()).get("cell", []):
        spice, gds = ROOT / cell.get("extracted", "-"), ROOT / cell.get("layout", "-")
        if spice.is_file() and gds.is_file() and spice.stat().st_mtime < gds.stat().st_mtime:
            return f" (extraction {stamp(spice)}, older than its GDS, {stamp(gds)})"
    return ""


def text_of(path):
    """A log's text, or '' if the run left none."""
    return path.read_text(errors="replace") if path.is_file() else ""


def figure_of(log, name):
    """name = number from a post or command log, or None."""
    m = re.search(r"^" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    return float(m[1]) if m else None


def finish(fig, text):
    """The footer naming the source, wrapped, below the axes."""
    lines = textwrap.wrap(text, FOOT_CHARS)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=FOOT, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 + 0.03 * len(lines), 1, 1))


def save(fig, png):
    for ax in fig.axes:
        ax.xaxis.label.set_size(LABEL)
        ax.yaxis.label.set_size(LABEL)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    print(f"plot_curves: wrote {png} ({png.stat().st_size // 1024} kB)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def read_csv(path, columns, blank_ok=()):
    """Rows of a CSV as dicts of numbers (or strings for non-numeric columns); blank cells of
    blank_ok columns are None."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or [c.strip() for c in reader.fieldnames] != list(columns):
            raise InputError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        rows = list(reader)
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


# ---- the 0.3 -> 2.7 -> 0.3 V step at tt into 150 pF and 1 nF -------------------------------------
def settle_run(out, load):
    """The one plain run at tt and this load under signoff sim's --out: no mismatch sample, own
    offset off, the 0.3 -> 2.7 V step (other rows' levels left out)."""
    wanted = {"cload": {load}, "vlo": {"0.3"}, "vhi": {"2.7"}, "ownoff": {"0", "0.0"}}
    found = []
    for run in sorted((Path(out) / "spec" / "settle").glob("tt_*")):
        words = run.name.split("_")[1:]
        params = dict(zip(words[0::2], words[1::2]))
        if "sample" in params or params.get("cload") != load:
            continue
        if all(params.get(k, next(iter(v))) in v for k, v in wanted.items()):
            found.append(run)
    if len(found) != 1:
        raise InputError(f"{out}: {len(found)} plain settle runs at tt, cload={load} "
                         f"({[p.name for p in found]}), expected one")
    return found[0]


def plot_step(out, png):
    fig, (ax, err) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1.3, 1]})
    sources = []
    for (load, label), colour in zip(LOADS, ("C0", "C1")):
        run = settle_run(out, load)
        try:
            t, w = measure.load_wrdata(run / "settle.dat", ["v(out)", "v(inp)", "i(vdd)"])
        except measure.MeasureError as error:
            raise InputError(str(error)) from None
        post = text_of(run / "post.log")
        if load == LOADS[0][0]:
            ax.plot(t * 1e6, w["v(inp)"], lw=0.8, color="0.5", label="inp")
        ax.plot(t * 1e6, w["v(out)"], lw=1.2, color=colour, label=f"out, {label}")
        for edge, (t0, v_to), style in zip(("rise", "fall"),
                                            ((T_EDGE, V_HI), (T_EDGE + T_WINDOW, V_LO)),
                                            ("-", "--")):
            inside = (t >= t0) & (t <= t0 + T_WINDOW)
            if inside.sum() < 3:
                raise InputError(f"{run}/settle.dat: no samples in the {edge} window")
            final = w["v(out)"][inside][-1]                      # as the settle post: v(t_end)
            near = inside & (t <= t0 + ERR_SPAN)
            ts = figure_of(post, f"ts_{edge}_us")
            tag = f"ts {ts:.2f} us" if ts is not None else "no ts figure"
            err.plot((t[near] - t0) * 1e6, (w["v(out)"][near] - final) * 1e3, style, lw=1,
                     color=colour, label=f"{label} {edge} ({tag})")
        sources.append(stamp(run / "settle.dat"))
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("0.3 -> 2.7 -> 0.3 V through 1 kOhm, tt, 3.3 V, 27 C", fontsize=8)
    ax.legend(fontsize=6, loc="center right")
    ax.grid(alpha=0.3)
    err.axhspan(-BAND_MV, BAND_MV, color="0.9", zorder=0)
    err.axhline(BAND_MV, color="k", lw=0.5, ls=":")
    err.axhline(-BAND_MV, color="k", lw=0.5, ls=":")
    err.set_ylim(-ERR_LIM_MV, ERR_LIM_MV)
    err.set_xlim(0, ERR_SPAN * 1e6)
    err.set_xlabel("time from the input edge (us)")
    err.set_ylabel("out - final (mV)")
    err.set_title("error against the +-3 mV band", fontsize=8)
    err.legend(fontsize=5.5, loc="lower right", ncol=2)
    err.grid(alpha=0.3)
    for a in (ax, err):
        a.tick_params(labelsize=7)
    run = settle_run(out, LOADS[0][0])
    finish(fig, f"sapdrive, {netlist(run)}; signoff sim settle --corner tt --samples 0 in {out}, "
           + " and ".join(sorted(set(sources))))
    save(fig, png)


# ---- phase margin against load -------------------------------------------------------------------
def minimum_load(table, bound):
    """minload's rule: the smallest load from which every load of the table holds, or None."""
    minimum = None
    for load in sorted(table, reverse=True):
        values = table[load].values()
        if any(v is None or v < bound for v in values):
            break
        minimum = load
    return minimum


def plot_pm(path, png):
    rows = read_csv(path, ("load_pf", "corner", "vout", "pm_deg"))
    table, corners = {}, []
    for i, row in enumerate(rows, start=2):
        where = f"{path} line {i}"
        load = number(row["load_pf"], where)
        vout = number(row["vout"], where)
        corner = row["corner"].strip()
        if not corner:
            raise InputError(f"{where}: no corner")
        pm = None if row["pm_deg"].strip() == "" else number(row["pm_deg"], where)
        table.setdefault(load, {})[(corner, vout)] = pm
        if corner not in corners:
            corners.append(corner)
    bound = tomllib.loads(LIMITS.read_text())
    bound = next(s["min"] for s in bound["spec"] if s["name"] == PM_ROW)
    fig, ax = plt.subplots(figsize=SIZE)
    missing = 0
    for corner in corners:
        xs, ys = [], []
        for load in sorted(table):
            values = [v for (c, _), v in table[load].items() if c == corner]
            if not values or None in values:
                missing += 1
                xs.append(load)
                ys.append(float("nan"))                        # a gap, never a value
                continue
            xs.append(load)
            ys.append(min(values))
        ax.plot(xs, ys, "o-", ms=3, lw=1, label=corner)
    ax.axhline(bound, color="k", lw=0.8, ls="--", label=f"{bound:g} deg")
    ax.axvspan(150, 1000, color="0.93", zorder=0, label="specified load")
    minimum = minimum_load(table, bound)
    if minimum is not None:
        ax.axvline(minimum, color="C3", lw=1)
        ax.annotate(f"minimum load {minimum:g} pF", (minimum, bound), xytext=(4, -12),
                    textcoords="offset points", fontsize=7, color="C3")
    ax.set_xscale("log")
    ax.set_xticks(PM_TICKS)
    ax.set_xticklabels([f"{x:g}" for x in PM_TICKS])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("load capacitance (pF)")
    ax.set_ylabel("phase margin (deg), worst over vout")
    ax.set_title("Loop phase margin against load, vout 0.3, 1.65 and 2.7 V", fontsize=8)
    ax.legend(fontsize=6, ncol=2, loc="lower right")
    ax.grid(alpha=0.3, which="both")
    ax.tick_params(labelsize=7)
    note = f"; {missing} points with no figure (gaps)" if missing else ""
    runs = sorted((Path(path).parent / "ladder" / "spec" / "loop").glob("*"))
    made = netlist(runs[0]) if runs else "netlist unknown"
    finish(fig, f"sapdrive, loop bench, {made}; {path} of python3 benches/minload.py "
           f"({stamp(Path(path))}){note}")
    save(fig, png)


# ---- offset against trim code --------------------------------------------------------------------
def trim_run(out):
    run = Path(out) / "spec" / "trim" / "tt"
    if not (run / "trim.log").is_file():
        raise InputError(f"{run}/trim.log: no such file (the plain trim run at tt)")
    return run


def trim_readings(run):
    """{temperature C: {code: offset mV}} at 1.65 V; every code exactly once."""
    log = (run / "trim.log").read_text(errors="replace")
    curves = {}
    for label, temp in TRIM_CONDS:
        curves[temp] = {}
        for code in range(32):
            name = f"off_{label}_c{code:02d}"
            found = re.findall(r"^\s*" + name + r"\s*=\s*(\S+)\s*$", log, re.M)
            if len(found) != 1:
                raise InputError(f"{run}/trim.log: {name} printed {len(found)} times, "
                                 f"expected once")
            curves[temp][code] = 1e3 * number(found[0], f"{run}/trim.log {name}")
    return curves


def plot_offset(out, png, model=None):
    run = trim_run(out)
    curves = trim_readings(run)
    command = text_of(run / "command.log")
    chosen = figure_of(command, "trim_code")
    fig, ax = plt.subplots(figsize=SIZE)
    colours = dict(zip((t for _, t in TRIM_CONDS), ("C0", "C2", "C3")))
    for temp, curve in curves.items():
        codes = sorted(curve)
        ax.plot(codes, [curve[c] for c in codes], "o-", ms=2.5, lw=1, color=colours[temp],
                label=f"{temp:g} C, transistors")
    source = "no model CSV given"
    if model is not None:
        rows = read_csv(model, ("code", "temp_c", "offset_mv"))
        lines = {}
        for i, row in enumerate(rows, start=2):
            where = f"{model} line {i}"
            lines.setdefault(number(row["temp_c"], where), []).append(
                (number(row["code"], where), number(row["offset_mv"], where)))
        for temp, points in sorted(lines.items()):
            points.sort()
            ax.plot([p[0] for p in points], [p[1] for p in points], "--", lw=1,
                    color=colours.get(temp, "0.4"), label=f"{temp:g} C, model")
        source = f"model {model} ({stamp(Path(model))})"
    if chosen is not None:
        ax.axvline(chosen, color="0.3", lw=0.8, ls=":")
        ax.annotate(f"code {chosen:g}, chosen by the search at 27 C", (chosen, 1),
                     xycoords=("data", "axes fraction"), xytext=(4, -10),
                     textcoords="offset points", fontsize=7)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("trim code (t4..t0)")
    ax.set_ylabel("offset out - inp (mV)")
    ax.set_title("Offset against trim code at 1.65 V, nominal die (no mismatch), tt, 3.3 V",
                 fontsize=8)
    ax.legend(fontsize=6, loc="upper left")
    ax.grid(alpha=0.3)
    ax.tick_params(labelsize=7)
    finish(fig, f"sapdrive, {netlist(run)}; signoff sim trim --corner tt --samples 0 in {out}, "
           f"{stamp(run / 'trim.log')}; {source}")
    save(fig, png)


# ---- output noise density ------------------------------------------------------------------------
def plot_noise(path, png):
    rows = read_csv(path, ("freq_hz", "tran_nv_rthz", "model_nv_rthz"))
    lines = {"tran_nv_rthz": ([], []), "model_nv_rthz": ([], [])}
    for i, row in enumerate(rows, start=2):
        where = f"{path} line {i}"
        f = number(row["freq_hz"], where)
        if f <= 0:
            raise InputError(f"{where}: frequency {f:g} Hz is not positive")
        for name, (xs, ys) in lines.items():
            if row[name].strip() == "":                         # a column may be shorter
                continue
            value = number(row[name], where)
            if value <= 0:
                raise InputError(f"{where}: {name} {value:g} is not positive")
            xs.append(f)
            ys.append(value)
    if not any(xs for xs, _ in lines.values()):
        raise InputError(f"{path}: no density given")
    fig, ax = plt.subplots(figsize=SIZE)
    for (name, (xs, ys)), style, label in zip(lines.items(), ("-", "--"),
                                              ("transistors", "model")):
        if xs:
            ax.loglog(xs, ys, style, lw=1.2, label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.set_title("Output noise density", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.tick_params(labelsize=7)
    finish(fig, f"sapdrive; {path} from the model bench ({stamp(Path(path))})")
    save(fig, png)


# ---- main ----------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves.")
    parser.add_argument("--settle", help="signoff sim --out folder of the settle runs at tt")
    parser.add_argument("--minload", help="pm_load.csv of benches/minload.py")
    parser.add_argument("--trim", help="signoff sim --out folder of the plain trim run at tt")
    parser.add_argument("--offset-model", help="the model's CSV: code,temp_c,offset_mv")
    parser.add_argument("--noise", help="the model bench's CSV: freq_hz,tran_nv_rthz,model_nv_rthz")
    parser.add_argument("--outdir", default=str(ROOT / "docs"), help="where the PNGs go")
    args = parser.parse_args(argv)
    outdir = Path(args.outdir)
    jobs = [(args.settle, lambda: plot_step(args.settle, outdir / "step_150p_1n.png")),
            (args.minload, lambda: plot_pm(args.minload, outdir / "pm_load.png")),
            (args.trim, lambda: plot_offset(args.trim, outdir / "offset_code.png",
                                            args.offset_model)),
            (args.noise, lambda: plot_noise(args.noise, outdir / "noise.png"))]
    if not any(given for given, _ in jobs):
        parser.error("no input given: nothing to plot")
    if args.offset_model and not args.trim:
        parser.error("--offset-model needs --trim")
    if args.trim and not args.offset_model:
        print("plot_curves: note: no --offset-model given; offset_code.png has no model lines")
    if not args.noise:
        print("plot_curves: note: no --noise given; noise.png not drawn")
    failed = 0
    for given, job in jobs:
        if given:
            try:
                job()
            except (InputError, OSError) as error:
                print(f"plot_curves: no plot: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
