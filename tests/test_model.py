import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import common, model  # noqa: E402
from measure.common import MeasureError, read_waveform  # noqa: E402
from measure.sfdr import analyse  # noqa: E402


def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return read_waveform(path)


# deck text

@pytest.mark.parametrize("text, value", [("25.1n", 25.1e-9), ("1meg", 1e6), ("0.24p", 0.24e-12), ("-0.4", -0.4),
                                         ("3M", 3e-3), ("2u", 2e-6), ("{vdd}", 1.08), ("{ VDD }", 1.08)])
def test_spice_number(text, value):
    assert model.spice_number(text, {"vdd": 1.08}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["25x", "{vss}", "n", ""])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        model.spice_number(text, {"vdd": 1.2})


def test_step_sequence():
    sequence = model.step_sequence((CASES / "model_step.sp").read_text(), 1.2)
    assert [rise for rise, _, _ in sequence] == pytest.approx([25.05e-9, 75.05e-9, 125.05e-9], abs=1e-15)
    assert [fall for _, fall, _ in sequence] == pytest.approx([50.05e-9, 100.05e-9, 300.05e-9], abs=1e-15)
    assert [vin for _, _, vin in sequence] == pytest.approx([0.4, -0.4, 0.3], abs=1e-12)


def test_step_sequence_threshold_follows_supply():
    # at 1.08 V the clock crosses 0.54 V, 54 ps into each 100 ps edge
    sequence = model.step_sequence((CASES / "model_step.sp").read_text(), 1.08)
    assert sequence[0][0] == pytest.approx(25.05e-9, abs=1e-15)


def test_holds_with_points_on_the_threshold():
    clock = [(0, 0), (10e-9, 0.6), (20e-9, 1.2), (30e-9, 1.2), (40e-9, 0.6), (50e-9, 0), (60e-9, 0.6),
             (70e-9, 1.2), (80e-9, 0)]
    times = [time for hold in model.holds(clock, 0.6) for time in hold]
    assert times == pytest.approx([10e-9, 40e-9, 60e-9, 75e-9], abs=1e-18)


def test_holds_clock_starting_high():
    clock = [(0, 1.2), (10e-9, 1.2), (10.1e-9, 0), (20e-9, 0), (20.1e-9, 1.2), (30e-9, 1.2), (30.1e-9, 0)]
    times = [time for hold in model.holds(clock, 0.6) for time in hold]
    assert times == pytest.approx([20.05e-9, 30.05e-9], abs=1e-18)


def test_step_sequence_unended_hold():
    with pytest.raises(MeasureError, match="never falls"):
        model.step_sequence((CASES / "model_step_unended.sp").read_text(), 1.2)


@pytest.mark.parametrize("text, words", [
    ("* no input\nvclk c 0 pwl(0 0 1n 1.2 2n 0)\n", "0 sources named vd"),
    ("* odd\nvclk c 0 pwl(0 0 1n 1.2 2n)\nvd d 0 pwl(0 0 1n 1)\n", "not pairs"),
    ("* backwards\nvclk c 0 pwl(0 0 2n 1.2 1n 0)\nvd d 0 pwl(0 0 1n 1)\n", "forward"),
    ("* no pwl\nvclk c 0 dc 0\nvd d 0 pwl(0 0 1n 1)\n", "no pwl"),
    ("* never rises\nvclk c 0 pwl(0 0 1n 0.1)\nvd d 0 pwl(0 0 1n 1)\n", "never rises"),
])
def test_step_sequence_garbled(text, words):
    with pytest.raises(MeasureError, match=words):
        model.step_sequence(text, 1.2)


def test_resolved_includes(tmp_path):
    text = "* deck\n.include fixture.spice\n.include /abs/cells.spice\n.include @HEADER@\n.INCLUDE ../top.spice\n"
    lines = common.resolved(text, tmp_path / "benches").splitlines()
    assert lines[1] == f".include {(tmp_path / 'benches' / 'fixture.spice').resolve()}"
    assert lines[2] == ".include /abs/cells.spice"
    assert lines[3] == ".include @HEADER@"
    assert lines[4] == f".INCLUDE {(tmp_path / 'top.spice').resolve()}"


