"""Datasheet generator"""
import argparse
import csv
import io
import json
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIGS = ("achbpdsm", "crossed", "resonator")
TYPICAL = "tt"
FS4_MHZ = 16.0
PNG_LIMIT = 100_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = ("met", "missed", "measured", "not measured")
TRIM_KEYS = ("code", "f0_27c_mhz", "f0_mhz", "f0_error_pct", "f0_untrimmed_pct", "q",
             "step_max_pct", "range_margin_pct")
SWEEP_COLUMNS = ("amp_dbfs", "sndr_db", "tone_dbfs")
TABLE27_COLUMNS = ("code", "f0_hz")

# Figures that come from neither a schematic nor an extraction
SOURCES = {"model": "model", "ddc": "RTL", "flow": "routed logic"}
FIGURE_SOURCES = {"typical.sndr_gap_db": "model against transistors"}

# How a row is measured, where its limit alone does not say, and the case it does not cover
ROW_NOTES = {
    "loop_delay": ("clk rise to the DAC's differential current within 2 % of a full-scale step, input 2 mV "
                   "past a threshold",
                   "A decision within 0.5 mV of a threshold at ss_cold settles later than 2.5 ns "
                   "(review-metastability-ss-cold)."),
}

# Pins of the top cell and the logic, checked against their sources
CELL_PINS = {
    "inp": ("input", "IF input, positive side, around vcm (full scale 0.8 V differential peak)"),
    "inn": ("input", "IF input, negative side"),
    "clk": ("input", "64 MHz sampling clock"),
    "t[7:0]": ("input", "capacitor-bank trim code, static, vddd logic levels (see Trim)"),
    "q[6:0]": ("output", "thermometer code, level = 2 popcount - 7, stable from t_r to T + t_r after clk rises"),
    "vcm": ("output", "input common-mode level for the driver"),
    "vdda": ("supply", "analog supply: resonator, bias, DAC sources (1.08 to 1.32 V)"),
    "vddd": ("supply", "digital supply: quantizer, latches, clocks, switch drivers (1.08 to 1.32 V)"),
    "vss": ("ground", "ground"),
}
LOGIC_PINS = {
    "clk": "modulator clock inverted, so that q[6:0] is registered mid-window",
    "rst_n": "asynchronous reset, active low",
    "therm": "q[6:0] of the modulator",
    "i_out": "I word, two's complement, 4 MS/s",
    "q_out": "Q word, two's complement, 4 MS/s",
    "out_valid": "high for one clock with each new I and Q word",
}


class DatasheetError(Exception):
    """An input that is missing, garbled or out of step with the configuration."""


@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    status: str = ""
    values: list = field(default_factory=list)
    item: dict = None
    source: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]


@dataclass
class Run:
    config: str
    folder: Path
    kind: str
    corners: dict
    rows: list
    report: dict


