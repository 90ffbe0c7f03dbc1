#!/usr/bin/env python3
"""Plot the thresholds of a trim sweep run as an SVG, from the logs of `make sweep`."""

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


def svg(curves, title):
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

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="DejaVu Sans, sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="22" text-anchor="middle" font-size="14">{title}</text>']
    for code in range(-30, 31, 10):
        parts.append(f'<line x1="{x(code):.1f}" y1="{top}" x2="{x(code):.1f}" y2="{height - bottom}" stroke="#ddd"/>')
        parts.append(f'<text x="{x(code):.1f}" y="{height - bottom + 16}" text-anchor="middle">{code}</text>')
    for value in range(low, high + 1, 10):
        parts.append(f'<line x1="{left}" y1="{y(value):.1f}" x2="{width - right}" y2="{y(value):.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value}</text>')
    parts.append(f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" '
                 f'fill="none" stroke="black"/>')
    parts.append(f'<text x="{width / 2}" y="{height - 12}" text-anchor="middle">trim code</text>')
    parts.append(f'<text x="18" y="{height / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {height / 2})">threshold (mV)</text>')
    for index, (label, values) in enumerate(curves):
        colour = COLOURS[index % len(COLOURS)]
        path = " ".join(f"{x(code):.1f},{y(value):.1f}" for code, value in zip(range(-31, 32), values))
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{left + 10}" y="{top + 16 + 15 * index}" fill="{colour}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="SVG file to write")
    parser.add_argument("logs", nargs="+", help="run.log files of the sweep bench")
    parser.add_argument("--title", default="Threshold against trim code")
    arguments = parser.parse_args()
    try:
        curves = [(Path(log).parent.name, read_log(log)) for log in arguments.logs]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(svg(curves, arguments.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
