import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import sfdr, startup, step, trim  # noqa: E402
from measure.common import MeasureError, read_waveform  # noqa: E402


# helpers

def write_record(path, names, rows):
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" " + "  ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures_of(module, argv, capsys):
    code = module.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.err == ""
    figures = {}
    for line in captured.out.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, line
        figures[name] = float(value)
    return figures


def assert_fails(module, argv, capsys, words=""):
    code = module.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1, captured.err
    assert words.lower() in captured.err.lower(), captured.err


# held samples

PERIOD = 50e-9
FIRST_EDGE = 100e-9
DELAY = 22e-9


def held_record(path, tones, count=128, periods=None):
    """Staircase of held values x[n] = sum of a*sin(2*pi*bin*n/count + phase) + 3 mV."""
    rows = []
    for n in range(periods or count):
        value = 3e-3 + sum(amplitude * math.sin(2 * math.pi * k * n / count + phase)
                           for k, (amplitude, phase) in tones.items())
        sample = FIRST_EDGE + n * PERIOD + DELAY
        rows += [(sample - 20e-9, value), (sample + 20e-9, value)]
    return write_record(path, ["time", "vdiff"], rows)


def sfdr_args(path, count=128, cycles=7):
    return [path, "--column", "vdiff", "--first-edge", FIRST_EDGE, "--period", PERIOD,
            "--delay", DELAY, "--count", count, "--cycles", cycles]


def dbc(level_db, amplitude=0.4):
    return amplitude * 10 ** (-level_db / 20)


