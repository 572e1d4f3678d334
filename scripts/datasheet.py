#!/usr/bin/env python3
# Datasheet of gerfalcon-lo from a whole sign-off run

import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIGS = [
    ("lo_pll", "signoff/lo_pll.toml"),
    ("lo_cp", "signoff/lo_cp.toml"),
    ("lo_pll_powerup", "signoff/lo_pll_powerup.toml"),
]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

PLOT_SIZE = (6.4, 4.0)

# the model bench's noise estimate (scripts/model.tcl, noiseN)
NOISE_N = 45
PLOT_DPI = 100


class DatasheetError(Exception):
    pass


class MissingFile(DatasheetError):
    pass


# Configurations and limits

def load_config(path):
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "bench": []}
    include = config.get("include")
    if include:
        included = load_config(ROOT / include)
        for key in merged:
            merged[key].extend(included[key])
    for key in merged:
        merged[key].extend(config.get(key, []))
    return merged


def load_pending(path):
    keys = set()
    if not path.is_file():
        return keys
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# Run outputs

def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}: the sign-off run did not write its values")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is {header}, expected {VALUES_HEADER}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected 5")
            row, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: value '{value}' is not a number")
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path} line {number}: value '{value}' is not finite")
            rows.append({"row": row, "where": where, "value": number_value,
                         "unit": unit, "netlist": netlist})
    return rows


