import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from measure.common import MeasureError, Parser, filled, number, report, template_text

CODES = range(128)
NOMINAL = 64
FIRST = (CODES[0], NOMINAL, CODES[-1])
NEAREST = 5
KEYS = ("acd_re", "acd_im", "adm_re", "adm_im")
TOKENS = ("@HEADER@", "@NETLIST@", "@CODES@")
SPICE_ERROR = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|Undefined parameter")


def parse_sweep(text, codes):
    """{code: (acd, adm)} from the sweep lines of a log, which must hold each of codes exactly once."""
    asked = " ".join(str(code) for code in codes)
    sweep = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "sweep":
            continue
        pairs = dict(field.partition("=")[::2] for field in fields[1:])
        if len(fields) != 6 or set(pairs) != {"code", *KEYS}:
            raise MeasureError(f"garbled sweep line: {line.strip()}")
        where = f"sweep line '{line.strip()}'"
        code = number(pairs["code"], where)
        if code != int(code) or int(code) not in codes:
            raise MeasureError(f"code {pairs['code']} was not asked for (the run asked for {asked})")
        code = int(code)
        if code in sweep:
            raise MeasureError(f"code {code} is swept twice")
        acd_re, acd_im, adm_re, adm_im = (number(pairs[key], where) for key in KEYS)
        sweep[code] = (complex(acd_re, acd_im), complex(adm_re, adm_im))
    missing = [code for code in codes if code not in sweep]
    if missing:
        raise MeasureError(f"{len(sweep)} of {len(codes)} codes swept, code {missing[0]} is missing")
    return sweep


def estimate_null(sweep):
    """Code at which a straight line fitted to acd against the code comes nearest zero.

    The line is a least-squares fit to the real and to the imaginary part of acd. Its magnitude is
    least where the component along the fitted slope vanishes, and what is left at right angles to
    the slope cannot be trimmed. The estimate is clipped to the code range.
    """
    for code in (CODES[0], CODES[-1]):
        if code not in sweep:
            raise MeasureError(f"the estimate needs code {code}")
    if sweep[CODES[0]][0] == sweep[CODES[-1]][0]:
        raise MeasureError(f"acd is the same at codes {CODES[0]} and {CODES[-1]}, so the trim has no effect")

    codes = numpy.array(sorted(sweep), dtype=float)
    gains = numpy.array([sweep[code][0] for code in sorted(sweep)])
    slope, intercept = numpy.polyfit(codes, gains, 1)
    if slope == 0:
        raise MeasureError("the fitted acd does not change with the code")
    null = -(intercept / slope).real
    return min(max(null, CODES[0]), CODES[-1])


def nearest_codes(estimate, evaluated):
    """The codes nearest the estimate that have not been evaluated yet, in rising order."""
    fresh = [code for code in CODES if code not in evaluated]
    return sorted(sorted(fresh, key=lambda code: (abs(code - estimate), code))[:NEAREST])


def cmrr_db(acd, adm):
    return 20 * math.log10(abs(adm) / abs(acd))


def choose(sweep):
    """The code of least |acd|, with ties going to the code nearest the nominal one."""
    if NOMINAL not in sweep:
        raise MeasureError(f"the nominal code {NOMINAL} was not evaluated")
    for code, (acd, adm) in sorted(sweep.items()):
        if acd == 0 or adm == 0:
            raise MeasureError(f"code {code} has a gain of exactly zero, so the bench is not connected")
    best = min(sweep, key=lambda code: (abs(sweep[code][0]), abs(code - NOMINAL), code))
    return [("cmrr_db", cmrr_db(*sweep[best])), ("trim_code", best),
            ("cmrr_untrimmed_db", cmrr_db(*sweep[NOMINAL]))]


def search(run):
    """Evaluate the ends and the nominal code, then the codes around the estimated null.

    run takes a list of codes and returns their sweep.
    """
    sweep = run(list(FIRST))
    sweep.update(run(nearest_codes(estimate_null(sweep), sweep)))
    return choose(sweep)


