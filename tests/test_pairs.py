import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import pairs  # noqa: E402
from measure.common import MeasureError  # noqa: E402

# inp and inn each carry 2 fF to vss and 1 fF to vrep, a and b 40 fF to vss, and each input
# feeds a chain of three rppd segments to s with 0.5 fF on every inner node
SYMMETRIC = """* two-sided cell, extracted
.subckt cell vdd vss inp inn a b vrep
X1 inp p1 vss rppd l=30u w=0.5u
X2 p1 p2 vss rppd l=30u w=0.5u
X3 p2 s vss rppd l=30u w=0.5u
X4 inn n1 vss rppd l=30u w=0.5u
X5 n1 n2 vss rppd l=30u w=0.5u
X6 n2 s vss rppd l=30u w=0.5u
X7 vss vss vss rppd l=30u w=0.5u
Cw0 inp vss 2f
Cw1 inn vss 2e-15
Cw2 inp vrep 1f
Cw3 vrep inn
+ 1f
Cw4 a vss 40f
Cw5 b vss 40f
Cw6 p1 vss 0.5f
Cw7 p2 vss 0.5f
Cw8 n1 vss 0.5f
Cw9 n2 vss 0.5f
.ends
"""


def check(text, tmp_path, capsys, *arguments):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    code = pairs.main([str(path), *arguments])
    return code, capsys.readouterr()


def rows_of(text, pair_list=(), victims=(), chains=()):
    return {row[0]: row[1:] for row in pairs.compare(pairs.Wiring(text, "cell"), pair_list, victims, chains)}


def test_known_totals_and_coupling():
    rows = rows_of(SYMMETRIC, ["inp,inn", "a,b"], ["vrep"])
    assert rows["inp/inn"][:2] == pytest.approx((3e-15, 3e-15), rel=1e-12)
    assert rows["inp/inn to vrep"][:2] == pytest.approx((1e-15, 1e-15), rel=1e-12)
    assert rows["a/b"][:2] == pytest.approx((40e-15, 40e-15), rel=1e-12)


def test_symmetric_cell_passes(tmp_path, capsys):
    code, output = check(SYMMETRIC, tmp_path, capsys, "--pair", "inp,inn", "--pair", "a,b", "--chain", "inp,inn,s",
                         "--victim", "vrep")
    assert code == 0, output.err
    assert "0 unequal" in output.out
    assert "UNEQUAL" not in output.out


# the check must fail here: inn runs beside vrep for 0.5 fF more than inp does
@pytest.mark.parametrize("extra", ["Cw10 inn vrep 0.5f", "Cw10 inp vrep 0.5f"])
def test_one_sided_coupling_fails(tmp_path, capsys, extra):
    text = SYMMETRIC.replace(".ends", extra + "\n.ends")
    code, output = check(text, tmp_path, capsys, "--pair", "inp,inn", "--victim", "vrep")
    assert code == 1
    assert "inp/inn to vrep" in output.out and "UNEQUAL" in output.out
    assert "2 unequal" in output.out


@pytest.mark.parametrize("first,second,equal", [
    (100e-15, 100.9e-15, True), (100.9e-15, 100e-15, True),
    (100e-15, 101.2e-15, False), (101.2e-15, 100e-15, False),
    (10e-15, 10.29e-15, True), (10e-15, 10.31e-15, False), (10.31e-15, 10e-15, False),
])
def test_bar_is_one_percent_or_a_third_of_a_femtofarad(first, second, equal):
    difference, allowed = pairs.judge(first, second)
    assert difference == pytest.approx(abs(first - second))
    assert (difference <= allowed) is equal


def test_chains_pair_node_by_node():
    text = SYMMETRIC.replace("Cw9 n2 vss 0.5f", "Cw9 n2 vss 0.9f")
    rows = rows_of(text, chains=["inp,inn,s"])
    assert list(rows) == ["inp/inn chain node 1", "inp/inn chain node 2"]
    assert rows["inp/inn chain node 2"][:2] == pytest.approx((0.5e-15, 0.9e-15), rel=1e-12)
    assert rows["inp/inn chain node 2"][2] > rows["inp/inn chain node 2"][3]


@pytest.mark.parametrize("change,words", [
    (("X6 n2 s vss", "X6 n2 n3 vss"), "stops at"),
    (("X3 p2 s vss", "X3 p2 s vss rppd l=1u w=1u\nX8 p2 q vss"), "branches"),
    (("X5 n1 n2 vss rppd l=30u w=0.5u\n", ""), "stops at"),
])
def test_broken_chains_fail(tmp_path, capsys, change, words):
    code, output = check(SYMMETRIC.replace(*change), tmp_path, capsys, "--chain", "inp,inn,s")
    assert code == 1
    assert output.out == ""
    assert words in output.err


def test_chains_of_unequal_length_fail():
    text = SYMMETRIC.replace("X6 n2 s vss", "X6 n2 n3 vss").replace(".ends", "X9 n3 s vss rppd l=30u w=0.5u\n.ends")
    with pytest.raises(MeasureError, match="2 and 3 inner nodes"):
        rows_of(text, chains=["inp,inn,s"])


@pytest.mark.parametrize("text,arguments,words", [
    (SYMMETRIC, ["--pair", "inp,inx"], "no net inx"),
    (SYMMETRIC, ["--pair", "inp,inn", "--victim", "vrap"], "no net vrap"),
    (SYMMETRIC, ["--pair", "inp"], "not two nets"),
    (SYMMETRIC, ["--victim", "vrep"], "no pair"),
    (SYMMETRIC.replace("40f", "forty"), ["--pair", "a,b"], "not a number"),
    (SYMMETRIC.replace("Cw4 a vss 40f", "Cw4 a vss"), ["--pair", "a,b"], "has no value"),
    ("* empty\n.subckt cell a b\n.ends\n", ["--pair", "a,b"], "no capacitor"),
])
def test_garbled_inputs_fail(tmp_path, capsys, text, arguments, words):
    code, output = check(text, tmp_path, capsys, *arguments)
    assert code == 1
    assert output.out == ""
    assert words in output.err


def test_missing_netlist_fails(tmp_path, capsys):
    assert pairs.main([str(tmp_path / "none.spice"), "--pair", "a,b"]) == 1
    assert "cannot be read" in capsys.readouterr().err
