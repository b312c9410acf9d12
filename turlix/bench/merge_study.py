"""Mismatch samples of the mid-scale error on the merged and the unmerged netlist, and the
F-test of their spread (doc/muldiv.rst, Merged junctions). Run once, outside CI."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import statistics
import sys

from turlix import merge
from turlix.bench import merged, spice

DECK = "benches/mid.sp"
FIGURE = re.compile(r"^error_pct = ([-+0-9.eE]+)\s*$", re.MULTILINE)
CONFIDENCE = 0.95
# copy, HBT draws
VARIANTS = {
    "merged": (True, merge.JUNCTION_DRAWS),
    "unmerged": (False, merge.KIT_DRAWS),
    "merged_hbt_off": (True, merge.NO_DRAWS),
    "unmerged_hbt_off": (False, merge.NO_DRAWS),
}
PAIRS = (("merged", "unmerged"), ("merged_hbt_off", "unmerged_hbt_off"))


class StudyError(Exception):
    pass


# F distribution

def _beta_fraction(a, b, x):
    tiny = 1e-300
    c, d = 1.0, 1.0 - (a + b) * x / (a + 1.0)
    d = 1.0 / (d if abs(d) > tiny else tiny)
    value = d
    for m in range(1, 1000):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1.0 + numerator * d
            d = 1.0 / (d if abs(d) > tiny else tiny)
            c = 1.0 + numerator / c
            c = c if abs(c) > tiny else tiny
            value *= c * d
        if abs(c * d - 1.0) < 1e-15:
            return value
    raise StudyError(f"the incomplete beta fraction did not converge at a={a}, b={b}, x={x}")


def beta_regularized(a, b, x):
    if not 0.0 <= x <= 1.0:
        raise StudyError(f"x = {x} is outside 0 to 1")
    if x in (0.0, 1.0):
        return x
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b) + a * math.log(x) + b * math.log1p(-x))
    if x < (a + 1.0) / (a + b + 2.0):
        return front * _beta_fraction(a, b, x) / a
    return 1.0 - front * _beta_fraction(b, a, 1.0 - x) / b


def f_cdf(value, first, second):
    if value <= 0:
        return 0.0
    return beta_regularized(first / 2, second / 2, first * value / (first * value + second))


def f_quantile(probability, first, second):
    if not 0.0 < probability < 1.0:
        raise StudyError(f"probability {probability} is outside 0 to 1")
    low, high = 0.0, 1.0
    while f_cdf(high, first, second) < probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if f_cdf(middle, first, second) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclasses.dataclass(frozen=True)
class FTest:
    first: str
    second: str
    sigma_first: float
    sigma_second: float
    samples: tuple           # sample counts of the two sets
    band: tuple              # the ratio of variances that the confidence allows

    @property
    def ratio(self):
        return (self.sigma_first / self.sigma_second) ** 2

    @property
    def agrees(self):
        return self.band[0] <= self.ratio <= self.band[1]


def f_test(first, second, values_first, values_second, confidence=CONFIDENCE):
    if len(values_first) < 3 or len(values_second) < 3:
        raise StudyError(f"{len(values_first)} and {len(values_second)} samples; the test needs 3 of each")
    sigma_first, sigma_second = statistics.stdev(values_first), statistics.stdev(values_second)
    if sigma_second == 0:
        raise StudyError(f"{second} has no spread")
    degrees = (len(values_first) - 1, len(values_second) - 1)
    tail = (1 - confidence) / 2
    band = (f_quantile(tail, *degrees), f_quantile(1 - tail, *degrees))
    return FTest(first, second, sigma_first, sigma_second, (len(values_first), len(values_second)), band)


# samples

def figure(log, where):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise StudyError(f"{where}: {len(found)} error_pct lines in the log, not one")
    return float(found[0])


def cells_text(text, merged_copy, draws):
    if merged_copy:
        return merge.merge(text, draws).text
    return merge.draws_off(text) if draws == merge.NO_DRAWS else text


def one_sample(sample_folder, variant, out_root, deck):
    sample_folder = pathlib.Path(sample_folder)
    header_path = sample_folder / "header.spice"
    header = merged.read_header(header_path)
    if merged.header_draws(header) != merge.JUNCTION_DRAWS:
        raise StudyError(f"{header_path} selects no HBT mismatch models")
    merged_copy, draws = VARIANTS[variant]
    directory = pathlib.Path(out_root) / sample_folder.name / variant
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "cells.spice").write_text(cells_text(merge.read(sample_folder / "cells.spice"),
                                                      merged_copy, draws))
    title, body = merged.deck_body(deck)
    run = merged.write_run(directory, title, body, header_path, header, "cells.spice")
    try:
        log = spice.run(run, "run.log")
    except spice.SimulationError as error:
        raise StudyError(str(error)) from None
    return figure(log, run)


def sample_folders(root):
    root = pathlib.Path(root)
    folders = sorted((path for path in root.glob("*_sample_*") if path.is_dir()),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise StudyError(f"no sample folders under {root}")
    return folders


def report(values, tests, source):
    lines = [f"samples from the headers and netlists under {source}", ""]
    lines.append("| copy | samples | mean (%) | sigma (%) |")
    lines.append("|---|---|---|---|")
    for variant, found in values.items():
        lines.append(f"| {variant} | {len(found)} | {statistics.mean(found):.4f} | {statistics.stdev(found):.4f} |")
    lines.append("")
    lines.append(f"| pair | variance ratio | {CONFIDENCE:.0%} band | agrees |")
    lines.append("|---|---|---|---|")
    for test in tests:
        lines.append(f"| {test.first} / {test.second} | {test.ratio:.4f} | {test.band[0]:.4f} to "
                     f"{test.band[1]:.4f} | {'yes' if test.agrees else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merged against unmerged mismatch samples, F-test of sigma")
    parser.add_argument("samples", help="a bench's run folder with tt_sample_N folders (header.spice, cells.spice)")
    parser.add_argument("-o", "--output", required=True, help="folder for the runs and report.md")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--deck", default=DECK)
    args = parser.parse_args(argv)
    try:
        folders = sample_folders(args.samples)
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
            jobs = {variant: [pool.submit(one_sample, folder, variant, args.output, args.deck)
                              for folder in folders] for variant in VARIANTS}
            values = {variant: [job.result() for job in found] for variant, found in jobs.items()}
        tests = [f_test(first, second, values[first], values[second]) for first, second in PAIRS]
    except (StudyError, merged.BenchError, merge.MergeError) as error:
        print(f"merge study: {error}", file=sys.stderr)
        return 1
    text = report(values, tests, args.samples)
    output = pathlib.Path(args.output)
    (output / "report.md").write_text(text)
    with (output / "values.csv").open("w") as table:
        table.write("sample," + ",".join(values) + "\n")
        for index, folder in enumerate(folders):
            table.write(folder.name + "," + ",".join(f"{values[v][index]:.6g}" for v in values) + "\n")
    print(text, end="")
    return 0 if all(test.agrees for test in tests) else 1


if __name__ == "__main__":
    sys.exit(main())
