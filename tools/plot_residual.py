#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d68910", "#17a589", "#7f8c8d", "#34495e"]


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


def tick_step(span, ticks=5):
    raw = span / ticks
    scale = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if factor * scale >= raw:
            return factor * scale
    return 10 * scale


def mvg(curves, title, width_mv, limit_mv, span_mv):
    width, height = 640, 420
    left, right, top, bottom = 70, 20, 40, 50
    binned = [(label, values, histogram(values, width_mv)) for label, values in curves]
    tallest = max(max(counts) for _, _, (_, counts) in binned)
    count_step = max(1, round(tick_step(tallest)))
    high = count_step * (tallest // count_step + 1)

    def x(value):
        return left + (value + span_mv) * (width - left - right) / (2 * span_mv)

    def y(count):
        return height - bottom - count * (height - top - bottom) / high

    def text(xt, yt, words, anchor="start", colour="black"):
        gravity = {"start": "", "middle": "text-anchor middle", "end": "text-anchor end"}[anchor]
        return ["push graphic-context", f"fill '{colour}'", "stroke none", gravity,
                f"text {xt:.1f},{yt:.1f} '{words}'", "pop graphic-context"]

    parts = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
             "font-size 12", "stroke-antialias 1"]
    parts += text(width / 2, 22, title, "middle")

    # grid and axes
    value_step = tick_step(2 * span_mv, 6)
    value_ticks = [k * value_step for k in range(-int(span_mv // value_step), int(span_mv // value_step) + 1)]
    count_ticks = range(0, high + 1, count_step)
    parts += ["fill none", "stroke #dddddd", "stroke-width 1"]
    for value in value_ticks:
        parts.append(f"line {x(value):.1f},{top} {x(value):.1f},{height - bottom}")
    for count in count_ticks:
        parts.append(f"line {left},{y(count):.1f} {width - right},{y(count):.1f}")
    parts += ["stroke black", f"rectangle {left},{top} {width - right},{height - bottom}"]
    for value in value_ticks:
        parts += text(x(value), height - bottom + 16, f"{value:g}", "middle")
    for count in count_ticks:
        parts += text(left - 6, y(count) + 4, str(count), "end")
    parts += text(width / 2, height - 12, "residual offset (mV)", "middle")
    parts += text(8, top - 8, f"draws per {width_mv:g} mV")

    # specification limits
    parts += ["push graphic-context", "stroke '#c0392b'", "stroke-width 1", "stroke-dasharray 4 3"]
    for value in (-limit_mv, limit_mv):
        if abs(value) < span_mv:
            parts.append(f"line {x(value):.1f},{top} {x(value):.1f},{height - bottom}")
    parts.append("pop graphic-context")

    # one outline for each corner, with the draws beyond the axis in its label
    for index, (label, values, (first, counts)) in enumerate(binned):
        colour = COLOURS[index % len(COLOURS)]
        points = []
        for offset, count in enumerate(counts):
            low = max(-span_mv, (first + offset) * width_mv)
            high_edge = min(span_mv, (first + offset + 1) * width_mv)
            if low >= high_edge:
                continue
            if not points:
                points.append(f"{x(low):.1f},{y(0):.1f}")
            points.append(f"{x(low):.1f},{y(count):.1f}")
            points.append(f"{x(high_edge):.1f},{y(count):.1f}")
        if points:
            points.append(f"{points[-1].split(',')[0]},{y(0):.1f}")
            parts += ["fill none", f"stroke '{colour}'", "stroke-width 1.5", f"polyline {' '.join(points)}"]
        outside = sum(1 for value in values if abs(value) >= span_mv)
        words = f"{label}, {len(values)} draws" + (f", {outside} beyond the axis" if outside else "")
        parts += text(left + 10, top + 16 + 15 * index, words, colour=colour)
    return "\n".join(part for part in parts if part) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Histogram of the residual offsets of yield runs, as ImageMagick vector graphics.")
    parser.add_argument("output", help="MVG file to write (magick mvg:FILE PICTURE.png renders it)")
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
    Path(arguments.output).write_text(mvg(curves, arguments.title, arguments.bin, arguments.limit, arguments.span))
    return 0


if __name__ == "__main__":
    sys.exit(main())
