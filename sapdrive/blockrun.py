# --------------------------------------------------------------------------------------------------
# blockrun.py: block runs through signoff sim, and the figures each run printed
# --------------------------------------------------------------------------------------------------
# signoff sim prints one line a run: "BENCH CORNER k=v ...: name=value, ...". A run whose line
# lacks a figure gives no figure: its reason is taken from the run's post or command log.
import re
import subprocess
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "sapdrive.limits.toml"   # the locked copy
JOBS    = "2"                                         # two simulations at a time
_ITEM   = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=,|$)")


# ---- running -------------------------------------------------------------------------------------
def sim(config, benches, corners, out, at=(), defines=()):
    """signoff sim of benches at corners, no mismatch samples; its output goes to out/sim.log.
    Returns {(bench, corner, params): {figure: value}} and the log's text."""
    out = ROOT / out
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", JOBS, "--out", str(out)]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    for name, value in defines:
        command += ["-D", f"{name}={value}"]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(" ".join(command) + "\n" + log)
    runs = {}
    for line in log.splitlines():
        head, sep, rest = line.partition(": ")
        words = head.split()
        if not sep or len(words) < 2 or words[0] not in benches or words[1] not in corners:
            continue
        params = tuple(sorted(tuple(w.split("=", 1)) for w in words[2:] if "=" in w))
        figures = {k: float(v) for k, v in _ITEM.findall(rest.replace(", ", ","))}
        runs[(words[0], words[1], params)] = figures
    return runs, log


def reason(out, bench, corner, params, log):
    """Why a run gave no figure: its 'no figure' line, else signoff's own words."""
    folder = ROOT / out / "spec" / bench / "_".join([corner] + [f"{k}_{v}" for k, v in params])
    for name in ("post.log", "command.log", "run.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if "no figure" in line:
                    return line.strip()
    for line in log.splitlines():
        if line.startswith(f"{bench} {corner}") and "exited" in line:
            return line.split(": ", 1)[1].strip()
    return f"no figure printed; see {folder.relative_to(ROOT)}"


def netlist_of(folder):
    """'extracted core' or 'schematic core', with the DAC's, from a run's cells.spice; "netlist
    not found" without one."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return "netlist not found"
    text = path.read_text(errors="replace")               # each cell's header names its netlist
    core = "extracted core" if "sapdrive_core, extracted" in text else "schematic core"
    dac = "extracted DAC" if "sapdrive_trim, extracted" in text else "schematic DAC"
    return f"{core}, {dac}"


# ---- limits --------------------------------------------------------------------------------------
def limit(row, source=LIMITS):
    """(min, max, unit) of a [[spec]] row, by name, of the locked limits file (or another)."""
    for spec in tomllib.loads(source.read_text())["spec"]:
        if spec["name"] == row:
            return spec.get("min"), spec.get("max"), spec.get("unit", "")
    raise KeyError(f"{source.name} has no row {row}")


def judge(value, bounds):
    """'met' or 'missed' against (min, max, unit)."""
    low, high, _ = bounds
    ok = (low is None or value >= low) and (high is None or value <= high)
    return "met" if ok else "missed"


def bound_text(bounds):
    low, high, unit = bounds
    parts = [f">= {low:g}"] if low is not None else []
    parts += [f"<= {high:g}"] if high is not None else []
    return " ".join(parts) + f" {unit}"
