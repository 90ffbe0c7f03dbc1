#!/usr/bin/env python3
"""Plot the thresholds of a trim sweep run as ImageMagick vector graphics, from the logs of `make sweep`."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^code (-?\d+) threshold_mv (-?[\d.]+(?:e[-+]?\d+)?)\s*$")
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d68910", "#17a589", "#7f8c8d", "#34495e"]


def read_log(path):
    points = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            points[int(match.group(1))] = float(match.group(2))
    if sorted(points) != list(range(-31, 32)):
        raise ValueError(f"{path}: expected thresholds for codes -31 to 31, found {len(points)}")
    return [points[code] for code in range(-31, 32)]


def mvg(curves, title):
    """The plot as ImageMagick vector graphics, whose own renderer draws every element of it."""
    width, height = 640, 420
    left, right, top, bottom = 70, 20, 40, 50
    low = min(min(values) for _, values in curves)
    high = max(max(values) for _, values in curves)
    low = 10 * (int(low // 10))
    high = 10 * (int(high // 10) + 1)

    def x(code):
        return left + (code + 31) * (width - left - right) / 62

    def y(value):
        return top + (high - value) * (height - top - bottom) / (high - low)

    def text(xt, yt, words, anchor="start", colour="black"):
        gravity = {"start": "", "middle": "text-anchor middle", "end": "text-anchor end"}[anchor]
        return [f"push graphic-context", f"fill '{colour}'", "stroke none", gravity,
                f"text {xt:.1f},{yt:.1f} '{words}'", "pop graphic-context"]

    parts = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
             "font-size 12", "stroke-antialias 1"]
    parts += text(width / 2, 22, title, "middle")
    parts += ["fill none", "stroke #dddddd", "stroke-width 1"]
    for code in range(-30, 31, 10):
        parts.append(f"line {x(code):.1f},{top} {x(code):.1f},{height - bottom}")
    for value in range(low, high + 1, 10):
        parts.append(f"line {left},{y(value):.1f} {width - right},{y(value):.1f}")
    parts += ["stroke black", f"rectangle {left},{top} {width - right},{height - bottom}"]
    for code in range(-30, 31, 10):
        parts += text(x(code), height - bottom + 16, str(code), "middle")
    for value in range(low, high + 1, 10):
        parts += text(left - 6, y(value) + 4, str(value), "end")
    parts += text(width / 2, height - 12, "trim code", "middle")
    parts += text(8, top - 8, "threshold (mV)")
    for index, (label, values) in enumerate(curves):
        colour = COLOURS[index % len(COLOURS)]
        points = " ".join(f"{x(code):.1f},{y(value):.1f}" for code, value in zip(range(-31, 32), values))
        parts += ["fill none", f"stroke '{colour}'", "stroke-width 1.5", f"polyline {points}"]
        parts += text(left + 10, top + 16 + 15 * index, label, colour=colour)
    return "\n".join(part for part in parts if part) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="MVG file to write (magick mvg:FILE PICTURE.png renders it)")
    parser.add_argument("logs", nargs="+", help="run.log files of the sweep bench")
    parser.add_argument("--title", default="Threshold against trim code")
    arguments = parser.parse_args()
    try:
        curves = [(Path(log).parent.name, read_log(log)) for log in arguments.logs]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(mvg(curves, arguments.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
