#!/usr/bin/env python3
"""alamon upset cell critical charge"""

import re
import sys
from pathlib import Path

from command_bench import NUMBER, BenchError, code_bits, environment, simulate

# stare codes of the search; the middle one is the upset_count bench's
CODES = (20, 28, 36)
MIDDLE_CODE = 28
SUPPLY_ENDS = (3.0, 3.6)
VREF_V = 2.4
LSB_V = VREF_V / 96

# the report's strike: a 1:19 triangle of 200 ps on the collection diode
RISE_S = 10e-12
FALL_S = 190e-12
STRIKE_AT_S = 1e-6
HOLD_UNTIL_S = 0.5e-6
WATCH_S = 3e-6
STEP_LIMIT_S = 2e-9
QMAX_FC = 256

# V_OS search: each level held 20 us from B at V0
HOLD_S = 20e-6
HOLD_STEP_S = 200e-9
VOS_LOW_V = 0.3
VOS_HIGH_V = 1.5
VOS_STEP_V = 1e-4

# the other 255 cells on V0 and VC, as the stare supply sees them (ac of the array in the
# sensitive state at V0 1.0 V, tt)
ARRAY_V0_F = 18.4e-12
ARRAY_VC_CROWBAR_A = 0.15e-6
ARRAY_VC_F = 1.3e-12
RAIL_OHM = 1000


def values(output, name):
    """Every 'name_INDEX = value' line of a run, by index."""
    found = {int(index): float(value) for index, value in
             re.findall(rf"(?m)^{name}_(\d+) = ({NUMBER})\s*$", output)}
    if not found:
        raise BenchError(f"no {name} values in the run")
    return found


def supply_levels(folder, header, netlist, vdd, codes):
    """V0 at each code and VC, from the stare supply's own operating point in stare at this supply."""
    lines = [f"* stare supply levels at {vdd} V", f".include {header}", f".include {netlist}",
             f".param vdd_level={vdd}",
             "vdd vdd 0 {vdd_level}",
             f"vref_source vref_source 0 {VREF_V}", "rvref vref_source vref 1k",
             "von on 0 {vdd_level}", "voff off 0 0",
             f"cv0 v0 0 {ARRAY_V0_F}", f"ivc vc 0 {ARRAY_VC_CROWBAR_A}"]
    for bit in range(6):
        lines += [f"vc{bit} c{bit} 0 0", f"vc{bit}b c{bit}b 0 {{vdd_level}}"]
    lines += ["xsupply vdd 0 vref on off on off c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b v0 vc stare_supply",
              ".control", "set num_threads=1"]
    for index, code in enumerate(codes):
        for bit, level in enumerate(code_bits(code)):
            lines += [f"alter vc{bit} dc = {vdd * level}", f"alter vc{bit}b dc = {vdd * (1 - level)}"]
        lines += ["op", f"let v0_level = v(v0)", f"let vc_level = v(vc)",
                  f'echo "v0_{index} = $&v0_level"', f'echo "vc_{index} = $&vc_level"']
    lines += [".endc", ".end"]
    output = simulate(folder, f"levels_{str(vdd).replace('.', 'v')}", "\n".join(lines) + "\n")
    v0 = values(output, "v0")
    vc = values(output, "vc")
    if len(v0) != len(codes) or len(vc) != len(codes):
        raise BenchError(f"stare supply levels at {vdd} V: {len(v0)} of {len(codes)} codes ran")
    return [v0[i] for i in range(len(codes))], [vc[i] for i in range(len(codes))]