def test_sfdr_third_harmonic(tmp_path, capsys):
    path = held_record(tmp_path / "hd3.dat", {7: (0.4, 0.3), 21: (dbc(65), 1.1), 14: (dbc(90), 0.2)})
    figures = figures_of(sfdr, sfdr_args(path), capsys)
    assert figures["sfdr_db"] == pytest.approx(65, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(65, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(90, abs=0.1)


def test_sfdr_second_harmonic(tmp_path, capsys):
    path = held_record(tmp_path / "hd2.dat", {7: (0.4, 0.0), 14: (dbc(58), 2.0), 21: (dbc(80), 0.5)})
    figures = figures_of(sfdr, sfdr_args(path), capsys)
    assert figures["sfdr_db"] == pytest.approx(58, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(58, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(80, abs=0.1)


def test_sfdr_harmonics_fold(tmp_path, capsys):
    # 37 cycles: the 2nd harmonic (74) folds to bin 54, the 3rd (111) to bin 17
    path = held_record(tmp_path / "fold.dat", {37: (0.4, 0.7), 54: (dbc(62), 0.1), 17: (dbc(71), 0.9)})
    figures = figures_of(sfdr, sfdr_args(path, cycles=37), capsys)
    assert figures["hd2_db"] == pytest.approx(62, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(71, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(62, abs=0.1)


@pytest.mark.parametrize("levels", [(70, 62), (62, 70)])
def test_sfdr_takes_largest_spur(tmp_path, capsys, levels):
    path = held_record(tmp_path / "spurs.dat", {7: (0.4, 0.0), 14: (dbc(levels[0]), 0.0),
                                                 21: (dbc(levels[1]), 0.0), 40: (dbc(75), 0.0)})
    assert figures_of(sfdr, sfdr_args(path), capsys)["sfdr_db"] == pytest.approx(62, abs=0.1)


def test_sfdr_nyquist_spur(tmp_path, capsys):
    # a cosine at count/2 alternates +a, -a and must read as amplitude a, not 2a
    path = held_record(tmp_path / "nyquist.dat", {7: (0.4, 0.0), 64: (dbc(60), math.pi / 2), 21: (dbc(80), 0.0)})
    assert figures_of(sfdr, sfdr_args(path), capsys)["sfdr_db"] == pytest.approx(60, abs=0.1)


def test_sfdr_full_scale(tmp_path, capsys):
    path = held_record(tmp_path / "fs.dat", {7: (0.2, 0.0), 14: (dbc(80), 0.0), 21: (dbc(80), 0.0)})
    figures = figures_of(sfdr, [*sfdr_args(path), "--full-scale", 0.4], capsys)
    assert figures["fundamental_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_sfdr_fails_when_input_is_lost(tmp_path, capsys):
    path = held_record(tmp_path / "lost.dat", {7: (1e-4, 0.0), 21: (1e-3, 0.0), 14: (1e-5, 0.0)})
    assert_fails(sfdr, sfdr_args(path), capsys, "fundamental")


def test_sfdr_fails_when_samples_leave_record(tmp_path, capsys):
    path = held_record(tmp_path / "short.dat", {7: (0.4, 0.0), 21: (dbc(65), 0.0)}, periods=127)
    assert_fails(sfdr, sfdr_args(path), capsys, "outside the record")


@pytest.mark.parametrize("count, cycles", [(4, 1), (128, 64), (128, 0), (128, 70)])
def test_sfdr_fails_on_bad_count(tmp_path, capsys, count, cycles):
    path = held_record(tmp_path / "count.dat", {7: (0.4, 0.0), 21: (dbc(65), 0.0)})
    assert_fails(sfdr, sfdr_args(path, count=count, cycles=cycles), capsys)


def test_sfdr_fails_when_harmonic_folds_onto_fundamental(tmp_path, capsys):
    path = held_record(tmp_path / "fold.dat", {32: (0.4, 0.0), 21: (dbc(65), 0.0)})
    assert_fails(sfdr, sfdr_args(path, cycles=32), capsys, "folds")


# held steps

EDGE_SPACING = 400e-9
FIT = ["--settle-at", 20e-9, "--fit-from", 200e-9, "--fit-to", 300e-9]


def transition(elapsed, target, slope=300e6, knee=0.75, tau=None, tail=0.0, tail_tau=30e-9, droop=0.0):
    """Ramp at slope to knee*|target|, then exponential to |target|, less a slow tail and a linear droop.

    Without tau the exponential starts at the slope of the ramp, so the ramp stays the steepest part.
    """
    size = abs(target)
    ramp_end = knee * size / slope
    tau = tau or (1 - knee) * size / slope
    if elapsed < ramp_end:
        value = slope * elapsed
    else:
        value = size - (1 - knee) * size * math.exp(-(elapsed - ramp_end) / tau)
    value -= size * tail * math.exp(-elapsed / tail_tau) + size * droop * elapsed
    return math.copysign(value, target)


def sample_times(edge):
    """Dense points through the transition and coarser ones through the hold, as ngspice lays them."""
    times = [edge - 10e-9 + index * 1e-9 for index in range(10)]
    times += [edge + index * 5e-12 for index in range(1000)]
    times += [edge + 5e-9 + index * 100e-12 for index in range(250)]
    times += [edge + 30e-9 + index * 1e-9 for index in range(300)]
    return times


def step_record(path, steps):
    """One held step per entry of steps (keyword arguments of transition), 400 ns apart; reset between."""
    rows, edges = [], []
    for index, shape in enumerate(steps):
        edge = 100e-9 + index * EDGE_SPACING
        edges.append(edge)
        for time in sample_times(edge):
            rows.append((time, 0.0 if time < edge else transition(time - edge, **shape)))
    return write_record(path, ["time", "vdiff"], rows), ",".join(f"{edge:.9g}" for edge in edges)


def step_figures(tmp_path, capsys, steps):
    path, edges = step_record(tmp_path / "step.dat", steps)
    return figures_of(step, [path, "--column", "vdiff", "--edges", edges, *FIT], capsys)


def test_step_ramp_then_exponential(tmp_path, capsys):
    figures = step_figures(tmp_path, capsys, [dict(target=0.4, slope=300e6, tau=3e-9),
                                              dict(target=-0.4, slope=300e6, tau=3e-9)])
    expected = 0.25 * math.exp(-(20e-9 - 1e-9) / 3e-9) * 100
    assert figures["slew_rise_vus"] == pytest.approx(300, rel=0.005)
    assert figures["slew_fall_vus"] == pytest.approx(300, rel=0.005)
    assert figures["settle_error_pct"] == pytest.approx(expected, rel=0.01)


def test_step_names_rise_and_fall(tmp_path, capsys):
    figures = step_figures(tmp_path, capsys, [dict(target=-0.4, slope=400e6), dict(target=0.4, slope=250e6)])
    assert figures["slew_rise_vus"] == pytest.approx(250, rel=0.005)
    assert figures["slew_fall_vus"] == pytest.approx(400, rel=0.005)


@pytest.mark.parametrize("slopes", [(250e6, 400e6), (400e6, 250e6)])
def test_step_takes_slowest_edge(tmp_path, capsys, slopes):
    steps = [dict(target=0.4, slope=slopes[0]), dict(target=-0.4, slope=300e6), dict(target=0.4, slope=slopes[1])]
    figures = step_figures(tmp_path, capsys, steps)
    assert figures["slew_rise_vus"] == pytest.approx(250, rel=0.005)
    assert figures["slew_fall_vus"] == pytest.approx(300, rel=0.005)


@pytest.mark.parametrize("slopes", [(250e6, 400e6), (400e6, 250e6)])
def test_step_takes_slowest_falling_edge(tmp_path, capsys, slopes):
    steps = [dict(target=-0.4, slope=slopes[0]), dict(target=0.4, slope=300e6), dict(target=-0.4, slope=slopes[1])]
    figures = step_figures(tmp_path, capsys, steps)
    assert figures["slew_fall_vus"] == pytest.approx(250, rel=0.005)
    assert figures["slew_rise_vus"] == pytest.approx(300, rel=0.005)


def test_step_slope_only_between_20_and_80(tmp_path):
    # a 1000 V/us kick below 20% and a 600 V/us jump above 80% lie outside the window
    corners = [(0, 0), (50e-12, 0.05), (50e-12 + 0.28 / 250e6, 0.33), (50e-12 + 0.28 / 250e6 + 0.05 / 600e6, 0.38)]

    def shape(elapsed):
        if elapsed < 0:
            return 0.0
        for (start, low), (stop, high) in zip(corners, corners[1:]):
            if elapsed < stop:
                return low + (high - low) * (elapsed - start) / (stop - start)
        return 0.4 - 0.02 * math.exp(-(elapsed - corners[-1][0]) / 1e-9)

    rows = [(time, shape(time - 100e-9)) for time in sample_times(100e-9)]
    rows += [(time, transition(time - 500e-9, -0.4) if time >= 500e-9 else 0.0) for time in sample_times(500e-9)]
    path = write_record(tmp_path / "window.dat", ["time", "vdiff"], rows)
    figures = dict(step.measure([path, "--column", "vdiff", "--edges", "100e-9,500e-9", *map(str, FIT)]))
    assert figures["slew_rise_vus"] == pytest.approx(250, rel=0.005)


def test_step_droop_is_not_settling(tmp_path, capsys):
    droop = 0.0004 / 60e-9
    figures = step_figures(tmp_path, capsys, [dict(target=0.4, droop=droop), dict(target=-0.4, droop=droop)])
    assert figures["settle_error_pct"] < 0.002


def test_step_tail_is_not_absorbed(tmp_path, capsys):
    figures = step_figures(tmp_path, capsys, [dict(target=0.4, tail=0.003), dict(target=-0.4)])
    assert figures["settle_error_pct"] == pytest.approx(0.3 * math.exp(-20 / 30), abs=0.002)


@pytest.mark.parametrize("tails", [(0.001, 0.003), (0.003, 0.001)])
def test_step_takes_largest_settle_error(tmp_path, capsys, tails):
    steps = [dict(target=0.4, tail=tails[0]), dict(target=-0.4, tail=tails[1])]
    figures = step_figures(tmp_path, capsys, steps)
    assert figures["settle_error_pct"] == pytest.approx(0.3 * math.exp(-20 / 30), abs=0.002)


def test_step_fails_without_falling_edge(tmp_path, capsys):
    path, edges = step_record(tmp_path / "rise.dat", [dict(target=0.4), dict(target=0.4)])
    assert_fails(step, [path, "--column", "vdiff", "--edges", edges, *FIT], capsys, "no edge falls")


def test_step_fails_without_rising_edge(tmp_path, capsys):
    path, edges = step_record(tmp_path / "fall.dat", [dict(target=-0.4), dict(target=-0.4)])
    assert_fails(step, [path, "--column", "vdiff", "--edges", edges, *FIT], capsys, "no edge rises")


def test_step_fails_when_fit_leaves_record(tmp_path, capsys):
    path, edges = step_record(tmp_path / "late.dat", [dict(target=0.4), dict(target=-0.4)])
    late = f"{edges},{100e-9 + 2 * EDGE_SPACING - 50e-9:.9g}"
    assert_fails(step, [path, "--column", "vdiff", "--edges", late, *FIT], capsys, "after the record")


def test_step_fails_when_transition_stalls(tmp_path, capsys):
    # the output stops at 0.1 V while the hold window extrapolates back to 0.4 V at 20 ns
    def stalled(time, edge):
        elapsed = time - edge
        if elapsed < 0:
            return 0.0
        if elapsed < 200e-9:
            return min(0.1, 300e6 * elapsed)
        return 0.4 - (elapsed - 20e-9) * 0.3 / 180e-9

    rows = [(time, stalled(time, 100e-9)) for time in sample_times(100e-9)]
    rows += [(time, transition(time - 500e-9, -0.4) if time >= 500e-9 else 0.0) for time in sample_times(500e-9)]
    path = write_record(tmp_path / "stall.dat", ["time", "vdiff"], rows)
    assert_fails(step, [path, "--column", "vdiff", "--edges", "100e-9,500e-9", *FIT], capsys, "80%")


def test_step_fails_on_garbled_edges(tmp_path, capsys):
    path, _ = step_record(tmp_path / "edges.dat", [dict(target=0.4), dict(target=-0.4)])
    assert_fails(step, [path, "--column", "vdiff", "--edges", "100e-9,abc", *FIT], capsys, "abc")
    assert_fails(step, [path, "--column", "vdiff", "--edges", "100e-9,nan", *FIT], capsys, "nan")


# each output on its own

COMMON_MODE = 0.6


def sides_record(path, edges_slopes):
    """Held steps of alternating sign; each entry gives the outp and outn slopes of one step, V/s."""
    rows, edges = [], []
    for index, (slope_p, slope_n) in enumerate(edges_slopes):
        edge = 100e-9 + index * EDGE_SPACING
        target = 0.2 if index % 2 == 0 else -0.2
        edges.append(edge)
        for time in sample_times(edge):
            elapsed = time - edge
            outp = COMMON_MODE + (transition(elapsed, target, slope=slope_p) if elapsed >= 0 else 0.0)
            outn = COMMON_MODE + (transition(elapsed, -target, slope=slope_n) if elapsed >= 0 else 0.0)
            rows.append((time, outp - outn, outp, outn))
    path = write_record(path, ["time", "vdiff", "outp", "outn"], rows)
    return path, ",".join(f"{edge:.9g}" for edge in edges)


def side_args(path, edges, sides="outp,outn"):
    return [path, "--column", "vdiff", "--edges", edges, *FIT, "--sides", sides]


def test_sides_known_slopes(tmp_path, capsys):
    path, edges = sides_record(tmp_path / "sides.dat", [(150e6, 100e6), (120e6, 170e6)])
    figures = figures_of(step, side_args(path, edges), capsys)
    assert figures["slew_outp_rise_vus"] == pytest.approx(150, rel=0.005)
    assert figures["slew_outn_fall_vus"] == pytest.approx(100, rel=0.005)
    assert figures["slew_outp_fall_vus"] == pytest.approx(120, rel=0.005)
    assert figures["slew_outn_rise_vus"] == pytest.approx(170, rel=0.005)
    assert figures["slew_rise_vus"] == pytest.approx(250, rel=0.005)


@pytest.mark.parametrize("slopes", [(110e6, 180e6), (180e6, 110e6)])
def test_sides_take_slowest_edge(tmp_path, capsys, slopes):
    steps = [(slopes[0], 150e6), (150e6, 150e6), (slopes[1], 150e6), (150e6, 150e6)]
    path, edges = sides_record(tmp_path / "sides.dat", steps)
    figures = figures_of(step, side_args(path, edges), capsys)
    assert figures["slew_outp_rise_vus"] == pytest.approx(110, rel=0.005)
    assert figures["slew_outp_fall_vus"] == pytest.approx(150, rel=0.005)


def test_sides_fail_when_swapped(tmp_path, capsys):
    path, edges = sides_record(tmp_path / "sides.dat", [(150e6, 150e6), (150e6, 150e6)])
    assert_fails(step, side_args(path, edges, "outn,outp"), capsys, "direction of the step")


def test_sides_fail_on_missing_column(tmp_path, capsys):
    path, edges = sides_record(tmp_path / "sides.dat", [(150e6, 150e6), (150e6, 150e6)])
    assert_fails(step, side_args(path, edges, "outp,outx"), capsys, "no column outx")


def test_sides_fail_on_one_column(tmp_path, capsys):
    path, edges = sides_record(tmp_path / "sides.dat", [(150e6, 150e6), (150e6, 150e6)])
    assert_fails(step, side_args(path, edges, "outp"), capsys, "not two")


# start-up

SAMPLE_PHASE = 47e-9


def ripple(time, amplitude):
    """Square wave at the clock period, zero from 40 ns to the end of each period."""
    position = time % PERIOD
    if position < 20e-9:
        return amplitude
    return -amplitude if position < 40e-9 else 0.0


def rising(level, tau, delay=0.0):
    def shape(time):
        settling = 0.0 if time < delay else level * (1 - math.exp(-(time - delay) / tau))
        return settling + ripple(time, 0.2 * level)
    return shape


def flat(level):
    return lambda time: level + ripple(time, 0.2 * level)


def next_sample(time):
    return SAMPLE_PHASE + math.ceil((time - SAMPLE_PHASE) / PERIOD) * PERIOD


def startup_record(path, names, shapes, stop=4e-6, step_size=1e-9):
    times = [index * step_size for index in range(round(stop / step_size) + 1)]
    rows = [(time, *(shape(time) for shape in shapes)) for time in times]
    return write_record(path, ["time", *names], rows)


# the settled record ends 13 ns into a period, where the ripple is at its peak
def settled_record(path, names=("vcm", "ncas"), levels=(0.6, 0.45), stop=1.013e-6):
    return startup_record(path, names, [flat(level) for level in levels], stop=stop)


def startup_args(path, reference, columns="vcm,ncas", ramp_start=0, end=4e-6):
    return [path, "--reference-file", reference, "--columns", columns, "--period", PERIOD,
            "--phase", SAMPLE_PHASE, "--band-pct", 1, "--ramp-start", ramp_start, "--end", end]


def test_startup_settle_times(tmp_path, capsys):
    reference = settled_record(tmp_path / "settled.dat")
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"],
                          [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6, delay=0.5e-6)])
    figures = figures_of(startup, startup_args(path, reference), capsys)
    common_mode = next_sample(0.3e-6 * math.log(100))
    cascode = next_sample(0.5e-6 + 0.2e-6 * math.log(100))
    assert figures["settle_vcm_us"] == pytest.approx(common_mode * 1e6, abs=1e-9)
    assert figures["settle_ncas_us"] == pytest.approx(cascode * 1e6, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(cascode * 1e6, abs=1e-9)
    assert list(figures) == ["settle_us", "settle_vcm_us", "settle_ncas_us"]


@pytest.mark.parametrize("columns", ["vcm,ncas", "ncas,vcm"])
@pytest.mark.parametrize("slow", ["vcm", "ncas"])
def test_startup_takes_slowest_column(tmp_path, capsys, columns, slow):
    reference = settled_record(tmp_path / "settled.dat")
    taus = {"vcm": 0.2e-6, "ncas": 0.2e-6, slow: 0.45e-6}
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"],
                          [rising(0.6, taus["vcm"]), rising(0.45, taus["ncas"])])
    figures = figures_of(startup, startup_args(path, reference, columns=columns), capsys)
    assert figures["settle_us"] == pytest.approx(next_sample(0.45e-6 * math.log(100)) * 1e6, abs=1e-9)
    assert figures["settle_us"] == figures[f"settle_{slow}_us"]


def test_startup_ramp_start_and_odd_names(tmp_path, capsys):
    names = ["i(vdd)", "v(outp,outn)"]
    reference = settled_record(tmp_path / "settled.dat", names, (-1e-3, 0.6))
    path = startup_record(tmp_path / "up.dat", names,
                          [rising(-1e-3, 0.2e-6, delay=1e-6), rising(0.6, 0.3e-6, delay=1e-6)], stop=5e-6)
    argv = startup_args(path, reference, columns="i(vdd),v(outp,outn)", ramp_start=1e-6, end=5e-6)
    figures = figures_of(startup, argv, capsys)
    current = next_sample(1e-6 + 0.2e-6 * math.log(100)) - 1e-6
    output = next_sample(1e-6 + 0.3e-6 * math.log(100)) - 1e-6
    assert figures["settle_i_vdd_us"] == pytest.approx(current * 1e6, abs=1e-9)
    assert figures["settle_v_outp_outn_us"] == pytest.approx(output * 1e6, abs=1e-9)


def test_startup_reference_is_end_of_settled_run(tmp_path, capsys):
    # the settled run still drifts in its first half, which must not matter
    reference = startup_record(tmp_path / "settled.dat", ["vcm"],
                               [lambda time: flat(0.63 if time < 0.5e-6 else 0.6)(time)], stop=1.013e-6)
    path = startup_record(tmp_path / "up.dat", ["vcm"], [rising(0.6, 0.3e-6)])
    figures = figures_of(startup, startup_args(path, reference, columns="vcm"), capsys)
    assert figures["settle_us"] == pytest.approx(next_sample(0.3e-6 * math.log(100)) * 1e6, abs=1e-9)


def test_startup_fails_when_record_ends_away_from_reference(tmp_path, capsys):
    reference = settled_record(tmp_path / "settled.dat")
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.618, 0.2e-6), rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, reference), capsys, "vcm: start-up never completed, the last sample")


@pytest.mark.parametrize("shape", [flat(0.0), flat(1.2), lambda time: min(1.2, 1.2 * time / 1e-6),
                                   rising(0.6, 2e-6)], ids=["ground", "supply", "through_band", "still_rising"])
def test_startup_fails_when_stuck(tmp_path, capsys, shape):
    reference = settled_record(tmp_path / "settled.dat")
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [shape, rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, reference), capsys, "vcm: start-up never completed")


def test_startup_fails_when_only_the_last_sample_leaves(tmp_path, capsys):
    reference = settled_record(tmp_path / "settled.dat")
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"],
                          [lambda time: flat(0.6 if time < 3.99e-6 else 0.61)(time), rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, reference), capsys, "the last sample (0.61)")


