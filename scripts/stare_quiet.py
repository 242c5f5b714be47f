#!/usr/bin/env python3
"""alamon quiet stare"""

import os
import re
import sys
from pathlib import Path

from command_bench import NUMBER, BenchError, code_bits, environment, simulate

# stare DAC: V0 = VREF (12 + code)/96
VREF = 2.4
LSB_V = VREF / 96
FIRST_TAP = 12
TOP_CODE = 63
MARGIN_LSB = 3

WORDS = 16
BITS = 16

# sequence, in seconds
CYCLE = 100e-9
EDGE = 10e-9
ENABLE_AT = 450e-9
WRITE_AT = 600e-9
SETTLE = 100e-6
STARE_AT = ENABLE_AT + SETTLE + 500e-9
FIRST_STEP_AT = STARE_AT + 10e-6
STEP = 5e-6
HOLD = 20e-6
RETURN = 10e-6

# V_OS sweep, in volts
SWEEP_FROM = 1.5
SWEEP_TO = 0.1
SWEEP_STEP = 1e-3


def value(output, name):
    found = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", output)
    if len(found) != 1:
        raise BenchError(f"{name} was not printed once")
    return float(found[0])


def stare_level(code):
    return VREF * (FIRST_TAP + code) / 96


def pwl(points):
    """A PWL source text from (time, level) pairs, each level held until the next change."""
    return "pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def steps(start, changes, high):
    """Logic waveform: start level, then (time, level) changes with 10 ns edges."""
    points = [(0, "0" if not start else high)]
    last = start
    for time, level in changes:
        if level == last:
            continue
        points.append((time, "0" if not last else high))
        points.append((time + EDGE, "0" if not level else high))
        last = level
    return pwl(points)


def cell_rail(folder, header, netlist):
    """VC from the stare supply's own operating point in stare."""
    lines = ["* stare supply cell rail", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}",
             "vref_source vref_source 0 2.4", "rvref vref_source vref 1k",
             "von on 0 {vdd}", "voff off 0 0"]
    for bit, level in enumerate(code_bits(TOP_CODE)):
        lines += [f"vc{bit} c{bit} 0 {{{level}*vdd}}", f"vc{bit}b c{bit}b 0 {{{1 - level}*vdd}}"]
    lines += ["xsupply vdd 0 vref on off on off c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b v0 vc stare_supply",
              "cv0 v0 0 10p",
              ".control", "set num_threads=1", "op",
              "let vc_level = v(vc)", 'echo "vc_v = $&vc_level"',
              ".endc", ".end"]
    return value(simulate(folder, "rail", "\n".join(lines) + "\n"), "vc_v")


def stare_offset(folder, header, netlist, vc):
    """V_OS: one cell at VC, V0 swept down from the sensitive state until B falls.

    The stare supply is left out of the sweep: with it, every point needed gmin stepping, a
    sweep took minutes, and at ss the first point lost the cell's state.
    """
    lines = ["* upset cell with V0 swept down", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vvc vc 0 {vc}", f"vv0 v0 0 {SWEEP_FROM}",
             "xcell vdd vdd 0 vc v0 0 upset_cell",
             f".nodeset v(xcell.b)={SWEEP_FROM} v(xcell.a)=0",
             ".control", "set num_threads=1",
             f"dc vv0 {SWEEP_FROM} {SWEEP_TO} {-SWEEP_STEP}",
             "let b_start = v(xcell.b)[0]", 'echo "b_start_v = $&b_start"',
             "let margin = v(xcell.b) - 0.5*v(v0)",
             "meas dc vos find v(v0) when margin=0 fall=1",
             'echo "vos_v = $&vos"',
             ".endc", ".end"]
    output = simulate(folder, "vos", "\n".join(lines) + "\n")
    if value(output, "b_start_v") < 0.9 * SWEEP_FROM:
        raise BenchError(f"the cell did not start the sweep in the sensitive state at V0 {SWEEP_FROM} V")
    vos = value(output, "vos_v")
    if not SWEEP_TO < vos < SWEEP_FROM:
        raise BenchError(f"V_OS {vos} V is outside the sweep")
    return vos


