import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError, read_waveform  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# the step bench's first stretched hold
HOLD_EDGE = 825.05e-9
SETTLE_AT = 20e-9
FIT_FROM, FIT_TO = 200e-9, 300e-9


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def step_response(spec, png):
    fig, (whole, detail) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        record = read_waveform(spec / "step" / corner / "step.dat")
        time = numpy.array(record.time) - HOLD_EDGE
        vdiff = numpy.array(record.column("vdiff"))
        shown = (time > -5e-9) & (time < 60e-9)
        whole.plot(time[shown] * 1e9, vdiff[shown], label=corner, linewidth=1)
        # the line that the step bench fits to the stretched hold, so the droop is not counted
        fit = (time >= FIT_FROM) & (time <= FIT_TO)
        slope, intercept = numpy.polyfit(time[fit], vdiff[fit], 1)
        late = (time > 10e-9) & (time < 40e-9)
        final = intercept + slope * time[late]
        detail.plot(time[late] * 1e9, (vdiff[late] - final) / abs(intercept + slope * SETTLE_AT) * 100,
                    label=corner, linewidth=1)
    whole.set_xlabel("time after the hold edge (ns)")
    whole.set_ylabel("outp - outn (V)")
    whole.legend(fontsize=7)
    detail.axvline(SETTLE_AT * 1e9, color="grey", linewidth=0.8)
    detail.axhspan(-0.1, 0.1, color="grey", alpha=0.15)
    detail.set_ylim(-0.5, 0.5)
    detail.set_xlabel("time after the hold edge (ns)")
    detail.set_ylabel("settling error (%)")
    for axis in (whole, detail):
        axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def cmrr_samples(spec, png):
    folders = sorted((spec / "ota_cmrr").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"{spec / 'ota_cmrr'} holds no sample")
    samples, trimmed, untrimmed = [], [], []
    for folder in folders:
        found = figures(folder / "command.log")
        missing = {"cmrr_db", "cmrr_untrimmed_db"} - set(found)
        if missing:
            raise MeasureError(f"{folder / 'command.log'} has no {sorted(missing)[0]}")
        samples.append(int(folder.name.rsplit("_", 1)[1]))
        trimmed.append(found["cmrr_db"])
        untrimmed.append(found["cmrr_untrimmed_db"])
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(samples, trimmed, "o", markersize=4, label="trimmed")
    axis.plot(samples, untrimmed, "s", markersize=4, label="untrimmed (code 64)")
    axis.axhline(50, color="grey", linewidth=0.8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("DC CMRR (dB)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def model_spectrum(spec, png, corner="ss_cold"):
    path = spec / "model" / corner / "model_sfdr_result.txt"
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != 4096 or any(len(row) != 3 for row in rows):
        raise MeasureError(f"{path} does not hold 4096 samples of three columns")
    held = numpy.array([float(row[1]) for row in rows])
    magnitude = numpy.abs(numpy.fft.rfft(held)) / (len(held) / 2)
    dbfs = 20 * numpy.log10(numpy.maximum(magnitude, 1e-12) / 0.4)
    frequency = numpy.fft.rfftfreq(len(held), d=50e-9)
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:] / 1e6, dbfs[1:], linewidth=0.6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB of full scale")
    axis.set_title(f"model, 4096 samples at 20 MS/s, {corner}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run")
    parser.add_argument("run", type=Path, help="a run folder of signoff, such as build/signoff/hokamp")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)
    spec = options.run / "spec"
    try:
        step_response(spec, options.out / "step_response.png")
        cmrr_samples(spec, options.out / "cmrr_samples.png")
        model_spectrum(spec, options.out / "model_spectrum.png")
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
