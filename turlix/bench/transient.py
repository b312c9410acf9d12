import bisect
import os
import pathlib
import sys

from turlix.bench.wrdata import BenchError, column, read_table

PERIODS = 10
RIPPLE_SWING = 0.2
RIPPLE_PERIOD = 20e-9
RIPPLE_TOLERANCE = 0.02
CENTRE_TOLERANCE = 1e-3
STARTUP_POINTS = ((1, 1), (1, 20), (20, 1), (20, 20))
STEP_PAIRS = ((1, 1), (20, 20), (20, 1))
STEP_INPUTS = ("x", "y", "u")
STEP_SCALE = "v-sweep"        # the reference sweep's scale, vcase: 1 steps Ix, 2 Iy and 3 Iu
STEP_LEAD = 1e-6              # a case's window starts this long before its step up and ends as long before its step back
STEP_LEVEL = 0.5              # a step signal is 0 or 1
LOOP_NODES = (("k", "kc"), ("y", "yc"), ("u", "uc"))
RAIL_MARGIN = 0.1
SUPPLY_TOLERANCE = 1e-3
LEAST_STEP = 0.01
RING_BAND = 0.02
RING_HYSTERESIS = 0.005


def single_row(table, name):
    values = column(table, name)
    if len(values) != 1:
        raise BenchError(f"an operating point has {len(values)} rows")
    return values[0]


def waveform(table, name):
    time, values = column(table, "time"), column(table, name)
    if len(time) < 2:
        raise BenchError(f"a waveform needs two points or more, and this one has {len(time)}")
    if any(b < a for a, b in zip(time, time[1:])):
        raise BenchError("time runs backwards in a waveform")
    if time[-1] <= time[0]:
        raise BenchError("a waveform spans no time")
    return time, values


def micro(current):
    return f"{current * 1e6:.6g} uA"


# whole periods

def rising_edges(time, signal):
    """Times at which the signal rises through the middle of its range, interpolated linearly."""
    level = (max(signal) + min(signal)) / 2
    edges = []
    for k in range(len(signal) - 1):
        low, high = signal[k], signal[k + 1]
        if low < level <= high:
            edges.append(time[k] + (level - low) / (high - low) * (time[k + 1] - time[k]))
    return edges


def value_at(time, values, at):
    k = bisect.bisect_right(time, at)
    if k == 0:
        return values[0]
    if k == len(time):
        return values[-1]
    span = time[k] - time[k - 1]
    if span == 0:
        return values[k]
    return values[k - 1] + (at - time[k - 1]) / span * (values[k] - values[k - 1])


def average(time, values, start, stop):
    """Time average of a piecewise linear waveform from start to stop."""
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    points = [(start, value_at(time, values, start))]
    points += [(time[k], values[k]) for k in range(first, last)]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def whole_period_mean(time, values, supply, periods=PERIODS):
    """Mean of values from the first rising edge of the supply over exactly periods periods, with the window."""
    edges = rising_edges(time, supply)
    if not edges:
        raise BenchError("the supply has no rising edge to align to")
    if len(edges) < periods + 1:
        raise BenchError(f"the waveform is too short: {len(edges)} rising edges where {periods} whole periods need {periods + 1}")
    start, stop = edges[0], edges[periods]
    return average(time, values, start, stop), start, stop


# figures

def ripple_shift(quiet_table, ripple_table):
    """|mean Iz - quiet Iz| / quiet Iz in percent, over whole supply periods, with the mean and its window."""
    quiet = single_row(quiet_table, "i(vz)")
    centre = single_row(quiet_table, "v(vdd)")
    if quiet <= 0:
        raise BenchError(f"quiet Iz is {quiet:.6g} A")
    time, iz = waveform(ripple_table, "i(vz)")
    _, supply = waveform(ripple_table, "v(vdd)")
    mean, start, stop = whole_period_mean(time, iz, supply)

    # the wave must be the one the row names
    inside = [v for t, v in zip(time, supply) if start <= t <= stop]
    swing = max(inside) - min(inside)
    if abs(swing - RIPPLE_SWING) > RIPPLE_TOLERANCE * RIPPLE_SWING:
        raise BenchError(f"the supply swings {swing:.4g} V, not {RIPPLE_SWING:g} V")
    period = (stop - start) / PERIODS
    if abs(period - RIPPLE_PERIOD) > RIPPLE_TOLERANCE * RIPPLE_PERIOD:
        raise BenchError(f"the supply period is {period:.4g} s, not {RIPPLE_PERIOD:g} s")
    middle = average(time, supply, start, stop)
    if abs(middle - centre) > CENTRE_TOLERANCE:
        raise BenchError(f"the ripple is centred on {middle:.4f} V, not on the quiet supply of {centre:.4f} V")

    return 100 * abs(mean - quiet) / quiet, mean, quiet, start, stop