def struck_cells(folder, name, header, netlist, vdd, rails, charges):
    """One transient of every cell struck with its own charge; True where the cell flipped."""
    rise_end = STRIKE_AT_S + RISE_S
    fall_end = rise_end + FALL_S
    lines = [f"* upset cells struck, {name}", f".include {header}", f".include {netlist}",
             f"vbitline bitline 0 {vdd}"]
    for index, ((v0, vc), charge) in enumerate(zip(rails, charges)):
        peak = 2 * charge / (RISE_S + FALL_S)
        lines += [f"vv0_{index} v0_source_{index} 0 {v0}", f"vvc_{index} vc_source_{index} 0 {vc}",
                  f"rv0_{index} v0_source_{index} v0_{index} {RAIL_OHM}", f"cv0_{index} v0_{index} 0 {ARRAY_V0_F}",
                  f"rvc_{index} vc_source_{index} vc_{index} {RAIL_OHM}", f"cvc_{index} vc_{index} 0 {ARRAY_VC_F}",
                  f"xcell{index} bitline bitline 0 vc_{index} v0_{index} 0 upset_cell",
                  f"istrike{index} xcell{index}.b 0 pwl(0 0 {STRIKE_AT_S} 0 {rise_end} {peak:.6g} {fall_end} 0)",
                  f"bhold{index} xcell{index}.a 0 i = v(xcell{index}.a)*1m*max(0, min(1, ({HOLD_UNTIL_S} - time)/1e-7 + 1))",
                  f".nodeset v(xcell{index}.b)={v0} v(xcell{index}.a)=0"]

    # Hold A low through 1 kohm in the operating point and let go over 0.1 us, well before the
    # strike. A nodeset alone let Newton settle some cells in the flipped state.
    # A 10 Gohm shunt on every node (80 pA on B, 0.2 fC over the run) ends a stall of the transient
    # after a strike near the critical charge at sf, V0 0.8 V, met with the cell held or set by .ic.
    lines += [".option method=gear rshunt=1e10", ".control", "set num_threads=1",
              f"tran 10p {WATCH_S} 0 {STEP_LIMIT_S}",
              "let t_end = time[length(time) - 1]",
              'echo "t_end_0 = $&t_end"']
    for index in range(len(rails)):
        lines += [f"let b_end = v(xcell{index}.b)[length(time) - 1]", f'echo "b_end_{index} = $&b_end"']
    lines += [".endc", ".end"]
    output = simulate(folder, name, "\n".join(lines) + "\n")
    if values(output, "t_end")[0] < WATCH_S * 0.999:
        raise BenchError(f"{name}: the transient ended early")
    ends = values(output, "b_end")
    if len(ends) != len(rails):
        raise BenchError(f"{name}: {len(ends)} of {len(rails)} cells measured")
    return [ends[index] < v0 / 2 for index, (v0, _) in enumerate(rails)]