def number(text, where):
    """A finite float, or a DatasheetError that names the place."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def need_file(path):
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    return path


def fmt(value):
    if value is None:
        return "-"
    if isinstance(value, tuple):
        return f"{fmt(value[0])} to {fmt(value[1])}"
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell(text):
    return str(text).replace("|", r"\|")


# --- configuration

def read_config(root, name):
    """Rows, corners and kind of signoff/NAME.toml, with its includes (limits files first)."""
    seen = []

    def load(path):
        path = need_file(path)
        if path.resolve() in seen:
            return None
        seen.append(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        included = data.pop("include", [])
        parts = [load(root / other) for other in ([included] if isinstance(included, str) else included)]
        parts = [part for part in parts if part]
        ordered = [part for part in parts if part["limits"]] + [part for part in parts if not part["limits"]]
        return {"limits": path.name.endswith(".limits.toml") or any(part["limits"] for part in parts),
                "pieces": [piece for part in ordered for piece in part["pieces"]] + [data]}

    pieces = load(root / "signoff" / f"{name}.toml")["pieces"]
    kind = next((piece["kind"] for piece in pieces if "kind" in piece), None)
    if kind is None:
        raise DatasheetError(f"signoff/{name}.toml and its includes set no kind")
    corners = {}
    for piece in pieces:
        for corner in piece.get("corner", []):
            corners.setdefault(corner["name"], corner)
    rows = [Row(name, spec["name"], spec.get("figure", ""), spec.get("about", ""), spec.get("unit", ""),
                spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
            for piece in pieces for spec in piece.get("spec", [])]
    return kind, corners, rows


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{fmt(row.low)} to {fmt(row.high)}{unit}"
    elif row.low is not None:
        text = f">= {fmt(row.low)}{unit}"
    elif row.high is not None:
        text = f"<= {fmt(row.high)}{unit}"
    else:
        text = "printed"
    return text + ", stretch" * (row.stretch and text != "printed")


# --- sign-off outputs

def read_values(path):
    """values.csv as (row, where, value, unit, netlist) tuples."""
    text = need_file(path).read_text()
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}, line {number_}: cannot read {','.join(line)!r}")
        found.append((line[0], line[1], number(line[2], f"{path}, line {number_}"), line[3], line[4]))
    return found


def read_table(path):
    """table.md as lists of its eight cells, in row order."""
    lines = need_file(path).read_text().splitlines()

    def cells(line, number_):
        parts = re.split(r"(?<!\\)\|", line.strip())
        if len(parts) != len(TABLE_HEADER) + 2 or parts[0] or parts[-1]:
            raise DatasheetError(f"{path}, line {number_}: cannot read {line!r}")
        return [part.strip() for part in parts[1:-1]]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_HEADER or set(lines[1]) - set("|-"):
        raise DatasheetError(f"{path}: the header is not that of signoff's table")
    return [cells(line, number_) for number_, line in enumerate(lines[2:], start=3)]


def read_report(path, name):
    try:
        report = json.loads(need_file(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "not_run"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    if report["name"] != name:
        raise DatasheetError(f"{path}: the run is of {report['name']!r}, not {name!r}")
    if report["verdict"] == "PARTIAL" or "spec" in report["not_run"]:
        raise DatasheetError(f"{path}: a partial run (--only); the datasheet takes whole runs")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    for check, result in report["checks"].items():
        if not isinstance(result, dict) or "status" not in result or not isinstance(result.get("items"), list):
            raise DatasheetError(f"{path}: check {check} has no status or items")
    return report


def parse_where(where):
    """(corner, conditions, sample, statistic) of a values.csv place; a drawn cell's area is
    placed at its bounding box, which stands in for the corner."""
    if re.fullmatch(r"the bounding box of \w+", where):
        return where, "", None, None
    match = re.fullmatch(r"(\w[\w.+-]*)((?: \S+=\S+)*)(?:, (\S+) of (\d+) samples| sample (\d+))?", where)
    if not match:
        raise DatasheetError(f"cannot read the place {where!r}")
    return match[1], match[2].strip(), int(match[5]) if match[5] else None, match[3]


def state_of(status, path):
    base = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if base not in STATUSES:
        raise DatasheetError(f"{path}: cannot read the status {status!r}")
    return base


def read_run(root, folder, name):
    """One configuration's run: its rows with their values, status and report item."""
    kind, corners, rows = read_config(root, name)
    report = read_report(folder / "report.json", name)
    table_path, values_path = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    table, values = read_table(table_path), read_values(values_path)
    if len(table) != len(rows):
        raise DatasheetError(f"{table_path} has {len(table)} rows, signoff/{name}.toml {len(rows)}: not the same configuration")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    by_name = {row.name: row for row in rows}
    for row, line in zip(rows, table):
        if line[0] != cell(row.about or row.name):
            raise DatasheetError(f"{table_path}: row {row.name} of signoff/{name}.toml is not where it should be ({line[0][:60]!r})")
        row.status = state_of(line[7], table_path)
        if not row.stretch:
            row.item = items.get(row.name)
            if row.item is None:
                raise DatasheetError(f"{folder / 'report.json'}: no item for row {row.name}")
            # A drawn configuration fails a row met only on a schematic, for want of its layout.
            unjudged = kind == "analog" and "on the schematic" in line[7]
            if not unjudged and (row.item["status"] == "pass") != (row.status == "met"):
                raise DatasheetError(f"{folder}: report.json says {row.item['status']} and table.md {row.status} for row {row.name}")
    for entry in values:
        if entry[0] not in by_name:
            raise DatasheetError(f"{values_path}: row {entry[0]} is not in signoff/{name}.toml")
        parse_where(entry[1])
        by_name[entry[0]].values.append((entry[2], entry[1], entry[4]))
    for row, line in zip(rows, table):
        if bool(row.values) != bool(line[5]):
            raise DatasheetError(f"{folder}: values.csv and table.md disagree on whether row {row.name} was measured")
        if row.values:
            least, greatest = min(v for v, _, _ in row.values), max(v for v, _, _ in row.values)
            if not (math.isclose(least, number(line[5], table_path), rel_tol=1e-4, abs_tol=1e-12)
                    and math.isclose(greatest, number(line[6], table_path), rel_tol=1e-4, abs_tol=1e-12)):
                raise DatasheetError(f"{folder}: values.csv and table.md disagree on row {row.name}")
        row.source = source_of(folder, row)
    return Run(name, folder, kind, corners, rows, report)


