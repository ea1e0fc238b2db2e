#!/usr/bin/env python3
"""Datasheet plots: this script generated the doc/*.png curves of the datasheet"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SIZE = (6.0, 3.6)
DPI = 100
MAX_BYTES = 150_000

# Read energy blocks, by the sram bench's charge figures
BLOCKS = [("q_ctrl_fc", "controller"), ("q_dec_fc", "decoder"), ("q_array_fc", "array"),
          ("q_pre_fc", "precharge"), ("q_sa_fc", "sense amplifiers"), ("q_wd_fc", "write drivers")]

FIGURE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


def say(text):
    print(f"plot_datasheet: {text}", flush=True)


def read_values(folder):
    """Rows of a run's spec/values.csv as {row: {where: value}}."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                rows.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise PlotError(f"{path}: garbled line {entry}") from error
    return rows


def read_figures(path):
    """Figures printed as 'name = number' in a run's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    say(f"wrote {path} ({size} bytes)")


def read_curves(run):
    """The model bench's curves at tt, as columns."""
    path = run / "spec" / "model" / "tt" / "model_curves.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    columns = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            for name, value in entry.items():
                try:
                    columns.setdefault(name, []).append(float(value))
                except (TypeError, ValueError) as error:
                    raise PlotError(f"{path}: garbled value {value!r} in {name}") from error
    needed = ["t_after_wl_ps", "dv_model_mv", "dv_tran_mv", "p_fail_bit", "p_fail_array"]
    if any(name not in columns for name in needed) or len(columns["t_after_wl_ps"]) < 10:
        raise PlotError(f"{path} lacks one of {needed} or has under 10 points")
    return columns


def plot_bitline(run, rows, target, label):
    curves = read_curves(run)
    error = rows.get("model_agreement", {}).get("tt")
    if error is None:
        raise PlotError("no model_agreement row at tt in the sign-off run")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(curves["t_after_wl_ps"], curves["dv_tran_mv"], color="black", label="transistors (column transient)")
    axis.plot(curves["t_after_wl_ps"], curves["dv_model_mv"], color="tab:red", linestyle="--", label="model")
    axis.axvline(100, color="grey", linewidth=1)
    axis.set_xlabel("time after the wordline crosses VDD/2 (ps)")
    axis.set_ylabel("BLB - BL at tt (mV)")
    axis.set_title(f"model against transistors at 100 ps: {error:.1f} % apart", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, target / "bitline_development.png", label)


def plot_failure(run, target, label):
    curves = read_curves(run)
    points = [(delay, bit, array) for delay, bit, array
              in zip(curves["t_after_wl_ps"], curves["p_fail_bit"], curves["p_fail_array"])
              if bit == bit and array == array]
    if len(points) < 10:
        raise PlotError("the model printed no failure probability")
    delay, bit, array = zip(*points)
    floor = 1e-30
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogy(delay, [max(value, floor) for value in bit], color="tab:blue", label="one bit")
    axis.semilogy(delay, [max(value, floor) for value in array], color="black", label="256 bits")
    axis.axhline(1e-9, color="grey", linestyle="--", linewidth=1)
    axis.set_xlim(0, 1000)
    axis.set_ylim(floor, 2)
    axis.set_xlabel("sense-enable delay after the wordline crosses VDD/2 (ps)")
    axis.set_ylabel("read-failure probability at tt")
    axis.set_title("model, with the input noise from .noise (an estimate)", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, target / "read_failure.png", label)


def plot_offset(run, rows, target, label):
    sigmas = rows.get("sa_offset_sigma")
    if not sigmas:
        raise PlotError("no sa_offset_sigma row in the sign-off run")
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(SIZE[0] * 1.4, SIZE[1] * 0.8), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        samples = sorted((run / "spec" / "sa_offset").glob(f"{corner}_sample_*/run.log"))
        offsets = [read_figures(path).get("offset_mv") for path in samples]
        if not offsets or None in offsets:
            raise PlotError(f"offset samples at {corner} are missing or have no offset_mv")
        sigma = next((value for where, value in sigmas.items() if where.startswith(f"{corner},")), None)
        if sigma is None:
            raise PlotError(f"no offset sigma at {corner}")
        axis.hist(offsets, bins=range(-40, 41, 5), color=COLOURS[corner])
        axis.set_title(f"{corner}: {sigma:.1f} mV", fontsize=9)
        axis.set_xlabel("offset (mV)")
    axes[0].set_ylabel(f"samples of {len(offsets)}")
    save(figure, target / "offset_histogram.png", label)


def plot_decision(sweep, target, label):
    rows = read_values(sweep).get("sa_decision")
    if not rows:
        raise PlotError(f"no sa_decision row in {sweep}")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for where, value in rows.items():
            match = re.fullmatch(rf"{corner} vin=([0-9.]+)", where)
            if match:
                points.append((1e3 * float(match.group(1)), value))
        if not points:
            raise PlotError(f"no decision sweep at {corner}")
        points.sort()
        axis.plot(*zip(*points), marker="o", color=COLOURS[corner], label=corner)
    axis.axhline(400, color="grey", linestyle="--", linewidth=1)
    axis.set_xscale("log")
    axis.set_xlabel("bitline differential at SAE (mV)")
    axis.set_ylabel("SAE to SR output (ps)")
    axis.legend(fontsize=8)
    save(figure, target / "decision_time.png", label)


def plot_energy(run, rows, target, label):
    figures = read_figures(run / "spec" / "sram" / "tt" / "post.log")
    total = rows.get("read_energy", {}).get("tt")
    if total is None:
        raise PlotError("no read_energy row at tt in the sign-off run")
    vdd = 1.2
    names, energies = [], []
    for key, name in BLOCKS:
        if key not in figures:
            raise PlotError(f"the sram bench at tt printed no {key}")
        names.append(name)
        energies.append(vdd * figures[key] / 1e3)
    if abs(sum(energies) - total) > 0.01 * total:
        raise PlotError(f"the blocks add up to {sum(energies):.3f} pJ, not the {total:.3f} pJ of read_energy")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.barh(names[::-1], energies[::-1], color="tab:blue")
    axis.set_xlabel(f"energy per read at tt (pJ), {total:.2f} pJ in all")
    save(figure, target / "read_energy.png", label)


def main():
    parser = argparse.ArgumentParser(description="plot the datasheet's curves")
    parser.add_argument("run", type=Path, help="a sign-off run's folder, such as build/signoff/iricol")
    parser.add_argument("sweep", type=Path, help="the decision sweep's folder, such as build/datasheet/decide")
    parser.add_argument("target", type=Path, help="folder of the plots, such as doc")
    parser.add_argument("--label", required=True, help="the run's name, printed on every plot")
    options = parser.parse_args()

    try:
        say(f"reading {options.run}")
        rows = read_values(options.run)
        plot_bitline(options.run, rows, options.target, options.label)
        plot_failure(options.run, options.target, options.label)
        plot_offset(options.run, rows, options.target, options.label)
        plot_decision(options.sweep, options.target, f"sweep by make datasheet beside the {options.label}")
        plot_energy(options.run, rows, options.target, options.label)
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
