"""Whole-circuit measurements against synthetic records."""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import sram, standby
from measure.waves import WaveError, crossings, read_raw, write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
SEQUENCE = os.path.join(ROOT, "benches", "sram_sequence.csv")
STIMULUS = os.path.join(ROOT, "benches", "sram_stimulus.inc")
NODES = os.path.join(ROOT, "benches", "standby_nodes.csv")
VDD = 1.2
STEP = 5e-12
RAMP = 50e-12

# Supply pulses of every timed read, one pair of heights for each pin
EARLY_UA = {name: 100.0 * (index + 1) for index, name in enumerate(sram.SUPPLIES)}
LATE_UA = {name: 40.0 * (index + 1) for index, name in enumerate(sram.SUPPLIES)}
PULSE_NS = 0.3
READ_FC = {name: (EARLY_UA[name] + LATE_UA[name]) * PULSE_NS for name in sram.SUPPLIES}


def ramp(time, start, low, high):
    """Level that moves from low to high over RAMP from start."""
    return low + (high - low) * np.clip((time - start) / RAMP, 0.0, 1.0)


def pulse(time, start, width, height):
    """Trapezoid of area height * width."""
    return ramp(time, start, 0, height) - ramp(time, start + width, 0, height)


def timed_reads():
    accesses = sram.read_sequence(SEQUENCE)
    return [index for index, access in enumerate(accesses) if access["kind"] == "read" and access["timed"]]


def inverse_writes():
    accesses = sram.read_sequence(SEQUENCE)
    first_read = next(index for index, access in enumerate(accesses) if access["kind"] == "read")
    return [index for index, access in enumerate(accesses) if access["kind"] == "write" and index > first_read]


