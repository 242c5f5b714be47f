"""Every element of the product netlists is a kit device or an estimated wire load.

The specification allows no ideal source, switch, delay or amplifier in or between the IP's blocks,
and resistors and capacitors are the kit's. The one plain element the netlists may hold is an
estimated wire load, a capacitor named c_wire_*. A subcircuit instance is checked through its
subcircuit, which must be the kit's (defined in the kit's continuous models) or the project's own
(defined in cells/, and itself checked here).
"""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")


def logical_lines(path):
    """(line number, text) of each logical line, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            assert lines, f"{path.name}:{number}: a continuation with no line before it"
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def kit_subcircuits():
    """Lower-case names of the devices that the kit's continuous models define."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's devices cannot be read"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    files = sorted(models.glob("models_*.spice"))
    assert files, f"no kit models under {models}"
    names = set()
    for path in files:
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"(?i)^\s*\.(?:subckt|model)\s+(\S+)", line)
            if match:
                names.add(match.group(1).lower())
    return names


def product_elements(cells=CELLS):
    """(file, line, subcircuit, element name, tokens) of every element in cells/*.spice."""
    elements = []
    for path in sorted(cells.glob("*.spice")):
        inside = None
        for number, text in logical_lines(path):
            tokens = text.split()
            head = tokens[0].lower()
            if head == ".subckt":
                inside = tokens[1]
            elif head == ".ends":
                inside = None
            elif head.startswith("."):
                continue
            else:
                elements.append((path.name, number, inside, tokens[0], tokens))
    return elements


def offending_elements(cells=CELLS):
    """Every element that is neither a kit device, a project subcircuit nor a c_wire_ load."""
    kit = kit_subcircuits()
    own = {match.group(1).lower() for path in cells.glob("*.spice")
           for match in map(SUBCKT.match, path.read_text().splitlines()) if match}
    found = []
    for name, number, inside, element, tokens in product_elements(cells):
        kind = element[0].lower()
        if kind == "x":
            model = [token for token in tokens[1:] if "=" not in token][-1].lower()
            if model in kit or model in own:
                continue
            reason = f"instance of {model}, which neither the kit nor cells/ defines"
        elif kind == "c" and element.lower().startswith("c_wire_") and len(tokens) == 4:
            continue
        else:
            reason = "a plain SPICE element"
        found.append(f"{name}:{number} {element} in {inside or 'the top level'}: {reason}")
    return found


def test_product_netlists_are_parsed():
    elements = product_elements()
    assert len(elements) > 1000
    outside = [f"{name}:{number} {element}" for name, number, inside, element, _ in elements if not inside]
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
