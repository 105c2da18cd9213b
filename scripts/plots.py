# Datasheet plots

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100
SIZE_LIMIT_KB = 100
PALETTE_COLOURS = 96
WINDOW_S = (15.35e-6, 16.35e-6)
PLOTTED_MEANS_V = (1.2, 1.5, 1.7)
SWEEP_HEADER = ["corner", "rload_ohm", "vmean_v", "source", "efficiency_pct",
                "tracking_mv", "switching_mhz", "status"]
CORNER_NAMES = {"typ": "typ (tt, 3.3 V, 27 C)", "slow": "slow (ss, 3.0 V, -20 C)",
                "fast": "fast (ff, 3.6 V, 85 C)"}
DRAWN_CELLS = ["opamp", "trim_dac"]


# Raised for an input that is missing or cannot be read
class InputError(Exception):
    pass


# Stop on a missing input and name the target that writes it
def need(path, target):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing; `{target}` writes it")


# Read the numeric columns that ngspice's wrdata writes
def read_table(path, target, columns):
    need(path, target)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not re.match(r"^[-+0-9.]", fields[0]):
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{path}:{number}: not a number in '{line.strip()}'")
            if len(values) not in columns:
                raise InputError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if not rows:
        raise InputError(f"{path} holds no data; rerun `{target}`")
    return rows


# Tell from a run's cells.spice whether the drawn cells were extracted
def netlist_kind(run, target):
    path = os.path.join(run, "cells.spice")
    need(path, target)
    with open(path) as handle:
        text = handle.read()
    kinds = []
    for cell in DRAWN_CELLS:
        if re.search(rf"^\* {cell}, extracted", text, re.M):
            kinds.append("extracted")
        elif re.search(rf"^\*\* sch_path: .*/{cell}\.sch$", text, re.M):
            kinds.append("schematic")
        else:
            raise InputError(f"{path} holds no {cell}; rerun `{target}`")
    if kinds[0] == kinds[1]:
        return f"op-amp and trim DAC {kinds[0]}"
    return f"op-amp {kinds[0]}, trim DAC {kinds[1]}"


# Take one printed figure from a run's log
def printed_figure(log, name, target):
    need(log, target)
    with open(log) as handle:
        for line in handle:
            found = re.match(rf"^{name} = (\S+)$", line.strip())
            if found:
                return float(found.group(1))
    raise InputError(f"{log} prints no {name}; rerun `{target}`")


# Write one plot and hold it to the size limit
def save(figure, out, name):
    path = os.path.join(out, name + ".png")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Store with a small palette to keep the docs light
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=PALETTE_COLOURS, method=Image.Quantize.FASTOCTREE)
    small.save(path, optimize=True)
    size_kb = os.path.getsize(path) / 1024
    print(f"wrote {path}, {size_kb:.0f} kB")
    if size_kb > SIZE_LIMIT_KB:
        raise InputError(f"{path} is {size_kb:.0f} kB, over {SIZE_LIMIT_KB} kB")


# Open an 800 x 500 px figure
def new_figure():
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, layout="constrained")

    # Leave a strip at the bottom for the caption
    figure.get_layout_engine().set(rect=(0, 0.035, 1, 0.965))
    return figure, axes


# Efficiency against load from the sweep

# Read the sweep's rows, failed ones included
def read_sweep(path):
    target = "make sweep-eff"
    need(path, target)
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != SWEEP_HEADER:
            raise InputError(f"{path}: header {header}, expected {','.join(SWEEP_HEADER)}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(SWEEP_HEADER):
                raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(SWEEP_HEADER)}")
            row = dict(zip(SWEEP_HEADER, (field.strip() for field in fields)))
            if row["source"] not in ("model", "transistors"):
                raise InputError(f"{path}:{number}: source '{row['source']}'")
            if not row["status"] or not row["corner"]:
                raise InputError(f"{path}:{number}: empty corner or status")
            try:
                for key in ("rload_ohm", "vmean_v"):
                    row[key] = float(row[key])
                if row["status"] == "ok":
                    row["efficiency_pct"] = float(row["efficiency_pct"])
            except ValueError:
                raise InputError(f"{path}:{number}: not a number in '{','.join(fields)}'")
            rows.append(row)
    if not rows:
        raise InputError(f"{path} holds no rows; rerun `{target}`")
    return rows


# Load the efficiency sweep
def read_efficiency(args):
    rows = read_sweep(args.sweep)
    for mean in PLOTTED_MEANS_V:
        if not any(row["corner"] == "typ" and row["source"] == "model" and row["status"] == "ok"
                   and abs(row["vmean_v"] - mean) < 1e-6 for row in rows):
            raise InputError(f"{args.sweep} has no model row at typ and {mean} V with status ok")

    # Tell the transistor checks' netlists from the cells that the sweep simulated
    kind = None
    if any(row["source"] == "transistors" for row in rows):
        kind = netlist_kind(os.path.join(os.path.dirname(args.sweep), "transistors"), "make sweep-eff")
    return rows, args.sweep, kind