def channel_deck(header, netlist, code):
    """The whole channel: 0xFFFF written, stare from code 63 stepped down to CODE, held, left, read."""
    codes = list(range(TOP_CODE - 1, code - 1, -1))
    step_times = [FIRST_STEP_AT + STEP * index for index in range(len(codes))]
    release_at = (step_times[-1] if step_times else FIRST_STEP_AT) + HOLD
    read_at = release_at + RETURN
    end = read_at + WORDS * CYCLE + 500e-9

    write_cycles = [WRITE_AT + CYCLE * word for word in range(WORDS)]
    read_cycles = [read_at + CYCLE * word for word in range(WORDS)]
    access_cycles = write_cycles + read_cycles

    lines = [f"* quiet stare at code {code}", f".include {header}", f".include {netlist}", "",
             "* channel, wired as upset_channel",
             "xperiphery vdd vccd 0 active enable clock write read stare address0 address1 address2 address3",
             "+ " + " ".join(f"data{bit}" for bit in range(BITS)),
             "+ code0 code1 code2 code3 code4 code5",
             "+ " + " ".join(f"dout{bit}" for bit in range(BITS)),
             "+ " + " ".join(f"wl{word}" for word in range(WORDS)),
             "+ " + " ".join(f"bl{bit}" for bit in range(BITS)),
             "+ " + " ".join(f"blb{bit}" for bit in range(BITS)),
             "+ supply_on supply_on_b stare_on stare_on_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b",
             "+ upset_periphery",
             "xarray vc v0 0 " + " ".join(f"wl{word}" for word in range(WORDS)),
             "+ " + " ".join(f"bl{bit}" for bit in range(BITS)),
             "+ " + " ".join(f"blb{bit}" for bit in range(BITS)) + " upset_array",
             "xsupply vdd 0 vref supply_on supply_on_b stare_on stare_on_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b",
             "+ v0 vc stare_supply", ""]

    # supplies and reference
    lines += ["* supplies and reference",
              "vdd vdd 0 pwl(0 0 200n {vdd})",
              "vccd vccd 0 pwl(0 0 100n 0 300n {vccd})",
              "vref_source vref_source 0 2.4",
              "rvref vref_source vref 1k",
              "cvref vref 0 10p", ""]

    # controls through 1 kohm
    high = "{vccd}"
    lines += ["* controls, VCCD logic except ACTIVE, each through 1 kohm",
              f"v_active active_source 0 {steps(0, [(400e-9, 1)], '{vdd}')}",
              "r_active active_source active 1k",
              f"v_enable enable_source 0 {steps(0, [(ENABLE_AT, 1)], high)}",
              "r_enable enable_source enable 1k",
              f"v_stare stare_source 0 {steps(0, [(STARE_AT, 1), (release_at, 0)], high)}",
              "r_stare stare_source stare 1k", ""]

    # stare code, one LSB a step
    lines.append(f"* stare code: 63 from SR_EN, then one LSB every {STEP * 1e6:g} us down to {code}")
    for bit in range(6):
        changes = [(ENABLE_AT, code_bits(TOP_CODE)[bit])]
        changes += [(time, code_bits(level)[bit]) for time, level in zip(step_times, codes)]
        lines += [f"v_code{bit} code{bit}_source 0 {steps(0, changes, high)}",
                  f"r_code{bit} code{bit}_source code{bit} 1k"]
    lines.append("")

    # accesses
    lines.append("* accesses: 0xFFFF written into words 0 to 15, then read after the stare")
    clock_changes = []
    for start in access_cycles:
        clock_changes += [(start + CYCLE / 2, 1), (start + CYCLE, 0)]
    lines += [f"v_clock clock_source 0 {steps(0, clock_changes, high)}", "r_clock clock_source clock 1k",
              f"v_write write_source 0 {steps(0, [(write_cycles[0], 1), (write_cycles[-1] + CYCLE, 0)], high)}",
              "r_write write_source write 1k",
              f"v_read read_source 0 {steps(0, [(read_cycles[0], 1), (read_cycles[-1] + CYCLE, 0)], high)}",
              "r_read read_source read 1k",
              f"v_data data_source 0 {steps(0, [(write_cycles[0], 1)], high)}"]
    lines += [f"r_data{bit} data_source data{bit} 1k" for bit in range(BITS)]
    for bit in range(4):
        changes = []
        for cycles in (write_cycles, read_cycles):
            changes += [(start, (word >> bit) & 1) for word, start in enumerate(cycles)]
            changes.append((cycles[-1] + CYCLE, 0))
        lines += [f"v_address{bit} address{bit}_source 0 {steps(0, changes, high)}",
                  f"r_address{bit} address{bit}_source address{bit} 1k"]
    lines.append("")

    lines.append("* SR_DOUT loads")
    lines += [f"c_dout{bit} dout{bit} 0 20f" for bit in range(BITS)]
    lines.append("")

    # run and sample
    saved = " ".join(["v(vccd)", "v(v0)", "v(vc)"] + [f"v(dout{bit})" for bit in range(BITS)])
    # A reltol of 1e-2 took 40% off the accesses; its error on V0 is far inside the 3 LSB margin.
    lines += [".option method=trap reltol=1e-2 klu bypass=1",
              f".save {saved}",
              ".control", "set num_threads=1",
              f"tran 10n {end:.9g} 0 1u",
              "let t_end = time[length(time) - 1]",
              'echo "t_end_s = $&t_end"',
              f"meas tran v0_low min v(v0) from={STARE_AT + 2e-6:.9g} to={release_at:.9g}",
              f"meas tran v0_held avg v(v0) from={release_at - HOLD / 2:.9g} to={release_at:.9g}",
              f"meas tran vc_held avg v(vc) from={release_at - HOLD / 2:.9g} to={release_at:.9g}",
              f"meas tran vccd_read find v(vccd) at={read_cycles[0]:.9g}",
              'echo "v0_low_v = $&v0_low"', 'echo "v0_held_v = $&v0_held"',
              'echo "vc_held_v = $&vc_held"', 'echo "vccd_read_v = $&vccd_read"']

    # Each word is sampled just before SR_CLK falls at the end of its read cycle.
    for word, start in enumerate(read_cycles):
        at = start + CYCLE - 2e-9
        for bit in range(BITS):
            lines += [f"meas tran d{word}_{bit} find v(dout{bit}) at={at:.9g}",
                      f'echo "dout_{word}_{bit} = $&d{word}_{bit}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", end


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    folder.mkdir(parents=True, exist_ok=True)

    # stare offset of one cell
    print(f"stare_quiet: {corner}: cell rail from the stare supply", flush=True)
    vc = cell_rail(folder, header, netlist)
    print(f"stare_quiet: V_OS search, V0 from {SWEEP_FROM} V down", flush=True)
    vos = stare_offset(folder, header, netlist, vc)
    print(f"stare_quiet: V_OS {vos:.4f} V at VC {vc:.4f} V", flush=True)

    # first code at V_OS + 3 LSB
    wanted = vos + MARGIN_LSB * LSB_V
    code = next((code for code in range(TOP_CODE + 1) if stare_level(code) >= wanted - 1e-9), None)
    if code is None:
        raise BenchError(f"no code reaches V_OS + {MARGIN_LSB} LSB = {wanted:.4f} V")
    print(f"stare_quiet: code {code}, V0 {stare_level(code):.4f} V, {TOP_CODE - code} steps from {TOP_CODE}",
          flush=True)

    # whole channel through the stare
    text, end = channel_deck(header, netlist, code)
    print(f"stare_quiet: channel transient to {end * 1e6:.1f} us", flush=True)
    output = simulate(folder, "channel", text)
    if value(output, "t_end_s") < end * 0.999:
        raise BenchError("the channel transient stopped early")
    v0_low = value(output, "v0_low_v")
    v0_held = value(output, "v0_held_v")
    vc_held = value(output, "vc_held_v")
    threshold = value(output, "vccd_read_v") / 2
    print(f"stare_quiet: V0 held {v0_held:.4f} V, lowest {v0_low:.4f} V; VC held {vc_held:.4f} V", flush=True)

    # count cells read low
    flips = 0
    for word in range(WORDS):
        data = 0
        for bit in range(BITS):
            if value(output, f"dout_{word}_{bit}") > threshold:
                data |= 1 << bit
            else:
                flips += 1
        print(f"stare_quiet: word {word}: 0x{data:04X}", flush=True)

    print(f"flips = {flips}")
    print(f"code = {code}")
    print(f"vos_v = {vos:.4f}")
    print(f"v0_low_margin_mv = {(v0_low - vos) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"stare_quiet: {error}", file=sys.stderr)
        sys.exit(1)
