"""Model of kerbuf's input noise, untrimmed offset and trimmed reference gm.

Every parameter comes from block simulations at the corner being judged (kerbuf.model_bench)
or, for the mismatch coefficients, from the kit's own mismatch file. Nothing here runs a
simulator.
"""

import math
from dataclasses import dataclass

import numpy

BOLTZMANN = 1.380649e-23     # J/K
ZERO_CELSIUS = 273.15
TRIM_SAMPLES = 20000
TRIM_SEED = 7
TRIMMED_LIMIT = 0.03         # of the target, at 27 C and 3.3 V
SPREAD_LIMIT = 0.08          # of the target, over supply and temperature


class ModelError(ValueError):
    pass


def positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# NOISE

def resistor_noise(resistance, temp_c):
    """Thermal noise density of a resistor, V/rtHz."""
    kelvin = positive("temperature in kelvin", temp_c + ZERO_CELSIUS)
    return math.sqrt(4 * BOLTZMANN * kelvin * positive("resistance", resistance))


@dataclass
class NoiseResult:
    total: float             # V/rtHz at the input
    terms: dict              # name: V/rtHz at the input


def input_noise(gm_input, current_noise, source_resistance, temp_c):
    """Input noise density from the source resistor and each group's noise current.

    gm_input is the input stage's transconductance into the folding nodes (both pairs, A/V).
    current_noise maps a device group to its noise current density into the folding nodes
    (A/rtHz). The summing circuit adds each folding node current with a weight of one, so
    a group is referred to the input by dividing by gm_input.
    """
    gm_input = positive("input gm", gm_input)
    terms = {"source": resistor_noise(source_resistance, temp_c)}
    for group, density in current_noise.items():
        if not isinstance(density, (int, float)) or not math.isfinite(density) or density < 0:
            raise ModelError(f"noise current of {group} must be a number at least zero, not {density!r}")
        terms[group] = density / gm_input
    return NoiseResult(math.sqrt(sum(term * term for term in terms.values())), terms)


def error_db(model, transistors):
    """Magnitude of 20 log10 of the ratio of two noise densities."""
    return abs(20 * math.log10(positive("model noise", model) / positive("transistor noise", transistors)))


# OFFSET

@dataclass
class Mismatch:
    """The kit's mismatch coefficients of one device type, per instance."""
    vt: float                # V um, threshold sigma times sqrt(W L)
    beta: float              # um, relative mobility sigma times sqrt(W L)
    width: float             # m, absolute sigma of W
    length: float            # m, absolute sigma of L


@dataclass
class Device:
    name: str
    gm: float                # A/V
    current: float           # A
    width: float             # m, all fingers
    length: float            # m
    degeneration: float      # Ohm in the source, 0 for none
    mismatch: Mismatch


def pelgrom(coefficient, width, length):
    """Pelgrom sigma of one instance, coefficient in unit um, width and length in m."""
    area_um2 = positive("width", width) * positive("length", length) * 1e12
    return coefficient / math.sqrt(area_um2)


def vt_sigma(device):
    """Threshold sigma of one instance, V."""
    return pelgrom(device.mismatch.vt, device.width, device.length)


def beta_sigma(device):
    """Relative beta sigma of one instance: the mobility term and the W and L errors."""
    mismatch = device.mismatch
    return math.sqrt(pelgrom(mismatch.beta, device.width, device.length) ** 2
                     + (mismatch.width / device.width) ** 2 + (mismatch.length / device.length) ** 2)


def current_sigma(device):
    """Sigma of the drain current error of one device, A.

    A threshold error moves the current by gm, a beta error by the current itself, and a
    source resistor divides both by 1 + gm R.
    """
    gm = positive(f"gm of {device.name}", device.gm)
    current = positive(f"current of {device.name}", device.current)
    if device.degeneration < 0:
        raise ModelError(f"degeneration of {device.name} is negative")
    return math.hypot(gm * vt_sigma(device), current * beta_sigma(device)) / (1 + gm * device.degeneration)


def offset_sigma(gm_input, devices):
    """Input offset sigma before trim, V, from every device whose current reaches a folding node."""
    gm_input = positive("input gm", gm_input)
    if not devices:
        raise ModelError("no devices for the offset")
    return math.sqrt(sum(current_sigma(device) ** 2 for device in devices)) / gm_input


