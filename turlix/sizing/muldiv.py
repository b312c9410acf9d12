import dataclasses
import functools
import math

from turlix import devices, placement
from turlix.sizing.kit import (CORNERS, EMITTER_LIMIT, HBT_SIGMA, Corner, corner, fitted_figures, mirror_plan,
                               part)

BIAS_CURRENT = 10e-6            # Iu, from which every bias is mirrored
PMOS_UNIT = ("sg13_hv_pmos", "w=60u l=6.4u ng=2")   # 2.5 uA at Iu = 10 uA, gate on IU
NMOS_UNIT = ("sg13_hv_nmos", "w=100u l=2u ng=4")    # 5 uA a unit from the NBIAS diode, VDS,sat near 4 VT


@dataclasses.dataclass(frozen=True)
class Group:
    """Identical instances of one kit device on the same nets."""
    name: str
    model: str
    nets: tuple          # drain gate source bulk, collector base emitter substrate, or plus minus
    params: str
    count: int
    purpose: str

    @property
    def current(self):
        """Bias current of a PMOS or NMOS unit group, or None where the loop sets it."""
        if (self.model, self.params) == PMOS_UNIT:
            return self.count * BIAS_CURRENT / 4
        if (self.model, self.params) == NMOS_UNIT and self.nets[1] == "NBIAS":
            return self.count * BIAS_CURRENT / 2
        return None


def _pmos_unit(name, drain, count, purpose):
    return Group(name, *PMOS_UNIT[:1], (drain, "IU", "VDD", "VDD"), PMOS_UNIT[1], count, purpose)


def _nmos_unit(name, drain, count, purpose):
    gate = drain if drain == "NBIAS" else "NBIAS"
    return Group(name, *NMOS_UNIT[:1], (drain, gate, "VSS", "VSS"), NMOS_UNIT[1], count, purpose)


def _nmos(name, nets, params, count, purpose):
    return Group(name, "sg13_hv_nmos", tuple(nets.split()) + ("VSS",), params, count, purpose)


def _capacitors(prefix, net, params, count, purpose):
    """A capacitor of several cmim, one group each, since a group is one PCell and the
    kit allows at most 5625 um2 in one MIM device (MIM.g)."""
    return tuple(Group(f"{prefix}{index}", "cap_cmim", (net, "VSS"), params, 1, purpose)
                 for index in range(1, count + 1))


MIM_DENSITY = 1.5e-15            # F/um2, cap_carea of the kit's typical cmim
COMPENSATION = {
    # loop node: (series resistor, cmim size, cmim count)
    "K": ("w=2u l=1.3u", "w=73u l=73u", 5),
    "Y": ("w=0.5u l=1.3u", "w=58u l=58u", 1),
    "U": ("w=2u l=1.3u", "w=73u l=73u", 5),
}


def muldiv_groups():
    """Every device of muldiv outside the loop array and the four signal mirrors."""
    compensation = ()
    for node, (resistor, capacitor, count) in COMPENSATION.items():
        name = {"K": "Q1", "Y": "Q2", "U": "Q4"}[node]
        compensation += (Group(f"RZ{node}", "rhigh", (node, f"{node}Z", "VSS"), resistor, 1,
                               f"{name} loop compensation, series resistor"),)
        compensation += _capacitors(f"C{node}", f"{node}Z", capacitor, count, f"{name} loop compensation")
    return (
        # bias from Iu
        _pmos_unit("PB", "NBIAS", 4, "copy of Iu into the NMOS bias diode"),
        _nmos_unit("NB", "NBIAS", 2, "NMOS bias diode"),
        Group("VCM", "sg13_hv_pmos", ("VCX", "VC", "VDD", "VDD"), "w=10u l=6.4u ng=1", 1,
              "triode replica of a mirror device, sets the PMOS cascode gate VC"),
        Group("VCC", "sg13_hv_pmos", ("VC", "VC", "VCX", "VDD"), "w=30u l=1u ng=1", 1,
              "diode replica of a cascode device"),
        _nmos_unit("SV", "VC", 1, "sink of the VC replica"),

        # cascode gates
        _pmos_unit("PR", "GR", 2, "bias of the replica stack"),
        _nmos("DR", "GR GR RD", "w=20u l=1u ng=2", 1, "replica NMOS diode, gate of the Q1 and Q4 cascodes"),
        Group("QR", "npn13G2", ("RD", "RD", "VSS", "VSS"), "Nx=1", 1, "replica HBT diode"),
        _pmos_unit("PG", "GB", 4, "bias of the Q2 and Q3 cascode gate"),
        _nmos("DG", "GB GB B", "w=10u l=1u ng=1", 1, "diode from B, gate of the Q2 and Q3 cascodes"),

        # collector cascodes
        _nmos("C1", "K GR KC", "w=20u l=1u ng=2", 2, "Q1 collector cascode"),
        _nmos("C2", "Y GB YC", "w=40u l=1u ng=4", 2, "Q2 collector cascode"),
        _nmos("C3", "Z GB ZC", "w=40u l=1u ng=4", 2, "Q3 collector cascode"),
        _nmos("C4", "U GR UC", "w=20u l=1u ng=2", 2, "Q4 collector cascode"),

        # Q1 loop: follower from K to A against a fixed sink
        _nmos("FA", "VDD K A", "w=50u l=1u ng=2", 2, "follower from K to the base of Q1 and the emitter of Q2"),
        _nmos_unit("SA", "A", 10, "fixed sink at A, above the largest emitter current of Q2"),

        # Q2 loop: follower from Y to B
        _nmos("FB", "VDD Y B", "w=50u l=1u ng=2", 2, "follower from Y to the bases of Q2 and Q3"),
        _nmos_unit("SB", "B", 6, "sink at B"),

        # Q4 loop: follower from U to C against a fixed sink
        _nmos("FC", "VDD U C", "w=40u l=1u ng=2", 1, "follower from U to C"),
        _nmos_unit("SC", "C", 10, "fixed sink at C, above the largest emitter current of Q3"),

        *compensation,
    )


