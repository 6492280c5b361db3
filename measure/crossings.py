import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

# process, supply, temperature and passives of each crossing
CROSSINGS = [
    ("sf_low_cold", "sf", 1.08, -20, None),
    ("sf_low_hot", "sf", 1.08, 85, None),
    ("fs_low_cold", "fs", 1.08, -20, None),
    ("fs_low_hot", "fs", 1.08, 85, None),
    ("ss_cold_bcs", "ss", 1.08, -20, "bcs"),
    ("ff_hot_wcs", "ff", 1.32, 85, "wcs"),
    ("ff_low_hot", "ff", 1.08, 85, "bcs"),
]
BENCHES = ["ota_ac", "loop_ac", "booster", "hold", "bootstrap_block", "latch_block"]
BLOCK_DECKS = {"bootstrap_block": "benches/blocks/bootstrap_tb.sp", "latch_block": "benches/blocks/latch_tb.sp"}

SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=\S+$")
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)(\s+(at|from)=.*)?$")
ROW = re.compile(r"^row (\w+), (missed|not measured)")


def corner_free(deck, source=".", target="."):
    """The deck without its own models, temperature and supply, which signoff supplies, with its
    relative includes taken from the folder source to the folder target."""
    kept = []
    for line in deck.splitlines():
        words = line.lower().split()
        if len(words) == 2 and words[0] == ".include" and not os.path.isabs(line.split()[1]):
            path = os.path.normpath(os.path.join(source, line.split()[1]))
            line = f".include {os.path.relpath(path, target)}"
        if words and (words[0] in (".lib", ".temp") or (words[0] == ".param" and words[1].startswith("vdd="))):
            if words[0] == ".param" and len(words) > 2:
                raise ValueError(f"put .param vdd on a line of its own: {line}")
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def configuration(crossings, decks):
    lines = ['include = "signoff/hokamp.toml"', 'name = "crossings"']
    for name, process, vdd, temp, passives in crossings:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'{key} = "{passives}"' for key in ("res", "cap", "hbt")]
    for bench, deck in decks.items():
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
    return "\n".join(lines) + "\n"


def parse(output, log, bench, corner):
    """Figures that the deck printed in its log, the rows that signoff found missed, and the
    reason that the run failed, if it did."""
    figures = {}
    problem = None
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2)
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if value != value:
            problem = f"figure {name} printed as '{text}'"
            continue
        least, greatest = figures.get(name, (value, value))
        figures[name] = (min(least, value), max(greatest, value))

    # signoff's own line for the run names its error in place of the figures
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            first = match.group(3).split(", ")[0]
            if not FIGURE.match(first):
                problem = match.group(3)
        elif line.startswith("SIGNOFF ERROR"):
            problem = line.strip()
    if not output.strip():
        problem = "signoff printed nothing"
    if not figures and not problem:
        problem = "no figure printed"
    missed = sorted({match.group(1) for match in map(ROW.match, output.splitlines()) if match})
    return figures, missed, problem


def run(config, bench, corner, out, collect=False):
    folder = out / corner / bench
    saved = out / corner / f"{bench}.log"
    if collect:
        text = saved.read_text() if saved.exists() else ""
    else:
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
        result = subprocess.run(command, capture_output=True, text=True)
        text = result.stdout + result.stderr
        saved.write_text(text)
    log = folder / "spec" / bench / corner / "run.log"
    return parse(text, log.read_text() if log.exists() else "", bench, corner)


def table(results, corners, benches):
    lines = ["| Bench | Figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    problems = []
    for bench in benches:
        names = []
        for corner in corners:
            figures, missed, problem = results[bench, corner]
            names += [name for name in figures if name not in names]
            if problem:
                problems.append(f"{bench} at {corner}: {problem}")
        for name in names:
            cells = []
            for corner in corners:
                figures, missed, problem = results[bench, corner]
                if name in figures:
                    least, greatest = figures[name]
                    cells.append(f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}")
                else:
                    cells.append("none")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
        if any(results[bench, corner][1] for corner in corners):
            lines.append(f"| {bench} | rows missed | " + " | ".join(
                ", ".join(results[bench, corner][1]) or "" for corner in corners) + " |")
        if not names:
            lines.append(f"| {bench} | no figure | " + " | ".join("none" for _ in corners) + " |")
    return "\n".join(lines) + "\n", problems


def netlists(out, jobs):
    """The cells that signoff simulated on the schematic, as its runs named them; the others were extracted."""
    cells = set()
    for bench, corner in jobs:
        saved = out / corner / f"{bench}.log"
        text = saved.read_text() if saved.exists() else ""
        for match in re.finditer(r"Schematic of ([^;]+);", text):
            if " more" in match.group(1):
                return f"Some cells on the schematic ({match.group(1)})"
            cells.update(name.strip() for name in match.group(1).split(","))
    if not cells:
        return "No cell named on the schematic"
    return "Schematic of " + ", ".join(sorted(cells)) + ", every other cell extracted"


def now():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=[crossing[0] for crossing in CROSSINGS])
    parser.add_argument("--collect", action="store_true", help="tabulate the runs already in --out")
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    corners = args.corner or [crossing[0] for crossing in CROSSINGS]

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    decks = {}
    for bench, deck in BLOCK_DECKS.items():
        decks[bench] = out / "decks" / Path(deck).name
        decks[bench].parent.mkdir(exist_ok=True)
        decks[bench].write_text(corner_free(Path(deck).read_text(), Path(deck).parent, decks[bench].parent))
    config = out / "crossings.toml"
    config.write_text(configuration(CROSSINGS, decks))
    check = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True)
    if check.returncode:
        sys.exit(f"signoff does not accept {config}:\n{check.stdout}{check.stderr}")
    for corner in corners:
        (out / corner).mkdir(exist_ok=True)

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    started = f"commit {commit or 'unknown'}, started {now()}"

    # longest benches first, so the last slot is not left with a whole-circuit run
    order = sorted(((bench, corner) for bench in benches for corner in corners),
                   key=lambda job: (job[0] not in ("hold", "latch_block"), job))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, config, job[0], job[1], out, args.collect) for job in order}
    results = {job: future.result() for job, future in futures.items()}

    text, problems = table(results, corners, benches)
    if not args.collect:
        (out / "finished.txt").write_text(f"{started}, finished {now()}\n")
    stamp = out / "finished.txt"
    text = f"{netlists(out, order)}, {stamp.read_text().strip() if stamp.exists() else 'no finished run'}.\n\n" + text
    (out / "table.md").write_text(text)
    print(text)
    for problem in problems:
        print("failed:", problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
