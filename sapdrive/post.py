"""The common frame of the benches' post scripts.

signoff runs a post script after each run of a deck, from the project's root, with the run's folder
in $SIGNOFF_DIR; the deck's output is run.log there. run() checks that log (ngspice errors, the
transient-op fallback) and calls the bench's own figures(folder, log), which prints "name = number"
lines. A MeasureError means that the circuit did not do what the bench measures: the post prints why
and no figure, so the row gets no value and fails. Anything else (no $SIGNOFF_DIR, an unreadable
log, a bug) is a crash and exits non-zero.
"""
import os
from pathlib import Path

from .measure import MeasureError, check_log


def run(bench, figures):
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    try:
        check_log(log)
        figures(folder, log)
    except MeasureError as error:
        print(f"{bench}: no figure: {error}")
