import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

SCHEMATIC = """.subckt amp vdd vss a b out
XM1_0 a in vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM1_1 a in vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM3 a c vss vss sg13_lv_nmos w=6u l=0.3u ng=3 m=1
XR1 a c vss rppd w=1e-6 l=6e-6 m=1
.ends
"""

# three M3 fingers, one of them drawn with drain and source swapped, two M1 units and a dummy
EXTRACTED = """.subckt amp vdd vss a b out
X0 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u pre_layout=0
X1 vdd in a vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.5u pre_layout=0
X2 vss c a vss sg13_lv_nmos ad=0.25p pd=2u as=0.5p ps=3u w=2u l=0.3u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.3u pre_layout=0
X4 a in vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.5u pre_layout=0
X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u pre_layout=0
X6 a c vss rppd l=6u w=1u
C0 a vss 1.5e-15
.ends
"""


def write(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "x.spice").write_text(extracted)
    (tmp_path / "s.spice").write_text(schematic)
    return tmp_path / "x.spice", tmp_path / "s.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13"):
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_join_into_schematic_device(tmp_path):
    text = fingers.join(*write(tmp_path))
    found = devices(text)
    nets, parameters = found["X0"]
    assert nets == ["a", "c", "vss", "vss"]
    assert float(parameters["w"]) == pytest.approx(2e-6)
    assert parameters["ng"] == "1" and parameters["m"] == "3"
    # per finger, and the swapped finger adds its source side to the drain
    assert float(parameters["ad"]) == pytest.approx(0.5e-12)
    assert float(parameters["as"]) == pytest.approx(0.25e-12)
    assert float(parameters["pd"]) == pytest.approx(3e-6)
    assert float(parameters["ps"]) == pytest.approx(2e-6)
    assert parameters["pre_layout"] == "0"
    assert "X2" not in found and "X5" not in found