def loop_faults(row, where):
    """Messages for each loop node K, Y, U pinned within RAIL_MARGIN of VDD or of its cascode source."""
    faults = []
    vdd = row["v(vdd)"]
    for node, source in LOOP_NODES:
        voltage, below = row[f"v(xdut.{node})"], row[f"v(xdut.{source})"]
        if vdd - voltage < RAIL_MARGIN:
            faults.append(f"{where}: V({node.upper()}) is {voltage:.3f} V, {vdd - voltage:.3f} V below VDD, so its loop is off")
        elif voltage - below < RAIL_MARGIN:
            faults.append(f"{where}: V({node.upper()}) is {voltage:.3f} V, {voltage - below:.3f} V above its cascode source, so its loop is off")
    return faults


def loop_row(table, index):
    names = ["v(vdd)"] + [f"v(xdut.{name})" for pair in LOOP_NODES for name in pair]
    return {name: column(table, name)[index] for name in names}


def startup_error(op_table, ramp_table, label="startup"):
    """|Iz(end) - Iz(op)| / Iz(op) in percent, with Iz at the end and from the op; a latched loop raises."""
    reference = single_row(op_table, "i(vz)")
    if reference <= 0:
        raise BenchError(f"{label}: Iz from the op is {reference:.6g} A")
    time, iz = waveform(ramp_table, "i(vz)")
    _, supply = waveform(ramp_table, "v(vdd)")
    target = single_row(op_table, "v(vdd)")
    if abs(supply[-1] - target) > SUPPLY_TOLERANCE:
        raise BenchError(f"{label}: the supply ends at {supply[-1]:.4f} V, not at {target:.4f} V")
    faults = loop_faults(loop_row(op_table, 0), f"{label}, op") + loop_faults(loop_row(ramp_table, -1), f"{label}, end of the ramp")
    if faults:
        raise BenchError("; ".join(faults))
    return 100 * abs(iz[-1] - reference) / reference, iz[-1], reference


def turning_points(values, hysteresis):
    """Indices of the maxima and minima that the waveform leaves by more than the hysteresis."""
    points = []
    trend = 0
    extreme, at = values[0], 0
    for k, value in enumerate(values):
        if trend == 0:
            if abs(value - values[0]) > hysteresis:
                trend = 1 if value > values[0] else -1
                extreme, at = value, k
        elif trend * (value - extreme) >= 0:
            extreme, at = value, k
        elif abs(value - extreme) > hysteresis:
            points.append(at)
            trend = -trend
            extreme, at = value, k
    return points


def step_response(values, final):
    """Overshoot in percent of the step, extrema outside the ring band, and final error in percent of the op value."""
    if final <= 0:
        raise BenchError(f"Iz from the op is {final:.6g} A")
    step = final - values[0]
    if abs(step) < LEAST_STEP * final:
        raise BenchError(f"Iz moves {100 * step / final:.3g} % from the start to the op, which is no step")
    direction = 1 if step > 0 else -1
    overshoot = max(0.0, max(direction * (value - final) for value in values)) / abs(step) * 100

    # feedthrough at the input edge and a preshoot are no ringing, so only extrema after the
    # response first reaches the band count (a coarse step may jump across the band)
    band = RING_BAND * abs(step)
    entry = next((k for k, value in enumerate(values) if direction * (value - final) >= -band), len(values))
    points = turning_points(values, RING_HYSTERESIS * abs(step))
    extrema = sum(1 for k in points if k > entry and abs(values[k] - final) > band)
    return overshoot, extrema, 100 * abs(values[-1] - final) / final


def worst(cases, index):
    """The case whose figure at index is greatest; the first of equals."""
    return max(cases, key=lambda case: case[1][index])


# command line

def figure(name, value):
    print(f"{name} = {value:.6g}")


