import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import margins  # noqa: E402
from measure.common import MeasureError  # noqa: E402

CELLS = (CASES / "margins_cells.spice").read_text()


def echoed(lines):
    """The probe lines' names, in the order that the deck echoes them."""
    return [line.split('"')[1].split()[1] for line in lines.splitlines() if line.startswith("echo")]


def log(values, extra=""):
    lines = ["residual 0.1", "reference 10.0"] + [f"{kind} {role} {value}" for (kind, role), value in values.items()]
    return "\n".join(lines) + "\n" + extra


# identification of devices by their nets

def test_every_role_found_with_drain_and_source_either_way():
    text = margins.probe_lines(CELLS, with_currents=True)
    assert "@n.xota.x8.nsg13_lv_pmos[vdss]" in text
    assert "@n.xota.x14.nsg13_lv_nmos[vds]" in text
    assert "@n.xota.x15.nsg13_lv_nmos[ids]" in text
    assert "@n.xbias.xmp7.nsg13_lv_pmos[ids]" in text
    assert echoed(text) == list(margins.OUTPUT_STAGE) + list(margins.MIRRORS)


def test_margins_alone_without_currents():
    text = margins.probe_lines(CELLS, with_currents=False)
    assert echoed(text) == list(margins.OUTPUT_STAGE)


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="0 devices match M10c"):
        margins.probe_lines(CELLS.replace("X8 x10 vcasp outp", "X8 x10 vcasn outp"), with_currents=False)


def test_duplicate_device_fails():
    extra = CELLS.replace("C1 a vss 1f", "C1 a vss 1f\nX17 x9 m7 vdd vdd sg13_lv_pmos w=2u l=0.13u")
    with pytest.raises(MeasureError, match="2 devices match M9 "):
        margins.probe_lines(extra, with_currents=False)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit bias"):
        margins.probe_lines(CELLS.split(".subckt bias")[0], with_currents=True)


# the printed lines

def test_parse_reads_every_line():
    values = margins.parse_log(log({("margin", "M9"): 0.05, ("current", "M17"): 40.0}),
                               [("margin", "M9"), ("current", "M17"), ("residual", ""), ("reference", "")])
    assert values[("margin", "M9")] == 0.05
    assert values[("current", "M17")] == 40.0
    assert values[("reference", "")] == 10.0


def test_parse_missing_line_fails():
    with pytest.raises(MeasureError, match="margin M10 was not printed"):
        margins.parse_log(log({("margin", "M9"): 0.05}), [("margin", "M9"), ("margin", "M10")])


def test_parse_garbled_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        margins.parse_log(log({}, "margin M9\n"), [])


def test_parse_empty_value_fails():
    with pytest.raises(MeasureError):
        margins.parse_log(log({}, "margin M9 \nmargin M10 0.1 0.2\n"), [])


def test_parse_nan_fails():
    with pytest.raises(MeasureError, match="nan"):
        margins.parse_log(log({("margin", "M9"): "nan"}), [("margin", "M9")])


def test_parse_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        margins.parse_log(log({("margin", "M9"): 0.1}, "margin M9 0.2\n"), [("margin", "M9")])


# worst margin and bias error

def test_worst_margin_in_both_orders():
    low = {("margin", "M9"): 0.08, ("margin", "M10c"): -0.002, ("current", "M17"): 0.0}
    high = {("margin", "M9"): 0.03, ("margin", "M10c"): 0.06}
    assert margins.worst_margin({0.4: low, 0.0: high}) == (-0.002, "M10c", 0.4)
    assert margins.worst_margin({0.0: high, 0.4: low}) == (-0.002, "M10c", 0.4)


def test_worst_margin_of_nothing_fails():
    with pytest.raises(MeasureError):
        margins.worst_margin({0.0: {("current", "M17"): 40.0}})


def currents(**values):
    branches = {role: ratio * 10.0 for role, (*_, ratio) in margins.MIRRORS.items()}
    branches.update(values)
    result = {("current", role): value for role, value in branches.items()}
    result[("reference", "")] = 10.0
    return result


def test_bias_error_uses_each_ratio():
    assert margins.bias_error(currents())[0] == 0.0
    assert margins.bias_error(currents(M17=20.0)) == pytest.approx((50.0, "M17"))


def test_bias_error_picks_the_largest_in_both_orders():
    error, role = margins.bias_error(currents(MB3=10.3, MP7=9.4))
    assert (round(error, 6), role) == (6.0, "MP7")
    error, role = margins.bias_error(currents(MB3=9.4, MP7=10.3))
    assert (round(error, 6), role) == (6.0, "MB3")


def test_bias_error_without_bench_current_fails():
    values = currents()
    values[("reference", "")] = 0.0
    with pytest.raises(MeasureError, match="bench current"):
        margins.bias_error(values)


# command line

def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert margins.main([str(ROOT / "benches/margins.sp")]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_template_without_tokens_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.include @HEADER@\n.end\n")
    assert margins.main([str(template)]) == 1
    assert "has no @NETLIST@" in capsys.readouterr().err