def point_folder(run_folder, bench, where):
    return run_folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def source_of(folder, row):
    """Whether a row's figure comes from the model, a schematic or an extracted layout."""
    if not row.values:
        return "-"
    if row.figure.endswith(".area_um2"):
        return "layout"
    if row.figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[row.figure]
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    netlists = {netlist for _, _, netlist in row.values}
    if len(netlists) != 1 or not netlists <= {"schematic", "configured", "layout"}:
        raise DatasheetError(f"{folder}: row {row.name} has the netlists {sorted(netlists)}")
    extracted = set()
    points = sorted((folder / "spec" / row.bench).glob("*/cells.spice"))
    if not points:
        raise DatasheetError(f"missing file {folder / 'spec' / row.bench}/*/cells.spice")
    for path in points:
        extracted |= set(re.findall(r"(?m)^\* (\w+), extracted by ", path.read_text()))
    if netlists != {"schematic"}:
        return "extracted layout"
    return f"extracted {', '.join(sorted(extracted))} + schematics" if extracted else "schematic"


# --- bench run folders

def printed(folder):
    """{name: [numbers]} of the `name = number` lines of a run's log."""
    for log in ("command.log", "run.log"):
        if (folder / log).is_file():
            found = {}
            for name, text in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", (folder / log).read_text()):
                try:
                    found.setdefault(name, []).append(float(text))
                except ValueError:
                    continue
            return found
    raise DatasheetError(f"missing file {folder}/command.log (or run.log)")


def figure(found, name, folder, optional=False):
    values = set(found.get(name, []))
    if not values:
        if optional:
            return None
        raise DatasheetError(f"{folder}: no line '{name} = number'")
    if len(values) > 1:
        raise DatasheetError(f"{folder}: {name} is printed with {len(values)} values")
    value = values.pop()
    if not math.isfinite(value):
        raise DatasheetError(f"{folder}: {name} is not finite")
    return value