# Draw the model lines and the transistor markers
def draw_efficiency(data, out):
    rows, sweep, kind = data
    means = PLOTTED_MEANS_V
    plotted = [row for row in rows if any(abs(row["vmean_v"] - mean) < 1e-6 for mean in means)]
    good = [row for row in plotted if row["status"] == "ok"]
    failed = [row for row in plotted if row["status"] != "ok"]
    elsewhere = sum(1 for row in rows if row["status"] != "ok") - len(failed)

    figure, axes = new_figure()
    colours = plt.get_cmap("tab10")
    styles = {"typ": ("-", 2.2), "slow": ("--", 0.9), "fast": (":", 1.2)}
    markers = {"typ": "o", "slow": "v", "fast": "^"}
    handles = []
    for index, mean in enumerate(means):
        colour = colours(index)
        handles.append(Line2D([], [], color=colour, linewidth=2.2, label=f"{mean:.1f} V mean"))

        # Draw the model at each corner
        for corner, (style, width) in styles.items():
            points = sorted((row["rload_ohm"], row["efficiency_pct"]) for row in good
                            if row["source"] == "model" and row["corner"] == corner
                            and abs(row["vmean_v"] - mean) < 1e-6)
            if points:
                axes.plot([p[0] for p in points], [p[1] for p in points], style,
                          linewidth=width, color=colour)

        # Mark the transistor spot checks
        for row in good:
            if row["source"] == "transistors" and abs(row["vmean_v"] - mean) < 1e-6:
                axes.plot(row["rload_ohm"], row["efficiency_pct"], markers.get(row["corner"], "s"),
                          color=colour, markersize=8, markeredgecolor="black")

    for corner, (style, width) in styles.items():
        handles.append(Line2D([], [], color="black", linestyle=style, linewidth=width,
                              label=f"model, {corner}"))
    spot_corners = sorted({row["corner"] for row in good if row["source"] == "transistors"})
    for corner in spot_corners:
        handles.append(Line2D([], [], color="white", marker=markers.get(corner, "s"),
                              markerfacecolor="lightgray", markeredgecolor="black", markersize=8,
                              label=f"transistors, {corner}"))
    axes.legend(handles=handles, fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))

    axes.set_xlabel("PA load (ohm)")
    axes.set_ylabel("Efficiency (%)")
    axes.grid(True, alpha=0.3)
    title = "Efficiency against PA load at each output mean\nlines from the averaged model"
    if kind:
        title += f", markers from transistors with the {kind}"
    axes.set_title(title, fontsize=10)
    if failed:
        words = sorted({row["status"] for row in failed})
        note = f"{len(failed)} sweep points failed and are left out ({', '.join(words)})"
    else:
        note = "no sweep point at these means failed"
    if elsewhere:
        note += f", {elsewhere} more failed at other means"
    figure.text(0.01, 0.012, f"{note}. Source: make sweep-eff, {os.path.basename(sweep)}", fontsize=7, color="dimgray")
    save(figure, out, "efficiency")


# Output and envelope over one period

# Load one envelope period of the typical run
def read_envelope(args):
    target = "make tb-typ"
    run = os.path.join(args.build, "runs", "envelope_typ")
    rows = read_table(os.path.join(run, "envelope_wave.txt"), target, (3, 4))
    kind = netlist_kind(run, target)
    tracking = printed_figure(os.path.join(run, "run.log"), "tracking_mv", target)
    start, stop = WINDOW_S
    if rows[-1][0] < stop:
        raise InputError(f"{run}/envelope_wave.txt ends at {rows[-1][0] * 1e6:.2f} us, "
                         f"before {stop * 1e6:.1f} us; rerun `{target}`")
    window = [row for row in rows if start <= row[0] <= stop]
    return window, kind, tracking


