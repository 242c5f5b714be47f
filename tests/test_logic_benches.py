"""The sequencer's logic bench and reset test on known cases."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "alamon_sequencer.sv"
SCRIPT = ROOT / "scripts" / "seq_sim.sh"


def run(tmp_path, bench, options=(), rtl=RTL):
    print(f"running {bench} {' '.join(options)} on {rtl.name}", flush=True)
    environment = dict(os.environ, SEQ_RTL=str(rtl), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([str(SCRIPT), bench, *options], capture_output=True, text=True, env=environment)


def figure(result, name):
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout + result.stderr
    return int(values[0])


def edited_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "alamon_sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


# At 10 MHz VO_VALID opens 1536 cycles (153.6 us) into a dwell. Three runs reach the end of a
# first dwell (two from the top, one cut by the reset in the second dwell), and two runs step
# through all three channel changes.
@pytest.mark.parametrize("wake_us, step_us, failures", [
    (100.0, 100.0, 0),
    (160.0, 100.0, 3 * 64),
    (153.7, 100.0, 3 * 1),
    (153.6, 100.0, 0),
    (100.0, 160.0, 2 * 3 * 64),
    (50.0, 100.0, 1),
])
def test_bench_counts_the_cycles_read_before_vo_settles(tmp_path, wake_us, step_us, failures):
    options = [f"-Pseq_bench.WAKE_US={wake_us}", f"-Pseq_bench.STEP_US={step_us}"]
    result = run(tmp_path, "seq_bench", options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result, "failures") == failures


def test_bench_counts_a_first_dwell_one_cycle_short(tmp_path):
    rtl = edited_rtl(tmp_path, "        count_next = '0;\n", "        count_next = DWELL_BITS'(1);\n")
    result = run(tmp_path, "seq_bench", rtl=rtl)
    assert result.returncode == 0, result.stdout + result.stderr
    # the dwell's length and the early VO_VALID, in each of four first dwells
    assert figure(result, "failures") == 8


@pytest.mark.parametrize("bench", ["seq_bench", "seq_reset"])
def test_a_missing_or_garbled_rtl_fails_without_a_figure(tmp_path, bench):
    for rtl in (tmp_path / "missing.sv", edited_rtl(tmp_path, "endmodule", "endmodul")):
        result = run(tmp_path, bench, rtl=rtl)
        assert result.returncode != 0
        assert " = " not in result.stdout


def test_reset_test_passes_the_sequencer(tmp_path):
    result = run(tmp_path, "seq_reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result, "unknown_outputs") == 0


def test_reset_test_counts_every_sample_of_a_floating_output(tmp_path):
    rtl = edited_rtl(tmp_path, "assign test = 1'b0;", "assign test = 1'bz;")
    result = run(tmp_path, "seq_reset", rtl=rtl)
    assert result.returncode != 0
    samples = re.search(r"seq_reset: (\d+) samples", result.stdout)
    assert samples and int(samples.group(1)) > 1000
    assert figure(result, "unknown_outputs") == int(samples.group(1))


def test_reset_test_fails_on_a_register_without_reset(tmp_path):
    rtl = edited_rtl(tmp_path, "      done     <= 1'b0;\n", "")
    result = run(tmp_path, "seq_reset", rtl=rtl)
    assert result.returncode != 0
    assert figure(result, "unknown_outputs") > 0
