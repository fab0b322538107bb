#!/usr/bin/env python3
# ============================================================================
# curves.py    datasheet curves from a signoff run folder
# ============================================================================

import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {
    "typ": "black",
    "slow_cold": "tab:blue",
    "slow_hot": "tab:red",
    "fast_cold": "tab:cyan",
    "fast_hot": "tab:orange",
}
# x = UNITS - TAPS mu
UNITS = 5
TAPS = 4
SIZE = (6.0, 3.6)
ZOOM = 40e-6
DPI = 100


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    return path.read_text()


def read_table(path, columns, least_rows=2):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path} line {number}: a field is no number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} line {number}: a field is not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < least_rows:
        raise InputError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    return rows


def read_figures(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def figure(figures, path, name):
    if name not in figures:
        raise InputError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise InputError(f"{path}: {name} is no number: {figures[name]}")
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


def corner_temperature(folder):
    path = folder / "header.spice"
    match = re.search(r"^\.temp\s+(\S+)\s*$", read_text(path), re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no .temp line")
    try:
        return float(match.group(1))
    except ValueError:
        raise InputError(f"{path}: unreadable .temp line")


def ascending(rows, path):
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise InputError(f"{path}: first column runs backwards at {after[0]:g}")


# Corner folders first, then mismatch samples in order of their number
def run_folders(spec, bench):
    base = spec / bench
    if not base.is_dir():
        raise InputError(f"{base}: missing")
    folders = {folder.name: folder for folder in base.iterdir() if folder.is_dir()}
    for corner in CORNERS:
        if corner not in folders:
            raise InputError(f"{base}: no {corner} run")

    def order(name):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", name)
        if match:
            return (1, match.group(1), int(match.group(2)))
        if name in CORNERS:
            return (0, "", CORNERS.index(name))
        return (2, name, 0)

    return [folders[name] for name in sorted(folders, key=order)]


# Errors after and before the trim, one row a temperature
def read_errors(spec):
    runs = []
    for folder in run_folders(spec, "model"):
        path = folder / "errors.txt"
        rows = read_table(path, 3, least_rows=3)
        ascending(rows, path)
        runs.append((folder.name, rows))
    return runs


# Converted value of the model at typical from its points (T, ln x)
def read_characteristic(spec):
    path = spec / "model" / "typ" / "points.txt"
    rows = read_table(path, 2, least_rows=3)
    ascending(rows, path)
    return [(temperature, (UNITS - math.exp(log_ratio)) / TAPS) for temperature, log_ratio in rows]


def read_conversions(spec):
    points = []
    for folder in run_folders(spec, "conversion"):
        path = folder / "command.log"
        figures = read_figures(path)
        points.append((folder.name, corner_temperature(folder),
                       figure(figures, path, "mu_conversion"),
                       figure(figures, path, "mu_model")))
    return points


def read_noise(spec):
    folder = spec / "resolution" / "typ"
    path = folder / "density.txt"
    rows = read_table(path, 2, least_rows=10)
    ascending(rows, path)
    if any(density <= 0 or frequency <= 0 for frequency, density in rows):
        raise InputError(f"{path}: a frequency or density is not positive")
    log = folder / "command.log"
    figures = read_figures(log)
    names = ("white_nv", "flicker_1hz_nv", "flicker_alpha", "resolution_mk",
             "rms_density_mk", "inband_rms_uv")
    return rows, {name: figure(figures, log, name) for name in names}


# ngspice eprint table: time, then one level a node (0s, 1s, Uu and so on)
def read_events(path, nodes):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        if len(fields) != nodes + 1:
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {nodes + 1}")
        levels = []
        for field in fields[1:]:
            if field[0] not in "01UX":
                raise InputError(f"{path} line {number}: unreadable level {field}")
            levels.append(field[0] if field[0] in "01" else "U")
        if rows and time < rows[-1][0]:
            raise InputError(f"{path} line {number}: time runs backwards")
        rows.append([time] + levels)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two events")
    return rows


# No figure prints the reset release, so it is read from the deck's RST_N
# source.
def reset_release(folder):
    path = folder / "conversion.sp"
    match = re.search(r"^Vreset\s+\S+\s+\S+\s+PWL\(\s*0\s+0\s+(\S+)\s+0\s", read_text(path),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise InputError(f"{path}: no Vreset PWL")
    try:
        return float(match.group(1))
    except ValueError:
        raise InputError(f"{path}: unreadable reset release {match.group(1)}")


# V1 and BS at typical from reset release to the first DVALID
def read_conversion(spec):
    folder = spec / "conversion" / "typ"
    start = reset_release(folder)
    log = folder / "command.log"
    stop = 1e-6 * figure(read_figures(log), log, "first_valid_us")
    if stop <= start:
        raise InputError(f"{log}: first DVALID at {stop:g} s, before reset release at {start:g} s")

    path = folder / "waveform.txt"
    rows = read_table(path, 4)
    ascending(rows, path)
    if rows[0][0] > start or rows[-1][0] < stop:
        raise InputError(f"{path}: spans {rows[0][0]:g} to {rows[-1][0]:g} s, "
                         f"not {start:g} to {stop:g} s")
    window = [(time, v1p - v1m) for time, v1p, v1m, _ in rows if start <= time <= stop]

    path = folder / "bitstream_events.txt"
    events = read_events(path, 3)
    bits = [(time, bit) for time, _, bit, _ in events if start <= time <= stop]
    if not bits:
        raise InputError(f"{path}: no event from {start:g} to {stop:g} s")
    before = [bit for time, _, bit, _ in events if time < start]
    if before:
        bits.insert(0, (start, before[-1]))
    bits.append((stop, bits[-1][1]))
    if any(bit == "U" for _, bit in bits):
        raise InputError(f"{path}: BS unknown after reset release")
    return start, stop, window, bits


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def new_plot(title, xlabel, ylabel):
    figure_handle, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure_handle, axes


def save(figure_handle, path):
    figure_handle.tight_layout()
    figure_handle.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure_handle)


def error_curve(runs, column, title, path):
    figure_handle, axes = new_plot(title, "Temperature (C)", "Error (C)")
    samples = [rows for name, rows in runs if name not in CORNERS]
    for index, rows in enumerate(samples):
        axes.plot([row[0] for row in rows], [row[column] for row in rows], color="0.6",
                  linewidth=0.7, label=f"{len(samples)} mismatch samples, typ" if index == 0 else None)
    # The model bench sweeps temperature itself, so the cold and hot corners
    # of one process and supply give one curve under both names.
    curves = {}
    for name, rows in runs:
        if name in CORNERS:
            curves.setdefault(tuple(tuple(row) for row in rows), []).append(name)
    for rows, names in curves.items():
        axes.plot([row[0] for row in rows], [row[column] for row in rows],
                  color=COLOURS[names[0]], linewidth=1.4, marker=".", label=", ".join(names))
    axes.axhline(0.0, color="black", linewidth=0.5)
    # The legend stands beside the axes because inside them it covered the
    # slow corners' largest error at 125 C.
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(figure_handle, path)


def value_curve(characteristic, conversions, path):
    figure_handle, axes = new_plot("Converted value (model and extracted core)",
                                   "Temperature (C)", "mu = DOUT / R^2")
    axes.plot([row[0] for row in characteristic], [row[1] for row in characteristic],
              color="black", linewidth=1.2, label="model, typ, R 2500")
    for index, (name, temperature, transistor, model) in enumerate(conversions):
        colour = COLOURS.get(name, "tab:purple")
        axes.plot(temperature, transistor, linestyle="none", marker="o", markersize=6,
                  markerfacecolor="none", color=colour,
                  label=f"{name}, extracted core, R 128" if name in CORNERS else None)
        axes.plot(temperature, model, linestyle="none", marker="x", markersize=5,
                  color=colour, label="model of each run, R 128" if index == 0 else None)
    samples = sorted({name.split("_sample_")[0] for name, *_ in conversions if name not in CORNERS})
    if samples:
        axes.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="tab:purple",
                  label=f"{', '.join(samples)} mismatch samples, extracted core")
    axes.legend(fontsize=7, loc="lower right")
    save(figure_handle, path)


def noise_curve(rows, figures, path):
    figure_handle, axes = new_plot("Input-referred noise at 27 C (.noise, extracted core, ota1 schematic)",
                                   "Frequency (Hz)", "Density (nV/rtHz)")
    frequencies = [row[0] for row in rows]
    axes.loglog(frequencies, [1e9 * row[1] for row in rows], color="black", linewidth=1.2,
                label=".noise")
    white = figures["white_nv"] ** 2
    flicker = figures["flicker_1hz_nv"] ** 2
    alpha = figures["flicker_alpha"]
    axes.loglog(frequencies, [math.sqrt(white + flicker * frequency ** -alpha)
                              for frequency in frequencies],
                color="tab:red", linestyle="--", linewidth=1.0, label="white plus flicker fit")
    text = (f"in band {figures['inband_rms_uv']:.2f} uV rms\n"
            f"from the density {figures['rms_density_mk']:.2f} mK rms\n"
            f"resolution estimate {figures['resolution_mk']:.2f} mK rms")
    axes.text(0.97, 0.95, text, transform=axes.transAxes, fontsize=7,
              horizontalalignment="right", verticalalignment="top",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.legend(fontsize=7, loc="lower left")
    save(figure_handle, path)


# The whole conversion on the left, its first bits after reset release on
# the right
def conversion_curve(start, stop, window, bits, path):
    figure_handle, axes = plt.subplots(
        2, 2, figsize=SIZE, dpi=DPI, sharex="col",
        gridspec_kw={"height_ratios": [3, 1], "width_ratios": [2, 1]})
    figure_handle.suptitle("One conversion at typ, R 128 (extracted core)", fontsize=9)
    spans = ((start, stop), (start, min(stop, start + ZOOM)))
    for column, (first, last) in enumerate(spans):
        upper, lower = axes[0][column], axes[1][column]
        shown = [(time, value) for time, value in window if first <= time <= last]
        upper.plot([1e6 * time for time, _ in shown], [1e3 * value for _, value in shown],
                   color="black", linewidth=0.5)
        upper.grid(True, linewidth=0.4, alpha=0.5)
        lower.step([1e6 * time for time, _ in bits], [int(bit) for _, bit in bits],
                   where="post", color="tab:blue", linewidth=0.5)
        lower.set_ylim(-0.2, 1.2)
        lower.set_yticks([0, 1])
        lower.set_xlabel("Time (us)")
        lower.set_xlim(1e6 * first, 1e6 * last)
    axes[0][0].set_ylabel("V1P - V1M (mV)")
    axes[1][0].set_ylabel("BS")
    axes[0][1].set_title("after reset release", fontsize=8)
    save(figure_handle, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: curves.py RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = (pathlib.Path(argument) for argument in arguments)
    spec = run / "spec"

    # Every input is read before any curve is drawn, so a bad run leaves the
    # old curves in place.
    try:
        runs = read_errors(spec)
        characteristic = read_characteristic(spec)
        conversions = read_conversions(spec)
        noise_rows, noise_figures = read_noise(spec)
        conversion = read_conversion(spec)
    except InputError as problem:
        print(f"curves: {problem}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    error_curve(runs, 1, "Error after the one-point trim at 27 C (model)",
                output / "error_after_trim.png")
    error_curve(runs, 2, "Error before trim (model)", output / "error_before_trim.png")
    value_curve(characteristic, conversions, output / "converted_value.png")
    noise_curve(noise_rows, noise_figures, output / "noise_density.png")
    conversion_curve(*conversion, output / "conversion_typ.png")
    for name in ("error_after_trim", "error_before_trim", "converted_value",
                 "noise_density", "conversion_typ"):
        path = output / f"{name}.png"
        print(f"{path}  {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
