"""The sequencer flow's figures read from stand-in reports with known values."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from flow_figures import FlowReportError, read_figures  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = {routing}.
[INFO ANT-0002] Found 7 net violations.
[INFO ANT-0001] Found 7 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 9 pin violations.
"""

SLACK_LOG = """\
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef
slack slow setup {slow_setup}
slack slow hold {slow_hold}
slack slow_cold setup 76.1740
slack slow_cold hold 1.4559
slack fast setup {fast_setup}
slack fast hold {fast_hold}
electrical max_slew {slew}
electrical max_capacitance 0
electrical max_fanout 0
"""


def stand_in(tmp_path, routing=3, antenna=2, drc="5", slew=1, slow_setup="76.2498", slow_hold="1.3343",
             fast_setup="78.4171", fast_hold="0.1122"):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(routing=routing, antenna=antenna))
    (reports / "6_drc_count.rpt").write_text(f"{drc}\n")
    slack = tmp_path / "corner_slack.log"
    slack.write_text(SLACK_LOG.format(slow_setup=slow_setup, slow_hold=slow_hold, fast_setup=fast_setup,
                                      fast_hold=fast_hold, slew=slew))
    return logs, reports, slack


def test_violations_add_the_last_counts(tmp_path):
    figures = read_figures(*stand_in(tmp_path))
    assert figures["parts"] == {"routing": 3, "antenna": 2, "drc": 5, "max_slew": 1,
                                "max_capacitance": 0, "max_fanout": 0}
    assert figures["violations"] == 11


@pytest.mark.parametrize("slow_setup, fast_setup, worst", [("12.5", "40.0", 12.5), ("40.0", "-12.5", -12.5)])
def test_setup_takes_the_worst_corner_in_either_order(tmp_path, slow_setup, fast_setup, worst):
    figures = read_figures(*stand_in(tmp_path, slow_setup=slow_setup, fast_setup=fast_setup))
    assert figures["setup_slack_ns"] == worst


@pytest.mark.parametrize("slow_hold, fast_hold, worst", [("0.25", "0.5", 0.25), ("0.5", "-0.25", -0.25)])
def test_hold_takes_the_worst_corner_in_either_order(tmp_path, slow_hold, fast_hold, worst):
    figures = read_figures(*stand_in(tmp_path, slow_hold=slow_hold, fast_hold=fast_hold))
    assert figures["hold_slack_ns"] == worst


def test_a_cold_corner_counts_with_its_group(tmp_path):
    figures = read_figures(*stand_in(tmp_path, slow_setup="80.0", fast_setup="80.0"))
    assert figures["setup_slack_ns"] == 76.174


@pytest.mark.parametrize("missing", ["logs/5_2_route.log", "reports/6_drc_count.rpt", "corner_slack.log"])
def test_a_missing_report_fails(tmp_path, missing):
    paths = stand_in(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FlowReportError):
        read_figures(*paths)


@pytest.mark.parametrize("garbled", [
    {"drc": ""},
    {"drc": "DRC not supported on this platform"},
    {"routing": "many"},
    {"slow_setup": "nan"},
    {"fast_hold": "1e+30"},
    {"slew": "-1"},
])
def test_a_garbled_report_fails(tmp_path, garbled):
    with pytest.raises(FlowReportError):
        read_figures(*stand_in(tmp_path, **garbled))


def test_a_missing_corner_fails(tmp_path):
    logs, reports, slack = stand_in(tmp_path)
    slack.write_text("\n".join(line for line in slack.read_text().splitlines() if "fast" not in line))
    with pytest.raises(FlowReportError, match="fast"):
        read_figures(logs, reports, slack)


def test_the_command_prints_figures_or_fails(tmp_path):
    logs, reports, slack = stand_in(tmp_path, routing=0, antenna=0, drc="0", slew=0)
    command = [sys.executable, str(ROOT / "scripts" / "flow_figures.py"),
               "--logs", str(logs), "--reports", str(reports), "--slack", str(slack)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0
    assert "violations = 0" in result.stdout
    assert "setup_slack_ns = 76.1740" in result.stdout
    assert "hold_slack_ns = 0.1122" in result.stdout
    (reports / "6_drc_count.rpt").unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations" not in result.stdout
