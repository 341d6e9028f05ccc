"""Long runs of the real-number model: unit mismatch drawn over many fixed
seeds at each corner, with the unit's sigma from the schematic unit's own
mismatch runs and the cells from the model bench's nominal parameters.

python3 -m huesteer.longrun --seeds 200 --corners "typical slow_cold fast_hot" --runs build/longrun
reads RUNS/model-CORNER/spec/model/CORNER/parameters_RANGE.txt and
RUNS/unit-CORNER/spec/unitmatch/*/unitmatch.txt, and prints one table.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huesteer import floorplan, measure, model_bench

DNL_LIMIT = 0.7
INL_LIMIT = 1.0


def unit_sigma(records):
    """Relative sigma of one unit's current, pooled over mismatch samples, each
    sample's units taken against their own mean so the bias's shift drops out."""
    deviations, freedom = 0.0, 0
    for path in records:
        _, values = measure.read_record(path)
        currents = values[0]
        if currents.size < 2:
            raise ValueError(f"{path}: fewer than two units")
        relative = currents / currents.mean() - 1
        deviations += float(np.sum(relative ** 2))
        freedom += currents.size - 1
    if freedom < 10:
        raise ValueError(f"{len(records)} records give only {freedom} degrees of freedom")
    return float(np.sqrt(deviations / freedom))


def read_parameters(path):
    """The fixed part of a parameter file (supply, loads, cells) and its units."""
    lines = Path(path).read_text().splitlines()
    head = 1 + model_bench.CELLS
    count = int(lines[head])
    units = [line.split() for line in lines[head + 1:]]
    if len(units) != count or any(len(fields) != 3 for fields in units):
        raise ValueError(f"{path}: unit table does not hold {count} rows of three")
    return "\n".join(lines[:head + 1]), [(int(cell), float(share)) for cell, share, _ in units]


def unit_fingers(units):
    """Driving fingers of every unit, from the source of its cell."""
    names = model_bench.cell_sources()
    return np.array([len(floorplan.DRIVING_FINGERS.get(names[cell], range(floorplan.FINGERS))) for cell, _ in units])


@dataclass
class Corner:
    name: str
    seeds: int
    sigma: dict
    yield_pct: float
    inl: dict
    dnl: dict


def run_corner(corner, runs, seeds, folder):
    sigma, inl, dnl = {}, {}, {}
    passed = np.ones(seeds, dtype=bool)
    model = model_bench.Model(folder)
    for name in model_bench.RANGES:
        level = model_bench.RANGES[name]
        records = sorted((runs / f"unit-{corner}" / "spec" / "unitmatch").glob(
            f"{corner}_high_range_{level}*_sample_*/unitmatch.txt"))
        if not records:
            raise ValueError(f"no unit mismatch records for {corner}, {name} range, under {runs}")
        sigma[name] = unit_sigma(records)
        fixed, units = read_parameters(runs / f"model-{corner}" / "spec" / "model" / corner / f"parameters_{name}.txt")
        scale = sigma[name] * np.sqrt(floorplan.FINGERS / unit_fingers(units))
        worst_inl, worst_dnl = [], []
        for seed in range(seeds):
            draws = np.random.default_rng(seed).standard_normal(len(units))
            rows = [f"{cell} {share:.12e} {error:.12e}" for (cell, share), error in zip(units, draws * scale)]
            p, n = model.sweep(fixed + "\n" + "\n".join(rows) + "\n")
            result = measure.linearity(p - n)
            worst_inl.append(abs(result.inl_worst.value))
            worst_dnl.append(abs(result.dnl_worst.value))
        worst_inl, worst_dnl = np.array(worst_inl), np.array(worst_dnl)
        passed &= (worst_inl <= INL_LIMIT) & (worst_dnl <= DNL_LIMIT)
        inl[name] = (worst_inl.mean(), worst_inl.std(ddof=1), worst_inl.max())
        dnl[name] = (worst_dnl.mean(), worst_dnl.std(ddof=1), worst_dnl.max())
    return Corner(corner, seeds, sigma, 100.0 * passed.mean(), inl, dnl)


def table(results):
    rows = ["| corner | range | unit sigma (%) | INL mean + 3 sigma (LSB) | INL largest | "
            "DNL mean + 3 sigma (LSB) | DNL largest | yield, both ranges (%) |",
            "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for name in model_bench.RANGES:
            inl, dnl = result.inl[name], result.dnl[name]
            rows.append(f"| {result.name} | {name} | {100 * result.sigma[name]:.3f} | {inl[0] + 3 * inl[1]:.3f} | "
                        f"{inl[2]:.3f} | {dnl[0] + 3 * dnl[1]:.3f} | {dnl[2]:.3f} | {result.yield_pct:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huesteer.longrun")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--corners", default="typical slow_cold fast_hot")
    parser.add_argument("--runs", default="build/longrun")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    results = []
    try:
        for corner in args.corners.split():
            folder = runs / f"model-{corner}" / "longrun"
            folder.mkdir(parents=True, exist_ok=True)
            results.append(run_corner(corner, runs, args.seeds, folder))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.seeds} seeds a corner, unit errors drawn from the schematic unit's mismatch runs")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
