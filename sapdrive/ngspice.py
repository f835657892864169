# --------------------------------------------------------------------------------------------------
# ngspice.py: command benches' ngspice runs and their logs
# --------------------------------------------------------------------------------------------------
# A command bench (trim, model) writes its own decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
# runs them here, one thread a run, and reads 'name = number' lines that must be printed once.

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError, check_log, read_value

__all__ = ["SPICEINIT", "env", "signoff_inputs", "start", "finish", "run", "once",
           "check_not_interleaved", "check_temperatures"]

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
TIMEOUT = 600           # s, one deck


# ---- the run's inputs ----------------------------------------------------------------------------
def env(name: str) -> str:
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"environment variable {name} is not set; run through signoff")
    return value


def signoff_inputs() -> tuple[Path, Path, Path, float]:
    """(run folder, header, netlist, vdd) that signoff gives a command bench."""
    run_dir = Path(env("SIGNOFF_DIR")).resolve()
    header = Path(env("SIGNOFF_HEADER")).resolve()
    netlist = Path(env("SIGNOFF_NETLIST")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return run_dir, header, netlist, vdd


# ---- running -------------------------------------------------------------------------------------
def start(run_dir: Path, name: str, text: str):
    """Write NAME.sp and start ngspice on it; its log is NAME.log (stdout and stderr, line by
    line, so that a note on stderr starts its own line)."""
    (run_dir / f"{name}.sp").write_text(text)
    log = open(run_dir / f"{name}.log", "wb")
    proc = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                            stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return proc, log


def finish(run_dir: Path, name: str, job) -> str:
    """Wait for a started run; its checked log text. Raises on a time-out, a non-zero exit or
    an unclean log."""
    proc, log = job
    try:
        proc.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        raise MeasureError(f"ngspice ran over {TIMEOUT} s on {name}.sp") from None
    finally:
        log.close()
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    if proc.returncode != 0:
        raise MeasureError(f"ngspice exited with {proc.returncode} on {name}.sp; see {name}.log")
    check_log(text)
    check_not_interleaved(text)
    return text


def run(run_dir: Path, name: str, text: str) -> str:
    """One deck, to the end: its checked log text."""
    return finish(run_dir, name, start(run_dir, name, text))


# ---- the log -------------------------------------------------------------------------------------
def once(text: str, name: str) -> float:
    """The value printed as 'name = number', which must be printed exactly once."""
    n = len(re.findall(r"^[ \t]*" + re.escape(name) + r"[ \t]*=", text, re.I | re.M))
    if n != 1:
        raise MeasureError(f"{name} is printed {n} times in the log, expected once")
    return read_value(text, name)


def check_not_interleaved(text: str) -> None:
    """Raise if a stderr message sits inside a stdout line: the log check and the readings both
    rely on whole lines."""
    for lineno, line in enumerate(text.splitlines(), start=1):
        m = re.search(r"(Note|Warning|Error|ERROR)\b", line)
        if m and line[: m.start()].strip():
            raise MeasureError(f"log line {lineno} mixes stdout and stderr: {line.strip()!r}")


def check_temperatures(text: str, expected: list[float]) -> None:
    """Raise unless the log's analyses ran at the expected temperatures, in order."""
    got = [float(x) for x in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)]
    if len(got) != len(expected) or any(abs(g - e) > 1e-6 for g, e in zip(got, expected)):
        raise MeasureError(
            f"the log shows {len(got)} analyses at temperatures that do not match the "
            f"{len(expected)} expected ({sorted(set(got))} against {sorted(set(expected))})"
        )
