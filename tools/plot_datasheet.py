#!/usr/bin/python3
"""Datasheet curves from the model bench's runs of a sign-off, as PNG files."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_parameters import figures_of  # noqa: E402
from plotting import legend, new_plot, save  # noqa: E402
from screen import threshold_mv as law_threshold_mv  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

SAMPLE_FOLDER = re.compile(r"^([A-Za-z0-9_]+?)_sample_(\d+)$")
POINT = re.compile(r"^figure (\w+) (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$")
NEEDED = ["offset_mv", "unit_p_mv", "unit_n_mv", "knee_p_units", "knee_n_units",
          "delay_5mv_ps", "delay_20mv_ps", "regeneration_ps"]
POINTS = {"threshold_zero_mv": 0, "threshold_pos_3_mv": 3, "threshold_neg_3_mv": -3,
          "threshold_pos_31_mv": 31, "threshold_neg_31_mv": -31}
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#c0392b", "ff_hot": "#2e8b57"}
OTHER_COLOUR = "#7f8c8d"
OVERDRIVE_TICKS = [0.5, 1, 2, 5, 10, 20, 50]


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


def first_of_corner(corner, labelled, words):
    """The legend entry for the first sample of each corner, none for the others."""
    if corner in labelled:
        return "_nolegend_"
    labelled.add(corner)
    return words


def threshold_figure(samples, source):
    figure, axes = new_plot(f"Threshold against trim code, model law through extracted points ({source})",
                            "trim code", "threshold (mV)")
    codes = range(-31, 32)
    labelled = set()
    for corner, _, figures, points in samples:
        colour = COLOURS.get(corner, OTHER_COLOUR)
        count = sum(1 for other, *_ in samples if other == corner)
        axes.plot(codes, [threshold_mv(code, figures) for code in codes], color=colour, linewidth=1.2,
                  label=first_of_corner(corner, labelled, f"{corner}, {count} samples"))
        axes.plot(list(POINTS.values()), [points[name] for name in POINTS], color=colour, linestyle="none",
                  marker="o", markersize=4)

    values = [threshold_mv(code, figures) for _, _, figures, _ in samples for code in (-31, 31)]
    axes.set_xlim(-33, 33)
    axes.set_xticks(range(-30, 31, 10))
    axes.set_ylim(min(values) - 5, max(values) + 5)
    legend(axes)
    return figure


def delay_figure(samples, source):
    figure, axes = new_plot(f"Clock-to-Q against overdrive at code 0, model law through extracted points ({source})",
                            "overdrive (mV)", "clock-to-Q (ps)")
    overdrives = [0.5 * 1.1 ** k for k in range(int(math.log(100) / math.log(1.1)) + 1)]
    labelled = set()
    for corner, _, figures, _ in samples:
        colour = COLOURS.get(corner, OTHER_COLOUR)
        axes.plot(overdrives, [delay_ps(overdrive, figures) for overdrive in overdrives], color=colour,
                  linewidth=1.2, label=first_of_corner(corner, labelled, corner))
        axes.plot([5, 20], [figures["delay_5mv_ps"], figures["delay_20mv_ps"]], color=colour, linestyle="none",
                  marker="o", markersize=4)

    values = [delay_ps(overdrive, figures) for _, _, figures, _ in samples for overdrive in (0.5, 50)]
    axes.set_xscale("log")
    axes.set_xlim(0.5, 50)
    axes.set_xticks(OVERDRIVE_TICKS, labels=[f"{value:g}" for value in OVERDRIVE_TICKS])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_ylim(50 * math.floor(min(values) / 50), 50 * math.ceil(max(values) / 50))
    legend(axes, "upper right")
    return figure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench's runs, such as build/signoff/slicer/spec/model")
    parser.add_argument("folder", help="folder for datasheet_threshold.png and datasheet_delay.png")
    parser.add_argument("--source", default="sign-off run", help="the run named in the titles")
    arguments = parser.parse_args()
    try:
        samples = read_runs(arguments.runs)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    save(threshold_figure(samples, arguments.source), folder / "datasheet_threshold.png")
    save(delay_figure(samples, arguments.source), folder / "datasheet_delay.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
