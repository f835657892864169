# --------------------------------------------------------------------------------------------------
# minload.py: the datasheet's minimum load, loop phase margin against load capacitance
# --------------------------------------------------------------------------------------------------
# The loop bench at every corner of the locked limits file, at vout 0.3, 1.65 and 2.7 V, over a
# ladder of loads, then a bisection to about 5 pF between the largest ladder load that fails and
# the smallest above which every load holds. A load holds when pm_deg meets the phase-margin row at
# every corner and vout; a run with no figure fails it. Writes docs/minload.md and
# build/minload/pm_load.csv; runs in build/minload/. Exit 1 if a run gives no figure without a
# stated reason, or if the ladder's largest load (1 nF) does not hold.
import csv
import re
import shutil
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapdrive import blockrun  # noqa: E402
from sapdrive.post import spice_number  # noqa: E402

# ---- the runs ------------------------------------------------------------------------------------
COMMAND  = "python3 benches/minload.py"
CONFIG   = "signoff/sapdrive.toml"
BENCH    = "loop"
FIGURE   = "pm_deg"
PM_ROW   = "phase_margin"                                        # locked row: at least 45 deg
VOUTS    = ("0.3", "1.65", "2.7")                                # V, as the locked row
LADDER   = ("22p", "33p", "47p", "68p", "100p", "150p", "220p", "470p", "1n")
SPEC_PF  = 150                                                   # pF, the specified least load
STEP_PF  = 5                                                     # pF, bisection ends within it
ILOAD    = "0"                                                   # no DC load: one run a point
OUT      = Path("build/minload")
CSV_OUT  = OUT / "pm_load.csv"
DOC      = Path("docs/minload.md")


# ---- helpers -------------------------------------------------------------------------------------
def corners():
    """The corners of the locked limits file, in its order."""
    return [c["name"] for c in tomllib.loads(blockrun.LIMITS.read_text())["corner"]]


def pf(text):
    """A load as written ("150p", "1n") in pF, rounded to 0.01 pF."""
    return round(spice_number(text) * 1e12, 2)


def run_folder(out, corner, load, vout):
    """The run's folder as signoff names it (iload printed as 0.0), else the first that fits."""
    spec = ROOT / out / "spec" / BENCH
    folder = spec / f"{corner}_cload_{load}_iload_0.0_vout_{vout}"
    if folder.is_dir():
        return folder
    found = sorted(spec.glob(f"{corner}_cload_{load}_*vout_{vout}"))
    return found[0] if found else folder


def why(out, corner, load, vout, log):
    """(reason, stated) of a run with no figure: its post's 'no figure' line, signoff's exit line,
    else no stated reason."""
    folder = run_folder(out, corner, load, vout)
    for name in ("post.log", "run.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if "no figure" in line:
                    return line.strip(), True
    for line in log.splitlines():
        if line.startswith(f"{BENCH} {corner} cload={load} ") and "exited" in line:
            return line.split(": ", 1)[-1].strip(), True
    return f"no figure and no reason printed; see {folder.relative_to(ROOT)}", False


def notes_of(out, corner, load, vout):
    """The post's notes ('loop: note: ...') of a run."""
    path = run_folder(out, corner, load, vout) / "post.log"
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text(errors="replace").splitlines()
            if ": note:" in line]


def netlist_of(out):
    """What the runs simulated, from a run folder's cells.spice: the core extracted or not."""
    for path in sorted((ROOT / out / "spec" / BENCH).glob("*/cells.spice")):
        text = path.read_text(errors="replace")           # each cell's header names its netlist
        core = ("extracted core" if re.search(r"sapdrive_core, extracted", text)
                else "schematic core")
        dac = ("extracted DAC" if re.search(r"sapdrive_trim, extracted", text)
               else "schematic DAC")
        return f"{core}, {dac}"
    return "netlist not found"


def extraction_age():
    """The drawn cells' extraction against their GDS, by file time, in words."""
    words = []
    for cell in tomllib.loads((ROOT / CONFIG).read_text()).get("cell", []):
        if "extracted" not in cell or "layout" not in cell:
            continue
        spice, gds = ROOT / cell["extracted"], ROOT / cell["layout"]
        if not (spice.is_file() and gds.is_file()):
            words.append(f"{cell['name']}: {cell['extracted']} or {cell['layout']} is missing.")
            continue
        made, drawn = (datetime.fromtimestamp(f.stat().st_mtime, timezone.utc)
                       for f in (spice, gds))
        words.append(f"The extraction `{cell['extracted']}` was written {made:%Y-%m-%d %H:%M} UTC, "
                     f"the GDS `{cell['layout']}` {drawn:%Y-%m-%d %H:%M} UTC"
                     + (": the extraction is older than the GDS, so it may not be of the layout "
                        "now in the repository." if made < drawn else "."))
    return " ".join(words)