def synthetic_sram(slow_read=None, stuck_bit=None, early_bit=None, bounce_bit=None, flip_ns=0.4, slow_flip=None,
                   slow_wordline=None, slow_sae=None, slow_restore=None, bump=None):
    """Ideal sram record with known access, flip, energy and control timing.

    slow_flip, slow_wordline, slow_sae and slow_restore are (access index, ns); bump is (vector, height in V,
    time in s).
    """
    accesses = sram.read_sequence(SEQUENCE)
    stop = accesses[-1]["edge"] + 12e-9
    time = np.arange(0.0, stop, STEP)
    waves = {"time": time}

    # Clock at the IP pin, 50 ps behind the source
    clock = np.zeros_like(time)
    for edge in np.arange(1.05e-9, stop, 2e-9):
        clock = np.maximum(clock, ramp(time, edge, 0, VDD) - ramp(time, edge + 1e-9, 0, VDD))
    waves["clk_ip"] = clock

    outputs = np.zeros((16, len(time)))
    wordlines = np.zeros((16, len(time)))
    pre_n = np.zeros_like(time)
    sae = np.zeros_like(time)
    bitlines = np.full((32, len(time)), VDD)
    supplies = {name: np.zeros_like(time) for name in sram.SUPPLIES}
    cells = {}
    for index, access in enumerate(accesses):
        e0 = access["edge"] + 0.05e-9
        e1, e2, e3 = e0 + 2e-9, e0 + 4e-9, e0 + 6e-9
        row = access["row"]
        wordline_delay = slow_wordline[1] * 1e-9 if slow_wordline and slow_wordline[0] == index else 0.0
        wordline_start = e0 + 0.6e-9 + wordline_delay
        wordlines[row] += ramp(time, wordline_start, 0, VDD) - ramp(time, e1 + 0.6e-9, 0, VDD)
        pre_n += ramp(time, e0 + 0.4e-9, 0, VDD) - ramp(time, e2 + 0.4e-9, 0, VDD)

        # Supply pulses near both ends of a timed read, one in the middle of any other access
        for name in sram.SUPPLIES:
            if access["kind"] == "read" and access["timed"]:
                supplies[name] += pulse(time, e0 + 0.2e-9, PULSE_NS * 1e-9, EARLY_UA[name] * 1e-6)
                supplies[name] += pulse(time, e3 - 0.5e-9, PULSE_NS * 1e-9, LATE_UA[name] * 1e-6)
            else:
                supplies[name] += pulse(time, e1 + 0.2e-9, PULSE_NS * 1e-9, 5 * EARLY_UA[name] * 1e-6)

        if access["kind"] == "read":
            sae_delay = slow_sae[1] * 1e-9 if slow_sae and slow_sae[0] == index else 0.0
            sae += ramp(time, e1 + 0.5e-9 + sae_delay, 0, VDD) - ramp(time, e2 + 0.4e-9, 0, VDD)
            restore_delay = slow_restore[1] * 1e-9 if slow_restore and slow_restore[0] == index else 0.0
            bitlines -= ramp(time, e0 + 0.6e-9, 0, 0.2) - ramp(time, e2 + 0.4e-9 + restore_delay, 0, 0.2)
            extra = 0.5e-9 if index == slow_read else 0.0
            for bit in range(16):
                if index == stuck_bit and bit == 3:
                    continue
                level = VDD * ((access["data"] >> bit) & 1)
                change = e1 + 0.9e-9 + bit * 10e-12 + extra
                if index == early_bit and bit == 5:
                    change = e0 + 0.3e-9
                after = time >= change
                old_level = outputs[bit][after][0]
                outputs[bit][after] = ramp(time[after], change, old_level, level)
                if index == bounce_bit and bit == 6:
                    back = time >= change + 1e-9
                    outputs[bit][back] = ramp(time[back], change + 1e-9, level, old_level)
        else:
            flip = slow_flip[1] if slow_flip and slow_flip[0] == index else flip_ns
            for column in (0, 15):
                name = f"xip.xarray.x_r{row}_c{column}"
                bit = (access["data"] >> column) & 1
                old_q = cells.get(f"{name}.q", np.full_like(time, VDD * (1 - bit)))
                cross = wordline_start + flip * 1e-9
                after = time >= cross
                new_q = old_q.copy()
                new_q[after] = ramp(time[after], cross, old_q[after][0], VDD * bit)
                cells[f"{name}.q"] = new_q
                cells[f"{name}.qb"] = VDD - new_q

    for bit in range(16):
        waves[f"q{bit}"] = outputs[bit]
        waves[f"xip.wl{bit}"] = wordlines[bit]
    waves["xip.pre_n"] = pre_n
    waves["xip.sae"] = sae
    for column in range(16):
        waves[f"xip.bl{column}"] = bitlines[column]
        waves[f"xip.blb{column}"] = bitlines[16 + column]
    for row in sorted({accesses[index]["row"] for index in inverse_writes()}):
        for column in (0, 15):
            name = f"xip.xarray.x_r{row}_c{column}"
            waves[f"{name}.q"] = cells[f"{name}.q"]
            waves[f"{name}.qb"] = cells[f"{name}.qb"]
    for name in sram.SUPPLIES:
        waves[f"v{name}#branch"] = -supplies[name]

    # Add a short bump to one vector
    if bump:
        vector, height, when = bump
        waves[vector] = waves[vector] + height * np.exp(-((time - when) / 30e-12) ** 2)
    return waves


def run_sram(tmp_path, waves):
    raw = tmp_path / "sram.raw"
    write_raw(str(raw), waves)
    return sram.measure(str(raw), SEQUENCE, VDD)


