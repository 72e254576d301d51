# ----------------------------------------------------------------------------
# samples.py  Sample statistics of the tc, mismatch and line benches
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from wicorr.measure import MeasureError, box_tc_ppm
from wicorr.spicedata import read_table

OUTPUTS = ("out1", "out2", "out3", "out4")

TC_LIMIT_PPM = 120.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Figures of the line bench and how many each run prints
LINE_FIGURES = {"step_pct": 4, "recovery_us": 8, "small_pct": 4, "pulldown_na": 2}


# ---- statistics ------------------------------------------------------------

def _values(values, name):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"{name}: at least two samples are needed, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return values


def percentile(values, fraction):
    """Linear interpolation between order statistics, rank (n - 1) * fraction."""
    if not 0.0 <= fraction <= 1.0:
        raise MeasureError(f"percentile fraction {fraction} lies outside 0 to 1")
    ordered = sorted(_values(values, "percentile"))
    rank = (len(ordered) - 1) * fraction
    low = math.floor(rank)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (rank - low) * (ordered[high] - ordered[low])


def tc_summary(values, limit=TC_LIMIT_PPM):
    values = _values(values, "tc")
    return {
        "samples": len(values),
        "tc_mean_ppm": sum(values) / len(values),
        "tc_median_ppm": percentile(values, 0.5),
        "tc_p90_ppm": percentile(values, 0.9),
        "tc_worst_ppm": max(values),
        "tc_best_ppm": min(values),
        "tc_within_pct": 100.0 * sum(value <= limit for value in values) / len(values),
    }


def current_summary(values):
    values = _values(values, "current")
    if min(values) <= 0:
        raise MeasureError("current: a sink current must be positive")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {
        "samples": len(values),
        "current_mean_ua": mean,
        "current_sigma_ua": sigma,
        "current_sigma_pct": 100.0 * sigma / mean,
        "current_least_ua": min(values),
        "current_greatest_ua": max(values),
    }


# ---- sample folders --------------------------------------------------------

def read_figures(path, name, count):
    """The values printed under name in one sample's post log, exactly count of them."""
    if not path.is_file():
        raise MeasureError(f"{path}: post log is missing")
    values = []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {match.group(2)}") from None
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} values of {name}, expected {count}")
    return values


def sample_folders(folder, count=None):
    """Sample folders in number order, which must run from 1 without a gap, and to count if given."""
    folder = Path(folder)
    numbered = {}
    for path in folder.glob("*_sample_*"):
        match = re.fullmatch(r".+_sample_(\d+)", path.name)
        if match and path.is_dir():
            numbered[int(match.group(1))] = path
    if not numbered:
        raise MeasureError(f"{folder}: no sample folders")
    missing = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
    if missing:
        raise MeasureError(f"{folder}: sample {missing[0]} is missing")
    if count is not None and len(numbered) != count:
        raise MeasureError(f"{folder}: {len(numbered)} samples, expected {count}")
    return [numbered[number] for number in sorted(numbered)]


def worst_tc(folder, count=None):
    """Largest of the four outputs' box TC in each sample."""
    return [max(read_figures(path / "post.log", "tc_ppm", 4)) for path in sample_folders(folder, count)]


def mean_currents(folder, count=None):
    return [read_figures(path / "post.log", "mean_ua", 1)[0] for path in sample_folders(folder, count)]


def line_worst(folder, count=None):
    """Worst value of each line figure in every sample."""
    return [{name: max(read_figures(path / "post.log", name, number))
             for name, number in LINE_FIGURES.items()}
            for path in sample_folders(folder, count)]


def line_table(worst):
    """One row a sample, then the worst over all samples."""
    width = max(len(name) for name in LINE_FIGURES) + 2
    rows = [f"{'sample':<8}" + "".join(f"{name:>{width}}" for name in LINE_FIGURES)]
    for number, figures in enumerate(worst, start=1):
        rows.append(f"{number:<8}" + "".join(f"{figures[name]:>{width}.6g}" for name in LINE_FIGURES))
    rows.append(f"{'worst':<8}" + "".join(f"{max(figures[name] for figures in worst):>{width}.6g}"
                                         for name in LINE_FIGURES))
    return "\n".join(rows)


# ---- one sample -------------------------------------------------------------

def within(folder, limit=TC_LIMIT_PPM):
    """Worst output's box TC of one tc run, and 1 if every output meets the limit, else 0."""
    table = read_table(Path(folder) / "tc.dat", ("temp-sweep",) + OUTPUTS)
    worst = max(box_tc_ppm(table["temp-sweep"], table[output]) for output in OUTPUTS)
    return {"tc_worst_ppm": worst, "tc_within": 1.0 if worst <= limit else 0.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistics of a bench's mismatch samples")
    parser.add_argument("bench", choices=("tc", "mismatch", "line", "within"),
                        help="tc, mismatch or line over a run folder's samples, or within for one tc run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the bench's run folder (for within, the run's own folder)")
    parser.add_argument("--samples", type=int, help="the number of samples that the run must hold")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        if arguments.bench == "line":
            print(line_table(line_worst(arguments.folder, arguments.samples)))
            return 0
        if arguments.bench == "within":
            summary = within(arguments.folder)
        elif arguments.bench == "tc":
            summary = tc_summary(worst_tc(arguments.folder, arguments.samples))
        else:
            summary = current_summary(mean_currents(arguments.folder, arguments.samples))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
