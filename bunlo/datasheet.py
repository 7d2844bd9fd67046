import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bunlo import measure, post
from bunlo.wavefile import LogError, WaveError

CONFIG = "signoff/bunlo.toml"
CORE_CONFIG = "signoff/bunlo_core.toml"
PENDING = "signoff/pending"
TOP_NETLIST = "circuits/bunlo_ldo.sp"
CONTROLLER = "rtl/selftest.sv"
OUTPUT = "doc/datasheet.rst"
CORE_PICTURE = "doc/bunlo_core.png"
COMMAND = "make datasheet"
SCRIPT = "bunlo/datasheet.py"

CORNERS = ("typ", "slow", "fast")
FIGURE_SIZE = (6.4, 4.0)  # inches, at 100 dpi
DPI = 100
PNG_LIMIT = 100_000  # bytes

MODEL_BENCHES = ("model",)
RTL_BENCHES = ("rtl", "reset")
FLOW_BENCHES = ("flow",)
TEST_BENCHES = ("selftest", "sinkloop")
LOGIC_BENCHES = RTL_BENCHES + FLOW_BENCHES
WAKE_ROW = "wake_vout"  # VOUT after the 1 to 200 uA wake-up, the case the regulation rows do not step into

# the core is named by its role in tags and text
CELL_ROLES = {"bunlo_core": "core"}

STEP_COLUMNS = ("time_us", "vout_model_v", "vout_transistor_v")
LOOP_COLUMNS = ("freq_hz", "gain_db_1ua", "phase_deg_1ua", "gain_db_200ua", "phase_deg_200ua")
FLOW_FIGURES = ("area_um2", "cells")
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NOISE_ANALYSIS = re.compile(r"^\s*\.?noise\s", re.IGNORECASE | re.MULTILINE)


class DatasheetError(Exception):
    pass


# PINS
# The netlist and the RTL give the names, and these entries must cover exactly those ports.

ANALOG_PINS = {
    "VIN": ("supply", "VIN", "Storage-capacitor input, 1.0 to 1.5 V"),
    "VSS": ("ground", "", "Ground and substrate"),
    "VOUT": ("output", "VIN", "Regulated 0.9 V always-on rail, 300 pF of MIM on chip and no external capacitor"),
    "REF": ("input", "VIN", "0.3 V reference, supplied through 10 kOhm"),
    "VTEST": ("supply", "VTEST", "1.8 V test supply, powered by the tester only"),
    "VWH": ("input", "VTEST", "Upper window reference (0.945 V)"),
    "VWL": ("input", "VTEST", "Lower window reference (0.855 V)"),
    "C0": ("input", "VTEST", "Load-sink code, bit 0 (from CODE[0])"),
    "C1": ("input", "VTEST", "Load-sink code, bit 1 (from CODE[1])"),
    "C2": ("input", "VTEST", "Load-sink code, bit 2 (from CODE[2])"),
    "C3": ("input", "VTEST", "Load-sink code, bit 3 (from CODE[3])"),
    "OKH": ("output", "VTEST", "High while VOUT is below VWH (to the controller)"),
    "OKL": ("output", "VTEST", "High while VOUT is above VWL (to the controller)"),
}

CONTROLLER_PINS = {
    "CLK": "Test clock, 100 kHz",
    "TM": "Test mode, asserted by the tester after VTEST is up; low holds the controller in reset",
    "OKH": "Window comparator output OKH",
    "OKL": "Window comparator output OKL",
    "CODE": "Load-sink code, stepped from 0 to 15",
    "PASS": "Asserted with DONE when every code kept VOUT inside the window",
    "DONE": "Asserted when the sequence has ended",
    "FAIL": "First failing code, zero on a pass",
}

# UNMET ROWS AND OPEN ITEMS
# Each is printed only while its row is unmet or its item stands in the pending list.

ROW_NOTES = {
    "reentry_mc": "The samples that miss have a light-load VOUT 10 to 15 mV above their corner's typical one. "
                  "After the release G stops above its light-load level, the driver catches VOUT 30 to 40 mV "
                  "low and pulls G past that level, and VOUT rebounds about 20 mV above its own level before "
                  "the up path, near its edge, lifts G again.",
    "pm_active": "A path that conducts at 1 uA crosses above the output pole, which lies near 6 to 13 kHz at that "
                 "load. At 200 uA the down path keeps its margin with the Miller resistor that tracks the load, "
                 "while the up path's expanded gain still meets what is left of Rz and the pass array. Idle, the "
                 "loop keeps its margin at 1 and 200 uA at every VIN (rows ``pm`` and ``pm_vin``).",
    "psrr": "At ss, 1.0 V and 100 uA the pass gate sits near its floor, so the loop has little gain left "
            "at 1 kHz.",
}

# units that a figure's name ends with, for rows whose limits give none
FIGURE_UNITS = {"ns": "ns", "us": "us", "mv": "mV", "ua": "uA", "pct": "%", "deg": "deg"}

# pending items that are no row, with more than their line in the pending list says
OPEN_ITEMS = {}


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    corners: tuple = ()
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def shown_unit(self):
        """The unit to print: the row's own, or the one its figure's name ends with."""
        if self.unit:
            return self.unit
        suffix = self.figure.rsplit("_", 1)[-1]
        return FIGURE_UNITS.get(suffix, "") if "_" in self.figure else ""


@dataclass
class Config:
    path: str
    name: str
    corners: dict
    rows: list
    cells: list


def load_toml(root, path, seen=()):
    """A configuration with its includes, lists of tables joined."""
    file = root / path
    if not file.is_file():
        raise DatasheetError(f"{path}: missing")
    if path in seen:
        raise DatasheetError(f"{path}: includes itself")
    try:
        data = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    merged = dict(data)
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_toml(root, include, seen + (path,)).items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            else:
                merged.setdefault(key, value)
    return merged


def load_config(root, path):
    data = load_toml(root, path)
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")
    rows = []
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {spec.get('name')} has no limit")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        spec.get("about", ""), spec.get("stretch", False), spec.get("samples", 0),
                        spec.get("statistic", ""), tuple(spec.get("corners", ())), spec.get("at", {})))
    name = data.get("name", Path(path).stem)
    return Config(path, name, corners, rows, data.get("cell", []))


# RUN FOLDER

@dataclass
class Value:
    row: str
    corner: str
    condition: tuple
    sample: int
    statistic: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    config: Config
    folder: Path
    report: dict
    values: list
    date: str

    @property
    def label(self):
        return f"``signoff run {self.config.path}`` (sign-off {self.report['version']}, {self.date})"

    @property
    def source(self):
        return f"``signoff run {self.config.path}``, sign-off {self.report['version']}, {self.date}"

    def items(self):
        spec = self.report["checks"].get("spec", {})
        return {item["name"]: item for item in spec.get("items", [])}


