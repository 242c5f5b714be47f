"""alamon command bench helpers"""

import os
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice lines that void a run
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation interrupted|interrupted due to error|timestep too small|"
                     r"undefined parameter|unable to open input file|no such command|too (few|many) parameters")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(folder, name, text):
    """Run one deck and return its output; any simulator error ends the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(FAILURE, output):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return output


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]
