import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import noise, sparam, wakeup
from .constants import BAND_HIGH, BAND_LOW
from .wrdata import MeasureError

OUT = Path("doc/datasheet")
RTL = Path("rtl/selftest_seq.sv")
CLOCK_NS = 10.0                  # 100 MHz sequencer clock
START_EDGES = 3                  # TEST edge to the first cycle of a run
SEARCH_TRIALS = 5                # one trial a code bit
DPI = 100
PNG_LIMIT = 80_000               # bytes

# Benches whose rows judge no circuit netlist
BENCH_LABELS = {"model": "model", "logic": "RTL", "flow": "routed netlist"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"stretch row (\w+), (met|missed)( on the schematic)?: ")
SAMPLE = re.compile(r"(\w+) sample (\d+)")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    own: bool
    values: list = field(default_factory=list)     # (where, value, netlist)
    status: str = ""                                # met, missed, open
    reason: str = ""
    on_schematic: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Run:
    folder: Path
    project: Path
    name: str
    version: str
    verdict: str
    spec_seconds: float
    corners: list
    corner_table: list
    rows: list
    extracted: list
    schematics: list
    pending: list


# INPUTS

def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: '{text}' is not a finite number")
    return value


def limit(spec, key, where):
    if key not in spec:
        return None
    value = spec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: {key} of row {spec.get('name')} is not a number")
    return float(value)


def spec_rows(project, name):
    config_path = project / "signoff" / f"{name}.toml"
    config = read_toml(config_path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    rows, corners = [], []
    for source, own in [(project / path, False) for path in includes] + [(config_path, True)]:
        table = config if own else read_toml(source)
        corners += table.get("corner", [])
        for spec in table.get("spec", []):
            try:
                rows.append(Row(
                    name=spec["name"], figure=spec["figure"],
                    minimum=limit(spec, "min", source), maximum=limit(spec, "max", source),
                    unit=spec.get("unit", ""), about=spec.get("about", ""),
                    stretch=bool(spec.get("stretch", False)), own=own))
            except KeyError as error:
                raise DatasheetError(f"{source}: a [[spec]] row has no {error}") from None
    if not rows:
        raise DatasheetError(f"{config_path}: no [[spec]] rows")
    if not corners or not all("name" in corner for corner in corners):
        raise DatasheetError(f"{config_path}: no [[corner]], or one with no name")
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{config_path}: a [[spec]] row name appears twice")
    return config, corners, rows


def read_values(path, rows):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for line_number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(line)} fields, not 5")
        name, where, text, unit, netlist = line
        if name not in by_name:
            raise DatasheetError(f"{path}:{line_number}: row {name} is in no [[spec]]")
        row = by_name[name]
        if unit != row.unit:
            raise DatasheetError(f"{path}:{line_number}: unit '{unit}', the row has '{row.unit}'")
        if not where or not netlist:
            raise DatasheetError(f"{path}:{line_number}: no corner or netlist")
        if any(where == seen for seen, _, _ in row.values):
            raise DatasheetError(f"{path}:{line_number}: row {name} at {where} a second time")
        row.values.append((where, parse_number(text, f"{path}:{line_number}"), netlist))


def read_status(report, path, rows):
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec["notes"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec check with items and notes") from None

    stretch = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match

    for row in rows:
        if row.stretch:
            match = stretch.get(row.name)
            if match is None:
                raise DatasheetError(f"{path}: no note on stretch row {row.name}")
            row.status = match.group(2)
            row.on_schematic = bool(match.group(3))
        else:
            item = items.get(row.name)
            if item is None:
                raise DatasheetError(f"{path}: no item for row {row.name}")
            if item.get("pending"):
                row.status, row.reason = "open", item["pending"]
            elif item.get("status") == "pass":
                row.status = "met"
            elif item.get("status") == "fail":
                row.status = "missed"
            else:
                raise DatasheetError(f"{path}: row {row.name} has status {item.get('status')}")
            row.on_schematic = "on the schematic" in item.get("text", "")
        if row.status != "open" and not row.values:
            raise DatasheetError(f"values.csv has no value of row {row.name}, "
                                 f"which report.json gives as {row.status}")


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    entries = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line_number}: a key with no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def load(folder, project):
    report_path = folder / "report.json"
    report = read_json(report_path)
    try:
        name, version, verdict = report["name"], report["version"], report["verdict"]
        seconds = float(report["checks"]["spec"]["seconds"])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{report_path}: no name, version, verdict or spec time") from None

    config, corners, rows = spec_rows(project, name)
    read_values(folder / "spec" / "values.csv", rows)
    read_status(report, report_path, rows)

    extracted = [cell["name"] for cell in config.get("cell", []) if "extracted" in cell]
    library = config.get("library", {}).get("cells", [])
    schematics = [cell for cell in library if cell not in extracted]
    return Run(folder=folder, project=project, name=name, version=version, verdict=verdict,
               spec_seconds=seconds, corners=[corner["name"] for corner in corners],
               corner_table=corners, rows=rows, extracted=extracted,
               schematics=schematics, pending=read_pending(project / "signoff" / "pending"))


