"""Datasheet from a sign-off run."""

import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure as Plot
from matplotlib.ticker import NullFormatter

from rampart import post
from rampart.tables import MeasurementError, log_figures

ROOT = Path(__file__).resolve().parents[1]
MAIN, CROSSINGS, CORE = "rampart", "rampart_crossings", "lna_core"
TYPICAL = "tt"
BLOCK_BENCHES = ("ladder", "follower", "bias")
MODEL_NAMES = ("error_db", "gain_1g_db", *(f"model_gain_1g_sel{k}_db" for k in post.SETTINGS),
               "model_gain_min_db", "model_s11_worst_db", "model_nf_1g_db", "model_p1db_dbm")
MODEL_LOGS = ("run.log", "command.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PNG_LIMIT = 100_000
DPI = 90
AGREEMENT = 1e-3
TICKS_GHZ = (0.05, 0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 10)

STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed): (.*)$")
NOT_RUN_NOTE = re.compile(r"^not run, as no row uses them: (.*)$")
MARKER = re.compile(r"\{\{(\w+)\}\}")

DECIMALS = {"dB": 2, "dBm": 2, "deg": 1, "us": 2, "mW": 2, "V": 3, "fF": 0, "um2": 0, "": 2}

LABELS = {
    "function_typical": "Gain of a 1 GHz tone in transient, sel0, tt alone",
    "function": "Gain of a 1 GHz tone in transient, sel0",
    "gain_max": "Least gain, 75 MHz to 2.5 GHz, sel0",
    "gain_max_stretch": "Least gain, 75 MHz to 2.5 GHz, sel0, stretch row",
    "s11": "Worst S11 of either side, 75 MHz to 2.5 GHz, every setting",
    "nf": "Worst noise figure, 0.3 to 2.5 GHz, sel0",
    "steps": "Worst error of the four 6 dB steps, 75 MHz to 2.5 GHz",
    "steps_mismatch": "Worst step error, {samples} mismatch samples at tt",
    "p1db": "Input P1dB, 1 GHz, sel0",
    "iip3": "IIP3, two tones near 1 GHz, sel0, stretch row",
    "power": "Supply power",
    "pm_feedback": "Phase margin of the feedback loop, inputs open, every setting",
    "pm_cm": "Phase margin of the common-mode loop, every setting",
    "kfactor": "Least Rollett K, 10 MHz to 10 GHz, every setting",
    "startup": "Common-mode settling after the supply ramp",
    "model_gain": "Model against transistors, gain at 1 GHz, sel0",
    "core_s11": "Worst S11 of the core alone, bias as schematic",
    "dr11_pin_capacitance": "Input capacitance of a pin at 2.5 GHz",
}


class DatasheetError(MeasurementError):
    """The run or the template cannot make a datasheet."""


@dataclass
class Figure:
    label: str
    name: str
    unit: str
    tag: str
    values: dict
    limit: str = ""
    status: str = ""
    worst: str = ""


@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    config: dict
    values: dict
    units: dict
    date: str
    corners: list
    statuses: dict = field(default_factory=dict)
    used: set = field(default_factory=set)

    def spec(self, name):
        for row in self.config["spec"]:
            if row["name"] == name:
                return row
        raise DatasheetError(f"{self.name}: the configuration has no row {name}")

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder")
        return folder


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def read_values(path):
    """Values by row and place, and units by row, from spec/values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values, units = {}, {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' of {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value of {row} is {text}")
        if where in values.get(row, {}):
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
        values.setdefault(row, {})[where] = value
        units[row] = unit
    return values, units


def read_config(configs, name):
    """Rows, corners and cells of a configuration with its includes."""
    merged = {"spec": [], "corner": [], "cell": [], "library": {}}

    def load(path):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(configs.parent / include)
        for key in ("spec", "corner", "cell"):
            merged[key] += data.get(key, [])
        merged["library"].update(data.get("library", {}))

    load(configs / f"{name}.toml")
    return merged


def read_pending(path):
    """Reasons by key from the list of open items."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    reasons = {}
    for line in path.read_text().splitlines():
        parts = line.split(None, 1)
        if parts and not parts[0].startswith("#"):
            reasons[parts[0]] = parts[1].strip() if len(parts) > 1 else ""
    return reasons