# Verdicts come from report.json after a whole run, and from table.md after
# a bench run alone, which writes no report
def read_verdicts(folder, specs):
    report = folder / "report.json"
    if report.is_file():
        checks = json.loads(report.read_text()).get("checks", {})
        items = checks.get("spec", {}).get("items", [])
        words = {"pass": "met", "fail": "not met"}
        return {item["name"]: words.get(item["status"], item["status"]) for item in items}, "report.json"

    table = folder / "spec" / "table.md"
    if not table.is_file():
        raise DatasheetError(f"neither {report} nor {table} exists")
    by_about = {}
    for spec in specs:
        by_about.setdefault(spec.get("about", spec["name"]), []).append(spec["name"])
    verdicts = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [item.strip() for item in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{table}: unexpected line '{line}'")
        for name in by_about.get(cells[0], []):
            verdicts[name] = cells[7]
    return verdicts, "table.md"


def read_wave(path, columns):
    if not path.is_file():
        raise MissingFile(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds fewer than two samples")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path} lacks column {', '.join(missing)} (has {' '.join(header)})")
    data = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: '{field}' is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: '{field}' is not finite")
            data[name].append(value)
    return data


def split_where(where, corners):
    head = re.split(r"[ ,]", where, maxsplit=1)
    corner = head[0]
    if corner not in corners:
        raise DatasheetError(f"values.csv names corner '{corner}', which the limits lack")
    return corner, where[len(corner):].strip(" ,")


# Run folders are CORNER, then _KEY_VALUE for each swept condition
def find_run(bench_folder, corner, conditions):
    if not bench_folder.is_dir():
        raise MissingFile(f"no folder {bench_folder}")
    for folder in sorted(bench_folder.iterdir()):
        if not folder.name.startswith(corner):
            continue
        rest = folder.name[len(corner):]
        if rest and not rest.startswith("_"):
            continue
        tokens = rest.split("_")[1:]
        if len(tokens) % 2:
            continue
        found = dict(zip(tokens[0::2], tokens[1::2]))
        if "sample" in found or set(found) != set(conditions):
            continue
        try:
            if all(float(found[key]) == float(value) for key, value in conditions.items()):
                return folder
        except ValueError:
            continue
    wanted = " ".join(f"{key}={value}" for key, value in conditions.items())
    raise MissingFile(f"no run folder in {bench_folder} for {corner} {wanted}".strip())


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DatasheetError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


# The first .param of a name wins, and signoff writes its own ahead of the deck
def deck_parameter(deck, name):
    if not deck.is_file():
        raise MissingFile(f"no file {deck}")
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*(\S+)", re.IGNORECASE)
    for line in deck.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return spice_number(match.group(1).strip("{}'"))
    raise DatasheetError(f"{deck} sets no {name}")


# Table cells

def figure(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"exactly {figure(low)}" if low == high else f"{figure(low)} to {figure(high)}"
    elif low is not None:
        text = f"at least {figure(low)}"
    elif high is not None:
        text = f"at most {figure(high)}"
    else:
        text = ""
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(cell(item) for item in row) + " |")
    return "\n".join(lines)


def run_line(run):
    return f"*Run: {run}*"


# Datasheet parts

def pins_table(run):
    netlist = ROOT / "spice" / "lo_pll.spice"
    ports = None
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "lo_pll":
            ports = fields[2:]
    if ports is None:
        raise DatasheetError(f"{netlist} has no .subckt lo_pll")

    design = (ROOT / "doc" / "design.md").read_text()
    section = re.search(r"^## Pins\n(.*?)(?=^## )", design, re.MULTILINE | re.DOTALL)
    if not section:
        raise DatasheetError("doc/design.md has no Pins section")
    described = []
    for line in section.group(1).splitlines():
        cells = [item.strip() for item in line.strip().strip("|").split("|")]
        if len(cells) != 3 or cells[0] in ("Pin", "") or set(cells[0]) <= set("-"):
            continue
        names = []
        for name in cells[0].split(","):
            name = name.strip()
            bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
            if bus:
                step = -1 if int(bus.group(2)) >= int(bus.group(3)) else 1
                names += [f"{bus.group(1)}{bit}" for bit in
                          range(int(bus.group(2)), int(bus.group(3)) + step, step)]
            else:
                names.append(name)
        described.append((cells[0], names, cells[1], cells[2]))

    covered = [name for _, names, _, _ in described for name in names]
    undescribed = [port for port in ports if port not in covered]
    absent = [name for name in covered if name not in ports]
    if undescribed or absent:
        raise DatasheetError("pins of .subckt lo_pll and doc/design.md differ: "
                             f"undescribed {undescribed}, not in the netlist {absent}")
    described.sort(key=lambda entry: min(ports.index(name) for name in entry[1]))
    rows = [(pin, direction, use) for pin, _, direction, use in described]
    return table(["Pin", "Direction", "Use"], rows) + "\n\n" + \
        f"Port order of the subcircuit (spice/lo_pll.spice): {' '.join(ports)}.\n\n" + run_line(run)


def corners_table(corners, run):
    rows = []
    for corner in corners:
        rows.append((corner["name"], corner["process"], figure(corner["vdd"]), figure(corner["temp"]),
                     corner.get("res", "typical"), corner.get("cap", "typical")))
    return table(["Corner", "Devices", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"],
                 rows) + "\n\n" + run_line(run)


def source_of(spec, values, bench_folder):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    words = ["model against the transistor loop"] if spec["figure"] == "lock.lock_error_pct" else []
    for kind in sorted({value["netlist"] for value in values}):
        if kind == "layout":
            words.append("extracted layout")
        elif kind == "schematic":
            extracted = extracted_cells(bench_folder / "spec" / bench)
            words.append(f"schematic, {', '.join(extracted)} extracted" if extracted else "schematic")
        else:
            words.append(kind)
    return "; ".join(words)


# A cell that the project hands over as extracted is marked so in the
# cells.spice that signoff writes into each run folder
def extracted_cells(bench_folder):
    found = set()
    for cells in sorted(bench_folder.glob("*/cells.spice")):
        for line in cells.read_text().splitlines():
            match = re.match(r"^\* (\S+), extracted by the project", line)
            if match:
                found.add(match.group(1))
    return sorted(found)


def extreme(values, pick):
    chosen = pick(values, key=lambda value: value["value"])
    return f"{figure(chosen['value'])} ({chosen['where']})"


def typical(values, corners):
    groups = {}
    for value in values:
        corner, conditions = split_where(value["where"], corners)
        if corner == "tt":
            groups.setdefault(conditions, []).append(value["value"])
    parts = []
    for conditions, numbers in groups.items():
        text = " to ".join(figure(number) for number in sorted(numbers))
        labelled = (conditions and len(groups) > 1) or "sigma" in conditions
        parts.append(f"{text} ({conditions})" if labelled else text)
    return ", ".join(parts)


def rows_table(configs, run):
    rows = []
    for config in configs:
        corner_names = [corner["name"] for corner in config["limits"]["corner"]]
        for spec in config["limits"]["spec"]:
            name = spec["name"]
            values = [value for value in config["values"] if value["row"] == name]
            label = name if config["name"] == "lo_pll" else f"{name} ({config['name']})"
            verdict = config["verdicts"].get(name, "not in this run")
            # A stretch row gates nothing, so the report lists it as a note
            # and not as an item; its verdict is read from the figures here
            if name not in config["verdicts"] and spec.get("stretch") and values:
                inside = all(("min" not in spec or value["value"] >= spec["min"])
                             and ("max" not in spec or value["value"] <= spec["max"]) for value in values)
                verdict = "met (stretch)" if inside else "missed (stretch)"
            pending = {f"{config['name']}:spec:{name}", name}
            if pending & config["pending"]:
                verdict += ", pending"
            # a bench that no corner bears on runs once, and signoff files its
            # figure under tt; its place is that single run, not the corner
            bench = spec["figure"].split(".")[0]
            once = any(entry.get("name") == bench and "no_corners" in entry for entry in config["limits"]["bench"])
            if values:
                source = source_of(spec, values, config["folder"])
                low = extreme(values, min)
                high = extreme(values, max)
                if once:
                    low = low.replace(" (tt)", " (one run)")
                    high = high.replace(" (tt)", " (one run)")
                middle = typical(values, corner_names)
            else:
                source = "model" if spec["figure"].startswith("model.") else ""
                low = middle = high = ""
            rows.append((label, spec.get("about", ""), spec.get("unit", ""), low, middle, high,
                         limit_text(spec), source, verdict))
    header = ["Row", "Parameter", "Unit", "Min", "Typical (tt)", "Max", "Limit", "Source", "Verdict"]
    return table(header, rows) + "\n\n" + run_line(run)


# Plots

def new_plot(plt, title, run):
    figure_handle, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    figure_handle.text(0.01, 0.01, f"Run: {run}", fontsize=7, color="0.35")
    return figure_handle, axes


# Quantized to 128 colours, which keeps a plot near a third of its full-colour size
def save_plot(plt, figure_handle, path):
    from PIL import Image

    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure_handle.savefig(buffer, format="png", dpi=PLOT_DPI)
    plt.close(figure_handle)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_vco(plt, folder, corners, path, run):
    curves = {}
    for corner in corners:
        wave = read_wave(folder / "spec" / "vco" / corner / "vco_curve.txt", ["vctrl", "freq_mhz"])
        curves[corner] = wave
    figure_handle, axes = new_plot(plt, "VCO tuning, lo_vco schematic with wire loads", run)
    for corner, wave in curves.items():
        axes.plot(wave["vctrl"], wave["freq_mhz"], marker=".", markersize=3, linewidth=1, label=corner)
    axes.axhspan(400, 500, color="0.85", zorder=0, label="400 to 500 MHz")
    axes.axvline(0.5, color="0.5", linestyle=":", linewidth=0.8)
    axes.axvline(1.1, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("Frequency (MHz)")
    axes.legend(fontsize=8, loc="upper left")
    save_plot(plt, figure_handle, path)


def plot_pump(plt, folder, corners, path, run):
    curves = {}
    for corner in corners:
        run_folder = folder / "spec" / "cp" / corner
        up = read_wave(run_folder / "cp_up.txt", ["v-sweep", "i(vctl)"])
        down = read_wave(run_folder / "cp_dn.txt", ["v-sweep", "i(vctl)"])
        curves[corner] = (up, down)
    figure_handle, axes = new_plot(plt, "Pump currents, extracted lo_cp in the pump bench", run)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, (up, down)) in enumerate(curves.items()):
        colour = colours[index % len(colours)]
        axes.plot(up["v-sweep"], [1e6 * value for value in up["i(vctl)"]], color=colour,
                  linewidth=1, label=f"{corner} up")
        axes.plot(down["v-sweep"], [-1e6 * value for value in down["i(vctl)"]], color=colour,
                  linewidth=1, linestyle="--", label=f"{corner} down")
    axes.set_xlabel("Output voltage (V)")
    axes.set_ylabel("Current (uA)")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save_plot(plt, figure_handle, path)


def rising_edges(times, values, level):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def plot_lock(plt, config, path, run):
    corner_table = {corner["name"]: corner for corner in config["limits"]["corner"]}
    lock_values = [value for value in config["values"] if value["row"] == "lock"]
    if not lock_values:
        raise MissingFile(f"{config['folder']}/spec/values.csv has no lock row")
    slowest = max(lock_values, key=lambda value: value["value"])
    slow_corner, conditions = split_where(slowest["where"], corner_table)
    n = float(dict(re.findall(r"(\w+)=(\S+)", conditions))["n"])

    cases = []
    for corner in dict.fromkeys(["tt", slow_corner]):
        matches = [value for value in lock_values if split_where(value["where"], corner_table)[0] == corner
                   and float(dict(re.findall(r"(\w+)=(\S+)", value["where"]))["n"]) == n]
        if not matches:
            raise MissingFile(f"no lock figure at {corner} n={n:g}")
        folder = find_run(config["folder"] / "spec" / "lock", corner, {"n": n})
        wave = read_wave(folder / "lock_wave.txt", ["time", "ref", "vctrl"])
        release = deck_parameter(folder / "run.sp", "trelease")
        cycles = int(matches[0]["value"])
        edges = [edge for edge in rising_edges(wave["time"], wave["ref"], corner_table[corner]["vdd"] / 2)
                 if edge > release]
        if len(edges) < cycles:
            raise DatasheetError(f"{folder}/lock_wave.txt has {len(edges)} reference edges after release, "
                                 f"fewer than the {cycles} cycles to lock")
        cases.append((corner, wave, edges[cycles - 1], cycles))

    figure_handle, axes = new_plot(plt, f"Lock from vctrl = 0.8 V at N = {n:g}, extracted lo_cp in the loop",
                                   run)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, wave, locked, cycles) in enumerate(cases):
        colour = colours[index]
        axes.plot([1e6 * time for time in wave["time"]], wave["vctrl"], color=colour, linewidth=0.8,
                  label=f"{corner} vctrl")
        axes.axvline(1e6 * locked, color=colour, linestyle="--", linewidth=1,
                     label=f"{corner} lock detected, cycle {cycles}")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("vctrl (V)")
    axes.legend(fontsize=8)
    save_plot(plt, figure_handle, path)
    return n, slow_corner


def plot_loop(plt, folder, corners, path, run):
    curves = {}
    absent = []
    for corner in corners:
        for n in (40, 50):
            wave_path = folder / "spec" / "model" / corner / f"loop_gain_n{n}.txt"
            try:
                curves[(corner, n)] = read_wave(wave_path, ["freq_hz", "mag_db", "phase_deg"])
            except MissingFile:
                absent.append(wave_path)
    if absent:
        more = f" and {len(absent) - 1} more" if len(absent) > 1 else ""
        raise MissingFile(f"no file {absent[0]}{more}")
    figure_handle, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    magnitude.set_title("Sampled loop gain, model", fontsize=10)
    figure_handle.text(0.01, 0.01, f"Run: {run}", fontsize=7, color="0.35")
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners):
        for n, style in ((40, "-"), (50, "--")):
            wave = curves[(corner, n)]
            label = f"{corner} N = {n}"
            magnitude.semilogx(wave["freq_hz"], wave["mag_db"], color=colours[index], linestyle=style,
                               linewidth=0.9, label=label)
            phase.semilogx(wave["freq_hz"], wave["phase_deg"], color=colours[index], linestyle=style,
                           linewidth=0.9)
    magnitude.axhline(0, color="0.4", linewidth=0.6)
    phase.axhline(-180, color="0.4", linewidth=0.6)
    magnitude.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    magnitude.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save_plot(plt, figure_handle, path)


