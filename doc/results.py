#!/usr/bin/env python3
"""Results table from a signoff run"""

import argparse
import csv
import subprocess
import sys
import tomllib
from collections import defaultdict, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("txclk", "dtc")
Row = namedtuple("Row", "figure bound unit corners about stretch")


def limits(name):
    """Each row's figure, limit text, unit, corners and description, from the locked limits file and then the
    configuration's own rows."""
    specs = []
    for path in (ROOT / "signoff" / f"{name}.limits.toml", ROOT / "signoff" / f"{name}.toml"):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    rows = {}
    for spec in specs:
        bounds = []
        if "min" in spec:
            bounds.append(f"≥ {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"≤ {spec['max']:g}")
        rows[spec["name"]] = Row(spec["figure"], " and ".join(bounds) or "printed", spec.get("unit", ""),
                                 spec.get("corners"), spec.get("about", ""), bool(spec.get("stretch")))
    return rows


def drawn_cells(name):
    """For each bench of a configuration, the drawn cells that it simulates from their extraction."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    library = config.get("library", {})
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    benches = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = drawn & set([cells] if isinstance(cells, str) else cells)
    return benches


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


def render(commit, runs):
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
    for name, (rows, table, netlists, benches) in runs.items():
        places = sorted({where for row in table.values() for where in row},
                        key=lambda where: ((["tt", "ss", "ff"] + [where]).index(where), where))
        lines += [f"## {name}", "",
                  "| Row | Figure | Limit | Unit | " + " | ".join(places) + " | Netlist |",
                  "|---|---|---|---|" + "---|" * len(places) + "---|"]
        for row, spec in rows.items():
            values = table.get(row, {})
            where = " | ".join(cell(values.get(place, []), spec.corners is None or place in spec.corners)
                               for place in places)
            source = origin(netlists.get(row, []), benches.get(spec.figure.split(".")[0], set()))
            bound = spec.bound + " (stretch)" * spec.stretch
            lines.append(f"| {row} | {spec.figure} | {bound} | {spec.unit} | {where} | {source} |")
        lines.append("")
    return "\n".join(lines)


SOURCES = {"model": "model", "spur": "model", "logic": "RTL", "flow": "flow"}
README_START = "<!-- results table: written by doc/results.py, do not edit by hand -->"
README_END = "<!-- end of results table -->"


def origin(netlists, drawn=frozenset()):
    """The netlists a figure comes from, naming the drawn cells that a schematic run took extracted."""
    parts = []
    for netlist in sorted(set(netlists) - {"configured", "none"}):
        if netlist == "layout":
            parts.append("extracted layout")
        elif netlist == "schematic" and drawn:
            parts.append(f"schematic, {' and '.join(sorted(drawn))} extracted")
        else:
            parts.append(netlist)
    return " and ".join(parts) or "none"


def source(figure, netlists, drawn=frozenset()):
    """What a row's figure comes from: the model fitted to the blocks, the RTL, the flow or a netlist."""
    kind = SOURCES.get(figure.split(".")[0])
    if kind == "model":
        return f"model ({origin(netlists)} blocks{''.join(f', {cell} extracted' for cell in sorted(drawn))})"
    return kind or origin(netlists, drawn)


def summary_cell(values, corner, corners):
    """One corner's figure; samples and their statistics go under the corner they ran at."""
    if corners is not None and corner not in corners:
        return ""
    plain = values.get(corner, [])
    drawn = sorted((where, found) for where, found in values.items() if where.startswith(f"{corner} sample"))
    statistic = [(where, found) for where, found in values.items() if where.startswith(f"{corner}, ")]
    if plain:
        return cell(plain)
    if statistic:
        where, found = statistic[0]
        return f"{cell(found)} ({where.split(', ', 1)[1]})"
    if drawn:
        worst = [value for _, found in drawn for value in found]
        return f"{cell(worst)} ({len(drawn)} samples)"
    sampled = any(" sample" in where or ", " in where for where in values)
    return "" if sampled else "no value"


def render_summary(commit, runs):
    lines = [
        README_START,
        f"From the clean-clone run of `.ci/run` on commit {commit}. A row whose figure is a mismatch",
        "statistic gives it under the corner its samples ran at, and a row held at fewer corners",
        "leaves the others empty. Open rows and their reasons are listed in `signoff/pending`.",
        "",
        "| Row | What it holds | Limit | tt | ss | ff | From |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, (rows, table, netlists, benches) in runs.items():
        for row, spec in rows.items():
            label = row if name == CONFIGS[0] else f"{row} ({name} configuration)"
            where = " | ".join(summary_cell(table.get(row, {}), corner, spec.corners) for corner in ("tt", "ss", "ff"))
            printed = spec.bound == "printed"
            limit = spec.bound if printed or not spec.unit else f"{spec.bound} {spec.unit}"
            limit = ", ".join([limit] + [spec.unit] * (printed and bool(spec.unit)) + ["stretch"] * spec.stretch)
            made = source(spec.figure, netlists.get(row, set()), benches.get(spec.figure.split(".")[0], set()))
            lines.append(f"| {label} | {spec.about} | {limit} | {where} | {made} |")
    lines.append(README_END)
    return "\n".join(lines)


def write_readme(path, summary):
    """Replace the README's results table between its markers."""
    text = path.read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise SystemExit(f"results: {path} must hold each results marker once")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    path.write_text(head + summary + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="signoff's output folder")
    parser.add_argument("--output", default=str(ROOT / "doc" / "results.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args()
    # name the commit of the checkout that made the run, which holds the build folder
    build = Path(arguments.build).resolve()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=build.parent.parent, capture_output=True,
                            text=True, check=True).stdout.strip()
    runs = {name: (limits(name), *read_values(build / name / "spec" / "values.csv"), drawn_cells(name))
            for name in CONFIGS}
    Path(arguments.output).write_text(render(commit, runs))
    print(f"results: wrote {arguments.output} from commit {commit}")
    write_readme(Path(arguments.readme), render_summary(commit, runs))
    print(f"results: wrote the results table of {arguments.readme} from commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
