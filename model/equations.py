# Readout equations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import quad
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

DOSE_SHIFT_V = 0.50
DOSE_SCALE_KRAD = 118.9
CHANNELS = (1, 2, 3, 4)
CHECK_CHANNEL = 4
CODES = tuple(range(8))
NOMINAL_CODE = 4
TEMPERATURE_RANGE = (0.0, 70.0)
DOSE_RANGE = (0.0, 356.7)
REFERENCE_LEVEL = 0.8
NOISE_BAND = (0.1, 1000.0)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LEAST_OTA_GAIN = 10.0


class ModelInputError(ValueError):
    """A channel, dose, temperature or trim code outside the specification's ranges."""


class ModelRangeError(ValueError):
    """An operating point outside what the blocks were characterised over."""


def check_inputs(channel, dose, temperature, code=NOMINAL_CODE):
    """Parse and check the readout's inputs, or raise ModelInputError saying which is wrong."""
    try:
        channel_number = int(str(channel).strip())
    except ValueError:
        raise ModelInputError(f"CHANNEL must be 1, 2, 3 or 4, not '{channel}'") from None
    if channel_number not in CHANNELS:
        raise ModelInputError(f"CHANNEL must be 1, 2, 3 or 4, not '{channel}'")
    try:
        dose_krad = float(str(dose).strip())
    except ValueError:
        raise ModelInputError(f"DOSE must be a number of krad, not '{dose}'") from None
    low, high = DOSE_RANGE
    if not math.isfinite(dose_krad) or not low <= dose_krad <= high:
        raise ModelInputError(f"DOSE must lie in the characterised range of {low:g} to {high:g} krad, "
                              f"not '{dose}'")
    try:
        celsius = float(str(temperature).strip())
    except ValueError:
        raise ModelInputError(f"TEMP must be a number of degrees C, not '{temperature}'") from None
    low, high = TEMPERATURE_RANGE
    if not math.isfinite(celsius) or not low <= celsius <= high:
        raise ModelInputError(f"TEMP must lie in the specification's range of {low:g} to {high:g} C, "
                              f"not '{temperature}'")
    try:
        trim = int(str(code).strip())
    except ValueError:
        raise ModelInputError(f"the trim code must be 0 to 7, not '{code}'") from None
    if trim not in CODES:
        raise ModelInputError(f"the trim code must be 0 to 7, not '{code}'")
    return channel_number, dose_krad, celsius, trim


def dose_shift(dose_krad):
    """Gate shift of the bench's dose model, in V."""
    return DOSE_SHIFT_V * (1.0 - math.exp(-dose_krad / DOSE_SCALE_KRAD))


