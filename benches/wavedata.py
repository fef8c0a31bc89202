# ============================================================================
# wavedata.py   Tables that ngspice wrdata writes, read strictly
# ============================================================================
import math
from pathlib import Path


class MeasurementError(Exception):
    pass


def read_table(path, header):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path.name} is empty")
    if lines[0].split() != header:
        raise MeasurementError(f"{path.name}: header is {lines[0].split()}, expected {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path.name} line {number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path.name} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name} line {number}: value is not finite: {line.strip()!r}")
        rows.append(values)

    for number in range(1, len(rows)):
        if rows[number][0] <= rows[number - 1][0]:
            raise MeasurementError(f"{path.name} line {number + 2}: {header[0]} does not rise")
    return rows