# input pin, mirror output and role of each signal mirror (mirror_p_1to1, VDD IN OUT VC)
SIGNAL_MIRRORS = (
    ("MX", "IX", "K", "Ix into the Q1 cascode"),
    ("MY", "IY", "Y", "Iy into the Q2 cascode"),
    ("MU", "IU", "U", "Iu into the Q4 cascode"),
    ("MZ", "Z", "IZ", "output, reads Iz from the Q3 cascode"),
)


# matching and unit count

UNIT_PITCH = 7.1
SIGMA_LIMIT = 0.01
ABOVE_LIMIT = 0.01          # largest allowed P(40-sample estimate > SIGMA_LIMIT)

# transfer-error row, and the share of it that the loop's emitter and base returns may take
TRANSFER_LIMIT = 0.03
RETURN_ERROR_SHARE = 0.1
SAMPLES = 40
SIGNAL_MIRROR_COUNT = 4

# mirror_p_ratio_sigma on the extracted mirror_p_1to1, tt, 40 samples
MEASURED_MIRROR_SIGMA = 0.00141
MEASURED_MIRROR_RUN = "signoff run signoff/primitives.toml of 2026-12-24, commit bdc6bff"

# CPU seconds of one mismatch sample of the mid bench on the merged copy of the extracted
# muldiv, mean of seeds 1 to 5, with the junctions at m = 16 as extracted and at m = 900
MERGED_SAMPLE_SECONDS = {16: 7.3, 900: 7.5}