def plot_noise(plt, config, path, run):
    corner_table = {corner["name"]: corner for corner in config["limits"]["corner"]}
    noise_values = [value for value in config["values"] if value["row"] == "inband_pn"]
    if not noise_values:
        raise MissingFile(f"{config['folder']}/spec/values.csv has no inband_pn row")
    worst = split_where(max(noise_values, key=lambda value: value["value"])["where"], corner_table)[0]

    curves = {}
    for corner in dict.fromkeys(["tt", worst]):
        curves[corner] = read_wave(config["folder"] / "spec" / "model" / corner / "noise_closed.txt",
                                   ["freq_hz", "total_dbchz", "pump_dbchz", "filter_dbchz", "vco_dbchz"])

    figure_handle, axes = new_plot(plt, f"Closed-loop phase noise at N = {NOISE_N}, estimate from .noise", run)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    parts = (("total_dbchz", "total", "-", 1.4), ("pump_dbchz", "pump", "--", 0.8),
             ("filter_dbchz", "filter", ":", 0.8), ("vco_dbchz", "VCO bias path", "-.", 0.8))
    for index, (corner, wave) in enumerate(curves.items()):
        for column, name, style, width in parts:
            axes.semilogx(wave["freq_hz"], wave[column], color=colours[index], linestyle=style, linewidth=width,
                          label=f"{corner} {name}")
    axes.set_xlim(1e4, 1e7)
    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save_plot(plt, figure_handle, path)
    return worst