def parse_where(where, corners, line, once=False):
    """Corner, condition, sample and statistic of a values.csv 'where' cell.

    A bench that runs once may name no corner, and its cell is kept whole.
    """
    head, _, statistic = where.partition(", ")
    words = head.split()
    if once and (not words or words[0] not in corners):
        return None, (), None, where
    if not words or words[0] not in corners:
        raise DatasheetError(f"values.csv line {line}: '{where}' does not start with a corner")
    condition = []
    sample = None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
            continue
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"values.csv line {line}: '{word}' in '{where}' is not key=value")
        try:
            float(value)
        except ValueError:
            raise DatasheetError(f"values.csv line {line}: '{word}' in '{where}' is not key=number") from None
        condition.append((key, value))
    return words[0], tuple(condition), sample, statistic


def read_values(path, config):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = {row.name: row for row in config.rows}
    values = []
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: heading {header} is not row, where, value, unit, netlist")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {line}: {len(fields)} fields, 5 expected")
            name, where, text, unit, netlist = fields
            if name not in rows:
                raise DatasheetError(f"{path} line {line}: row {name} is not in {config.path}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {line}: value '{text}' is not a number") from None
            if math.isinf(value):
                raise DatasheetError(f"{path} line {line}: value '{text}' is infinite")
            if unit != rows[name].unit:
                raise DatasheetError(f"{path} line {line}: unit '{unit}', the row's is '{rows[name].unit}'")
            if netlist not in ("schematic", "configured", "layout"):
                raise DatasheetError(f"{path} line {line}: netlist '{netlist}' is not schematic, configured or layout")
            once = rows[name].bench in LOGIC_BENCHES
            corner, condition, sample, statistic = parse_where(where, config.corners, line, once)
            values.append(Value(name, corner, condition, sample, statistic, value, unit, netlist))
    return values


def load_run(root, config, folder):
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path.relative_to(root)}: missing; run signoff run {config.path}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path.relative_to(root)}: {error}") from None
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{report_path.relative_to(root)}: no {key}")
    if report["name"] != config.name:
        raise DatasheetError(f"{report_path.relative_to(root)}: run of {report['name']}, not of {config.name}")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    values = read_values(folder / "spec" / "values.csv", config)
    return Run(config, folder, report, values, stamp.date().isoformat())


def check_inputs(root, run):
    """Every file that the run read must still be the one that it read."""
    problems = []
    for name, digest in sorted(run.report.get("inputs", {}).items()):
        path = root / name
        if not path.is_file():
            problems.append(f"{name}: missing, but {run.config.path}'s run read it")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            problems.append(f"{name}: changed since the last signoff run {run.config.path}; run it again")
    return problems


def run_folders(run, bench):
    """Run folders of a bench by (corner, condition): 'typ', 'slow_iload_1e-06', 'fast_sample_3'."""
    base = run.folder / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: missing, so bench {bench} did not run")
    folders = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        words = folder.name.split("_")
        if words[0] not in run.config.corners or len(words) % 2 == 0:
            raise DatasheetError(f"{folder}: name is not a corner and key_value pairs")
        condition = tuple(zip(words[1::2], words[2::2]))
        folders[(words[0], condition)] = folder
    if not folders:
        raise DatasheetError(f"{base}: holds no run folder")
    return folders


def folder_of(run, bench, corner, **condition):
    folders = run_folders(run, bench)
    for (name, keys), folder in folders.items():
        values = dict(keys)
        if name == corner and set(values) == set(condition) and all(
                float(values[key]) == float(value) for key, value in condition.items()):
            return folder
    wanted = " ".join([corner] + [f"{key}={value}" for key, value in condition.items()])
    raise DatasheetError(f"{run.folder / 'spec' / bench}: no run at {wanted}")


# TAGS

def extracted_cells(cells_spice):
    """Cells that a run's cells.spice holds, and those of them that came from a layout."""
    if not cells_spice.is_file():
        raise DatasheetError(f"{cells_spice}: missing")
    text = cells_spice.read_text(errors="replace")
    held = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    extracted = set(re.findall(r"^\*\s*(\S+), extracted\b", text, re.MULTILINE))
    return held, extracted & held


def bench_tag(run, bench):
    """Model, RTL, routed netlist, schematic or extracted, from the run's own folders and configuration."""
    if bench in MODEL_BENCHES:
        return "model"
    if bench in RTL_BENCHES:
        return "RTL"
    if bench in FLOW_BENCHES:
        return "routed netlist"
    drawn = {cell["name"] for cell in run.config.cells if cell.get("layout")}
    listed = set()
    for note in run.report["checks"].get("spec", {}).get("notes", []):
        names, _, rest = note.partition(": ")
        if rest.startswith("simulated from the SPICE netlist"):
            listed |= {name.strip() for name in re.split(r",| and ", names)}
    folders = run_folders(run, bench)
    found = set()
    for folder in folders.values():
        held, extracted = extracted_cells(folder / "cells.spice")
        found.add((frozenset(held), frozenset(extracted)))
    if len(found) != 1:
        raise DatasheetError(f"bench {bench}: its runs hold different netlists")
    held, extracted = found.pop()
    layout_rows = {value.netlist for value in run.values if value.row in bench_rows(run, bench)}
    if layout_rows == {"layout"}:
        tag = "extracted"
    else:
        from_layout = sorted((extracted & drawn) - listed)
        if not from_layout:
            tag = "schematic"
        elif set(from_layout) == held:
            tag = "extracted"
        else:
            roles = ", ".join(CELL_ROLES.get(name, name) for name in from_layout)
            tag = f"extracted {roles}, other blocks schematic"
    deck = next(iter(folders.values())) / "run.sp"
    if deck.is_file() and "d_cosim" in deck.read_text(errors="replace"):
        tag += ", controller RTL"
    return tag


def bench_rows(run, bench):
    return {row.name for row in run.config.rows if row.bench == bench}


# ROW TABLE

@dataclass
class Line:
    row: Row
    condition: tuple
    cells: dict  # corner: (worst value, count)
    status: str
    tag: str
    missed_at: list
    conditions: list

    @property
    def condition_text(self):
        return condition_text(self.row, self.condition, self.conditions)

    @property
    def name_text(self):
        """The row's name, with the part of its condition that tells this line from the row's others."""
        name = parameter_text(self.row)
        own = condition_words(distinct(self.condition, self.conditions))
        return f"{name} ({', '.join(own)})" if own else name


def margin(value, row):
    """Distance inside the nearer limit, negative outside."""
    inside = math.inf
    if row.minimum is not None:
        inside = min(inside, value - row.minimum)
    if row.maximum is not None:
        inside = min(inside, row.maximum - value)
    return inside


def worst(values, row):
    """The value nearest to or furthest past the row's limits; nan if any is nan."""
    if not values:
        raise ValueError("no values")
    if any(math.isnan(value) for value in values):
        return math.nan
    return min(values, key=lambda value: margin(value, row))