# WORST CORNER

def severity(value, minimum, maximum):
    # Larger is worse. A lower limit of 0 under an upper limit only keeps the
    # figure positive, so such a row is judged against its upper limit.
    if minimum is not None and value < minimum:
        return (1, minimum - value)
    if maximum is not None and value > maximum:
        return (1, value - maximum)
    if maximum is None:
        return (0, -value)
    if minimum is None or minimum == 0 < maximum:
        return (0, value)
    return (0, -min(value - minimum, maximum - value))


def worst(values, minimum, maximum):
    if not values:
        raise DatasheetError("no values to pick the worst from")
    ranked = [severity(value, minimum, maximum) for _, value in values]
    top = max(ranked)
    wheres = [where for (where, _), rank in zip(values, ranked) if rank == top]
    return values[ranked.index(top)][1], wheres


# LABELS

def netlist_label(netlist):
    if netlist == "schematic":
        return "schematic"
    if "extract" in netlist or netlist in ("layout", "pex"):
        return "extracted"
    if netlist == "model":
        return "model"
    raise DatasheetError(f"netlist '{netlist}' is neither schematic, extracted nor model")


def label(row, drawn_core=False):
    if row.bench in BENCH_LABELS:
        return BENCH_LABELS[row.bench]
    if not row.values:
        return "not measured"
    labels = {netlist_label(netlist) for _, _, netlist in row.values}

    # signoff marks a run with any cell from its schematic as schematic, also where the core is drawn
    if drawn_core and labels <= {"schematic", "extracted"} and (row.on_schematic or "schematic" in labels):
        return "extracted core"
    if row.on_schematic:
        labels.add("schematic")
    for kind in ("model", "schematic", "extracted"):
        if kind in labels:
            return kind


# TABLE

def figure_text(value, unit=""):
    return f"{value:.5g} {unit}".strip()


def limit_text(row):
    low, high = row.minimum, row.maximum
    if low is not None and high is not None:
        if low == high:
            return f"exactly {figure_text(low, row.unit)}"
        return f"{figure_text(low)} to {figure_text(high, row.unit)}"
    if low is not None:
        return f"at least {figure_text(low, row.unit)}"
    if high is not None:
        return f"at most {figure_text(high, row.unit)}"
    raise DatasheetError(f"row {row.name} has no limit")


def typical_text(row):
    if not row.values:
        return "not measured"
    for where, value, _ in row.values:
        if where == "tt":
            return figure_text(value, row.unit)
    wheres = [where for where, _, _ in row.values]
    if all(SAMPLE.fullmatch(where) for where in wheres):
        return "mismatch samples only"
    return "at " + ", ".join(wheres) + " only"


def worst_text(row):
    if not row.values:
        return "not measured"
    pairs = [(where, value) for where, value, _ in row.values]
    value, wheres = worst(pairs, row.minimum, row.maximum)
    if len(wheres) == len(pairs) > 1:
        place = "all"
    else:
        place = ", ".join(wheres)
    return f"{figure_text(value, row.unit)} ({place})"


def status_text(row):
    if row.status == "open":
        return "open"
    if row.stretch:
        return f"{row.status} (stretch)"
    return row.status


def cell(text):
    if not str(text).strip():
        raise DatasheetError("a table cell is empty")
    return "\n       ".join(str(text).splitlines())


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        out.append(f"   * - {cell(line[0])}")
        out += [f"     - {cell(entry)}" for entry in line[1:]]
    return out + [""]