def twenty_fingers(drain_first):
    """An unmatched 20-finger device whose fingers alternate in orientation, as in a shared-diffusion row."""
    lines = [".subckt amp vdd vss a b out"]
    for index in range(20):
        inner = index % 2 == 1
        nets = "out c vss vss" if inner != drain_first else "vss c out vss"
        lines.append(f"X{index} {nets} sg13_lv_nmos ad=0.6p pd=2.4u as=0.3p ps=1.2u w=2u l=0.3u pre_layout=0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("drain_first", [True, False])
def test_twenty_fingers_keep_their_fringe_and_junctions(tmp_path, drain_first):
    schematic = ".subckt amp vdd vss a b out\nXM5 out c vss vss sg13_lv_nmos w=40u l=0.3u ng=20 m=1\n.ends\n"
    found = devices(fingers.join(*write(tmp_path, twenty_fingers(drain_first), schematic)))
    assert len(found) == 1
    (nets, parameters), = found.values()
    assert float(parameters["w"]) == pytest.approx(2e-6)
    assert parameters["ng"] == "1" and parameters["m"] == "20"
    # ten fingers of each orientation give 9p a side in all, as Magic has it
    out_area = parameters["ad"] if nets[0] == "out" else parameters["as"]
    assert float(out_area) * 20 == pytest.approx(9e-12)
    assert float(parameters["pd"]) * 20 == pytest.approx(36e-6)
    assert float(parameters["ps"]) * 20 == pytest.approx(36e-6)


def test_matched_fingers_are_never_averaged(tmp_path):
    found = devices(fingers.join(*write(tmp_path), matched=["M3"]))
    # X0 and X5 are the same finger twice, so one line with m = 2 is exact; X2 is drawn the other way
    assert sorted(found) == ["X0", "X1", "X2", "X3", "X4"]
    assert found["X0"][1]["m"] == "2" and found["X0"][1]["ng"] == "1"
    assert found["X2"][1]["m"] == "1" and found["X2"][1]["ng"] == "1"
    for name in ("X0", "X2"):
        assert float(fingers.value(found[name][1]["w"], name)) == pytest.approx(2e-6)
    # each line keeps its own orientation and junctions
    assert found["X0"][0] == ["a", "c", "vss", "vss"]
    assert float(fingers.value(found["X0"][1]["ad"], "X0")) == pytest.approx(0.5e-12)
    assert float(fingers.value(found["X0"][1]["as"], "X0")) == pytest.approx(0.25e-12)
    assert found["X2"][0] == ["vss", "c", "a", "vss"]
    assert float(fingers.value(found["X2"][1]["ad"], "X2")) == pytest.approx(0.25e-12)
    assert float(fingers.value(found["X2"][1]["as"], "X2")) == pytest.approx(0.5e-12)


def test_matched_fingers_that_differ_stay_apart(tmp_path):
    # an end finger with a larger outer junction is not the same device as an inner one
    extracted = EXTRACTED.replace("X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u",
                                  "X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.6u")
    found = devices(fingers.join(*write(tmp_path, extracted), matched=["M3"]))
    assert sorted(found) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all(found[name][1]["m"] == "1" for name in ("X0", "X2", "X5"))
    assert float(fingers.value(found["X5"][1]["as"], "X5")) == pytest.approx(0.4e-12)


def test_identical_units_of_two_matched_devices_merge(tmp_path):
    # M1_0 and M1_1 are identical units in the same place of the circuit, so they merge as well
    extracted = EXTRACTED.replace("X1 vdd in a vdd", "X1 a in vdd vdd")
    found = devices(fingers.join(*write(tmp_path, extracted), matched=["M1_*"]))
    assert "X4" not in found and found["X1"][1]["m"] == "2"
    # the unmatched M3 is joined as before
    assert found["X0"][1]["m"] == "3"


def test_matched_pattern_needs_its_own_name(tmp_path):
    # M1_* must not take M13_0 along
    assert fingers.is_matched("XM1_0", ["M1_*"])
    assert not fingers.is_matched("XM13_0", ["M1_*"])
    assert fingers.is_matched("XM3", ["M1_*", "M3"])
    assert not fingers.is_matched("XM33", ["M3"])


def test_units_and_dummies_stay_apart(tmp_path):
    found = devices(fingers.join(*write(tmp_path)))
    assert sorted(found) == ["X0", "X1", "X3", "X4"]
    assert found["X1"][1]["ng"] == "1" and found["X4"][1]["ng"] == "1"
    assert found["X1"][1]["m"] == "1" and found["X4"][1]["m"] == "1"
    assert float(found["X1"][1]["w"]) == pytest.approx(5e-6)


def test_other_lines_are_kept(tmp_path):
    text = fingers.join(*write(tmp_path))
    assert "X6 a c vss rppd l=6u w=1u" in text
    assert "C0 a vss 1.5e-15" in text
    assert text.splitlines()[0] == ".subckt amp vdd vss a b out"


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0]])
def test_join_in_either_order(tmp_path, order):
    lines = EXTRACTED.splitlines()
    body = [lines[1 + index] for index in order]
    text = fingers.join(*write(tmp_path, "\n".join([lines[0], *body, *lines[7:]]) + "\n"))
    joined = [entry for entry in devices(text).values() if entry[1].get("m") == "3"]
    assert len(joined) == 1
    assert float(joined[0][1]["w"]) == pytest.approx(2e-6)
    drain_area = joined[0][1]["ad"] if joined[0][0][0] == "a" else joined[0][1]["as"]
    assert float(drain_area) == pytest.approx(0.5e-12)


def test_missing_finger_fails(tmp_path):
    extracted = EXTRACTED.replace("X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u pre_layout=0\n", "")
    with pytest.raises(fingers.NetlistError, match="2 fingers"):
        fingers.join(*write(tmp_path, extracted))


def test_wrong_length_fails(tmp_path):
    extracted = EXTRACTED.replace("X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u",
                                  "X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.4u")
    with pytest.raises(fingers.NetlistError, match="the schematic 3"):
        fingers.join(*write(tmp_path, extracted))


@pytest.mark.parametrize("garbled, words", [
    ("w=2x l=0.3u", "not a number"), ("w= l=0.3u", "not a parameter"), ("w=2u", "has no l"), ("w=2u l0.3u", "not a parameter"),
])
def test_garbled_device_fails(tmp_path, garbled, words):
    extracted = EXTRACTED.replace("X0 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u",
                                  f"X0 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u {garbled}")
    with pytest.raises(fingers.NetlistError, match=words):
        fingers.join(*write(tmp_path, extracted))


def test_missing_matched_finger_fails(tmp_path):
    extracted = EXTRACTED.replace("X5 a c vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u pre_layout=0\n", "")
    with pytest.raises(fingers.NetlistError, match="2 fingers"):
        fingers.join(*write(tmp_path, extracted), matched=["M3"])


def test_missing_file_fails(tmp_path, capsys):
    _, schematic = write(tmp_path)
    code = fingers.main([str(tmp_path / "none.spice"), str(schematic), "-o", str(tmp_path / "out.spice")])
    assert code == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_schematic_without_mos_fails(tmp_path):
    with pytest.raises(fingers.NetlistError, match="no MOS"):
        fingers.join(*write(tmp_path, schematic=".subckt amp a\n.ends\n"))
