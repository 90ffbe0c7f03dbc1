import re
from pathlib import Path

LINE = re.compile(r"^code (-?\d+) threshold_mv (-?[\d.]+(?:e[-+]?\d+)?)\s*$")
CODES = range(-31, 32)


def read_log(path):
    """Thresholds in mV of codes -31 to 31 from a run.log of the sweep bench."""
    points = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            points[int(match.group(1))] = float(match.group(2))
    if sorted(points) != list(CODES):
        raise ValueError(f"{path}: expected thresholds for codes -31 to 31, found {len(points)}")
    return [points[code] for code in CODES]
