#!/usr/bin/env python3
"""Datasheet curves from the model bench's runs of a sign-off, as ImageMagick vector graphics."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_parameters import figures_of  # noqa: E402
from screen import threshold_mv as law_threshold_mv  # noqa: E402

SAMPLE_FOLDER = re.compile(r"^([A-Za-z0-9_]+?)_sample_(\d+)$")
POINT = re.compile(r"^figure (\w+) (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$")
NEEDED = ["offset_mv", "unit_p_mv", "unit_n_mv", "knee_p_units", "knee_n_units",
          "delay_5mv_ps", "delay_20mv_ps", "regeneration_ps"]
POINTS = ["threshold_zero_mv", "threshold_pos_3_mv", "threshold_neg_3_mv",
          "threshold_pos_31_mv", "threshold_neg_31_mv"]
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#c0392b", "ff_hot": "#2e8b57"}
WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 40, 50


def read_sample(folder):
    figures, points = figures_of(folder / "command.log"), {}
    for line in (folder / "slicer.log").read_text().splitlines():
        match = POINT.match(line.strip())
        if match:
            points[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in figures] + [name for name in POINTS if name not in points]
    if missing:
        raise ValueError(f"{folder} lacks {', '.join(missing)}")
    return figures, points


def read_runs(folder):
    samples = []
    folder = Path(folder)
    for sample in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(sample.name)
        if match:
            samples.append((match.group(1), int(match.group(2)), *read_sample(sample)))
    if not samples:
        raise ValueError(f"{folder} holds no model runs of mismatch samples")
    return samples


def threshold_mv(code, figures):
    return law_threshold_mv(code, figures["offset_mv"], figures["unit_p_mv"], figures["unit_n_mv"],
                            figures["knee_p_units"], figures["knee_n_units"])


def delay_ps(overdrive_mv, figures):
    return figures["delay_5mv_ps"] + figures["regeneration_ps"] * math.log(5 / overdrive_mv)


def ticks(low, high, count=6):
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = min((factor * magnitude for factor in (1, 2, 5, 10) if factor * magnitude >= raw))
    first = math.ceil(low / step) * step
    return [first + k * step for k in range(int((high - first) / step + 1e-9) + 1)], step


class Plot:
    def __init__(self, title, x_label, y_label, x_range, y_range, x_log=False):
        self.x_low, self.x_high = x_range
        self.y_low, self.y_high = y_range
        self.x_log = x_log
        self.parts = [f"viewbox 0 0 {WIDTH} {HEIGHT}", "fill white", f"rectangle 0,0 {WIDTH},{HEIGHT}",
                      "font-size 12", "stroke-antialias 1"]
        self.text(WIDTH / 2, 22, title, "middle")
        self.text(WIDTH / 2, HEIGHT - 12, x_label, "middle")
        self.text(8, TOP - 8, y_label)
        self.legend = 0

        x_ticks = [0.5, 1, 2, 5, 10, 20, 50] if x_log else ticks(self.x_low, self.x_high)[0]
        y_ticks = ticks(self.y_low, self.y_high)[0]
        self.parts += ["fill none", "stroke #dddddd", "stroke-width 1"]
        for value in x_ticks:
            if self.x_low <= value <= self.x_high:
                self.parts.append(f"line {self.x(value):.1f},{TOP} {self.x(value):.1f},{HEIGHT - BOTTOM}")
        for value in y_ticks:
            self.parts.append(f"line {LEFT},{self.y(value):.1f} {WIDTH - RIGHT},{self.y(value):.1f}")
        self.parts += ["stroke black", f"rectangle {LEFT},{TOP} {WIDTH - RIGHT},{HEIGHT - BOTTOM}"]
        for value in x_ticks:
            if self.x_low <= value <= self.x_high:
                self.text(self.x(value), HEIGHT - BOTTOM + 16, f"{value:g}", "middle")
        for value in y_ticks:
            self.text(LEFT - 6, self.y(value) + 4, f"{value:g}", "end")

    def x(self, value):
        if self.x_log:
            span = math.log(self.x_high / self.x_low)
            return LEFT + math.log(value / self.x_low) * (WIDTH - LEFT - RIGHT) / span
        return LEFT + (value - self.x_low) * (WIDTH - LEFT - RIGHT) / (self.x_high - self.x_low)

    def y(self, value):
        return TOP + (self.y_high - value) * (HEIGHT - TOP - BOTTOM) / (self.y_high - self.y_low)

    def text(self, x, y, words, anchor="start", colour="black"):
        gravity = {"start": "", "middle": "text-anchor middle", "end": "text-anchor end"}[anchor]
        self.parts += ["push graphic-context", f"fill '{colour}'", "stroke none", gravity,
                       f"text {x:.1f},{y:.1f} '{words}'", "pop graphic-context"]

    def line(self, points, colour):
        path = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in points)
        self.parts += ["fill none", f"stroke '{colour}'", "stroke-width 1.2", f"polyline {path}"]

    def marks(self, points, colour):
        self.parts += [f"fill '{colour}'", "stroke none"]
        for a, b in points:
            self.parts.append(f"circle {self.x(a):.1f},{self.y(b):.1f} {self.x(a) + 3:.1f},{self.y(b):.1f}")

    def label(self, words, colour):
        self.text(LEFT + 10, TOP + 16 + 15 * self.legend, words, colour=colour)
        self.legend += 1

    def mvg(self):
        return "\n".join(part for part in self.parts if part) + "\n"


def threshold_plot(samples, source):
    values = [threshold_mv(code, figures) for _, _, figures, _ in samples for code in (-31, 31)]
    low, high = min(values) - 5, max(values) + 5
    plot = Plot(f"Threshold against trim code, model law through extracted points ({source})",
                "trim code", "threshold (mV)", (-31, 31), (low, high))
    labelled = set()
    for corner, _, figures, points in samples:
        colour = COLOURS.get(corner, "#7f8c8d")
        plot.line([(code, threshold_mv(code, figures)) for code in range(-31, 32)], colour)
        plot.marks([(0, points["threshold_zero_mv"]), (3, points["threshold_pos_3_mv"]),
                    (-3, points["threshold_neg_3_mv"]), (31, points["threshold_pos_31_mv"]),
                    (-31, points["threshold_neg_31_mv"])], colour)
        if corner not in labelled:
            plot.label(f"{corner}, {sum(1 for other, *_ in samples if other == corner)} samples", colour)
            labelled.add(corner)
    return plot.mvg()


def delay_plot(samples, source):
    overdrives = [0.5 * 1.1 ** k for k in range(int(math.log(100) / math.log(1.1)) + 1)]
    values = [delay_ps(overdrive, figures) for _, _, figures, _ in samples for overdrive in (0.5, 50)]
    low, high = 50 * math.floor(min(values) / 50), 50 * math.ceil(max(values) / 50)
    plot = Plot(f"Clock-to-Q against overdrive at code 0, model law through extracted points ({source})",
                "overdrive (mV)", "clock-to-Q (ps)", (0.5, 50), (low, high), x_log=True)
    labelled = set()
    for corner, _, figures, _ in samples:
        colour = COLOURS.get(corner, "#7f8c8d")
        plot.line([(overdrive, delay_ps(overdrive, figures)) for overdrive in overdrives], colour)
        plot.marks([(5, figures["delay_5mv_ps"]), (20, figures["delay_20mv_ps"])], colour)
        if corner not in labelled:
            plot.label(corner, colour)
            labelled.add(corner)
    return plot.mvg()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench's runs, such as build/signoff/slicer/spec/model")
    parser.add_argument("folder", help="folder for threshold.mvg and delay.mvg")
    parser.add_argument("--source", default="sign-off run", help="the run named in the titles")
    arguments = parser.parse_args()
    try:
        samples = read_runs(arguments.runs)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "threshold.mvg").write_text(threshold_plot(samples, arguments.source))
    (folder / "delay.mvg").write_text(delay_plot(samples, arguments.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
