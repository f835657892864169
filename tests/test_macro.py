# --------------------------------------------------------------------------------------------------
# test_macro.py: the macro's wiring and its LEF on made-up subcells (layout/sapdrive_macro.py,
# layout/gds2lef.py): ports found from labels wherever they are, pins at the edge, wide nets wide
# --------------------------------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from conftest import ROOT, load_layout


macro = load_layout("sapdrive_macro")
gds2lef = load_layout("gds2lef")


# ---- made-up subcells: metal4 columns, labelled, at places the test chooses ----------------------
def _cell(path, name, w, h, columns):
    """columns: (port, x, y1, y2); each a 0.4 um metal4 column with its label at its middle."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    m4, lbl = ly.layer(71, 20), ly.layer(71, 5)
    c.shapes(ly.layer(75, 20)).insert(db.DBox(0, 0, w, h))          # an outline (hvi)
    for port, x, y1, y2 in columns:
        c.shapes(m4).insert(db.DBox(x, y1, x + 0.4, y2))
        c.shapes(lbl).insert(db.DText(port, db.DTrans(db.DVector(x + 0.2, (y1 + y2) / 2))))
    ly.write(str(path))


CORE_COLS = [("trima", 5.0, 20, 40), ("fb", 6.8, 3, 30), ("inp", 8.6, 3, 30), ("trimb", 12.2, 20, 40),
             ("out", 20.0, 2, 50), ("vss", 25.4, 2, 50), ("ibias", 26.3, 30, 31), ("vdd", 30.0, 10, 50),
             ("en", 40.0, 25, 35), ("vbt", 40.9, 30, 45)]
TRIM_COLS = [("t0", 2.0, 1, 5), ("t1", 2.9, 1, 5), ("t2", 3.8, 1, 5), ("t3", 4.7, 1, 5), ("t4", 5.6, 1, 5),
             ("trima", 8.0, 10, 18), ("trimb", 8.9, 10, 18), ("vbt", 9.8, 10, 18), ("vdd", 10.7, 10, 18),
             ("vss", 11.6, 10, 18)]


@pytest.fixture
def built(tmp_path):
    _cell(tmp_path / "core.gds", "sapdrive_core", 60, 55, CORE_COLS)
    _cell(tmp_path / "trim.gds", "sapdrive_trim", 14, 19, TRIM_COLS)
    out = tmp_path / "sapdrive.gds"
    r = macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(out))
    return r, out, tmp_path


def test_every_pin_at_the_bottom_edge(built):
    r, out, _ = built
    assert sorted(r["pins"]) == sorted(macro.PINS)
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell("sapdrive")
    texts = {s.text.string: s.text for s in top.shapes(ly.find_layer(71, 5)).each()}
    assert sorted(texts) == sorted(macro.PINS)
    boxes = [s.dbox for s in top.shapes(ly.find_layer(71, 16)).each()]
    assert all(b.bottom == 0 for b in boxes) and len(boxes) == len(macro.PINS)


def test_wide_nets_carry_the_peak(built):
    r, _, _ = built
    for net in macro.WIDE_NETS:
        x1, x2 = r["pins"][net]
        assert (x2 - x1) * macro.MET4_MA >= macro.PEAK_MA
        assert r["narrow"][net] * macro.MET4_MA >= macro.PEAK_MA


def test_tracks_join_core_and_dac(built):
    r, _, _ = built
    assert set(r["tracks"]) == {"out", "vbt", "trima", "trimb", "vdd", "vss"}
    assert all(count >= 2 for count in r["vias"].values())       # two via3 at least a column


def test_a_moved_port_moves_its_pin(tmp_path):
    cols = [(p, x + 1.5 if p == "inp" else x, y1, y2) for p, x, y1, y2 in CORE_COLS]
    _cell(tmp_path / "a.gds", "sapdrive_core", 60, 55, CORE_COLS)
    _cell(tmp_path / "b.gds", "sapdrive_core", 60, 55, cols)
    ra = macro.build(str(tmp_path / "a.gds"), None, str(tmp_path / "a_out.gds"))
    rb = macro.build(str(tmp_path / "b.gds"), None, str(tmp_path / "b_out.gds"))
    assert rb["pins"]["inp"][0] == pytest.approx(ra["pins"]["inp"][0] + 1.5)


def test_a_blocked_column_is_refused(tmp_path):
    cols = CORE_COLS + [("x", 8.6, 1.0, 2.0)]                       # metal4 under inp's column
    _cell(tmp_path / "c.gds", "sapdrive_core", 60, 55, cols)
    with pytest.raises(SystemExit, match="inp"):
        macro.build(str(tmp_path / "c.gds"), None, str(tmp_path / "c_out.gds"))


def test_lef_pins_size_and_obstructions(built):
    r, out, tmp = built
    lef = tmp / "sapdrive.lef"
    gds2lef.write(str(out), str(lef), str(ROOT / "cells" / "sapdrive.spice"))
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(size[1]) == pytest.approx(r["w"]) and float(size[2]) == pytest.approx(r["h"])
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == macro.PINS                                       # the .subckt line's order
    assert "USE POWER" in text.split("PIN vdd")[1].split("END vdd")[0]
    assert "USE GROUND" in text.split("PIN vss")[1].split("END vss")[0]
    obs = text.split("  OBS")[1]
    assert "LAYER met4 ;" in obs
    for net in ("out", "vdd", "vss"):                               # no OBS over a pin
        x1, x2 = r["pins"][net]
        for m in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", obs.split("LAYER met4 ;")[1]):
            a, b, c, d = map(float, m.groups())
            assert not (a < x2 and c > x1 and b < macro.PIN_H and d > 0)


def test_both_floorplans(tmp_path):
    _cell(tmp_path / "core.gds", "sapdrive_core", 60, 55, CORE_COLS)
    _cell(tmp_path / "trim.gds", "sapdrive_trim", 14, 19, TRIM_COLS)
    found = {}
    for mode in ("below", "beside"):
        r = macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(tmp_path / f"{mode}.gds"), mode)
        assert r["mode"] == mode and sorted(r["pins"]) == sorted(macro.PINS)
        found[mode] = r["w"] * r["h"]
    auto = macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(tmp_path / "auto.gds"))
    assert auto["w"] * auto["h"] == pytest.approx(min(found.values()))


def test_beside_needs_every_dac_column_down(tmp_path):
    cols = TRIM_COLS + [("x", 10.7, 5.0, 6.0)]                      # metal4 under the DAC's vdd
    _cell(tmp_path / "core.gds", "sapdrive_core", 60, 55, CORE_COLS)
    _cell(tmp_path / "trim.gds", "sapdrive_trim", 14, 19, cols)
    with pytest.raises(SystemExit, match="no floorplan"):
        macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(tmp_path / "o.gds"), "beside")
    r = macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(tmp_path / "o.gds"))
    assert r["mode"] == "below"


def test_dac_under_the_pin_columns(tmp_path):
    """A DAC nearly as wide as the core lies under it at MARGIN: the pin columns run down over it,
    its own metal4 (right of every pin column) clear of them."""
    _cell(tmp_path / "core.gds", "sapdrive_core", 60, 55, CORE_COLS)
    right = [(p, x + 44.0, y1, y2) for p, x, y1, y2 in TRIM_COLS]
    _cell(tmp_path / "trim.gds", "sapdrive_trim", 58, 19, right)
    r = macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(tmp_path / "o.gds"), "below")
    assert r["dac"][0] == pytest.approx(macro.MARGIN)
    assert r["w"] == pytest.approx(60 + 2 * macro.MARGIN)
    assert sorted(r["pins"]) == sorted(macro.PINS)


def test_dac_metal4_kept_off_the_pin_columns(tmp_path):
    """A DAC whose metal4 would lie under a pin column moves right until it keeps KEEP clear."""
    _cell(tmp_path / "core.gds", "sapdrive_core", 60, 55, CORE_COLS)
    _cell(tmp_path / "trim.gds", "sapdrive_trim", 58, 19, TRIM_COLS)
    r = macro.build(str(tmp_path / "core.gds"), str(tmp_path / "trim.gds"), str(tmp_path / "o.gds"), "below")
    dx = r["dac"][0]
    assert dx > macro.MARGIN
    pins = {n: r["pins"][n] for n, (sub, _) in macro.PIN_OF.items() if sub == "core"}
    for _, x, _, _ in TRIM_COLS:
        a, b = x + dx, x + 0.4 + dx
        for n, (p1, p2) in pins.items():
            assert b + macro.KEEP <= p1 + 1e-6 or a - macro.KEEP >= p2 - 1e-6, n