def read_model_log(folder):
    """The model bench's figures at one corner."""
    logs = [folder / name for name in MODEL_LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder / MODEL_LOGS[0]}: no such file, so the model's figures are missing "
                             "(--allow-missing-model writes the datasheet without them)")
    try:
        return log_figures(logs[0], MODEL_NAMES)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def report_date(report, path):
    if "date" in report:
        return str(report["date"])
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse --short HEAD failed in {ROOT} ({error})") from None
    return done.stdout.strip()


def judge(run):
    """Status of every row of the configuration, as the report gives it."""
    # collect the items and the stretch notes
    spec = run.report["checks"]["spec"]
    items = {item.get("name"): item for item in spec.get("items", [])}
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.group(2)
    # judge every row of the configuration
    statuses = {}
    for row in run.config["spec"]:
        name = row["name"]
        if row.get("stretch"):
            if name not in stretch:
                raise DatasheetError(f"{run.folder / 'report.json'}: no note on the stretch row {name}")
            statuses[name] = f"stretch, {stretch[name]}"
        elif name in items:
            statuses[name] = "met" if items[name].get("status") == "pass" else "unmet"
        else:
            raise DatasheetError(f"{run.folder / 'report.json'}: the spec check has no item {name}")
        if statuses[name] in ("met", "stretch, met", "stretch, missed") and not run.values.get(name):
            raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: no value of {name}")
    # refuse values of rows that the configuration lacks
    strays = [row for row in run.values if row not in statuses]
    if strays:
        raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: rows that the configuration does not hold: {', '.join(strays)}")
    return statuses


def load_run(signoff_dir, configs, name):
    folder = signoff_dir / name
    print(f"reading {folder}")
    report = read_report(folder)
    if report["name"] != name:
        raise DatasheetError(f"{folder / 'report.json'}: the report is of {report['name']}, not {name}")
    config = read_config(configs, name)
    values, units = read_values(folder / "spec" / "values.csv")
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise DatasheetError(f"{configs / (name + '.toml')}: no corner")
    run = Run(name, folder, report, config, values, units, report_date(report, folder / "report.json"), corners)
    run.statuses = judge(run)

    # check that the run read the drawn core
    for path in drawn_views(run):
        if path not in report["inputs"]:
            raise DatasheetError(f"{folder / 'report.json'}: the run did not read {path}")
    return run


def drawn_views(run):
    """Extracted netlists or layouts that a configuration simulates."""
    views = [cell["extracted"] for cell in run.config["cell"] if cell.get("extracted")]
    if run.config["library"].get("layout"):
        views.append(run.config["library"]["layout"])
    return views


def tag(run, row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in BLOCK_BENCHES or not drawn_views(run):
        return "schematic"
    return "extracted"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return ""


def worst_place(row, values):
    if not values:
        return ""
    if "min" in row:
        return min(values, key=values.get)
    if "max" in row:
        return max(values, key=values.get)
    return ""


def outside(row, values):
    return [place for place, value in values.items()
            if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])]


def row_figure(run, name):
    row = run.spec(name)
    run.used.add(name)
    values = run.values.get(name, {})
    unit = run.units.get(name, row.get("unit", ""))
    label = LABELS.get(name, row.get("about", name)).format(samples=row.get("samples", ""))
    return Figure(label, name, unit, tag(run, row), values, limit_text(row), run.statuses[name], worst_place(row, values))


def span(values, typical=TYPICAL):
    """Least, typical and greatest of values by place; the typical is the value at tt."""
    if not values:
        return None, None, None
    if list(values) == [typical]:
        return None, values[typical], None
    return min(values.values()), values.get(typical), max(values.values())


def number(value, unit):
    if value is None:
        return ""
    return f"{value:,.{DECIMALS.get(unit, 3)}f}"


def quantity(value, unit):
    return f"{number(value, unit)} {unit}".rstrip()


