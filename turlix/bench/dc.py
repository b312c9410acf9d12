import math
import os
import pathlib
import sys

from turlix.bench.wrdata import BenchError, column, read_table

GRID = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
UNIT = 10e-6
FULL_SCALE = 40e-6
MID = (20e-6, 10e-6)
ROOM = 27.0
SUPPLY_RANGE = (3.0, 3.6)
SUPPLY_STEP = 0.05
VCE_SUPPLIES = (3.0, 3.3, 3.6)
HBTS = ("q1", "q2", "q3", "q4", "qr")
# the 1 TOhm rshunt of every node takes a few pA from an input sink
CURRENT_TOLERANCE = 1e-5
VOLTAGE_TOLERANCE = 1e-6


def row_count(table, expected=None):
    count = len(next(iter(table.values())))
    if expected is not None and count != expected:
        raise BenchError(f"{count} rows where {expected} were expected")
    return count


def grid_level(current):
    for level in GRID:
        if abs(current - level) <= CURRENT_TOLERANCE * level:
            return level
    raise BenchError(f"{current:.6g} A is not a grid current")


def check_current(values, expected, name):
    for value in values:
        if abs(value - expected) > CURRENT_TOLERANCE * expected:
            raise BenchError(f"{name} is {value:.6g} A, not {expected:.6g} A")


def check_mid_scale(table):
    check_current(column(table, "i(vmx)"), MID[0], "Ix")
    check_current(column(table, "i(vmy)"), MID[1], "Iy")
    check_current(column(table, "i(vmu)"), UNIT, "Iu")


def micro(current):
    return f"{current * 1e6:.6g} uA"


# figures

def transfer_error(table):
    """Worst |Iz - Ix*Iy/Iu| over the grid in percent of full scale, with (Ix, Iy, Iz) where it occurs."""
    ix, iy, iu, iz = (column(table, name) for name in ("i(vmx)", "i(vmy)", "i(vmu)", "i(vz)"))
    row_count(table, len(GRID) ** 2)
    check_current(iu, UNIT, "Iu")
    points = [(grid_level(x), grid_level(y)) for x, y in zip(ix, iy)]
    if len(set(points)) != len(points):
        raise BenchError("a grid point appears twice, so another is missing")
    worst = None
    for x, y, u, z in zip(ix, iy, iu, iz):
        error = 100 * abs(z - x * y / u) / FULL_SCALE
        if worst is None or error > worst[0]:
            worst = (error, x, y, z)
    return worst


def drift(corner, room, temperature):
    """|Iz(T) - Iz(27 C)| / Iz(27 C) in percent, from one operating point at each temperature."""
    for table, expected in ((corner, temperature), (room, ROOM)):
        row_count(table, 1)
        check_mid_scale(table)
        used = column(table, "v(celsius)")[0]
        if abs(used - expected) > 1e-6:
            raise BenchError(f"an operating point meant for {expected:g} C ran at {used:g} C")
    at_corner, at_room = column(corner, "i(vz)")[0], column(room, "i(vz)")[0]
    if at_room <= 0:
        raise BenchError(f"Iz at {ROOM:g} C is {at_room:.6g} A")
    return 100 * abs(at_corner - at_room) / at_room


def supply_change(table):
    """(max - min) / mean of Iz over the supply sweep in percent, with the supplies of the least and the greatest Iz."""
    check_mid_scale(table)
    supply, iz = column(table, "v(vdd)"), column(table, "i(vz)")
    levels = sorted(supply)
    low, high = SUPPLY_RANGE
    if abs(levels[0] - low) > VOLTAGE_TOLERANCE or abs(levels[-1] - high) > VOLTAGE_TOLERANCE:
        raise BenchError(f"the sweep runs from {levels[0]:.6g} to {levels[-1]:.6g} V, not {low:g} to {high:g} V")
    gap = max((b - a for a, b in zip(levels, levels[1:])), default=high - low)
    if gap > SUPPLY_STEP + VOLTAGE_TOLERANCE:
        raise BenchError(f"a supply step of {gap:.6g} V is coarser than {SUPPLY_STEP:g} V")
    mean = sum(iz) / len(iz)
    if mean <= 0:
        raise BenchError(f"mean Iz is {mean:.6g} A")
    least = min(range(len(iz)), key=iz.__getitem__)
    greatest = max(range(len(iz)), key=iz.__getitem__)
    return 100 * (iz[greatest] - iz[least]) / mean, supply[least], supply[greatest]


