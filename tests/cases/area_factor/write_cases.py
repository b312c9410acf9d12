"""Writes the area-factor cases beside this script, as netlists in the form of the kit
deck's flat extraction with one npn13G2 device a unit: python3 write_cases.py"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
ARRAY = {"Q1": "C1 B1 E1", "Q2": "C2 B2 E2", "Q3": "C3 B3 E3", "Q4": "C4 B4 E4"}
MULDIV = {"Q1": "KC A VSS", "Q2": "YC B A", "Q3": "ZC B C", "Q4": "UC C VSS"}


def device(number, nets, nx=1, m=1):
    return [f"* device instance ${number} r0 *1 {number * 7.1:.2f},4.67 npn13G2",
            f"Q${number} {nets} VSS npn13G2 we=70n le=900n Nx={nx} m={m}"]


def netlist(cell, units, extra=(), change=None):
    """units: junction name to its list of (Nx, m); change edits the device lines."""
    lines = [f"* Extracted by KLayout with SG13G2 LVS runset (case written by {HERE.name}/write_cases.py)",
             "", f"* cell {cell}", f".SUBCKT {cell}"]
    number = 1
    nets = ARRAY if cell.startswith("hbt_array") else MULDIV
    for name, entries in units.items():
        for nx, m in entries:
            lines += device(number, nets[name], nx, m)
            number += 1
    for nets_text in extra:
        lines += device(number, nets_text)
        number += 1
    if change:
        lines = change(lines)
    return "\n".join(lines + [".ENDS " + cell, ""])


def sixteen(**override):
    units = {name: [(1, 1)] * 16 for name in ARRAY}
    units.update(override)
    return units


def nx2(name):
    return [(2, 1)] + [(1, 1)] * 15


CASES = {
    # 64 units, 16 a junction: lambda = 1
    "array": ("hbt_array_16", netlist("hbt_array_16", sixteen())),
    # one clockwise unit with two emitters: lambda = 17/16; the counter-clockwise one: 16/17
    "nx2_clockwise": ("hbt_array_16", netlist("hbt_array_16", sixteen(Q1=nx2("Q1")))),
    "nx2_counter": ("hbt_array_16", netlist("hbt_array_16", sixteen(Q3=nx2("Q3")))),
    # one unit of Q4 missing: lambda = 16/15
    "missing_unit": ("hbt_array_16", netlist("hbt_array_16", sixteen(Q4=[(1, 1)] * 15))),
    # every unit of Q2 missing
    "no_junction": ("hbt_array_16", netlist("hbt_array_16", {k: v for k, v in sixteen().items() if k != "Q2"})),
    # a seventeenth Q1 unit whose emitter is on a net of no junction
    "unknown_net": ("hbt_array_16", netlist("hbt_array_16", sixteen(), extra=["C1 B1 \\$99"])),
    # the deck merged each junction into one device of m = 16
    "merged": ("hbt_array_16", netlist("hbt_array_16", {name: [(1, 16)] for name in ARRAY})),
    # muldiv with its replica diode outside the loop, and without it
    "muldiv": ("muldiv", netlist("muldiv", sixteen(), extra=["RD RD VSS"])),
    "muldiv_no_replica": ("muldiv", netlist("muldiv", sixteen())),
    # one Q1 unit with an emitter twice as long as the unit's
    "long_emitter": ("hbt_array_16", netlist("hbt_array_16", sixteen(),
                                             change=lambda lines: lines[:5] + [lines[5].replace("le=900n", "le=1.8u")]
                                             + lines[6:])),
    # a device line cut short
    "garbled": ("hbt_array_16", netlist("hbt_array_16", sixteen(),
                                        change=lambda lines: lines[:-1] + [lines[-1].split(" VSS")[0]])),
    # a subcircuit call: not the flat extraction
    "not_flat": ("hbt_array_16", netlist("hbt_array_16", sixteen(),
                                         change=lambda lines: lines + ["X1 C1 B1 E1 VSS unit"])),
}


def main():
    for name, (_, text) in CASES.items():
        (HERE / f"{name}.cir").write_text(text)


if __name__ == "__main__":
    main()