def row_status(run, row, has_values):
    items = run.items()
    if row.stretch:
        if not has_values:
            return "not measured (stretch)"
        notes = run.report["checks"].get("spec", {}).get("notes", [])
        missed = any(note.startswith(f"stretch row {row.name}, missed") for note in notes)
        return "missed (stretch)" if missed else "met (stretch)"
    if row.name not in items:
        raise DatasheetError(f"{run.folder / 'report.json'}: no result for row {row.name}")
    item = items[row.name]
    if item["status"] == "pass":
        return "met"
    if item["status"] != "fail":
        raise DatasheetError(f"report.json: row {row.name} has status '{item['status']}'")
    return "missed" if has_values else "not measured"


def row_lines(run, row, tags):
    values = [value for value in run.values if value.row == row.name]
    if not values:
        raise DatasheetError(f"row {row.name}: no figure in {run.folder / 'spec' / 'values.csv'}"
                             f" (bench {row.bench} did not run)")
    status = row_status(run, row, True)
    if row.bench not in tags:
        tags[row.bench] = bench_tag(run, row.bench)
    conditions = []
    for value in values:
        if value.condition not in conditions:
            conditions.append(value.condition)
    lines = []
    for condition in conditions:
        cells = {}
        for corner in CORNERS + (None,):
            group = [value.value for value in values if value.condition == condition and value.corner == corner]
            if group:
                cells[corner] = (worst(group, row), len(group))
        missed_at = [corner or "its one run" for corner, (value, _) in cells.items() if not margin(value, row) >= 0]
        lines.append(Line(row, condition, cells, status, tags[row.bench], missed_at, conditions))
    return lines


# FORMATTING

def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"resistors {res}, capacitors {cap}"


def number(value, unit=""):
    if math.isnan(value):
        text = "nan"
    elif unit == "V":
        text = f"{value:.4f}"
    elif not unit and value.is_integer():
        text = f"{value:.0f}"
    else:
        text = f"{value:#.4g}".rstrip(".")
    return f"{text} {unit}".strip()


def current(amps):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA")):
        if abs(amps) >= scale * 0.999:
            return f"{amps / scale:.4g} {unit}"
    return f"{amps:.3g} A"


def about_parts(row):
    """The row's description up to its first explanation, split at its first comma into name and condition."""
    text = re.split(r"[;:]", row.about or row.name)[0].strip()
    text = re.sub(r"\s*\([^()]*\)$", "", text)
    name, _, rest = text.partition(", ")
    return name[:1].upper() + name[1:], rest


def parameter_text(row):
    return about_parts(row)[0]


def distinct(condition, conditions):
    """The keys of a condition that differ between a row's groups of values."""
    return tuple((key, value) for key, value in condition
                 if len({dict(other).get(key) for other in conditions}) > 1)


def condition_words(condition):
    words = []
    for key, value in condition:
        if key == "iload":
            words.append(current(float(value)))
        elif key == "temp":
            words.append(f"{float(value):g} C")
        elif key == "vdd":
            words.append(f"VIN {float(value):.1f} V")
        else:
            words.append(f"{key} {value}")
    return words


def condition_text(row, condition, conditions=None):
    words = [about_parts(row)[1]] if about_parts(row)[1] else []
    # the reg bench settles every load and VIN from its own operating point, never after a step
    if row.bench == "reg":
        words.append("each load from its own operating point")
    words += condition_words(distinct(condition, conditions or [condition]))
    if row.samples:
        if row.statistic == "3sigma":
            sign = "-" if row.maximum is None else "+" if row.minimum is None else "-/+"
            words.append(f"mean {sign} 3 sigma of {row.samples} samples")
        elif row.statistic:
            words.append(f"{row.statistic} of {row.samples} samples")
        else:
            words.append(f"worst of {row.samples} samples")
    if row.corners and set(row.corners) != set(CORNERS):
        words.append(", ".join(row.corners) + " only")
    return ", ".join(words)


def wake_sentence(lines):
    """What the wake-up row says of VOUT after a 1 to 200 uA step, met or failing."""
    wake = [line for line in lines if line.row.name == WAKE_ROW]
    if not wake:
        return ""
    vins = sorted({f"{float(value):.1f}" for line in wake for key, value in line.condition if key == "vdd"})
    at = f" at VIN {', '.join(vins[:-1])} and {vins[-1]} V" if len(vins) > 1 else ""
    missed = [f"{corner}{' ' + ', '.join(condition_words(line.condition))}" for line in wake
              for corner in line.missed_at]
    if not missed and all(line.status.startswith("met") for line in wake):
        return paragraph(f"After a 1 to 200 uA wake-up with a 1 us edge VOUT comes back into the window on every "
                         f"corner{at} (row ``{WAKE_ROW}``).")
    where = ", ".join(missed) if missed else "a run that gave no figure"
    return paragraph(f"After a 1 to 200 uA wake-up with a 1 us edge VOUT does not come back into the window at "
                     f"{where} (row ``{WAKE_ROW}``, failing).")


def limit_text(row):
    unit = f" {row.shown_unit}" if row.shown_unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    return f"at most {row.maximum:g}{unit}"


def status_text(line):
    if line.status.startswith("missed") and line.missed_at:
        return f"{line.status}, at {', '.join(line.missed_at)}"
    return line.status


def cell_text(line, corner):
    if corner not in line.cells:
        return ""
    return number(line.cells[corner][0], line.row.shown_unit)


def list_table(title, header, rows):
    if not rows:
        return []
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for k, cell in enumerate(cells):
            text.append(("   * - " if k == 0 else "     - ") + cell)
    return [line.rstrip() for line in text] + [""]


def row_table(title, lines):
    header = ["Parameter", "Condition", "Limit", "typ", "slow", "fast", "Status", "Source"]
    rows = [[parameter_text(line.row), line.condition_text, limit_text(line.row)]
            + [cell_text(line, corner) for corner in CORNERS] + [status_text(line), line.tag]
            for line in lines]
    return list_table(title, header, rows)


def single_table(title, lines):
    """Rows that run once, with one result."""
    header = ["Parameter", "Limit", "Result", "Status", "Source"]
    rows = []
    for line in lines:
        results = [value for value, _ in line.cells.values()]
        value = worst(results, line.row)
        rows.append([parameter_text(line.row), limit_text(line.row), number(value, line.row.shown_unit),
                     status_text(line), line.tag])
    return list_table(title, header, rows)


def figure_block(name, alternative, caption):
    caption = [f"   {line}".rstrip() for line in paragraph(caption)]
    return [f".. figure:: {name}", f"   :alt: {alternative}", ""] + caption


def section(title, level="-"):
    return [title, level * len(title), ""]