def _whole(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
        raise ValueError(f"{name} must be a positive integer, not {value!r}")


def _positive(name, value):
    if (not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)
            or value <= 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")


def regularized_gamma_upper(a, x):
    """Q(a, x) = Gamma(a, x) / Gamma(a), by series below a + 1 and a continued fraction above."""
    if a <= 0 or x < 0:
        raise ValueError(f"Q(a, x) needs a > 0 and x >= 0, not a = {a!r}, x = {x!r}")
    if x == 0:
        return 1.0
    log_front = a * math.log(x) - x - math.lgamma(a)
    if x < a + 1:
        term = total = 1.0 / a
        denominator = a
        for _ in range(10000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-16:
                return 1.0 - total * math.exp(log_front)
        raise ArithmeticError("incomplete gamma series did not converge")
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for index in range(1, 10000):
        an = -index * (index - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        h *= step
        if abs(step - 1) < 1e-16:
            return math.exp(log_front) * h
    raise ArithmeticError("incomplete gamma fraction did not converge")


def estimate_above(sigma, limit=SIGMA_LIMIT, samples=SAMPLES):
    """Probability that the sample sigma of samples draws reads above limit, for true sigma."""
    _positive("sigma", sigma)
    freedom = samples - 1
    return regularized_gamma_upper(freedom / 2, freedom * (limit / sigma) ** 2 / 2)


@dataclasses.dataclass(frozen=True)
class Candidate:
    units: int
    sites: int                      # a side of the array, dummy ring included
    hbt_sigma: float
    mirror_sigma: float             # four signal mirrors at the measured ratio sigma
    predicted_mirror_sigma: float   # the same at the predicted ratio sigma

    @property
    def emitters(self):
        return self.sites * self.sites

    @property
    def sigma(self):
        return math.hypot(self.hbt_sigma, self.mirror_sigma)

    @property
    def above_limit(self):
        return estimate_above(self.sigma)

    @property
    def side(self):
        return self.sites * UNIT_PITCH


def candidate(units, mirror_sigma=MEASURED_MIRROR_SIGMA, emitter_limit=EMITTER_LIMIT):
    from designs import muldiv as loop

    _whole("unit count", units)
    _positive("mirror ratio sigma", mirror_sigma)
    _whole("emitter limit", emitter_limit)
    plan = placement.common_centroid(loop.design(units))
    if plan.rows * plan.columns > emitter_limit:
        raise ValueError(f"{units} units a junction take {plan.rows * plan.columns} emitters with the dummy ring, "
                         f"above the {emitter_limit} of npn13G2.bR")
    junctions = [units] * 4
    hbt = HBT_SIGMA * math.sqrt(sum(1 / count for count in junctions))
    mirrors = math.sqrt(SIGNAL_MIRROR_COUNT)
    return Candidate(units, plan.rows, hbt, mirrors * mirror_sigma, mirrors * mirror_plan("p").sigma_ratio)


def candidates(mirror_sigma=MEASURED_MIRROR_SIGMA, emitter_limit=EMITTER_LIMIT):
    """Every unit count that the common-centroid placer tiles inside the emitter limit."""
    _positive("mirror ratio sigma", mirror_sigma)
    _whole("emitter limit", emitter_limit)
    found = []
    for units in range(1, emitter_limit // 4 + 1):
        try:
            found.append(candidate(units, mirror_sigma, emitter_limit))
        except ValueError:
            continue
    return found


def smallest_passing(found):
    """The candidate of fewest units whose estimate reads above SIGMA_LIMIT at most ABOVE_LIMIT of the time."""
    passing = [item for item in found if item.above_limit <= ABOVE_LIMIT]
    if not passing:
        best = min((item.above_limit for item in found), default=None)
        reach = "no candidate" if best is None else f"the best of {len(found)} candidates reads {best:.3g}"
        raise ValueError(f"no unit count keeps P(40-sample estimate > {SIGMA_LIMIT:.0%}) at or below "
                         f"{ABOVE_LIMIT:.0%}; {reach}")
    return min(passing, key=lambda item: item.units)


# the count that the Monte Carlo row needs
FULL_SIZE_UNITS = smallest_passing(candidates()).units

# the count that is built, for which the loops are compensated (doc/muldiv.rst, Compensation)
UNITS = FULL_SIZE_UNITS


# operating point

RIPPLE_TROUGH = 2.9
INPUT_GRID = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
MID_SCALE = (20e-6, 10e-6)


@functools.lru_cache(maxsize=None)
def _groups():
    return {group.name: group for group in muldiv_groups()}


def resistance(name, where):
    """Resistance of a resistor group at a corner, from the fitted kit figures."""
    group = _groups()[name]
    key = (group.model, group.params, where.hbt, where.temperature)
    ohms = fitted_figures().RESISTOR.get(key)
    if ohms is None:
        raise ValueError(f"no kit figures for {group.model} {group.params} at res {where.hbt}, "
                         f"{where.temperature} C; rerun python3 -m turlix.fit_kit -o turlix/kit_figures.py")
    return ohms / group.count


@functools.lru_cache(maxsize=None)
def _group_part(name, where):
    group = _groups()[name]
    return part(group.model, group.params, group.count, where)


@functools.lru_cache(maxsize=None)
def _mirror_parts(where):
    plan = mirror_plan("p")
    return tuple(part(device.model, " ".join(f"{k}={v}" for k, v in device.params().items()), device.instances, where)
                 for device in (plan.mirror, plan.cascode))


def _bisect(function, low, high):
    """Root of an increasing function between low and high, by regula falsi (Illinois)."""
    below, above = function(low), function(high)
    if below > 0 or above < 0:
        raise ValueError(f"no operating point between {low:.3f} and {high:.3f} V")
    side = 0
    for _ in range(200):
        middle = (low * above - high * below) / (above - below) if above != below else (low + high) / 2
        if not low < middle < high:
            middle = (low + high) / 2
        value = function(middle)
        if value == 0 or high - low < 1e-9:
            return middle
        if value < 0:
            low, below = middle, value
            if side < 0:
                above /= 2
            side = -1
        else:
            high, above = middle, value
            if side > 0:
                below /= 2
            side = 1
        if high - low < 1e-9:
            break
    return (low + high) / 2


def _cascode_source(device, current, gate, drain):
    """Source voltage of an NMOS cascode that carries current with its gate and drain given."""
    def excess(source):
        if drain - source <= 1e-4:
            return 1.0
        try:
            return source + device.gate(current, source, drain - source) - gate
        except ValueError:
            return 1.0
    return _bisect(excess, 0.0, gate)


@functools.lru_cache(maxsize=None)
def _bias_gate(where, vdd):
    """VC from the triode replica VCM under the diode replica VCC, and VDD - VCX."""
    triode, diode = _group_part("VCM", where), _group_part("VCC", where)
    current = _groups()["SV"].current

    def shortfall(drop):
        lift = diode.diode(current, drop)
        return triode.current(drop + lift, 0.0, drop) - current

    drop = _bisect(shortfall, 1e-4, 1.5)
    return vdd - drop - diode.diode(current, drop), drop


@functools.lru_cache(maxsize=None)
def _mirror_sides(where, vdd, gate, current):
    """VSG of the input side at current, and the output side's own drop VDD - D2 in saturation."""
    mirror, cascode = _mirror_parts(where)

    def input_drop(drop):
        try:
            source_gate = mirror.gate(current, 0.0, drop)
        except ValueError:
            return -1.0
        return current - cascode.current(vdd - drop - gate, drop, source_gate - drop)
    drop = _bisect(input_drop, 1e-4, vdd - gate - 1e-3)
    source_gate = mirror.gate(current, 0.0, drop)

    def output_drop(drop):
        return current - cascode.current(vdd - drop - gate, drop, 1.0)
    output = _bisect(output_drop, 1e-4, vdd - gate - 1e-3)
    need = output + cascode.saturation(current, output)
    return source_gate, drop, output, need


@functools.lru_cache(maxsize=None)
def operating_point(corner_name, ix, iy, vdd=None, units=UNITS):
    """Node voltages of muldiv and the device figures that the headroom lines need."""
    where = corner(corner_name)
    vdd = where.vdd if vdd is None else vdd
    for name, value in (("Ix", ix), ("Iy", iy), ("VDD", vdd), ("unit count", units)):
        _positive(name, value)
    iu = BIAS_CURRENT
    iz = ix * iy / iu
    groups = _groups()
    bias = {name: group.current for name, group in groups.items()}
    for sink, current, what in (("SC", iz, "Iz"), ("SA", iy, "Iy")):
        if current >= bias[sink]:
            raise ValueError(f"{what} of {current * 1e6:g} uA is above the {bias[sink] * 1e6:g} uA sink {sink}")
    thermal = devices.thermal_voltage(where.temperature)
    hbt = devices.HbtFigures(*fitted_figures().HBT[(where.hbt, where.temperature)])

    def vbe(current, count=units):
        return devices.base_voltage(hbt, current / count, thermal)

    def group(name):
        return _group_part(name, where)

    # loop nodes from the junction currents
    v = {"VDD": vdd, "A": vbe(ix), "C": vbe(iu)}
    v["B"] = v["A"] + vbe(iy)
    v["RD"] = vbe(bias["PR"], 1)

    # followers, each against its fixed sink; Q2's emitter current and Q3's reach A and C
    v["K"] = v["A"] + group("FA").gate(bias["SA"] - iy, v["A"], vdd - v["A"])
    v["Y"] = v["B"] + group("FB").gate(bias["SB"] - bias["PG"], v["B"], vdd - v["B"])
    v["U"] = v["C"] + group("FC").gate(bias["SC"] - iz, v["C"], vdd - v["C"])

    # cascode gates and collector nodes
    v["GB"] = v["B"] + group("DG").diode(bias["PG"], v["B"])
    v["GR"] = v["RD"] + group("DR").diode(bias["PR"], v["RD"])
    v["KC"] = _cascode_source(group("C1"), ix, v["GR"], v["K"])
    v["UC"] = _cascode_source(group("C4"), iu, v["GR"], v["U"])
    v["YC"] = _cascode_source(group("C2"), iy, v["GB"], v["Y"])
    v["VC"], _ = _bias_gate(where, vdd)
    output_gate = _mirror_sides(where, vdd, v["VC"], iz)[0]
    v["Z"] = vdd - output_gate
    v["ZC"] = _cascode_source(group("C3"), iz, v["GB"], v["Z"])

    needs = {out: _mirror_sides(where, vdd, v["VC"], current)[3]
             for out, current in (("K", ix), ("Y", iy), ("U", iu))}
    saturation = {
        "C3": group("C3").saturation(iz, v["ZC"]),
        "SA": group("SA").saturation(bias["SA"], 0.0),
        "SC": group("SC").saturation(bias["SC"], 0.0),
        "PG": group("PG").saturation(bias["PG"], 0.0),
    }
    vce = {"Q1": v["KC"], "Q2": v["YC"] - v["A"], "Q3": v["ZC"] - v["C"], "Q4": v["UC"], "QR": v["RD"]}
    return Point(where, vdd, ix, iy, iz, units, v, vce, needs, saturation)


@dataclasses.dataclass(frozen=True)
class Point:
    corner: Corner
    vdd: float
    ix: float
    iy: float
    iz: float
    units: int
    voltages: dict
    vce: dict
    needs: dict          # VDD - V(out) that each signal mirror needs
    saturation: dict     # VDS,sat of C3, SA, SC and PG


@dataclasses.dataclass(frozen=True)
class Line:
    name: str
    text: str
    bound: float
    lower: bool                  # the value must stay at or above the bound
    measure: object
    corners: tuple               # where the line is judged
    supplies: tuple              # VDD values, or () for the corner's own


HEADROOM_LINES = {line.name: line for line in (
    Line("K", "VDD - V(K), PMOS output at K", 0.5, True, lambda p: p.vdd - p.voltages["K"],
         ("ss_wcs_cold",), (3.0,)),
    Line("K_trough", "VDD - V(K), PMOS output at K", 0.4, True, lambda p: p.vdd - p.voltages["K"],
         ("ss_wcs_cold",), (RIPPLE_TROUGH,)),
    # Y carries the follower's VGS above V(B), the architecture's line for K before the loops
    # of commit 9b968d0, so it takes that line's bounds
    Line("Y", "VDD - V(Y), PMOS output at Y", 0.5, True, lambda p: p.vdd - p.voltages["Y"],
         ("ss_wcs_cold",), (3.0,)),
    Line("Y_trough", "VDD - V(Y), PMOS output at Y", 0.4, True, lambda p: p.vdd - p.voltages["Y"],
         ("ss_wcs_cold",), (RIPPLE_TROUGH,)),
    Line("U", "VDD - V(U), PMOS output at U", 0.4, True, lambda p: p.vdd - p.voltages["U"],
         ("ss_wcs_cold",), (3.0, RIPPLE_TROUGH)),
    Line("K_cascode", "V(K) - V(KC), Q1 cascode", 0.15, True, lambda p: p.voltages["K"] - p.voltages["KC"],
         tuple(c.name for c in CORNERS), ()),
    Line("Y_cascode", "V(Y) - V(YC), Q2 cascode", 0.15, True, lambda p: p.voltages["Y"] - p.voltages["YC"],
         tuple(c.name for c in CORNERS), ()),
    Line("U_cascode", "V(U) - V(UC), Q4 cascode", 0.15, True, lambda p: p.voltages["U"] - p.voltages["UC"],
         tuple(c.name for c in CORNERS), ()),
    Line("output", "V(Z) - V(ZC) - VDS,sat(C3), output stack", 0.15, True,
         lambda p: p.voltages["Z"] - p.voltages["ZC"] - p.saturation["C3"], ("ss_wcs_cold",), (3.0, RIPPLE_TROUGH)),
    Line("servo", "VDS,sat(SA), sink at A", 0.16, False, lambda p: p.saturation["SA"], ("ff_bcs_hot",), ()),
    Line("servo_margin", "V(A) - VDS,sat(SA), sink at A", 0.1, True,
         lambda p: p.voltages["A"] - p.saturation["SA"], ("ff_bcs_hot",), ()),
    Line("sink", "V(C) - VDS,sat(SC), sink at C", 0.1, True, lambda p: p.voltages["C"] - p.saturation["SC"],
         ("ss_wcs_hot",), ()),
    Line("bias", "VDD - V(GB) - VDS,sat(PG), Q2 and Q3 cascode bias", 0.0, True,
         lambda p: p.vdd - p.voltages["GB"] - p.saturation["PG"], ("ss_wcs_cold",), (3.0, RIPPLE_TROUGH)),
)}

VCE_LOW, VCE_HIGH, BREAKDOWN = 0.35, 1.2, 1.6


def passes(value, bound, lower):
    """A value on its bound passes; 1 uV past it misses."""
    return value >= bound - 1e-9 if lower else value <= bound + 1e-9


def word(value, bound, lower):
    return "pass" if passes(value, bound, lower) else "miss"


def grid_points():
    return [(ix, iy) for ix in INPUT_GRID for iy in INPUT_GRID]


def extreme(pairs, lower):
    """The (value, point) pair with the least value if lower, else the greatest; the first wins a tie."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no values to choose from")
    chosen = pairs[0]
    for pair in pairs[1:]:
        if (pair[0] < chosen[0]) if lower else (pair[0] > chosen[0]):
            chosen = pair
    return chosen


def judge(line, units=UNITS):
    """The worst value of a headroom line where it is judged, with its point, for every supply named."""
    results = []
    for supply in line.supplies or (None,):
        points = [operating_point(name, ix, iy, supply, units) for name in line.corners for ix, iy in grid_points()]
        results.append(extreme(((line.measure(point), point) for point in points), line.lower))
    return results


def vce_range(hbt, units=UNITS):
    """Least and greatest VCE of one HBT over every corner, the grid's corners and VDD from 2.9 to 3.6 V."""
    first, last = INPUT_GRID[0], INPUT_GRID[-1]
    values = []
    for where in CORNERS:
        for supply in (RIPPLE_TROUGH, where.vdd, 3.6):
            for ix, iy in ((first, first), (last, last), (first, last), (last, first)):
                point = operating_point(where.name, ix, iy, supply, units)
                values.append((point.vce[hbt], point))
    return extreme(values, True), extreme(values, False)


# muldiv report

def _micro(value):
    return f"{value * 1e6:g}"


def _where(point):
    return f"{point.corner.name}, {point.vdd:.1f} V, ({_micro(point.ix)}, {_micro(point.iy)}) uA"


def unit_table(found):
    lines = [
        "| units a junction | array sites | emitters | HBT sigma (%) | mirror sigma, predicted (%) "
        "| mirror sigma, measured (%) | true sigma (%) | P(40-sample estimate > 1 %) | array side (um) "
        "| array area (mm2) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in found:
        lines.append(
            f"| {item.units} | {item.sites} x {item.sites} | {item.emitters} | {item.hbt_sigma * 100:.2f}"
            f" | {item.predicted_mirror_sigma * 100:.2f} | {item.mirror_sigma * 100:.2f} | {item.sigma * 100:.2f}"
            f" | {item.above_limit:.3g} | {item.side:.0f} | {item.side ** 2 * 1e-6:.3f} |")
    return lines


def device_table():
    lines = ["| device | model | instance | instances | W/L in all | current (uA) | nets | role |",
             "|---|---|---|---|---|---|---|---|"]
    plan = mirror_plan("p")
    for role, pin, out, purpose in SIGNAL_MIRRORS:
        lines.append(f"| {role} | mirror_p_1to1 | M1, M2 {plan.mirror.width:g}/{plan.mirror.length:g}, "
                     f"M3, M4 {plan.cascode.width:g}/{plan.cascode.length:g} | 1 | | | {pin} to {out} | {purpose} |")
    for group in muldiv_groups():
        if group.model in devices.MOS_MODELS.values():
            ratio = f"{devices.squares(group.params) * group.count:g}"
        else:
            ratio = ""
        current = _micro(group.current) if group.current else ""
        lines.append(f"| {group.name} | {group.model} | {group.params} | {group.count} | {ratio} | {current}"
                     f" | {' '.join(group.nets)} | {group.purpose} |")
    return lines


def bias_table():
    groups = _groups()
    point = operating_point("tt", *MID_SCALE)
    rows = (
        ("PB into NB", groups["PB"].current, "NBIAS, every NMOS unit at 5 uA"),
        ("PR into DR and QR", groups["PR"].current, "GR, gate of C1 and C4"),
        ("PG into DG", groups["PG"].current, "GB, gate of C2 and C3"),
        ("SA at A", groups["SA"].current, "follower FA carries SA less Iy"),
        ("SB at B", groups["SB"].current, "follower FB carries SB less PG"),
        ("FB", groups["SB"].current - groups["PG"].current, "follower from Y to B"),
        ("SC at C", groups["SC"].current, "follower FC carries SC less Iz"),
        ("SV", groups["SV"].current, "VC replica"),
    )
    lines = ["| source | current (uA) | use |", "|---|---|---|"]
    for name, current, use in rows:
        lines.append(f"| {name} | {_micro(current)} | {use} |")
    lines += ["", "| node | V at tt, mid-scale (V) |", "|---|---|"]
    for node in ("A", "B", "C", "K", "Y", "U", "Z", "KC", "YC", "ZC", "UC", "GB", "GR", "RD", "VC"):
        lines.append(f"| {node} | {point.voltages[node]:.3f} |")
    lines += ["", "| compensation | resistor at tt (kOhm) | capacitance (pF) |", "|---|---|---|"]
    for node, (_, capacitor, count) in COMPENSATION.items():
        area = devices.squares(capacitor) * devices.gate_length(capacitor) ** 2 * count   # um2
        lines.append(f"| {node} | {resistance(f'RZ{node}', point.corner) / 1e3:.2f} | "
                     f"{area * MIM_DENSITY * 1e12:.1f} |")
    return lines


def headroom_table(units=UNITS):
    lines = ["| line | worst at | value (V) | bound (V) | result |", "|---|---|---|---|---|"]
    for line in HEADROOM_LINES.values():
        relation = ">=" if line.lower else "<="
        for value, point in judge(line, units):
            lines.append(f"| {line.text} | {_where(point)} | {value:.3f} | {relation} {line.bound:g}"
                         f" | {word(value, line.bound, line.lower)} |")
    return lines


def mirror_need_table():
    lines = ["| output | worst at | VDD - V(out) (V) | mirror needs (V) | result |", "|---|---|---|---|---|"]
    for node in ("K", "Y", "U"):
        for supply in (3.0, RIPPLE_TROUGH):
            points = [operating_point("ss_wcs_cold", ix, iy, supply) for ix, iy in grid_points()]
            _, worst = extreme(((p.vdd - p.voltages[node] - p.needs[node], p) for p in points), True)
            value = worst.vdd - worst.voltages[node]
            lines.append(f"| {node} | {_where(worst)} | {value:.3f} | {worst.needs[node]:.3f}"
                         f" | {word(value, worst.needs[node], True)} |")
    return lines


def vce_table(units=UNITS):
    ends = ((INPUT_GRID[0], INPUT_GRID[0]), (INPUT_GRID[-1], INPUT_GRID[-1]))
    lines = [f"| HBT | corner | VCE at (1, 1) uA (V) | VCE at (20, 20) uA (V) | {VCE_LOW:g} to {VCE_HIGH:g} V "
             f"| < {BREAKDOWN:g} V |", "|---|---|---|---|---|---|"]
    for hbt in ("Q1", "Q2", "Q3", "Q4", "QR"):
        for where in CORNERS:
            values = [operating_point(where.name, ix, iy, None, units).vce[hbt] for ix, iy in ends]
            inside = all(passes(value, VCE_LOW, True) and passes(value, VCE_HIGH, False) for value in values)
            below = all(value < BREAKDOWN for value in values)
            lines.append(f"| {hbt} | {where.name} | {values[0]:.3f} | {values[1]:.3f} | {'pass' if inside else 'miss'}"
                         f" | {'pass' if below else 'miss'} |")
    lines += ["", f"| HBT | least VCE (V) | at | greatest VCE (V) | at | >= {VCE_LOW:g} V | <= {VCE_HIGH:g} V "
              f"| < {BREAKDOWN:g} V |", "|---|---|---|---|---|---|---|---|"]
    for hbt in ("Q1", "Q2", "Q3", "Q4", "QR"):
        (low, low_point), (high, high_point) = vce_range(hbt, units)
        lines.append(f"| {hbt} | {low:.3f} | {_where(low_point)} | {high:.3f} | {_where(high_point)}"
                     f" | {word(low, VCE_LOW, True)} | {word(high, VCE_HIGH, False)}"
                     f" | {'pass' if high < BREAKDOWN else 'miss'} |")
    return lines


def kit_table():
    kit = fitted_figures()
    lines = ["| model | L (um) | corner | VT0 (V) | body factor (V^0.5) | 2 phi (V) | slope | Ispec (nA) "
             "| DIBL (mV/V) | worst fit error (mV) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for where in CORNERS:
        for key, values in sorted(kit.MOS.items()):
            if key[2:] != (where.mos, where.temperature):
                continue
            figures = devices.MosFigures(*values)
            lines.append(
                f"| {key[0]} | {key[1]:g} | {where.mos}, {where.temperature:g} C | {figures.threshold:.3f}"
                f" | {figures.body_factor:.3f} | {figures.surface_potential:.3f} | {figures.slope:.3f}"
                f" | {figures.specific_current * 1e9:.1f} | {figures.dibl * 1e3:.1f} | {kit.FIT_ERROR[key][0]:g} |")
    lines += ["", "| HBT corner | temperature (C) | ln Is (A) | ideality | VBE at 1 uA, 16 units (V) "
              "| worst fit error (mV) |", "|---|---|---|---|---|---|"]
    for key, values in sorted(kit.HBT.items(), key=lambda item: (item[0][0], item[0][1])):
        figures = devices.HbtFigures(*values)
        vbe = devices.base_voltage(figures, 1e-6 / 16, devices.thermal_voltage(key[1]))
        lines.append(f"| {key[0]} | {key[1]:g} | {figures.log_saturation:.3f} | {figures.ideality:.4f}"
                     f" | {vbe:.3f} | {kit.FIT_ERROR[key][0]:g} |")
    return lines


def _return_offset():
    """Loop offset that moves Iz by the returns' share of the transfer-error row, V."""
    ideality = devices.HbtFigures(*fitted_figures().HBT[("typ", 27)]).ideality
    return ideality * devices.thermal_voltage(27) * math.log1p(RETURN_ERROR_SHARE * TRANSFER_LIMIT)


def muldiv_report():
    found = candidates()
    chosen = smallest_passing(found)
    largest = found[-1]
    smaller = [item for item in found if item.units < chosen.units]
    predicted = estimate_above(math.hypot(chosen.hbt_sigma, chosen.predicted_mirror_sigma))
    below = ""
    if smaller:
        below = (f" At {smaller[-1].units} units the probability is {smaller[-1].above_limit * 100:.2f} %, "
                 "past the limit.")
    beyond = ["", f"The same lines with {chosen.units} units a junction, the full size, where every VBE is lower:",
              "", *headroom_table(chosen.units)]
    if largest.units != chosen.units:
        beyond += ["", f"The same lines with {largest.units} units a junction, the most that tile:", "",
                   *headroom_table(largest.units)]
    text = [
        "# muldiv sizing",
        "",
        "The loop Iz = Ix Iy / Iu is built from four junctions of npn13G2 units. Q1 and Q2 are stacked "
        "from ground through A to B, and Q3 and Q4 from B through C to ground. PMOS mirrors force Ix into K, "
        "Iy into Y and Iu into U, and a fourth reads Iz out of Z. NMOS cascodes C1 to C4 hold the collectors. "
        "Followers from K, Y and U drive A, B and C, and those at A and C source current against fixed "
        "sinks above the largest emitter current of Q2 and Q3. Every bias is mirrored from Iu = 10 uA.",
        "",
        "Node voltages come from VBE of a unit at its current and from the VGS of each hv MOS device at its "
        "current, VSB and VDS. Every NMOS bulk is on VSS, so the followers, cascodes and diodes carry body effect. "
        "Base currents are left out. The device figures were fitted by turlix/fit_kit.py "
        f"({fitted_figures().RUN}) and are listed at the end.",
        "",
        "## Unit count",
        "",
        f"The full-size array has {chosen.units} units a junction on {chosen.sites} x {chosen.sites} sites, "
        f"{chosen.emitters:,} emitters with the dummy ring. That count is the smallest that the common-centroid "
        f"placer tiles with four equal junctions inside the {EMITTER_LIMIT:,} emitters of npn13G2.bR, dummies "
        f"included, at which the {SAMPLES}-sample estimate of sigma(Iz)/Iz reads above {SIGMA_LIMIT * 100:g} % "
        f"with a probability of at most {ABOVE_LIMIT * 100:g} %. At {chosen.units} units the true sigma is "
        f"{chosen.sigma * 100:.2f} % and that probability {chosen.above_limit * 100:.2f} %.{below}",
        "",
        f"The block is built with {UNITS} units a junction, and its loops are compensated for that count "
        "(doc/muldiv.rst, Compensation).",
        "",
        f"The HBT term of sigma(Iz)/Iz is {HBT_SIGMA * 100:g} % sqrt(1/N1 + 1/N2 + 1/N3 + 1/N4), because the kit "
        "draws an independent area factor for every instance. The mirror term counts four signal mirrors at the "
        "ratio sigma of mirror_p_1to1 that the row mirror_p_ratio_sigma measured on the extracted cell, "
        f"{MEASURED_MIRROR_SIGMA * 100:.3f} % over 40 samples at tt ({MEASURED_MIRROR_RUN}). The predicted "
        f"{mirror_plan('p').sigma_ratio * 100:.3f} % is listed beside it, and with it the probability at "
        f"{chosen.units} units would be {predicted * 100:.2f} %. The probability is taken from the chi-square "
        f"distribution with {SAMPLES - 1} degrees of freedom. Every unit count that tiles inside the emitter limit "
        f"is listed, and {largest.units} is the largest. The array side counts the dummy ring at a "
        f"{UNIT_PITCH:g} um pitch.",
        "",
        "The Monte Carlo run takes the same time at every unit count, because the benches run on a merged copy "
        "of the extracted netlist in which each junction is one kit instance with m = N. A mismatch sample of the "
        f"mid bench took {MERGED_SAMPLE_SECONDS[16]:g} s with m = 16 and {MERGED_SAMPLE_SECONDS[900]:g} s with "
        f"m = 900 in the same copy, so {SAMPLES} samples take about "
        f"{SAMPLES * max(MERGED_SAMPLE_SECONDS.values()) / 60:.0f} CPU-minutes. The unmerged netlist at 900 units "
        "took 763 s a sample, and no count is simulated that way.",
        "",
        *unit_table(found),
        "",
        "## Emitter and base returns",
        "",
        f"The wiring of the loop's emitter and base returns may take {RETURN_ERROR_SHARE * 100:g} % of the "
        f"{TRANSFER_LIMIT * 100:g} % transfer-error row. The Iz error that its drops cause at full scale (Ix = Iy = "
        f"20 uA, Iu = 10 uA) must therefore stay within {RETURN_ERROR_SHARE * TRANSFER_LIMIT * 100:g} % of full "
        f"scale, a loop "
        f"offset of {_return_offset() * 1e6:.0f} uV at 27 C. make check-returns measures it on the layout.",
        "",
        "## Devices",
        "",
        *device_table(),
        "",
        "## Bias currents",
        "",
        *bias_table(),
        "",
        "## Headroom",
        "",
        f"Each line is judged with {UNITS} units a junction, as built, at every grid point (Ix and Iy in "
        "1, 2, 5, 10, 20 uA) of the corners named in the architecture, and the worst point is shown. "
        "VDD - V(out) lines are judged with VDD at 3.0 V and at the 2.9 V ripple trough. The cascode lines are "
        "judged at all five corners. The two lines of the sink at A keep the architecture's figures for the "
        "servo that sat there before the loops of commit 9b968d0 (V(A) near 0.26 V against a VDS,sat of "
        "0.16 V, so 0.1 V of margin). Y carries the follower's VGS above B, so its line at 3.0 V takes the "
        "0.5 V that the architecture asks at K. The last line, the bias unit PG under GB, "
        "is not in the architecture's table. It is printed because GB comes within 0.3 V of VDD at the cold corner.",
        "",
        *headroom_table(),
        *beyond,
        "",
        "The need of each signal mirror is its output cascode's source drop, set by VC from the replica, "
        "plus the VDS,sat of that cascode.",
        "",
        *mirror_need_table(),
        "",
        "## Collector-emitter voltages",
        "",
        f"Every HBT must keep {VCE_LOW:g} V <= VCE <= {VCE_HIGH:g} V, below the {BREAKDOWN:g} V breakdown. "
        "The first table is at each corner's own VDD. The second is the range over every corner, the four "
        "corners of the grid and VDD at 2.9 V, the corner's own and 3.6 V.",
        "",
        *vce_table(),
        "",
        "## Kit figures",
        "",
        "The MOS form is charge-based EKV, source referred: VT = VT0 + gamma (sqrt(2 phi + VSB) - sqrt(2 phi)) "
        "- DIBL VDS, a slope that falls with VSB, and Ispec a square. VDS,sat is UT (2 sqrt(IC + 1/4) + 3). "
        "A unit's collector current is Is exp(VBE / (n UT)).",
        "",
        *kit_table(),
    ]
    return "\n".join(text) + "\n"