def corner_table(figures):
    lines = ["| Figure | Min | Typ | Max | Unit | Limit | Worst at | Tag | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        least, typ, greatest = span(figure.values)
        status = figure.status if figure.values or not figure.status else f"{figure.status}, not measured"
        cells = [f"{figure.label} (`{figure.name}`)", number(least, figure.unit), number(typ, figure.unit),
                 number(greatest, figure.unit), figure.unit, figure.limit, figure.worst, figure.tag, status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def crossing_table(figures):
    lines = ["| Figure | Min | Max | Unit | Limit | Worst at | Tag | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        values = figure.values
        least = min(values.values()) if values else None
        greatest = max(values.values()) if values else None
        cells = [f"{figure.label} (`{figure.name}`)", number(least, figure.unit), number(greatest, figure.unit),
                 figure.unit, figure.limit, figure.worst, figure.tag, figure.status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corners_table(run):
    lines = ["| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |", "|---|---|---|---|---|"]
    for corner in run.config["corner"]:
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    return "\n".join(lines)


def table_figures(run, corners):
    """Per-setting figures and curves from the AC and noise tables, checked against the report."""
    figures, curves = {}, {}
    for corner in corners:
        ac_folder, noise_folder = run.bench("ac", corner), run.bench("noise", corner)
        found = {**post.ac(ac_folder), **post.noise(noise_folder)}
        for name, row in (("gain_max_db", "gain_max"), ("s11_worst_db", "s11"), ("nf_max_db", "nf")):
            reported = run.values.get(row, {}).get(corner)
            if reported is None or abs(found[name] - reported) > AGREEMENT:
                raise DatasheetError(f"{run.name} at {corner}: the AC and noise tables give {name} = {found[name]:.4f}, "
                                     f"but values.csv gives {row} = {reported}")
        freq, nf = post.noise_curve(noise_folder, 0)
        found["nf_1g_db"] = float(np.interp(np.log(1e9), np.log(freq), nf))
        figures[corner] = found
        curves[corner] = {"ac": [post.ac_curves(ac_folder, setting) for setting in post.SETTINGS], "nf": (freq, nf)}
    return figures, curves


def by_corner(table, name):
    return {corner: figures[name] for corner, figures in table.items()}


def model_figure(models, name, label, unit):
    return Figure(label, name, unit, "model", by_corner(models, name))


def sections(runs, tables, models):
    main, crossings, core = runs[MAIN], runs[CROSSINGS], runs[CORE]
    blocks = {}

    whole = "extracted" if drawn_views(main) else "schematic"

    def derived(name, label, unit):
        return Figure(label, name, unit, whole, by_corner(tables, name))

    # tabulate the gain
    gain = [row_figure(main, "gain_max")]
    if models:
        gain.append(model_figure(models, "model_gain_min_db", "Least gain, 75 MHz to 2.5 GHz, sel0", "dB"))
    gain.append(row_figure(main, "gain_max_stretch"))
    for setting in post.SETTINGS:
        name = f"gain_1g_sel{setting}_db"
        gain.append(derived(name, f"Gain at 1 GHz, sel{setting}", "dB"))
        if models:
            gain.append(model_figure(models, f"model_{name}", f"Gain at 1 GHz, sel{setting}", "dB"))
    if models:
        gain.append(Figure("Gain at 1 GHz, sel0, in the model's testbench", "gain_1g_db", "dB", whole,
                           by_corner(models, "gain_1g_db")))
    model_row = row_figure(main, "model_gain")
    if models:
        for corner, value in model_row.values.items():
            if abs(models[corner]["error_db"] - value) > AGREEMENT:
                raise DatasheetError(f"model at {corner}: error_db = {models[corner]['error_db']} in the log and "
                                     f"{value} in values.csv")
    gain += [model_row, row_figure(main, "function"), row_figure(main, "function_typical"),
             row_figure(main, "steps"), row_figure(main, "steps_mismatch")]
    blocks["gain_table"] = corner_table(gain)

    # tabulate the noise figure
    noise = [row_figure(main, "nf"), derived("nf_1g_db", "Noise figure at 1 GHz, sel0", "dB")]
    if models:
        noise.append(model_figure(models, "model_nf_1g_db", "Noise figure at 1 GHz, sel0", "dB"))
    for setting in list(post.SETTINGS)[1:]:
        noise.append(derived(f"nf_max_sel{setting}_db", f"Worst noise figure, 0.3 to 2.5 GHz, sel{setting}", "dB"))
    blocks["noise_table"] = corner_table(noise)

    # tabulate the match
    match = [row_figure(main, "s11")]
    if models:
        match.append(model_figure(models, "model_s11_worst_db", "Worst S11, 75 MHz to 2.5 GHz", "dB"))
    match += [row_figure(core, "core_s11"), row_figure(main, "dr11_pin_capacitance")]
    blocks["match_table"] = corner_table(match)

    # tabulate the linearity
    linearity = [row_figure(main, "p1db")]
    if models:
        linearity.append(model_figure(models, "model_p1db_dbm", "Input P1dB, 1 GHz, sel0", "dBm"))
    linearity.append(row_figure(main, "iip3"))
    blocks["linearity_table"] = corner_table(linearity)

    # tabulate stability, start-up and power
    blocks["stability_table"] = corner_table([row_figure(main, name) for name in ("pm_feedback", "pm_cm", "kfactor", "startup", "power")])

    # gather the rows left over
    rest = [row["name"] for row in main.config["spec"] if row["name"] not in main.used]
    blocks["review_table"] = corner_table([row_figure(main, name) for name in rest])
    strays = [row["name"] for row in core.config["spec"] if row["name"] not in core.used]
    if strays:
        raise DatasheetError(f"{CORE}: the datasheet has no place for the rows {', '.join(strays)}")

    # tabulate the crossings
    blocks["crossing_corners"] = corners_table(crossings)
    blocks["crossings_table"] = crossing_table([row_figure(crossings, row["name"]) for row in crossings.config["spec"]])
    blocks["corners"] = corners_table(main)
    return blocks


def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def netlists_text(run):
    cells = run.config["library"].get("cells", [])
    if run.config["library"].get("layout"):
        return f"{listing(cells)} drawn ({run.config['library']['layout']}) and extracted by the run"
    extracted = {cell["name"]: cell["extracted"] for cell in run.config["cell"] if cell.get("extracted")}
    schematic = [cell for cell in cells if cell not in extracted]
    parts = [f"{name} extracted ({path})" for name, path in extracted.items()]
    if schematic:
        parts.append(f"{listing(schematic)} as schematics")
    return ", ".join(parts)


def run_text(runs, commit_id, models, model_folder):
    lines = [f"The datasheet was generated at commit {commit_id} from these sign-off runs.", "",
             "| Run | Report of | Verdict | Netlists |", "|---|---|---|---|"]
    for run in runs.values():
        lines.append(f"| `signoff run signoff/{run.name}.toml` | {run.date} | {run.report['verdict']} | {netlists_text(run)} |")
    if not any("date" in run.report for run in runs.values()):
        lines += ["", "A report holds no date of its own, so the date given is the time at which its report.json was written."]

    # name the extracted core
    for cell in runs[MAIN].config["cell"]:
        if not cell.get("extracted"):
            continue
        configs = [run.name for run in runs.values() if cell.get("extracted") in drawn_views(run)]
        others = [name for name in runs[MAIN].config["library"].get("cells", []) if name != cell["name"]]
        lines += ["", f"Every row of {listing(configs)} simulates {cell['name']} as extracted from its layout "
                      f"({cell['extracted']}, the drawn core with each transistor's fingers merged), while "
                      f"{listing(others)} stay as schematics. Those figures are tagged extracted."]

    # say which block testbenches did not run
    for note in runs[MAIN].report["checks"]["spec"].get("notes", []):
        match = NOT_RUN_NOTE.match(note)
        benches = [bench for bench in BLOCK_BENCHES if match and bench in match.group(1).split(", ")]
        if benches:
            lines += ["", f"The block testbenches of the {listing(benches)} did not run in {MAIN}, because no row uses them "
                          f"(the report notes \"{note}\"). Those blocks enter every figure below as schematics inside "
                          "the whole amplifier."]

    # say where the model's figures come from
    if models:
        lines += ["", f"The model's own figures come from the model testbench of {MAIN} at every corner ({model_folder}) "
                      "and are tagged model."]
    else:
        lines += ["", f"The model's own figures were not in this run, because {model_folder} holds no logs of the model "
                      "testbench. The tables below therefore hold no model figures, and the model's row stands as the report gives it."]
    return "\n".join(lines)


def stretch_text(main):
    parts = []
    for row in main.config["spec"]:
        if not row.get("stretch"):
            continue
        figure = row_figure(main, row["name"])
        for place, value in figure.values.items():
            limit = f"{figure.limit} {figure.unit}".rstrip()
            parts.append(f"`{row['name']}` is {quantity(value, figure.unit)} at {place} against {limit}, "
                         f"so it is {main.statuses[row['name']].split(', ')[1]}.")
    if not parts:
        raise DatasheetError(f"{MAIN}: the configuration has no stretch row")
    return "The stretch rows are printed in every run and gate nothing. " + " ".join(parts)


def open_text(runs, pending):
    lines = []
    for run in runs.values():
        for check, result in run.report["checks"].items():
            for item in result.get("items", []):
                if item.get("status") in ("pass", "n/a"):
                    continue
                name = item.get("name", "")
                key = f"{run.name}:{check}:{name}"
                reason = next((text for pattern, text in pending.items() if fnmatch.fnmatchcase(key, pattern)), None)
                values = run.values.get(name, {}) if check == "spec" else {}
                if values:
                    row = run.spec(name)
                    unit = run.units.get(name, "")
                    place = worst_place(row, values)
                    figure = (f"{quantity(values[place], unit)} at {place} against {limit_text(row)} {unit}".rstrip() + ", "
                              f"with {len(outside(row, values))} of {len(values)} places outside")
                else:
                    figure = f"{item.get('status')}, as the report says: {item.get('text', '')}"
                reason = f"The open items give the reason: {reason}." if reason else "The open items give no reason for it."
                lines.append(f"- `{key}` is unmet: {figure}. {reason}")
    if not lines:
        return "Every row and check of the three runs is met."
    return "These rows and checks of the run are not met.\n\n" + "\n".join(lines)


def layout_text(core):
    checks = core.report["checks"]
    lines = ["| Figure | Value | Unit | Tag | Check |", "|---|---|---|---|---|"]
    names = {"lna_core.area_um2": ("Area of the drawn core", "um2", "lvs"),
             "lna_core.wiring_fF": ("Wiring capacitance of the drawn core", "fF", "pex")}
    for name, (label, unit, check) in names.items():
        figures = checks.get(check, {}).get("figures", {})
        if name not in figures:
            raise DatasheetError(f"{core.folder / 'report.json'}: the {check} check has no figure {name}")
        lines.append(f"| {label} (`{name}`) | {number(figures[name]['value'], unit)} | {unit} | extracted | {check} |")
    sentences = []
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise DatasheetError(f"{core.folder / 'report.json'}: no {check} check")
        texts = "; ".join(item.get("text", "") for item in checks[check].get("items", []))
        sentences.append(f"{check.upper()} {'passed' if checks[check]['status'] == 'pass' else 'did not pass'} ({texts}).")
    return "\n".join(lines) + "\n\n" + " ".join(sentences)


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.45")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size >= PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, not under {PNG_LIMIT}")
    print(f"wrote {path} ({size // 1000} kB)")


def shade(axis, low, high):
    axis.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0)
    axis.grid(True, which="both", color="0.85", linewidth=0.5)
    axis.set_xscale("log")
    left, right = axis.get_xlim()
    ticks = [tick for tick in TICKS_GHZ if left <= tick <= right]
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("Frequency (GHz)")


def canvas(size):
    figure = Plot(figsize=size)
    FigureCanvasAgg(figure)
    return figure


def plot_gain(curves, corners, path, note):
    figure = canvas((8, 3.4))
    axes = np.atleast_1d(figure.subplots(1, len(corners), sharey=True))
    for axis, (corner, title) in zip(axes, corners):
        for setting, (freq, gain, _, _) in enumerate(curves[corner]["ac"]):
            axis.plot(freq / 1e9, gain, label=f"sel{setting}", linewidth=1.2)
        shade(axis, *post.BAND)
        axis.set_title(title, fontsize=9)
    axes[0].set_ylabel("Gain (dB)")
    axes[-1].legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, note)
    save(figure, path)


def plot_corners(series, limit, band, ylabel, path, note):
    figure = canvas((6, 3.4))
    axis = figure.subplots()
    for corner, (freq, values) in series.items():
        axis.plot(freq / 1e9, values, label=corner, linewidth=1.2)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8, label="limit")
    shade(axis, *band)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, note)
    save(figure, path)


