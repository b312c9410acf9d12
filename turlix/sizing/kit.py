import dataclasses
import math

from turlix import devices

THERMAL_VOLTAGE = 0.025852  # kT/q at 27 C


# hv MOS and mirror plans

@dataclasses.dataclass(frozen=True)
class MosKit:
    model: str
    pcell: str
    a_vt: float             # V um, applied by the kit to every instance on its own
    a_beta: float           # um, relative sigma of the mobility factor times sqrt(area)
    sigma_length: float     # um, each instance
    sigma_width: float      # um, each instance
    slope: float            # EKV n, fitted at 20 uA, L of 2 to 8 um, tt, 27 C
    specific_current: float  # A, EKV 2 n mu Cox UT^2 for W/L = 1


KITS = {
    "p": MosKit("sg13_hv_pmos", "pmosHV", 4.5e-3, 4.0e-3, 3e-3, 3e-3, 1.38, 78.4e-9),
    "n": MosKit("sg13_hv_nmos", "nmosHV", 7.0e-3, 5.0e-3, 3e-3, 3e-3, 1.42, 273e-9),
}


@dataclasses.dataclass(frozen=True)
class Goal:
    sigma: float
    gm_id: float
    instances: int
    fingers_per_instance: int
    cascode_length: float
    cascode_instances: int
    least_length: float


# The NMOS mirror only biases followers and sinks, so its sigma goal is loose. Its
# mirror pair is made 8 um long all the same, because the hv NMOS output resistance
# is low: sized by sigma alone (5.3 um) the cascoded output read 12.9 MOhm at tt,
# which leaves no margin over the 10 MOhm row at the hot corners.
GOALS = {
    "p": Goal(sigma=0.0015, gm_id=9.0, instances=4, fingers_per_instance=2, cascode_length=1.0,
              cascode_instances=2, least_length=0.0),
    "n": Goal(sigma=0.005, gm_id=9.0, instances=2, fingers_per_instance=2, cascode_length=1.0,
              cascode_instances=2, least_length=8.0),
}

NOMINAL_CURRENT = 20e-6
PATTERNS = {4: "ABBABAAB", 2: "ABBA", 1: "AB"}


def inversion_for(kind, gm_id):
    """Inversion coefficient at which an EKV device reaches gm_id (1/V)."""
    kit = KITS[kind]
    ceiling = 1 / (kit.slope * THERMAL_VOLTAGE)
    if not 0 < gm_id < ceiling:
        raise ValueError(f"gm/ID of {gm_id} /V is out of reach for {kit.model} (at most {ceiling:.1f} /V)")
    root = 2 / (kit.slope * THERMAL_VOLTAGE * gm_id) - 1
    return (root * root - 1) / 4


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    current: float
    length: float
    finger_width: float
    fingers_per_instance: int
    instances: int

    @property
    def kit(self):
        return KITS[self.kind]

    @property
    def model(self):
        return self.kit.model

    @property
    def pcell(self):
        return self.kit.pcell

    @property
    def instance_width(self):
        return self.finger_width * self.fingers_per_instance

    @property
    def width(self):
        return self.instance_width * self.instances

    @property
    def fingers(self):
        return self.fingers_per_instance * self.instances

    @property
    def gate_area(self):
        return self.width * self.length

    @property
    def inversion(self):
        return self.current / (self.kit.specific_current * self.width / self.length)

    @property
    def gm_id(self):
        return 2 / (self.kit.slope * THERMAL_VOLTAGE * (1 + math.sqrt(1 + 4 * self.inversion)))

    @property
    def overdrive(self):
        """VGS - VT from the EKV charge equation."""
        charge = (math.sqrt(1 + 4 * self.inversion) - 1) / 2
        return self.kit.slope * THERMAL_VOLTAGE * (2 * charge + math.log(charge))

    @property
    def saturation_voltage(self):
        return THERMAL_VOLTAGE * (2 * math.sqrt(self.inversion + 0.25) + 3)

    @property
    def sigma_vt(self):
        """VT sigma of the device as a whole (V)."""
        return self.kit.a_vt / math.sqrt(self.gate_area)

    @property
    def sigma_current(self):
        """Relative drain current sigma of the device as a whole, at fixed VGS."""
        kit = self.kit
        terms = (self.gm_id * self.sigma_vt) ** 2 + kit.a_beta ** 2 / self.gate_area
        terms += ((kit.sigma_length / self.length) ** 2 + (kit.sigma_width / self.instance_width) ** 2) / self.instances
        return math.sqrt(terms)

    def params(self):
        """PCell and model parameters of one instance, as strings in um."""
        return {"w": f"{self.instance_width:g}u", "l": f"{self.length:g}u", "ng": str(self.fingers_per_instance)}