def vce_extremes(table):
    """Highest and lowest VCE of any HBT, each as (volts, HBT, VDD, Ix, Iy)."""
    supply, ix, iy = column(table, "v(vdd)"), column(table, "i(vmx)"), column(table, "i(vmy)")
    check_current(column(table, "i(vmu)"), UNIT, "Iu")
    voltages = {hbt: column(table, f"vce_{hbt}") for hbt in HBTS}
    seen = {}
    for row, (vdd, x, y) in enumerate(zip(supply, ix, iy)):
        if not SUPPLY_RANGE[0] - VOLTAGE_TOLERANCE <= vdd <= SUPPLY_RANGE[1] + VOLTAGE_TOLERANCE:
            raise BenchError(f"VDD of {vdd:.6g} V lies outside {SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")
        key = (round(vdd, 6), grid_level(x), grid_level(y))
        if key in seen:
            raise BenchError(f"VDD {vdd:.6g} V, Ix {micro(x)}, Iy {micro(y)} appears twice")
        seen[key] = row
    levels = sorted({vdd for vdd, _, _ in seen})
    for wanted in VCE_SUPPLIES:
        if not any(abs(level - wanted) <= VOLTAGE_TOLERANCE for level in levels):
            raise BenchError(f"no grid was run at VDD {wanted:g} V")
    for level in levels:
        count = sum(1 for vdd, _, _ in seen if vdd == level)
        if count != len(GRID) ** 2:
            raise BenchError(f"{count} grid points at VDD {level:g} V where {len(GRID) ** 2} were expected")
    cases = [(voltages[hbt][row], hbt.upper(), supply[row], ix[row], iy[row]) for row in seen.values() for hbt in HBTS]
    return max(cases, key=lambda case: case[0]), min(cases, key=lambda case: case[0])


def supply_current(table):
    """VDD current in uA at Ix = Iy = 20 uA."""
    row_count(table, 1)
    check_current(column(table, "i(vmx)"), GRID[-1], "Ix")
    check_current(column(table, "i(vmy)"), GRID[-1], "Iy")
    check_current(column(table, "i(vmu)"), UNIT, "Iu")
    current = -column(table, "i(vsup)")[0]
    if current <= 0:
        raise BenchError(f"the supply delivers {current:.6g} A")
    return current * 1e6


def bandwidth(table):
    """-3 dB frequency in Hz of |Iz/Ix| against its value at the first frequency, with that value."""
    frequency, output, drive = (column(table, name) for name in ("frequency", "iz_mag", "ix_mag"))
    if row_count(table) < 2:
        raise BenchError("an ac sweep needs two frequencies or more")
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise BenchError("frequencies are not positive and rising")
    if min(drive) <= 0:
        raise BenchError("the ac drive is zero at some frequency")
    gain = [z / x for z, x in zip(output, drive)]
    if gain[0] <= 0:
        raise BenchError("the low-frequency response is zero")
    bar = gain[0] / math.sqrt(2)
    for k in range(1, len(gain)):
        if gain[k] < bar:
            if gain[k - 1] <= 0:
                raise BenchError("the response touches zero before it falls 3 dB")
            # straight line in decibels against log frequency
            share = math.log(gain[k - 1] / bar) / math.log(gain[k - 1] / gain[k])
            crossing = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
            if crossing < 10 * frequency[0]:
                raise BenchError(f"the response falls 3 dB at {crossing:.4g} Hz, within a decade of the sweep's start")
            return crossing, gain[0]
    raise BenchError(f"the response never falls 3 dB below {gain[0]:.6g} up to {frequency[-1]:.4g} Hz")


# command line

def figure(name, value):
    print(f"{name} = {value:.6g}")


def report(bench, folder, temperature=None):
    folder = pathlib.Path(folder)
    if bench == "transfer":
        error, x, y, z = transfer_error(read_table(folder / "transfer.dat"))
        figure("error_fs_pct", error)
        print(f"worst point: Ix {micro(x)}, Iy {micro(y)}, Iz {micro(z)} against {micro(x * y / UNIT)}")
    elif bench == "drift":
        if temperature is None:
            raise BenchError("the corner temperature is unknown (SIGNOFF_TEMP is not set)")
        corner, room = read_table(folder / "drift_corner.dat"), read_table(folder / "drift_27.dat")
        figure("drift_pct", drift(corner, room, temperature))
        print(f"Iz {micro(column(corner, 'i(vz)')[0])} at {temperature:g} C, {micro(column(room, 'i(vz)')[0])} at {ROOM:g} C")
    elif bench == "supply":
        change, low, high = supply_change(read_table(folder / "supply.dat"))
        figure("change_pct", change)
        print(f"least Iz at VDD {low:.4g} V, greatest at {high:.4g} V")
    elif bench == "vce":
        highest, lowest = vce_extremes(read_table(folder / "vce.dat"))
        figure("vce_max_v", highest[0])
        figure("vce_min_v", lowest[0])
        for label, (_, hbt, vdd, x, y) in (("highest", highest), ("lowest", lowest)):
            print(f"{label} VCE: {hbt} at VDD {vdd:.4g} V, Ix {micro(x)}, Iy {micro(y)}")
    elif bench == "isupply":
        figure("idd_ua", supply_current(read_table(folder / "isupply.dat")))
    elif bench == "ac":
        crossing, gain = bandwidth(read_table(folder / "ac.dat"))
        figure("f3db_mhz", crossing / 1e6)
        print(f"low-frequency |Iz/Ix| {gain:.6g}")
    else:
        raise BenchError(f"unknown bench {bench!r}")


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {text!r}, not a number") from None


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2):
        print("usage: python3 -m turlix.bench.dc BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        report(bench, folder, corner_temperature())
    except BenchError as error:
        print(f"dc {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
