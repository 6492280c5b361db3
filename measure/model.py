import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from measure.common import (MeasureError, Parser, filled, joined_lines, number, read_waveform, report,
                            resolved, spice_number, split_list, template_text)
from measure.sfdr import analyse
from measure.step import crossing, steepest_slope
from measure.trim import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

# the hold sequence of the model runs
READ_DELAY = 22e-9
PERIOD = 50e-9
RECORD = 4096
RECORD_CYCLES = 223
AMPLITUDE = 0.4
FULL_SCALE = 0.4
SCALES = (0.85, 0.001, 301)
OFFSETS = (-0.06, 0.0005, 241)


# deck text

def pwl_points(text, source, params):
    """[(time, value)] of the pwl of an independent source of a deck."""
    matches = [line for line in joined_lines(text) if line.split() and line.split()[0].lower() == source.lower()]
    if len(matches) != 1:
        raise MeasureError(f"the deck has {len(matches)} sources named {source}, not one")
    found = re.search(r"pwl\s*\((.*)\)", matches[0], re.IGNORECASE)
    if not found:
        raise MeasureError(f"source {source} has no pwl")
    values = [spice_number(field, params) for field in found.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise MeasureError(f"the pwl of {source} has {len(values)} numbers, not pairs")
    points = list(zip(values[0::2], values[1::2]))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasureError(f"the pwl of {source} does not run forward in time")
    return points


def pwl_value(points, time):
    times = [point[0] for point in points]
    return float(numpy.interp(time, times, [point[1] for point in points]))


def holds(clock, level):
    """(rising, falling) crossings of level, one pair for every hold that starts inside the pwl."""
    edges = []
    for (start, before), (stop, after) in zip(clock, clock[1:]):
        if before < level <= after or before >= level > after:
            edges.append((start + (level - before) / (after - before) * (stop - start), after > before))
    while edges and not edges[0][1]:
        edges.pop(0)
    if not edges:
        raise MeasureError("the clock never rises")
    if edges[-1][1]:
        raise MeasureError(f"the clock rises at {edges[-1][0]:g} s and never falls again")
    return [(rise, fall) for (rise, _), (fall, _) in zip(edges[0::2], edges[1::2])]


def step_sequence(text, vdd, clock="vclk", source="vd"):
    """[(rising, falling, input)] of every hold of a step deck, the input taken at the rising edge."""
    params = {"vdd": vdd}
    inputs = pwl_points(text, source, params)
    return [(rise, fall, pwl_value(inputs, rise))
            for rise, fall in holds(pwl_points(text, clock, params), vdd / 2)]


def fill(template, header, netlist):
    replacements = {"@HEADER@": str(Path(header).resolve()), "@NETLIST@": str(Path(netlist).resolve())}
    return filled(template_text(template, replacements), replacements, template.parent)


def with_cells(deck, header, netlist):
    """A deck that signoff would run, given the models and cells after its title line."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck.read_text())
    title, _, rest = text.partition("\n")
    text = f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{rest}"
    return resolved(text, deck.parent)


# figures

def echoed(text, prefix, keys):
    """{key: value} from the one line of a log that starts with prefix."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [prefix]]
    if len(lines) != 1:
        raise MeasureError(f"the log has {len(lines)} '{prefix}' lines with {' '.join(keys)}, not one")
    pairs = dict(field.partition("=")[::2] for field in lines[0][1:])
    missing = [key for key in keys if key not in pairs]
    if missing:
        raise MeasureError(f"the '{prefix}' line has no {missing[0]}")
    return {key: number(pairs[key], f"'{prefix}' line, {key}") for key in keys}


def transfer_terms(vout, vid, gain):
    """Offset and cubic term of the input that the ota needs beyond vout/gain, by least squares."""
    vout = numpy.asarray(vout, dtype=float)
    residual = numpy.asarray(vid, dtype=float) - vout / gain
    if len(vout) < 5:
        raise MeasureError(f"the transfer has {len(vout)} points, too few for a fit")
    if numpy.ptp(vout) < 0.4:
        raise MeasureError(f"the transfer spans {numpy.ptp(vout):g} V of output, less than full scale")
    basis = numpy.column_stack([numpy.ones_like(vout), vout ** 3])
    (offset, cubic), *_ = numpy.linalg.lstsq(basis, residual, rcond=None)
    return float(offset), float(cubic)


def loop_terms(ratio, frequency):
    """beta and Cs R3 from the top-plate over output ratio jw a / (1 + jw b), with beta = a/b."""
    if ratio == 0:
        raise MeasureError("the top plates do not follow the outputs")
    inverse = 1 / ratio
    if inverse.real <= 0 or inverse.imag >= 0:
        raise MeasureError(f"the ratio {ratio:g} is not that of a capacitive divider with a resistive leak")
    return 1 / inverse.real, -1 / (2 * math.pi * frequency * inverse.imag)


def edge_slew(waveform, column, direction, swing=FULL_SCALE):
    """Steepest slope between 20% and 80% of a transition from zero to the swing, V/us."""
    times, values = waveform.window(column, waveform.time[0], waveform.time[-1])
    low = crossing(times, values, 0.2 * swing * direction, direction)
    high = crossing(times, values, 0.8 * swing * direction, direction)
    if low is None or high is None:
        raise MeasureError(f"{waveform.source} never reaches {0.8 * swing * direction:g} V")
    return steepest_slope(waveform, column, low, high, direction) / 1e6


def held_values(waveform, column, edges, delay=READ_DELAY):
    return [waveform.at(column, edge + delay) for edge in edges]


def worst_difference(model, transistors):
    if len(model) != len(transistors):
        raise MeasureError(f"{len(model)} model samples against {len(transistors)} transistor samples")
    if not model:
        raise MeasureError("no sample to compare")
    return max(abs(first - second) for first, second in zip(model, transistors))


def pass_window(values, passes):
    """First and last swept value of the one run that passes, which must lie inside the sweep."""
    if len(values) != len(passes) or len(values) < 3:
        raise MeasureError("the sweep is too short or its passes do not match its values")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError("the swept values do not rise")
    where = [index for index, passed in enumerate(passes) if passed]
    if not where:
        raise MeasureError("no swept value passes")
    if where != list(range(where[0], where[-1] + 1)):
        raise MeasureError("the passing values are not one window")
    if where[0] == 0 or where[-1] == len(values) - 1:
        raise MeasureError("the passing window reaches the end of the sweep")
    return values[where[0]], values[where[-1]]


def read_result(path, count):
    """[(value, cmp)] of the model bench, one line per hold in order."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != count:
        raise MeasureError(f"{path} has {len(rows)} holds, not {count}")
    result = []
    for index, row in enumerate(rows):
        where = f"{path}:{index + 1}"
        if len(row) != 3 or row[0] != str(index) or row[2] not in ("0", "1"):
            raise MeasureError(f"{where} is not 'hold value cmp' for hold {index}")
        result.append((number(row[1], where), int(row[2])))
    return result


def sweep_table(output, counts):
    """{sweep: [(value, four latch decisions)]} from the lines of the sweep bench, counts points each."""
    table = {name: [] for name in counts}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in table:
            continue
        where = f"sweep line '{line.strip()}'"
        if len(fields) != 6 or any(field not in ("0", "1") for field in fields[2:]):
            raise MeasureError(f"garbled {where}")
        table[fields[0]].append((number(fields[1], where), [int(field) for field in fields[2:]]))
    for name, count in counts.items():
        if len(table[name]) != count:
            raise MeasureError(f"the sweep printed {len(table[name])} {name} points, not {count}")
    return table


def sweep_passes(decisions):
    """Pass of the positive and the negative step from the four latch decisions of a sweep point."""
    upper_positive, over_positive, under_negative, over_negative = decisions
    return (upper_positive == 1 and over_positive == 0), (under_negative == 0 and over_negative == 1)


# runs

def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on the PATH") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} exited with code {done.returncode} (see {log})")
    return done.stdout


def icarus(folder, name, top, sources, parameters):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
    command += [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    run(command + [str(source) for source in sources], folder / f"{name}_build.log", folder)
    return binary


def model_parameters(figures):
    return {"A0": figures["a0"], "GBW_HZ": figures["ugf_hz"], "SLEW_VUS": figures["slew_vus"],
            "ACM": figures["acm"], "BETA": figures["beta"], "OFFSET_V": figures["offset_v"],
            "CUBIC": figures["cubic"], "LEAK_S": figures["leak_s"]}


def run_model(folder, name, parameters, holds_table):
    """Held value and cmp of every hold of [(rise, fall, vin, vcm, threshold, ten)] on the model."""
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(f"{rise * 1e9:.6f} {fall * 1e9:.6f} {vin:.9e} {vcm:.9e} {threshold:.9e} {ten}\n"
                                for rise, fall, vin, vcm, threshold, ten in holds_table))
    result = folder / f"{name}_result.txt"
    result.unlink(missing_ok=True)
    binary = icarus(folder, name, "hokamp_model_tb",
                    [MODEL / "hokamp_model.sv", MODEL / "hokamp_model_tb.sv"], parameters)
    run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+result={result}"], folder / f"{name}.log", folder)
    return read_result(result, len(holds_table))


def measure(argv):
    parser = Parser(prog="measure.model", description="parameters, agreement and spectrum of the real-number model")
    parser.add_argument("--step-deck", default=str(BENCHES / "step.sp"))
    parser.add_argument("--edges", required=True, help="hold edges of the step deck that are compared, s")
    options = parser.parse_args(argv)
    settings = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
        settings[name] = os.environ[name]
    folder = Path(settings["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    vdd = number(settings["SIGNOFF_VDD"], "SIGNOFF_VDD")
    step_deck = Path(options.step_deck)
    if not step_deck.is_file():
        raise MeasureError(f"{step_deck} does not exist")
    compared = [number(text, "argument --edges") for text in split_list(options.edges)]

    # ota: gain, unity-gain frequency, common-mode gain, static transfer
    log = run_deck(folder / "model_ota.sp", fill(BENCHES / "model_ota.sp", header, netlist))
    ota = echoed(log, "ota", ("gain_db", "ugf_hz"))
    acd = echoed(log, "common", ("acd",))["acd"]
    transfer = read_waveform(folder / "transfer.dat", minimum_rows=5)
    a0 = 10 ** (ota["gain_db"] / 20)
    input_offset, cubic = transfer_terms(transfer.column("vout"), transfer.column("vid"), a0)

    # slew into the hold load
    run_deck(folder / "model_slew.sp", fill(BENCHES / "model_slew.sp", header, netlist))
    rise = edge_slew(read_waveform(folder / "slew_rise.dat"), "vdiff", 1)
    fall = edge_slew(read_waveform(folder / "slew_fall.dat"), "vdiff", -1)

    # hold loop: beta and the top-plate discharge
    log = run_deck(folder / "model_beta.sp", fill(BENCHES / "model_beta.sp", header, netlist))
    loop = echoed(log, "loop", ("frequency_hz", "ratio_re", "ratio_im"))
    beta, leak_s = loop_terms(complex(loop["ratio_re"], loop["ratio_im"]), loop["frequency_hz"])

    figures = {"a0": a0, "ugf_hz": ota["ugf_hz"], "slew_vus": (rise + fall) / 2, "beta": beta,
               "acm": -acd * beta / (1 + a0 * beta), "offset_v": -input_offset / (beta + 1 / a0),
               "cubic": cubic, "leak_s": leak_s}
    parameters = model_parameters(figures)

    # transistors on the step deck
    sequence = step_sequence(step_deck.read_text(), vdd)
    edges = [rise for rise, _, _ in sequence]
    for edge in compared:
        if not any(abs(edge - rise) < 1e-12 for rise in edges):
            raise MeasureError(f"the step deck has no hold edge at {edge:g} s")
    run_deck(folder / "model_step.sp", with_cells(step_deck, header, netlist))
    record = read_waveform(folder / "step.dat")
    transistors = held_values(record, "vdiff", edges)

    # model on the same sequence
    model = run_model(folder, "model_step", parameters,
                      [(rise, fall, vin, 0.0, 0.0, 0) for rise, fall, vin in sequence])
    lines = ["edge_ns input_v transistors_v model_v difference_mv compared"]
    chosen_model, chosen_transistors = [], []
    for (rise, _, vin), measured, (modelled, _) in zip(sequence, transistors, model):
        chosen = any(abs(edge - rise) < 1e-12 for edge in compared)
        if chosen:
            chosen_model.append(modelled)
            chosen_transistors.append(measured)
        lines.append(f"{rise * 1e9:.3f} {vin:+.4f} {measured:+.6f} {modelled:+.6f} "
                     f"{(modelled - measured) * 1e3:+.4f} {'yes' if chosen else 'no'}")
    (folder / "model_step.txt").write_text("\n".join(lines) + "\n")
    agree_mv = worst_difference(chosen_model, chosen_transistors) * 1e3

    # spectrum of the model
    record_holds = [(PERIOD / 2 + index * PERIOD, PERIOD + index * PERIOD,
                     AMPLITUDE * math.sin(2 * math.pi * RECORD_CYCLES * index / RECORD), 0.0, 0.0, 0)
                    for index in range(RECORD)]
    spectrum = dict(analyse([value for value, _ in run_model(folder, "model_sfdr", parameters, record_holds)],
                            RECORD_CYCLES))

    # test-mode sweeps
    windows = testmode_sweeps(folder, parameters)

    return [("agree_mv", agree_mv), ("sfdr_db", spectrum["sfdr_db"]), ("hd3_db", spectrum["hd3_db"]),
            ("gain_db", ota["gain_db"]), ("gbw_mhz", ota["ugf_hz"] / 1e6), ("slew_vus", figures["slew_vus"]),
            ("acm", figures["acm"]), ("beta", beta), ("leak_ns", leak_s * 1e9),
            ("offset_mv", figures["offset_v"] * 1e3), ("cubic", cubic), *windows]


def testmode_sweeps(folder, parameters):
    """Pass windows of the full-scale steps against SCALE and OFFSET_V, from one run of the sweep bench."""
    sweeps = {"SCALE_FIRST": SCALES[0], "SCALE_STEP": SCALES[1], "OFFSET_FIRST": OFFSETS[0],
              "OFFSET_STEP": OFFSETS[1]}
    base = {key: value for key, value in parameters.items() if key not in ("SCALE", "OFFSET_V")}
    binary = icarus(folder, "model_sweep", "hokamp_model_sweep",
                    [MODEL / "hokamp_model.sv", MODEL / "hokamp_model_sweep.sv"],
                    {**base, **sweeps, "SCALE_COUNT": SCALES[2], "OFFSET_COUNT": OFFSETS[2]})
    table = sweep_table(run(["vvp", "-n", str(binary)], folder / "model_sweep.log", folder),
                        {"scale": SCALES[2], "offset": OFFSETS[2]})

    lines = ["sweep value positive_pass negative_pass"]
    windows = {}
    for name in ("scale", "offset"):
        values = [value for value, _ in table[name]]
        passes = [sweep_passes(decisions) for _, decisions in table[name]]
        lines += [f"{name} {value:.6g} {int(positive)} {int(negative)}"
                  for value, (positive, negative) in zip(values, passes)]
        windows[name] = pass_window(values, [positive and negative for positive, negative in passes])
    (folder / "testmode_sweep.txt").write_text("\n".join(lines) + "\n")
    return [("pass_scale_min", windows["scale"][0]), ("pass_scale_max", windows["scale"][1]),
            ("pass_offset_min_mv", windows["offset"][0] * 1e3), ("pass_offset_max_mv", windows["offset"][1] * 1e3)]


def main(argv=None):
    return report("measure.model", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
