#!/usr/bin/python3
"""Plot the thresholds of a trim sweep run as a PNG, from the logs of `make sweep`."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import COLOURS, legend, new_plot, save  # noqa: E402
from sweep_log import CODES, read_log  # noqa: E402

def sweep_figure(curves, title):
    figure, axes = new_plot(title, "trim code", "threshold (mV)")
    for index, (label, values) in enumerate(curves):
        axes.plot(CODES, values, color=COLOURS[index % len(COLOURS)], linewidth=1.5, label=label)

    low = min(min(values) for _, values in curves)
    high = max(max(values) for _, values in curves)
    axes.set_xlim(-31, 31)
    axes.set_xticks(range(-30, 31, 10))
    axes.set_ylim(10 * (low // 10), 10 * (high // 10 + 1))
    legend(axes)
    return figure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("logs", nargs="+", help="run.log files of the sweep bench")
    parser.add_argument("--title", default="Threshold against trim code")
    arguments = parser.parse_args()
    try:
        curves = [(Path(log).parent.name, read_log(log)) for log in arguments.logs]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    save(sweep_figure(curves, arguments.title), arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