def gm_sigma(monitor, reference, curvature):
    """Relative sigma of the monitor's gm against the reference's, both at one gate voltage.

    curvature is (dgm/dVgs)/gm of the reference (1/V), which turns a threshold error into
    a gm error; a beta error moves gm by itself.
    """
    curvature = positive("gm curvature", curvature)
    total = 0.0
    for device in (monitor, reference):
        total += (curvature * vt_sigma(device)) ** 2 + beta_sigma(device) ** 2
    return math.sqrt(total)


# TRIM

@dataclass
class TrimModel:
    nominal_code: int
    step: float              # relative monitor gm step between the codes around the target
    errors: numpy.ndarray    # trimmed gm error of each sample at 27 C and 3.3 V, relative
    spreads: numpy.ndarray   # largest error of each sample over supply and temperature, relative
    yield_trimmed: float     # fraction within TRIMMED_LIMIT
    yield_spread: float      # fraction within SPREAD_LIMIT


def nearest_codes(monitor, target):
    """Index of the code nearest the target in each row of monitor; a tie goes to the lower code."""
    distance = numpy.round(numpy.abs(monitor - target) / target, 6)
    return numpy.argmin(distance, axis=-1)


def check_curve(name, curve, codes=16):
    values = numpy.asarray(curve, dtype=float)
    if values.shape != (codes,) or not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise ModelError(f"{name} needs {codes} positive gm values, one per code")
    return values


def trim(monitor_gm, reference_gm, spread, mismatch, target, samples=TRIM_SAMPLES, seed=TRIM_SEED):
    """Trimmed reference gm over samples of the part's place on the code grid and its mismatch.

    monitor_gm and reference_gm hold the gm of each code at 27 C and 3.3 V. spread[code] is
    the list of the reference's gm at every supply and temperature over its gm at 27 C and
    3.3 V. mismatch is the relative sigma of the monitor against the reference.

    Each sample scales the whole curve by a factor spread evenly (in log) over one trim step
    around the corner's own, so the quantisation residual takes every value it can; the
    tester then picks the code nearest the target on the scaled monitor curve, as the trim
    procedure does.
    """
    monitor = check_curve("monitor_gm", monitor_gm)
    reference = check_curve("reference_gm", reference_gm)
    target = positive("target", target)
    mismatch = float(mismatch)
    if not math.isfinite(mismatch) or mismatch < 0:
        raise ModelError("mismatch sigma must be at least zero")
    if samples < 10000:
        raise ModelError("the trim model needs at least 10,000 samples")
    ratios = []
    for code in range(16):
        if code not in spread or not spread[code]:
            raise ModelError(f"no supply and temperature spread for code {code}")
        ratios.append(check_curve(f"spread of code {code}", spread[code], len(spread[code])))

    nominal = int(nearest_codes(monitor, target))
    below, above = sorted((nominal, nominal + 1 if monitor[nominal] < target else nominal - 1))
    if not 0 <= below < above <= 15:
        raise ModelError(f"the target is outside the monitor's range (nearest code {nominal})")
    step = monitor[above] / monitor[below] - 1
    if step <= 0:
        raise ModelError(f"monitor gm does not rise from code {below} to code {above}")

    generator = numpy.random.default_rng(seed)
    scale = numpy.exp(generator.uniform(-0.5, 0.5, samples) * math.log1p(abs(step)))
    deviation = generator.normal(0.0, mismatch, samples)

    codes = nearest_codes(scale[:, None] * monitor[None, :], target)
    trimmed = scale * reference[codes] * (1 + deviation)
    errors = trimmed / target - 1
    spreads = numpy.array([numpy.max(numpy.abs(value * ratios[code] / target - 1))
                           for value, code in zip(trimmed, codes)])
    return TrimModel(
        nominal_code=nominal,
        step=step,
        errors=errors,
        spreads=spreads,
        yield_trimmed=float(numpy.mean(numpy.abs(errors) <= TRIMMED_LIMIT)),
        yield_spread=float(numpy.mean(spreads <= SPREAD_LIMIT)),
    )
