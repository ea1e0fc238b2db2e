"""Model bench: block simulations, the model, and its check against the column transient."""
import csv
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from model import bitline, failure
from model.decks import ModelError, run
from model.results import read_grid, read_offsets, read_table

SEEDS = range(1, 9)
REFERENCE_DELAY = 100e-12
WORDLINE_START = 0.02
CAPACITANCE_SWING = 0.3
TARGET = 1e-9
CURVE_STEP = 5e-12


def environment():
    """The run's folder, files and corner, from signoff's variables."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run the bench through signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise ModelError(f"SIGNOFF_VDD is not a number ({error})") from error
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "vdd": vdd, "corner": os.environ["SIGNOFF_CORNER"]}


def mismatch_header(header, seed):
    """The header with the kit's MOS mismatch sections and the given seed."""
    text, sections = re.subn(r"(?m)^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_\w+?)(_mismatch)?\s*$", r"\1_mismatch", header)
    text, seeds = re.subn(r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if sections != 2 or seeds != 1:
        raise ModelError(f"the header has {sections} MOS model lines and {seeds} seed options, not 2 and 1")
    return text


def simulate(setting, name, times, **values):
    """Run one deck and keep its ngspice time."""
    print(f"model: running {name}", flush=True)
    values = {"SIGNOFF_HEADER": setting["header"], "SIGNOFF_NETLIST": setting["netlist"], **values}
    log, seconds = run(name, values, setting["folder"], setting["netlist_text"])
    times[name] = times.get(name, 0.0) + seconds
    return log


def cell_model(setting, times):
    """Cell current table and the cell's wordline coupling charge."""
    simulate(setting, "cell_current", times)
    folder, vdd = setting["folder"], setting["vdd"]
    current = bitline.CellCurrent(*read_grid(folder / "cell_current.txt", vdd))
    ramp = read_table(folder / "cell_coupling.txt", ["time", "v(wl)", "i_bl", "i_blb"])
    coupling = bitline.coupling_charge(ramp["time"], ramp["v(wl)"], ramp["i_bl"], ramp["i_blb"], current, vdd)
    return current, coupling


def column_capacitance(setting, times):
    """Capacitances of BL and BLB of column 1, and the share of BL's swing that a floating BLB follows."""
    simulate(setting, "bitline_cap", times)
    folder, vdd = setting["folder"], setting["vdd"]
    high, low = vdd, vdd - CAPACITANCE_SWING
    held = read_table(folder / "bitline_cap.txt", ["time", "v(bl1)", "i_bl", "i_blb"])
    ramped_b = read_table(folder / "bitline_cap_blb.txt", ["time", "v(blb1)", "i_blb"])
    floating = read_table(folder / "bitline_float.txt", ["time", "v(bl1)", "v(blb1)", "i_bl"])
    c_floating, follow = bitline.floating_load(floating["time"], floating["v(bl1)"], floating["v(blb1)"],
                                               floating["i_bl"], high, low)
    return {
        "c_bl": bitline.bitline_capacitance(held["time"], held["v(bl1)"], held["i_bl"], high, low),
        "c_coupling": bitline.coupling_capacitance(held["time"], held["v(bl1)"], held["i_blb"], high, low),
        "c_blb": bitline.bitline_capacitance(ramped_b["time"], ramped_b["v(blb1)"], ramped_b["i_blb"], high, low),
        "c_floating": c_floating,
        "follow": follow,
    }


def wordline_edge(setting, times):
    simulate(setting, "wordline", times)
    record = read_table(setting["folder"] / "wordline.txt", ["time", "v(wl1)"])
    return record["time"], record["v(wl1)"]


def offset_samples(setting, times):
    """Offsets of every column over the fixed seeds, in mV."""
    header = setting["header"].read_text()
    offsets = []
    for seed in SEEDS:
        path = setting["folder"] / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(header, seed))
        log = simulate(setting, "offset", times, MISMATCH_HEADER=path)
        (setting["folder"] / f"offset_seed{seed}.log").write_text(log)
        offsets += read_offsets(log)
    return offsets


def input_noise(setting, times):
    """Input noise estimate: noise across the amplifier's inputs at its trip point, integrated."""
    simulate(setting, "noise", times)
    folder = setting["folder"]
    trip = read_table(folder / "trip_point.txt", ["out_bl", "out_blb"], rows=1)
    if abs(trip["out_bl"][0] - trip["out_blb"][0]) > 0.1 * setting["vdd"]:
        raise ModelError(f"the noise run's latch is not balanced (outputs {trip['out_bl'][0]:.3f} and "
                         f"{trip['out_blb'][0]:.3f} V), so it is not at its trip point")
    spectrum = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    power = bitline.cumulative(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2)[-1]
    if not power > 0:
        raise ModelError("the noise run gave no noise")
    return float(np.sqrt(power))


def column_transient(setting, times):
    simulate(setting, "column", times)
    record = read_table(setting["folder"] / "column.txt", ["time", "v(wl1)", "v(bl1)", "v(blb1)"])
    return record["time"], record["v(wl1)"], record["v(blb1)"] - record["v(bl1)"]


