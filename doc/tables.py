#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tables.py    datasheet tables from signoff runs
# ------------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Command benches carry no netlist into their run folder.
COMMAND_VIEWS = {
    "model":     "model",
    "sequencer": "RTL, Icarus",
    "flow":      "routed logic, OpenROAD",
}
EXTRACTED_VIEW = "extracted core"
SCHEMATIC_VIEW = "schematic"

SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")
STRETCH = re.compile(r"^stretch row (\w+), (.*)$")


class TableError(Exception):
    pass


# ---- Configuration -------------------------------------------------------------

def read_config(path):
    """Rows and corners of a configuration and the files that it includes."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None

    includes = config.get("include", [])
    included = [read_config(name) for name in ([includes] if isinstance(includes, str) else includes)]
    specs = [spec for rows, _ in included for spec in rows] + config.get("spec", [])
    corners = {corner["name"]: corner for _, table in included for corner in table.values()}
    corners.update({corner["name"]: corner for corner in config.get("corner", [])})
    return specs, corners


# ---- Signoff run -----------------------------------------------------------------

def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
            values.setdefault(row["row"], []).append((row["where"], value))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}:{number}: unreadable row {row}") from None
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        # Stretch rows gate nothing, so they stand in the notes only.
        for note in spec["notes"]:
            match = STRETCH.match(note)
            if match:
                items[match[1]] = {"name": match[1], "status": "pass" if match[2].startswith("met") else "fail"}
        return report["name"], items, path.stat().st_mtime
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path} has no spec items") from None


def view(run, bench):
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    folder = Path(run) / "spec" / bench
    netlists = sorted(folder.glob("*/cells.spice"))
    if not netlists:
        raise TableError(f"no run of the {bench} bench in {folder}, so its view is unknown")
    extracted = [path for path in netlists if "sustz_core, extracted" in path.read_text()]
    if extracted and len(extracted) != len(netlists):
        raise TableError(f"only some runs of {bench} simulate the extracted core")
    return EXTRACTED_VIEW if extracted else SCHEMATIC_VIEW


# ---- Formatting ------------------------------------------------------------------

def number(value):
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"{number(low)} min"
    return f"{number(high)} max"


def conditions(spec):
    if spec["figure"].split(".")[0] in COMMAND_VIEWS and spec["figure"].split(".")[0] != "model":
        return "no analog corner"
    words = []
    for key, value in spec.get("at", {}).items():
        choices = value if isinstance(value, list) else [value]
        if key == "temp":
            words.append(" and ".join(f"{choice} C" for choice in choices))
        elif key == "vdd":
            words.append(" and ".join(f"{choice} V" for choice in choices))
        else:
            words.append(f"{key} " + " and ".join(str(choice) for choice in choices))
    if spec.get("samples"):
        words.append(f"{spec['samples']} samples at tt")
    elif spec.get("corners"):
        words.append(", ".join(spec["corners"]) + " only")
    return ", ".join(words) or "five corners"


def corner_of(where):
    name = where.split()[0]
    if name not in CORNERS:
        raise TableError(f"unknown corner in '{where}'")
    return name


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


# ---- Electrical characteristics --------------------------------------------------

def electrical(config, run, label):
    specs, _ = read_config(config)
    values = read_values(run)
    name, items, _ = read_report(run)

    rows = []
    for spec in specs:
        row, bench = spec["name"], spec["figure"].split(".")[0]
        found = values.get(row, [])
        item = items.get(row)
        if item is None:
            raise TableError(f"row {row} is not in the report of {run}")

        if not found:
            low = typical = high = "not measured"
            shown_view = COMMAND_VIEWS.get(bench, "")
        else:
            figures = [value for _, value in found]
            if spec.get("samples"):
                typical = number(sum(figures) / len(figures)) + " (mean)"
            else:
                nominal = [value for where, value in found if corner_of(where) == "tt"]
                if not nominal:
                    raise TableError(f"row {row} has no figure at tt")
                typical = number(min(nominal)) if min(nominal) == max(nominal) else \
                    f"{number(min(nominal))} to {number(max(nominal))}"
            low, high = number(min(figures)), number(max(figures))
            shown_view = view(run, bench)

        if item["status"] == "pass":
            status = "met"
        elif found:
            status = "unmet"
        else:
            status = "not measured"
        if spec.get("stretch"):
            status += ", stretch"

        rows.append([spec.get("about", row), conditions(spec), low, typical, high, limit(spec),
                     spec.get("unit", ""), shown_view, status])

    text = [f".. Generated by doc/tables.py from spec/values.csv of {label}. Do not edit.", "",
            f"The table below holds every row of the specification and of the design review, from {label}. "
            "Typ is the tt figure, and min and max are taken over the five corners, or over the "
            "mismatch samples where the conditions name samples. "
            "A row that is not measured has no bench in that run yet.", ""]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "View", "Status"]
    text += list_table([30, 12, 8, 8, 8, 10, 7, 10, 7], header, rows)
    return "\n".join(text) + "\n"


# ---- Runs beside sign-off --------------------------------------------------------

def read_summary(folder, bench, corner, names):
    """Figures that signoff sim printed for one bench run."""
    path = Path(folder) / f"{bench}.{corner}.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        match = SUMMARY.match(line)
        if match and match[1] == bench and match[2] == corner:
            figures = {}
            for pair in match[3].split(", "):
                key, _, value = pair.partition("=")
                try:
                    figures[key] = float(value)
                except ValueError:
                    raise TableError(f"{path}: unreadable figure '{pair}'") from None
            missing = [name for name in names if name not in figures]
            if missing:
                raise TableError(f"{path}: no {', '.join(missing)}")
            return figures
    raise TableError(f"{path}: no line of figures for {bench} at {corner}")


def noise_at(folder, corner, frequency):
    path = Path(folder) / "spec" / "noisespec" / corner / "noisespec.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    header = lines[0].split()
    if "frequency" not in header or "inoise_spectrum" not in header:
        raise TableError(f"{path}: header without frequency or inoise_spectrum")
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != len(header):
                raise ValueError
            point = float(words[header.index("frequency")])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if abs(point / frequency - 1) < 1e-6:
            return float(words[header.index("inoise_spectrum")])
    raise TableError(f"{path}: no point at {frequency:g} Hz")


def supply(config, folder, label):
    _, corners = read_config(config)
    rows = []
    for corner in CORNERS:
        figures = read_summary(folder, "psrr", corner,
                               ["dark_out_mv", "psrr_1k_db", "psrr_100k_db", "psrr_1m_db"])
        setting = corners[corner]
        rows.append([corner, f"{setting['vdd']}", f"{setting['temp']}", f"{figures['dark_out_mv']:.1f}",
                     f"{figures['psrr_1k_db']:.1f}", f"{figures['psrr_100k_db']:.1f}",
                     f"{figures['psrr_1m_db']:.1f}"])
    text = [f".. Generated by doc/tables.py from {label}. Do not edit.", "",
            f"The dark OUT level and the supply gain to OUT at each corner are listed below, from the psrr "
            f"bench in {label}. The supply gain is 20 log10 \\|v(out)/v(vdd)\\|, so a negative "
            "figure is rejection.", ""]
    header = ["Corner", "VDD (V)", "Temp (C)", "Dark OUT (mV)", "1 kHz (dB)", "100 kHz (dB)", "1 MHz (dB)"]
    text += list_table([12, 10, 10, 14, 12, 12, 12], header, rows)
    return "\n".join(text) + "\n"


def noise(config, folder, label):
    _, corners = read_config(config)
    rows = []
    for corner in ["tt", "ff_hot"]:
        figures = read_summary(folder, "noisespec", corner,
                               ["out_noise_10m_uv", "out_noise_100m_uv", "integration_error_pct"])
        setting = corners[corner]
        rows.append([corner, f"{setting['temp']}", f"{noise_at(folder, corner, 1e5) / 1e-12:.3f}",
                     f"{figures['out_noise_10m_uv']:.0f}", f"{figures['out_noise_100m_uv']:.0f}"])
    text = [f".. Generated by doc/tables.py from {label}. Do not edit.", "",
            f"The noise of the dark channel is listed below, from the noisespec bench in {label}. "
            "The input-referred density is read from its spectrum, and the output noise is integrated "
            "from 100 Hz.", ""]
    header = ["Corner", "Temp (C)", "Input noise at 100 kHz (pA/rtHz)", "Output to 10 MHz (uV rms)",
              "Output to 100 MHz (uV rms)"]
    text += list_table([12, 10, 24, 22, 22], header, rows)
    return "\n".join(text) + "\n"


# ---- Command line ----------------------------------------------------------------

# ---- Model ---------------------------------------------------------------------

MODEL_PARAMETERS = [
    ("Rf",                    "rf_kohm",   1.0,   "{:.1f}", "kOhm"),
    ("Cf",                    "cf_ff",     1.0,   "{:.1f}", "fF"),
    ("CT",                    "ct_pf",     1.0,   "{:.3f}", "pF"),
    ("A0",                    "a0_db",     1.0,   "{:.1f}", "dB"),
    ("p1",                    "p1_hz",     1e-3,  "{:.1f}", "kHz"),
    ("z",                     "zero_hz",   1e-6,  "{:.2f}", "MHz"),
    ("p2",                    "p2_hz",     1e-6,  "{:.2f}", "MHz"),
    ("en at 100 kHz",         "en_nv",     1.0,   "{:.1f}", "nV/rtHz"),
    ("I_S at the dark level", "source_ua", 1.0,   "{:.2f}", "uA"),
]

MODEL_RECORDS = [
    ("Output noise, 1 kHz to 100 MHz (mV rms)",           "noise_rms_mv",       "{:.2f}"),
    ("SNR of a 500 nA pulse (dB)",                        "snr_db",             "{:.1f}"),
    ("Mean step of 300 pulses of 500 nA, dark (mV)",      "train_0u_step_mv",   "{:.1f}"),
    ("The same on 1 uA of ambient current (mV)",          "train_1u_step_mv",   "{:.1f}"),
    ("The same on 2 uA of ambient current (mV)",          "train_2u_step_mv",   "{:.1f}"),
    ("Spread of the steps with the output noise (mV rms)", "train_0u_spread_mv", "{:.2f}"),
]

MODEL_STRETCH = [
    ("Compression at 3 uA (%), model",        "compression_pct",            "{:.1f}"),
    ("Compression at 3 uA (%), transistors",  "compression_transistor_pct", "{:.1f}"),
    ("Swing at 3 uA (mV), model",             "swing_mv",                   "{:.0f}"),
    ("Swing at 3 uA (mV), transistors",       "swing_transistor_mv",        "{:.0f}"),
]


def model_figures(run, folder):
    path = Path(run) / "spec" / "model" / folder / "command.log"
    if not path.is_file():
        raise TableError(f"no {path}; the model bench did not run there")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^([a-z0-9_]+) = (\S+)$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: unparsed figure line '{line}'")
    return figures


def model_row(figures, label, name, scale, form):
    cells = [label]
    for corner, table in zip(CORNERS, figures):
        if name not in table:
            raise TableError(f"the model bench printed no {name} at {corner}")
        cells.append(form.format(table[name] * scale))
    return cells


def model(config, run, label):
    """Model parameters and long records at each corner's own supply, and the stretch figures at 1.62 V."""
    own = [model_figures(run, corner) for corner in CORNERS]
    low = [model_figures(run, f"{corner}_vdd_1.62") for corner in CORNERS]

    parameters = [model_row(own, name, key, scale, form) + [unit]
                  for name, key, scale, form, unit in MODEL_PARAMETERS]
    records = [model_row(own, name, key, 1.0, form) for name, key, form in MODEL_RECORDS]
    stretch = [model_row(low, name, key, 1.0, form) for name, key, form in MODEL_STRETCH]

    text = [f".. Generated by doc/tables.py from the model bench of {label}. Do not edit.", "",
            f"The fitted parameters at each corner are listed below ({label}).", ""]
    text += list_table([28, 12, 12, 12, 12, 12, 12], ["Parameter"] + CORNERS + ["Unit"], parameters)
    text += ["", "The long records at each corner's own supply are listed below.", ""]
    text += list_table([40, 12, 12, 12, 12, 12], ["Record"] + CORNERS, records)
    stretch_text = [f".. Generated by doc/tables.py from the model bench of {label}. Do not edit.", "",
                    "The stretch figures at 1.62 V are listed below, with the transistors' DC sweep of "
                    "the same bench beside the model.", ""]
    stretch_text += list_table([40, 12, 12, 12, 12, 12], ["Figure at 1.62 V"] + CORNERS, stretch)
    return "\n".join(text) + "\n", "\n".join(stretch_text) + "\n"


