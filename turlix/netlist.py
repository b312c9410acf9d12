import argparse
import pathlib
import sys

from turlix import placement

KIT_HBT = "npn13G2"
KIT_NMOS = "sg13_hv_nmos"
KIT_PMOS = "sg13_hv_pmos"


def hbt_array(name):
    from designs import muldiv

    units = int(name.rsplit("_", 1)[1])
    design = muldiv.design(units)
    plan = placement.common_centroid(design)
    ports = []
    for index, _ in enumerate(design.junctions, start=1):
        ports += [f"C{index}", f"B{index}", f"E{index}"]
    ports.append("VSS")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for site in plan.sites:
        if site.junction is None:
            nets = "VSS VSS VSS"
        else:
            index = site.junction + 1
            nets = f"C{index} B{index} E{index}"
        lines.append(f"X{site.name} {nets} VSS {KIT_HBT} Nx=1")
    lines.append(".ends")
    return lines


def mirror(name):
    from turlix import sizing

    plan = sizing.cell_plan(name)
    rail = plan.rail
    lines = [f".subckt {name} {rail} IN OUT VC"]

    # one instance a drawn PCell, row by row from the left, dummies included
    for row, slots in zip(("mirror", "cascode"), sizing.mirror_rows(plan)):
        for column, slot in enumerate(slots):
            params = " ".join(f"{key}={value}" for key, value in slot.device.params().items())
            nets = f"{slot.drain} {slot.gate} {slot.source} {rail}"
            lines.append(f"X{slot.role}_{row}_{column} {nets} {slot.device.model} {params}")
    lines.append(".ends")
    return lines


MULDIV_PORTS = "VDD VSS IX IY IU IZ"


def muldiv(name, units=16):
    from designs import muldiv as loop
    from turlix import sizing

    design = loop.design(units)
    plan = placement.common_centroid(design)
    lines = [f".subckt {name} {MULDIV_PORTS}"]

    # loop array, one instance a unit emitter, dummies tied to the substrate
    for site in plan.sites:
        if site.junction is None:
            nets = "VSS VSS VSS"
        else:
            junction = design.junctions[site.junction]
            nets = f"{junction.collector} {junction.base} {junction.emitter}"
        lines.append(f"X{site.name} {nets} VSS {KIT_HBT} Nx=1")

    for role, pin, out, _ in sizing.SIGNAL_MIRRORS:
        lines.append(f"X{role} VDD {pin} {out} VC mirror_p_1to1")

    for group in sizing.muldiv_groups():
        for index in range(1, group.count + 1):
            lines.append(f"X{group.name}_{index} {' '.join(group.nets)} {group.model} {group.params}")
    lines.append(".ends")
    return lines + [""] + mirror("mirror_p_1to1")


WRITERS = {"hbt_array": hbt_array, "mirror_p": mirror, "mirror_n": mirror, "muldiv": muldiv}


def cell_lines(name):
    if name in WRITERS:
        return WRITERS[name](name)
    for prefix, writer in WRITERS.items():
        if name.startswith(prefix + "_"):
            return writer(name)
    raise ValueError(f"unknown cell {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the SPICE view of a cell")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    lines = cell_lines(args.cell)
    text = f"* {args.cell}, written by turlix.netlist\n" + "\n".join(lines) + "\n"
    path = pathlib.Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
