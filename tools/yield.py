#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/slicer_yield.sv", "model/slicer_model.sv", "rtl/slicer_cal.sv"]
PARAMETERS = ["unit_p_mv", "unit_n_mv", "knee_p_units", "knee_n_units", "half_fraction_p", "half_fraction_n",
              "noise_mv",
              "delay_5mv_ps", "regeneration_ps", "offset_sigma_mv", "unit_sigma"]
POSITIVE = {"unit_p_mv", "unit_n_mv", "knee_p_units", "knee_n_units"}
# a half unit is drawn as a unit, so its measured fraction lies near 1
FRACTIONS = {"half_fraction_p", "half_fraction_n"}
FIGURES = ["draws", "yield", "code_min", "code_max", "code_sigma", "flag_rate",
           "residual_min_mv", "residual_max_mv", "residual_sigma_mv"]
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)$")
CORNER = re.compile(r"^[A-Za-z0-9_]+$")
TIMEOUT_SECONDS = 1800


def read_parameters(path):
    corners = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [row for row in rows if row and not row[0].startswith("#")]
    if not rows or [field.strip() for field in rows[0]] != ["corner", "name", "value"]:
        raise ValueError(f"{path}: the first line must be 'corner,name,value'")

    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3:
            raise ValueError(f"{path}: row {number} has {len(row)} fields, not 3")
        corner, name, text = (field.strip() for field in row)
        if not CORNER.match(corner):
            raise ValueError(f"{path}: row {number}: corner '{corner}' is not a plain name")
        if name not in PARAMETERS:
            raise ValueError(f"{path}: row {number}: unknown parameter '{name}'")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: row {number}: {name} '{text}' is not a number") from None
        if (not math.isfinite(value) or value < 0 or (name in POSITIVE and value == 0)
                or (name in FRACTIONS and value > 2)):
            raise ValueError(f"{path}: row {number}: {name} = {text} is out of range")
        values = corners.setdefault(corner, {})
        if name in values:
            raise ValueError(f"{path}: row {number}: {name} given twice for {corner}")
        values[name] = value

    if not corners:
        raise ValueError(f"{path}: no corner")
    for corner, values in corners.items():
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise ValueError(f"{path}: {corner} lacks {', '.join(missing)}")
    return corners


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj" / "slicer_yield"
    sources = [ROOT / source for source in SOURCES]
    if binary.exists() and all(source.stat().st_mtime < binary.stat().st_mtime for source in sources):
        return binary

    # the model's clock-to-q delay is never zero, so its warning is waived
    command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "slicer_yield",
               "-Wno-ZERODLY", "--Mdir", str(folder / "obj"), "-o", "slicer_yield", *map(str, sources)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise RuntimeError("verilator failed:\n" + (result.stdout + result.stderr)[-3000:])
    return binary


def run_corner(binary, corner, values, draws, seed, folder):
    residuals = folder / f"residual_{corner}.csv"
    residuals.unlink(missing_ok=True)
    command = [str(binary), f"+draws={draws}", f"+seed={seed}", f"+residuals={residuals}"]
    command += [f"+{name}={values[name]!r}" for name in PARAMETERS]

    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{corner}: no result within {TIMEOUT_SECONDS} s") from None
    seconds = time.monotonic() - start
    (folder / f"yield_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{corner}: the yield run failed:\n" + (result.stdout + result.stderr)[-3000:])

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"{corner}: the yield run printed no {', '.join(missing)}")
    if figures["draws"] != draws:
        raise RuntimeError(f"{corner}: {figures['draws']:.0f} draws run, {draws} asked")
    with open(residuals, newline="") as handle:
        rows = sum(1 for _ in handle) - 1
    if rows != draws:
        raise RuntimeError(f"{corner}: {residuals} holds {rows} draws, not {draws}")
    figures["seconds"] = seconds
    return figures


def table(results):
    lines = ["| Corner | Draws | Yield, +-3 mV | Held code | Code sigma | Flag rate | Residual (mV) "
             "| Residual sigma (mV) | Run time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in results.items():
        lines.append(
            f"| {corner} | {figures['draws']:.0f} | {100 * figures['yield']:.2f} % "
            f"| {figures['code_min']:.0f} to {figures['code_max']:.0f} | {figures['code_sigma']:.2f} "
            f"| {100 * figures['flag_rate']:.2f} % "
            f"| {figures['residual_min_mv']:.3f} to {figures['residual_max_mv']:.3f} "
            f"| {figures['residual_sigma_mv']:.3f} | {figures['seconds']:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Calibration yield of the real-number model over mismatch draws, at each corner of a parameter file.")
    parser.add_argument("parameters", help="CSV file with the columns corner,name,value")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", action="append", help="run only this corner (may be repeated)")
    parser.add_argument("--out", default=str(ROOT / "build" / "yield"), help="folder of the build and results")
    arguments = parser.parse_args()
    if arguments.draws < 2:
        parser.error("at least two draws are needed")

    try:
        corners = read_parameters(arguments.parameters)
        selected = arguments.corner or list(corners)
        unknown = [corner for corner in selected if corner not in corners]
        if unknown:
            raise ValueError(f"{arguments.parameters}: no corner {', '.join(unknown)}")
        folder = Path(arguments.out)
        folder.mkdir(parents=True, exist_ok=True)
        binary = build(folder)
        results = {corner: run_corner(binary, corner, corners[corner], arguments.draws, arguments.seed, folder)
                   for corner in selected}
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = table(results)
    (folder / "yield.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
