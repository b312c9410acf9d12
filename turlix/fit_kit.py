import argparse
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from turlix import devices

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# MOS and HBT corners are fitted in the pairs that the sign-off corners use
CORNER_PAIRS = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
TEMPERATURES = (-40, 27, 125)

RESISTOR_MODELS = ("rhigh", "rppd")
RESISTOR_VOLTAGE = 0.6

GATE_STEP = 0.01
GATE_TOP = 2.6
BODY_BIASES = (0.0, 0.5, 1.0, 1.5, 2.0)
PMOS_BODY_BIASES = (0.0, 0.4, 0.8)
DRAIN_VOLTAGES = (0.25, 0.6, 2.0)
BASE_STEP = 0.002
HBT_COLLECTOR = 0.8

# the fit is made on one 10 um finger a length; the figures are a square's, so any width uses them
REFERENCE_WIDTH = 10

# fit windows: drain current per square (A) and collector current of a unit (A)
SQUARE_CURRENT = {"n": (1.5e-9, 4e-6), "p": (0.4e-9, 1.2e-6)}
COLLECTOR_CURRENT = (1e-9, 8e-6)


def lengths():
    """Every hv MOS gate length (um) that muldiv draws, as (kind, length)."""
    from turlix.sizing.kit import mirror_plan
    from turlix.sizing.muldiv import muldiv_groups

    found = []
    plan = mirror_plan("p")
    for device in (plan.mirror, plan.cascode):
        found.append(("p", device.length))
    for group in muldiv_groups():
        for kind, model in devices.MOS_MODELS.items():
            if group.model == model:
                found.append((kind, devices.gate_length(group.params)))
    return sorted(set(found))


def resistors():
    """Every resistor that muldiv draws, as (model, params)."""
    from turlix.sizing.muldiv import muldiv_groups

    return sorted({(group.model, group.params) for group in muldiv_groups() if group.model in RESISTOR_MODELS})


def reference_params(length):
    return f"w={REFERENCE_WIDTH:g}u l={length:g}u ng=1"


def resistor_deck(res_corner, temperature, drawn_resistors):
    # apart from the device deck, because with a resistor in it the HBT sweep lost its operating point
    lines = [
        f"* resistors, res_{res_corner}, {temperature} C",
        f".lib {MODELS}/models/cornerRES.lib res_{res_corner}",
        f".temp {temperature}",
        "",
    ]
    for index, (model, params) in enumerate(drawn_resistors):
        lines.append(f"vr{index} r{index} 0 {RESISTOR_VOLTAGE}")
        lines.append(f"xr{index} r{index} 0 0 {model} {params}")
    probes = " ".join(f"i(vr{index})" for index in range(len(drawn_resistors)))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vr0 {RESISTOR_VOLTAGE} {RESISTOR_VOLTAGE} 0.1",
        f"wrdata res.dat {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(mos_corner, hbt_corner, temperature, shapes):
    lines = [
        f"* single devices, mos_{mos_corner}, hbt_{hbt_corner}, {temperature} C",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{mos_corner}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{hbt_corner}",
        f".temp {temperature}",
        "",
        "* nmos: gate and drains referred to the source, bulk on ground",
        "vsn sn 0 0",
        "vgn gn sn 0",
    ]
    probes = {"n": [], "p": []}
    for index, (kind, length) in enumerate(shapes):
        params = reference_params(length)
        for step, drain in enumerate(DRAIN_VOLTAGES):
            name = f"d{index}_{step}"
            if kind == "n":
                lines.append(f"v{name} {name} sn {drain}")
                lines.append(f"x{name} {name} gn sn 0 {devices.MOS_MODELS['n']} {params}")
            else:
                lines.append(f"v{name} sp {name} {drain}")
                lines.append(f"x{name} {name} gp sp 0 {devices.MOS_MODELS['p']} {params}")
            probes[kind].append(f"i(v{name})")
    lines += [
        "",
        "* pmos: source below the bulk on ground",
        "vsp 0 sp 0",
        "vgp sp gp 0",
        "",
        "* hbt unit at a fixed collector voltage",
        "vbe b 0 0.5",
        f"vce c 0 {HBT_COLLECTOR}",
        "xq c b 0 0 npn13G2 Nx=1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgn 0 {GATE_TOP} {GATE_STEP} vsn 0 {BODY_BIASES[-1]} {BODY_BIASES[1] - BODY_BIASES[0]}",
        f"wrdata nmos.dat {' '.join(probes['n'])}",
        f"dc vgp 0 {GATE_TOP} {GATE_STEP} vsp 0 {PMOS_BODY_BIASES[-1]} {PMOS_BODY_BIASES[1] - PMOS_BODY_BIASES[0]}",
        f"wrdata pmos.dat {' '.join(probes['p'])}",
        f"dc vbe 0.2 1.0 {BASE_STEP}",
        "wrdata hbt.dat i(vce)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "fit.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[2]))
    run = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    failed = re.search(r"^(Error|.*simulation\(s\) aborted|.*singular matrix)", run.stdout + run.stderr,
                       re.MULTILINE | re.IGNORECASE)
    if run.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    names = ["res"] if "wrdata res.dat" in text else ["nmos", "pmos", "hbt"]
    return {name: read_columns(folder / f"{name}.dat") for name in names}