def test_startup_fails_on_missing_reference_file(tmp_path, capsys):
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, tmp_path / "settled.dat"), capsys, "does not exist")


def test_startup_fails_on_missing_column(tmp_path, capsys):
    full = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6)])
    part = startup_record(tmp_path / "part.dat", ["vcm"], [rising(0.6, 0.3e-6)])
    assert_fails(startup, startup_args(full, settled_record(tmp_path / "one.dat", ["vcm"], [0.6])), capsys,
                 "one.dat has no column ncas")
    assert_fails(startup, startup_args(part, settled_record(tmp_path / "two.dat")), capsys,
                 "part.dat has no column ncas")


def test_startup_fails_past_record(tmp_path, capsys):
    reference = settled_record(tmp_path / "settled.dat")
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, reference, end=4.2e-6), capsys, "ends at 4e-06 s, before --end")


def test_startup_fails_on_zero_reference(tmp_path, capsys):
    reference = settled_record(tmp_path / "settled.dat", levels=(0.6, 0.0))
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, reference), capsys, "ncas is exactly zero")


def test_startup_fails_on_short_settled_run(tmp_path, capsys):
    reference = settled_record(tmp_path / "settled.dat", stop=90e-9)
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6)])
    assert_fails(startup, startup_args(path, reference), capsys, "fewer than two periods")


