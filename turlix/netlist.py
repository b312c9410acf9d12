import argparse
import pathlib
import sys

from turlix import devices, placement
from turlix.sizing.mirror import cell_plan, mirror_rows
from turlix.sizing.muldiv import SIGNAL_MIRRORS, UNITS, muldiv_groups

KIT_HBT = "npn13G2"
KIT_NMOS = "sg13_hv_nmos"
KIT_PMOS = "sg13_hv_pmos"


def junction_nets(design):
    """Each junction's collector, base and emitter net, as the loop description names them."""
    return {junction.name: (junction.collector, junction.base, junction.emitter)
            for junction in design.junctions}


def hbt_array_nets(design):
    """Each junction's collector, base and emitter port of an hbt_array cell: C1 B1 E1 for the first."""
    return {junction.name: (f"C{index}", f"B{index}", f"E{index}")
            for index, junction in enumerate(design.junctions, start=1)}


def hbt_array(name):
    from designs import muldiv

    units = int(name.rsplit("_", 1)[1])
    design = muldiv.design(units)
    return hbt_array_lines(name, design, placement.common_centroid(design))


def hbt_array_lines(name, design, plan):
    """An hbt_array cell of any placement of the design: one instance a site, dummies on VSS."""
    nets = hbt_array_nets(design)
    ports = [net for junction in design.junctions for net in nets[junction.name]] + ["VSS"]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for site in plan.sites:
        if site.junction is None:
            terminals = "VSS VSS VSS"
        else:
            terminals = " ".join(nets[design.junctions[site.junction].name])
        lines.append(f"X{site.name} {terminals} VSS {KIT_HBT} Nx=1")
    lines.append(".ends")
    return lines


def mirror(name):
    plan = cell_plan(name)
    rail = plan.rail
    lines = [f".subckt {name} {rail} IN OUT VC"]

    # one instance a drawn PCell, row by row from the left, dummies included
    for row, slots in zip(("mirror", "cascode"), mirror_rows(plan)):
        for column, slot in enumerate(slots):
            params = " ".join(f"{key}={value}" for key, value in slot.device.params().items())
            nets = f"{slot.drain} {slot.gate} {slot.source} {rail}"
            lines.append(f"X{slot.role}_{row}_{column} {nets} {slot.device.model} {params}")
    lines.append(".ends")
    return lines


MULDIV_PORTS = "VDD VSS IX IY IU IZ"

# the shipped block and the gradient test's reference, which differ only in the array's placement
MULDIV_PLACEMENTS = {"muldiv": placement.common_centroid, "muldiv_row_major": placement.row_major}


def muldiv_placement(name):
    if name not in MULDIV_PLACEMENTS:
        raise ValueError(f"no placement for cell {name}; known: {', '.join(MULDIV_PLACEMENTS)}")
    return MULDIV_PLACEMENTS[name]


def muldiv(name, units=UNITS):
    from designs import muldiv as loop

    design = loop.design(units)
    plan = muldiv_placement(name)(design)
    nets = junction_nets(design)
    lines = [f".subckt {name} {MULDIV_PORTS}"]

    # loop array, one instance a unit emitter, dummies tied to the substrate
    for site in plan.sites:
        if site.junction is None:
            terminals = "VSS VSS VSS"
        else:
            terminals = " ".join(nets[design.junctions[site.junction].name])
        lines.append(f"X{site.name} {terminals} VSS {KIT_HBT} Nx=1")

    for role, pin, out, _ in SIGNAL_MIRRORS:
        lines.append(f"X{role} VDD {pin} {out} VC mirror_p_1to1")

    for group in muldiv_groups():
        for index in range(1, group.count + 1):
            lines.append(f"X{group.name}_{index} {' '.join(group.nets)} {group.model} {group.params}")
    lines.append(".ends")
    return lines + [""] + mirror("mirror_p_1to1")


WRITERS = {"hbt_array": hbt_array, "mirror_p": mirror, "mirror_n": mirror, "muldiv": muldiv}


