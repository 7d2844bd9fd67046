import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Failed analyses that ngspice reports in its log
FAILURE_PATTERNS = ("simulation(s) aborted", "timestep too small", "transient op failed")

NUMBER = re.compile(r"^[-+]?\d\.\d+e[-+]\d{2,3}$")
LISTING_LINE = re.compile(r"^(\S+) = (\S+)$")


class WaveError(ValueError):
    pass


class LogError(ValueError):
    pass


@dataclass
class Wave:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        if name not in self.vectors:
            raise WaveError(f"{self.path.name}: no vector {name} (has {', '.join(self.vectors)})")
        return self.vectors[name]


@dataclass
class Point:
    index: int
    keys: dict
    failures: list = field(default_factory=list)


# DATA FILES

def text_of(path):
    """A whole ngspice output file, which must exist, hold something and end its last line."""
    if not path.is_file():
        raise WaveError(f"{path.name}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveError(f"{path.name}: empty")
    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise WaveError(f"{path.name}: cut short (no newline at the end)")
    return text


def read(path):
    """Read a file written by wrdata under wr_singlescale and wr_vecnames."""
    path = Path(path)
    text = text_of(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    names = lines[0]
    if NUMBER.match(names[0]):
        raise WaveError(f"{path.name}: no vector names (set wr_vecnames)")
    if names[0] in names[1:]:
        raise WaveError(f"{path.name}: scale {names[0]} repeated (set wr_singlescale)")

    # a complex vector fills two neighbouring columns under one name
    columns = []
    position = 1
    while position < len(names):
        name = names[position]
        width = 2 if position + 1 < len(names) and names[position + 1] == name else 1
        if name in (column[0] for column in columns):
            raise WaveError(f"{path.name}: vector {name} written twice")
        columns.append((name, position, width))
        position += width
    if not columns:
        raise WaveError(f"{path.name}: no vectors after the scale")

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveError(f"{path.name}: {len(rows)} data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WaveError(f"{path.name}: line {number} has {len(row)} columns, "
                            f"{len(names)} expected (cut short or garbled)")
        for token in row:
            if not NUMBER.match(token):
                raise WaveError(f"{path.name}: line {number}: '{token}' is not a number")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path.name}: holds nan or inf")
    vectors = {}
    for name, position, width in columns:
        if width == 2:
            vectors[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            vectors[name] = data[:, position]
    return Wave(path, names[0], data[:, 0], vectors)


# OPERATING POINT

def read_op(path):
    """Read the listing that 'print all > FILE' writes after 'op': one 'name = value' a line."""
    path = Path(path)
    text = text_of(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LISTING_LINE.match(line.strip())
        if not match or not NUMBER.match(match.group(2)):
            raise WaveError(f"{path.name}: line {number} '{line.strip()}' is not 'name = number'")
        name, value = match.groups()
        if name in values:
            raise WaveError(f"{path.name}: {name} listed twice")
        values[name] = float(value)
    return values


def read_initial_solution(path):
    """Node voltages of the first 'Initial Transient Solution' table in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise LogError(f"{path.name}: no initial transient solution") from None

    # a rule line, a blank line and the Node/Voltage heading come before the rows
    if [line.split() for line in lines[start + 3:start + 5]] != [["Node", "Voltage"], ["----", "-------"]]:
        raise LogError(f"{path.name}: initial transient solution without its Node and Voltage heading")
    values = {}
    for number, line in enumerate(lines[start + 5:], start=start + 6):
        if not line.strip():
            break
        words = line.split()
        try:
            value = float(words[1]) if len(words) == 2 else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise LogError(f"{path.name} line {number}: '{line.strip()}' is not a node and its voltage")
        values[words[0]] = value
    if not values:
        raise LogError(f"{path.name}: initial transient solution is empty")
    return values


# LOG

def read_points(path, bench, count):
    """Read the POINT lines of a bench log, with the analysis failures logged before each."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path.name}: missing")
    points = {}
    failures = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if any(pattern in line.lower() for pattern in FAILURE_PATTERNS):
            failures.append(line.strip())
        if not line.startswith("POINT"):
            continue
        point = parse_point(line, bench, count, f"{path.name} line {number}")
        if point.index in points:
            raise LogError(f"{path.name} line {number}: point {point.index} logged twice")
        point.failures, failures = failures, []
        points[point.index] = point
    if len(points) != count:
        missing = [str(k) for k in range(count) if k not in points]
        raise LogError(f"{path.name}: {len(points)} POINT lines for {bench}, {count} needed "
                       f"(missing {' '.join(missing)})")
    return [points[k] for k in range(count)]


def parse_point(line, bench, count, where):
    words = line.split()
    if len(words) < 3 or words[0] != "POINT":
        raise LogError(f"{where}: garbled POINT line '{line.strip()}'")
    if words[1] != bench:
        raise LogError(f"{where}: POINT line of bench {words[1]} in the {bench} log")
    if not words[2].isdigit() or int(words[2]) >= count:
        raise LogError(f"{where}: point index '{words[2]}' outside 0 to {count - 1}")
    keys = {}
    for word in words[3:]:
        name, _, value = word.partition("=")
        try:
            keys[name] = float(value)
        except ValueError:
            raise LogError(f"{where}: key '{word}' is not name=number") from None
        if not name or not np.isfinite(keys[name]):
            raise LogError(f"{where}: key '{word}' is not name=number")
    return Point(int(words[2]), keys)