def date_of(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/tables.py")
    parser.add_argument("--config", default="signoff/sustz.toml")
    parser.add_argument("--run", default="build/signoff/sustz", help="signoff run folder")
    parser.add_argument("--label", help="name of the run (default: from its report.json)")
    parser.add_argument("--datasheet", default="build/datasheet", help="folder of make datasheet-runs")
    parser.add_argument("--datasheet-label", help="name of those runs (default: make datasheet-runs and its date)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    try:
        name, _, made = read_report(arguments.run)
        label = arguments.label or \
            f"signoff run signoff/{name}.toml of {datetime.date.fromtimestamp(made).isoformat()}"
        if not Path(arguments.datasheet).is_dir():
            raise TableError(f"no folder {arguments.datasheet}; run make datasheet-runs first")
        first = Path(arguments.datasheet) / "psrr.tt.txt"
        if not arguments.datasheet_label and not first.is_file():
            raise TableError(f"no {first}; run make datasheet-runs first")
        datasheet_label = arguments.datasheet_label or f"make datasheet-runs of {date_of(first)}"

        outputs = {
            "electrical.rst": electrical(arguments.config, arguments.run, label),
            "supply.rst":     supply(arguments.config, arguments.datasheet, datasheet_label),
            "noise.rst":      noise(arguments.config, arguments.datasheet, datasheet_label),
        }
        outputs["model.rst"], outputs["stretch.rst"] = model(arguments.config, arguments.run, label)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    for filename, text in outputs.items():
        path = Path(arguments.out) / filename
        path.write_text(text)
        print(f"{path}: {text.count(chr(10))} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
