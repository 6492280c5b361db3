from pathlib import Path

import pytest

from measure import area
from measure.common import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def fields(text):
    return area.parameters(text.split(), "test")


@pytest.mark.parametrize("model, text, kind, expected", [
    ("sg13_lv_nmos", "w=2u l=0.13u ng=1", "devices", (2 + 0.5) * (0.13 + 0.4 + 0.4)),
    ("sg13_lv_pmos", "w=4u l=0.13u ng=2", "devices", (2 + 0.5) * (2 * (0.13 + 0.4) + 0.4)),
    ("rppd", "w=0.5e-6 l=9e-6", "devices", (0.5 + 0.4) * (9 + 1.0)),
    ("cap_cmim", "w=10e-6 l=20e-6", "capacitors", (10 + 1.2) * (20 + 1.2)),
])
def test_footprint_of_each_kind(model, text, kind, expected):
    assert area.footprint(model, fields(text), "test") == (kind, pytest.approx(expected, rel=1e-9))


def test_footprint_grows_with_width_and_length():
    _, narrow = area.footprint("sg13_lv_nmos", fields("w=1u l=1u"), "test")
    _, wide = area.footprint("sg13_lv_nmos", fields("w=2u l=1u"), "test")
    _, long = area.footprint("sg13_lv_nmos", fields("w=1u l=2u"), "test")
    assert wide > narrow and long > narrow


@pytest.mark.parametrize("model, text", [
    ("sg13_lv_nmos", "w=2x l=0.13u"),
    ("sg13_lv_nmos", "l=0.13u"),
    ("sg13_lv_nmos", "w=2u l=0.13u ng=0"),
    ("mystery", "w=2u l=1u"),
])
def test_footprint_rejects(model, text):
    with pytest.raises(MeasureError):
        area.footprint(model, fields(text), "test")


def test_read_cell():
    cells, (devices, capacitors) = area.read_cell(CASES / "area_cell.spice")
    assert cells == {"sg13g2_inv_1": 1}
    expected = (2 + 0.5) * (2 * 0.53 + 0.4) + (2 + 0.5) * (1.4 + 0.4) + 0.9 * 10
    assert devices == pytest.approx(expected, rel=1e-9)
    assert capacitors == pytest.approx(11.2 * 11.2, rel=1e-9)


def test_read_cell_rejects(tmp_path):
    with pytest.raises(MeasureError):
        area.read_cell(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt g a b\nXM1 a b a a sg13_lv_nmos w=two l=1u\n.ends\n")
    with pytest.raises(MeasureError):
        area.read_cell(garbled)
    source = tmp_path / "source.spice"
    source.write_text(".subckt g a b\nV1 a b 1\n.ends\n")
    with pytest.raises(MeasureError):
        area.read_cell(source)
    open_cell = tmp_path / "open.spice"
    open_cell.write_text(".subckt g a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(MeasureError):
        area.read_cell(open_cell)


def test_cell_sizes():
    sizes = area.cell_sizes(CASES / "area_cells.lef")
    assert sizes == {"sg13g2_inv_1": pytest.approx(0.96 * 3.78), "sg13g2_nor2_1": pytest.approx(1.44 * 3.78)}


def test_cell_sizes_rejects(tmp_path):
    with pytest.raises(MeasureError):
        area.cell_sizes(tmp_path / "absent.lef")
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\n")
    with pytest.raises(MeasureError):
        area.cell_sizes(empty)


def test_instances():
    assert area.instances(CASES / "area_top.spice") == {"sketch": 2, "drawn": 1}


# two drawn cells fix a scale of 4 for devices and 2 for capacitors
NETLISTS = {
    "first": ({}, [100.0, 0.0]),
    "second": ({}, [10.0, 50.0]),
    "other": ({"sg13g2_inv_1": 2}, [20.0, 30.0]),
}
DRAWN = {"first": 400.0, "second": 140.0}
LEF = {"sg13g2_inv_1": 3.5}


@pytest.mark.parametrize("order", [1, -1])
def test_estimate_scales(order):
    drawn = dict(list(DRAWN.items())[::order])
    counts = dict(list({"first": 1, "second": 1, "other": 3}.items())[::order])
    scales, rows = area.estimate(counts, NETLISTS, drawn, LEF)
    assert list(scales) == [pytest.approx(4.0), pytest.approx(2.0)]
    found = {cell: (count, value, source) for cell, count, value, source in rows}
    assert found["first"] == (1, 400.0, "drawn")
    assert found["other"] == (3, pytest.approx(4 * 20 + 2 * 30 + 2 * 3.5 / area.ROW_UTILISATION), "estimated")


def test_estimate_rejects():
    with pytest.raises(MeasureError):
        area.estimate({"first": 1}, NETLISTS, {"first": 400.0}, LEF)
    with pytest.raises(MeasureError):
        area.estimate({"missing": 1}, NETLISTS, DRAWN, LEF)
    with pytest.raises(MeasureError):
        area.estimate({"other": 1}, NETLISTS, DRAWN, {})
    with pytest.raises(MeasureError):
        area.estimate({"other": 1}, NETLISTS, {"first": 400.0, "other": 10.0}, LEF)