def test_known_answer(tmp_path):
    print("sram: ideal record with every figure known")
    figures = run_sram(tmp_path, synthetic_sram())
    assert figures["bits_correct"] == 320
    assert figures["t_access_ns"] == pytest.approx(2.0 + 0.9 + 0.15, abs=0.01)
    assert figures["t_flip_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["t_e0_wl_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["t_e1_sae_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["t_pre_wl_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["v_wl_unsel_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["t_restore_ns"] == pytest.approx(0.02, abs=0.001)
    assert figures["v_bl_over_vdd_mv"] == 0.0


def test_charge_of_each_supply(tmp_path):
    print("sram: every supply's charge per read is its own, and their sum times VDD is the read energy")
    figures = run_sram(tmp_path, synthetic_sram())
    for name in sram.SUPPLIES:
        print(f"  q_{name}_fc = {figures[f'q_{name}_fc']:.2f}, expected {READ_FC[name]:.2f}")
        assert figures[f"q_{name}_fc"] == pytest.approx(READ_FC[name], rel=0.005)
    total_fc = sum(READ_FC.values())
    assert figures["e_read_pj"] == pytest.approx(total_fc * 1e-3 * VDD, rel=0.005)
    assert figures["e_read_pj"] == pytest.approx(sum(figures[f"q_{name}_fc"] for name in sram.SUPPLIES)
                                                 * 1e-3 * VDD, rel=1e-9)


def test_energy_window_is_the_access(tmp_path):
    print("sram: charge outside E0 to E3 of a timed read is not counted")
    figures = run_sram(tmp_path, synthetic_sram())

    # A window a period late or early misses one pulse wherever the neighbour is not a timed read
    for name in sram.SUPPLIES:
        shifted_ahead = LATE_UA[name] * PULSE_NS + 15 / 20 * EARLY_UA[name] * PULSE_NS
        shifted_back = EARLY_UA[name] * PULSE_NS + 15 / 20 * LATE_UA[name] * PULSE_NS
        assert abs(figures[f"q_{name}_fc"] - shifted_ahead) > 0.05 * READ_FC[name]
        assert abs(figures[f"q_{name}_fc"] - shifted_back) > 0.05 * READ_FC[name]
        assert figures[f"q_{name}_fc"] == pytest.approx(READ_FC[name], rel=0.005)


def test_energy_sign_and_scale(tmp_path):
    print("sram: doubled supply current doubles the energy, which stays positive")
    single = run_sram(tmp_path, synthetic_sram())["e_read_pj"]
    waves = synthetic_sram()
    for name in sram.SUPPLIES:
        waves[f"v{name}#branch"] = 2 * waves[f"v{name}#branch"]
    double = run_sram(tmp_path, waves)["e_read_pj"]
    assert single > 0
    assert double == pytest.approx(2 * single, rel=0.001)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_case_in_either_order(tmp_path, order):
    print(f"sram: the worst read, flip, wordline, sense enable and restore are found, {order.replace('_', ' ')}")
    reads, writes = timed_reads(), inverse_writes()
    if order == "worst_first":
        options = dict(slow_read=reads[0], slow_flip=(writes[0], 1.1), slow_wordline=(0, 0.25),
                       slow_sae=(reads[0], 0.3), slow_restore=(reads[0], 0.5))
    else:
        last = len(sram.read_sequence(SEQUENCE)) - 1
        options = dict(slow_read=reads[-1], slow_flip=(writes[-1], 1.1), slow_wordline=(last, 0.25),
                       slow_sae=(reads[-1], 0.3), slow_restore=(reads[-1], 0.5))
    figures = run_sram(tmp_path, synthetic_sram(**options))
    assert figures["t_access_ns"] == pytest.approx(3.05 + 0.5, abs=0.01)
    assert figures["t_flip_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["t_e0_wl_ns"] == pytest.approx(0.85, abs=0.01)
    assert figures["t_e1_sae_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["t_restore_ns"] == pytest.approx(0.52, abs=0.001)


def test_bitline_not_back_by_e3_fails(tmp_path):
    print("sram: a bitline still low at the next access gives a failing restore time")
    figures = run_sram(tmp_path, synthetic_sram(slow_restore=(timed_reads()[5], 2.0)))
    assert figures["t_restore_ns"] == sram.FAIL_NS


def test_read_without_output_edge_fails(tmp_path):
    print("sram: a bit that never moves fails the access time and loses two bits")
    figures = run_sram(tmp_path, synthetic_sram(stuck_bit=timed_reads()[4]))
    assert figures["t_access_ns"] == sram.FAIL_NS

    # The next read finds the stuck bit already at its value, so it loses that bit too
    assert figures["bits_correct"] == 318


def test_bit_must_start_from_its_complement(tmp_path):
    print("sram: a bit already at its value at E1 is not counted")
    figures = run_sram(tmp_path, synthetic_sram(early_bit=timed_reads()[3]))
    assert figures["bits_correct"] == 319
    assert figures["t_access_ns"] == pytest.approx(3.05, abs=0.01)


def test_bit_must_hold_its_value_at_e3(tmp_path):
    print("sram: a bit that reaches its value and falls back before E3 is lost in this read and the next")
    figures = run_sram(tmp_path, synthetic_sram(bounce_bit=timed_reads()[6]))
    assert figures["bits_correct"] == 318


def test_slow_flip_is_seen(tmp_path):
    print("sram: a flip three times slower is measured three times slower")
    figures = run_sram(tmp_path, synthetic_sram(flip_ns=1.2))
    assert figures["t_flip_ns"] == pytest.approx(1.2, abs=0.01)


def test_unselected_wordline_glitch(tmp_path):
    print("sram: a glitch on an unselected wordline is reported")
    accesses = sram.read_sequence(SEQUENCE)
    other = (accesses[20]["row"] + 1) % 16
    waves = synthetic_sram(bump=(f"xip.wl{other}", 0.3, accesses[20]["edge"] + 0.7e-9))
    assert run_sram(tmp_path, waves)["v_wl_unsel_max_v"] == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("vector, height", [("xip.blb15", 0.075), ("xip.bl0", 0.040), ("xip.blb7", 0.120)])
def test_bitline_above_vdd(tmp_path, vector, height):
    print(f"sram: {vector} {height * 1e3:.0f} mV above VDD during the writes is the highest bitline")
    accesses = sram.read_sequence(SEQUENCE)
    waves = synthetic_sram(bump=(vector, height, accesses[3]["edge"] + 1.3e-9))

    # A lower bump on another bitline must not be the answer
    waves["xip.bl9"] = waves["xip.bl9"] + 0.02 * np.exp(-((waves["time"] - accesses[30]["edge"]) / 30e-12) ** 2)
    figures = run_sram(tmp_path, waves)
    assert figures["v_bl_over_vdd_mv"] == pytest.approx(height * 1e3, abs=0.5)


def test_bitline_below_vdd_reads_zero(tmp_path):
    print("sram: bitlines that stay 30 mV below VDD read 0 mV, not a negative figure")
    waves = synthetic_sram()
    for side in ("bl", "blb"):
        for column in range(16):
            waves[f"xip.{side}{column}"] = waves[f"xip.{side}{column}"] - 0.03
    assert run_sram(tmp_path, waves)["v_bl_over_vdd_mv"] == 0.0


def test_deck_saves_what_the_script_reads(tmp_path):
    print("sram: the stimulus saves exactly the vectors that the script reads")
    with open(STIMULUS) as handle:
        text = handle.read()
    saved = set()
    for line in text.splitlines():
        if line.lower().startswith(".save"):
            for probe in line.split()[1:]:
                match = re.fullmatch(r"([vi])\((.+)\)", probe.lower())
                assert match, f"unparsed probe {probe}"
                saved.add(match.group(2) if match.group(1) == "v" else match.group(2) + "#branch")
    waves = synthetic_sram()
    read = set(waves) - {"time"}
    print(f"  {len(saved)} saved, {len(read)} read")
    assert saved == read
    run_sram(tmp_path, waves)


def test_missing_vector_fails(tmp_path):
    print("sram: a record without a Q vector or a supply current fails and names it")
    for name in ("q7", "vpre#branch", "xip.blb15"):
        waves = synthetic_sram()
        del waves[name]
        with pytest.raises(WaveError, match=re.escape(f"vector {name} is missing")):
            run_sram(tmp_path, waves)


def test_short_record_fails(tmp_path):
    print("sram: a record that stops before the last access ends fails")
    waves = synthetic_sram()
    keep = waves["time"] < sram.read_sequence(SEQUENCE)[-1]["edge"] + 3e-9
    with pytest.raises(WaveError, match="record ends before the access"):
        run_sram(tmp_path, {name: values[keep] for name, values in waves.items()})


@pytest.mark.parametrize("case, message", [
    ("sequence_garbled_row.csv", "garbled access"),
    ("sequence_unknown_kind.csv", "unknown access kind erase"),
    ("sequence_empty.csv", "no accesses"),
    ("sequence_no_edge_column.csv", "garbled access"),
    ("sequence_row_out_of_range.csv", "out of range"),
])
def test_garbled_sequence_fails(case, message):
    print(f"sram: {case} is refused")
    with pytest.raises(WaveError, match=message):
        sram.read_sequence(os.path.join(CASES, case))


def test_sequence_without_timed_read_fails(tmp_path):
    print("sram: a sequence with no timed read is refused")
    raw = tmp_path / "sram.raw"
    write_raw(str(raw), synthetic_sram())
    with pytest.raises(WaveError, match="no timed read"):
        sram.measure(str(raw), os.path.join(CASES, "sequence_untimed.csv"), VDD)


def test_garbled_and_truncated_files_fail(tmp_path):
    print("waves: truncated, empty, ASCII, miscounted and non-finite records fail")
    raw = tmp_path / "cut.raw"
    write_raw(str(raw), {"time": np.linspace(0, 1e-9, 100), "a": np.zeros(100)})
    data = raw.read_bytes()
    raw.write_bytes(data[:-80])
    with pytest.raises(WaveError, match="bytes of data"):
        read_raw(str(raw))
    raw.write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(WaveError, match="header ends before the data"):
        read_raw(str(raw))
    with pytest.raises(WaveError, match="cannot read"):
        read_raw(str(tmp_path / "absent.raw"))
    header = ("Title: x\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: {count}\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ta\tvoltage\n")
    raw.write_text(header.format(count="two") + "Binary:\n")
    with pytest.raises(WaveError, match="no variable count"):
        read_raw(str(raw))
    raw.write_text(header.format(count=2) + "Values:\n0\t0.0\n\t0.0\n1\t1e-9\n\t1.0\n")
    with pytest.raises(WaveError, match="ASCII raw files are not read"):
        read_raw(str(raw))
    write_raw(str(raw), {"time": np.linspace(0, 1e-9, 4), "a": np.array([0, np.nan, 0, 0])})
    with pytest.raises(WaveError, match="not finite"):
        read_raw(str(raw))


def run_main(module, run_dir, cwd=ROOT, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), PYTHONPATH=ROOT)
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", module], cwd=cwd, env=env, capture_output=True, text=True)


def test_main_prints_every_figure(tmp_path):
    print("sram: the post script prints every figure and exits 0")
    write_raw(str(tmp_path / "sram.raw"), synthetic_sram())
    result = run_main("measure.sram", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ["bits_correct", "t_access_ns", "t_flip_ns", "e_read_pj", "v_bl_over_vdd_mv"] + \
            [f"q_{name}_fc" for name in sram.SUPPLIES]:
        assert name in printed, name
        float(printed[name])
    assert float(printed["q_pre_fc"]) == pytest.approx(READ_FC["pre"], rel=0.005)


def test_main_without_inputs_fails(tmp_path):
    print("sram and standby: the post scripts exit non-zero and say why")
    for module, label in (("measure.sram", "sram measure"), ("measure.standby", "standby measure")):
        result = run_main(module, tmp_path)
        assert result.returncode != 0
        assert f"{label}: cannot read" in result.stderr

    write_raw(str(tmp_path / "sram.raw"), synthetic_sram())
    result = run_main("measure.sram", tmp_path, vdd=None)
    assert result.returncode != 0
    assert "no usable SIGNOFF_VDD" in result.stderr
    result = run_main("measure.sram", tmp_path, vdd="1.2 V")
    assert result.returncode != 0
    assert "no usable SIGNOFF_VDD" in result.stderr

    # Run from a folder without the sequence file
    result = run_main("measure.sram", tmp_path, cwd=tmp_path)
    assert result.returncode != 0
    assert "cannot read benches" in result.stderr and "sram_sequence.csv" in result.stderr


def test_crossings_direction():
    print("waves: rising and falling crossings are told apart")
    time = np.linspace(0, 4e-9, 401)
    values = np.where((time > 1e-9) & (time < 3e-9), 1.0, 0.0)
    assert crossings(time, values, 0.5, +1)[0] == pytest.approx(1e-9, abs=2e-11)
    assert crossings(time, values, 0.5, -1)[0] == pytest.approx(3e-9, abs=2e-11)


# Standby current of each pin after settling, and a reset transient before it
STANDBY_UA = {name: 0.5 * (index + 1) for index, name in enumerate(standby.SUPPLIES)}


def synthetic_standby(off_node=None, stop_ns=40.0):
    nodes = standby.read_nodes(NODES)
    time = np.linspace(0, stop_ns * 1e-9, int(round(stop_ns * 20)) + 1)
    waves = {"time": time}
    for node, level in nodes:
        waves[node] = np.full_like(time, VDD if level else 0.0)
    if off_node is not None:
        waves[nodes[off_node][0]] = np.full_like(time, VDD / 2)
    settling = np.where(time < 25e-9, 10.0, 1.0)
    for name in standby.SUPPLIES:
        waves[f"v{name}#branch"] = -STANDBY_UA[name] * 1e-6 * settling
    return waves


def run_standby(tmp_path, waves):
    raw = tmp_path / "standby.raw"
    write_raw(str(raw), waves)
    return standby.measure(str(raw), NODES, VDD)


def test_standby_known_current(tmp_path):
    print("standby: pins of 0.5 to 3 uA after a reset transient read 10.5 uA in all")
    figures = run_standby(tmp_path, synthetic_standby())
    assert figures["i_standby_ua"] == pytest.approx(sum(STANDBY_UA.values()), rel=0.001)
    assert figures["v_rail_error_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_standby_window_starts_at_20_ns(tmp_path):
    print("standby: a 30 ns record is long enough, 29 ns and 12.5 ns are refused")
    figures = run_standby(tmp_path, synthetic_standby(stop_ns=30.0))
    assert figures["i_standby_ua"] > 0
    for stop_ns in (29.0, 12.5):
        with pytest.raises(WaveError, match=f"record ends at {stop_ns:.1f} ns, too short"):
            run_standby(tmp_path, synthetic_standby(stop_ns=stop_ns))


def test_standby_node_off_rail_fails(tmp_path):
    print("standby: a cell at mid-rail, first or last in the list, stops the measurement")
    nodes = standby.read_nodes(NODES)
    for index in (0, -1):
        with pytest.raises(WaveError, match=re.escape(f"{nodes[index][0]} is at 0.600 V")):
            run_standby(tmp_path, synthetic_standby(off_node=index))


@pytest.mark.parametrize("case, message", [
    ("nodes_garbled.csv", "garbled node list"),
    ("nodes_empty.csv", "no nodes"),
])
def test_garbled_node_list_fails(case, message):
    print(f"standby: {case} is refused")
    with pytest.raises(WaveError, match=message):
        standby.read_nodes(os.path.join(CASES, case))


def test_standby_missing_supply_fails(tmp_path):
    print("standby: a record without a supply current fails and names it")
    waves = synthetic_standby()
    del waves["vwd#branch"]
    with pytest.raises(WaveError, match=re.escape("vector vwd#branch is missing")):
        run_standby(tmp_path, waves)
