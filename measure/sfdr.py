import math
import sys

import numpy

from measure.common import MeasureError, Parser, finite, positive, read_waveform, report

MINIMUM_COUNT = 8


def spectrum(samples):
    """Peak amplitude of each bin from DC to count/2, DC removed."""
    values = numpy.asarray(samples, dtype=float)
    count = len(values)
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(values - values.mean())) / count
    amplitudes[0] /= 2

    # the Nyquist bin of an even count has no mirror image, so it is not doubled
    if count % 2 == 0:
        amplitudes[-1] /= 2
    return [float(value) for value in amplitudes]


def fold(k, count):
    k %= count
    return min(k, count - k)


def analyse(samples, cycles, full_scale=None):
    count = len(samples)
    if count < MINIMUM_COUNT:
        raise MeasureError(f"{count} samples are too few for a spectrum (at least {MINIMUM_COUNT})")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not below Nyquist")
    amplitudes = spectrum(samples)
    fundamental = amplitudes[cycles]

    # largest spur
    spurs = [(amplitudes[k], k) for k in range(1, count // 2 + 1) if k != cycles]
    spur, spur_bin = max(spurs)
    if spur >= fundamental:
        raise MeasureError(f"bin {spur_bin} is as large as the fundamental in bin {cycles}, "
                           "so the input does not reach the output")
    if spur == 0:
        raise MeasureError("every bin but the fundamental is exactly zero")
    figures = [("sfdr_db", 20 * math.log10(fundamental / spur))]

    # harmonics
    for order in (2, 3):
        k = fold(order * cycles, count)
        if k in (0, cycles):
            raise MeasureError(f"harmonic {order} folds onto bin {k}; choose another cycle count")
        if amplitudes[k] == 0:
            raise MeasureError(f"harmonic {order} in bin {k} is exactly zero")
        figures.append((f"hd{order}_db", 20 * math.log10(fundamental / amplitudes[k])))

    if full_scale is not None:
        figures.append(("fundamental_dbfs", 20 * math.log10(fundamental / full_scale)))
    return figures


def held_samples(waveform, column, first_edge, period, delay, count):
    samples = []
    for n in range(count):
        time = first_edge + n * period + delay
        if not waveform.time[0] <= time <= waveform.time[-1]:
            raise MeasureError(f"sample {n} of {count} at t = {time:g} s lies outside the record "
                               f"({waveform.time[0]:g} to {waveform.time[-1]:g} s)")
        samples.append(waveform.at(column, time))
    return samples


def measure(argv):
    parser = Parser(prog="measure.sfdr", description="SFDR of the held samples of a transient record")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--first-edge", type=finite, required=True, help="first hold edge, s")
    parser.add_argument("--period", type=positive, required=True, help="clock period, s")
    parser.add_argument("--delay", type=finite, required=True, help="sampling instant after each hold edge, s")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    parser.add_argument("--full-scale", type=positive, help="peak amplitude for fundamental_dbfs, V")
    options = parser.parse_args(argv)

    waveform = read_waveform(options.file)
    waveform.column(options.column)
    samples = held_samples(waveform, options.column, options.first_edge, options.period,
                           options.delay, options.count)
    return analyse(samples, options.cycles, options.full_scale)


def main(argv=None):
    return report("measure.sfdr", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
