"""Every element of the product netlists is a kit device or an estimated wire load.

The specification allows no ideal source, switch, delay or amplifier in or between the IP's blocks,
and resistors and capacitors are the kit's. The one plain element the netlists may hold is an
estimated wire load, a capacitor named c_wire_*. A subcircuit instance is checked through its
subcircuit, which must be the kit's (defined in the kit's continuous models) or the project's own
(defined in cells/, and itself checked here).
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
sys.path.insert(0, str(ROOT / "scripts"))
from aged import instance, statements  # noqa: E402


def kit_subcircuits():
    """Lower-case names of the devices that the kit's continuous models define."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's devices cannot be read"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    files = sorted(models.glob("models_*.spice"))
    assert files, f"no kit models under {models}"
    return {name.lower() for path in files
            for name in re.findall(r"(?im)^\s*\.(?:subckt|model)\s+(\S+)", path.read_text(errors="replace"))}


def product_elements(cells=CELLS):
    """(file, subcircuit, statement) of every element in cells/*.spice, and the subcircuits defined there."""
    elements, own = [], set()
    for path in sorted(cells.glob("*.spice")):
        inside = None
        for line in statements(path.read_text()):
            tokens = line.split()
            if tokens[0] == ".subckt":
                inside = tokens[1]
                own.add(inside)
            elif tokens[0] == ".ends":
                inside = None
            elif not tokens[0].startswith("."):
                elements.append((path.name, inside, line))
    return elements, own


def offending_elements(cells=CELLS):
    """Every element that is neither a kit device, a project subcircuit nor a c_wire_ load."""
    kit = kit_subcircuits()
    elements, own = product_elements(cells)
    found = []
    for name, inside, line in elements:
        element = line.split()[0]
        if element.startswith("x"):
            model = instance(line)[2]
            if model in kit or model in own:
                continue
            reason = f"instance of {model}, which neither the kit nor cells/ defines"
        elif element.startswith("c_wire_") and len(line.split()) == 4:
            continue
        else:
            reason = "a plain SPICE element"
        found.append(f"{name}: {element} in {inside or 'the top level'}: {reason}")
    return found


def test_product_netlists_are_parsed():
    elements, _ = product_elements()
    assert len(elements) > 1000
    outside = [f"{name}: {line.split()[0]}" for name, inside, line in elements if not inside]
    assert not outside, "elements outside any subcircuit: " + ", ".join(outside)


def test_only_kit_devices_and_wire_loads():
    found = offending_elements()
    assert not found, "elements that are neither kit devices nor c_wire_ wire loads:\n" + "\n".join(found)


def test_a_plain_element_is_listed(tmp_path):
    """The check lists a plain capacitor, resistor and source in a copy of a cell."""
    copy = tmp_path / "cells"
    copy.mkdir()
    for path in CELLS.glob("*.spice"):
        (copy / path.name).write_text(path.read_text())
    buffer = copy / "buffer.spice"
    text = buffer.read_text()
    assert "\n.ends" in text
    text = text.replace("\n.ends", "\nc_load OUT VSS 1p\nr_bleed OUT VSS 1meg\nv_bias tail VSS 1\n.ends", 1)
    buffer.write_text(text)
    found = offending_elements(copy)
    assert [line.split()[1] for line in found if line.startswith("buffer.spice")] == ["c_load", "r_bleed", "v_bias"]