def run_sentence(run, context, date):
    return (f"``signoff run signoff/{run.name}.toml`` (signoff {run.version}) in {context} "
            f"on {date}")


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def corner_lines(corners):
    lines = []
    for corner in corners:
        try:
            models = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
            lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                          f"{corner['temp']:g}", models])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"corner {corner.get('name')}: no process, vdd or temp") from None
    return lines


def table_rst(run, context, date):
    first_own = next((row.name for row in run.rows if row.own), None)
    lines = []
    for row in run.rows:
        lines.append([f"``{row.name}``: {row.about}", limit_text(row), typical_text(row),
                      worst_text(row), label(row, bool(run.extracted)), status_text(row)])

    out = [".. Generated by python -m dablna.datasheet from a sign-off run. Do not edit.", ""]
    out.append(f"The figures are from {run_sentence(run, context, date)}, whose verdict was "
               f"SIGNOFF {run.verdict} and whose spec check took "
               f"{run.spec_seconds / 60:.1f} minutes.")
    out.append("")
    out += list_table(["corner", "MOS", "VDD (V)", "temperature (C)", "res, cap, hbt"],
                      corner_lines(run.corner_table), [16, 10, 12, 18, 44])
    if run.extracted:
        out.append(f"A row marked extracted core was simulated with {join_words(run.extracted)} as "
                   f"drawn and extracted, and with {join_words(run.schematics)} as schematics.")
        out.append("")
    if first_own:
        out.append(f"The rows from ``{first_own}`` on are our own.")
        out.append("")
    out += list_table(["row", "limit", "typical", "worst (where)", "netlist", "status"],
                      lines, [44, 12, 10, 16, 9, 9])

    out += ["Open rows", "^^^^^^^^^", ""]
    open_rows = [row for row in run.rows if row.status in ("open", "missed")]
    if open_rows:
        for row in open_rows:
            reason = row.reason or f"missed, {worst_text(row)} against {limit_text(row)}"
            extra = ", a stretch row that gates nothing" if row.stretch else ""
            out.append(f"- ``{row.name}``: {reason}{extra}")
    else:
        out.append("Every row was measured and met in this run.")
    out.append("")

    own = [(key, reason) for key, reason in run.pending if ":" not in key]
    if own:
        out += ["The pending list of the same checkout also holds these items:", ""]
        out += [f"- ``{key}``: {reason}" for key, reason in own]
        out.append("")
    return "\n".join(out)


# SELF-TEST TIMING

def rtl_parameters(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", path.read_text()))
    names = ("T_AZ", "T_HOLD", "T_WAKE", "T_SETTLE", "T_SWITCH")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no parameter {', '.join(missing)}")
    return {name: int(found[name]) for name in names}


def timing_rst(parameters):
    trial = parameters["T_SETTLE"] + 1
    search = SEARCH_TRIALS * trial
    steps = [
        ("start, after TEST rises", "", START_EDGES),
        ("wake and auto-zero", "``T_AZ``", parameters["T_AZ"]),
        ("hold", "``T_HOLD``", parameters["T_HOLD"]),
        ("LNA wake", "``T_WAKE``", parameters["T_WAKE"]),
        ("one trial", "``T_SETTLE`` + 1", trial),
        ("LNA search", f"{SEARCH_TRIALS} trials", search),
        ("switch to bypass", "``T_SWITCH``", parameters["T_SWITCH"]),
        ("bypass search", f"{SEARCH_TRIALS} trials", search),
    ]
    busy = (parameters["T_AZ"] + parameters["T_HOLD"] + parameters["T_WAKE"] + search
            + parameters["T_SWITCH"] + search)
    lines = [[name, parameter or "fixed", str(count), f"{count * CLOCK_NS:g}"]
             for name, parameter, count in steps]
    lines.append(["whole run, busy", "from wake to done", str(busy), f"{busy * CLOCK_NS:g}"])
    lines.append(["whole run with a trial at code 0 in each search", "two more trials",
                  str(busy + 2 * trial), f"{(busy + 2 * trial) * CLOCK_NS:g}"])
    out = [".. Generated by python -m dablna.datasheet from the sequencer's parameters. "
           "Do not edit.", ""]
    out += list_table(["step", "parameter", "cycles", "ns"], lines, [40, 20, 10, 10])
    return "\n".join(out)


# CURVES

def bench_folder(run, bench, where):
    folder = run.folder / "spec" / bench / where.replace(" ", "_")
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing folder")
    return folder


def post_figures(path, names):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: parse_number(figures[name], f"{path}: {name}") for name in names}