def write_curves(path, delay, dv_model, dv_tran, p_bit, p_array):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_after_wl_ps", "dv_model_mv", "dv_tran_mv", "p_fail_bit", "p_fail_array"])
        for row in zip(delay, dv_model, dv_tran, p_bit, p_array):
            writer.writerow([f"{row[0] * 1e12:.1f}", f"{row[1] * 1e3:.4f}", f"{row[2] * 1e3:.4f}",
                             f"{row[3]:.6e}", f"{row[4]:.6e}"])


def measure(setting):
    """Every figure of the model bench, by name, and the ngspice time of each deck."""
    vdd, times = setting["vdd"], {}
    current, coupling = cell_model(setting, times)
    column = column_capacitance(setting, times)
    wordline_time, wordline = wordline_edge(setting, times)
    noise = input_noise(setting, times)
    tran_time, tran_wordline, dv_tran = column_transient(setting, times)
    offsets = offset_samples(setting, times)

    # Integrate from the start of the wordline's rise
    start = np.nonzero(wordline > WORDLINE_START * vdd)[0]
    if not len(start):
        raise ModelError("the decoder's wordline never rises")
    first = max(start[0] - 1, 0)
    model_time = wordline_time[first:]
    dv_model = bitline.develop(model_time, wordline[first:], current, column["c_floating"], vdd, coupling,
                               column["c_blb"], column["follow"])

    # Compare both 100 ps after their own wordline crosses VDD/2
    model_rise = bitline.crossing(model_time, wordline[first:], vdd / 2)
    tran_rise = bitline.crossing(tran_time, tran_wordline, vdd / 2)
    model_at = float(np.interp(model_rise + REFERENCE_DELAY, model_time, dv_model))
    tran_at = float(np.interp(tran_rise + REFERENCE_DELAY, tran_time, dv_tran))
    if tran_at == 0:
        raise ModelError("the column transient has no bitline differential at the reference instant")
    error_pct = 100 * abs(model_at - tran_at) / abs(tran_at)

    # Curves on one grid of time after the wordline's rise
    end = min(model_time[-1] - model_rise, tran_time[-1] - tran_rise)
    delay = np.arange(0.0, end, CURVE_STEP)
    model_curve = np.interp(model_rise + delay, model_time, dv_model)
    tran_curve = np.interp(tran_rise + delay, tran_time, dv_tran)

    ten, ninety = (bitline.crossing(model_time, wordline[first:], share * vdd) for share in (0.1, 0.9))
    figures = {
        "bl_dv_error_pct": error_pct,
        "dv_model_mv": model_at * 1e3,
        "dv_tran_mv": tran_at * 1e3,
        "c_bl_ff": column["c_bl"] * 1e15,
        "c_blb_ff": column["c_blb"] * 1e15,
        "c_bl_floating_ff": column["c_floating"] * 1e15,
        "c_bl_blb_ff": column["c_coupling"] * 1e15,
        "blb_follow_pct": column["follow"] * 100,
        "i_cell_ua": float(current(vdd, vdd)[0]) * 1e6,
        "wl_coupling_mv": float(bitline.differential(np.interp(vdd, coupling[0], coupling[1]),
                                                     np.interp(vdd, coupling[0], coupling[2]),
                                                     column["c_floating"], column["c_blb"], column["follow"])) * 1e3,
        "wl_rise_ps": (ninety - ten) * 1e12,
        "noise_estimate_mv": noise * 1e3,
        "dv_at_2ns_model_mv": float(np.interp(model_rise + 2e-9, model_time, dv_model)) * 1e3,
    }

    # Failure probability against sense-enable delay, from the model
    # A column that cannot resolve the bracket's 60 mV has no offset to take a sigma of, so the
    # probability is left out and the count is printed instead.
    bracketed = [value for value in offsets if abs(value) < 999]
    figures["offset_samples"] = len(bracketed)
    figures["offset_unbracketed"] = len(offsets) - len(bracketed)
    p_bit = p_array = np.full_like(delay, np.nan)
    if len(bracketed) == len(offsets):
        sigma_offset = statistics.stdev(bracketed) * 1e-3
        figures["offset_sigma_mv"] = sigma_offset * 1e3
        figures["offset_mean_mv"] = statistics.fmean(bracketed)
        p_bit = failure.bit_failure(model_curve, sigma_offset, noise)
        p_array = failure.array_failure(p_bit)
        sense_delay = failure.delay_for(delay, p_array, TARGET)
        if sense_delay is not None:
            figures["t_sense_1e9_estimate_ps"] = sense_delay * 1e12
    write_curves(setting["folder"] / "model_curves.csv", delay, model_curve, tran_curve, p_bit, p_array)
    return figures, times


def main():
    try:
        setting = environment()
        setting["netlist_text"] = setting["netlist"].read_text()
        print(f"model: corner {setting['corner']}, VDD {setting['vdd']:g} V, runs in {setting['folder']}", flush=True)
        figures, times = measure(setting)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, seconds in times.items():
        print(f"model: {name} took {seconds:.1f} s of ngspice time")
    print("model: noise_estimate_mv and t_sense_1e9_estimate_ps rest on an estimate of the input noise")
    if "offset_sigma_mv" not in figures:
        print("model: a column did not resolve 60 mV, so no failure probability is given")
    elif "t_sense_1e9_estimate_ps" not in figures:
        print("model: the array's failure probability stays above 1e-9 over the whole record")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_seconds = {sum(times.values()):.1f}")
    return 0
