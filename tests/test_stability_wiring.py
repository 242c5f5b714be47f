"""The stability bench wires the readout's blocks as the readout does."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("xctrl", "xmirror", "xota", "xmux", "xbuffer", "xpads")

# the readout's force and sense wires meet at the sensor's source, which the bench names s1 to s4
READOUT_NETS = {"vss": "0"}
READOUT_NETS.update({f"{wire}{channel}": f"s{channel}" for wire in "fk" for channel in "1234"})


def instances(path, renames):
    """Instance name to its nets and cell, with continuation lines joined and nets renamed."""
    joined = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    for line in joined:
        words = line.split()
        if words and words[0] in BLOCKS:
            found[words[0]] = [renames.get(word, word) for word in words[1:]]
    return found


def test_stability_bench_matches_the_readout_but_for_its_probes():
    readout = instances(ROOT / "cells" / "readout.spice", READOUT_NETS)
    bench = instances(ROOT / "benches" / "stability.sp", {"ota_out": "gate", "feedback": "vo"})
    assert set(readout) == set(BLOCKS)
    assert bench == readout


def test_a_rewired_block_is_seen(tmp_path):
    changed = tmp_path / "stability.sp"
    text = (ROOT / "benches" / "stability.sp").read_text()
    changed.write_text(text.replace("xota vdd 0 vref sense ota_out", "xota vdd 0 sense vref ota_out"))
    readout = instances(ROOT / "cells" / "readout.spice", READOUT_NETS)
    bench = instances(changed, {"ota_out": "gate", "feedback": "vo"})
    assert bench != readout
