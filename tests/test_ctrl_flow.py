"""Controller flow figures and routed netlist"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
KIT_LIB = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_flow  # noqa: E402
import ctrl_spice  # noqa: E402


def test_negative_slack_is_kept():
    print("checking: a corner with a negative setup slack gives that slack")
    text = (CASES / "timing_negative.log").read_text()
    assert ctrl_flow.read_slacks(text) == {"setup": -0.042, "hold": 0.113}
    assert ctrl_flow.worst_slack(text) == -0.042
    print("checking: a clean corner gives the smaller of setup and hold")
    assert ctrl_flow.worst_slack((CASES / "timing_positive.log").read_text()) == 0.2476


@pytest.mark.parametrize("case", ["timing_no_hold.log", "timing_garbled.log", "timing_no_path.log"])
def test_bad_timing_report_fails(case):
    print(f"checking: {case} gives no figure")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slack((CASES / case).read_text())
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slack("")


def test_route_violations_are_the_last_count(tmp_path):
    print("checking: the router's last count is taken")
    assert ctrl_flow.read_violations(CASES / "route_left.log") == 3
    print("checking: a log without a final count, or no log, fails")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_violations(CASES / "route_unfinished.log")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_violations(tmp_path / "5_2_route.log")


def test_flow_without_flow_home_fails(tmp_path):
    print("checking: the flow script exits non-zero and prints no figure without FLOW_HOME")
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrl_flow.py"), str(tmp_path / "work")],
                          env=environment, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "wns_" not in done.stdout and "route_violations" not in done.stdout


@pytest.fixture(scope="module")
def routed_json(tmp_path_factory):
    print("reading the routed netlist case with the kit Liberty")
    target = tmp_path_factory.mktemp("routed") / "routed.json"
    script = (f"read_liberty -lib {KIT_LIB}; read_verilog {CASES / 'routed.v'}; "
              f"hierarchy -top iricol_ctrl; write_json {target}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, timeout=120)
    return target


def write_spice(routed_json, spef, target):
    command = [sys.executable, str(ROOT / "scripts" / "ctrl_spice.py"), str(routed_json), str(target),
               "--spef", str(spef)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    return done


def test_wire_capacitance_on_its_net(routed_json, tmp_path):
    print("checking: each net's SPEF capacitance is one cparasitic on that net")
    target = tmp_path / "ctrl.spice"
    assert write_spice(routed_json, CASES / "routed.spef", target).returncode == 0
    text = target.read_text()
    wires = re.findall(r"^X\S+ (\S+) VSS cparasitic c=(\S+)f$", text, re.MULTILINE)
    print(wires)
    on_net = [float(cap) for net, cap in wires if net == "n_net5"]
    assert on_net == pytest.approx([1.23])
    assert [float(cap) for net, cap in wires if net == "A_Q0"] == pytest.approx([5.372])
    assert [float(cap) for net, cap in wires if net == "CLK"] == pytest.approx([3.9])
    print("checking: the flop is named after its register and the dummy load's output is left open")
    assert re.search(r"^Xdfrbpq_1_a_q0 A_Q0 CLK n_net5 RST_N VDD VSS sg13g2_dfrbpq_1$", text, re.MULTILINE)
    assert re.search(r"^X\S+ n_open_clkload0_y CLK VDD VSS sg13g2_inv_2$", text, re.MULTILINE)
    assert text.splitlines()[2].split()[2:] == ctrl_spice.PORTS


def test_missing_spef_fails(routed_json, tmp_path):
    print("checking: a missing SPEF writes no netlist")
    target = tmp_path / "ctrl.spice"
    done = write_spice(routed_json, tmp_path / "6_final.spef", target)
    assert done.returncode != 0
    assert not target.exists()


def test_spef_net_missing_from_netlist_fails(routed_json, tmp_path):
    print("checking: a SPEF net that the netlist lacks stops the conversion")
    spef = tmp_path / "extra.spef"
    spef.write_text((CASES / "routed.spef").read_text() + "\n*D_NET lost_net 0.002\n*END\n")
    design = json.loads(Path(routed_json).read_text())
    with pytest.raises(ValueError, match="lost_net"):
        ctrl_spice.convert(design, ctrl_spice.kit_ports(
            Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
            wire_caps=ctrl_spice.read_spef(spef))