# Assembly

def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run")
    parser.add_argument("--run", required=True, help="the run, as printed under every table and plot")
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder that holds each configuration's output (lo_pll, lo_cp, lo_pll_powerup)")
    parser.add_argument("--doc", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--allow-missing", action="store_true",
                        help="write the datasheet even when a plot's files are not in the run")
    arguments = parser.parse_args()

    signoff = (ROOT / arguments.signoff).resolve()
    doc = (ROOT / arguments.doc).resolve()
    pending = load_pending(ROOT / "signoff" / "pending")

    configs = []
    for name, path in CONFIGS:
        limits = load_config(ROOT / path)
        folder = signoff / name
        values = read_values(folder)
        verdicts, verdict_source = read_verdicts(folder, limits["spec"])
        known = {spec["name"] for spec in limits["spec"]}
        strays = sorted({value["row"] for value in values} - known)
        if strays:
            raise DatasheetError(f"{folder}/spec/values.csv holds rows that {path} lacks: {', '.join(strays)}")
        configs.append({"name": name, "path": path, "limits": limits, "folder": folder, "values": values,
                        "verdicts": verdicts, "verdict_source": verdict_source, "pending": pending})

    pll = configs[0]
    corners = [corner["name"] for corner in pll["limits"]["corner"]]
    # the locked files may list the same corners in another order
    same = sorted(tuple(sorted(corner.items())) for corner in pll["limits"]["corner"])
    for config in configs[1:]:
        if sorted(tuple(sorted(corner.items())) for corner in config["limits"]["corner"]) != same:
            raise DatasheetError(f"{config['path']} has other corners than {pll['path']}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = [
        ("datasheet_vco.png", "VCO tuning at the five corners (vco bench, vco_curve.txt)",
         lambda path: plot_vco(plt, pll["folder"], corners, path, arguments.run)),
        ("datasheet_pump.png", "Up (solid) and down (dashed) pump currents against output voltage "
         "(cp bench, cp_up.txt and cp_dn.txt)",
         lambda path: plot_pump(plt, pll["folder"], corners, path, arguments.run)),
        ("datasheet_lock.png", "Lock transient at tt and at the slowest-locking corner (lock bench, lock_wave.txt)",
         lambda path: plot_lock(plt, pll, path, arguments.run)),
        ("datasheet_loop.png", "Sampled loop gain and phase, N = 40 and 50 (model bench, loop_gain_n40.txt "
         "and loop_gain_n50.txt)",
         lambda path: plot_loop(plt, pll["folder"], corners, path, arguments.run)),
        ("datasheet_noise.png", "Closed-loop phase noise at N = 45 and its parts, an estimate at tt and at the "
         "corner with the highest in-band figure (model bench, noise_closed.txt)",
         lambda path: plot_noise(plt, pll, path, arguments.run)),
    ]

    # Plots go to a scratch folder first, so that a failed run leaves doc/ as it was
    doc.mkdir(parents=True, exist_ok=True)
    written = {}
    missing = {}
    with tempfile.TemporaryDirectory(dir=doc, prefix=".datasheet-") as scratch:
        for file_name, caption, draw in plots:
            try:
                detail = draw(Path(scratch) / file_name)
                written[file_name] = (caption, detail)
            except MissingFile as error:
                missing[file_name] = (caption, str(error))
                print(f"datasheet: {file_name} not in this run: {error}", file=sys.stderr)
        if missing and not arguments.allow_missing:
            raise DatasheetError(f"{len(missing)} plot(s) lack their files, so nothing was written "
                                 "(--allow-missing writes the datasheet without them)")
        text = datasheet_text(arguments.run, configs, written, missing, plots)

        for file_name in written:
            os.replace(Path(scratch) / file_name, doc / file_name)
    for file_name in missing:
        (doc / file_name).unlink(missing_ok=True)
    (doc / "datasheet.md").write_text(text)

    print(f"datasheet: wrote {doc / 'datasheet.md'} and {len(written)} plot(s)"
          + (f", {len(missing)} not in this run" if missing else ""))
    return 0


