"""The common frame of the post scripts (sapdrive.post): a MeasureError gives no figure, a void log too."""
from pathlib import Path

import pytest

from sapdrive import post
from sapdrive.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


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
