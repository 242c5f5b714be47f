# Characterisation and readout decks

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (0, 27, 70)
CODES = tuple(range(8))
VREF = 2.4
CHANNELS = (1, 2, 3, 4)

# OTA output levels, dense near VSS where the output driver leaves saturation
OTA_LEVELS = (0.03, 0.05, 0.07, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
OTA_NOISE_LEVELS = (0.1, 0.3, 0.8, 1.4)
BUFFER_LEVELS = (0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2,
                 1.4, 1.6, 1.7)
BUFFER_NOISE_LEVELS = (0.1, 0.3, 0.8, 1.4)
GATE_LEVELS = (0.05, 0.2, 0.4, 0.8, 1.2, 1.6)
GATE_PROBE = 20e-9
NOISE_SWEEP = "dec 10 0.1 1k"

# readout timeline in us: wake on channel 1, then a dwell on each channel at each dose
WAKE_US = 10
WAKE_DWELL_US = 120
DWELL_US = (100, 80, 80, 80)
WINDOW_US = 6
MAX_STEP_US = 2
DRIFT_US = 10


def preamble(title, sparse=False):
    """Title line and the corner's models and cells, which sit beside every deck."""
    lines = [f"* {title}", ".include corner_header.spice", ".include corner_netlist.spice"]
    if sparse:
        # KLU gives wrong .noise results, so the noise decks keep the older solver
        lines.append(".option sparse")
    return lines


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end", ""]


def logic_sources(levels):
    """Static control levels, each its own source so that alter can set it."""
    return [f"v_{name} {name} 0 dc {value}" for name, value in levels.items()]


def sensor_sweep_deck():
    """Current of each channel against VSG, source held at VREF, at each temperature."""
    lines = preamble("sensor characterisation")
    lines += [
        "xsensors s1 gate s2 gate s3 gate s4 gate 0 tid_sensors",
        f"vsource source 0 {VREF}",
        *[f"vmeter{n} source s{n} 0" for n in CHANNELS],
        "vgate gate 0 0.6",
    ]
    body = ["set wr_singlescale", "set wr_vecnames"]
    for celsius in TEMPERATURES:
        body += [
            f"option temp = {celsius}",
            f"dc vgate 1.3 0 -1m",
            f"let vsg = {VREF} - v(gate)",
            *[f"let current{n} = i(vmeter{n})" for n in CHANNELS],
            f"wrdata sensor_{celsius}.txt vsg " + " ".join(f"current{n}" for n in CHANNELS),
            f"let points = length(vsg)",
            f'echo "sensor_points_{celsius} = $&points"',
        ]
    return "\n".join(lines + control(body))


def trim_levels(code, vdd):
    levels = {}
    for bit in range(3):
        on = (code >> bit) & 1
        levels[f"t{bit}"] = vdd if on else 0
        levels[f"t{bit}b"] = 0 if on else vdd
    return levels


def mirror_deck(vdd):
    """Force current, bias lines and output current noise of the mirror at every trim code."""
    lines = preamble("mirror characterisation", sparse=True)
    lines += [
        "xmirror vdd 0 iref force isk ibn ibp en enb chk chkb t2 t2b t1 t1b t0 t0b fon fonb mirror",
        f"vdd vdd 0 {vdd}",
        # the bench's IREF sink
        "iref iref 0 dc 1u ac 1",
        "riref iref 0 100meg",
        "ciref iref 0 1p",
        # outputs held near their operating levels
        "vforce_meter force force_held 0",
        f"vforce force_held 0 {VREF + 0.0035}",
        "visk isk 0 0.8",
        "vibn ibn 0 0.9",
        f"vibp ibp 0 {vdd - 1.0}",
        "hmeter meter 0 vforce_meter 1",
        *logic_sources({"en": vdd, "enb": 0, "fon": vdd, "fonb": 0, "chk": vdd, "chkb": 0,
                        **trim_levels(4, vdd)}),
    ]
    body = []
    for celsius in TEMPERATURES:
        body.append(f"option temp = {celsius}")
        for code in CODES:
            body += [f"alter v_{name} dc = {value}" for name, value in trim_levels(code, vdd).items()]
            tag = f"{celsius}_{code}"
            body += [
                "op",
                f"let force_{tag} = i(vforce_meter)",
                f"let copy_{tag} = i(visk)",
                f"let ota_bias_{tag} = i(vibn)",
                f"let buffer_bias_{tag} = -i(vibp)",
                f'echo "force_current_{tag} = $&force_{tag}"',
                f'echo "copy_current_{tag} = $&copy_{tag}"',
                f'echo "ota_bias_{tag} = $&ota_bias_{tag}"',
                f'echo "buffer_bias_{tag} = $&buffer_bias_{tag}"',
                f"noise v(meter) iref {NOISE_SWEEP}",
                f'echo "current_noise_{tag} = $&onoise_total"',
            ]
    return "\n".join(lines + control(body))


def sensor_noise_deck(gate_levels, currents):
    """Each channel as a follower from its gate, fed its force current at each temperature.

    gate_levels and currents map a temperature to four values, one a channel.
    """
    lines = preamble("sensor noise", sparse=True)
    lines += ["xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 tid_sensors"]
    first = TEMPERATURES[0]
    for n in CHANNELS:
        lines += [f"vgate{n} g{n} 0 dc {gate_levels[first][n - 1]} ac 1",
                  f"iforce{n} 0 s{n} dc {currents[first][n - 1]}"]
    body = []
    for celsius in TEMPERATURES:
        body.append(f"option temp = {celsius}")
        for n in CHANNELS:
            body += [f"alter vgate{n} dc = {gate_levels[celsius][n - 1]}",
                     f"alter iforce{n} dc = {currents[celsius][n - 1]}"]
        body += ["op"]
        for n in CHANNELS:
            body += [f"let source_{celsius}_{n} = v(s{n})",
                     f'echo "sensor_source_{celsius}_{n} = $&source_{celsius}_{n}"']
        for n in CHANNELS:
            body += [f"noise v(s{n}) vgate{n} {NOISE_SWEEP}",
                     f'echo "sensor_noise_{celsius}_{n} = $&inoise_total"']
    return "\n".join(lines + control(body))


def ota_deck(vdd, bias, copy, force):
    """Input error, gain and input noise of the OTA held at each output level by a DC servo.

    Two copies: as on a sensor channel, and as on the check channel, where the output sinks the
    force current and the sink copy takes the same current. bias, copy and force map a
    temperature to a current.
    """
    lines = preamble("OTA characterisation", sparse=True)
    first = TEMPERATURES[0]
    lines += [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", "venb enb 0 0",
              "vpre pre 0 0", f"vpreb preb 0 {vdd}", f"vref inp 0 {VREF}",
              f"vtarget target 0 dc {OTA_LEVELS[0]}"]
    for kind in ("sensor", "check"):
        lines += [
            f"x{kind} vdd 0 inp inn_{kind} out_{kind} ibias_{kind} isink_{kind} en enb pre preb ota",
            f"ibias_{kind} vdd ibias_{kind} dc {bias[first]}",
            f"cout_{kind} out_{kind} 0 0.5p",
            # DC-only feedback; above a microhertz the input follows the AC source alone
            f"bfeedback_{kind} feedback_{kind} 0 v = {VREF} + v(out_{kind}) - v(target)",
            f"lfeedback_{kind} feedback_{kind} inn_{kind} 1e9",
            f"cinput_{kind} inn_{kind} ac_{kind} 1e3",
            f"vinput_{kind} ac_{kind} 0 dc 0 ac 1",
        ]
    lines += [f"isink_check vdd isink_check dc {copy[first]}",
              f"iload_check vdd out_check dc {force[first]}",
              "isink_sensor vdd isink_sensor dc 0"]
    body = []
    for celsius in TEMPERATURES:
        body += [f"option temp = {celsius}",
                 f"alter ibias_sensor dc = {bias[celsius]}",
                 f"alter ibias_check dc = {bias[celsius]}",
                 f"alter isink_check dc = {copy[celsius]}",
                 f"alter iload_check dc = {force[celsius]}"]
        for index, level in enumerate(OTA_LEVELS):
            body += [f"alter vtarget dc = {level}", "op"]
            for kind in ("sensor", "check"):
                tag = f"{kind}_{celsius}_{index}"
                body += [f"let level_{tag} = v(out_{kind})",
                         f"let error_{tag} = v(inn_{kind}) - v(inp)",
                         f'echo "ota_level_{tag} = $&level_{tag}"',
                         f'echo "ota_error_{tag} = $&error_{tag}"']
            body += ["ac dec 2 0.1 1"]
            for kind in ("sensor", "check"):
                tag = f"{kind}_{celsius}_{index}"
                body += [f"let gain_{tag} = abs(v(out_{kind})[0] / v(inn_{kind})[0])",
                         f'echo "ota_gain_{tag} = $&gain_{tag}"']
            if level in OTA_NOISE_LEVELS:
                for kind in ("sensor", "check"):
                    body += [f"noise v(out_{kind}) vinput_{kind} {NOISE_SWEEP}",
                             f'echo "ota_noise_{kind}_{celsius}_{index} = $&inoise_total"']
    return "\n".join(lines + control(body))


def buffer_deck(vdd, bias):
    """Output minus input of the follower over the gate range, and its output noise."""
    lines = preamble("buffer characterisation", sparse=True)
    first = TEMPERATURES[0]
    lines += [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", "venb enb 0 0", "vpre pre 0 0",
              f"vpreb preb 0 {vdd}",
              "xbuffer vdd 0 in out out ibias en enb pre preb buffer",
              f"ibias ibias 0 dc {bias[first]}",
              "vin in 0 dc 0.4 ac 1",
              # the VO load
              "cload out 0 10p", "rload out 0 10meg"]
    body = []
    for celsius in TEMPERATURES:
        body += [f"option temp = {celsius}", f"alter ibias dc = {bias[celsius]}"]
        # one op a level: in sign-off's HSPICE-compatible mode a DC sweep restarts every point
        for index, level in enumerate(BUFFER_LEVELS):
            tag = f"{celsius}_{index}"
            body += [f"alter vin dc = {level}", "op",
                     "let offset = v(out) - v(in)",
                     f'echo "buffer_offset_{tag} = $&offset"']
        for index, level in enumerate(BUFFER_NOISE_LEVELS):
            body += [f"alter vin dc = {level}",
                     f"noise v(out) vin {NOISE_SWEEP}",
                     f'echo "buffer_noise_{celsius}_{index} = $&onoise_total"']
    return "\n".join(lines + control(body))


def mux_levels(selected, vdd):
    """Switch drives of read mode on one channel, as ctrl sets them."""
    levels = {"tt": 0, "ttb": vdd, "park": 0}
    for n in CHANNELS:
        on = n == selected
        levels.update({f"fs{n}": vdd if on else 0, f"fsb{n}": 0 if on else vdd,
                       f"gon{n}": vdd if on else 0, f"gonb{n}": 0 if on else vdd,
                       f"zg{n}": 0 if on else vdd, f"zs{n}": 0 if on else vdd})
    return levels


def mux_deck(vdd):
    """Force current lost to leakage, and the gate switch's resistance and noise, per channel.

    The selected channel's source is held at VREF with the force bus, so the two sources
    together deliver exactly what the mux and the pads leak. Unselected sources are held at VSS.
    """
    lines = preamble("mux and pad leakage", sparse=True)
    lines += [
        "xmux force sense gate f1 f1 g1 f2 f2 g2 f3 f3 g3 f4 f4 g4 force_int sense_int",
        "+ fs1 fsb1 gon1 gonb1 zg1 zs1 fs2 fsb2 gon2 gonb2 zg2 zs2",
        "+ fs3 fsb3 gon3 gonb3 zg3 zs3 fs4 fsb4 gon4 gonb4 zg4 zs4",
        "+ tt ttb vdd 0 park kelvin_mux",
        "xpads atb_force atb_sense force_int sense_int vdd 0 pad_pair",
        f"vdd vdd 0 {vdd}",
        f"vforce force 0 {VREF}",
        f"vgate gate 0 dc {GATE_LEVELS[0]} ac 1",
        *[f"vsource{n} f{n} 0 dc 0" for n in CHANNELS],
        *[f"iprobe{n} 0 g{n} dc 0" for n in CHANNELS],
        *[f"cprobe{n} g{n} 0 1p" for n in CHANNELS],
        *logic_sources(mux_levels(1, vdd)),
    ]
    body = []
    for celsius in TEMPERATURES:
        body.append(f"option temp = {celsius}")
        for n in CHANNELS:
            body += [f"alter v_{name} dc = {value}" for name, value in mux_levels(n, vdd).items()]
            body += [f"alter vsource{m} dc = {VREF if m == n else 0}" for m in CHANNELS]
            body += [f"alter vgate dc = {GATE_LEVELS[2]}", "op",
                     f"let leak_{celsius}_{n} = -(i(vforce) + i(vsource{n}))",
                     f'echo "leakage_{celsius}_{n} = $&leak_{celsius}_{n}"']
            for index, level in enumerate(GATE_LEVELS):
                tag = f"{celsius}_{n}_{index}"
                # every op makes a plot of its own, so each drop is printed at once
                for sign, current in (("up", GATE_PROBE), ("down", -GATE_PROBE)):
                    body += [f"alter vgate dc = {level}", f"alter iprobe{n} dc = {current}", "op",
                             f"let drop = v(g{n}) - v(gate)",
                             f'echo "gate_drop_{sign}_{tag} = $&drop"']
            body += [f"alter iprobe{n} dc = 0"]
            # the kit's own noise for the fully-on switch, for comparison only
            body += [f"alter vgate dc = {GATE_LEVELS[1]}",
                     f"noise v(g{n}) vgate {NOISE_SWEEP}",
                     f'echo "kit_switch_noise_{celsius}_{n} = $&onoise_total"']
    return "\n".join(lines + control(body))


def subcircuit(path, name):
    """One subcircuit of a project file, without the file's own includes."""
    text = (ROOT / path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in {path}")
    return match.group(0)


def dose_law(dose):
    return 0.5 * (1 - math.exp(-dose / 118.9))


def readout_schedule(doses):
    """Each dwell as (dose, channel, start us, end us), and the run's end."""
    dwells = []
    time = WAKE_US
    for dose in doses:
        for channel in CHANNELS:
            dwell = WAKE_DWELL_US if not dwells else DWELL_US[channel - 1]
            dwells.append((dose, channel, time, time + dwell))
            time += dwell
    return dwells, time


def step_source(steps, edge_us=0.01):
    """PWL through (time us, value) steps with short edges."""
    points = [f"0 {steps[0][1]}"]
    for (time, value), (_, previous) in zip(steps[1:], steps[:-1]):
        points.append(f"{time}u {previous} {time + edge_us:.2f}u {value}")
    return "pwl(" + " ".join(points) + ")"


def readout_deck(vdd, vccd, doses):
    """The transistor readout: wake on channel 1, then step through the channels at each dose.

    The dose sources of the bench's dose model step while channel 4 is read, when every sensor
    is parked, so one wake-up serves every dose.
    """
    dwells, stop = readout_schedule(doses)
    sel0 = step_source([(start, vccd * ((channel - 1) & 1)) for _, channel, start, _ in dwells])
    sel1 = step_source([(start, vccd * ((channel - 1) >> 1)) for _, channel, start, _ in dwells])
    shifts = [(0, dose_law(doses[0]))]
    shifts += [(start, dose_law(doses[index // len(CHANNELS) + 1]))
               for index, (_, channel, start, _) in enumerate(dwells[:-len(CHANNELS)]) if channel == CHANNELS[-1]]
    sensors = subcircuit("benches/irradiated_sensors.spice", "irradiated_sensors")
    law = "dc {0.5*(1-exp(-dose/118.9))}"
    if sensors.count(law) != 3:
        raise ValueError("the dose sources of irradiated_sensors no longer read " + law)
    sensors = sensors.replace(law, step_source(shifts))
    bench_sources = [line for line in (ROOT / "benches" / "bench_sources.spice").read_text().splitlines()
                     if line.strip() and not line.startswith("*")]

    lines = preamble("transistor readout")
    lines += [
        subcircuit("cells/readout.spice", "readout"),
        sensors,
        *bench_sources,
        "xdut vdd 0 vccd vref iref sel1 sel0 pd test trim2 trim1 trim0 vo atb_force atb_sense",
        "+ s1 s1 g1 s2 s2 g2 s3 s3 g3 s4 s4 g4 en readout",
        "xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 irradiated_sensors dose=0",
        "cload vo 0 10p",
        "rload vo 0 10meg",
        f"vdd vdd 0 pwl(0 0 2u {vdd})",
        f"vccd vccd 0 pwl(0 0 2u {vccd})",
        f"v_pd pd_source 0 pwl(0 0 2u {vccd} {WAKE_US}u {vccd} {WAKE_US + 0.01}u 0)",
        "v_test test_source 0 0",
        f"v_sel0 sel0_source 0 {sel0}",
        f"v_sel1 sel1_source 0 {sel1}",
        # trim code 4
        f"v_trim2 trim2_source 0 pwl(0 0 2u {vccd})",
        "v_trim1 trim1_source 0 0",
        "v_trim0 trim0_source 0 0",
        ".option method=gear",
        ".save v(vo)",
    ]
    body = [f"tran 1u {stop}u 0 {MAX_STEP_US}u uic"]
    for dose, channel, _, end in dwells:
        tag = f"{channel}_{dose}".replace(".", "p")
        body += [
            f"meas tran vo_{tag} avg v(vo) from={end - WINDOW_US}u to={end}u",
            f"meas tran before_{tag} avg v(vo) from={end - WINDOW_US - DRIFT_US}u to={end - DRIFT_US}u",
            f"let drift_{tag} = 1e6 * (vo_{tag} - before_{tag})",
            f'echo "readout_vo_{tag} = $&vo_{tag}"',
            f'echo "readout_drift_uv_{tag} = $&drift_{tag}"',
        ]
    return "\n".join(lines + control(body))
