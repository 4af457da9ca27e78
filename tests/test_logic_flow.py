# Tests of the control logic's flow report reader and netlist scripts
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from logic import flow_report, gates_check, gates_spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def command(module, *arguments):
    # Run one script the way the Makefile and signoff do, from the project root
    return subprocess.run([sys.executable, "-m", f"logic.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def flow_folder(tmp_path, corners="flow_corners_good.rpt", finish="flow_finish.rpt", route="flow_route.json"):
    # Lay the snippets out as the flow writes its reports
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs = tmp_path / "logs" / flow_report.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((corners, reports, "6_corners.rpt"), (finish, reports, "6_finish.rpt"), (route, logs, "5_2_route.json")):
        if name:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


# Flow reports

def test_corners_read_each_corner():
    figures = flow_report.read_corners(CASES / "flow_corners_good.rpt")
    assert figures == {"setup_slack_slow_ns": 1787.5, "hold_slack_slow_ns": 1.75, "setup_slack_fast_ns": 1799.0,
                       "hold_slack_fast_ns": 0.12, "unrouted_nets": 1}


def test_corners_violated_path_is_read():
    assert flow_report.read_corners(CASES / "flow_corners_violated.rpt")["hold_slack_fast_ns"] == -0.12


def test_corners_missing_section_fails():
    with pytest.raises(flow_report.ReportError, match="-path_delay min -corner fast' is missing"):
        flow_report.read_corners(CASES / "flow_corners_no_hold.rpt")


def test_corners_garbled_number_fails():
    with pytest.raises(flow_report.ReportError, match="not a number"):
        flow_report.read_corners(CASES / "flow_corners_garbled.rpt")


def test_finish_worst_slack():
    assert flow_report.read_finish(CASES / "flow_finish.rpt") == {"setup": 1787.5, "hold": 0.12}


def test_route_counts():
    assert flow_report.read_route(CASES / "flow_route.json") == {"drc_errors": 2, "antenna_nets": 0}


@pytest.mark.parametrize("name, message", [("flow_route_no_drc.json", "drc_errors is missing"),
                                           ("flow_route_garbled.json", "not a number")])
def test_route_broken_fails(name, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.read_route(CASES / name)


def test_report_prints_every_figure(tmp_path):
    result = command("flow_report", "--flow", flow_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["setup_slack_ns"] == "1787.500"
    assert printed["hold_slack_ns"] == "0.120"
    assert printed["hold_slack_slow_ns"] == "1.750"
    assert printed["violations"] == "3"
    assert (printed["drc_errors"], printed["antenna_nets"], printed["unrouted_nets"]) == ("2", "0", "1")


@pytest.mark.parametrize("case", [{"corners": None}, {"finish": None}, {"route": None},
                                  {"corners": "flow_corners_no_hold.rpt"}, {"route": "flow_route_garbled.json"},
                                  {"corners": "flow_corners_violated.rpt"}])
def test_report_fails_without_figures(tmp_path, case):
    # The last case disagrees with the flow's own worst hold slack
    result = command("flow_report", "--flow", flow_folder(tmp_path, **case))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "flow_report: error:" in result.stderr


def test_report_fails_without_flow(tmp_path):
    result = command("flow_report", "--flow", tmp_path / "none")
    assert result.returncode == 1 and "run make flow" in result.stderr


# Netlist for ngspice

def test_netlist_keeps_cells_with_devices():
    cells = gates_spice.read_library(CASES / "gates_cells.spice")
    text, used, dropped = gates_spice.translate((CASES / "gates_netlist.v").read_text(), cells)
    lines = text.splitlines()
    assert lines[0] == ".subckt halrail_ctrl_gates vdd vss clk en chop request"
    assert lines[-1] == ".ends halrail_ctrl_gates"
    assert used == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1, "sky130_fd_sc_hd__conb_1": 1, "sky130_fd_sc_hd__decap_3": 1}
    assert dropped == {"sky130_fd_sc_hd__fill_1": 2, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    assert "xstate__DFF_PN0_ clk net1 en vss vss vdd vdd state_q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xoutput1 state_q vss vss vdd vdd request sky130_fd_sc_hd__inv_1" in lines
    assert "xtie_cell vss vss vdd vdd tie open1 sky130_fd_sc_hd__conb_1" in lines


@pytest.mark.parametrize("name, message", [("gates_netlist_assign.v", "cannot translate 'assign"),
                                           ("gates_netlist_unknown_cell.v", "does not hold")])
def test_netlist_refuses_what_it_cannot_type(tmp_path, name, message):
    result = command("gates_spice", CASES / name, tmp_path / "out.spice", "--library", CASES / "gates_cells.spice")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_netlist_ports_must_match():
    cells = gates_spice.read_library(CASES / "gates_cells.spice")
    with pytest.raises(gates_spice.NetlistError, match="has the ports"):
        gates_spice.translate((CASES / "gates_netlist.v").read_text(), cells, ports="clk en ph=request")


# Comparison with the RTL

def test_check_counts_a_level_off_the_rails():
    result = command("gates_check", CASES / "gates_wave.dat", CASES / "gates_expected.dat", "--vdd", 1.1)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["wrong_outputs = 1", "samples = 5"]


def test_check_fails_past_the_run():
    result = command("gates_check", CASES / "gates_wave.dat", CASES / "gates_expected_late.dat", "--vdd", 1.1)
    assert result.returncode == 1 and "does not reach" in result.stderr


def test_check_refuses_a_garbled_wave():
    with pytest.raises(gates_check.CheckError, match="columns"):
        gates_check.read_wave(CASES / "gates_cells.spice")