def test_with_cells_after_title(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("* step title\n.include whole.spice\n.end\n")
    lines = model.with_cells(deck, tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert lines[0] == "* step title"
    assert lines[1] == f".include {(tmp_path / 'header.spice').resolve()}"
    assert lines[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert lines[3] == f".include {(tmp_path / 'whole.spice').resolve()}"


def test_fill_needs_tokens(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.include @HEADER@\n")
    with pytest.raises(MeasureError, match="@NETLIST@"):
        model.fill(template, "header.spice", "cells.spice")


# figures of the block benches

def test_echoed():
    log = "noise\nota gain_db=50.5 ugf_hz=2.1e8\ncommon acd=-0.31\n"
    assert model.echoed(log, "ota", ("gain_db", "ugf_hz")) == {"gain_db": 50.5, "ugf_hz": 2.1e8}
    assert model.echoed(log, "common", ("acd",)) == {"acd": -0.31}


@pytest.mark.parametrize("log, words", [
    ("ota gain_db=50.5\n", "no ugf_hz"),
    ("ota gain_db=50.5 ugf_hz=2e8\nota gain_db=50.5 ugf_hz=2e8\n", "2 'ota' lines"),
    ("", "0 'ota' lines"),
    ("ota gain_db=50.5 ugf_hz=\n", "not a number"),
    ("ota gain_db=nan ugf_hz=2e8\n", "not a finite number"),
])
def test_echoed_garbled(log, words):
    with pytest.raises(MeasureError, match=words):
        model.echoed(log, "ota", ("gain_db", "ugf_hz"))


def test_transfer_terms():
    vout = numpy.linspace(-0.44, 0.44, 89)
    vid = 54e-6 + vout / 337.0 + 2.5e-3 * vout ** 3 + 1e-4 * vout ** 2
    offset, cubic = model.transfer_terms(vout, vid, 337.0)
    assert offset == pytest.approx(54e-6 + 1e-4 * numpy.mean(vout ** 2), rel=1e-3)
    assert cubic == pytest.approx(2.5e-3, rel=1e-6)


def test_transfer_terms_sign_of_compression():
    vout = numpy.linspace(-0.44, 0.44, 89)
    _, cubic = model.transfer_terms(vout, vout / 300.0 - 1e-3 * vout ** 3, 300.0)
    assert cubic == pytest.approx(-1e-3, rel=1e-6)


@pytest.mark.parametrize("vout", [numpy.linspace(-0.44, 0.44, 4), numpy.linspace(-0.1, 0.1, 21)])
def test_transfer_terms_short(vout):
    with pytest.raises(MeasureError):
        model.transfer_terms(vout, vout / 300.0, 300.0)


def test_loop_terms():
    frequency, leak, beta = 10e3, 491e-9, 0.78
    omega = 2 * math.pi * frequency
    ratio = 1j * omega * leak / (1 + 1j * omega * leak / beta)
    found_beta, found_leak = model.loop_terms(ratio, frequency)
    assert found_beta == pytest.approx(beta, rel=1e-9)
    assert found_leak == pytest.approx(leak, rel=1e-9)


@pytest.mark.parametrize("ratio", [0j, complex(0.5, -0.1), complex(-0.01, 0.03)])
def test_loop_terms_garbled(ratio):
    with pytest.raises(MeasureError):
        model.loop_terms(ratio, 10e3)


def ramp(tmp_path, name, slope, direction, start=1e-9, stop=5e-9):
    rows = [(time * 1e-12, direction * max(0.0, slope * (time * 1e-12 - start)))
            for time in range(0, int(stop / 1e-12) + 1, 20)]
    return write_record(tmp_path / name, ["time", "vdiff"], rows)


def test_edge_slew(tmp_path):
    assert model.edge_slew(ramp(tmp_path, "rise.dat", 300e6, 1), "vdiff", 1) == pytest.approx(300, rel=1e-6)
    assert model.edge_slew(ramp(tmp_path, "fall.dat", 150e6, -1), "vdiff", -1) == pytest.approx(150, rel=1e-6)


def test_edge_slew_wrong_direction(tmp_path):
    with pytest.raises(MeasureError, match="never reaches"):
        model.edge_slew(ramp(tmp_path, "rise.dat", 300e6, 1), "vdiff", -1)


def test_edge_slew_short_swing(tmp_path):
    with pytest.raises(MeasureError, match="never reaches"):
        model.edge_slew(ramp(tmp_path, "slow.dat", 50e6, 1), "vdiff", 1)


# held samples and agreement

def staircase(tmp_path, levels, edges):
    rows = [(0.0, 0.0)]
    for edge, level in zip(edges, levels):
        rows += [(edge, 0.0), (edge + 5e-9, level), (edge + 25e-9, level), (edge + 25.1e-9, 0.0)]
    return write_record(tmp_path / "stairs.dat", ["time", "vdiff"], rows)


def test_held_values(tmp_path):
    edges = [25.05e-9, 75.05e-9, 125.05e-9]
    record = staircase(tmp_path, [0.3975, -0.3978, 0.1], edges)
    assert model.held_values(record, "vdiff", edges) == pytest.approx([0.3975, -0.3978, 0.1], abs=1e-12)


def test_held_values_outside_record(tmp_path):
    record = staircase(tmp_path, [0.3975], [25.05e-9])
    with pytest.raises(MeasureError, match="outside"):
        model.held_values(record, "vdiff", [25.05e-9, 75.05e-9])


@pytest.mark.parametrize("model_values, transistors, worst", [
    ([0.3980, -0.3975], [0.3975, -0.3978], 0.5e-3),
    ([0.3975, -0.3978], [0.3980, -0.3975], 0.5e-3),
    ([0.3975, -0.3981], [0.3977, -0.3978], 0.3e-3),
    ([0.3977, -0.3978], [0.3975, -0.3981], 0.3e-3),
])
def test_worst_difference(model_values, transistors, worst):
    assert model.worst_difference(model_values, transistors) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("model_values, transistors", [([], []), ([0.4], [0.4, -0.4])])
def test_worst_difference_garbled(model_values, transistors):
    with pytest.raises(MeasureError):
        model.worst_difference(model_values, transistors)


def test_read_result():
    assert model.read_result(CASES / "model_result.txt", 3) == [(0.3977, 1), (-0.3978, 0), (0.2981, 1)]


@pytest.mark.parametrize("name, count, words", [
    ("model_result.txt", 4, "not 4"),
    ("model_result_short_line.txt", 3, "hold 1"),
    ("model_result_order.txt", 3, "hold 1"),
    ("model_result_nan.txt", 3, "finite"),
    ("absent.txt", 3, "does not exist"),
])
def test_read_result_garbled(name, count, words):
    with pytest.raises(MeasureError, match=words):
        model.read_result(CASES / name, count)


# spectrum of a 4096-point record

def test_record_spectrum():
    count, cycles = model.RECORD, model.RECORD_CYCLES
    index = numpy.arange(count)
    samples = (0.4 * numpy.sin(2 * numpy.pi * cycles * index / count)
               + 0.4 * 10 ** (-70 / 20) * numpy.sin(2 * numpy.pi * 3 * cycles * index / count + 0.4)
               + 0.4 * 10 ** (-85 / 20) * numpy.sin(2 * numpy.pi * 2 * cycles * index / count) + 1e-4)
    figures = dict(analyse(list(samples), cycles))
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert figures["hd3_db"] == pytest.approx(70, abs=0.01)
    assert figures["hd2_db"] == pytest.approx(85, abs=0.01)


# test-mode sweeps

def test_sweep_passes():
    assert model.sweep_passes([1, 0, 0, 1]) == (True, True)
    assert model.sweep_passes([1, 1, 0, 1]) == (False, True)
    assert model.sweep_passes([0, 0, 0, 1]) == (False, True)
    assert model.sweep_passes([1, 0, 1, 1]) == (True, False)
    assert model.sweep_passes([1, 0, 0, 0]) == (True, False)


def test_sweep_table():
    output = "noise\nscale 0.900000 1 0 0 1\noffset -0.001000 0 1 0 1\nscale 0.901000 1 1 0 1\n"
    table = model.sweep_table(output, {"scale": 2, "offset": 1})
    assert table == {"scale": [(0.9, [1, 0, 0, 1]), (0.901, [1, 1, 0, 1])], "offset": [(-0.001, [0, 1, 0, 1])]}


@pytest.mark.parametrize("output, words", [
    ("scale 0.9 1 0 0\n", "garbled"),
    ("scale 0.9 1 0 x 1\n", "garbled"),
    ("scale nan 1 0 0 1\n", "finite"),
    ("scale 0.9 1 0 0 1\nscale 0.91 1 0 0 1\n", "2 scale points, not 1"),
    ("", "0 scale points"),
])
def test_sweep_table_garbled(output, words):
    with pytest.raises(MeasureError, match=words):
        model.sweep_table(output, {"scale": 1})


def test_pass_window():
    values = [0.88, 0.89, 0.90, 0.91, 0.92, 0.93]
    assert model.pass_window(values, [False, False, True, True, True, False]) == (0.90, 0.92)


@pytest.mark.parametrize("values, passes, words", [
    ([1, 2, 3, 4], [False] * 4, "no swept value"),
    ([1, 2, 3, 4, 5], [False, True, False, True, False], "not one window"),
    ([1, 2, 3, 4], [True, True, False, False], "end of the sweep"),
    ([1, 2, 3, 4], [False, False, True, True], "end of the sweep"),
    ([1, 3, 2, 4], [False, True, True, False], "do not rise"),
    ([1, 2, 3], [False, True], "do not match"),
])
def test_pass_window_garbled(values, passes, words):
    with pytest.raises(MeasureError, match=words):
        model.pass_window(values, passes)


# the model in Icarus

PARAMETERS = {"A0": 300.0, "GBW_HZ": 200e6, "SLEW_VUS": 300.0, "ACM": 0.002, "BETA": 0.8,
              "OFFSET_V": 0.001, "CUBIC": 0.0, "LEAK_S": 1e3}


def loop_level(x, parameters):
    return x / (1 + 1 / (parameters["A0"] * parameters["BETA"]))


def test_model_settled_level(tmp_path):
    holds = [(25e-9, 50e-9, 0.4, 0.1, 0.39, 1), (75e-9, 100e-9, -0.3, 0.0, -0.31, 1),
             (125e-9, 150e-9, 0.2, -0.05, 0.0, 0)]
    result = model.run_model(tmp_path, "settled", PARAMETERS, holds)
    expected = [loop_level(vin, PARAMETERS) + 0.001 + 0.002 * vcm for _, _, vin, vcm, _, _ in holds]
    assert [value for value, _ in result] == pytest.approx(expected, abs=1e-9)

    # 0.3995 > 0.39, -0.2978 > -0.31, and the third hold keeps the second decision
    assert [decision for _, decision in result] == [1, 1, 1]


def test_model_cubic_level(tmp_path):
    parameters = {**PARAMETERS, "CUBIC": 0.02, "OFFSET_V": 0.0, "ACM": 0.0}
    result = model.run_model(tmp_path, "cubic", parameters, [(25e-9, 50e-9, 0.4, 0.0, 0.0, 0)])
    level = result[0][0]
    loop = 1 + 1 / (parameters["A0"] * parameters["BETA"])
    assert level * loop + 0.02 * level ** 3 / parameters["BETA"] == pytest.approx(0.4, abs=1e-9)
    assert level < loop_level(0.4, parameters) - 1e-3


def test_model_leak(tmp_path):
    # no slewing: the error decays from (1 - share) of the level with tau, and R3/R4 drain
    # BETA/LEAK_S times its area and the lasting input-output gap
    parameters = {**PARAMETERS, "SLEW_VUS": 1e6, "OFFSET_V": 0.0, "ACM": 0.0, "LEAK_S": 500e-9}
    result = model.run_model(tmp_path, "leak", parameters, [(25e-9, 50e-9, 0.4, 0.0, 0.0, 0)])
    beta, time = parameters["BETA"], 22e-9
    tau = 1 / (2 * math.pi * beta * parameters["GBW_HZ"])
    share = (1 - beta) / (2 - beta)
    level = loop_level(0.4, parameters)
    area = (1 - share) * level * tau * (1 - math.exp(-time / tau))
    drained = beta / 500e-9 * (area + (0.4 - level) * time)
    assert drained > 0.5e-3
    assert result[0][0] == pytest.approx(loop_level(0.4 - drained, parameters), abs=1e-8)


def test_model_slewing_drains_more(tmp_path):
    parameters = {**PARAMETERS, "OFFSET_V": 0.0, "ACM": 0.0, "LEAK_S": 500e-9}
    fast = model.run_model(tmp_path, "fast", {**parameters, "SLEW_VUS": 1e6}, [(25e-9, 50e-9, 0.4, 0.0, 0.0, 0)])
    slow = model.run_model(tmp_path, "slow", {**parameters, "SLEW_VUS": 100.0}, [(25e-9, 50e-9, 0.4, 0.0, 0.0, 0)])
    assert slow[0][0] < fast[0][0] - 1e-4


def test_testmode_sweeps(tmp_path):
    # held full scale 0.4/1.001, so the window runs from 0.36/0.3996 to 0.44/0.3996 in SCALE and
    # +-(0.3996 - 0.36) in OFFSET_V
    parameters = {**PARAMETERS, "A0": 1000.0, "BETA": 1.0, "OFFSET_V": 0.0, "ACM": 0.0}
    figures = dict(model.testmode_sweeps(tmp_path, parameters))
    assert figures == pytest.approx({"pass_scale_min": 0.901, "pass_scale_max": 1.101,
                                     "pass_offset_min_mv": -39.5, "pass_offset_max_mv": 39.5}, abs=1e-9)
    assert (tmp_path / "testmode_sweep.txt").is_file()


def test_model_hold_shorter_than_reading(tmp_path):
    with pytest.raises(MeasureError, match="exited with code"):
        model.run_model(tmp_path, "short", PARAMETERS, [(25e-9, 40e-9, 0.4, 0.0, 0.0, 0)])