@pytest.mark.parametrize("option, value, words", [
    ("--period", 0, "period"),
    ("--phase", "nan", "phase"),
    ("--end", 0, "not after --ramp-start"),
    ("--columns", "vcm,VCM", "same figure name"),
    ("--columns", "vcm,", "empty item"),
])
def test_startup_fails_on_bad_option(tmp_path, capsys, option, value, words):
    reference = settled_record(tmp_path / "settled.dat")
    path = startup_record(tmp_path / "up.dat", ["vcm", "ncas"], [rising(0.6, 0.3e-6), rising(0.45, 0.2e-6)])
    argv = startup_args(path, reference)
    argv[argv.index(option) + 1] = value
    assert_fails(startup, argv, capsys, words)


# trim search

SLOPE = complex(1.6e-4, 1.2e-4)


def trim_gain(null, curvature=0.0, slope=SLOPE, residual=2e-6):
    """acd crossing the trim direction at code null, with a small part at right angles that no code removes."""
    def acd(code):
        offset = code - null
        return slope * (offset + curvature * offset ** 2 + 1j * residual / abs(slope))
    return acd


def differential_gain(code):
    return complex(40.0, -3.0 - code * 0.01)


def sweep_text(codes, acd_of):
    lines = ["Note: a line that is not a sweep", "sweep_done = 1"]
    for code in codes:
        acd, adm = acd_of(code), differential_gain(code)
        lines.append(f"sweep code={code} acd_re={acd.real:.6e} acd_im={acd.imag:.6e} "
                     f"adm_re={adm.real:.6e} adm_im={adm.imag:.6e}")
    return "\n".join(lines) + "\n"


