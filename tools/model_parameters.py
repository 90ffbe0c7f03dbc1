#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_array  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_FOLDER = re.compile(r"^([A-Za-z0-9_]+?)_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$")
MEANS = ["unit_p_mv", "unit_n_mv", "knee_p_units", "knee_n_units", "half_fraction_p", "half_fraction_n",
         "noise_mv",
         "delay_5mv_ps", "regeneration_ps"]

# mismatch of the kit's lv devices, mV um
NMOS_COEFFICIENT = 3.9
PMOS_COEFFICIENT = 2.2

# |Vtp| taken off the supply for the overdrive of a trim unit
PMOS_THRESHOLD = 0.4


def pair_area(schematic=ROOT / "spice/first_stage.spice"):
    """gate area of one input device, from the first stage's schematic"""
    for line in Path(schematic).read_text().splitlines():
        if line.startswith("xm_inp "):
            size = dict(re.findall(r"\b([wl])=([\d.]+)u\b", line))
            if set(size) == {"w", "l"}:
                return float(size["w"]) * float(size["l"])
    raise ValueError(f"{schematic} has no input device xm_inp with w and l")


def unit_area():
    """gate area of one trim unit, one finger as the array's generator writes it"""
    return trim_array.UNIT_WIDTH * float(trim_array.UNIT_LENGTH.rstrip("u"))


def figures_of(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_sample(path):
    figures = figures_of(path)
    missing = [name for name in MEANS + ["offset_mv"] if name not in figures]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return figures


def read_runs(folder):
    corners = {}
    for sample in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = SAMPLE_FOLDER.match(sample.name)
        if not match:
            continue
        corners.setdefault(match.group(1), []).append(read_sample(sample / "command.log"))
    if not corners:
        raise ValueError(f"{folder} holds no model runs of mismatch samples")
    return corners


def supplies(limits):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner["vdd"] for corner in table.get("corner", [])}


def measured_spread(path):
    """unit_sigma of the sweeps under mismatch, as tools/unit_spread.py writes it"""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, text = line.partition(",")
        values[name.strip()] = text.strip()
    try:
        sigma = float(values["unit_sigma"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no readable unit_sigma") from None
    if not math.isfinite(sigma) or sigma < 0 or sigma > 1:
        raise ValueError(f"{path}: unit_sigma {sigma} is out of range")
    return sigma


def corner_parameters(samples, vdd, spread=0.0):
    values = {name: sum(sample[name] for sample in samples) / len(samples) for name in MEANS}

    # the pair's share of the offset, or the spread of the samples where that is larger
    pair_sigma = math.sqrt(2) * NMOS_COEFFICIENT / math.sqrt(pair_area())
    sample_sigma = math.sqrt(sum(sample["offset_mv"] ** 2 for sample in samples) / len(samples))
    values["offset_sigma_mv"] = max(pair_sigma, sample_sigma)

    # relative charge of one unit, from its threshold mismatch over its gate overdrive, or the
    # spread that the sweeps under mismatch show where that is larger
    unit_threshold_mv = PMOS_COEFFICIENT / math.sqrt(unit_area())
    values["unit_sigma"] = max(2 * unit_threshold_mv / (1000 * (vdd - PMOS_THRESHOLD)), spread)
    return values


def main():
    parser = argparse.ArgumentParser(
        description="Model parameters of each corner, from the model bench's runs of a sign-off")
    parser.add_argument("runs", help="folder of the model bench's runs, such as build/signoff/slicer/spec/model")
    parser.add_argument("output", help="CSV file to write, corner,name,value")
    parser.add_argument("--limits", default="signoff/slicer.limits.toml", help="file with the corners' supplies")
    parser.add_argument("--spread", default="model/unit_spread.csv",
                        help="a unit's charge spread from the sweeps under mismatch, by tools/unit_spread.py")
    arguments = parser.parse_args()
    try:
        corners = read_runs(arguments.runs)
        vdd = supplies(arguments.limits)
        spread = measured_spread(arguments.spread)
        rows = []
        for corner, samples in corners.items():
            if corner not in vdd:
                raise ValueError(f"corner {corner} is not in {arguments.limits}")
            for name, value in corner_parameters(samples, vdd[corner], spread).items():
                rows.append((corner, name, f"{value:.6g}"))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "name", "value"])
        writer.writerows(rows)
    for corner, name, value in rows:
        print(f"{corner} {name} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
