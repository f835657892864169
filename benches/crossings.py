# --------------------------------------------------------------------------------------------------
# crossings.py: block run, each block's shortest bench at the crossed and skewed corners
# --------------------------------------------------------------------------------------------------
# The corners are those of signoff/crossings.toml; each figure is set against its row's limit,
# read from the locked limits file. Prints one table; exit 1 if any run gave no figure.
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapdrive import blockrun  # noqa: E402

# ---- the runs: bench, its parameters, figure, locked row -----------------------------------------
CONFIG  = "signoff/crossings.toml"
OUT     = Path("build/crossings")
RUNS    = (
    ("quiescent", (),                                                   "iq_ua",    "quiescent"),
    ("loop",      (("cload", "150p"), ("iload", "0"), ("vout", "1.65")),
                                                                        "pm_deg",   "phase_margin"),
    ("settle",    (("cload", "150p"), ("ownoff", "0"), ("vhi", "2.7"), ("vlo", "0.3")),
                                                                        "ts_us",    "settle_150p"),
    ("wake",      (),                                                   "twake_us", "wake"),
    ("powerdown", (),                                                   "ipd_na",   "powerdown"),
)


# ---- steps ---------------------------------------------------------------------------------------
def crossing_corners():
    """The corners that crossings.toml adds to the included files, in its order."""
    return [c["name"] for c in tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])]


def printed(value):
    """A parameter as signoff prints it in a run's line (0 as 0.0)."""
    try:
        number = float(value)
    except ValueError:
        return value
    return str(number) if number == int(number) and "." not in value else value


def main():
    start = time.monotonic()
    corners = crossing_corners()
    rows, notes, failed = [], [], 0
    for bench, at, figure, row in RUNS:
        folder = OUT / bench
        runs, log = blockrun.sim(CONFIG, [bench], corners, folder, at=at)
        bounds = blockrun.limit(row)
        params = tuple((k, printed(v)) for k, v in at)
        cells = []
        for corner in corners:
            figures = runs.get((bench, corner, params), {})
            if figure in figures:
                cells.append(f"{figures[figure]:.4g} ({blockrun.judge(figures[figure], bounds)})")
            else:
                failed += 1
                cells.append("FAIL: no figure")
                notes.append(f"{bench} at {corner}: "
                             + blockrun.reason(folder, bench, corner, params, log))
        where = ", ".join(f"{k} {v}" for k, v in at if k in ("cload", "vout")) or "-"
        rows.append(f"| {bench} | {where} | {figure} | {row}: {blockrun.bound_text(bounds)} | "
                    + " | ".join(cells) + " |")

    spec = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    lines = ["Corners: " + "; ".join(
                 f"{c['name']} = {c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
                 + (f", res {c['res']}, cap {c['cap']}" if "res" in c else ", res and cap nominal")
                 for c in spec), "",
             "| bench | at | figure | locked row: limit | " + " | ".join(corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)] + rows
    if notes:
        lines += ["", "Runs with no figure:"] + [f"- {n}" for n in notes]
    lines += ["", f"crossings: {time.monotonic() - start:.0f} s; runs in {OUT}"]
    text = "\n".join(lines)
    OUT.mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "table.md").write_text(text + "\n")
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