def expected_cmrr(acd_of, code):
    return 20 * math.log10(abs(differential_gain(code)) / abs(acd_of(code)))


def shuffled(codes):
    codes = list(codes)
    random.Random(len(codes)).shuffle(codes)
    return codes


ORDERS = {"rising": sorted, "falling": lambda codes: sorted(codes, reverse=True), "shuffled": shuffled}


def search_text(acd_of, order=sorted):
    """Search with each run answered by sweep lines in the given order; also returns the codes of each run."""
    runs = []

    def run(codes):
        runs.append(codes)
        return trim.parse_sweep(sweep_text(order(codes), acd_of), codes)

    return dict(trim.search(run)), runs


def first_sweep(acd_of):
    return trim.parse_sweep(sweep_text(trim.FIRST, acd_of), trim.FIRST)


@pytest.mark.parametrize("null", [0, 17, 17.4, 80.6, 100, 127])
@pytest.mark.parametrize("slope", [SLOPE, 2e-4, -2e-4j])
def test_trim_estimate_of_linear_gain(null, slope):
    assert trim.estimate_null(first_sweep(trim_gain(null, slope=slope))) == pytest.approx(null, abs=1e-3)


@pytest.mark.parametrize("null, expected", [(-10, 0), (150, 127)])
def test_trim_estimate_is_clipped(null, expected):
    assert trim.estimate_null(first_sweep(trim_gain(null))) == expected


