import math
import re
import sys

from measure.common import MeasureError, Parser, finite, positive, read_waveform, report, split_list

# Sampling instants are counted with this slack in periods and clamped to the window, so that an
# instant that lands on --end or on the end of a record is not lost to rounding of phase + k * period.
SLACK = 1e-9


def instants(phase, period, start, stop):
    """Sampling instants phase + k * period (k >= 0) from start to stop, both included."""
    first = max(0, math.ceil((start - phase) / period - SLACK))
    last = math.floor((stop - phase) / period + SLACK)
    return [min(max(phase + k * period, start), stop) for k in range(first, last + 1)]


def settle_index(values, reference, band_pct):
    """Index of the first sample after which every sample stays in the band."""
    if reference == 0:
        raise MeasureError("a reference of zero has no relative band")
    band = abs(reference) * band_pct / 100
    outside = [abs(value - reference) > band for value in values]
    if all(outside):
        raise MeasureError(f"start-up never completed, no sample is within {band_pct:g}% of {reference:g}")
    if outside[-1]:
        raise MeasureError(f"start-up never completed, the last sample ({values[-1]:g}) is outside "
                           f"{band_pct:g}% of {reference:g}")
    if True not in outside:
        return 0
    return len(outside) - outside[::-1].index(True)


def figure_name(column):
    return "settle_" + re.sub(r"\W+", "_", column.lower()).strip("_") + "_us"


def settled_values(path, columns, phase, period):
    """Each column of the settled run at the last sampling instant of its record."""
    waveform = read_waveform(path)
    for column in columns:
        waveform.column(column)
    start, stop = waveform.time[0], waveform.time[-1]
    if stop - start < 2 * period:
        raise MeasureError(f"the settled record {path} covers fewer than two periods "
                           f"({start:g} to {stop:g} s)")
    times = instants(phase, period, start, stop)
    if not times:
        raise MeasureError(f"the settled record {path} ends at {stop:g} s, before the first sampling instant")
    references = {}
    for column in columns:
        value = waveform.at(column, times[-1])
        if value == 0:
            raise MeasureError(f"{column} is exactly zero at the end of the settled record {path}, "
                               "so it has no relative band")
        references[column] = value
    return references


def measure(argv):
    parser = Parser(prog="measure.startup", description="start-up settling time of a clocked transient record")
    parser.add_argument("file")
    parser.add_argument("--reference-file", required=True, help="record of the settled run, same columns")
    parser.add_argument("--columns", required=True, help="columns separated by commas")
    parser.add_argument("--period", type=positive, required=True, help="clock period, s")
    parser.add_argument("--phase", type=finite, required=True, help="sampling instant within each period, s")
    parser.add_argument("--band-pct", type=positive, required=True)
    parser.add_argument("--ramp-start", type=finite, required=True, help="start of the supply ramp, s")
    parser.add_argument("--end", type=finite, required=True, help="end of the record that is judged, s")
    options = parser.parse_args(argv)
    columns = split_list(options.columns)
    if len({figure_name(column) for column in columns}) != len(columns):
        raise MeasureError(f"argument --columns: {options.columns} gives two columns the same figure name")
    if options.end <= options.ramp_start:
        raise MeasureError(f"--end {options.end:g} s is not after --ramp-start {options.ramp_start:g} s")

    # start-up record
    waveform = read_waveform(options.file)
    for column in columns:
        waveform.column(column)
    if options.ramp_start < waveform.time[0]:
        raise MeasureError(f"the record {options.file} starts at {waveform.time[0]:g} s, "
                           f"after --ramp-start {options.ramp_start:g} s")
    if options.end > waveform.time[-1]:
        raise MeasureError(f"the record {options.file} ends at {waveform.time[-1]:g} s, "
                           f"before --end {options.end:g} s")
    times = instants(options.phase, options.period, options.ramp_start, options.end)
    if not times:
        raise MeasureError(f"no sampling instant lies between {options.ramp_start:g} and {options.end:g} s")

    references = settled_values(options.reference_file, columns, options.phase, options.period)

    # settle time of each column
    settled = []
    for column in columns:
        values = [waveform.at(column, time) for time in times]
        try:
            index = settle_index(values, references[column], options.band_pct)
        except MeasureError as error:
            raise MeasureError(f"{column}: {error}") from None
        settled.append((figure_name(column), (times[index] - options.ramp_start) * 1e6))
    return [("settle_us", max(value for _, value in settled)), *settled]


def main(argv=None):
    return report("measure.startup", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
