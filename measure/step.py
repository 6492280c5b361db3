import math
import sys

import numpy

from measure.common import MeasureError, Parser, finite, number, positive, read_waveform, report, split_list

# Slopes are taken on a uniform grid of at most 10 ps laid from the 20% to the 80% crossing,
# because the raw points of ngspice crowd to femtoseconds at breakpoints and their finite
# differences there are numerical noise.
GRID = 10e-12
MINIMUM_FIT_POINTS = 5


def crossing(times, values, level, direction):
    for index, value in enumerate(values):
        if direction * (value - level) >= 0:
            if index == 0:
                return times[0]
            before = values[index - 1]
            fraction = (level - before) / (value - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def steepest_slope(waveform, column, start, stop, direction):
    steps = max(1, math.ceil((stop - start) / GRID))
    step = (stop - start) / steps
    values = [waveform.at(column, start + index * step) for index in range(steps + 1)]
    return max(direction * (after - before) / step for before, after in zip(values, values[1:]))


def edge_figures(waveform, column, edge, settle_at, fit_from, fit_to, direction=None):
    """Direction, slew in V/s and settle error in percent of one hold edge.

    Without a direction the record is differential and leaves reset at zero, so the sign of the
    final value gives it. A single output carries its common mode, so its direction is given.
    """
    start, stop = edge + fit_from, edge + fit_to
    if edge < waveform.time[0]:
        raise MeasureError(f"the edge at {edge:g} s lies before the record, which starts at {waveform.time[0]:g} s")
    if stop > waveform.time[-1]:
        raise MeasureError(f"the fit window of the edge at {edge:g} s ends at {stop:g} s, "
                           f"after the record, which ends at {waveform.time[-1]:g} s")

    # final value
    times, values = waveform.window(column, start, stop)
    if len(times) < MINIMUM_FIT_POINTS:
        raise MeasureError(f"the fit window of the edge at {edge:g} s holds only {len(times)} points")
    slope, intercept = numpy.polyfit(numpy.asarray(times) - edge, values, 1)
    final = float(intercept + slope * settle_at)
    if final == 0:
        raise MeasureError(f"the final value after the edge at {edge:g} s is exactly zero")
    error_pct = abs(waveform.at(column, edge + settle_at) - final) / abs(final) * 100

    # transition
    initial = waveform.at(column, edge)
    swing = final - initial
    if direction is None:
        direction = 1 if final > 0 else -1
    if swing * direction <= 0:
        raise MeasureError(f"{column} at the edge at {edge:g} s starts at {initial:g} V, "
                           f"beyond its final value {final:g} V in the direction of the step")
    times, values = waveform.window(column, edge, stop)
    low = crossing(times, values, initial + 0.2 * swing, direction)
    high = None if low is None else crossing(*waveform.window(column, low, stop), initial + 0.8 * swing, direction)
    if high is None:
        raise MeasureError(f"{column} after the edge at {edge:g} s never reaches 80% of its transition")
    return direction, steepest_slope(waveform, column, low, high, direction), error_pct


def measure(argv):
    parser = Parser(prog="measure.step", description="slew and settling of the held steps of a transient record")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--edges", required=True, help="hold edges, s, separated by commas")
    parser.add_argument("--settle-at", type=positive, required=True, help="settling instant after each edge, s")
    parser.add_argument("--fit-from", type=finite, required=True, help="start of the line fit after each edge, s")
    parser.add_argument("--fit-to", type=finite, required=True, help="end of the line fit after each edge, s")
    parser.add_argument("--sides", help="the two single outputs, the one that follows the differential step first")
    options = parser.parse_args(argv)
    edges = [number(text, "argument --edges") for text in split_list(options.edges)]
    if not 0 <= options.fit_from < options.fit_to:
        raise MeasureError(f"the fit window {options.fit_from:g} to {options.fit_to:g} s is empty or before the edge")

    sides = split_list(options.sides) if options.sides else []
    if sides and len(sides) != 2:
        raise MeasureError(f"--sides names {len(sides)} columns, not two")

    waveform = read_waveform(options.file)
    for column in [options.column, *sides]:
        waveform.column(column)
    window = options.settle_at, options.fit_from, options.fit_to
    rising, falling, errors, directions = [], [], [], []
    for edge in edges:
        direction, slew, error_pct = edge_figures(waveform, options.column, edge, *window)
        (rising if direction > 0 else falling).append(slew / 1e6)
        errors.append(error_pct)
        directions.append(direction)
    if not rising:
        raise MeasureError("no edge rises")
    if not falling:
        raise MeasureError("no edge falls")
    figures = [("slew_rise_vus", min(rising)), ("slew_fall_vus", min(falling)), ("settle_error_pct", max(errors))]

    # each output on its own, the second moving against the step
    for polarity, column in zip((1, -1), sides):
        side_rising, side_falling = [], []
        for edge, direction in zip(edges, directions):
            _, slew, _ = edge_figures(waveform, column, edge, *window, direction=polarity * direction)
            (side_rising if polarity * direction > 0 else side_falling).append(slew / 1e6)
        figures += [(f"slew_{column}_rise_vus", min(side_rising)), (f"slew_{column}_fall_vus", min(side_falling))]
    return figures


def main(argv=None):
    return report("measure.step", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