# ---- one step: every corner and vout at a set of loads -------------------------------------------
def step(name, loads, names, results, misses, notes, commands):
    """Runs the loads; fills results[(load_pf, corner, vout)] with pm_deg or None."""
    out = OUT / name
    t0 = time.monotonic()
    runs, log = blockrun.sim(CONFIG, [BENCH], names, out,
                             at=[("cload", ",".join(loads)), ("vout", ",".join(VOUTS)),
                                 ("iload", ILOAD)])
    command = (ROOT / out / "sim.log").read_text().split("\n", 1)[0].replace(f"{ROOT}/", "")
    commands.append((command, len(loads) * len(names) * len(VOUTS), time.monotonic() - t0))
    got = {}
    for (_, corner, params), figures in runs.items():
        p = dict(params)
        if "cload" in p and "vout" in p:
            got[(pf(p["cload"]), corner, float(p["vout"]))] = figures
    for load in loads:
        for corner in names:
            for vout in VOUTS:
                key = (pf(load), corner, float(vout))
                figures = got.get(key, {})
                if FIGURE in figures:
                    results[key] = figures[FIGURE]
                else:
                    results[key] = None
                    misses.append((key,) + why(out, corner, load, vout, log))
                notes += [(key, n) for n in notes_of(out, corner, load, vout)]


def holds(results, load_pf, names, bound):
    values = [results.get((load_pf, c, float(v))) for c in names for v in VOUTS]
    return all(v is not None and v >= bound for v in values)


# ---- the document --------------------------------------------------------------------------------
def cell(value):
    return "FAIL: no figure" if value is None else f"{value:.2f}"


def worst(results, load_pf, corner):
    """(worst pm_deg over vout, its vout), or (None, vout of a missing run)."""
    values = [(results.get((load_pf, corner, float(v))), v) for v in VOUTS]
    for value, v in values:
        if value is None:
            return None, v
    return min(values)


def monotonic(results, names):
    """Whether each corner's worst margin grows with the load, in words."""
    loads = sorted({k[0] for k in results})
    breaks = []
    for corner in names:
        values = [(x, worst(results, x, corner)[0]) for x in loads]
        values = [(x, v) for x, v in values if v is not None]
        breaks += [f"{corner} from {a:g} to {b:g} pF" for (a, u), (b, w) in zip(values, values[1:])
                   if w < u]
    if not breaks:
        return "every corner's worst margin below does."
    return "the worst margin falls with a larger load at " + "; ".join(breaks) + "."


def at_150(results, names):
    """The worst margin at the specified minimum load, in words."""
    values = [(results.get((SPEC_PF, c, float(v))), c, v) for c in names for v in VOUTS]
    if not any(k[0] == SPEC_PF for k in results):
        return f"{SPEC_PF:g} pF was not run."
    if any(value is None for value, _, _ in values):
        return f"At {SPEC_PF:g} pF, the specification's least load, a run gave no figure."
    value, corner, vout = min(values)
    return (f"At {SPEC_PF:g} pF, the specification's least load, the worst margin is "
            f"{value:.2f} deg ({corner}, vout {vout} V).")


