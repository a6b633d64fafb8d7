"""Bang-bang sampler bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from charge_pump_post import read_table, report  # noqa: E402
from model.measure import MeasureError, crossings  # noqa: E402

PROBE_FILE = "bang_bang_probes.txt"
MARGIN_FILE = "resolution_margins.txt"
WAVE_NAMES = {"v(vdd)": "vdd", "v(ref_dly)": "ref_dly", "v(div)": "div", "v(early)": "early"}
MIDDLE_CODE = 32
TRIM_CODES = (0, 63)


def read_rows(path, width):
    """Rows of numbers from a file whose comment lines start with #."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: expected {width} fields")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def balance(skews, decisions):
    """Skew at which early switches, midway between the closest probes either side."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions) > 0.5
    if not np.any(decisions) or np.all(decisions):
        raise MeasureError("the probes do not bracket the balance point")
    late = skews[~decisions].max()
    early = skews[decisions].min()
    if late >= early:
        raise MeasureError(f"early is not monotonic in skew ({late:.3f} ps reads late, {early:.3f} ps early)")
    return (late + early) / 2


def offsets(probes):
    """Balance skew of each trim code, from rows of code, programmed skew, pin skew and decision."""
    result = {}
    for code in np.unique(probes[:, 0]):
        chosen = probes[:, 0] == code
        result[int(code)] = balance(probes[chosen, 2], probes[chosen, 3])
    return result


def resolution_time(time, waves, rising):
    """Time from the later input edge of the second event to early's switch after it."""
    half = float(np.median(waves["vdd"])) / 2
    reference = crossings(time, waves["ref_dly"], half)
    divider = crossings(time, waves["div"], half)
    if reference.size != 2 or divider.size != 2:
        raise MeasureError(f"expected two events, found {reference.size} and {divider.size} edges")
    later = max(reference[1], divider[1])
    if (waves["early"][np.searchsorted(time, later) - 1] > half) == rising:
        raise MeasureError("early was already in its final state before the second event")
    switches = crossings(time, waves["early"], half, rising)
    switches = switches[switches > min(reference[1], divider[1])]
    if switches.size == 0:
        raise MeasureError("early did not switch after the second event")
    return float(switches[0] - later)


def margin_label(margin):
    return f"{margin:g}ps".replace(".", "p")


def analyse(directory):
    figures = {}

    # Balance point at each trim code
    print("reading the offset probes", flush=True)
    balances = offsets(read_rows(os.path.join(directory, PROBE_FILE), 4))
    for code, value in balances.items():
        print(f"  code {code}: {value:.2f} ps")
        figures[f"offset_ps_code_{code}"] = value
    for code in (MIDDLE_CODE,) + TRIM_CODES:
        if code not in balances:
            raise MeasureError(f"no probes at code {code}")
    figures["offset_ps"] = balances[MIDDLE_CODE]
    figures["trim_down_ps"] = balances[TRIM_CODES[0]] - balances[MIDDLE_CODE]
    figures["trim_up_ps"] = balances[TRIM_CODES[1]] - balances[MIDDLE_CODE]
    figures["trim_step_ps"] = (balances[TRIM_CODES[1]] - balances[TRIM_CODES[0]]) / (TRIM_CODES[1] - TRIM_CODES[0])

    # Decision time against margin from balance
    print("timing the decisions", flush=True)
    margins = read_rows(os.path.join(directory, MARGIN_FILE), 2)
    for index, margin in margins:
        times = []
        for sign, rising in (("plus", True), ("minus", False)):
            path = os.path.join(directory, f"resolution_{sign}_{int(index)}")
            time, waves = read_table(path, WAVE_NAMES)
            times.append(resolution_time(time, waves, rising))
            print(f"  {sign} {margin:g} ps: {times[-1] * 1e12:.1f} ps")
        figures[f"resolution_ps_{margin_label(margin)}"] = max(times) * 1e12
    return figures


def main(arguments):
    return report(analyse, arguments)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