def row_limit(run, figure, key):
    for row in run.rows:
        if row.figure == figure and getattr(row, key) is not None:
            return getattr(row, key)
    return None


def sparam_curves(run):
    curves = {}
    for corner in run.corners:
        network = sparam.network(bench_folder(run, "sparam", corner))
        curves[corner] = (network.f, sparam.db(network.s[:, 1, 0]),
                          sparam.db(network.s[:, 0, 0]), sparam.db(network.s[:, 1, 1]))
    return curves


def noise_curves(run):
    curves = {}
    for corner in run.corners:
        table = noise.read(bench_folder(run, "noise", corner) / "noise.dat", "frequency")
        factor = noise.noise_factor(table.real("inoise_spectrum"))
        curves[corner] = (table.scale, 10 * np.log10(factor))
    return curves


def wakeup_curves(run):
    curves = {}
    for corner in run.corners:
        path = bench_folder(run, "wakeup", corner) / "wakeup.dat"
        table = wakeup.read(path, "time")
        time = table.scale
        start = wakeup.enable_time(time, table.real("v(en)"))
        centres, amplitude = wakeup.envelope(time, table.real("v(rfout)"), "wakeup.dat v(rfout)")
        source_centres, source = wakeup.envelope(time, table.real("v(src)"), "wakeup.dat v(src)")
        emf = wakeup.final_amplitude(source_centres, source, "wakeup.dat")
        if emf <= 0:
            raise DatasheetError(f"{path}: no tone at the source")
        gain = 20 * np.log10(np.maximum(amplitude, 1e-30) / (emf / 2))
        curves[corner] = ((centres - start) * 1e9, gain)
    return curves


def selftest_places(run):
    wheres = []
    for row in run.rows:
        if row.bench == "selftest":
            wheres += [where for where, _, _ in row.values if where not in wheres]
    if not wheres:
        raise DatasheetError("values.csv has no self-test figure")

    def order(where):
        match = SAMPLE.fullmatch(where)
        if match:
            return (1, match.group(1), int(match.group(2)))
        if where not in run.corners:
            raise DatasheetError(f"values.csv: self-test at unknown corner {where}")
        return (0, "", run.corners.index(where))
    return sorted(wheres, key=order)


def selftest_codes(run):
    names = ("code_lna", "code_bypass", "gain_code", "s21_8g_db")
    return {where: post_figures(bench_folder(run, "selftest", where) / "post.log", names)
            for where in selftest_places(run)}


def new_figure(width, height):
    figure = Figure(figsize=(width, height), dpi=DPI)
    FigureCanvasAgg(figure)
    return figure


def stamp(figure, caption):
    figure.text(0.99, 0.01, caption, ha="right", va="bottom", fontsize=6, color="0.35")


def band(axis):
    axis.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="0.92", zorder=0)