def datasheet_text(run, configs, written, missing, plots):
    pll = configs[0]
    parts = []
    parts.append("# gerfalcon-lo datasheet\n")
    parts.append("<!-- Written by scripts/datasheet.py (make datasheet) from a sign-off run; edit the generator, not this file. -->\n")
    parts.append(
        "gerfalcon-lo is a hard integer-N charge-pump PLL macro on SKY130. It gives a receiver a quadrature "
        "local oscillator from 400 to 500 MHz in 10 MHz channels, locked to a 10 MHz reference, from -40 to "
        "125 C and 1.62 to 1.98 V. A four-stage differential ring VCO runs at the LO frequency and a 32-to-63 "
        "modulus chain divides it down to the reference. The loop filter is passive and second order, and I and "
        "Q are taken from ring taps two stages apart. While rst_n is low the filter is preset to about 0.8 V, "
        "near the lock point.\n")
    parts.append(
        "The figures below are those of one sign-off run, named under every table and plot. The pump core "
        "lo_cp is drawn, and the benches that hold it simulate its extracted netlist. Every other block is "
        "simulated from its schematic with estimated wire loads. No figure is trimmed, because the macro has no "
        "trim. doc/design.md describes the blocks and the loop.\n")

    parts.append("## Pins\n")
    parts.append(pins_table(run) + "\n")

    parts.append("## Operating conditions\n")
    parts.append("Every row is judged at these five corners unless its row says otherwise. "
                 "ibias takes 10 uA and ref_in a full-swing 10 MHz clock.\n")
    parts.append(corners_table(pll["limits"]["corner"], run) + "\n")

    parts.append("## Characteristics\n")
    parts.append(
        "Min and max are taken over every corner and condition of a row, with the place where each occurs. "
        "Typical is the tt figure. A mismatch row gives the mean less and plus three sigma of its samples. "
        "A row with no figure in this run is left blank with its verdict, and \"pending\" marks a row that "
        "signoff/pending lists as open. Source says which netlist gave the figure.\n")
    parts.append(rows_table(configs, run) + "\n")

    parts.append("## Curves\n")
    for file_name, caption, _ in plots:
        if file_name in written:
            detail = written[file_name][1]
            if file_name == "datasheet_lock.png" and detail:
                n, slow = detail
                caption = (f"Lock transient at N = {n:g}, at tt and at {slow}, the corner that locks slowest "
                           "in the lock row (lock bench, lock_wave.txt)")
            if file_name == "datasheet_noise.png" and detail:
                caption = (f"Closed-loop phase noise at N = {NOISE_N}, an estimate, at tt and at {detail}, the "
                           "corner with the highest in-band figure, with its parts: the pump, the filter and the "
                           "VCO's bias path referred to vctrl. Each corner's model bench ran its noise deck at "
                           "that corner's own lock level and wrote the curve (noise_closed.txt) from the .noise "
                           "densities with the continuous loop gain, which holds only well below fref/2; the "
                           "ring's own jitter is left out")
            parts.append(f"![{caption}]({file_name})\n")
            parts.append(f"{caption}.\n")
            parts.append(run_line(run) + "\n")
        else:
            parts.append(f"{caption}: not in this run ({missing[file_name][1]}).\n")
            parts.append(run_line(run) + "\n")

    parts.append("## Layout\n")
    layout = ROOT / "doc" / "lo_cp_layout.png"
    if not layout.is_file():
        raise DatasheetError(f"no {layout}")
    parts.append("![lo_cp layout](lo_cp_layout.png)\n")
    parts.append("The drawn pump core, lo_cp, rendered from build/lo_cp.gds by layout/render.py. "
                 "The run below judged that GDS (DRC, LVS and extraction in signoff/lo_cp.toml).\n")
    parts.append(run_line(run) + "\n")

    parts.append("## Sources\n")
    rows = []
    for config in configs:
        rows.append((config["path"], str(config["folder"].relative_to(ROOT)
                                         if config["folder"].is_relative_to(ROOT) else config["folder"]),
                     config["verdict_source"]))
    parts.append(table(["Configuration", "Output read", "Verdicts from"], rows) + "\n")
    parts.append(run_line(run) + "\n")
    return "\n".join(parts)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