# Draw vout over env
def draw_envelope(data, out):
    window, kind, tracking = data
    start, stop = WINDOW_S
    time_us = [row[0] * 1e6 for row in window]
    env = [row[1] for row in window]
    vout = [row[-1] for row in window]

    figure, axes = new_figure()
    axes.plot(time_us, vout, linewidth=0.7, color="tab:blue", label="vout")
    axes.plot(time_us, env, linewidth=1.6, color="tab:orange", label="env")
    axes.set_xlim(start * 1e6, stop * 1e6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title("Output tracking a 1 MHz envelope (1.5 V mean, 0.5 V amplitude) into 20 ohm\n"
                   f"transistors, {kind}, {CORNER_NAMES['typ']}", fontsize=10)
    figure.text(0.01, 0.012, f"RMS tracking error {tracking:.1f} mV over 9.5 to 11.5 us. "
                "Source: envelope bench, make tb-typ", fontsize=7, color="dimgray")
    save(figure, out, "envelope")


# Closed-loop output impedance at both bias levels

# Load the impedance at both bias levels
def read_zout(args):
    target = "make sim BENCH=opamp_zout CORNER=typ"
    run = os.path.join(args.build, "runs", "opamp_zout_typ")
    levels = [("0", "quiescent bias (boost=0)", "tab:gray"),
              ("1", "tracking bias (boost=1)", "tab:blue")]
    curves = []
    for level, label, colour in levels:
        rows = read_table(os.path.join(run, f"zout_boost{level}.txt"), target, (2,))
        curves.append((rows, label, colour))
    kind = netlist_kind(run, target)
    return curves, kind


# Draw both impedance curves
def draw_zout(data, out):
    curves, kind = data
    figure, axes = new_figure()
    for rows, label, colour in curves:
        points = [row for row in rows if 1e5 <= row[0] <= 5e8]
        axes.loglog([row[0] for row in points], [row[1] for row in points],
                    linewidth=1.8, color=colour, label=label)
    axes.set_xlim(1e5, 5e8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Zout| (ohm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title("Op-amp closed-loop output impedance at zero op-amp current, vout 1.5 V\n"
                   f"transistors, {kind}, {CORNER_NAMES['typ']}", fontsize=10)
    figure.text(0.01, 0.012, "Source: opamp_zout block bench, make plots", fontsize=7, color="dimgray")
    save(figure, out, "zout")


# Drawn core

# Load the layout picture and the cell sizes
def read_layout(args):
    target = "make opamp-layout, then make plots"
    folder = os.path.join(args.build, "plots")
    picture = os.path.join(folder, "layout_picture.png")
    log = os.path.join(folder, "layout_picture.log")
    need(picture, target)
    need(log, target)
    sizes = {}
    with open(log) as handle:
        for line in handle:
            found = re.match(r"^placed (\w+), ([0-9.]+) x ([0-9.]+) um", line.strip())
            if found:
                sizes[found.group(1)] = (found.group(2), found.group(3))
    for cell in DRAWN_CELLS:
        if cell not in sizes:
            raise InputError(f"{log} does not place {cell}; rerun `{target}`")

    # Crop the white margin and turn the tall picture a quarter turn to fill a landscape plot
    with Image.open(picture) as image:
        rgb = image.convert("RGB")
    inverted = Image.eval(rgb, lambda level: 255 - level)
    box = inverted.getbbox()
    if box is None:
        raise InputError(f"{picture} is blank; rerun `{target}`")
    turned = rgb.crop(box).transpose(Image.Transpose.ROTATE_270)
    return turned, sizes


# Draw the layout picture with its sizes
def draw_layout(data, out):
    image, sizes = data
    figure, axes = new_figure()
    axes.imshow(image, interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title("Drawn op-amp (top) and trim DAC (bottom), Magic layout from build/layout,\n"
                   "turned a quarter turn clockwise", fontsize=10)
    caption = (f"op-amp {sizes['opamp'][0]} x {sizes['opamp'][1]} um, "
               f"trim DAC {sizes['trim_dac'][0]} x {sizes['trim_dac'][1]} um")
    figure.text(0.01, 0.012, caption, fontsize=8, color="dimgray")
    save(figure, out, "layout")


PLOTS = {
    "efficiency": (read_efficiency, draw_efficiency),
    "envelope": (read_envelope, draw_envelope),
    "zout": (read_zout, draw_zout),
    "layout": (read_layout, draw_layout),
}


# Check every input, then write the plots
def main():
    parser = argparse.ArgumentParser(description="Write the datasheet plots from the runs' output.")
    parser.add_argument("--build", default="build", help="build folder of the runs")
    parser.add_argument("--sweep", help="efficiency sweep CSV, BUILD/sweep/sweep_eff.csv by default")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", help=f"plots to write ({', '.join(PLOTS)}), all by default")
    args = parser.parse_args()
    if args.sweep is None:
        args.sweep = os.path.join(args.build, "sweep", "sweep_eff.csv")
    names = args.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Read every input before any plot is written
    data = {}
    failures = 0
    for name in names:
        print(f"reading the input of {name}")
        try:
            data[name] = PLOTS[name][0](args)
        except InputError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"{failures} of {len(names)} plots lack their input, none written", file=sys.stderr)
        return 1

    # Draw them
    os.makedirs(args.out, exist_ok=True)
    try:
        for name in names:
            PLOTS[name][1](data[name], args.out)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(names)} plots written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