def paragraph(text):
    words, lines, width = text.split(), [], 0
    line = []
    for word in words:
        if line and width + 1 + len(word) > 100:
            lines.append(" ".join(line))
            line, width = [], 0
        width += len(word) + (1 if line else 0)
        line.append(word)
    if line:
        lines.append(" ".join(line))
    return lines + [""]


# BENCH DATA

def bench_run(folder, bench, count):
    run = post.Run(bench, folder, count)
    if run.failures:
        raise DatasheetError("; ".join(f"{folder}: {failure}" for failure in run.failures))
    return run


def checked(compute, folder, *args):
    try:
        return compute(*args)
    except (post.PointFailure, WaveError, LogError, ValueError) as failure:
        raise DatasheetError(f"{folder}: {failure}") from None


def regulation_data(run):
    """Settled VOUT at each VIN and load of the reg bench, as the bench's own figures take it."""
    curves = {}
    for corner in CORNERS:
        folder = folder_of(run, "reg", corner)
        bench = bench_run(folder, "reg", 20)
        points = {}
        for k in range(20):
            vout = checked(post.settled_vout, folder, bench, k)
            keys = checked(bench.point, folder, k, ("vin", "iload"))
            points.setdefault(keys.keys["vin"], []).append((keys.keys["iload"], vout))
        curves[corner] = {vin: sorted(pairs) for vin, pairs in points.items()}
    return curves


def step_data(run):
    waves = {}
    for corner in CORNERS:
        folder = folder_of(run, "step", corner)
        bench = bench_run(folder, "step", post.BENCHES["step"][0])
        checked(post.step_response, folder, bench, 0)
        point, wave = checked(bench.tran, folder, 0, post.STEP_KEYS)
        waves[corner] = (point.keys, wave.scale, wave["v(vout)"])
    return waves


def wake_data(run):
    """VOUT on the step bench's 1 to 200 uA wake-up (point 3) and its 200 to 1 uA release (point 2)."""
    waves = {}
    for corner in CORNERS:
        folder = folder_of(run, "step", corner)
        bench = bench_run(folder, "step", post.BENCHES["step"][0])
        pair = []
        for k in (3, 2):
            checked(post.step_response, folder, bench, k)
            point, wave = checked(bench.tran, folder, k, post.STEP_KEYS)
            pair.append((point.keys, wave.scale, wave["v(vout)"]))
        waves[corner] = pair
    return waves


def loop_curve(folder):
    """Loop gain over frequency from the loop bench's two probe runs, checked as the bench's figures are."""
    bench = bench_run(folder, "loop", 1)
    margin_deg, _, _ = checked(post.probe_loop_gain, folder, bench, 0, "loop_0")
    _, voltage_run = checked(bench.ac, folder, 0, "loop_0_v.dat", ("v(x)", "i(vprobe)"))
    _, current_run = checked(bench.ac, folder, 0, "loop_0_i.dat", ("v(x)", "i(vprobe)"))
    freq, gain = post.probe_gain(voltage_run, current_run)
    return freq, 20 * np.log10(np.abs(gain)), measure.phase_deg(gain), margin_deg


def loop_data(run):
    curves = {}
    for corner in CORNERS:
        for iload in (1e-6, 2e-4):
            curves[(corner, iload)] = loop_curve(folder_of(run, "loop", corner, iload=iload))
    return curves


def ramp_data(run, bench):
    waves = {}
    for corner in CORNERS:
        folder = folder_of(run, bench, corner)
        runner = bench_run(folder, bench, 1)
        checked(post.vout_read, folder, runner, 0)
        _, wave = checked(runner.tran, folder, 0, post.READ_KEYS, ("v(vout)", "v(vin)"), False)
        waves[corner] = (wave.scale, wave["v(vin)"], wave["v(vout)"])
    return waves


def well_data(run):
    sweeps = {}
    for corner in CORNERS:
        for temp in (0, 70):
            folder = folder_of(run, "well", corner, temp=temp, vdd=1.0)
            bench = bench_run(folder, "well", post.WELL_POINTS)
            sweeps[(corner, temp)] = [checked(post.well_point, folder, bench, k) for k in range(post.WELL_POINTS)]
    return sweeps


SELFTEST_VECTORS = ("v(vout)", "v(c0)", "v(c1)", "v(c2)", "v(c3)", "v(okh)", "v(okl)", "v(pass_pin)",
                    "v(done_pin)")


def selftest_data(run):
    waves = {}
    for corner in CORNERS:
        folder = folder_of(run, "selftest", corner)
        bench = bench_run(folder, "selftest", 1)
        point = checked(bench.point, folder, 0, (), False)
        wave = checked(bench.wave, folder, point, "selftest_0.dat", SELFTEST_VECTORS)
        threshold = run.config.corners[corner].get("params", {}).get("vtest")
        if threshold is None:
            raise DatasheetError(f"{run.config.path}: corner {corner} has no vtest")
        waves[corner] = (wave, threshold / 2)
    return waves