def across_temperature(temperatures, values, celsius):
    """Values characterised at each temperature, taken at celsius.

    Three temperatures give the exact quadratic through them, so a characterised temperature
    returns its own value.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temperatures) <= 3:
        weights = []
        for i, ti in enumerate(temperatures):
            weight = 1.0
            for j, tj in enumerate(temperatures):
                if j != i:
                    weight *= (celsius - tj) / (ti - tj)
            weights.append(weight)
        return np.tensordot(np.asarray(weights), values, axes=1)
    return PchipInterpolator(temperatures, values, axis=0)(celsius)


@dataclass
class Prediction:
    channel: int
    dose_krad: float
    celsius: float
    code: int
    vo: float
    gate: float
    force_current: float
    sensor_current: float
    ota_gain_db: float
    terms: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    noise_total: float = 0.0
    switch_resistance: float = 0.0


class Readout:
    """VO = VREF - VSG(I_F, T, D) - V_os - V_err, from a block characterisation."""

    def __init__(self, data):
        self.data = data
        self.temperatures = [float(t) for t in data["temperatures"]]
        self.keys = [str(t) for t in data["temperatures"]]
        self.vref = float(data["vref"])

    def _at(self, celsius, values_at):
        return float(across_temperature(self.temperatures, [values_at(key) for key in self.keys], celsius))

    # force current and leakage
    def force_current(self, code, celsius):
        return self._at(celsius, lambda key: self.data["mirror"]["force_current"][key][code])

    def leakage(self, channel, celsius):
        values = [self.data["mux"]["leakage"][key][channel - 1] for key in self.keys]
        if all(value > 0 for value in values):
            return math.exp(float(across_temperature(self.temperatures, np.log(values), celsius)))
        return float(across_temperature(self.temperatures, values, celsius))

    # sensor
    def _sensor_curve(self, key, channel):
        current = np.asarray(self.data["sensor"]["current"][key][channel - 1])
        vsg = np.asarray(self.data["sensor"]["vsg"][key])
        order = np.argsort(current)
        current, vsg = current[order], vsg[order]
        keep = np.concatenate(([True], np.diff(current) > 0))
        return PchipInterpolator(current[keep], vsg[keep], extrapolate=False)

    def sensor_vsg(self, channel, current, celsius):
        """VSG of the sensor's own transistor, source at VREF, drain at VSS."""
        def at(key):
            value = float(self._sensor_curve(key, channel)(current))
            if not math.isfinite(value):
                raise ModelRangeError(f"{current * 1e6:.3f} uA lies outside the sensor's characterised sweep")
            return value
        return self._at(celsius, at)

    def sensor_slope(self, channel, current, celsius):
        """dVSG/dI: 1/gm of a sensor, R4 on the check channel."""
        return self._at(celsius, lambda key: float(self._sensor_curve(key, channel).derivative()(current)))

    # OTA
    def _ota_points(self, kind, key):
        """Levels where the OTA still has gain; at the check channel's lowest targets it cannot sink I_F."""
        table = self.data["ota"][kind]
        level = np.asarray(table["level"][key])
        error = np.asarray(table["error"][key])
        gain = np.asarray(table["gain"][key])
        keep = gain > LEAST_OTA_GAIN
        level, error, gain = level[keep], error[keep], gain[keep]
        order = np.argsort(level)
        level, error, gain = level[order], error[order], gain[order]
        rising = np.concatenate(([True], np.diff(level) > 1e-4))
        return level[rising], error[rising], gain[rising]

    def ota_range(self, kind):
        lows, highs = [], []
        for key in self.keys:
            level, _, _ = self._ota_points(kind, key)
            lows.append(level[0])
            highs.append(level[-1])
        return max(lows), min(highs)

    def ota_offset(self, kind, celsius):
        """Input error (inverting minus non-inverting input) at the reference output level."""
        def at(key):
            level, error, _ = self._ota_points(kind, key)
            return float(PchipInterpolator(level, error)(REFERENCE_LEVEL))
        return self._at(celsius, at)

    def ota_gain(self, kind, level, celsius):
        def at(key):
            levels, _, gain = self._ota_points(kind, key)
            return float(PchipInterpolator(levels, np.log(gain))(level))
        return math.exp(self._at(celsius, at))

    def finite_gain_error(self, kind, level, celsius):
        """Extra input error to hold the output at level rather than at the reference level.

        The output falls as the inverting input rises, so de/dV = -1/A and
        e(V) - e(V_ref) is the integral of 1/A from V to V_ref.
        """
        def at(key):
            levels, _, gain = self._ota_points(kind, key)
            log_inverse = PchipInterpolator(levels, -np.log(gain))
            value, _ = quad(lambda v: math.exp(float(log_inverse(v))), level, REFERENCE_LEVEL, limit=200)
            return value
        return self._at(celsius, at)

    # buffer and gate switch
    def buffer_offset(self, level, celsius):
        def at(key):
            levels = np.asarray(self.data["buffer"]["level"][key])
            offset = np.asarray(self.data["buffer"]["offset"][key])
            return float(PchipInterpolator(levels, offset)(level))
        return self._at(celsius, at)

    def switch_resistance(self, channel, level, celsius):
        levels = np.asarray(self.data["mux"]["gate_levels"])
        return self._at(celsius, lambda key: float(PchipInterpolator(
            levels, np.asarray(self.data["mux"]["gate_switch_ohm"][key][channel - 1]))(level)))

    # noise
    @staticmethod
    def _power(value, name):
        # a negative figure would pass once squared
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)) or not np.all(value > 0):
            raise ModelRangeError(f"noise term '{name}' has a figure of {np.min(value)!r}; "
                                  f"every term must be positive")
        return value ** 2

    def _noise_at_level(self, levels, table, level, celsius, name):
        levels = np.asarray(levels)
        def at(key):
            return float(np.interp(level, levels, self._power(table[key], name)))
        return math.sqrt(self._at(celsius, at))

    def noise_terms(self, channel, code, level, sensor_current, resistance, celsius):
        kind = "check" if channel == CHECK_CHANNEL else "sensor"
        sensor = math.sqrt(self._at(celsius, lambda key: self._power(
            self.data["sensor_noise"]["density"][key][channel - 1], "sensor")))
        mirror_current = math.sqrt(self._at(celsius, lambda key: self._power(
            self.data["mirror"]["current_noise"][key][code], "mirror current")))
        slope = self.sensor_slope(channel, sensor_current, celsius)
        ota = self._noise_at_level(self.data["ota"]["noise_levels"], self.data["ota"][kind]["noise"], level, celsius,
                                   "OTA input pair")
        buffer = self._noise_at_level(self.data["buffer"]["noise_levels"], self.data["buffer"]["noise"], level, celsius,
                                      "buffer input pair")
        low, high = NOISE_BAND
        switch = math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * resistance * (high - low))
        terms = [
            ("R4 thermal" if channel == CHECK_CHANNEL else "sensor 1/f and thermal", sensor),
            ("mirror current through R4" if channel == CHECK_CHANNEL else "mirror current through 1/gm",
             mirror_current * slope),
            ("OTA input pair", ota),
            ("buffer input pair", buffer),
            ("gate switch, 4kT R_on", switch),
        ]
        for name, value in terms:
            if not math.isfinite(value) or value <= 0:
                raise ModelRangeError(f"noise term '{name}' is {value!r}; every term must be positive")
        return terms

    def predict(self, channel, dose_krad, celsius, code=NOMINAL_CODE):
        channel, dose_krad, celsius, code = check_inputs(channel, dose_krad, celsius, code)
        kind = "check" if channel == CHECK_CHANNEL else "sensor"
        force = self.force_current(code, celsius)
        sensor_current = force - self.leakage(channel, celsius)
        vsg_force = self.sensor_vsg(channel, force, celsius)
        vsg_sensor = self.sensor_vsg(channel, sensor_current, celsius)
        shift = 0.0 if channel == CHECK_CHANNEL else dose_shift(dose_krad)
        offset = self.ota_offset(kind, celsius)

        def switch_drop(level):
            # only the check channel carries I_F through its gate switch
            if channel != CHECK_CHANNEL:
                return 0.0
            return sensor_current * self.switch_resistance(channel, level, celsius)

        def gate_equation(level):
            return (self.vref + offset + self.finite_gain_error(kind, level, celsius)
                    - vsg_sensor - shift - switch_drop(level)) - level

        low, high = self.ota_range(kind)
        if gate_equation(low) * gate_equation(high) > 0:
            raise ModelRangeError(f"channel {channel} at {dose_krad:g} krad and {celsius:g} C needs a gate "
                                  f"outside the OTA's characterised output range of {low:.3f} to {high:.3f} V")
        gate = brentq(gate_equation, low, high, xtol=1e-9)
        gain_error = self.finite_gain_error(kind, gate, celsius)
        drop = switch_drop(gate)
        buffer = self.buffer_offset(gate, celsius)
        vo = gate + buffer
        terms = [
            ("reference VREF", self.vref),
            ("sensor VSG at I_F", -vsg_force),
            ("dose shift", -shift),
            ("force current lost to leakage", vsg_force - vsg_sensor),
            ("OTA systematic offset", offset),
            ("loop finite gain", gain_error),
            ("check-channel gate switch drop", -drop),
            ("buffer systematic offset", buffer),
        ]
        total = sum(value for _, value in terms)
        if abs(total - vo) > 1e-7:
            raise ModelRangeError(f"the terms sum to {total:.7f} V, not VO = {vo:.7f} V")
        resistance = self.switch_resistance(channel, gate, celsius)
        noise = self.noise_terms(channel, code, gate, sensor_current, resistance, celsius)
        return Prediction(channel=channel, dose_krad=dose_krad, celsius=celsius, code=code, vo=vo, gate=gate,
                          force_current=force, sensor_current=sensor_current,
                          ota_gain_db=20 * math.log10(self.ota_gain(kind, gate, celsius)),
                          terms=terms, noise=noise,
                          noise_total=math.sqrt(sum(value ** 2 for _, value in noise)),
                          switch_resistance=resistance)