def critical_charges(folder, header, netlist, vdd, rails):
    """Smallest charge that flips each (v0, vc), by bisection to 1 fC, every cell in each run.

    A cell that flips with no strike, its V0 under V_OS, has a critical charge of zero.
    """
    charges = [0.0] * len(rails)

    # cells that hold their state unstruck
    unstruck = struck_cells(folder, "strike_none", header, netlist, vdd, rails, [0] * len(rails))
    held = [index for index, flip in enumerate(unstruck) if not flip]
    for index, flip in enumerate(unstruck):
        if flip:
            print(f"qcrit: V0 {rails[index][0]:.4f} V is under V_OS, the cell flips unstruck", flush=True)
    if not held:
        return charges
    searched = [rails[index] for index in held]
    count = len(searched)

    # a flip at the top charge
    flipped = struck_cells(folder, "strike_top", header, netlist, vdd, searched, [QMAX_FC * 1e-15] * count)
    for (v0, _), flip in zip(searched, flipped):
        if not flip:
            raise BenchError(f"no flip up to {QMAX_FC} fC at V0 {v0:.3f} V")

    # bisection
    low = [0] * count
    high = [QMAX_FC] * count
    step = 0
    while any(h - l > 1 for l, h in zip(low, high)):
        middle = [(l + h) // 2 for l, h in zip(low, high)]
        flipped = struck_cells(folder, f"strike_{step}", header, netlist, vdd, searched,
                               [m * 1e-15 for m in middle])
        for index, flip in enumerate(flipped):
            if high[index] - low[index] <= 1:
                continue
            if flip:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
        print(f"qcrit: step {step}: " + ", ".join(f"{l} to {h} fC" for l, h in zip(low, high)), flush=True)
        step += 1
    for index, charge in zip(held, high):
        charges[index] = charge * 1e-15
    return charges


def held_cells(folder, name, header, netlist, cases, levels):
    """One transient of every (VDD, VC) cell held at its own V0; True where the cell flipped."""
    lines = [f"* upset cells held, {name}", f".include {header}", f".include {netlist}"]
    for index, ((vdd, vc), v0) in enumerate(zip(cases, levels)):
        lines += [f"vbitline_{index} bitline_{index} 0 {vdd}",
                  f"vv0_{index} v0_{index} 0 {v0:.6f}", f"vvc_{index} vc_{index} 0 {vc}",
                  f"xcell{index} bitline_{index} bitline_{index} 0 vc_{index} v0_{index} 0 upset_cell",
                  f".ic v(xcell{index}.b)={v0:.6f} v(xcell{index}.a)=0"]
    lines += [".option method=gear", ".control", "set num_threads=1",
              f"tran 1n {HOLD_S} 0 {HOLD_STEP_S}",
              "let t_end = time[length(time) - 1]",
              'echo "t_end_0 = $&t_end"']
    for index in range(len(cases)):
        lines += [f"let b_end = v(xcell{index}.b)[length(time) - 1]", f'echo "b_end_{index} = $&b_end"']
    lines += [".endc", ".end"]
    output = simulate(folder, name, "\n".join(lines) + "\n")
    if values(output, "t_end")[0] < HOLD_S * 0.999:
        raise BenchError(f"{name}: the transient ended early")
    ends = values(output, "b_end")
    if len(ends) != len(cases):
        raise BenchError(f"{name}: {len(ends)} of {len(cases)} cells measured")
    return [ends[index] < v0 / 2 for index, v0 in enumerate(levels)]


def stare_offsets(folder, header, netlist, cases):
    """V_OS for each (VDD, VC): the lowest V0 that a cell holds for 20 us, by bisection to 0.1 mV.

    A DC sweep of V0 jumps to the flipped state early, all cells at once, so each level is a
    transient from B held at V0 instead. Rails that come down from VDD would strand B above V0,
    where Mp2 turns weak, and hide the threshold at the cold corners.
    """
    count = len(cases)
    low = [VOS_LOW_V] * count
    high = [VOS_HIGH_V] * count

    # bounds: held at the top, flipped at the bottom
    if any(held_cells(folder, "hold_top", header, netlist, cases, high)):
        raise BenchError(f"a cell flips at V0 {VOS_HIGH_V} V with no strike")
    if not all(held_cells(folder, "hold_bottom", header, netlist, cases, low)):
        raise BenchError(f"a cell holds its state at V0 {VOS_LOW_V} V")

    # bisection
    step = 0
    while any(h - l > VOS_STEP_V for l, h in zip(low, high)):
        middle = [(l + h) / 2 for l, h in zip(low, high)]
        flipped = held_cells(folder, f"hold_{step}", header, netlist, cases, middle)
        for index, flip in enumerate(flipped):
            if high[index] - low[index] <= VOS_STEP_V:
                continue
            if flip:
                low[index] = middle[index]
            else:
                high[index] = middle[index]
        step += 1
    print(f"qcrit: V_OS after {step} steps: " + ", ".join(f"{h:.4f} V" for h in high), flush=True)
    return high


def line_fit(v0, charges):
    """Least-squares Qc = C_u (V0 - V_x)."""
    count = len(v0)
    mean_v = sum(v0) / count
    mean_q = sum(charges) / count
    slope = sum((v - mean_v) * (q - mean_q) for v, q in zip(v0, charges)) / sum((v - mean_v) ** 2 for v in v0)
    return slope, mean_v - mean_q / slope


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    # rails from the stare supply
    print(f"qcrit: stare supply levels at {vdd} V, codes {CODES}", flush=True)
    v0_levels, vc_levels = supply_levels(folder, header, netlist, vdd, CODES)
    for code, v0, vc in zip(CODES, v0_levels, vc_levels):
        print(f"qcrit: code {code}: V0 {v0:.4f} V, VC {vc:.4f} V", flush=True)
    end_vc = []
    for end in SUPPLY_ENDS:
        _, vc_end = supply_levels(folder, header, netlist, end, (MIDDLE_CODE,))
        end_vc.append(vc_end[0])
        print(f"qcrit: VC at {end} V: {vc_end[0]:.4f} V", flush=True)

    # critical charge at three codes
    charges = critical_charges(folder, header, netlist, vdd, list(zip(v0_levels, vc_levels)))
    for code, v0, charge in zip(CODES, v0_levels, charges):
        print(f"qcrit: code {code}, V0 {v0:.4f} V: Qc {charge * 1e15:.0f} fC", flush=True)
    fitted = [(v0, charge) for v0, charge in zip(v0_levels, charges) if charge > 0]
    if len(fitted) < 2:
        raise BenchError("fewer than two codes above V_OS, no line to fit")
    slope, intercept = line_fit(*zip(*fitted))

    # stare level that flips with no strike
    middle_vc = vc_levels[CODES.index(MIDDLE_CODE)]
    offsets = stare_offsets(folder, header, netlist, [(vdd, middle_vc)] + list(zip(SUPPLY_ENDS, end_vc)))
    shift_lsb = abs(offsets[2] - offsets[1]) / LSB_V

    print(f"qcrit_fc = {charges[CODES.index(MIDDLE_CODE)] * 1e15:.0f}")
    for code, charge in zip(CODES, charges):
        print(f"qcrit_code{code}_fc = {charge * 1e15:.0f}")
    print(f"upset_cap_ff_per_v = {slope * 1e15:.4g}")
    print(f"intercept_v = {intercept:.4g}")
    print(f"vos_v = {offsets[0]:.5f}")
    print(f"vos_3v0_v = {offsets[1]:.5f}")
    print(f"vos_3v6_v = {offsets[2]:.5f}")
    print(f"vos_shift_lsb = {shift_lsb:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        sys.exit(1)