def worst_s11(curves):
    freq = curves["ac"][0][0]
    sides = []
    for setting_freq, _, match_p, match_n in curves["ac"]:
        if not np.array_equal(setting_freq, freq):
            raise DatasheetError("the AC tables of the settings have different sweeps")
        sides += [match_p, match_n]
    return freq, np.max(sides, axis=0)


def generate(signoff_dir, template, output, configs=ROOT / "signoff", allow_missing_model=False, command=None):
    signoff_dir, template, output, configs = Path(signoff_dir), Path(template), Path(output), Path(configs)
    command = command or f"python3 -m rampart.datasheet {signoff_dir}"
    runs = {name: load_run(signoff_dir, configs, name) for name in (MAIN, CROSSINGS, CORE)}
    main = runs[MAIN]
    if TYPICAL not in main.corners:
        raise DatasheetError(f"{MAIN}: no corner {TYPICAL}, so there is no typical value")
    pending = read_pending(configs / "pending")
    commit_id = commit()

    # read the model's figures
    # Only a model testbench that left no log at all may be passed over, and a
    # partial or garbled set still fails.
    model_folder = main.folder / "spec" / "model"
    found = [corner for corner in main.corners if any((model_folder / corner / name).is_file() for name in MODEL_LOGS)]
    if allow_missing_model and not found:
        print(f"no model logs in {model_folder}, so the datasheet goes without the model's figures")
        models = {}
    else:
        models = {corner: read_model_log(model_folder / corner) for corner in main.corners}

    # make the tables and the text
    tables, curves = table_figures(main, main.corners)
    blocks = sections(runs, tables, models)
    worst = worst_place(main.spec("gain_max"), main.values.get("gain_max", {}))
    if not worst:
        raise DatasheetError(f"{MAIN}: no value of gain_max, so there is no worst corner")
    blocks["run"] = run_text(runs, commit_id, models, model_folder)
    blocks["stretch"] = stretch_text(main)
    blocks["open"] = open_text(runs, pending)
    blocks["layout_table"] = layout_text(runs[CORE])
    blocks["worst_corner"] = worst

    # draw the plots
    output.mkdir(parents=True, exist_ok=True)
    note = f"Generated by {command} at commit {commit_id}"
    plot_gain(curves, [(TYPICAL, TYPICAL), (worst, f"{worst}, least gain")], output / "datasheet_gain.png", note)
    nf_limit = main.spec("nf")["max"]
    plot_corners({corner: curves[corner]["nf"] for corner in main.corners}, nf_limit, post.NOISE_BAND,
                 "Noise figure, sel0 (dB)", output / "datasheet_nf.png", note)
    s11_limit = main.spec("s11")["max"]
    plot_corners({corner: worst_s11(curves[corner]) for corner in main.corners}, s11_limit, post.BAND,
                 "Worst S11 (dB)", output / "datasheet_s11.png", note)

    # fill the template
    if not template.is_file():
        raise DatasheetError(f"{template}: no such file")
    used = set()

    def fill(match):
        if match.group(1) not in blocks:
            raise DatasheetError(f"{template}: unknown marker {match.group(0)}")
        used.add(match.group(1))
        return blocks[match.group(1)]

    body = MARKER.sub(fill, template.read_text())
    unused = sorted(set(blocks) - used)
    if unused:
        raise DatasheetError(f"{template}: no marker for {', '.join(unused)}")
    shown = template.resolve().relative_to(ROOT) if ROOT in template.resolve().parents else template
    header = f"<!-- Generated by {command} from {shown} at commit {commit_id}. Do not edit. -->\n"
    path = output / "datasheet.md"
    path.write_text(header + body)
    print(f"wrote {path}")
    return path


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rampart.datasheet")
    parser.add_argument("signoff_dir", help="folder of the run folders rampart, rampart_crossings and lna_core")
    parser.add_argument("--template", default=ROOT / "doc" / "datasheet.in.md")
    parser.add_argument("--output", default=ROOT / "doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--configs", default=ROOT / "signoff", help="folder of the configurations and the open items")
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="write the datasheet without the model's figures, and say so in it")
    args = parser.parse_args(argv[1:])
    command = "python3 -m rampart.datasheet " + " ".join(argv[1:])
    try:
        generate(args.signoff_dir, args.template, args.output, args.configs, args.allow_missing_model, command)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