def read_columns(path):
    rows = path.read_text().split("\n")
    header = rows[0].split()
    table = [[float(value) for value in row.split()] for row in rows[1:] if row.strip()]
    if not table or any(len(row) != len(header) for row in table):
        raise RuntimeError(f"{path}: unreadable ngspice table")
    return header, table


def mos_points(kind, shape_index, header, table):
    """(vgs, vsb, vds, id, dln(id)/dvgs) of one geometry, from the nested gate and body sweep."""
    biases = BODY_BIASES if kind == "n" else PMOS_BODY_BIASES
    sweeps, start = [], 0
    for index in range(1, len(table) + 1):
        if index == len(table) or table[index][0] < table[index - 1][0]:
            sweeps.append(table[start:index])
            start = index
    if len(sweeps) != len(biases):
        raise RuntimeError(f"{kind}mos table holds {len(sweeps)} body steps, not {len(biases)}")
    points = []
    for step, drain in enumerate(DRAIN_VOLTAGES):
        column = header.index(f"i(vd{shape_index}_{step})")
        for body, sweep in zip(biases, sweeps):
            currents = [-row[column] for row in sweep]
            for index in range(1, len(sweep) - 1):
                below, current, above = currents[index - 1:index + 2]
                if min(below, current, above) <= 0:
                    continue
                gradient = math.log(above / below) / (sweep[index + 1][0] - sweep[index - 1][0])
                points.append((sweep[index][0], body, drain, current, gradient))
    return points


def fit_mos(kind, params, points, temperature):
    square = devices.squares(params)
    low, high = SQUARE_CURRENT[kind]
    chosen = [point for point in points if low * square <= point[3] <= high * square and point[4] > 0]
    thermal = devices.thermal_voltage(temperature)

    def residuals(values):
        figures = devices.MosFigures(*values)
        errors = []
        for gate, body, drain, current, gradient in chosen:
            model = devices.drain_current(figures, square, thermal, gate, body, drain)
            errors.append(math.log(model / current) / gradient if model > 0 else 1.0)
        return errors

    values = levenberg_marquardt(residuals, list(devices.MOS_START[kind]), devices.MOS_BOUNDS)
    worst = max(abs(error) for error in residuals(values))
    return devices.MosFigures(*values), worst, len(chosen)


def fit_hbt(header, table, temperature):
    thermal = devices.thermal_voltage(temperature)
    column = header.index("i(vce)")
    points = [(row[0], -row[column]) for row in table if COLLECTOR_CURRENT[0] <= -row[column] <= COLLECTOR_CURRENT[1]]

    def residuals(values):
        figures = devices.HbtFigures(*values)
        errors = []
        for base, current in points:
            errors.append(devices.base_voltage(figures, current, thermal) - base)
        return errors

    start = [math.log(points[0][1]) - points[0][0] / (1.02 * thermal), 1.02]
    values = levenberg_marquardt(residuals, start, ((-200.0, 0.0), (0.9, 1.3)))
    worst = max(abs(error) for error in residuals(values))
    return devices.HbtFigures(*values), worst, len(points)


def levenberg_marquardt(residuals, values, bounds, rounds=60):
    """Least squares with a finite-difference Jacobian, each value held inside its bounds."""
    def clamp(candidate):
        return [min(max(value, low), high) for value, (low, high) in zip(candidate, bounds)]

    values = clamp(values)
    errors = residuals(values)
    cost = sum(error * error for error in errors)
    damping = 1e-3
    for _ in range(rounds):
        relative = 0.0
        columns = []
        for index, value in enumerate(values):
            step = 1e-6 * max(abs(value), 1e-3)
            moved = list(values)
            moved[index] = value + step
            columns.append([(after - before) / step for after, before in zip(residuals(moved), errors)])
        size = len(values)
        normal = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(size)] for i in range(size)]
        gradient = [sum(a * e for a, e in zip(columns[i], errors)) for i in range(size)]
        improved = False
        while damping < 1e12:
            matrix = [[normal[i][j] + (damping * normal[i][i] if i == j else 0.0) for j in range(size)]
                      for i in range(size)]
            try:
                delta = solve(matrix, [-g for g in gradient])
            except ZeroDivisionError:
                damping *= 10
                continue
            trial = clamp([value + change for value, change in zip(values, delta)])
            trial_errors = residuals(trial)
            trial_cost = sum(error * error for error in trial_errors)
            if trial_cost < cost:
                relative = (cost - trial_cost) / cost if cost else 0.0
                values, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping / 10, 1e-9)
                improved = True
                break
            damping *= 10
        if not improved or relative < 1e-10:
            break
    return values


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ZeroDivisionError("singular normal matrix")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][j] * result[j] for j in range(row + 1, size))) / rows[row][row]
    return result