@pytest.mark.parametrize("estimate, expected", [
    (17.3, [15, 16, 17, 18, 19]),
    (17.5, [15, 16, 17, 18, 19]),
    (0, [1, 2, 3, 4, 5]),
    (127, [122, 123, 124, 125, 126]),
    (63.6, [61, 62, 63, 65, 66]),
])
def test_trim_nearest_codes_skip_evaluated(estimate, expected):
    assert trim.nearest_codes(estimate, trim.FIRST) == expected


@pytest.mark.parametrize("null", [17, 100, 0, 127])
@pytest.mark.parametrize("order", ORDERS)
def test_trim_finds_linear_null(null, order):
    acd = trim_gain(null)
    figures, runs = search_text(acd, ORDERS[order])
    assert runs[0] == [0, 64, 127]
    assert len(runs[1]) == 5 and not set(runs[1]) & set(runs[0])
    assert figures["trim_code"] == null
    assert figures["cmrr_db"] == pytest.approx(expected_cmrr(acd, null), abs=0.01)
    assert figures["cmrr_untrimmed_db"] == pytest.approx(expected_cmrr(acd, 64), abs=0.01)


# a curve can pull the estimate off the null, but the least evaluated code still wins
@pytest.mark.parametrize("null, curvature, expected", [
    (40, 0.001, 40),
    (40, 0.0025, 37),
    (40, 0.005, 33),
    (80, -0.0025, 84),
    (80, 0.01, 64),
])
@pytest.mark.parametrize("order", ORDERS)
def test_trim_curved_gain(null, curvature, expected, order):
    acd = trim_gain(null, curvature)
    figures, runs = search_text(acd, ORDERS[order])
    evaluated = runs[0] + runs[1]
    assert len(set(evaluated)) == 8
    assert figures["trim_code"] == min(evaluated, key=lambda code: abs(acd(code))) == expected


@pytest.mark.parametrize("best_first", [True, False])
def test_trim_choice_in_either_order(best_first):
    acd = trim_gain(22)
    codes = [21, 20, 0, 64, 127, 23, 24]
    codes = [22, *codes] if best_first else [*codes, 22]
    figures = dict(trim.choose(trim.parse_sweep(sweep_text(codes, acd), codes)))
    assert figures["trim_code"] == 22
    assert figures["cmrr_db"] == pytest.approx(expected_cmrr(acd, 22), abs=0.01)


@pytest.mark.parametrize("gains, expected", [
    ({62: 1e-6, 67: 1e-6}, 62),
    ({67: 1e-6, 60: 1e-6}, 67),
    ({63: 1e-6, 65: 1e-6}, 63),
    ({10: 1e-6, 64: 1.1e-6}, 10),
    ({120: 0.9e-6, 64: 1e-6, 65: 1e-6}, 120),
])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_trim_ties(gains, expected, order):
    codes = ORDERS[order]({0, 64, 127, *gains})
    text = sweep_text(codes, lambda code: complex(0, gains.get(code, 1e-3)))
    assert dict(trim.choose(trim.parse_sweep(text, codes)))["trim_code"] == expected


FINE = [15, 16, 17, 18, 19]


def replace_line(text, code, new):
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(f"sweep code={code} "))
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


def sweep_line(text, code):
    return next(line for line in text.splitlines() if line.startswith(f"sweep code={code} "))


@pytest.mark.parametrize("change", [
    lambda text: replace_line(text, 17, None),
    lambda text: replace_line(text, 17, sweep_line(text, 17).replace("code=17", "code=20")),
    lambda text: text + sweep_line(sweep_text([20], trim_gain(17)), 20) + "\n",
    lambda text: replace_line(text, 17, sweep_line(text, 16)),
    lambda text: text + sweep_line(text, 19) + "\n",
    lambda text: replace_line(text, 17, "sweep code=17 acd_re=1e-3 acd_im=0 adm_re=40"),
    lambda text: replace_line(text, 17, "sweep code=17 acd_re=1e-3 acd_im=0 adm_re=40 adm_im=0 extra=1"),
    lambda text: replace_line(text, 17, "sweep code=17 acd_re= acd_im=0 adm_re=40 adm_im=0"),
    lambda text: replace_line(text, 17, "sweep code=17 acd_re=abc acd_im=0 adm_re=40 adm_im=0"),
    lambda text: replace_line(text, 17, "sweep code=17 acd_re=nan acd_im=0 adm_re=40 adm_im=0"),
    lambda text: replace_line(text, 17, "sweep code=17 acd_re=1e-3 acd_im=0 adm_re=inf adm_im=0"),
    lambda text: replace_line(text, 17, "sweep code=17.5 acd_re=1e-3 acd_im=0 adm_re=40 adm_im=0"),
    lambda text: "",
], ids=["missing code", "code not asked for", "extra code", "duplicate code", "repeated line", "missing key",
        "extra key", "empty value", "non-number", "nan", "infinite", "fractional code", "empty"])
def test_trim_rejects_bad_sweep(change):
    with pytest.raises(MeasureError):
        trim.parse_sweep(change(sweep_text(FINE, trim_gain(17))), FINE)