def document(names, results, bound, minimum, verdict, misses, notes, commands, span, netlist):
    loads = sorted({k[0] for k in results})
    start, end, elapsed = span
    lines = [
        "# Minimum load",
        "",
        f"Generated by `{COMMAND}` (do not edit by hand); run {start:%Y-%m-%d %H:%M}-"
        f"{end:%H:%M} UTC, {elapsed:.0f} s.",
        "",
        f"The minimum load is the smallest load capacitance from which every load up to 1 nF "
        f"holds a loop phase margin of at least {bound:g} deg (the locked row {PM_ROW}) at every "
        f"corner ({', '.join(names)}) with the output at {', '.join(VOUTS)} V; a run that gave no "
        f"figure fails its load. {verdict}",
        "",
        f"Each figure is from the loop bench (`benches/loop.sp`, `pm_deg`, no DC load at the pin, "
        f"trim code 16) on the {netlist}, one `signoff sim` run a point with `--samples 0` (no "
        f"mismatch). Between ladder loads the bisection assumes that the margin grows with the "
        f"load; {monotonic(results, names)}",
        "",
        extraction_age(),
        "",
        at_150(results, names),
        "",
        "## Worst phase margin over vout, deg (the vout where it is worst)",
        "",
        "| load pF | " + " | ".join(names) + " | worst | holds |",
        "|---:|" + "---:|" * len(names) + "---:|---|",
    ]
    for load in loads:
        cells, overall = [], []
        for corner in names:
            value, v = worst(results, load, corner)
            cells.append(f"FAIL: no figure at {v} V" if value is None else f"{value:.2f} ({v})")
            overall.append(value)
        low = None if None in overall else min(overall)
        lines.append(f"| {load:g} | " + " | ".join(cells) + f" | {cell(low)} | "
                     + ("yes" if holds(results, load, names, bound) else "no") + " |")
    lines += ["", "## Every run, pm_deg", "",
              "| load pF | " + " | ".join(f"{c} {v}" for c in names for v in VOUTS) + " |",
              "|---:|" + "---:|" * (len(names) * len(VOUTS))]
    for load in loads:
        lines.append(f"| {load:g} | " + " | ".join(
            cell(results.get((load, c, float(v)))) for c in names for v in VOUTS) + " |")
    if misses:
        lines += ["", "## Runs with no figure", ""]
        lines += [f"- {k[0]:g} pF, {k[1]}, vout {k[2]:g} V: {reason}" for k, reason, _ in misses]
    if notes:
        lines += ["", "## Notes of the post", ""]
        lines += [f"- {k[0]:g} pF, {k[1]}, vout {k[2]:g} V: {n}" for k, n in notes]
    lines += ["", "## What was run", ""]
    lines += [f"- `{cmd}`: {n} runs, {t:.0f} s" for cmd, n, t in commands]
    lines += ["", f"Runs and their logs are in `{OUT}/` (not committed); every run is also in "
              f"`{CSV_OUT}` (load_pf, corner, vout, pm_deg; empty where no figure), which "
              f"`docs/plot_curves.py` plots as docs/pm_load.png."]
    return "\n".join(lines) + "\n"


# ---- main ----------------------------------------------------------------------------------------
def main():
    start, t0 = datetime.now(timezone.utc), time.monotonic()
    names = corners()
    bound = blockrun.limit(PM_ROW)[0]
    results, misses, notes, commands = {}, [], [], []
    for old in (ROOT / OUT).glob("bisect_*"):                  # an earlier run's steps
        shutil.rmtree(old)

    step("ladder", LADDER, names, results, misses, notes, commands)
    ladder = [pf(x) for x in LADDER]
    held = [holds(results, x, names, bound) for x in ladder]
    minimum, status = None, 0
    if not held[-1]:
        verdict = (f"The ladder's largest load, {ladder[-1]:g} pF, does not hold: no minimum "
                   f"load is found.")
        status = 1
    else:
        i = len(ladder) - 1
        while i > 0 and held[i - 1]:
            i -= 1
        high, low = ladder[i], (ladder[i - 1] if i > 0 else None)
        rounds = 0
        while low is not None and high - low > STEP_PF:
            rounds += 1
            mid = round((low + high) / 2)
            step(f"bisect_{rounds}", [f"{mid:g}p"], names, results, misses, notes, commands)
            if holds(results, mid, names, bound):
                high = mid
            else:
                low = mid
        minimum = high
        if low is None:
            verdict = (f"Every ladder load holds, down to {high:g} pF: the minimum load is at "
                       f"most **{high:g} pF**.")
        else:
            verdict = (f"Minimum load: **{high:g} pF** (it holds; {low:g} pF does not; "
                       f"{rounds} bisection steps from the ladder's {ladder[i - 1]:g} and "
                       f"{ladder[i]:g} pF).")
        above = [x for x, ok in zip(ladder[:max(i - 1, 0)], held[:max(i - 1, 0)]) if ok]
        if above:
            verdict += (" Lower ladder loads that hold again: "
                        + ", ".join(f"{x:g} pF" for x in above) + " (not counted).")
    unstated = [m for m in misses if not m[2]]
    if unstated:
        status = 1
    end, elapsed = datetime.now(timezone.utc), time.monotonic() - t0

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with open(ROOT / CSV_OUT, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["load_pf", "corner", "vout", "pm_deg"])
        for (load, corner, vout), value in sorted(results.items(),
                                                   key=lambda kv: (kv[0][0], names.index(kv[0][1]),
                                                                   kv[0][2])):
            writer.writerow([f"{load:g}", corner, f"{vout:g}",
                             "" if value is None else f"{value:.4f}"])
    text = document(names, results, bound, minimum, verdict, misses, notes, commands,
                    (start, end, elapsed), netlist_of(OUT / "ladder"))
    (ROOT / DOC).write_text(text)
    print(text)
    print(f"minload: {elapsed:.0f} s; {len(misses)} runs with no figure, {len(unstated)} without "
          f"a stated reason; wrote {DOC} and {CSV_OUT}")
    return status


if __name__ == "__main__":
    sys.exit(main())
