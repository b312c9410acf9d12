import collections
import math
import re

MOS_MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

# the unit emitter of every npn13G2 that the layout draws, as PCell strings
HBT_WE = "0.07u"
HBT_LE = "0.9u"

# A charge-based EKV form, source referred, with every PMOS voltage given as its magnitude. The
# mobility figure is a strong-inversion correction; the fit makes it negative where the kit's
# current grows faster than the square law, and drain_current then multiplies instead of dividing.
MosFigures = collections.namedtuple(
    "MosFigures", "threshold body_factor surface_potential slope specific_current dibl mobility")
HbtFigures = collections.namedtuple("HbtFigures", "log_saturation ideality")

MOS_START = {
    "n": (0.6, 0.6, 0.8, 1.4, 273e-9, 0.005, 0.1),
    "p": (0.7, 0.5, 0.8, 1.4, 78e-9, 0.005, 0.1),
}
MOS_BOUNDS = ((-0.5, 2.0), (0.0, 2.0), (0.2, 2.0), (1.0, 3.0), (1e-10, 1e-5), (0.0, 0.2), (-1.0, 5.0))


def thermal_voltage(celsius):
    return 8.617333262e-5 * (celsius + 273.15)


def _size(params):
    found = dict(re.findall(r"(\w+)=([0-9.]+)u?", params))
    try:
        width, length = float(found["w"]), float(found["l"])
    except KeyError:
        raise ValueError(f"no w and l in {params!r}") from None
    if width <= 0 or length <= 0:
        raise ValueError(f"w and l must be positive in {params!r}")
    return width, length


def gate_length(params):
    return _size(params)[1]


def squares(params):
    """W/L of one instance from its PCell parameters ('w=20u l=1u ng=2'; w is the whole width)."""
    width, length = _size(params)
    return width / length


def charge(drive):
    """Normalised inversion charge q with 2q + ln q = drive."""
    log = drive if drive < 2 else math.log(drive / 2)
    for _ in range(60):
        value = math.exp(log)
        step = (2 * value + log - drive) / (2 * value + 1)
        log -= step
        if abs(step) < 1e-13:
            break
    return math.exp(log)


def threshold(figures, body, drain):
    root = math.sqrt(figures.surface_potential)
    return (figures.threshold + figures.body_factor * (math.sqrt(figures.surface_potential + body) - root)
            - figures.dibl * drain)


def slope(figures, body):
    return 1 + (figures.slope - 1) * math.sqrt(figures.surface_potential / (figures.surface_potential + body))


def drain_current(figures, square_count, thermal, gate, body, drain):
    """Drain current of a device of square_count squares at VGS, VSB and VDS."""
    factor = slope(figures, body)
    drive = (gate - threshold(figures, body, drain)) / (factor * thermal)
    forward = charge(drive)
    reverse = charge(drive - drain / thermal)
    specific = figures.specific_current * factor / figures.slope
    level = forward * forward + forward - reverse * reverse - reverse

    # a negative mobility figure raises the current instead, so it never divides by zero
    overdrive = 2 * factor * thermal * forward
    if figures.mobility >= 0:
        level /= 1 + figures.mobility * overdrive
    else:
        level *= 1 - figures.mobility * overdrive
    return specific * square_count * level


def gate_voltage(figures, square_count, thermal, current, body, drain):
    """VGS at which the device carries current: Newton steps on ln(ID), kept inside a bisection bracket."""
    if not current > 0:
        raise ValueError(f"drain current must be positive, not {current!r}")
    low, high = -1.0, 6.0
    if drain_current(figures, square_count, thermal, high, body, drain) < current:
        raise ValueError(f"{current:.3g} A is out of reach at VDS = {drain:.3f} V")
    gate = figures.threshold
    for _ in range(100):
        value = drain_current(figures, square_count, thermal, gate, body, drain)
        if value < current:
            low = gate
        else:
            high = gate
        nudged = drain_current(figures, square_count, thermal, gate + 1e-6, body, drain)
        if value > 0 and nudged > value:
            step = math.log(current / value) / (math.log(nudged / value) / 1e-6)
            guess = gate + step
        else:
            step, guess = high - low, (low + high) / 2
        if not low < guess < high:
            guess = (low + high) / 2
        if abs(step) < 1e-10:
            return guess
        gate = guess
        if high - low < 1e-10:
            return gate
    raise ArithmeticError(f"VGS for {current:.3g} A did not converge")


def inversion(figures, square_count, thermal, current, body):
    """Inversion coefficient ID / (Ispec W/L) at the body bias."""
    specific = figures.specific_current * slope(figures, body) / figures.slope
    return current / (specific * square_count)


def saturation_voltage(figures, square_count, thermal, current, body):
    return thermal * (2 * math.sqrt(inversion(figures, square_count, thermal, current, body) + 0.25) + 3)


def base_voltage(figures, current, thermal):
    """VBE of one unit at collector current."""
    if not current > 0:
        raise ValueError(f"collector current must be positive, not {current!r}")
    return figures.ideality * thermal * (math.log(current) - figures.log_saturation)
