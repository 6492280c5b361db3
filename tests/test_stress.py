import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import stress  # noqa: E402

LOGICAL = CASES / "stress_logical.txt"
EXPANDED = CASES / "stress_expanded.txt"

# two time points of each node; gate and top rise above the 1.2 V supply
WAVES = {
    "vdd": [1.2, 1.2], "inp": [0.6, 0.8], "out": [0.6, 0.2], "xdut.ph": [0.0, 1.2],
    "xdut.xs1.gate": [0.0, 2.0], "xdut.xs1.top": [1.2, 2.0], "xdut.xs1.stack": [0.0, 1.1],
    "xdut.xs1.phb": [1.2, 0.0],
}


def wave(word):
    """The value of an expression v(a)-v(b) or v(a), as ngspice would compute it."""
    total = np.zeros(2)
    for sign, name in ((1, word.split("-v(")[0]), (-1, "v(" + word.split("-v(")[1] if "-v(" in word else "")):
        if name:
            total += sign * np.array(WAVES[name[2:-1]])
    return total


def plan(tmp_path, capsys, expanded=EXPANDED, cells=("boost",)):
    target = tmp_path / "plan.json"
    code = stress.main(["plan", "--logical", str(LOGICAL), "--expanded", str(expanded), "--cells", *cells,
                        "--supply", "vdd", "--plan", str(target)])
    captured = capsys.readouterr()
    return code, captured, target


def peaks(tmp_path, capsys, target):
    assert stress.main(["pairs", "--plan", str(target)]) == 0
    words = capsys.readouterr().out.split()
    values = [float(np.max(np.abs(wave(word)))) for word in words]
    path = tmp_path / "peaks.txt"
    path.write_text(" ".join(f"{value:g}" for value in values) + "\n")
    return path


def report(tmp_path, capsys, target, peak_file, extra=()):
    table = tmp_path / "stress.txt"
    code = stress.main(["report", "--plan", str(target), "--peaks", str(peak_file), "--table", str(table), *extra])
    captured = capsys.readouterr()
    return code, captured, table


def figures_of(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_plan_saves_the_own_cells_only(tmp_path, capsys):
    code, captured, target = plan(tmp_path, capsys)
    assert code == 0, captured.err
    assert set(captured.out.split()) == set(WAVES) - {"xdut.ph", "xdut.xs1.phb"}
    content = json.loads(target.read_text())
    assert sorted(device["path"] for device in content["devices"]) == ["xdut.xs1.xm1", "xdut.xs1.xm4", "xdut.xs1.xm8"]
    assert {device["cell"] for device in content["devices"]} == {"boost"}

    # the kit cell inside boost stays outside, as does the one in clocks
    assert content["outside"] == {"sg13g2_inv_1": 4, "bench": 1}


def test_known_peaks(tmp_path, capsys):
    _, _, target = plan(tmp_path, capsys)
    code, captured, table = report(tmp_path, capsys, target, peaks(tmp_path, capsys, target),
                                   ("--boot", "boost"))
    assert code == 0, captured.err
    figures = figures_of(captured.out)
    assert figures["stress_channel_max"] == pytest.approx(1.8)
    assert figures["stress_junction_max"] == pytest.approx(2.0)
    assert figures["stress_vgd_max"] == pytest.approx(1.8)
    assert figures["stress_vdb_max"] == pytest.approx(2.0)
    assert figures["stress_vsb_max"] == pytest.approx(1.1)
    assert figures["stress_vds_max"] == pytest.approx(0.9)
    assert figures["stress_vgb_max"] == pytest.approx(2.0)
    assert figures["boot_vds_max"] == pytest.approx(0.9)
    assert figures["stress_devices"] == 3
    lines = table.read_text().splitlines()
    assert "stress worst vgd 1.8000 V at xdut.xs1.xm1 (boost)" in lines
    assert "stress worst vdb 2.0000 V at xdut.xs1.xm8 (boost)" in lines
    assert ("stress boosted xdut.xs1.gate 2.0000 V: xdut.xs1.xm1:g xdut.xs1.xm4:g xdut.xs1.xm8:d") in lines
    assert "stress boosted xdut.xs1.top 2.0000 V: xdut.xs1.xm4:s xdut.xs1.xm4:b" in lines
    assert not any(line.startswith("stress boosted vdd") for line in lines)
    assert "stress worst vds 0.9000 V at xdut.xs1.xm8 (boost)" in lines
    assert "stress outside sg13g2_inv_1 4 devices" in lines


def test_worst_in_either_order(tmp_path, capsys):
    lines = EXPANDED.read_text().splitlines()
    reordered = tmp_path / "expanded.txt"
    reordered.write_text("\n".join(lines[:3] + list(reversed(lines[3:-1])) + lines[-1:]) + "\n")
    _, _, target = plan(tmp_path, capsys, expanded=reordered)
    code, captured, table = report(tmp_path, capsys, target, peaks(tmp_path, capsys, target))
    assert code == 0, captured.err
    assert figures_of(captured.out)["stress_vgd_max"] == pytest.approx(1.8)
    assert "stress worst vdb 2.0000 V at xdut.xs1.xm8 (boost)" in table.read_text().splitlines()


def test_cell_not_instantiated(tmp_path, capsys):
    code, captured, _ = plan(tmp_path, capsys, cells=("boost", "latch"))
    assert code != 0
    assert "instantiates no latch" in captured.err


def test_not_a_listing(tmp_path, capsys):
    garbled = tmp_path / "expanded.txt"
    garbled.write_text("n.xdut.xs1.xm1.nsg13_lv_nmos out gate inp 0 model\n")
    code, captured, _ = plan(tmp_path, capsys, expanded=garbled)
    assert code != 0
    assert "not an ngspice listing" in captured.err


def test_short_peaks(tmp_path, capsys):
    _, _, target = plan(tmp_path, capsys)
    peak_file = peaks(tmp_path, capsys, target)
    peak_file.write_text(" ".join(peak_file.read_text().split()[:-1]))
    code, captured, _ = report(tmp_path, capsys, target, peak_file)
    assert code != 0 and captured.out == ""
    assert "peaks for" in captured.err


def test_garbled_peak(tmp_path, capsys):
    _, _, target = plan(tmp_path, capsys)
    peak_file = peaks(tmp_path, capsys, target)
    words = peak_file.read_text().split()
    peak_file.write_text(" ".join(["nan"] + words[1:]))
    code, captured, _ = report(tmp_path, capsys, target, peak_file)
    assert code != 0 and captured.out == ""
    assert "not a peak voltage" in captured.err


def test_missing_files(tmp_path, capsys):
    code, captured, _ = report(tmp_path, capsys, tmp_path / "absent.json", tmp_path / "absent.txt")
    assert code != 0 and "does not exist" in captured.err
    _, _, target = plan(tmp_path, capsys)
    code, captured, _ = report(tmp_path, capsys, target, tmp_path / "absent.txt")
    assert code != 0 and "does not exist" in captured.err


def test_boot_cell_without_devices(tmp_path, capsys):
    _, _, target = plan(tmp_path, capsys)
    code, captured, _ = report(tmp_path, capsys, target, peaks(tmp_path, capsys, target), ("--boot", "clocks"))
    assert code != 0
    assert "no device of cell clocks" in captured.err