def read_columns(path, columns, least=2):
    """A whitespace table with these columns ('#' lines are comments)."""
    rows = []
    for number_, line in enumerate(need_file(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        if len(parts) != len(columns):
            raise DatasheetError(f"{path}, line {number_}: {len(parts)} columns, not {len(columns)} ({' '.join(columns)})")
        rows.append([number(part, f"{path}, line {number_}") for part in parts])
    if len(rows) < least:
        raise DatasheetError(f"{path}: {len(rows)} lines of data, fewer than {least}")
    return rows


def bench_source(run, bench):
    return next((row.source for row in run.rows if row.bench == bench and row.values), "-")


def bench_corners(run, bench):
    """The corners (config order) at which any row of this bench has a nominal value."""
    wanted = set()
    for row in run.rows:
        if row.bench == bench:
            for _, where, _ in row.values:
                corner, conditions, sample, statistic = parse_where(where)
                if not conditions and sample is None and statistic is None:
                    wanted.add(corner)
    return [name for name in run.corners if name in wanted]


# --- summaries

def summarize(values, typical=TYPICAL):
    """min, typ and max of (value, where) pairs, each as (value, place); typ at the typical corner.

    typ is the nominal value at the typical corner, or the range of several printed there, or the
    row's statistic of its samples, or else the mean of its samples; None where there is none.
    """
    if not values:
        return None, None, None
    low = min(values, key=lambda pair: pair[0])
    high = max(values, key=lambda pair: pair[0])
    nominal, stats, samples = [], [], []
    for value, where in values:
        corner, conditions, sample, statistic = parse_where(where)
        if corner == typical and not conditions:
            (stats if statistic else samples if sample is not None else nominal).append((value, where))
    chosen = nominal or stats
    if len(chosen) == 1:
        typ = (chosen[0][0], place(chosen[0][1]))
    elif chosen:
        numbers = [value for value, _ in chosen]
        typ = ((min(numbers), max(numbers)), f"{place(chosen[0][1])}, {len(numbers)} values")
    elif samples:
        typ = (statistics.fmean(value for value, _ in samples), f"{typical}, mean of {len(samples)} samples")
    else:
        typ = None
    return (low[0], place(low[1])), typ, (high[0], place(high[1]))


def place(where):
    corner, conditions, sample, statistic = parse_where(where)
    if statistic:
        return where
    return " ".join(part for part in (corner, conditions, f"sample {sample}" if sample else "") if part)


def state(row):
    if row.stretch:
        return {"measured": "printed", "not measured": "stretch, not measured"}.get(row.status, f"stretch, {row.status}")
    words = {"pass": "met", "fail": "missed" if row.values else "not measured", "error": "could not run"}[row.item["status"]]
    return words + ", pending" * ("pending" in row.item)


# --- pending list

def read_pending(root):
    path = need_file(root / "signoff" / "pending")
    entries = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_key(entries, config, check, item):
    for key in entries:
        parts = key.split(":", 2)
        if len(parts) == 3 and matches(parts[0], config) and parts[1] == check and matches(parts[2], item):
            return key
    raise DatasheetError(f"report.json of {config} marks {check}:{item} pending, and signoff/pending has no key for it")


# --- plots

def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")
    print(f"datasheet: wrote {path} ({size // 1024} kB)", flush=True)


def plot_sweeps(sweeps, run_name, path):
    fig, axis = plt.subplots(figsize=(6.0, 3.8))
    for corner, data in sweeps.items():
        axis.plot([r[0] for r in data], [r[1] for r in data], marker=".", label=corner)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 15-17 MHz (dB)")
    axis.set_title(f"SNDR against input level, model, run {run_name}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, path)


def plot_tables(tables, run_name, path):
    fig, axis = plt.subplots(figsize=(6.0, 3.8))
    for label, (data, code) in tables.items():
        line, = axis.plot([r[0] for r in data], [r[1] / 1e6 for r in data], label=label)
        chosen = [r for r in data if r[0] == code]
        if chosen:
            axis.plot([code], [chosen[0][1] / 1e6], "o", color=line.get_color())
    axis.axhline(FS4_MHZ, color="k", lw=0.8, ls="--")
    axis.set_xlabel("bank code t[7:0]")
    axis.set_ylabel("f0 at 27 C, 1.2 V (MHz)")
    axis.set_title(f"Resonator centre against code (dot: the trim code), run {run_name}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, path)


# --- project files

def readme_parts(root):
    text = need_file(root / "README.md").read_text()
    intro = re.search(r"(?m)\A#[^\n]*\n+((?:[^\n#][^\n]*\n)+)", text)
    diagram = re.search(r"(?ms)^## Block diagram\s*\n+```[^\n]*\n(.*?)^```", text)
    if not intro:
        raise DatasheetError(f"{root / 'README.md'}: no opening paragraph under the title")
    if not diagram:
        raise DatasheetError(f"{root / 'README.md'}: no code block under '## Block diagram'")
    return " ".join(intro[1].split()), diagram[1].rstrip("\n")


def cell_pins(root):
    path = need_file(root / "cells" / "bpdsm.sp")
    match = re.search(r"(?im)^\.subckt\s+bpdsm\s+([^\n]+)", path.read_text())
    if not match:
        raise DatasheetError(f"{path}: no .subckt bpdsm line")
    groups = []
    for port in match[1].split():
        bus = re.fullmatch(r"([a-z]+)(\d+)", port)
        if bus and groups and groups[-1][0] == bus[1] and groups[-1][2] == int(bus[2]) + 1:
            groups[-1][2] = int(bus[2])
        else:
            groups.append([bus[1], int(bus[2]), int(bus[2])] if bus else [port, None, None])
    names = [name if high is None else f"{name}[{high}:{low}]" for name, high, low in groups]
    if sorted(names) != sorted(CELL_PINS):
        raise DatasheetError(f"{path}: ports {' '.join(names)}, and dsm/datasheet.py describes {' '.join(CELL_PINS)}")
    return [(name, *CELL_PINS[name]) for name in names]


def logic_pins(root):
    path = need_file(root / "rtl" / "ddc.sv")
    header = re.search(r"(?s)\bmodule\s+ddc\s*\((.*?)\);", path.read_text())
    if not header:
        raise DatasheetError(f"{path}: no module ddc header")
    found = []
    for line in header[1].split(","):
        match = re.fullmatch(r"\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(signed\s+)?(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*", line)
        if not match:
            raise DatasheetError(f"{path}: cannot read the port {line.strip()!r}")
        width = int(match[4]) - int(match[5]) + 1 if match[3] else 1
        found.append((match[6], match[1], width, bool(match[2])))
    if sorted(name for name, *_ in found) != sorted(LOGIC_PINS):
        raise DatasheetError(f"{path}: ports {' '.join(name for name, *_ in found)}, and dsm/datasheet.py describes {' '.join(LOGIC_PINS)}")
    return [(name, direction, width, signed, LOGIC_PINS[name]) for name, direction, width, signed in found]


def process_text(corner):
    parts = [corner.get("process", "tt")]
    passives = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
    if passives and len(set(passives.values())) == 1:
        parts.append(next(iter(passives.values())))
    else:
        parts += [f"{key} {value}" for key, value in passives.items()]
    return ", ".join(parts)


# --- the document

def link(out, target):
    return os.path.relpath(target, out.parent).replace(os.sep, "/")


def first(pair):
    return None if pair is None else pair[0]


def powerup_note(run, row):
    """Beside whole_circuit: bench typical starts the circuit from a supply ramp and records from
    start_us; the output is valid from there at the corners where the row is met."""
    starts, ramps, met, at_tt = set(), set(), [], None
    for value, where, _ in row.values:
        corner, conditions, sample, statistic = parse_where(where)
        if conditions or sample is not None or statistic is not None:
            continue
        folder = point_folder(run.folder, "typical", corner)
        found = printed(folder)
        starts.add(figure(found, "start_us", folder))
        ramps.add(figure(found, "ramp_ns", folder))
        if row.low is None or value >= row.low:
            met.append(corner)
        if corner == TYPICAL:
            at_tt = value
    if len(starts) != 1 or len(ramps) != 1:
        raise DatasheetError(f"{run.folder}: bench typical's start_us and ramp_ns differ over the corners")
    start, ramp = fmt(starts.pop()), fmt(ramps.pop())
    where = (", ".join(met[:-1]) + " and " + met[-1]) if len(met) > 1 else met[0] if met else "no corner"
    tt = f" (the record from {start} us gives {fmt(at_tt)} dB at tt)" if at_tt is not None else ""
    return f"after a {ramp} ns supply ramp the output is valid from {start} us at {where}{tt}"


def results_section(runs, run_name, pending):
    """The results table, and the open rows with their keys in signoff/pending."""
    lines = ["## Results", "",
             "Each row gives its least and greatest value over the corners and mismatch samples at which the "
             "sign-off ran it, with the place of each. Typical (typ) is the value at tt. For a row judged on "
             "mismatch samples alone it is their mean (or the row's statistic), and where a bench prints "
             "several values at tt (a figure at three codes) it is their range. The column \"from\" says "
             "whether a figure comes from the model, a schematic or an extracted layout. A bench on the "
             "drawn resonator's extraction with the other blocks' schematics reads \"extracted resonator + "
             "schematics\".", "",
             "| row (limit) | min | typ | max | unit | min / max at | from | run | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    open_rows = []
    for name, run in runs.items():
        for row in run.rows:
            low, typ, high = summarize([(value, where) for value, where, _ in row.values])
            at = "-" if low is None else low[1] if low[1] == high[1] else f"{low[1]} / {high[1]}"
            condition, case = ROW_NOTES.get(row.name, ("", ""))
            if row.name == "whole_circuit" and row.values:
                condition = powerup_note(run, row)
            label = limit_text(row) + (f", {condition}" if condition else "")
            status = state(row) + (f". {case}" if case else "")
            lines.append(f"| {row.name} ({cell(label)}) | {fmt(first(low))} | {fmt(first(typ))} | "
                         f"{fmt(first(high))} | {row.unit or '-'} | {cell(at)} | {row.source} | {run_name} {name} | "
                         f"{cell(status)} |")
            if row.item and "pending" in row.item:
                key = pending_key(pending, name, "spec", row.name)
                open_rows.append((key, state(row), pending[key]))
        for check, result in run.report["checks"].items():
            for item in result["items"]:
                if check != "spec" and "pending" in item:
                    key = pending_key(pending, name, check, item["name"])
                    open_rows.append((key, item["status"], pending[key]))
    return lines + [""], open_rows


def trim_section(run, run_name, plots):
    lines = ["## Trim", ""]
    corners = bench_corners(run, "trim")
    if not corners:
        return lines + ["Bench trim gave no figure in this run (see \"Open rows\").", ""]
    lines += ["You set the bank code t[7:0] from this table for the process of your die. The code is picked "
              "from the resonator's AC sweep over all codes at 27 C and 1.2 V on that process (bench trim). "
              "The figures after trim are at the corner's own supply and temperature, and the untrimmed "
              "error, that of the middle code (128), stands beside them. Bench trim runs on the "
              f"{bench_source(run, 'trim')}.", "",
              "| corner | process | code | f0 at 27 C, 1.2 V (MHz) | f0 at the corner (MHz) | error after trim (%) | "
              "untrimmed error (%) | Q | largest step (% of fs/4) | range margin (%) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    groups = []
    for corner in corners:
        folder = point_folder(run.folder, "trim", corner)
        found = printed(folder)
        got = {key: figure(found, key, folder) for key in TRIM_KEYS}
        process = process_text(run.corners[corner])
        lines.append(f"| {corner} | {process} | {fmt(got['code'])} | {got['f0_27c_mhz']:.4f} | {got['f0_mhz']:.4f} | "
                     f"{fmt(got['f0_error_pct'])} | {got['f0_untrimmed_pct']:+.2f} | {fmt(got['q'])} | "
                     f"{fmt(got['step_max_pct'])} | {fmt(got['range_margin_pct'])} |")
        data = read_columns(folder / "table27.txt", TABLE27_COLUMNS)
        if got["code"] not in [code for code, _ in data]:
            raise DatasheetError(f"{folder / 'table27.txt'}: no line for the trim code {fmt(got['code'])}")

        # one curve for each process, naming every corner that shares it
        same = [group for group in groups if group[1] == process and group[2] == data]
        if same:
            same[0][0].append(corner)
        else:
            groups.append([[corner], process, data, got["code"]])
    tables = {", ".join(names) + f" ({process})" * ([process] != names): (data, code)
              for names, process, data, code in groups}
    plots.append((plot_tables, tables, "datasheet_trim.png"))
    return lines + ["", f"![resonator centre against bank code, run {run_name}](datasheet_trim.png)", ""]


def power_section(run):
    lines = ["## Power", ""]
    corners = bench_corners(run, "typical")
    if not corners:
        return lines + ["Bench typical gave no figure in this run (see \"Open rows\").", ""]
    ota_corners = bench_corners(run, "ota_ac")
    rows, split = [], False
    for corner in corners:
        folder = point_folder(run.folder, "typical", corner)
        found = printed(folder)
        total = figure(found, "power_mw", folder)
        vdda, vddd = figure(found, "power_vdda_mw", folder, True), figure(found, "power_vddd_mw", folder, True)
        split |= vdda is not None or vddd is not None
        ota = None
        if corner in ota_corners:
            ota_folder = point_folder(run.folder, "ota_ac", corner)
            ota = figure(printed(ota_folder), "ota_power_mw", ota_folder, True)
        rows.append(f"| {corner} | {fmt(total)} | {fmt(vdda)} | {fmt(vddd)} | {fmt(ota)} |")
    return lines + [
        "Power is the supply power of the whole modulator on transistors while it converts a -6 dBFS tone "
        f"(bench typical, {bench_source(run, 'typical')}). The row power holds it at tt. The OTA's share is "
        f"that of bench ota_ac ({bench_source(run, 'ota_ac')}), the OTA on its own supply with the resonator's "
        "load." + ("" if split else " Bench typical prints no split between vdda and vddd in this run."), "",
        "| corner | total (mW) | vdda (mW) | vddd (mW) | OTA (mW) |", "|---|---|---|---|---|", *rows, ""]


def model_sections(run, run_name, plots, root, out, layout):
    """Full scale per corner, then the curves: SNDR against level, spectra, layout."""
    lines = ["## Full scale", ""]
    corners = bench_corners(run, "model")
    sweeps = {}
    if corners:
        lines += ["Full scale, 7 k_p I_u R_in, is set by the DAC's unit current and R_in. The model takes it from "
                  "each corner's block simulations (model.full_scale_v).", "",
                  "| corner | full scale (V, differential peak) |", "|---|---|"]
        for corner in corners:
            folder = point_folder(run.folder, "model", corner)
            lines.append(f"| {corner} | {figure(printed(folder), 'full_scale_v', folder):.4f} |")
            sweeps[corner] = read_columns(folder / "sweep.txt", SWEEP_COLUMNS)
        lines.append("")
    else:
        lines += ["The model gave no figure in this run (see \"Open rows\").", ""]
    lines += ["## Curves", ""]
    if sweeps:
        plots.append((plot_sweeps, sweeps, "datasheet_sndr.png"))
        lines += [f"![SNDR against input level, model, run {run_name}](datasheet_sndr.png)", ""]
    for spectrum in sorted((root / "docs").glob("spectrum_*.png")):
        lines += [f"![{spectrum.stem.replace('_', ' ')}]({link(out, spectrum)})", ""]
    return lines + [f"![layout of the resonator core]({link(out, layout)})", ""]


def pins_section(root):
    pins, logic = cell_pins(root), logic_pins(root)
    lines = ["## Pins", "", "The top cell (cells/bpdsm.sp):", "", "| pin | direction | description |", "|---|---|---|"]
    lines += [f"| {name} | {direction} | {cell(text)} |" for name, direction, text in pins]
    lines += ["", "The logic (rtl/ddc.sv), an fs/4 down-converter and decimate-by-16 CIC filter:", "",
              "| port | direction | width | description |", "|---|---|---|---|"]
    lines += [f"| {name} | {direction} | {width}{' signed' * signed} | {cell(text)} |"
              for name, direction, width, signed, text in logic]
    return lines + [""]


def open_section(open_rows, pending):
    lines = ["## Open rows", ""]
    if open_rows:
        lines += ["| key in signoff/pending | state | reason |", "|---|---|---|"]
        lines += [f"| {key} | {words} | {cell(reason)} |" for key, words, reason in open_rows]
    else:
        lines.append("No row of this run stands in signoff/pending.")
    others = [key for key in pending if ":" not in key]
    if others:
        lines += ["", "Parts and findings open in signoff/pending: " + ", ".join(f"`{key}`" for key in others) + "."]
    return lines + [""]


def runs_section(runs, run_name):
    lines = ["## Sign-off runs", "",
             f"You reproduce run {run_name} with `make test`, which runs `signoff run` on each configuration.", "",
             "| configuration | verdict | passed | open | failed | not applicable |", "|---|---|---|---|---|---|"]
    for name, run in runs.items():
        states = {}
        for check, result in run.report["checks"].items():
            states.setdefault(result["status"], []).append(check)
        words = [", ".join(states.get(key, []) + states.get("error", []) * (key == "fail")) or "-"
                 for key in ("pass", "open", "fail", "n/a")]
        lines.append(f"| signoff/{name}.toml | {run.report['verdict']} | " + " | ".join(words) + " |")
    return lines + [""]


def build(root, signoff_dir, run_name, out):
    """Read the three runs, write the plots beside out, return the document."""
    root, signoff_dir, out = Path(root), Path(signoff_dir), Path(out)
    runs = {}
    for name in CONFIGS:
        print(f"datasheet: reading {signoff_dir / name}", flush=True)
        runs[name] = read_run(root, signoff_dir / name, name)
    pending = read_pending(root)
    intro, diagram = readme_parts(root)
    layout = need_file(root / "docs" / "layout_resonator.png")
    verdicts = ", ".join(f"signoff/{name}.toml SIGNOFF {run.report['verdict']}" for name, run in runs.items())

    # sections in the order of a datasheet
    plots = []
    lines = [f"<!-- Generated by dsm/datasheet.py from run {run_name}; do not edit by hand (make datasheet). -->",
             "# achbpdsm datasheet", "", intro, "",
             f"Every figure here is from run {run_name}, the sign-off of the three configurations ({verdicts}). "
             "Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in "
             "signoff/pending, whose reasons are under \"Open rows\".", "",
             "## Block diagram", "", "```", diagram, "```", ""]
    results, open_rows = results_section(runs, run_name, pending)
    lines += results
    lines += pins_section(root)
    lines += trim_section(runs["achbpdsm"], run_name, plots)
    lines += power_section(runs["achbpdsm"])
    lines += model_sections(runs["achbpdsm"], run_name, plots, root, out, layout)
    lines += open_section(open_rows, pending)
    lines += runs_section(runs, run_name)

    # plots, once every input has been read
    out.parent.mkdir(parents=True, exist_ok=True)
    for plot, data, name in plots:
        plot(data, run_name, out.parent / name)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("--run", required=True, help="name of the run, printed in the datasheet")
    parser.add_argument("--out", required=True, help="the datasheet (Markdown); the plots go beside it")
    parser.add_argument("--signoff-dir", help="folder of the runs (default ROOT/build/signoff)")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    out = Path(args.out)
    try:
        text = build(root, Path(args.signoff_dir) if args.signoff_dir else root / "build" / "signoff", args.run, out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
