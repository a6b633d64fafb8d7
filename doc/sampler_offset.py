#!/usr/bin/env python3
"""Sampler offset record"""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "sampler_offset"
ROW = "sampler_offset_sigma"
FIGURE = re.compile(r"^offset_ps = (\S+)$")
SEED = re.compile(r"^\.option seed=(\d+)", re.M)


class RecordError(RuntimeError):
    pass


@dataclass
class Sample:
    number: int
    seed: int
    offset: float = None
    reason: str = ""
    seconds: float = None


@dataclass
class Run:
    corner: str
    samples: list
    netlist: str

    @property
    def figures(self):
        return [sample.offset for sample in self.samples if sample.offset is not None]


def parse_run(text):
    """Corner and sample count from a CORNER:SAMPLES argument."""
    match = re.fullmatch(r"(\w+):(\d+)", text)
    if not match or int(match[2]) < 2:
        raise RecordError(f"{text!r}: expected CORNER:SAMPLES with at least 2 samples")
    return match[1], int(match[2])


def read_sample(folder, number):
    """The figure that one sample's post script printed, or why there is none."""
    deck = folder / "run.sp"
    try:
        seed = SEED.search(deck.read_text())
    except OSError:
        raise RecordError(f"{deck}: missing") from None
    if not seed:
        raise RecordError(f"{deck}: no seed")
    sample = Sample(number, int(seed[1]))

    # Read the post script's figure
    post = folder / "post.log"
    if not post.is_file():
        errors = []
        if (folder / "run.log").is_file():
            errors = [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
                      if line.startswith("Error")]
        sample.reason = "the post script did not run" + (f" ({errors[0]})" if errors else "")
        return sample
    lines = post.read_text(errors="replace").splitlines()
    sample.seconds = post.stat().st_mtime - deck.stat().st_mtime
    figures = [match[1] for match in map(FIGURE.match, lines) if match]
    if len(figures) != 1:
        errors = [line for line in lines if line.startswith("error:")]
        sample.reason = errors[-1] if errors else f"{len(figures)} offset_ps lines"
        return sample
    try:
        sample.offset = float(figures[0])
    except ValueError:
        sample.reason = f"unparsed figure {figures[0]!r}"
        return sample
    if not math.isfinite(sample.offset):
        sample.offset, sample.reason = None, f"figure {figures[0]}"
    return sample


