# Oscillator phase noise

import math

BOLTZMANN = 1.380649e-23


def positive(name, value):
    # refuse a value that a physical quantity cannot take
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def not_negative(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be a finite number of at least zero, not {value!r}")
    return float(value)


def tank_frequency(inductance, capacitance):
    positive("inductance", inductance)
    positive("capacitance", capacitance)
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_capacitance(inductance, frequency):
    positive("inductance", inductance)
    positive("frequency", frequency)
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def tank_resistance(quality, frequency, inductance):
    # Rp = Q omega0 L
    positive("quality factor", quality)
    positive("frequency", frequency)
    positive("inductance", inductance)
    return quality * 2 * math.pi * frequency * inductance


def leeson(offset, frequency, quality, power, excess=1.0, corner=0.0, temperature=300.0):
    # L(df) = 10 log10((2 F k T / Ps) (1 + (f0 / (2 Q df))^2) (1 + fc / df))
    for name, value in (("offset", offset), ("frequency", frequency), ("quality factor", quality),
                        ("signal power", power), ("excess noise factor", excess),
                        ("temperature", temperature)):
        positive(name, value)
    not_negative("flicker corner", corner)
    return 10 * math.log10(2 * excess * BOLTZMANN * temperature / power
                           * (1 + (frequency / (2 * quality * offset)) ** 2)
                           * (1 + corner / offset))


def figure_of_merit(noise_dbc, offset, frequency, power):
    # FOM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW)
    positive("offset", offset)
    positive("frequency", frequency)
    positive("power", power)
    if not math.isfinite(noise_dbc):
        raise ValueError(f"phase noise must be finite, not {noise_dbc!r}")
    return -noise_dbc + 20 * math.log10(frequency / offset) - 10 * math.log10(power / 1e-3)


def isf_from_kicks(kicks, qmax):
    """Return (phase, gamma) points sorted by phase from (phase, charge, step) kicks."""
    positive("charge swing qmax", qmax)
    if len(kicks) < 4:
        raise ValueError(f"an ISF needs at least 4 kicks, got {len(kicks)}")
    points = []
    for phase, charge, step in kicks:
        positive("kick charge", charge)
        if not (math.isfinite(phase) and math.isfinite(step)):
            raise ValueError(f"kick at phase {phase!r} has step {step!r}")
        points.append((phase % (2 * math.pi), qmax * step / charge))
    points.sort()
    for (first, _), (second, _) in zip(points, points[1:]):
        if second - first <= 0:
            raise ValueError(f"two kicks share the phase {first:.4f} rad")
    return points


def isf_at(points, phase):
    # periodic linear interpolation between the kicks
    phase %= 2 * math.pi
    wrapped = [(points[-1][0] - 2 * math.pi, points[-1][1])] + points + [(points[0][0] + 2 * math.pi, points[0][1])]
    for (x0, y0), (x1, y1) in zip(wrapped, wrapped[1:]):
        if x0 <= phase <= x1:
            return y0 + (y1 - y0) * (phase - x0) / (x1 - x0)
    raise ValueError(f"phase {phase} lies outside the ISF")


def cycle_mean(function, count=720):
    return sum(function(2 * math.pi * (k + 0.5) / count) for k in range(count)) / count


def isf_rms(points):
    return math.sqrt(cycle_mean(lambda phase: isf_at(points, phase) ** 2))


def isf_dc(points):
    # Gamma_dc = c0 / 2, the mean over the cycle
    return cycle_mean(lambda phase: isf_at(points, phase))


def differential_isf(points):
    """Return the ISF of a charge pair into lp and out of ln.

    The ISF of ln is that of lp half a cycle later, because the tank and its
    devices are symmetric.
    """
    return lambda phase: isf_at(points, phase) - isf_at(points, phase + math.pi)


def white_weight(isf, samples):
    """Return mean(Gamma^2 S) over bias points, A^2/Hz.

    samples: (phase, white density A^2/Hz) at points spread evenly over the cycle
    """
    if not samples:
        raise ValueError("no bias points")
    return sum(isf(phase) ** 2 * not_negative("white density", white) for phase, white in samples) / len(samples)


def flicker_weight(isf, samples):
    """Return (mean(Gamma sign sqrt(K)))^2 over bias points, A^2.

    samples: (phase, flicker coefficient K in A^2 with S = K / f, sign of the
    source's share of the differential current)
    """
    if not samples:
        raise ValueError("no bias points")
    total = 0.0
    for phase, flicker, sign in samples:
        if sign not in (-1, 0, 1):
            raise ValueError(f"sign must be -1, 0 or 1, not {sign!r}")
        total += isf(phase) * sign * math.sqrt(not_negative("flicker coefficient", flicker))
    return (total / len(samples)) ** 2


def white_noise_dbc(weight, offset, qmax):
    # L(df) = 10 log10(Gamma_rms^2 (i_n^2 / df) / (8 pi^2 df^2 qmax^2))
    positive("offset", offset)
    positive("charge swing qmax", qmax)
    return 10 * math.log10(positive("white weight", weight) / (8 * math.pi ** 2 * offset ** 2 * qmax ** 2))


def flicker_noise_dbc(weight, offset, qmax):
    # the white form with the dc ISF and a density of K / df
    positive("offset", offset)
    return white_noise_dbc(positive("flicker weight", weight) / offset, offset, qmax)


def flicker_corner(isf_dc_value, isf_rms_value, device_corner):
    # 1/f^3 corner = device 1/f corner (Gamma_dc / Gamma_rms)^2
    positive("ISF rms", isf_rms_value)
    not_negative("device flicker corner", device_corner)
    return device_corner * (isf_dc_value / isf_rms_value) ** 2


def dbc_to_density(noise_dbc):
    # one-sided phase density, rad^2/Hz, from L(df)
    return 2 * 10 ** (noise_dbc / 10)


def density_to_dbc(density):
    return 10 * math.log10(positive("phase density", density) / 2)
