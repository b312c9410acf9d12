import dataclasses

from turlix.sizing.kit import KITS, NOMINAL_CURRENT, Device, mirror_plan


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