@dataclasses.dataclass(frozen=True)
class MirrorPlan:
    kind: str
    current: float
    sigma_target: float
    mirror: Device
    cascode: Device
    pattern: str
    cascode_pattern: str

    @property
    def sigma_ratio(self):
        """Predicted relative sigma of the output to input current ratio."""
        return math.sqrt(2) * self.mirror.sigma_current

    @property
    def rail(self):
        """The sources' supply: VDD for the PMOS mirror, VSS for the NMOS."""
        return "VDD" if self.kind == "p" else "VSS"

    @property
    def headroom(self):
        """Least rail to output voltage at which both output devices saturate (V)."""
        return self.mirror.saturation_voltage + self.cascode.saturation_voltage


def _near(value, step):
    return max(step, round(value / step) * step)


def mirror_plan(kind, current=NOMINAL_CURRENT, sigma=None, gm_id=None):
    if kind not in KITS:
        raise ValueError(f"mirror kind must be 'p' or 'n', not {kind!r}")
    if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
        raise ValueError(f"mirror current must be a positive number of amperes, not {current!r}")
    goal = GOALS[kind]
    sigma = goal.sigma if sigma is None else sigma
    gm_id = goal.gm_id if gm_id is None else gm_id
    if not isinstance(sigma, (int, float)) or not 0 < sigma < 1:
        raise ValueError(f"ratio sigma must lie between 0 and 1, not {sigma!r}")
    kit = KITS[kind]

    # area from Pelgrom, aspect from the inversion level
    inversion = inversion_for(kind, gm_id)
    aspect = current / (kit.specific_current * inversion)
    area = 2 * ((gm_id * kit.a_vt) ** 2 + kit.a_beta ** 2) / sigma ** 2
    fingers = goal.instances * goal.fingers_per_instance
    length = max(_near(math.sqrt(area / aspect), 0.1), goal.least_length)
    finger_width = _near(aspect * length / fingers, 0.5)

    def device(length):
        return Device(kind, current, round(length, 3), finger_width, goal.fingers_per_instance, goal.instances)

    # lengthen until the rounded sizes meet the goal with the length and width terms in
    mirror = device(length)
    while math.sqrt(2) * mirror.sigma_current > sigma:
        length += 0.1
        mirror = device(length)

    cascode = Device(kind, current, goal.cascode_length, finger_width, goal.fingers_per_instance, goal.cascode_instances)
    return MirrorPlan(kind, current, sigma, mirror, cascode, PATTERNS[goal.instances], PATTERNS[goal.cascode_instances])


# npn13G2

HBT_SIGMA = 0.10            # kit's area factor of every npn13G2 instance
EMITTER_LIMIT = 4000        # npn13G2.bR, dummies count


# corners and fitted figures

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str
    vdd: float
    temperature: float


CORNERS = tuple(Corner(*row) for row in (
    ("tt", "tt", "typ", 3.3, 27),
    ("ss_wcs_cold", "ss", "wcs", 3.0, -40),
    ("ss_wcs_hot", "ss", "wcs", 3.0, 125),
    ("ff_bcs_cold", "ff", "bcs", 3.6, -40),
    ("ff_bcs_hot", "ff", "bcs", 3.6, 125),
))


def corner(name):
    for known in CORNERS:
        if known.name == name:
            return known
    raise ValueError(f"unknown corner {name!r}; corners are {', '.join(c.name for c in CORNERS)}")


def fitted_figures():
    try:
        from turlix import kit_figures
    except ImportError:
        raise RuntimeError("turlix/kit_figures.py is missing; write it with python3 -m turlix.fit_kit "
                           "-o turlix/kit_figures.py") from None
    return kit_figures


@dataclasses.dataclass(frozen=True)
class Part:
    """Devices in parallel at one corner: a group, or one side of a signal mirror."""
    figures: devices.MosFigures
    squares: float
    thermal: float

    def gate(self, current, body, drain):
        return devices.gate_voltage(self.figures, self.squares, self.thermal, current, body, drain)

    def current(self, gate, body, drain):
        return devices.drain_current(self.figures, self.squares, self.thermal, gate, body, drain)

    def saturation(self, current, body):
        return devices.saturation_voltage(self.figures, self.squares, self.thermal, current, body)

    def diode(self, current, body):
        voltage = 1.0
        for _ in range(8):
            voltage = self.gate(current, body, voltage)
        return voltage


def part(model, params, count, where):
    key = (model, devices.gate_length(params), where.mos, where.temperature)
    figures = fitted_figures().MOS.get(key)
    if figures is None:
        raise ValueError(f"no kit figures for {model} at L = {key[1]:g} um, {where.mos}, {where.temperature} C; "
                         "rerun python3 -m turlix.fit_kit -o turlix/kit_figures.py")
    thermal = devices.thermal_voltage(where.temperature)
    return Part(devices.MosFigures(*figures), devices.squares(params) * count, thermal)
