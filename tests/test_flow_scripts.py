import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))

import flow_figures
import netlist_spice

AND2 = "sky130_fd_sc_hd__and2_1"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
BUFFER = "sky130_fd_sc_hd__buf_2"
TIE = "sky130_fd_sc_hd__conb_1"


@pytest.fixture(scope="module")
def kit():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return path, netlist_spice.read_subckt_pins(path)


# NETLIST TO SPICE

PORTS = "Q CLK RN A B VDD VSS".split()

EXPECTED = """\
.subckt tiny Q CLK RN A B VDD VSS
Xflop CLK gated RN VSS VSS VDD VDD net_1 sky130_fd_sc_hd__dfrtp_1
Xgate A B VSS VSS VDD VDD gated sky130_fd_sc_hd__and2_1
Xcell1 net_1 VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_2
.ends tiny
"""


def tiny_netlist():
    # Connections are listed in another order than the kit's pins, as yosys does for flops
    ports = {"A": ("input", 2), "B": ("input", 3), "CLK": ("input", 4), "RN": ("input", 5),
             "Q": ("output", 6)}
    netnames = {name: {"hide_name": 0, "bits": [bit]} for name, (_, bit) in ports.items()}
    netnames["gated"] = {"hide_name": 0, "bits": [7]}
    netnames["$abc$12$new_n8"] = {"hide_name": 1, "bits": [8]}
    cells = {
        "gate": {"type": AND2, "connections": {"X": [7], "B": [3], "A": [2]}},
        "flop": {"type": FLOP, "connections": {"Q": [8], "RESET_B": [5], "D": [7], "CLK": [4]}},
        "$abc$12$auto$13": {"hide_name": 1, "type": BUFFER, "connections": {"X": [6], "A": [8]}},
    }
    module = {
        "ports": {name: {"direction": direction, "bits": [bit]}
                  for name, (direction, bit) in ports.items()},
        "netnames": netnames,
        "cells": cells,
    }
    return {"modules": {"tiny": module}}


def convert(netlist, kit_pins):
    return netlist_spice.convert(netlist, kit_pins, "tiny", PORTS)


def instance_pins(text, kit_pins):
    pins = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            pins[fields[0]] = dict(zip(kit_pins[fields[-1]], fields[1:-1]))
    return pins


def test_pins_follow_the_kit_order(kit):
    assert convert(tiny_netlist(), kit[1]) == EXPECTED


def test_connection_order_does_not_matter(kit):
    netlist = tiny_netlist()
    for cell in netlist["modules"]["tiny"]["cells"].values():
        cell["connections"] = dict(reversed(list(cell["connections"].items())))
    assert convert(netlist, kit[1]) == EXPECTED


def test_swapped_inputs_stay_swapped(kit):
    netlist = tiny_netlist()
    connections = netlist["modules"]["tiny"]["cells"]["gate"]["connections"]
    connections["A"], connections["B"] = connections["B"], connections["A"]
    pins = instance_pins(convert(netlist, kit[1]), kit[1])
    assert (pins["Xgate"]["A"], pins["Xgate"]["B"]) == ("B", "A")


def test_supply_pins(kit):
    pins = instance_pins(convert(tiny_netlist(), kit[1]), kit[1])
    assert len(pins) == 3
    for nodes in pins.values():
        assert (nodes["VPWR"], nodes["VPB"], nodes["VGND"], nodes["VNB"]) == ("VDD", "VDD", "VSS", "VSS")


def test_unused_output_gets_its_own_node(kit):
    netlist = tiny_netlist()
    module = netlist["modules"]["tiny"]
    module["cells"]["tie"] = {"type": TIE, "port_directions": {"HI": "output", "LO": "output"},
                              "connections": {"LO": [9]}}
    module["netnames"]["low"] = {"hide_name": 0, "bits": [9]}
    pins = instance_pins(convert(netlist, kit[1]), kit[1])
    assert (pins["Xtie"]["HI"], pins["Xtie"]["LO"]) == ("unconnected_1", "low")


@pytest.mark.parametrize("change", ["unknown cell", "missing input", "extra pin", "constant", "port list"])
def test_bad_netlist_stops(kit, change):
    netlist = tiny_netlist()
    cells = netlist["modules"]["tiny"]["cells"]
    ports = PORTS
    if change == "unknown cell":
        cells["gate"]["type"] = "sky130_fd_sc_hd__and2_9"
    elif change == "missing input":
        del cells["gate"]["connections"]["B"]
    elif change == "extra pin":
        cells["gate"]["connections"]["C"] = [3]
    elif change == "constant":
        cells["gate"]["connections"]["B"] = ["0"]
    else:
        ports = [port for port in PORTS if port != "RN"]
    with pytest.raises(SystemExit) as stop:
        netlist_spice.convert(netlist, kit[1], "tiny", ports)
    assert stop.value.code not in (0, None)


# Four kit cells continue their .subckt line on a '+' line, three of them scan flops with set and reset
def test_continued_subckt_line(kit):
    assert kit[1]["sky130_fd_sc_hd__sdfbbp_1"][-2:] == ["Q", "Q_N"]
    assert kit[1]["sky130_fd_sc_hd__sdfbbn_1"][-2:] == ["Q", "Q_N"]


# COMMAND LINE

def run_netlist(source, kit_path, target):
    command = [sys.executable, str(FLOW / "netlist_spice.py"), str(source), str(kit_path), str(target),
               "--top", "tiny", "--ports", " ".join(PORTS)]
    return subprocess.run(command, capture_output=True, text=True)