def loop_nets(cell):
    """The loop description of a cell with HBTs, and each junction's (collector, base,
    emitter) nets in that cell."""
    from designs import muldiv as loop

    if cell in MULDIV_PLACEMENTS:
        design = loop.design(UNITS)
        return design, junction_nets(design)
    if cell.startswith("hbt_array_"):
        design = loop.design(int(cell.rsplit("_", 1)[1]))
        return design, hbt_array_nets(design)
    raise ValueError(f"cell {cell} has no translinear loop")


def outside_hbts(cell):
    """(collector, base, emitter) nets of the cell's npn13G2 devices that are no loop
    junction's and not fully shorted dummies, with their unit emitters: the replicas."""
    _, junctions = loop_nets(cell)
    loop = set(junctions.values())
    found = {}
    for line in cell_lines(cell):
        if not line.startswith("X"):
            continue
        _, nets, model, params = _split(line)
        terminals = tuple(nets[:3])
        if model != KIT_HBT or len(set(nets)) == 1 or terminals in loop:
            continue
        found[terminals] = found.get(terminals, 0) + _count(params.get("Nx", "1"), line)
    return found


def cell_lines(name):
    if name in WRITERS:
        return WRITERS[name](name)
    for prefix, writer in WRITERS.items():
        if name.startswith(prefix + "_"):
            return writer(name)
    raise ValueError(f"unknown cell {name}")


def _split(line):
    """Name, nets, model and parameters of an X line of the simulation view."""
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise ValueError(f"not an instance line: {line!r}")
    return positional[0][1:], positional[1:-1], positional[-1], params


def _count(value, line):
    try:
        count = int(value)
    except ValueError:
        raise ValueError(f"{value!r} is not a whole count in {line!r}") from None
    if count < 1:
        raise ValueError(f"count {count} is not positive in {line!r}")
    return count


def lvs_lines(lines):
    """The view that the kit's KLayout deck compares with the layout.

    The deck's reader takes devices, not calls of kit models, and its extraction
    without simplification gives one device a MOS finger and leaves out devices with
    every terminal on one net, so the view does the same. Calls of the cell's own
    subcircuits stay.
    """
    own = {line.split()[1] for line in lines if line.lower().startswith(".subckt")}
    out = []
    for line in lines:
        if not line.startswith("X"):
            out.append(line)
            continue
        name, nets, model, params = _split(line)
        if model in own:
            out.append(line)
            continue
        if len(set(nets)) == 1:
            continue
        if model in devices.MOS_MODELS.values():
            fingers = _count(params.get("ng", "1"), line)
            width = float(params["w"].rstrip("u")) / fingers
            for finger in range(1, fingers + 1):
                out.append(f"M{name}_{finger} {' '.join(nets)} {model} W={width:g}u L={params['l']}")
        elif model == KIT_HBT:
            emitters = _count(params.get("Nx", "1"), line)
            out.append(f"Q{name} {' '.join(nets)} {model} we={devices.HBT_WE} le={devices.HBT_LE} Nx={emitters}")
        elif model == "rhigh":
            out.append(f"R{name} {' '.join(nets)} {model} w={params['w']} l={params['l']}")
        elif model == "cap_cmim":
            out.append(f"C{name} {' '.join(nets)} {model} w={params['w']} l={params['l']}")
        else:
            raise ValueError(f"no LVS form for model {model!r} in {line!r}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the SPICE view of a cell")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--lvs", action="store_true",
                        help="write the view that the kit's KLayout deck compares, in place of the simulation view")
    args = parser.parse_args(argv)
    lines = cell_lines(args.cell)
    view = "simulation view"
    if args.lvs:
        lines = lvs_lines(lines)
        view = "LVS view for the kit's KLayout deck"
    text = f"* {args.cell}, {view}, written by turlix.netlist\n" + "\n".join(lines) + "\n"
    path = pathlib.Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
