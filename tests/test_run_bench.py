"""The bench runner refuses runs outside the specification's ranges and prints no made-up figure."""

import subprocess
import sys
from pathlib import Path

import pytest

from test_measurements import ROOT, run, standin_deck

RUNNER = ROOT / "scripts" / "run_bench.py"

# A current that runs away at 500 us, so ngspice gives up the transient there.
RUNAWAY = "brunaway 0 runaway i = time > 500u ? 1e3*exp(v(runaway)*1e3) : 0\nrrunaway runaway 0 1k"


def runner(*arguments):
    print(f"running run_bench.py {' '.join(arguments)}", flush=True)
    return subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, word", [
    (("--corner", "ss", "--vdd", "5"), "VDD"),
    (("--corner", "ss", "--vdd", "2.9"), "VDD"),
    (("--corner", "tt", "--temp", "200"), "TEMP"),
    (("--corner", "ff", "--temp", "-1"), "TEMP"),
    (("--corner", "tt", "--vccd", "2.5"), "VCCD"),
])
def test_out_of_range_runs_are_refused_before_ngspice(arguments, word):
    result = runner("benches/readout.sp", *arguments)
    assert result.returncode != 0
    assert word in result.stderr
    assert "=" not in result.stdout.replace("running benches/readout.sp at", "")


def test_range_ends_are_accepted(tmp_path):
    # a deck with no circuit to speak of, run at the ends of both ranges
    deck = tmp_path / "ends.sp"
    deck.write_text("* range ends\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet level = v(a)\n"
                    "echo \"level = $&level\"\n.endc\n.end\n")
    for vdd, temp in ((3.0, 0.0), (3.6, 70.0)):
        assert run(deck, "tt", vdd=vdd, temp=temp, folder=tmp_path / f"run_{vdd}")["level"] == 1.0


def test_simulator_error_gives_no_figure(tmp_path):
    deck = standin_deck(tmp_path, "readout", RUNAWAY)
    with pytest.raises(SystemExit) as failure:
        run(deck, "tt", folder=tmp_path / "run")
    assert "ngspice failed" in str(failure.value)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "Timestep too small" in log
    assert "dose_error_mv =" not in log
    assert "vo_ch1_0krad =" not in log


def test_sense_deck_prints_nothing_from_a_stopped_transient(tmp_path):
    deck = standin_deck(tmp_path, "sense", RUNAWAY)
    with pytest.raises(SystemExit):
        run(deck, "tt", folder=tmp_path / "run")
    assert "error_mv =" not in (tmp_path / "run" / "run.log").read_text()


def test_runner_prints_figures_only_after_the_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nx1 a 0 no_such_cell\n.control\necho \"dose_error_mv = 0.1\"\n.endc\n.end\n")
    result = runner(str(deck), "--corner", "tt")
    assert result.returncode != 0
    assert "dose_error_mv" not in result.stdout
