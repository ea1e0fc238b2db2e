"""Whole-circuit measurements against synthetic records."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import sram, standby
from measure.waves import WaveError, crossings, read_raw, write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCE = os.path.join(ROOT, "benches", "sram_sequence.csv")
NODES = os.path.join(ROOT, "benches", "standby_nodes.csv")
VDD = 1.2
STEP = 5e-12
RAMP = 50e-12


def ramp(time, start, low, high):
    """Level that moves from low to high over RAMP from start."""
    return low + (high - low) * np.clip((time - start) / RAMP, 0.0, 1.0)


def synthetic_sram(slow_read=None, stuck_bit=None, supply_ua=10.0, flip_ns=0.4):
    """Ideal sram record: known access, flip, energy and control timing."""
    accesses = sram.read_sequence(SEQUENCE)
    stop = accesses[-1]["edge"] + 8e-9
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
    cells = {}
    for index, access in enumerate(accesses):
        e0 = access["edge"] + 0.05e-9
        e1, e2 = e0 + 2e-9, e0 + 4e-9
        row = access["row"]
        wordlines[row] += ramp(time, e0 + 0.6e-9, 0, VDD) - ramp(time, e1 + 0.6e-9, 0, VDD)
        pre_n += ramp(time, e0 + 0.4e-9, 0, VDD) - ramp(time, e2 + 0.4e-9, 0, VDD)
        if access["kind"] == "read":
            sae += ramp(time, e1 + 0.5e-9, 0, VDD) - ramp(time, e2 + 0.4e-9, 0, VDD)
            bitlines -= ramp(time, e0 + 0.6e-9, 0, 0.2) - ramp(time, e2 + 0.4e-9, 0, 0.2)
            extra = 0.5e-9 if index == slow_read else 0.0
            for bit in range(16):
                if index == stuck_bit and bit == 3:
                    continue
                level = VDD * ((access["data"] >> bit) & 1)
                change = e1 + 0.9e-9 + bit * 10e-12 + extra
                after = time >= change
                outputs[bit][after] = ramp(time[after], change, outputs[bit][after][0], level)
        else:
            for column in (0, 15):
                name = f"xip.xarray.x_r{row}_c{column}"
                bit = (access["data"] >> column) & 1
                old_q = cells.get(f"{name}.q", np.full_like(time, VDD * (1 - bit)))
                cross = e0 + 0.6e-9 + flip_ns * 1e-9
                after = time >= cross
                new_q = old_q.copy()
                new_q[after] = ramp(time[after], cross, old_q[after][0], VDD * bit)
                cells[f"{name}.q"] = new_q
                cells[f"{name}.qb"] = VDD - new_q

    for bit in range(16):
        waves[f"q{bit}"] = outputs[bit]
        waves[f"xip.wl{bit}"] = wordlines[bit]
    for column in range(16):
        waves[f"xip.bl{column}"] = bitlines[column]
        waves[f"xip.blb{column}"] = bitlines[16 + column]
    waves["xip.pre_n"] = pre_n
    waves["xip.sae"] = sae
    for row in range(16):
        for column in (0, 15):
            name = f"xip.xarray.x_r{row}_c{column}"
            waves.setdefault(f"{name}.q", cells.get(f"{name}.q", np.zeros_like(time)))
            waves.setdefault(f"{name}.qb", cells.get(f"{name}.qb", np.full_like(time, VDD)))
    for name in sram.SUPPLIES:
        waves[f"v{name}#branch"] = np.full_like(time, -supply_ua * 1e-6)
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
    assert figures["e_read_pj"] == pytest.approx(6 * 10e-6 * 6e-9 * VDD * 1e12, rel=0.01)
    assert figures["q_ctrl_pc"] == pytest.approx(10e-6 * 6e-9 * 1e12, rel=0.01)
    assert figures["t_e0_wl_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["t_e1_sae_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["t_pre_wl_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["v_wl_unsel_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["t_restore_ns"] == pytest.approx(0.05, abs=0.03)


def test_energy_sign_and_scale(tmp_path):
    print("sram: doubled supply current doubles the energy, which stays positive")
    single = run_sram(tmp_path, synthetic_sram())["e_read_pj"]
    double = run_sram(tmp_path, synthetic_sram(supply_ua=20.0))["e_read_pj"]
    assert single > 0
    assert double == pytest.approx(2 * single, rel=0.01)


def test_slow_read_is_the_worst_in_either_order(tmp_path):
    print("sram: the slowest read sets the access time, early or late in the sequence")
    accesses = sram.read_sequence(SEQUENCE)
    timed = [index for index, access in enumerate(accesses) if access["kind"] == "read" and access["timed"]]
    for slow in (timed[0], timed[-1]):
        figures = run_sram(tmp_path, synthetic_sram(slow_read=slow))
        assert figures["t_access_ns"] == pytest.approx(3.05 + 0.5, abs=0.01)


def test_read_without_output_edge_fails(tmp_path):
    print("sram: a read whose bit does not move gives a failing access time and a lost bit")
    accesses = sram.read_sequence(SEQUENCE)
    timed = [index for index, access in enumerate(accesses) if access["kind"] == "read" and access["timed"]]
    figures = run_sram(tmp_path, synthetic_sram(stuck_bit=timed[4]))
    assert figures["t_access_ns"] == sram.FAIL_NS
    assert figures["bits_correct"] < 320


def test_slow_flip_is_seen(tmp_path):
    print("sram: a flip three times slower is measured three times slower")
    figures = run_sram(tmp_path, synthetic_sram(flip_ns=1.2))
    assert figures["t_flip_ns"] == pytest.approx(1.2, abs=0.01)


def test_unselected_wordline_glitch(tmp_path):
    print("sram: a glitch on an unselected wordline is reported")
    waves = synthetic_sram()
    accesses = sram.read_sequence(SEQUENCE)
    glitch_at = accesses[20]["edge"] + 0.7e-9
    other = (accesses[20]["row"] + 1) % 16
    waves[f"xip.wl{other}"] = waves[f"xip.wl{other}"] + 0.3 * np.exp(-((waves["time"] - glitch_at) / 20e-12) ** 2)
    assert run_sram(tmp_path, waves)["v_wl_unsel_max_v"] == pytest.approx(0.3, abs=0.02)


def test_missing_vector_fails(tmp_path):
    print("sram: a record without a Q vector fails")
    waves = synthetic_sram()
    del waves["q7"]
    with pytest.raises(WaveError):
        run_sram(tmp_path, waves)


def test_garbled_and_truncated_files_fail(tmp_path):
    print("waves: truncated, empty and non-finite records fail")
    raw = tmp_path / "cut.raw"
    write_raw(str(raw), {"time": np.linspace(0, 1e-9, 100), "a": np.zeros(100)})
    data = raw.read_bytes()
    raw.write_bytes(data[:-80])
    with pytest.raises(WaveError):
        read_raw(str(raw))
    raw.write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(WaveError):
        read_raw(str(raw))
    with pytest.raises(WaveError):
        read_raw(str(tmp_path / "absent.raw"))
    write_raw(str(raw), {"time": np.linspace(0, 1e-9, 4), "a": np.array([0, np.nan, 0, 0])})
    with pytest.raises(WaveError):
        read_raw(str(raw))


def test_main_without_record_fails(tmp_path):
    print("sram and standby: the post scripts exit non-zero without a record or a supply")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", PYTHONPATH=ROOT)
    for module in ("measure.sram", "measure.standby"):
        result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True, text=True)
        assert result.returncode != 0
    env.pop("SIGNOFF_VDD")
    write_raw(str(tmp_path / "sram.raw"), synthetic_sram())
    result = subprocess.run([sys.executable, "-m", "measure.sram"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_crossings_direction():
    print("waves: rising and falling crossings are told apart")
    time = np.linspace(0, 4e-9, 401)
    values = np.where((time > 1e-9) & (time < 3e-9), 1.0, 0.0)
    assert crossings(time, values, 0.5, +1)[0] == pytest.approx(1e-9, abs=2e-11)
    assert crossings(time, values, 0.5, -1)[0] == pytest.approx(3e-9, abs=2e-11)


def synthetic_standby(off_node=None, current_ua=3.0):
    nodes = standby.read_nodes(NODES)
    time = np.linspace(0, 40e-9, 801)
    waves = {"time": time}
    for node, level in nodes:
        waves[node] = np.full_like(time, VDD if level else 0.0)
    if off_node is not None:
        waves[nodes[off_node][0]] = np.full_like(time, VDD / 2)
    for index, name in enumerate(standby.SUPPLIES):
        waves[f"v{name}#branch"] = np.full_like(time, -current_ua * 1e-6 * (1 if index == 0 else 0.0))
    return waves


def test_standby_known_current(tmp_path):
    print("standby: a 3 uA record reads 3 uA")
    raw = tmp_path / "standby.raw"
    write_raw(str(raw), synthetic_standby())
    figures = standby.measure(str(raw), NODES, VDD)
    assert figures["i_standby_ua"] == pytest.approx(3.0, rel=0.01)
    assert figures["v_rail_error_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_standby_node_off_rail_fails(tmp_path):
    print("standby: a cell at mid-rail, first or last in the list, stops the measurement")
    raw = tmp_path / "standby.raw"
    for index in (0, -1):
        write_raw(str(raw), synthetic_standby(off_node=index))
        with pytest.raises(WaveError):
            standby.measure(str(raw), NODES, VDD)
