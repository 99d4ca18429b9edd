#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet plots from signoff run folders
# ------------------------------------------------------------------------------
import argparse
import datetime
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS    = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE_IN    = (6.4, 4.0)
DPI        = 100
MAX_BYTES  = 100_000
NOISE_LIMIT_PA = 0.6

# Plot name: bench, corners, data file, output file
PLOTS = {
    "ac":       ("ac",        CORNERS,          "ac.txt",        "sustz_transimpedance.png"),
    "teststep": ("teststep",  ["tt"],           "teststep.txt",  "sustz_teststep.png"),
    "noise":    ("noisespec", ["tt", "ff_hot"], "noisespec.txt", "sustz_noise.png"),
    "model":    ("model",     ["tt"],           "model_zt.txt",  "sustz_model.png"),
}


class PlotError(Exception):
    pass


# ---- Inputs --------------------------------------------------------------------

def read_columns(path, names):
    """Named columns of a wrdata file with a header line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header ({' '.join(header)})")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two data lines")
    return {name: columns[name] for name in names}


def check_rising(path, name, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotError(f"{path}: {name} does not rise from line to line")


def check_positive(path, name, values):
    if any(value <= 0 for value in values):
        raise PlotError(f"{path}: {name} has a value of zero or less on a log axis")


def locate(source, bench, corner, filename, single=False):
    """Data file of one bench run, from a signoff folder of either layout, or a file."""
    path = Path(source)
    if path.is_file():
        return path
    candidates = [
        path / "spec" / bench / corner / filename,
        path.parent / f"{path.name}.sim.{bench}" / "spec" / bench / corner / filename,
        path / bench / corner / filename,
    ]
    if single:
        candidates.append(path / filename)
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    listed = "\n  ".join(str(candidate) for candidate in candidates)
    raise PlotError(f"no {filename} of the {bench} bench at {corner}; looked for\n  {listed}")


def sources(items, bench, corners, filename):
    """Files per corner from run folders or CORNER=FILE items."""
    explicit, folders = {}, []
    for item in items:
        if "=" in item:
            corner, file = item.split("=", 1)
            if corner not in corners:
                raise PlotError(f"{item}: {bench} is plotted at {', '.join(corners)} only")
            explicit[corner] = file
        else:
            folders.append(item)

    files = {}
    for corner in corners:
        if corner in explicit:
            files[corner] = locate(explicit[corner], bench, corner, filename, single=True)
            continue
        errors = []
        for folder in folders:
            try:
                files[corner] = locate(folder, bench, corner, filename)
                break
            except PlotError as error:
                errors.append(str(error))
        if corner not in files:
            raise PlotError("\n".join(errors) or f"no source given for {bench} at {corner}")
    return files


def default_label(items):
    """signoff run NAME, DATE from the report.json of a run folder."""
    for item in items:
        report = Path(item) / "report.json"
        if report.is_file():
            try:
                name = json.loads(report.read_text())["name"]
            except (ValueError, KeyError):
                raise PlotError(f"{report}: no run name in it") from None
            date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
            return f"signoff run signoff/{name}.toml of {date}"
    raise PlotError(f"no report.json in {', '.join(items)} to name the run from")


# ---- Figures ---------------------------------------------------------------------

def new_figure(title, label, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    return figure, [row[0] for row in axes]


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"{path}: {size} bytes")


def plot_spectra(axis, files, column, scale, method):
    for corner, path in files.items():
        data = read_columns(path, ["frequency", column])
        check_rising(path, "frequency", data["frequency"])
        check_positive(path, column, data[column])
        getattr(axis, method)(data["frequency"], [value / scale for value in data[column]], label=corner, linewidth=1)


def plot_ac(files, label, out):
    figure, (axis,) = new_figure("Transimpedance against frequency", label)
    plot_spectra(axis, files, "z", 1e3, "semilogx")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|Z| (kOhm)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out)


def plot_teststep(files, label, out):
    path = files["tt"]
    data = read_columns(path, ["time", "v(out)", "v(ctl)", "v(valid)", "v(xdut.inj_on)"])
    check_rising(path, "time", data["time"])
    time_us = [value * 1e6 for value in data["time"]]
    supply = max(data["v(valid)"] + data["v(xdut.inj_on)"])
    if supply <= 0:
        raise PlotError(f"{path}: VALID and INJ_ON never rise")

    figure, (top, bottom) = new_figure("Test-mode step at tt", label, rows=2)
    top.plot(time_us, data["v(out)"], linewidth=0.8)
    top.set_ylabel("OUT (V)")
    top.grid(True, linewidth=0.3)

    traces = [("bench step", data["v(ctl)"], 1.0), ("INJ_ON", data["v(xdut.inj_on)"], supply),
              ("VALID", data["v(valid)"], supply)]
    for offset, (name, values, scale) in enumerate(traces):
        bottom.plot(time_us, [offset * 1.5 + value / scale for value in values], linewidth=0.8)
        bottom.text(time_us[-1], offset * 1.5 + 0.3, " " + name, fontsize=7, va="center")
    bottom.set_yticks([])
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(time_us[0], time_us[-1] * 1.12)
    save(figure, out)


def plot_noise(files, label, out):
    figure, (axis,) = new_figure("Input-referred current noise", label)
    plot_spectra(axis, files, "inoise_spectrum", 1e-12, "loglog")
    axis.plot([1e5], [NOISE_LIMIT_PA], marker="v", color="black", linestyle="none",
              label="limit at 100 kHz, 70 C")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise (pA/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out)


def plot_model(files, label, out):
    path = files["tt"]
    data = read_columns(path, ["frequency_hz", "model_ohm", "transistor_ohm"])
    check_rising(path, "frequency_hz", data["frequency_hz"])
    check_positive(path, "model_ohm", data["model_ohm"])
    check_positive(path, "transistor_ohm", data["transistor_ohm"])
    figure, (axis,) = new_figure("Model against transistors at tt", label)
    axis.semilogx(data["frequency_hz"], [value / 1e3 for value in data["transistor_ohm"]],
                  label="transistors", linewidth=1.5)
    axis.semilogx(data["frequency_hz"], [value / 1e3 for value in data["model_ohm"]],
                  label="model", linewidth=1, linestyle="--")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|Z| (kOhm)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out)


DRAW = {"ac": plot_ac, "teststep": plot_teststep, "noise": plot_noise, "model": plot_model}


# ---- Command line ----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"{', '.join(PLOTS)} (default: ac teststep noise)")
    parser.add_argument("--run", default="build/signoff/sustz", help="signoff run folder")
    parser.add_argument("--label", help="the run's name for the captions (default: from its report.json)")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    for name in PLOTS:
        parser.add_argument(f"--{name}", nargs="+", metavar="SOURCE",
                            help=f"run folders or CORNER=FILE for the {name} plot (default: --run)")
        parser.add_argument(f"--{name}-label", help=f"caption of the {name} plot (default: --label)")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    status = 0
    for name in arguments.plots or ["ac", "teststep", "noise"]:
        bench, corners, filename, output = PLOTS[name]
        given = getattr(arguments, name)
        try:
            label = getattr(arguments, f"{name}_label")
            if not label and not given:
                label = arguments.label or default_label([arguments.run])
            elif not label:
                try:
                    label = default_label(given)
                except PlotError as error:
                    raise PlotError(f"{error}; give --{name}-label") from None
            files = sources(given or [arguments.run], bench, corners, filename)
            DRAW[name](files, label, Path(arguments.out) / output)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