def test_trim_rejects_flat_trim():
    acd = trim_gain(17)
    sweep = first_sweep(lambda code: acd(0) if code == 127 else acd(code))
    with pytest.raises(MeasureError, match="no effect"):
        trim.estimate_null(sweep)


def test_trim_rejects_zero_gain():
    acd = trim_gain(17)
    text = sweep_text(trim.FIRST, lambda code: 0j if code == 64 else acd(code))
    with pytest.raises(MeasureError, match="zero"):
        trim.choose(trim.parse_sweep(text, trim.FIRST))


def test_trim_accepts_printed_real_codes():
    text = sweep_text(FINE, trim_gain(17)).replace("sweep code=17 ", "sweep code=1.700000e+01 ")
    assert set(trim.parse_sweep(text, FINE)) == set(FINE)


FAKE_NGSPICE = """#!{python}
import os, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
assert sys.argv[1] == "-b"
assert Path(sys.argv[-1]).parent == Path(".")
for line in deck.splitlines():
    if line.startswith(".include"):
        assert Path(line.split()[1]).is_file(), line
mode = os.environ.get("FAKE_MODE", "ok")
print("Circuit: " + deck.splitlines()[0])
if mode == "error":
    print("Error: unknown subckt: xdut")
if mode == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-9", file=sys.stderr)

# answer the codes of the foreach loop from the stored sweep, in the order asked
codes = next(line.split()[2:] for line in deck.splitlines() if line.startswith("foreach code "))
lines = Path(os.environ["FAKE_SWEEP"]).read_text().splitlines()
for code in codes:
    for line in lines:
        if line.startswith("sweep code=" + code + " "):
            print(line)
sys.exit(1 if mode == "exit" else 0)
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    work = tmp_path / "run"
    work.mkdir()
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt ota a b\n.ends\n")
    template = tmp_path / "ota_cmrr_sweep.sp"
    template.write_text("ota cmrr sweep\n.include @HEADER@\n.include @NETLIST@\n"
                        ".control\nforeach code @CODES@\nend\n.endc\n.end\n")
    sweep = tmp_path / "sweep.txt"
    sweep.write_text(sweep_text(trim.CODES, trim_gain(21)))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("FAKE_SWEEP", str(sweep))
    return template, work, sweep


def test_trim_command(bench, capsys):
    template, work, _ = bench
    acd = trim_gain(21)
    figures = figures_of(trim, [template], capsys)
    assert figures["trim_code"] == 21
    assert figures["cmrr_db"] == pytest.approx(expected_cmrr(acd, 21), abs=0.01)
    assert figures["cmrr_untrimmed_db"] == pytest.approx(expected_cmrr(acd, 64), abs=0.01)
    for run, codes in (("coarse", "0 64 127"), ("fine", "19 20 21 22 23")):
        deck = (work / f"ota_cmrr_sweep_{run}.sp").read_text()
        assert "@" not in deck and "header.spice" in deck and str(work / "cells_per_instance.spice") in deck
        assert f"foreach code {codes}\n" in deck
        assert f"sweep code={codes.split()[-1]} " in (work / f"ota_cmrr_sweep_{run}.log").read_text()
    assert not (work / ".spiceinit").exists()
    assert (work / "cells_per_instance.spice").read_text() == ".subckt ota a b\n.ends\n"


def test_trim_command_splits_the_netlist(bench, capsys, tmp_path):
    template, work, _ = bench
    (tmp_path / "cells.spice").write_text(JOINED)
    assert figures_of(trim, [template], capsys)["trim_code"] == 21
    assert (work / "cells_per_instance.spice").read_text() == trim.one_instance_each(JOINED)


def test_trim_command_fails_without_netlist(bench, capsys, tmp_path):
    template, _, _ = bench
    (tmp_path / "cells.spice").unlink()
    assert_fails(trim, [template], capsys, "cannot be read")


def test_trim_command_writes_start_up_file(bench, capsys, monkeypatch, tmp_path):
    template, work, _ = bench
    models = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (models / name).write_text("")
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert figures_of(trim, [template], capsys)["trim_code"] == 21
    lines = (work / ".spiceinit").read_text().splitlines()
    assert lines == [f"osdi {models / 'psp103.osdi'}", f"osdi {models / 'r3_cmc.osdi'}", "set num_threads=1"]


@pytest.mark.parametrize("mode, words", [("error", "unknown subckt"), ("timestep", "timestep too small"),
                                         ("exit", "exited")])
def test_trim_command_fails_on_spice_error(bench, capsys, monkeypatch, mode, words):
    template, _, _ = bench
    monkeypatch.setenv("FAKE_MODE", mode)
    assert_fails(trim, [template], capsys, words)


@pytest.mark.parametrize("code, words", [(64, "ota_cmrr_sweep_coarse.log"), (21, "ota_cmrr_sweep_fine.log")])
def test_trim_command_fails_on_missing_code(bench, capsys, code, words):
    template, _, sweep = bench
    sweep.write_text(replace_line(sweep.read_text(), code, None))
    assert_fails(trim, [template], capsys, f"code {code} is missing")
    assert_fails(trim, [template], capsys, words)


def test_trim_command_fails_on_flat_trim(bench, capsys):
    template, _, sweep = bench
    text = sweep.read_text()
    sweep.write_text(replace_line(text, 127, sweep_line(text, 0).replace("code=0 ", "code=127 ")))
    assert_fails(trim, [template], capsys, "no effect")


def test_trim_command_fails_without_token(bench, capsys):
    template, _, _ = bench
    template.write_text("ota cmrr sweep\n.include @HEADER@\n.include @NETLIST@\n.end\n")
    assert_fails(trim, [template], capsys, "@CODES@")


def test_trim_command_fails_without_environment(bench, capsys, monkeypatch):
    template, _, _ = bench
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert_fails(trim, [template], capsys, "SIGNOFF_NETLIST")


# shared reader and bad inputs

def test_reader_reads_ngspice_wrdata():
    waveform = read_waveform(CASES / "ngspice_rc.dat")
    assert waveform.names == ["time", "v(fast)", "v(slow)"]
    assert waveform.time[-1] == pytest.approx(6e-9)
    assert waveform.at("V(FAST)", 6e-9) == pytest.approx(1 - math.exp(-(6e-9 - 1.05e-9) / 1e-9), abs=0.01)
    assert waveform.at("v(slow)", 6e-9) == pytest.approx(1 - math.exp(-(6e-9 - 1.05e-9) / 2e-9), abs=0.01)


def test_reader_keeps_later_of_equal_times(tmp_path):
    path = tmp_path / "equal.dat"
    path.write_text(" time vdiff\n 0 0\n 1e-9 0.1\n 1e-9 0.2\n 2e-9 0.2\n")
    waveform = read_waveform(path)
    assert waveform.time == [0, 1e-9, 2e-9]
    assert waveform.at("vdiff", 1e-9) == 0.2


def test_reader_rejects_duplicate_column(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time vdiff time vdiff\n 0 0 0 0\n 1e-9 0.1 1e-9 0.1\n")
    with pytest.raises(MeasureError, match="more than once"):
        read_waveform(path).column("vdiff")


BAD_INPUTS = ["missing.dat", "empty.dat", "missing_column.dat", "nan.dat", "non_number.dat", "short_row.dat",
              "no_header.dat", "time_backwards.dat", "one_row.dat", "header_only.dat", "binary.dat"]
COMMANDS = {
    "sfdr": (sfdr, ["--column", "vdiff", "--first-edge", 0, "--period", 0.2e-9, "--delay", 0, "--count", 8,
                    "--cycles", 1]),
    "step": (step, ["--column", "vdiff", "--edges", 0, "--settle-at", 0.5e-9, "--fit-from", 1e-9,
                    "--fit-to", 2e-9]),
    "startup": (startup, ["--reference-file", CASES / "settled.dat", "--columns", "vdiff", "--period", 0.5e-9,
                          "--phase", 0.2e-9, "--band-pct", 1, "--ramp-start", 0, "--end", 2e-9]),
}


@pytest.mark.parametrize("name", BAD_INPUTS)
@pytest.mark.parametrize("command", COMMANDS)
def test_bad_input_fails(capsys, name, command):
    module, options = COMMANDS[command]
    assert_fails(module, [CASES / name, *options], capsys)


@pytest.mark.parametrize("name", BAD_INPUTS)
def test_startup_bad_settled_record_fails(capsys, name):
    _, options = COMMANDS["startup"]
    argv = [CASES / "settled.dat", *options]
    figures_of(startup, argv, capsys)
    argv[argv.index("--reference-file") + 1] = CASES / name
    assert_fails(startup, argv, capsys)


@pytest.mark.parametrize("command", COMMANDS)
def test_bad_option_fails(capsys, command):
    module, options = COMMANDS[command]
    assert_fails(module, [CASES / "ngspice_rc.dat", *options, "--bogus", 1], capsys, "bogus")


@pytest.mark.parametrize("command", ["sfdr", "step", "startup", "trim"])
def test_module_exit_code(tmp_path, command):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", f"measure.{command}", str(tmp_path / "missing.dat")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr


def test_module_prints_figures(tmp_path):
    path = held_record(tmp_path / "hd3.dat", {7: (0.4, 0.3), 21: (dbc(65), 1.1), 14: (dbc(90), 0.2)})
    done = subprocess.run([sys.executable, "-m", "measure.sfdr", *map(str, sfdr_args(path))],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["sfdr_db", "hd2_db", "hd3_db"]


# the joined ota's identical fingers split back into instances for a mismatch sample
JOINED = """.subckt ota vdd vss a c
X0 a c vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=3 ad=0.5p pd=3u as=0.25p ps=2u pre_layout=0
X2 vss c a vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1 ad=0.25p pd=2u as=0.5p ps=3u pre_layout=0
X6 a c vss rppd l=6u w=1u m=2
XC1 a vss cap_cmim w=10u l=10u m=4
.ends
"""


def test_one_instance_each_splits_kit_mos():
    lines = trim.one_instance_each(JOINED).splitlines()
    split = [line for line in lines if line.startswith("X0_")]
    assert split == [f"X0_{index} a c vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1 ad=0.5p pd=3u as=0.25p "
                     f"ps=2u pre_layout=0" for index in (1, 2, 3)]
    assert not any(line.startswith("X0 ") for line in lines)
    # a single finger, a resistor and a capacitor are left as they are
    for kept in JOINED.splitlines()[2:5]:
        assert kept in lines
    assert len(lines) == len(JOINED.splitlines()) + 2


@pytest.mark.parametrize("garbled", ["m=abc", "m=0", "m=2.5", "m=3 m=2"])
def test_one_instance_each_rejects_a_bad_multiplier(garbled):
    with pytest.raises(MeasureError):
        trim.one_instance_each(JOINED.replace("m=3", garbled))
