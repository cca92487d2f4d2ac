# Loop transfer functions and integrated jitter

import cmath
import math
from dataclasses import dataclass

from noise.phase import BOLTZMANN, not_negative, positive

JITTER_LOW = 10e3
JITTER_HIGH = 50e6


@dataclass
class Loop:
    """Type-2, third-order charge-pump loop as the model forms it.

    The pump's gain is Icp / 2 pi, the filter is R1 in series with C1, with
    C2 and vtune's series R and C load across it, the VCO gives 2 pi |Kvco| / s
    and the divider 1 / N after a delay.
    """

    icp: float
    kvco: float
    r1: float
    c1: float
    c2: float
    ndiv: float
    fref: float
    series_r: float = 0.0
    series_c: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "ndiv", "fref"):
            positive(name, getattr(self, name))
        if not math.isfinite(self.kvco) or self.kvco == 0:
            raise ValueError(f"kvco must be a finite, nonzero gain, not {self.kvco!r}")
        for name in ("series_r", "series_c", "delay"):
            not_negative(name, getattr(self, name))


def impedance(loop, frequency):
    s = 2j * math.pi * positive("frequency", frequency)
    admittance = s * loop.c2 + 1 / series_arm(loop, frequency)
    if loop.series_c > 0:
        admittance += 1 / (loop.series_r + 1 / (s * loop.series_c))
    return 1 / admittance


def series_arm(loop, frequency):
    # R1 + 1 / s C1
    return loop.r1 + 1 / (2j * math.pi * frequency * loop.c1)


def vco_gain(loop, frequency):
    # 2 pi |Kvco| / s, rad/V
    return 2 * math.pi * abs(loop.kvco) / (2j * math.pi * frequency)


def open_loop(loop, frequency):
    # G = (Icp / 2 pi) Z (2 pi |Kvco| / s) exp(-s delay) / N
    s = 2j * math.pi * frequency
    return (loop.icp / (2 * math.pi) * impedance(loop, frequency) * vco_gain(loop, frequency)
            * cmath.exp(-s * loop.delay) / loop.ndiv)


def vco_transfer(loop, frequency):
    # VCO phase to output: high-passed by 1 / (1 + G)
    return 1 / (1 + open_loop(loop, frequency))


def pump_transfer(loop, frequency):
    # pump current noise to output phase, rad/A
    return impedance(loop, frequency) * vco_gain(loop, frequency) * vco_transfer(loop, frequency)


def resistor_transfer(loop, frequency):
    # R1's series voltage noise to output phase, rad/V
    divider = impedance(loop, frequency) / series_arm(loop, frequency)
    return divider * vco_gain(loop, frequency) * vco_transfer(loop, frequency)


def closed_loop_bandwidth(loop, low=1e4, high=1e9):
    # -3 dB frequency of G / (1 + G), found on a fine log grid
    count = 4000
    previous = None
    for k in range(count + 1):
        frequency = low * (high / low) ** (k / count)
        gain = open_loop(loop, frequency)
        level = abs(gain / (1 + gain)) ** 2
        if level < 0.5:
            if previous is None:
                raise ValueError(f"the closed loop is already below -3 dB at {low} Hz")
            return previous
        previous = frequency
    raise ValueError(f"the closed loop stays above -3 dB up to {high} Hz")


def log_grid(low, high, per_decade=200):
    positive("low frequency", low)
    positive("high frequency", high)
    if high <= low:
        raise ValueError(f"integration band {low} to {high} Hz is empty")
    count = max(2, int(math.ceil(per_decade * math.log10(high / low))))
    return [low * (high / low) ** (k / count) for k in range(count + 1)]


def integrate(density, low=JITTER_LOW, high=JITTER_HIGH):
    # trapezoids in log frequency, so each decade weighs its own points
    grid = log_grid(low, high)
    total = 0.0
    for first, second in zip(grid, grid[1:]):
        a = not_negative("phase density", density(first)) * first
        b = not_negative("phase density", density(second)) * second
        total += 0.5 * (a + b) * math.log(second / first)
    return total


def jitter(density, carrier, low=JITTER_LOW, high=JITTER_HIGH):
    # rms jitter, s, from a one-sided phase density in rad^2/Hz
    positive("carrier", carrier)
    return math.sqrt(integrate(density, low, high)) / (2 * math.pi * carrier)


def output_densities(loop, vco_density, pump_density, temperature):
    """Return each source's phase density at the output as a function of frequency.

    vco_density: free-running VCO, rad^2/Hz; pump_density: the pump's output
    current noise, A^2/Hz, already scaled by its on-time share
    """
    positive("temperature", temperature)
    resistor = 4 * BOLTZMANN * temperature * loop.r1
    return {
        "vco": lambda f: vco_density(f) * abs(vco_transfer(loop, f)) ** 2,
        "pump": lambda f: pump_density(f) * abs(pump_transfer(loop, f)) ** 2,
        "r1": lambda f: resistor * abs(resistor_transfer(loop, f)) ** 2,
    }


def worst(values):
    """Return the key whose value is largest, the first such key on a tie."""
    if not values:
        raise ValueError("nothing to pick the worst of")
    best = None
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} has no finite value ({value!r})")
        if best is None or value > values[best]:
            best = key
    return best