def test_command_writes_the_subcircuit(kit, tmp_path):
    source = tmp_path / "tiny.json"
    source.write_text(json.dumps(tiny_netlist()))
    result = run_netlist(source, kit[0], tmp_path / "tiny.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "tiny.spice").read_text() == EXPECTED


@pytest.mark.parametrize("source", ["missing", "truncated", "not a netlist"])
def test_command_fails_on_bad_input(kit, tmp_path, source):
    path = tmp_path / "tiny.json"
    if source == "truncated":
        path.write_text(json.dumps(tiny_netlist())[:200])
    elif source == "not a netlist":
        path.write_text(json.dumps({"creator": "yosys"}))
    result = run_netlist(path, kit[0], tmp_path / "tiny.spice")
    assert result.returncode != 0
    assert not (tmp_path / "tiny.spice").exists()


def test_command_fails_on_missing_kit(tmp_path):
    source = tmp_path / "tiny.json"
    source.write_text(json.dumps(tiny_netlist()))
    result = run_netlist(source, tmp_path / "none.spice", tmp_path / "tiny.spice")
    assert result.returncode != 0


# FLOW FIGURES

SLACK = ["slow setup 1.5125", "slow hold 0.5955", "fast setup 3.8688", "fast hold 0.1046"]

COUNTS = {"max slew": 0, "max fanout": 0, "max cap": 0, "setup": 0, "hold": 0}

GATED_NETLIST = """\
module sinvio_ctrl (CLK, EN, X);
 input CLK;
 sky130_fd_sc_hd__and2_1 clock_gate (.A(CLK),
    .B(EN),
    .X(clock));
 sky130_fd_sc_hd__dfrtp_1 \\stage[0]$_DFF_PN0_  (.D(net1),
    .Q(stage0),
    .RESET_B(EN),
    .CLK(clknet_0_clock));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


def write_run(root, slack=SLACK, counts=COUNTS, drc=0, antenna=0, netlist=GATED_NETLIST):
    logs, reports, results = (root / name for name in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir()
    metrics = {"detailedroute__route__drc_errors__iter:0": 7,
               "detailedroute__route__drc_errors": drc,
               "detailedroute__antenna__violating__nets": antenna}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    finish = []
    for name, count in counts.items():
        finish += ["=" * 74, f"finish {name.replace(' ', '_')}_violation_count", "-" * 74,
                   f"{name} violation count {count}", ""]
    (reports / "6_finish.rpt").write_text("\n".join(finish))
    (reports / "6_corner_slack.rpt").write_text("\n".join(slack) + "\n")
    (results / "6_final.v").write_text(netlist)
    return [str(logs), str(reports), str(results)]


def figures(monkeypatch, capsys, folders):
    monkeypatch.setattr(sys, "argv", ["flow_figures.py"] + folders)
    code = flow_figures.main()
    printed = capsys.readouterr()
    found = {}
    for line in printed.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return code, found, printed.err


def test_clean_run(tmp_path, monkeypatch, capsys):
    code, found, _ = figures(monkeypatch, capsys, write_run(tmp_path))
    assert code == 0
    assert found == {"violations": 0, "slack_ns": 0.105}


def test_every_count_is_added(tmp_path, monkeypatch, capsys):
    counts = {"max slew": 4, "max fanout": 8, "max cap": 16, "setup": 32, "hold": 64}
    code, found, _ = figures(monkeypatch, capsys, write_run(tmp_path, counts=counts, drc=1, antenna=2))
    assert code == 0
    assert found["violations"] == 127


def test_clock_reaching_a_flop(tmp_path, monkeypatch, capsys):
    netlist = GATED_NETLIST.replace(".CLK(clknet_0_clock)", ".CLK(CLK)")
    code, found, _ = figures(monkeypatch, capsys, write_run(tmp_path, netlist=netlist))
    assert code == 0
    assert found["violations"] == 1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worst, expected", [("slow setup -0.2500", -0.25), ("fast hold -0.0310", -0.031),
                                             ("fast setup 0.0520", 0.052)])
def test_worst_slack_in_either_order(tmp_path, monkeypatch, capsys, order, worst, expected):
    others = [line for line in SLACK if line.split()[:2] != worst.split()[:2]]
    lines = ([worst] + others)[::order]
    code, found, _ = figures(monkeypatch, capsys, write_run(tmp_path, slack=lines))
    assert code == 0
    assert found["slack_ns"] == expected


@pytest.mark.parametrize("report", ["logs/5_2_route.json", "reports/6_finish.rpt",
                                    "reports/6_corner_slack.rpt", "results/6_final.v"])
def test_missing_report(tmp_path, monkeypatch, capsys, report):
    folders = write_run(tmp_path)
    (tmp_path / report).unlink()
    code, found, error = figures(monkeypatch, capsys, folders)
    assert code == 1
    assert found == {}
    assert Path(report).name in error


@pytest.mark.parametrize("line", ["slow setup", "slow setup 1.5125 ns", "slow setup VIOLATED",
                                  "fast hold 1e+30", ""])
def test_bad_corner_report(tmp_path, monkeypatch, capsys, line):
    slack = SLACK[:3] + ([line] if line else [])
    code, found, error = figures(monkeypatch, capsys, write_run(tmp_path, slack=slack))
    assert code == 1
    assert found == {}
    assert "6_corner_slack.rpt" in error


def test_garbled_metrics_and_counts(tmp_path, monkeypatch, capsys):
    folders = write_run(tmp_path)
    (tmp_path / "logs/5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    assert figures(monkeypatch, capsys, folders)[0] == 1

    counts = dict(COUNTS)
    del counts["hold"]
    other = tmp_path / "other"
    other.mkdir()
    assert figures(monkeypatch, capsys, write_run(other, counts=counts))[0] == 1
