"""Trip and release of the thermal shutdown from its blocks' curves.

The comparator sees VB_sel = m r (1 + lambda) V_R1 on its positive input and VA on its
negative one, and it switches where their difference reaches its own switching point V_sw
(the offset is Vos = -V_sw). Tripped, the hysteresis leg adds m_H r_T1 (1 + lambda) V_R1, so
VB_sel grows by the factor (1 + k) with k = m_H r_T1 / (m r).

  V_R1(T)    V(E2) across R1, from the bias core
  lambda(T)  reference current over Q2's emitter current, less one (base current and
             Q2's collector-substrate leakage), from the bias core
  m, m_H     sense and hysteresis leg currents over the reference leg, from the mirror; the
             sense leg is the two units and the trim units the code puts in the string
  m_T0..m_T5 the trim units' currents over the reference leg, from the mirror
  r, r_T1    selected tap and T1 over R1, from the string, both rppd so tc1 cancels
  VA(T)      the VA array at its own mirror leg's current
  V_sw(T)    INP - INN where the comparator's output crosses mid-supply
"""
import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

KELVIN = 273.15
SETTINGS = (0, 1)
CODES = range(-32, 32)
# the sweeps and the block runs share this range
COLD, HOT = -40.0, 165.0

# curves each block run must give, over temperature
BLOCK_CURVES = {
    "bias": ("v_r1", "leakage"),
    "mirror": ("m", "m_h") + tuple(f"m_t{bit}" for bit in range(6)),
    "string": ("r0", "r1"),
    "va": ("va",),
    "comparator": ("v_sw",),
}


class ModelError(Exception):
    pass


def in_string(code, bit):
    """Whether TRIM's unit of that bit feeds the string: bits 4 to 0 while low, bit 5 while
    high, so the string gets 31 - code LSB and a higher code trips hotter."""
    if code not in CODES:
        raise ModelError(f"trim code {code} is not a 6-bit two's complement code")
    level = ((code + 64) >> bit) & 1
    return level == 1 if bit == 5 else level == 0


def curve(temperatures, values, name):
    """A smooth interpolant through one block's tabulated curve, checked for shape and values."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != values.shape or len(temperatures) < 4:
        raise ModelError(f"{name}: needs at least four points of temperature and value")
    if not np.all(np.isfinite(temperatures)) or not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: a value is not a number")
    if np.any(np.diff(temperatures) <= 0):
        raise ModelError(f"{name}: temperatures do not rise")
    return CubicSpline(temperatures, values)


def fit_va(temperatures, volts):
    """VA through a cubic spline of the VA array's run. The array's own collector-substrate
    leakage bends VA down above 150 C, where a + b T + c T ln T misses by almost 2 mV."""
    return curve(temperatures, volts, "va.va")


class Model:
    """One corner's model, built from the block curves (dict: block -> {"temperature_c", curve...})."""

    def __init__(self, blocks):
        curves = {}
        span = []
        for block, names in BLOCK_CURVES.items():
            data = blocks.get(block)
            if not data or "temperature_c" not in data:
                raise ModelError(f"no {block} run")
            temperatures = data["temperature_c"]
            span.append((min(temperatures), max(temperatures)))
            for name in names:
                if name not in data:
                    raise ModelError(f"{block}: no {name} curve")
                curves[name] = curve(temperatures, data[name], f"{block}.{name}")
        self.curves = curves
        # the comparator is run over a shorter range, where the trips and releases can lie
        self.low = max(low for low, _ in span)
        self.high = min(high for _, high in span)

    def value(self, name, celsius):
        return float(self.curves[name](celsius))

    def ptat(self, celsius):
        """(1 + lambda) V_R1: the reference current times R1."""
        return (1 + self.value("leakage", celsius)) * self.value("v_r1", celsius)

    def sense(self, celsius, code=0):
        """The sense leg over the reference leg, with the trim units that the code switches in."""
        trim = sum(self.value(f"m_t{bit}", celsius) for bit in range(6) if in_string(code, bit))
        return self.value("m", celsius) + trim

    def vb(self, celsius, setting, tripped, code=0):
        """VB_sel, the selected tap's voltage."""
        sense = self.sense(celsius, code) * self.value(f"r{setting}", celsius)
        hysteresis = self.value("m_h", celsius) * self.value("r1", celsius) if tripped else 0.0
        return (sense + hysteresis) * self.ptat(celsius)

    def k(self, celsius, setting):
        return (self.value("m_h", celsius) * self.value("r1", celsius)
                / (self.sense(celsius) * self.value(f"r{setting}", celsius)))

    def margin(self, celsius, setting, tripped, code=0):
        """VB_sel + Vos - VA: positive once the comparator's input has passed its switching point."""
        return (self.vb(celsius, setting, tripped, code) - self.value("v_sw", celsius)
                - self.value("va", celsius))

    def crossing(self, setting, tripped, code=0):
        """Temperature where the margin changes sign, rising for the trip and falling for the release."""
        grid = np.linspace(self.low, self.high, int(round(self.high - self.low)) + 1)
        margins = [self.margin(celsius, setting, tripped, code) for celsius in grid]
        signs = [index for index in range(len(grid) - 1) if (margins[index] < 0) != (margins[index + 1] < 0)]
        if len(signs) != 1:
            state = "tripped" if tripped else "released"
            raise ModelError(f"setting {setting}, {state}: {len(signs)} crossings between "
                             f"{self.low:g} and {self.high:g} C")
        index = signs[0]
        return brentq(self.margin, grid[index], grid[index + 1], args=(setting, tripped, code), xtol=1e-6)

    def trip(self, setting, code=0):
        return self.crossing(setting, tripped=False, code=code)

    def release(self, setting, code=0):
        return self.crossing(setting, tripped=True, code=code)

    def slope(self, celsius, setting, tripped=False, step=0.5):
        """d(VB_sel - VA)/dT at the comparator's input, V/K."""
        return (self.margin(celsius + step, setting, tripped)
                - self.margin(celsius - step, setting, tripped)) / (2 * step)

    def noise(self, setting, input_rms_v):
        """Rms trip noise, the comparator's input noise over the input slope at the trip."""
        if not math.isfinite(input_rms_v) or input_rms_v < 0:
            raise ModelError("comparator noise is not a positive number")
        celsius = self.trip(setting)
        return input_rms_v / abs(self.slope(celsius, setting))
