# --------------------------------------------------------------------------------------------------
# test_hvi.py: the stand-in check of diff/tap.22 (layout/hvi_check.py) on made-up cells: a tap
# 0.20 um inside hvi passes, one 0.10 um inside or on hvi's edge is a miss, a cell with no hvi fails
# --------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from conftest import load_layout

hvi_check = load_layout("hvi_check")


def _cell(path, inset, hvi=True):
    """A 10 x 5 um hvi box with a 0.41 um tap strip, `inset` um inside its left edge."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("made_up")
    if hvi:
        c.shapes(ly.layer(75, 20)).insert(db.DBox(0, 0, 10, 5))
    c.shapes(ly.layer(65, 44)).insert(db.DBox(inset, 1, inset + 0.41, 4))
    c.shapes(ly.layer(65, 20)).insert(db.DBox(3, 1, 5, 4))
    ly.write(str(path))
    return str(path)


@pytest.mark.parametrize("inset, n", [(0.20, 0), (0.18, 0), (0.10, 1), (0.0, 1)])
def test_tap_inset(tmp_path, inset, n):
    name, places = hvi_check.misses(_cell(tmp_path / "c.gds", inset))
    assert name == "made_up" and len(places) == n


def test_main_exit_status(tmp_path):
    good, bad = _cell(tmp_path / "good.gds", 0.3), _cell(tmp_path / "bad.gds", 0.05)
    assert hvi_check.main([good]) == 0
    assert hvi_check.main([good, bad]) == 1


def test_no_hvi_is_no_pass(tmp_path):
    with pytest.raises(SystemExit):
        hvi_check.misses(_cell(tmp_path / "c.gds", 0.3, hvi=False))