def spice_errors(text):
    return [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]


def fill_template(template, header, netlist, codes):
    values = (str(Path(header).resolve()), str(Path(netlist).resolve()), " ".join(str(code) for code in codes))
    return filled(template_text(template, TOKENS), dict(zip(TOKENS, values)), template.parent)


def spice_environment(folder):
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment

    # stand-alone runs get the kit's compiled models from a start-up file of their own
    if not environment.get("PDK_ROOT"):
        raise MeasureError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set")
    kit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise MeasureError(f"{kit} holds no .osdi model")
    lines = [f"osdi {path}" for path in models] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return environment


def run_deck(deck, text):
    """Write a deck, run ngspice on it in its folder and return what it printed."""
    deck.write_text(text)
    environment = spice_environment(deck.parent)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the PATH") from None
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    errors = spice_errors(done.stdout + "\n" + done.stderr)
    if errors:
        raise MeasureError(f"ngspice printed: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with code {done.returncode} (see {log})")
    return done.stdout


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MULTIPLIER = re.compile(r"(?<=\s)m=(\S+)", re.IGNORECASE)


def one_instance_each(text):
    """Netlist text in which every kit MOS written with m = k is k instances with m = 1.

    The joined ota writes identical fingers as one line with m equal to their count, which is exact
    at a corner. The kit draws sigma(W) and sigma(L) once per instance, so a mismatch sample needs
    each finger as an instance of its own, named after the line with _1 to _k.
    """
    lines = []
    after_mos = False
    for line in text.splitlines():
        fields = line.split()
        if line.lstrip().startswith("+"):
            if after_mos and MULTIPLIER.search(line):
                raise MeasureError(f"m on a continuation line is not split: {line.strip()}")
            lines.append(line)
            continue
        after_mos = len(fields) > 5 and fields[0][:1] in "xX" and fields[5].lower() in KIT_MOS
        if after_mos:
            found = MULTIPLIER.findall(line)
            if len(found) > 1:
                raise MeasureError(f"{fields[0]} has m twice: {line.strip()}")
            if found:
                count = number(found[0], f"the m of {fields[0]}")
                if count < 1 or count != int(count):
                    raise MeasureError(f"{fields[0]} has m={found[0]}, not a device count")
                if count > 1:
                    single = MULTIPLIER.sub("m=1", line)
                    name = fields[0]
                    lines.extend(single.replace(name, f"{name}_{index}", 1) for index in range(1, int(count) + 1))
                    continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(template, deck, header, netlist, codes):
    printed = run_deck(deck, fill_template(template, header, netlist, codes))
    log = deck.with_suffix(".log")
    try:
        return parse_sweep(printed, codes)
    except MeasureError as error:
        raise MeasureError(f"{error} (see {log})") from None


def measure(argv):
    parser = Parser(prog="measure.trim", description="trim search of the OTA balance for the least common-mode gain")
    parser.add_argument("template", help="deck with @HEADER@, @NETLIST@ and @CODES@ tokens")
    options = parser.parse_args(argv)
    settings = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
        settings[name] = os.environ[name]
    template = Path(options.template)
    if not template.is_file():
        raise MeasureError(f"{template} does not exist")
    folder = Path(settings["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")

    # each run keeps its own deck and log
    runs = iter(("coarse", "fine"))

    # every finger an instance of its own, so that each draws its own mismatch
    source = Path(settings["SIGNOFF_NETLIST"])
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"{source} cannot be read ({error.strerror})") from None
    netlist = folder / "cells_per_instance.spice"
    netlist.write_text(one_instance_each(text))

    def run(codes):
        deck = folder / f"{template.stem}_{next(runs)}{template.suffix}"
        return simulate(template, deck, settings["SIGNOFF_HEADER"], netlist, codes)

    return search(run)


def main(argv=None):
    return report("measure.trim", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
