"""The stability bench wires the readout's blocks as the readout does."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("xctrl", "xmirror", "xota", "xmux", "xbuffer", "xpads")
LOOP_BLOCKS = BLOCKS[1:]

# the readout's force and sense wires meet at the sensor's source, which the bench names s1 to s4
READOUT_NETS = {"vss": "0"}
READOUT_NETS.update({f"{wire}{channel}": f"s{channel}" for wire in "fk" for channel in "1234"})

# ctrl's ports up to TRIM0 are its inputs, and BIAS reads the buffer's bias line
CTRL_INPUTS = 10
CTRL_BIAS = "ibp"


def joined_lines(path):
    joined = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instances(path, renames, blocks=BLOCKS):
    """Instance name to its nets and cell, with continuation lines joined and nets renamed."""
    found = {}
    for line in joined_lines(path):
        words = line.split()
        if words and words[0] in blocks:
            found[words[0]] = [renames.get(word, word) for word in words[1:]]
    return found


def held_nets(path):
    """Nets tied through 1 kohm, each with the node on the resistor's other side."""
    held = {}
    for line in joined_lines(path):
        words = line.split()
        if len(words) == 4 and re.fullmatch(r"r\w+", words[0]) and words[3] == "1k":
            held[words[2]] = words[1]
    return held


def ctrl_outputs():
    readout = instances(ROOT / "cells" / "readout.spice", READOUT_NETS)
    nets = readout["xctrl"][CTRL_INPUTS:-1]
    return [net for net in nets if net != CTRL_BIAS]


def test_stability_bench_matches_the_readout_but_for_its_probes_and_ctrl():
    readout = instances(ROOT / "cells" / "readout.spice", READOUT_NETS)
    bench = instances(ROOT / "benches" / "stability.sp", {"ota_out": "gate", "feedback": "vo"})
    assert set(readout) == set(BLOCKS)
    del readout["xctrl"]
    assert bench == readout


def test_every_ctrl_output_is_held_through_1_kohm():
    held = held_nets(ROOT / "benches" / "stability.sp")
    outputs = ctrl_outputs()
    assert len(outputs) == 41
    assert [net for net in outputs if net not in held] == []


def test_a_rewired_block_is_seen(tmp_path):
    changed = tmp_path / "stability.sp"
    text = (ROOT / "benches" / "stability.sp").read_text()
    changed.write_text(text.replace("xota vdd 0 vref sense ota_out", "xota vdd 0 sense vref ota_out"))
    readout = instances(ROOT / "cells" / "readout.spice", READOUT_NETS, LOOP_BLOCKS)
    bench = instances(changed, {"ota_out": "gate", "feedback": "vo"})
    assert bench != readout


def test_a_floating_ctrl_output_is_seen(tmp_path):
    changed = tmp_path / "stability.sp"
    text = (ROOT / "benches" / "stability.sp").read_text()
    changed.write_text(text.replace("r_pre 0 pre 1k\n", ""))
    held = held_nets(changed)
    assert [net for net in ctrl_outputs() if net not in held] == ["pre"]