def report_ripple(folder):
    shift, mean, quiet, start, stop = ripple_shift(read_table(folder / "ripple_op.dat"), read_table(folder / "ripple.dat"))
    figure("shift_pct", shift)
    print(f"mean Iz {micro(mean)} from {start * 1e9:.4g} to {stop * 1e9:.4g} ns, quiet Iz {micro(quiet)}")


def report_startup(folder):
    cases = []
    for x, y in STARTUP_POINTS:
        name = f"startup_{x}_{y}"
        result = startup_error(read_table(folder / f"{name}_op.dat"), read_table(folder / f"{name}.dat"), name)
        cases.append(((x, y), result))
    (x, y), (error, end, reference) = worst(cases, 0)
    figure("error_pct", error)
    print(f"worst point: Ix {x} uA, Iy {y} uA, Iz {micro(end)} at the end against {micro(reference)} from the op")


def crossings(time, signal, level=STEP_LEVEL):
    """Times at which the signal rises through the level and at which it falls through it."""
    rises, falls = [], []
    for k in range(len(signal) - 1):
        low, high = signal[k], signal[k + 1]
        if (low < level <= high) or (high < level <= low):
            at = time[k] + (level - low) / (high - low) * (time[k + 1] - time[k])
            (rises if high > low else falls).append(at)
    return rises, falls


def step_window(time, signal, label):
    """From STEP_LEAD before the one step up of a step signal to STEP_LEAD before its one step back."""
    if not all(-1e-9 <= value <= 1 + 1e-9 for value in signal):
        raise BenchError(f"{label}: the step signal leaves 0 to 1")
    rises, falls = crossings(time, signal)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise BenchError(f"{label}: the step signal rises {len(rises)} and falls {len(falls)} times, "
                         "where one step up and then one back are written")
    start, stop = rises[0] - STEP_LEAD, falls[0] - STEP_LEAD
    if start < time[0]:
        raise BenchError(f"{label}: the step comes {(rises[0] - time[0]) * 1e6:.3g} us after the start, "
                         f"not {STEP_LEAD * 1e6:g} us or more")
    return start, stop


def step_references(table, label):
    """Iz of the reference sweep with Ix, Iy and Iu stepped, in the order of STEP_INPUTS."""
    scale, iz = column(table, STEP_SCALE), column(table, "i(vz)")
    if [round(value, 9) for value in scale] != [float(k) for k in range(1, len(STEP_INPUTS) + 1)]:
        raise BenchError(f"{label}: the reference sweep runs over {scale}, not 1 to {len(STEP_INPUTS)}")
    return dict(zip(STEP_INPUTS, iz))


def settling_cases(folder):
    """(case name, Iz in its window, Iz of its reference) for every input step of every pair."""
    cases = []
    for x, y in STEP_PAIRS:
        pair = f"settling_{x}_{y}"
        references = step_references(read_table(folder / f"{pair}_ref.dat"), f"{pair}_ref.dat")
        table = read_table(folder / f"{pair}.dat")
        time, iz = waveform(table, "i(vz)")
        for source in STEP_INPUTS:
            name = f"{pair}_{source}"
            start, stop = step_window(time, column(table, f"v(s{source})"), name)
            values = [value for t, value in zip(time, iz) if start <= t <= stop]
            if len(values) < 2:
                raise BenchError(f"{name}: its window holds {len(values)} points")
            cases.append((name, values, references[source]))
    return cases


def report_settling(folder):
    cases = []
    for name, values, final in settling_cases(folder):
        try:
            cases.append((name, step_response(values, final)))
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
    labels = (("overshoot_pct", "overshoot"), ("ring_extrema", "extrema"), ("final_error_pct", "final error"))
    for index, (name, _) in enumerate(labels):
        figure(name, worst(cases, index)[1][index])
    for index, (_, words) in enumerate(labels):
        print(f"worst {words}: {worst(cases, index)[0]}")
    for name, (overshoot, extrema, error) in cases:
        print(f"{name}: overshoot {overshoot:.3g} % of the step, {extrema} extrema outside the band, final error {error:.3g} %")


REPORTS = {"ripple": report_ripple, "startup": report_startup, "settling": report_settling}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2) or arguments[0] not in REPORTS:
        print(f"usage: python3 -m turlix.bench.transient {{{','.join(REPORTS)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        REPORTS[bench](pathlib.Path(folder))
    except BenchError as error:
        print(f"transient {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
