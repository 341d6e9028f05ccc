"""Statistics of a mismatch sweep from the values.csv files that signoff sim writes.

Run as python3 -m huesteer.sweep --samples N --corners "A B" FILE... in the
project root. It prints one line for every corner and row with the mean, the
sigma, the worst sample and the count of samples that miss the row's limit in
the specification, and exits non-zero when a file, a row or a sample is
missing or cannot be read.
"""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROWS = ("dnl", "inl", "range_ratio")
LIMITS = Path("signoff/huesteer.limits.toml")


@dataclass
class Limit:
    minimum: float = -math.inf
    maximum: float = math.inf

    def margin(self, value):
        """Distance to the nearer limit, negative outside."""
        return min(value - self.minimum, self.maximum - value)

    def __str__(self):
        if math.isinf(self.minimum):
            return f"at most {self.maximum:g}"
        if math.isinf(self.maximum):
            return f"at least {self.minimum:g}"
        return f"{self.minimum:g} to {self.maximum:g}"


@dataclass
class Summary:
    corner: str
    row: str
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int
    misses: int
    limit: Limit


def limits(path, rows=ROWS):
    """Limits of the named rows from a signoff configuration's [[spec]] tables."""
    with open(path, "rb") as stream:
        specs = {spec.get("name"): spec for spec in tomllib.load(stream).get("spec", [])}
    found = {}
    for row in rows:
        if row not in specs:
            raise ValueError(f"{path}: no [[spec]] named {row}")
        spec = specs[row]
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{path}: row {row} has no limit")
        found[row] = Limit(float(spec.get("min", -math.inf)), float(spec.get("max", math.inf)))
    return found


def _where(text, path, number):
    """Corner and sample number of a 'where' field such as
    'slow_cold high_range=0.0 sample 12'."""
    fields = text.split()
    if len(fields) < 3 or fields[-2] != "sample" or not fields[-1].isdigit():
        raise ValueError(f"{path}:{number}: no mismatch sample in {text!r}")
    return fields[0], int(fields[-1])


def read_values(paths, rows=ROWS):
    """Values of the given rows as {(corner, row): {sample: value}}."""
    values = {}
    for path in paths:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a values.csv with row, where and value columns")
            for number, line in enumerate(reader, 2):
                if line["row"] not in rows:
                    continue
                corner, sample = _where(line["where"] or "", path, number)
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}:{number}: value {line['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: value {line['value']!r} is not finite")
                samples = values.setdefault((corner, line["row"]), {})
                if sample in samples:
                    raise ValueError(f"{path}:{number}: {line['row']} at {corner} has sample {sample} twice")
                samples[sample] = value
    return values


def summarize(values, corners, samples, row_limits):
    """One summary for every corner and row, in the order given. Every corner
    must hold every row with exactly the samples 1 to samples."""
    expected = set(range(1, samples + 1))
    summaries = []
    for corner in corners:
        for row, limit in row_limits.items():
            found = values.get((corner, row), {})
            if set(found) != expected:
                missing = sorted(expected - set(found))
                extra = sorted(set(found) - expected)
                raise ValueError(f"{row} at {corner}: {len(found)} samples, expected {samples}"
                                 + (f", missing {missing[:5]}" if missing else "")
                                 + (f", unexpected {extra[:5]}" if extra else ""))
            numbers = sorted(found)
            data = np.array([found[n] for n in numbers])
            margins = np.array([limit.margin(value) for value in data])
            worst = int(np.argmin(margins))
            summaries.append(Summary(corner, row, data.size, float(data.mean()),
                                     float(data.std(ddof=1)) if data.size > 1 else math.nan,
                                     float(data[worst]), numbers[worst], int((margins < 0).sum()), limit))
    for corner, row in values:
        if corner not in corners:
            raise ValueError(f"{row} has samples at {corner}, which is not among the corners {', '.join(corners)}")
    return summaries


def table(summaries):
    lines = ["corner     row          samples  mean      sigma     worst     sample  misses  limit"]
    for item in summaries:
        lines.append(f"{item.corner:<10} {item.row:<12} {item.count:>7}  {item.mean:<9.4g} {item.sigma:<9.3g} "
                     f"{item.worst:<9.4g} {item.worst_sample:>6}  {item.misses:>6}  {item.limit}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huesteer.sweep")
    parser.add_argument("values", nargs="+", type=Path, help="values.csv files of the sweep's runs")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples every corner and row must hold")
    parser.add_argument("--corners", required=True, help="corners of the sweep, with commas or spaces between them")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="configuration holding the rows' limits")
    args = parser.parse_args(argv)
    corners = args.corners.replace(",", " ").split()
    try:
        if args.samples < 1 or not corners:
            raise ValueError("give at least one sample and one corner")
        summaries = summarize(read_values(args.values), corners, args.samples, limits(args.limits))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(table(summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