def ngspice_version():
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", run.stdout)
    return found.group(0) if found else "ngspice, version unknown"


def resistances(drawn_resistors, header, table, hbt_corner, temperature):
    """Ohms of each drawn resistor, from its current at RESISTOR_VOLTAGE."""
    found = {}
    for index, (model, params) in enumerate(drawn_resistors):
        current = -table[0][header.index(f"i(vr{index})")]
        if not current > 0:
            raise RuntimeError(f"{model} {params}: no current at {RESISTOR_VOLTAGE} V")
        found[(model, params, hbt_corner, temperature)] = float(f"{RESISTOR_VOLTAGE / current:.6g}")
    return found


def fit_all(work):
    shapes = lengths()
    drawn_resistors = resistors()
    mos, hbt, resistor, errors = {}, {}, {}, {}
    for mos_corner, hbt_corner in CORNER_PAIRS:
        for temperature in TEMPERATURES:
            folder = work / f"{mos_corner}_{hbt_corner}_{temperature}"
            print(f"fit: {folder.name}", file=sys.stderr)
            tables = run_deck(deck(mos_corner, hbt_corner, temperature, shapes), folder)
            if drawn_resistors:
                tables.update(run_deck(resistor_deck(hbt_corner, temperature, drawn_resistors), folder / "res"))
                resistor.update(resistances(drawn_resistors, *tables["res"], hbt_corner, temperature))
            for index, (kind, length) in enumerate(shapes):
                header, table = tables["nmos" if kind == "n" else "pmos"]
                points = mos_points(kind, index, header, table)
                figures, worst, count = fit_mos(kind, reference_params(length), points, temperature)
                key = (devices.MOS_MODELS[kind], length, mos_corner, temperature)
                mos[key] = tuple(float(f"{value:.6g}") for value in figures)
                errors[key] = (round(worst * 1e3, 2), count)
            header, table = tables["hbt"]
            figures, worst, count = fit_hbt(header, table, temperature)
            key = (hbt_corner, temperature)
            hbt[key] = tuple(float(f"{value:.7g}") for value in figures)
            errors[key] = (round(worst * 1e3, 2), count)
    return mos, hbt, resistor, errors


def _table(name, entries):
    lines = [f"{name} = {{"]
    for key, value in entries.items():
        lines.append(f"    {key!r}: {value!r},")
    return lines + ["}"]


def write(path, mos, hbt, resistor, errors, version):
    today = datetime.date.today().isoformat()
    run = f"{version}, {MODELS}, single-device dc sweeps, VCE {HBT_COLLECTOR} V, fitted {today}"
    text = [
        "# generated by turlix/fit_kit.py (python3 -m turlix.fit_kit -o turlix/kit_figures.py), do not edit",
        "",
        f"RUN = {run!r}",
        "",
        "# (model, gate length in um, mos corner, temperature): " + ", ".join(devices.MosFigures._fields),
        *_table("MOS", mos),
        "",
        "# (hbt corner, temperature): " + ", ".join(devices.HbtFigures._fields),
        *_table("HBT", hbt),
        "",
        f"# (model, parameters, res corner, temperature): ohms at {RESISTOR_VOLTAGE} V",
        *_table("RESISTOR", resistor),
        "",
        "# worst |fitted - simulated| VGS or VBE (mV) inside the fit window, and its number of points",
        *_table("FIT_ERROR", errors),
        "",
    ]
    path.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit kit figures of the hv MOS and npn13G2 devices from ngspice")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--keep", help="folder for the decks and tables, kept after the run")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        sys.exit("fit_kit: ngspice is not on the path")
    with tempfile.TemporaryDirectory() as scratch:
        work = pathlib.Path(args.keep or scratch)
        mos, hbt, resistor, errors = fit_all(work)
    write(pathlib.Path(args.output), mos, hbt, resistor, errors, ngspice_version())


if __name__ == "__main__":
    sys.exit(main())
