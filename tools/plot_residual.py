#!/usr/bin/python3
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import COLOURS, legend, new_plot, save  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

LIMIT_COLOUR = "#c0392b"


def read_residuals(path):
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or "residual_mv" not in reader.fieldnames:
            raise ValueError(f"{path}: no residual_mv column")
        for number, row in enumerate(reader, 2):
            try:
                value = float(row["residual_mv"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: line {number}: residual '{row['residual_mv']}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: residual is not finite")
            values.append(value)
    if not values:
        raise ValueError(f"{path}: no residuals")
    return values


def histogram(values, width):
    """Counts of bins [k * width, (k + 1) * width), as (first k, counts)."""
    if not values:
        raise ValueError("no values to bin")
    if not width > 0:
        raise ValueError("the bin width must be positive")
    indices = [math.floor(value / width) for value in values]
    first = min(indices)
    counts = [0] * (max(indices) - first + 1)
    for index in indices:
        counts[index - first] += 1
    return first, counts


def residual_figure(curves, title, width_mv, limit_mv, span_mv):
    figure, axes = new_plot(title, "residual offset (mV)", f"draws per {width_mv:g} mV")
    tallest = 0

    # one outline for each corner, with the draws beyond the axis in its label
    for index, (label, values) in enumerate(curves):
        first, counts = histogram(values, width_mv)
        edges = [(first + offset) * width_mv for offset in range(len(counts) + 1)]
        outside = sum(1 for value in values if abs(value) >= span_mv)
        words = f"{label}, {len(values)} draws" + (f", {outside} beyond the axis" if outside else "")
        axes.stairs(counts, edges, baseline=0, color=COLOURS[index % len(COLOURS)], linewidth=1.5, label=words)
        tallest = max(tallest, max(counts))

    # specification limits
    for value in (-limit_mv, limit_mv):
        if abs(value) < span_mv:
            axes.axvline(value, color=LIMIT_COLOUR, linewidth=1, linestyle=(0, (4, 3)))

    axes.set_xlim(-span_mv, span_mv)
    axes.set_ylim(0, 1.1 * tallest)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True, steps=[1, 2, 5, 10]))
    legend(axes)
    return figure


def main():
    parser = argparse.ArgumentParser(description="Histogram of the residual offsets of yield runs, as a PNG.")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("residuals", nargs="+", help="residual_CORNER.csv files of tools/yield.py")
    parser.add_argument("--title", default="Residual offset after calibration, model")
    parser.add_argument("--bin", type=float, default=0.1, help="bin width (mV)")
    parser.add_argument("--limit", type=float, default=3.0, help="residual limit drawn on both sides (mV)")
    parser.add_argument("--span", type=float, default=5.0, help="the axis runs from -span to +span (mV)")
    arguments = parser.parse_args()
    if not arguments.bin > 0 or not arguments.span > 0:
        parser.error("bin and span must be positive")
    try:
        curves = [(Path(path).stem.removeprefix("residual_"), read_residuals(path)) for path in arguments.residuals]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    save(residual_figure(curves, arguments.title, arguments.bin, arguments.limit, arguments.span), arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
