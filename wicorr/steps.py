# ----------------------------------------------------------------------------
# steps.py  Line runs side by side, before and after
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from wicorr.measure import MeasureError, edge_extremes_pct
from wicorr.post import LINE_CASES, line_change_pct, read_line_run
from wicorr.samples import LINE_FIGURES, read_figures

EDGES = {"large": "1us", "small": "100ns"}
WORST = ("step_pct", "small_pct", "recovery_us")


def parse_runs(pairs):
    """VERSION:CORNER=FOLDER arguments, keyed by (version, corner) in the order given."""
    runs = {}
    for pair in pairs:
        label, equals, folder = pair.partition("=")
        version, colon, corner = label.partition(":")
        if not (equals and colon and version and corner and folder):
            raise MeasureError(f"expected VERSION:CORNER=FOLDER, got {pair!r}")
        if (version, corner) in runs:
            raise MeasureError(f"{label} is given twice")
        runs[(version, corner)] = Path(folder)
    return runs


def run_figures(folder):
    """Worst of each step figure over the outputs, and output 1's extreme through each edge."""
    folder = Path(folder)
    figures = {name: max(read_figures(folder / "post.log", name, LINE_FIGURES[name]))
               for name in WORST}
    run = read_line_run(folder)
    for case in LINE_CASES:
        change = line_change_pct(run, case, "out1")
        rise, fall = edge_extremes_pct(run.wave["time"], change, run.edges[case])
        figures[f"out1_{EDGES[case]}_rise_pct"] = rise
        figures[f"out1_{EDGES[case]}_fall_pct"] = fall
    return figures


def table(runs):
    rows = {f"{version} {corner}": run_figures(folder) for (version, corner), folder in runs.items()}
    names = list(next(iter(rows.values())))
    first = max(len("run"), *(len(label) for label in rows)) + 2
    lines = [f"{'run':<{first}}" + "".join(f"{name:>{len(name) + 2}}" for name in names)]
    for label, figures in rows.items():
        lines.append(f"{label:<{first}}" + "".join(f"{figures[name]:>{len(name) + 2}.4g}" for name in names))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step figures of line runs side by side")
    parser.add_argument("runs", nargs="+", metavar="VERSION:CORNER=FOLDER")
    arguments = parser.parse_args(argv)
    try:
        print(table(parse_runs(arguments.runs)))
    except MeasureError as error:
        parser.exit(1, f"error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