def read_netlist(folder):
    """The netlist that signoff reports for the row's figures."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            kinds = {line["netlist"] for line in csv.DictReader(handle) if line.get("row") == ROW}
    except OSError:
        raise RecordError(f"{path}: missing") from None
    except KeyError:
        raise RecordError(f"{path}: no netlist column") from None
    if len(kinds) != 1:
        raise RecordError(f"{path}: expected one netlist for {ROW}, found {sorted(kinds)}")
    return kinds.pop()


def read_run(build, corner, count):
    """Every sample of one signoff sim run, which must hold exactly the samples asked for."""
    folder = build / f"{corner}_{count}"
    samples_folder = folder / "spec" / BENCH
    found = {}
    for path in samples_folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match:
            found[int(match[1])] = path
    if sorted(found) != list(range(1, count + 1)):
        raise RecordError(f"{samples_folder}: expected samples 1 to {count}, found {len(found)}")
    samples = [read_sample(found[number], number) for number in range(1, count + 1)]
    return Run(corner, samples, read_netlist(folder))


def summary(run):
    """Mean, sigma, least, greatest and median sample time, as text for the table."""
    figures = run.figures
    times = [sample.seconds for sample in run.samples if sample.seconds is not None]
    mean = f"{statistics.mean(figures):.3f}" if figures else "none"
    sigma = f"{statistics.stdev(figures):.3f}" if len(figures) > 1 else "none"
    least = f"{min(figures):.3f}" if figures else "none"
    greatest = f"{max(figures):.3f}" if figures else "none"
    time = f"{statistics.median(times):.1f} ({max(times):.1f})" if times else "none"
    return [run.corner, str(len(run.samples)), str(len(figures)), mean, sigma, least, greatest, time]


def render(commit, changed, runs):
    state = " (the working tree had uncommitted changes)" if changed else ""
    netlists = sorted({run.netlist for run in runs})
    lines = [
        "# Sampler offset under mismatch",
        "",
        "The bang-bang sampler's offset is the skew of div against ref_dly, taken at the sampler's pins,",
        "at which its early output changes state with the trim at the middle code (32). A positive",
        "offset means that ref_dly must lead div by that much before early reads high.",
        "",
        "The sampler_offset testbench shares its drivers, loads, detector flops, capture flop and",
        "balance search with the bang_bang testbench, and runs the search at code 32 alone. It bisects",
        "the skew from -100 to 100 ps in 11 probes and prints `offset_ps`. Its post script fails the",
        "run when the probes do not bracket the balance, so a failed sample prints no figure.",
        "",
        "## Running",
        "",
        "You can repeat these runs with `make sampler-offset`. For each row of the results table it runs",
        "`signoff sim signoff/txclk.toml sampler_offset --corner CORNER --samples N -j 3`, which keeps",
        "three simulations running at once, and then `doc/sampler_offset.py`, which wrote this page.",
        "Sample N runs with the same seed in every run.",
    ]
    for shorter in runs:
        longer = [run for run in runs if run.corner == shorter.corner and len(run.samples) > len(shorter.samples)]
        if longer:
            lines.append(f"The {len(shorter.samples)}-sample run at {shorter.corner} therefore repeats the first "
                         f"{len(shorter.samples)} samples of the {len(longer[0].samples)}-sample run.")
    lines += [
        "",
        f"These runs were made on commit {commit}{state}.",
        f"Every figure comes from the {' and '.join(netlists)} netlist.",
        "",
        "## Results",
        "",
        "Sigma is the sample standard deviation (n - 1) of the printed figures. A sample's time runs",
        "from the writing of its deck to the end of its post script, with three samples running at",
        "once, and is given as the median with the longest in parentheses.",
        "",
        "| Corner | Samples | Printed | Mean (ps) | Sigma (ps) | Least (ps) | Greatest (ps) | Time (s) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(summary(run)) + " |" for run in runs]

    # Table of every sample
    lines += ["", "## Samples", "", "Offsets in ps, by sample and by run (corner and samples).", "",
              "| Sample | Seed | " + " | ".join(f"{run.corner} ({len(run.samples)})" for run in runs) + " |",
              "|---|---|" + "---|" * len(runs)]
    for number in range(1, max(len(run.samples) for run in runs) + 1):
        present = [run.samples[number - 1] for run in runs if len(run.samples) >= number]
        seeds = {sample.seed for sample in present}
        if len(seeds) != 1:
            raise RecordError(f"sample {number} has the seeds {sorted(seeds)} in different runs")
        cells = []
        for run in runs:
            if len(run.samples) < number:
                cells.append("")
            elif run.samples[number - 1].offset is None:
                cells.append("failed")
            else:
                cells.append(f"{run.samples[number - 1].offset:.3f}")
        lines.append(f"| {number} | {seeds.pop()} | " + " | ".join(cells) + " |")

    # Failures
    failed = [(run, sample) for run in runs for sample in run.samples if sample.offset is None]
    if failed:
        lines += ["", "## Failed samples", "", "| Run | Sample | Reason |", "|---|---|---|"]
        lines += [f"| {run.corner} ({len(run.samples)}) | {sample.number} | {sample.reason.replace('|', '/')} |"
                  for run, sample in failed]
    return "\n".join(lines) + "\n"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER:SAMPLES", help="one signoff sim run each, in table order")
    parser.add_argument("--build", default=str(ROOT / "build" / BENCH), help="folder holding one CORNER_SAMPLES folder a run")
    parser.add_argument("--output", default=str(ROOT / "doc" / f"{BENCH}.md"))
    options = parser.parse_args(arguments)

    # Read every run before writing anything
    runs = []
    for text in options.runs:
        corner, count = parse_run(text)
        print(f"sampler offset: reading {count} samples at {corner}", flush=True)
        runs.append(read_run(Path(options.build), corner, count))
        for sample in runs[-1].samples:
            print(f"  sample {sample.number}: " + (f"{sample.offset:.3f} ps" if sample.offset is not None else sample.reason))

    # Write the page
    commit, changed = git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain"))
    Path(options.output).write_text(render(commit, changed, runs))
    print(f"sampler offset: wrote {options.output} from commit {commit}")

    # Fail on any sample that printed no figure, once the page lists it
    missing = [f"{run.corner} sample {sample.number}" for run in runs for sample in run.samples
               if sample.offset is None]
    if missing:
        print(f"sampler offset: no figure from {', '.join(missing)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        sys.exit(f"sampler offset: {error}")
