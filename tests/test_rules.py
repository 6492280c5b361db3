import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "layout") not in sys.path:
    sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import rules  # noqa: E402

LAYERS = rules.kit_layers()


# helpers

class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sketch")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        return self

    def tie(self, x1, y1, x2, y2, metal=True):
        self.box("Activ", x1, y1, x2, y2).box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box("Cont", x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)
        if metal:
            self.box("Metal1", x1, y1, x2, y2)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path


def violations(sketch, tmp_path):
    return rules.check_file(sketch.write(tmp_path / "sketch.gds"), LAYERS)


def run(paths, capsys):
    code = rules.main([str(path) for path in paths])
    return code, capsys.readouterr()


# LU.b

@pytest.mark.parametrize("far_edge, count", [(20.9, 0), (21.1, 1)])
def test_nplus_distance_to_tie(tmp_path, far_edge, count):
    sketch = Sketch().tie(0, 0, 1, 1).box("Activ", 5, 0, far_edge, 1)
    found = violations(sketch, tmp_path)
    assert len(found) == count
    if count:
        assert found[0].startswith("LU.b")
        assert "(21.000, 0.000)-(21.100, 1.000)" in found[0]


@pytest.mark.parametrize("corner, count", [(14.6, 0), (14.7, 1)])
def test_nplus_distance_is_euclidean(tmp_path, corner, count):
    # far corners 19.94 um and 20.08 um from the tie's corner, on the diagonal
    sketch = Sketch().tie(0, 0, 1, 1).box("Activ", corner - 0.5, corner - 0.5, corner + 0.5, corner + 0.5)
    far = ((corner + 0.5 - 1) ** 2 * 2) ** 0.5
    assert (far > 20) == bool(count)
    assert len(violations(sketch, tmp_path)) == count


def test_tie_without_metal_does_not_count(tmp_path):
    sketch = Sketch().tie(0, 0, 1, 1, metal=False).box("Activ", 5, 0, 6, 1)
    assert len(violations(sketch, tmp_path)) == 1


def test_nplus_without_any_tie_fails(tmp_path):
    assert len(violations(Sketch().box("Activ", 0, 0, 1, 1), tmp_path)) == 1


def test_nplus_in_nwell_and_pplus_are_exempt(tmp_path):
    sketch = Sketch().tie(0, 0, 1, 1)
    sketch.box("NWell", 40, -1, 50, 2).box("Activ", 41, 0, 49, 1)
    sketch.box("Activ", 60, 0, 61, 1).box("pSD", 59.9, -0.1, 61.1, 1.1)
    assert violations(sketch, tmp_path) == []


# wide-metal spacing

def pair(layer, width, length, space, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return (Sketch().box(layer, 0, 0, width, length)
            .box(layer, width + space, 0, width + space + 0.2, neighbour_length))


@pytest.mark.parametrize("layer, width, space, count", [
    ("Metal1", 0.4, 0.21, 1), ("Metal1", 0.4, 0.23, 0),
    ("Metal1", 0.3, 0.19, 0),
    ("Metal3", 0.5, 0.23, 1), ("Metal3", 0.5, 0.25, 0),
    ("Metal5", 0.4, 0.23, 1), ("Metal2", 0.39, 0.22, 0),
])
def test_space_beside_wide_line(tmp_path, layer, width, space, count):
    found = violations(pair(layer, width, 2.0, space), tmp_path)
    assert len(found) == count
    if count:
        assert found[0].startswith(f"{layer} wide spacing: space {space:.3f} um")


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.1, 1)])
def test_short_run_is_exempt(tmp_path, run, count):
    assert len(violations(pair("Metal1", 0.4, 3.0, 0.2, neighbour_length=run), tmp_path)) == count


@pytest.mark.parametrize("space, run, count", [(0.55, 12.0, 1), (0.65, 12.0, 0), (0.55, 9.0, 0)])
def test_very_wide_line(tmp_path, space, run, count):
    found = violations(pair("Metal2", 11.0, 12.0, space, neighbour_length=run), tmp_path)
    assert len(found) == count
    if count:
        assert "needs 0.6 um" in found[0]


@pytest.mark.parametrize("width, space, run, count", [
    (6.0, 4.9, 60.0, 1), (6.0, 5.1, 60.0, 0), (6.0, 4.9, 45.0, 0), (4.8, 4.9, 60.0, 0),
])
def test_topmetal2(tmp_path, width, space, run, count):
    found = violations(pair("TopMetal2", width, 60.0, space, neighbour_length=run), tmp_path)
    assert len(found) == count


def test_notch_beside_wide_part(tmp_path):
    sketch = Sketch().box("Metal1", 0, 0, 0.5, 3).box("Metal1", 0, 3, 1.0, 3.3).box("Metal1", 0.7, 0, 1.0, 3)
    assert len(violations(sketch, tmp_path)) == 1


# files

def test_clean_file_passes(tmp_path, capsys):
    path = Sketch().tie(0, 0, 1, 1).box("Activ", 3, 0, 4, 1).write(tmp_path / "clean.gds")
    code, out = run([path], capsys)
    assert code == 0
    assert "clean" in out.out


def test_violation_sets_exit_status(tmp_path, capsys):
    clean = Sketch().tie(0, 0, 1, 1).write(tmp_path / "clean.gds")
    broken = pair("Metal1", 0.4, 2.0, 0.2).write(tmp_path / "broken.gds")
    code, out = run([clean, broken], capsys)
    assert code == 1
    assert f"{broken}: Metal1 wide spacing" in out.out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run([tmp_path / "absent.gds"], capsys)
    assert code == 2
    assert "no such GDS file" in out.err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, out = run([path], capsys)
    assert code == 2
    assert "unreadable" in out.err or "top cell" in out.err


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, out = run([path], capsys)
    assert code == 2


def test_missing_layer_table_fails(tmp_path, capsys):
    path = Sketch().tie(0, 0, 1, 1).write(tmp_path / "clean.gds")
    code, out = run([path, "--layers", str(tmp_path / "nokit.lyp")], capsys)
    assert code == 2
    assert "layer table" in out.err
