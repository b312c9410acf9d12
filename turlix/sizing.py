import argparse
import dataclasses
import math
import pathlib
import sys

THERMAL_VOLTAGE = 0.025852  # kT/q at 27 C
GRID = 0.005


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


def _up(value, step):
    return math.ceil(value / step - 1e-9) * step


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


@dataclasses.dataclass(frozen=True)
class Slot:
    """One drawn PCell instance of a mirror row, left to right."""
    role: str       # M1 to M4, or D for a dummy
    device: Device
    drain: str
    gate: str
    source: str


def mirror_rows(plan):
    """The two rows of a mirror cell, mirror pair first, each with a dummy at both ends.

    In the pattern, A stands for the input side (M1, M3) and B for the output side (M2, M4).
    A dummy has drain, gate and source on the rail.
    """
    rail = plan.rail
    roles = {
        "mirror": {"A": ("M1", "D1", "IN", rail), "B": ("M2", "D2", "IN", rail)},
        "cascode": {"A": ("M3", "IN", "VC", "D1"), "B": ("M4", "OUT", "VC", "D2")},
    }
    rows = []
    for name, device, pattern in (("mirror", plan.mirror, plan.pattern), ("cascode", plan.cascode, plan.cascode_pattern)):
        dummy = Slot("D", device, rail, rail, rail)
        slots = [dummy]
        for letter in pattern:
            role, drain, gate, source = roles[name][letter]
            slots.append(Slot(role, device, drain, gate, source))
        slots.append(dummy)
        rows.append(slots)
    return rows


def cell_plan(name):
    """The plan of a mirror cell named mirror_<kind>_1to1."""
    parts = name.split("_")
    if len(parts) != 3 or parts[0] != "mirror" or parts[1] not in KITS or parts[2] != "1to1":
        raise ValueError(f"no mirror plan for cell {name!r}; only mirror_p_1to1 and mirror_n_1to1 are sized")
    return mirror_plan(parts[1], NOMINAL_CURRENT)


def mirror_table(plans):
    lines = [
        "| cell | device | W (um) | L (um) | fingers x width (um) | gate area (um2) | IC | gm/ID (1/V) | overdrive (V) | VDS,sat (V) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, plan in plans:
        for role, device in (("M1, M2", plan.mirror), ("M3, M4", plan.cascode)):
            lines.append(
                f"| {name} | {role} | {device.width:g} | {device.length:g} | {device.fingers} x {device.finger_width:g}"
                f" | {device.gate_area:.0f} | {device.inversion:.2f} | {device.gm_id:.1f} | {device.overdrive:.3f}"
                f" | {device.saturation_voltage:.3f} |")
    lines += ["", "| cell | current (uA) | ratio sigma, predicted (%) | goal (%) | output headroom (V) | placement |",
              "|---|---|---|---|---|---|"]
    for name, plan in plans:
        lines.append(
            f"| {name} | {plan.current * 1e6:g} | {plan.sigma_ratio * 100:.3f} | {plan.sigma_target * 100:g}"
            f" | {plan.headroom:.2f} | {plan.pattern} over {plan.cascode_pattern} |")
    return lines


def report():
    plans = [(name, cell_plan(name)) for name in ("mirror_p_1to1", "mirror_n_1to1")]
    text = [
        "# Sizing",
        "",
        "## Mirrors",
        "",
        "Each mirror is a low-voltage cascode. M1 and M2 are the mirror pair, M3 and M4 their cascodes. "
        "Inversion level, gm/ID, overdrive and VDS,sat come from an EKV fit to the kit's models at tt and 27 C. "
        "The ratio sigma counts the kit's VT, mobility, length and width mismatch of M1 and M2, "
        "each applied to every instance.",
        "",
        *mirror_table(plans),
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the sizing table")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    path = pathlib.Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report())


if __name__ == "__main__":
    sys.exit(main())