def plot_sparam(curves, run, caption):
    figure = new_figure(9, 3.0)
    axes = figure.subplots(1, 3)
    limits = [row_limit(run, "sparam.s21_min_db", "minimum"),
              row_limit(run, "sparam.s11_max_db", "maximum"), None]
    for index, (axis, name) in enumerate(zip(axes, ("S21", "S11", "S22"))):
        band(axis)
        for corner, data in curves.items():
            axis.plot(data[0] / 1e9, data[index + 1], lw=1, label=corner)
        if limits[index] is not None:
            axis.axhline(limits[index], color="k", ls="--", lw=0.8)
        axis.set_xlim(0, 20)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(alpha=0.3)
    axes[0].set_ylim(-10, 25)
    axes[1].set_ylim(-25, 0)
    axes[2].set_ylim(-25, 0)
    axes[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(figure, caption)
    return figure


def plot_noise(curves, run, caption):
    figure = new_figure(5, 3.0)
    axis = figure.subplots()
    for corner, (frequency, nf) in curves.items():
        axis.plot(frequency / 1e9, nf, lw=1, label=corner)
    high = row_limit(run, "noise.nf_max_db", "maximum")
    if high is not None:
        axis.axhline(high, color="k", ls="--", lw=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_ylim(0, 6)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(figure, caption)
    return figure


def plot_wakeup(curves, run, caption):
    figure = new_figure(5, 3.0)
    axis = figure.subplots()
    for corner, (time, gain) in curves.items():
        axis.plot(time, gain, lw=1, label=corner)
    high = row_limit(run, "wakeup.settle_ns", "maximum")
    if high is not None:
        axis.axvline(high, color="k", ls="--", lw=0.8)
    axis.set_xlim(-20, max(time[-1] for time, _ in curves.values()))
    axis.set_ylim(-20, 25)
    axis.set_xlabel("time after EN rises (ns)")
    axis.set_ylabel("8 GHz gain, envelope (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(figure, caption)
    return figure


def plot_selftest(codes, caption):
    figure = new_figure(7, 3.0)
    axis = figure.subplots()
    places = list(codes)
    x = np.arange(len(places))
    for name, marker, text in (("code_lna", "^", "LNA code"), ("code_bypass", "v", "bypass code"),
                               ("gain_code", "o", "GAIN")):
        axis.plot(x, [codes[place][name] for place in places], marker, ls="none", label=text)
    axis.plot(x, [codes[place]["s21_8g_db"] for place in places], "k_", ms=12,
              label="ac S21 at 8 GHz (dB)")
    axis.set_xticks(x, [SAMPLE.sub(r"\1 s\2", place) for place in places], rotation=45,
                    fontsize=7)
    axis.set_ylim(0, 31)
    axis.set_ylabel("code")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4, loc="lower center")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(figure, caption)
    return figure


CURVES = [
    ("sparam.png", "S21, S11 and S22 at every corner, the band shaded and the limits "
     "dashed"),
    ("noise.png", "Noise figure from .noise at every corner, the limit dashed"),
    ("wakeup.png", "8 GHz gain of the whole IP after EN rises, from the envelope of the "
     "wake-up transient at every corner, the limit on the settling time dashed"),
    ("selftest.png", "Self-test codes at every corner and mismatch sample, with the ac S21 at "
     "8 GHz of the same run"),
]


def curves_rst(run, context, date):
    out = [".. Generated by python -m dablna.datasheet from a sign-off run. Do not edit.", ""]
    for name, text in CURVES:
        out += [f".. figure:: datasheet/{name}", "",
                f"   {text}, from {run_sentence(run, context, date)}.", ""]
    return "\n".join(out)


# MAIN

def report_date(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return moment.date().isoformat()


def generate(folder, project, out, context, date):
    run = load(folder, project)
    texts = {
        "table.rst": table_rst(run, context, date),
        "timing.rst": timing_rst(rtl_parameters(project / RTL)),
        "curves.rst": curves_rst(run, context, date),
    }
    caption = f"signoff run signoff/{run.name}.toml, {context}, {date}"
    with warnings.catch_warnings(), np.errstate(all="ignore"):
        warnings.simplefilter("ignore")
        figures = {
            "sparam.png": plot_sparam(sparam_curves(run), run, caption),
            "noise.png": plot_noise(noise_curves(run), run, caption),
            "wakeup.png": plot_wakeup(wakeup_curves(run), run, caption),
            "selftest.png": plot_selftest(selftest_codes(run), caption),
        }

    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    for name, figure in figures.items():
        figure.savefig(out / name, dpi=DPI, metadata={"Software": None})
        size = (out / name).stat().st_size
        if size > PNG_LIMIT:
            raise DatasheetError(f"{out / name}: {size} bytes, more than {PNG_LIMIT}")
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dablna.datasheet",
                                     description="Datasheet table and curves of a sign-off run")
    parser.add_argument("run", type=Path, help="folder of the run, such as build/signoff/dablna")
    parser.add_argument("--context", default="a local checkout",
                        help="where the run was made, as the datasheet names it")
    parser.add_argument("--date", help="date of the run (default: that of its report.json)")
    parser.add_argument("--project", type=Path,
                        help="checkout that made the run (default: three levels above it)")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        folder = args.run
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such run folder")
        project = args.project or folder.resolve().parents[2]
        date = args.date or report_date(folder)
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
            raise DatasheetError(f"date '{date}' is not YYYY-MM-DD")
        generate(folder, project, args.out, args.context, date)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"datasheet: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
