#!/usr/bin/env python3
"""Results table from a signoff run"""

import argparse
import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("txclk", "dtc")


def limits(name):
    """Limit text and unit of each row, from the locked limits file."""
    data = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())
    rows = {}
    for spec in data.get("spec", []):
        bounds = []
        if "min" in spec:
            bounds.append(f"≥ {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"≤ {spec['max']:g}")
        text = " and ".join(bounds) or "printed"
        if spec.get("stretch"):
            text += " (stretch)"
        rows[spec["name"]] = (spec["figure"], text, spec.get("unit", ""), spec.get("corners"))
    return rows


def read_values(path):
    """Values of each row at each place, as the run's values.csv gives them."""
    if not path.is_file():
        raise SystemExit(f"results: missing {path}; run signoff first")
    table = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"results: {path} lacks the columns {sorted(missing)}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"results: unparsed value {line['value']!r} in {path}") from None
            table[line["row"]][line["where"]].append(value)
            netlists[line["row"]].add(line["netlist"])
    return table, netlists


def cell(values, held=True):
    if not held:
        return "n/a"
    if not values:
        return "no value"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def render(commit, build):
    lines = [
        "# Results",
        "",
        f"Written by `doc/results.py` from `spec/values.csv` of `signoff run signoff/NAME.toml`",
        f"on commit {commit}, for each configuration below. Where a row prints several values at",
        "one corner (bandwidth and peaking at three divide ratios and both window ends), the range",
        "is given. \"no value\" means the run recorded no figure for the row (a bench that failed",
        "at any corner records none), and \"n/a\" a corner that the row does not hold at. The last",
        "column says which netlist the figures come from.",
        "",
    ]
    for name in CONFIGS:
        table, netlists = read_values(build / name / "spec" / "values.csv")
        places = sorted({where for row in table.values() for where in row},
                        key=lambda where: (["tt", "ss", "ff"] + [where]).index(where))
        lines += [f"## {name}", "",
                  "| Row | Figure | Limit | Unit | " + " | ".join(places) + " | Netlist |",
                  "|---|---|---|---|" + "---|" * len(places) + "---|"]
        for row, (figure, bound, unit, corners) in limits(name).items():
            values = table.get(row, {})
            where = " | ".join(cell(values.get(place, []), corners is None or place in corners) for place in places)
            source = ", ".join(sorted(netlists.get(row, []))) or "none"
            lines.append(f"| {row} | {figure} | {bound} | {unit} | {where} | {source} |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="signoff's output folder")
    parser.add_argument("--output", default=str(ROOT / "doc" / "results.md"))
    arguments = parser.parse_args()
    # name the commit of the checkout that made the run, which holds the build folder
    build = Path(arguments.build).resolve()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=build.parent.parent, capture_output=True,
                            text=True, check=True).stdout.strip()
    text = render(commit, build)
    Path(arguments.output).write_text(text)
    print(f"results: wrote {arguments.output} from commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