def read_table(path, columns):
    """A whitespace table with a heading of column names (an optional leading '#') and numeric rows."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    heading = lines[0].lstrip("#").split()
    if tuple(heading) != columns:
        raise DatasheetError(f"{path}: heading {' '.join(heading)}, expected {' '.join(columns)}")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise DatasheetError(f"{path} line {number_}: {len(words)} columns, {len(columns)} expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path} line {number_}: '{line.strip()}' is not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path} line {number_}: holds nan or inf")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(columns)}


def model_data(run):
    data = {}
    for corner in CORNERS:
        folder = folder_of(run, "model", corner)
        data[corner] = (read_table(folder / "model_step.dat", STEP_COLUMNS),
                        read_table(folder / "model_loop.dat", LOOP_COLUMNS))
    return data


def printed_figures(folder):
    """Every 'name = number' line that a command bench printed into its log."""
    figures = {}
    for log in ("command.log",):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {match.group(1)} printed as {match.group(2)}")
            figures[match.group(1)] = value
    return figures


def model_figures(run):
    table = {}
    for corner in CORNERS:
        figures = printed_figures(folder_of(run, "model", corner))
        if not figures:
            raise DatasheetError(f"{run.folder / 'spec' / 'model' / corner}: the model bench printed no figure")
        for name, value in figures.items():
            table.setdefault(name, {})[corner] = value
    return table


def flow_figures(run):
    found = {}
    base = run.folder / "spec" / "flow"
    if not base.is_dir():
        raise DatasheetError(f"{base}: missing, so the flow bench did not run")
    for folder in sorted(path for path in base.rglob("*") if path.is_dir()) or [base]:
        for name, value in printed_figures(folder).items():
            if name in FLOW_FIGURES:
                found.setdefault(name, set()).add(value)
    for name in FLOW_FIGURES:
        if name not in found:
            raise DatasheetError(f"{base}: the flow bench printed no {name}")
        if len(found[name]) > 1:
            raise DatasheetError(f"{base}: the flow bench printed {name} as {sorted(found[name])}")
    return {name: found[name].pop() for name in FLOW_FIGURES}


def core_capacitance(netlist):
    """Wiring capacitance of each net of the extracted core, with its largest partner."""
    if not netlist.is_file():
        raise DatasheetError(f"{netlist}: missing")
    totals, partners = {}, {}
    ports = []
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise DatasheetError(f"{netlist}: capacitor line '{line.strip()}' is not name, two nets and a value")
        try:
            farads = float(words[3])
        except ValueError:
            raise DatasheetError(f"{netlist}: capacitor line '{line.strip()}' has no numeric value") from None
        for net, other in ((words[1], words[2]), (words[2], words[1])):
            totals[net] = totals.get(net, 0.0) + farads
            partners.setdefault(net, {})
            partners[net][other] = partners[net].get(other, 0.0) + farads
    if not totals:
        raise DatasheetError(f"{netlist}: no wiring capacitor")
    return ports, totals, partners


# PLOTS

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def png(figure):
    from matplotlib import pyplot
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    return buffer.getvalue()


CORNER_COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def plot_regulation(curves):
    figure, axes = new_figure(1, 3, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for vin, pairs in sorted(curves[corner].items()):
            loads, vouts = zip(*pairs)
            axis.semilogx(np.array(loads) * 1e6, np.array(vouts) * 1e3, marker="o", markersize=3,
                          label=f"VIN {vin:g} V")
        axis.set_title(corner)
        axis.set_xlabel("Load (uA)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("VOUT (mV)")
    axes[0].legend(fontsize=7)
    return png(figure)


def plot_step(waves):
    figure, axis = new_figure()
    for corner, (keys, time, vout) in waves.items():
        shown = (time >= keys["tstep"] - 10e-6) & (time <= keys["tstep"] + 90e-6)
        axis.plot((time[shown] - keys["tstep"]) * 1e6, vout[shown] * 1e3, color=CORNER_COLOURS[corner],
                  label=corner)
    axis.set_xlabel("Time from the load edge (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    return png(figure)


def plot_wake(waves):
    figure, axes = new_figure(1, 2, sharey=True)
    titles = ("1 to 200 uA", "200 to 1 uA")
    for corner, pair in waves.items():
        for axis, (keys, time, vout) in zip(axes, pair):
            shown = (time >= keys["tstep"] - 10e-6) & (time <= keys["tstep"] + 90e-6)
            axis.plot((time[shown] - keys["tstep"]) * 1e6, vout[shown] * 1e3, color=CORNER_COLOURS[corner],
                      label=corner)
    for axis, title in zip(axes, titles):
        axis.axhline(945, color="grey", linewidth=0.8, linestyle=":")
        axis.axhline(855, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(title)
        axis.set_xlabel("Time from the load edge (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VOUT (mV)")
    axes[0].legend()
    return png(figure)


def plot_step_model(models):
    figure, axis = new_figure()
    for corner, (step, _) in models.items():
        axis.plot(step["time_us"], step["vout_transistor_v"] * 1e3, color=CORNER_COLOURS[corner],
                  label=f"{corner}, transistors")
        axis.plot(step["time_us"], step["vout_model_v"] * 1e3, color=CORNER_COLOURS[corner], linestyle="--",
                  label=f"{corner}, model")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    return png(figure)


def plot_loop(curves, models, corners=("typ", "slow")):
    figure, axes = new_figure(2, len(corners), sharex=True)
    loads = ((1e-6, "1ua", "tab:blue"), (2e-4, "200ua", "tab:red"))
    for column, corner in enumerate(corners):
        _, model = models[corner]
        for iload, suffix, colour in loads:
            freq, gain_db, phase, margin_deg = curves[(corner, iload)]
            label = current(iload)
            axes[0, column].semilogx(freq, gain_db, color=colour, label=f"{label}, transistors")
            axes[1, column].semilogx(freq, phase, color=colour, label=f"{label}, PM {margin_deg:.1f} deg")
            axes[0, column].semilogx(model["freq_hz"], model[f"gain_db_{suffix}"], color=colour, linestyle="--",
                                     label=f"{label}, model")
            axes[1, column].semilogx(model["freq_hz"], model[f"phase_deg_{suffix}"], color=colour,
                                     linestyle="--")
        axes[0, column].set_title(corner)
        axes[0, column].axhline(0, color="grey", linewidth=0.5)
        axes[1, column].axhline(-180, color="grey", linewidth=0.5)
        axes[1, column].set_xlabel("Frequency (Hz)")
        for axis in axes[:, column]:
            axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].set_ylabel("Loop gain (dB)")
    axes[1, 0].set_ylabel("Phase (deg)")
    axes[0, 0].legend(fontsize=6)
    axes[1, 0].legend(fontsize=6)
    return png(figure)


def plot_startup(fast_ramp, slow_ramp):
    figure, axes = new_figure(1, 2, sharey=True)
    for axis, waves, scale, unit, title in ((axes[0], fast_ramp, 1e6, "us", "VIN ramp of 100 us"),
                                            (axes[1], slow_ramp, 1e3, "ms", "VIN ramp of 100 ms")):
        for corner, (time, vin, vout) in waves.items():
            axis.plot(time * scale, vin, color=CORNER_COLOURS[corner], linestyle=":", linewidth=1)
            axis.plot(time * scale, vout, color=CORNER_COLOURS[corner], label=corner)
        axis.set_title(title)
        axis.set_xlabel(f"Time ({unit})")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VIN (dotted) and VOUT (V)")
    axes[0].legend(fontsize=7)
    return png(figure)


def plot_well(sweeps):
    figure, axes = new_figure(2, 1, sharex=True)
    for (corner, temp), points in sweeps.items():
        loads = np.array([point["iload"] for point in points]) * 1e6
        style = "-" if temp == 0 else "--"
        label = f"{corner}, {temp} C"
        axes[0].semilogx(loads, [point["bias"] * 1e3 for point in points], color=CORNER_COLOURS[corner],
                         linestyle=style, label=label)
        axes[1].semilogx(loads, [point["junction"] * 1e9 for point in points], color=CORNER_COLOURS[corner],
                         linestyle=style, label=label)
    axes[0].set_ylabel("VIN - NW (mV)")
    axes[1].set_ylabel("Junction (nA)")
    axes[1].set_xlabel("Load (uA)")
    axes[0].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    return png(figure)


SELFTEST_GRID = 1e-6  # s

def logic_levels(wave, threshold):
    """Every logic output sampled on a 1 us grid, which hides the output buffers' skew at each code change."""
    time = np.arange(wave.scale[0], wave.scale[-1], SELFTEST_GRID)
    levels = {name: np.interp(time, wave.scale, wave[f"v({name})"]) > threshold
              for name in ("c0", "c1", "c2", "c3", "okh", "okl", "pass_pin", "done_pin")}
    code = sum(levels[f"c{k}"].astype(int) << k for k in range(4))
    return time, code, levels


def plot_selftest(wave, threshold):
    figure, axes = new_figure(3, 1, sharex=True)
    time, code, levels = logic_levels(wave, threshold)
    axes[0].step(time * 1e6, code, where="post")
    axes[0].set_ylabel("CODE")
    axes[1].plot(wave.scale * 1e6, wave["v(vout)"] * 1e3)
    axes[1].set_ylabel("VOUT (mV)")
    names = (("okh", "OKH"), ("okl", "OKL"), ("pass_pin", "PASS"), ("done_pin", "DONE"))
    for lane, (name, _) in enumerate(names):
        axes[2].axhline(1.2 * lane, color="grey", linewidth=0.5, linestyle=":")
        axes[2].step(time * 1e6, levels[name] * 0.8 + 1.2 * lane, where="post")
    # each trace sits on its own dotted baseline when low and 0.8 above it when high
    axes[2].set_yticks([1.2 * lane for lane in range(len(names))], [label for _, label in names])
    axes[2].set_ylim(-0.3, 1.2 * len(names) - 0.1)
    axes[2].set_xlabel("Time (us)")
    for axis in axes:
        axis.grid(True, axis="x", alpha=0.3)
    return png(figure)


# DOCUMENT

class Datasheet:
    def __init__(self, root):
        self.root = Path(root)
        self.problems = []
        self.plots = {}
        self.tags = {}
        self.cache = {}

    def attempt(self, compute, *args):
        try:
            return compute(*args)
        except DatasheetError as error:
            if str(error) not in self.problems:
                self.problems.append(str(error))
            return None

    def once(self, key, compute, *args):
        if key not in self.cache:
            self.cache[key] = self.attempt(compute, *args)
        return self.cache[key]

    def plot(self, name, draw, *data):
        if any(item is None for item in data):
            return None
        image = self.attempt(draw, *data)
        if image is None:
            return None
        if len(image) >= PNG_LIMIT:
            self.problems.append(f"doc/{name}: {len(image)} bytes, over {PNG_LIMIT}")
        self.plots[name] = image
        return name

    def build(self):
        root = self.root
        config = self.attempt(load_config, root, CONFIG)
        core_config = self.attempt(load_config, root, CORE_CONFIG)
        run = self.attempt(load_run, root, config, root / "build/signoff" / config.name) if config else None
        core = self.attempt(load_run, root, core_config, root / "build/signoff" / core_config.name) \
            if core_config else None
        for each in (run, core):
            if each:
                self.problems += check_inputs(root, each)
        if not (run and core):
            return None
        if not (root / CORE_PICTURE).is_file():
            self.problems.append(f"{CORE_PICTURE}: missing (make layout, then layout/plot.py)")

        lines = {}
        for row in run.config.rows:
            lines[row.name] = self.attempt(row_lines, run, row, self.tags) or []
        core_lines = []
        for row in core.config.rows:
            core_lines += self.attempt(row_lines, core, row, {}) or []

        text = []
        text += self.opening(run)
        text += self.pins()
        text += self.normal(run, lines)
        text += self.test_mode(run, lines)
        text += self.drawn_core(core, core_lines)
        text += self.controller(run, lines)
        text += self.model(run, lines)
        text += self.unmet(run, lines)
        text += self.summary(run, lines)
        return "\n".join(text).rstrip() + "\n"

    def lines_of(self, run, lines, benches, inside=True):
        return [line for row in run.config.rows if (row.bench in benches) == inside for line in lines[row.name]]

    # OPENING

    def opening(self, run):
        cells = {cell["name"]: cell for cell in run.config.cells if cell.get("layout")}
        parasitics = {"c": "capacitance only", "rc": "resistance and capacitance"}
        if cells:
            drawn = ", ".join(f"``{name}`` from its drawn layout, extracted with "
                              f"{parasitics.get(cell.get('parasitics'), 'the default parasitics')},"
                              for name, cell in cells.items())
            netlists = (f"The run simulates {drawn} in every bench that holds it, and every other block from its "
                        "schematic. Sign-off's own netlist column reads \"schematic\" for such a mix, so the "
                        "source of each figure here is read from the netlist of the bench that made it.")
        else:
            netlists = "The run simulates every block from its schematic."
        corners = [[name, corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C",
                    f"{corner.get('params', {}).get('vtest', math.nan):.2f} V",
                    passives(corner)]
                   for name, corner in run.config.corners.items() if name in CORNERS]
        text = [f".. Generated by ``{COMMAND}`` ({SCRIPT}) from the last sign-off runs. Do not edit by hand.",
                "", "Bunlo datasheet", "===============", ""]
        text += paragraph(
            "Bunlo is a capless low-dropout regulator hard macro on SKY130 for the always-on domain of an "
            "energy-harvesting sensor node. It regulates a 1.0 to 1.5 V storage capacitor (VIN) to a 0.9 V rail "
            "(VOUT) for loads of 1 to 200 uA over 0 to 70 C, with 300 pF of MIM on chip and no external "
            "capacitor. The loop compares a third of VOUT with a 0.3 V reference.")
        text += paragraph(
            "The pass device is an array of pfet_01v8 units whose n-well (NW) is a net of its own. When the loop "
            "runs out of gate drive at low VIN and heavy load, a well-bias generator pulls NW below VIN, and the "
            "forward-biased source junction lowers the pass threshold through body effect. A diode-replica "
            "clamp limits that forward bias at every temperature. At light load NW returns to VIN and the "
            "junction draws nothing.")
        text += paragraph(
            "A 1.8 V test domain (VTEST), powered only by a tester, holds a 4-bit load sink, a window "
            "comparator and a self-test controller. In test mode the controller steps the sink through its "
            "codes and reports PASS, or the first code at which VOUT left the window. There is no trim, and "
            "every figure is untrimmed.")
        text += section("Source of the figures")
        text += paragraph(
            f"Every figure comes from {run.label} unless its table or caption names another run. That run "
            f"ended SIGNOFF {run.report['verdict']}. {netlists}")
        text += paragraph(
            "Each figure is tagged with its source: the Verilog-A model, the schematic, the extracted layout, "
            "the RTL or the routed netlist. Figures from the schematic or the extracted layout are transistor "
            "simulations in ngspice.")
        text += list_table(f"Corners of {run.config.path}",
                           ["Corner", "Process", "VIN", "Temperature", "VTEST", "Resistors and capacitors"], corners)
        return text

    def pins(self):
        text = section("Pins")
        netlist = self.root / TOP_NETLIST
        ports = []
        if netlist.is_file():
            match = re.search(r"^\.subckt\s+bunlo_ldo\s+(.+)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
            ports = match.group(1).split() if match else []
        if not ports:
            self.problems.append(f"{TOP_NETLIST}: no .subckt bunlo_ldo line")
        unknown = [port for port in ports if port not in ANALOG_PINS]
        absent = [pin for pin in ANALOG_PINS if ports and pin not in ports]
        if unknown or absent:
            self.problems.append(f"{TOP_NETLIST}: ports {' '.join(unknown)} have no pin entry, "
                                 f"entries {' '.join(absent)} no port")
        rows = [[f"``{port}``", *ANALOG_PINS[port]] for port in ports if port in ANALOG_PINS]
        text += list_table("Pins of bunlo_ldo", ["Pin", "Direction", "Domain", "Description"], rows)

        source = self.root / CONTROLLER
        declared = []
        if source.is_file():
            declared = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)\s*,?\s*$",
                                  source.read_text(), re.MULTILINE)
        names = [name for _, _, name in declared]
        if not declared or set(names) != set(CONTROLLER_PINS):
            self.problems.append(f"{CONTROLLER}: ports {' '.join(names)} are not {' '.join(CONTROLLER_PINS)}")
        rows = [[f"``{name}{width}``", direction, "VTEST", CONTROLLER_PINS.get(name, "")]
                for direction, width, name in declared]
        text += paragraph(
            "The controller runs on VTEST. Its CODE drives C0 to C3 and it samples OKH and OKL, so CLK, TM, "
            "PASS, DONE and FAIL are the pins that reach the tester.")
        text += list_table("Pins of the self-test controller", ["Pin", "Direction", "Domain", "Description"],
                           rows)
        return text

    # NORMAL OPERATION

    def normal(self, run, lines):
        text = section("Normal operation")
        text += paragraph(
            "In normal operation VTEST is off, the sink's gates are held at VSS and the window comparator is "
            "unpowered. The table holds every row of the specification for the regulator and our own rows, "
            "each with its worst figure at each corner.")
        chosen = self.lines_of(run, lines, TEST_BENCHES + MODEL_BENCHES + LOGIC_BENCHES, inside=False)
        text += row_table(f"Electrical characteristics, {run.source}", chosen)
        text += wake_sentence(chosen)
        text += self.estimates(run)

        tag = self.tags.get
        name = self.plot("datasheet_regulation.png", plot_regulation, self.attempt(regulation_data, run))
        if name:
            text += figure_block(name, "VOUT against load", (
                "VOUT against load at VIN 1.0, 1.1, 1.25 and 1.5 V, each point the settled mean of its own run "
                f"(reg bench, {tag('reg')}, {run.source})."))
        name = self.plot("datasheet_step.png", plot_step, self.attempt(step_data, run))
        if name:
            text += figure_block(name, "Load step", (
                f"VOUT on a 10 to 100 uA load step with a 1 us edge (step bench, {tag('step')}, {run.source})."))
        name = self.plot("datasheet_wake.png", plot_wake, self.attempt(wake_data, run))
        if name:
            text += figure_block(name, "Wake-up and release", (
                "VOUT on a 1 to 200 uA load step with a 1 us edge, the wake-up of the node's controller, and on "
                "the 200 to 1 uA release, with the window's edges dotted (step bench, points 3 and 2, "
                f"{tag('step')}, {run.source})."))
        models = self.once("models", model_data, run)
        name = self.plot("datasheet_loop.png", plot_loop, self.attempt(loop_data, run), models)
        if name:
            text += figure_block(name, "Loop gain", (
                "Loop gain at 1 and 200 uA at typ and slow, opened at FB by a Tian probe (solid, loop bench, "
                f"{tag('loop')}) and from the model fitted at the same corner (dashed, model), {run.source}."))
        name = self.plot("datasheet_startup.png", plot_startup, self.attempt(ramp_data, run, "startup"),
                         self.attempt(ramp_data, run, "startslow"))
        if name:
            text += figure_block(name, "Start-up", (
                "Start-up with a 1 uA load as VIN ramps from 0 V in 100 us and in 100 ms (startup and startslow "
                f"benches, {tag('startup')}, {run.source})."))
        name = self.plot("datasheet_well.png", plot_well, self.attempt(well_data, run))
        if name:
            text += figure_block(name, "Forward bias and junction current", (
                "Forward bias VIN - NW and the pass array's junction current over load at VIN 1.0 V, at 0 C "
                f"(solid) and 70 C (dashed), each point the settled mean of its own run (well bench, {tag('well')}, "
                f"{run.source})."))
        return text

    def estimates(self, run):
        text = []
        decks = sorted((run.folder / "spec").glob("*/*/run.sp"))
        ignd = [deck for deck in decks if deck.parent.parent.name == "ignd"]
        if ignd and all("pnp_05v5" in deck.read_text(errors="replace") for deck in ignd):
            text += paragraph(
                "The ground current is an estimate that errs high. The transistor models have no vertical PNP "
                "from the pass sources and drains to the substrate, so the ground-current bench puts the kit's "
                "pnp_05v5, scaled to the drawn source area, in its place with its base on NW.")
        noisy = sorted({deck.parent.parent.name for deck in decks
                        if NOISE_ANALYSIS.search(deck.read_text(errors="replace"))})
        if noisy:
            text += paragraph(
                f"Noise figures come from ``.noise`` alone (benches {', '.join(noisy)}). ngspice has no periodic "
                "noise analysis and its devices are silent in transient, so they are small-signal estimates.")
        else:
            text += paragraph("The output noise is not characterised in this run.")
        return text

    # TEST MODE

    def test_mode(self, run, lines):
        text = section("Test mode")
        text += paragraph(
            "A tester powers VTEST, sets the window references and asserts TM with the 100 kHz clock running. "
            "After TM is synchronised the controller waits four clocks, then gives each code from 0 to 15 a "
            "slot of five clocks and samples the synchronised window at the end of the slot. It stops at the "
            "first code that left VOUT outside the window and asserts DONE, with PASS on a clean run or with "
            "that code on FAIL. The sink's unit current is set by REF across a kit resistor, so its full scale "
            "does not follow VTEST.")
        chosen = self.lines_of(run, lines, TEST_BENCHES)
        text += row_table(f"Test mode, {run.source}", chosen)
        data = self.attempt(selftest_data, run)
        name = self.plot("datasheet_selftest.png", plot_selftest, *(data["typ"] if data else (None,)))
        if name:
            text += figure_block(name, "Self-test sequence", (
                "The self-test at typ: CODE, VOUT, the window outputs, PASS and DONE (selftest bench, "
                f"{self.tags.get('selftest')}, {run.source})."))
        return text

    # DRAWN CORE

    def drawn_core(self, core, core_lines):
        text = section("Drawn core")
        text += paragraph(
            "``bunlo_core`` holds the pass array with its dummies in the NW well, the clamp's junction replica "
            "in a well of its own, the drive replica and sense copy in a VIN well, the well-bias generator and "
            "the well MIM. It is drawn in Magic from the kit's device generators.")
        text += figure_block(Path(CORE_PICTURE).name, "bunlo_core layout",
                             "The drawn core, plotted from its GDS by layout/plot.py.")
        checks = core.report["checks"]
        area = core.report.get("figures", {}).get("bunlo_core.area_um2")
        if area is None:
            self.problems.append(f"{core.folder / 'report.json'}: no bunlo_core.area_um2")
        else:
            size = f"{area:,.0f}".replace(",", " ")
            text += paragraph(f"The core takes {size} um2 in {core.label}.")
        rows = []
        for check, title in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
            entry = checks.get(check)
            if not entry or not entry.get("items"):
                self.problems.append(f"{core.folder / 'report.json'}: no {check} result")
                continue
            rows.append([title, entry["status"], "; ".join(item["text"] for item in entry["items"])])
        text += list_table(f"Checks of the drawn core, {core.source}", ["Check", "Status", "Result"], rows)

        extracted = self.attempt(core_capacitance, core.folder / "netlists" / "bunlo_core.spice")
        if extracted:
            ports, totals, partners = extracted
            table = []
            for net in [net for net in ports + ["nw"] if net in totals]:
                other, farads = max(partners[net].items(), key=lambda pair: pair[1])
                table.append([f"``{net}``", f"{totals[net] * 1e15:.1f} fF",
                              f"{farads * 1e15:.1f} fF to ``{other}``"])
            table.append(["All wiring", f"{sum(totals.values()) / 2 * 1e15:.0f} fF", ""])
            text += list_table(f"Extracted wiring capacitance, {core.source}", ["Net", "Total", "Largest part"],
                               table)
        text += row_table(f"Rows of the drawn core, {core.source}", core_lines)
        return text

    # CONTROLLER

    def controller(self, run, lines):
        text = section("Controller")
        text += paragraph(
            "The controller (rtl/selftest.sv) has a self-checking bench around a model of the sink, window and "
            "regulator, a reset test in Icarus that fails on any unknown output, and goes through the kit's "
            "stock OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate.")
        text += single_table(f"Controller rows, {run.source}", self.lines_of(run, lines, LOGIC_BENCHES))
        flow = self.attempt(flow_figures, run)
        if flow:
            text += list_table(f"Routed controller (flow bench, routed netlist), {run.source}", ["Figure", "Value"],
                               [["Area", f"{flow['area_um2']:.0f} um2"], ["Cells", f"{flow['cells']:.0f}"]])
        return text

    # MODEL

    def model(self, run, lines):
        text = section("Model")
        text += paragraph(
            "The Verilog-A model of the regulator takes its parameters at each corner from block runs made in "
            "the same sign-off run, and is compared with the transistors on the undershoot of the 10 to 100 uA "
            "load step.")
        text += row_table(f"Model against transistors, {run.source}", self.lines_of(run, lines, MODEL_BENCHES))
        figures = self.attempt(model_figures, run) or {}
        for fitted, title in ((False, "Figures printed by the model bench"), (True, "Fitted parameters")):
            rows = [[f"``{name}``"] + [f"{values[corner]:.4g}" if corner in values else "" for corner in CORNERS]
                    for name, values in figures.items() if name.startswith("param_") == fitted]
            text += list_table(f"{title} (model), {run.source}", ["Name", "typ", "slow", "fast"], rows)
        name = self.plot("datasheet_step_model.png", plot_step_model, self.once("models", model_data, run))
        if name:
            text += figure_block(name, "Load step, model and transistors", (
                f"The 10 to 100 uA load step on the transistors (solid, {self.tags.get('step')}) and on the "
                f"model fitted at the same corner (dashed, model), from the model bench, {run.source}."))
        return text

    # UNMET

    def unmet(self, run, lines):
        text = section("Unmet rows and open items")
        unmet = [row for row in run.config.rows if any(not line.status.startswith("met") for line in lines[row.name])]
        if not unmet:
            text += paragraph(f"Every row of {run.label} is met.")
        for row in unmet:
            figures = []
            status = lines[row.name][0].status
            # A row that fails with no figure past its limit still gets every figure it has.
            anywhere = not any(line.missed_at for line in lines[row.name])
            for line in lines[row.name]:
                own = condition_words(distinct(line.condition, line.conditions))
                corners = list(line.cells) if anywhere else line.missed_at
                for corner in corners:
                    where = ", ".join([corner or "its one run"] + own)
                    figures.append(f"{number(line.cells[corner][0], row.shown_unit)} at {where}")
            tag = lines[row.name][0].tag
            sentence = (f"Row ``{row.name}`` ({parameter_text(row)}) is {status}, with "
                        f"{'; '.join(figures)} against {limit_text(row)} ({tag}).")
            text += paragraph(sentence + (f" {ROW_NOTES[row.name]}" if row.name in ROW_NOTES else ""))
        pending = self.root / PENDING
        items = [line.split(None, 1) for line in pending.read_text().splitlines() if line.strip()] \
            if pending.is_file() else []
        for key, *reason in items:
            if ":" not in key:
                text += paragraph(OPEN_ITEMS.get(key, f"Open item ``{key}``: {' '.join(reason)}."))
        return text

    # SUMMARY

    def summary(self, run, lines):
        text = section("Results")
        text += paragraph(f"The rows of {run.label} in short, each with its worst figure at each corner.")
        rows = []
        for row in run.config.rows:
            for line in lines[row.name]:
                if row.bench in LOGIC_BENCHES:
                    cells = [number(worst([value for value, _ in line.cells.values()], row), row.shown_unit), "", ""]
                else:
                    cells = [cell_text(line, corner) for corner in CORNERS]
                rows.append([line.name_text, limit_text(row)] + cells + [status_text(line)])
        text += list_table(f"Results, {run.source}", ["Row", "Limit", "typ", "slow", "fast", "Status"], rows)
        return text

    # OUTPUT

    def write(self, text):
        output = self.root / OUTPUT
        output.parent.mkdir(parents=True, exist_ok=True)
        for name, image in self.plots.items():
            (output.parent / name).write_bytes(image)
        output.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bunlo.datasheet",
                                     description=f"Write {OUTPUT} and its plots from the last sign-off runs.")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    datasheet = Datasheet(args.root)
    text = datasheet.build()
    if datasheet.problems or text is None:
        for problem in datasheet.problems:
            print(f"datasheet: {problem}", file=sys.stderr)
        print(f"datasheet: {len(datasheet.problems)} problems, so {OUTPUT} was not written", file=sys.stderr)
        return 1
    datasheet.write(text)
    print(f"datasheet: wrote {OUTPUT} and {len(datasheet.plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
