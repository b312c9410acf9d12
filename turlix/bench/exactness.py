"""Mid-scale Iz of the merged copy against the unmerged extracted netlist."""

import sys

from turlix import merge
from turlix.bench import loopsign, merged, spice
from turlix.bench.wrdata import BenchError as TableError, one_positive

SUBCKT = "muldiv"
MID = (20e-6, 10e-6)
# ngspice's default gmin of 1e-12 S across each junction, and the 1 TOhm rshunt of the
# project's options on each internal node, leak N times as much from N unmerged units as
# from one merged instance (1.5e-4 % of Iz at 16 units with rshunt); reltol must not
# stand between the two copies either
OPTIONS = ".options gmin=1e-15 rshunt=1e18 reltol=1e-6 vntol=1e-9 abstol=1e-15"


def deck_lines(title, header, cells):
    return [
        f"exactness: mid-scale output of {SUBCKT}, {title}",
        f".include {header}",
        f".include {cells}",
        *loopsign.bench_lines(*MID, SUBCKT),
        OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "wrdata iz.dat i(vz)",
        ".endc",
        ".end",
    ]


def output_current(directory, title, header, cells_text):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "cells.spice").write_text(cells_text)
    deck = directory / "deck.sp"
    deck.write_text("\n".join(deck_lines(title, header.resolve(), "cells.spice")) + "\n")
    try:
        spice.run(deck)
        return one_positive(directory / "iz.dat", "i(vz)")
    except (spice.SimulationError, TableError) as error:
        raise merged.BenchError(str(error)) from None


def difference_pct(merged_iz, unmerged_iz):
    return 100 * (merged_iz - unmerged_iz) / unmerged_iz


def main():
    try:
        header_path, netlist_path, directory = merged.environment()
        if merged.header_draws(merged.read_header(header_path)) != merge.KIT_DRAWS:
            raise merged.BenchError("the header selects mismatch models; the exactness check compares "
                                    "nominal copies")
        text = merge.read(netlist_path)
        copy = merge.merge(text, merge.KIT_DRAWS)
        plain = output_current(directory / "unmerged", "unmerged", header_path, text)
        joined = output_current(directory / "merged", "merged", header_path, copy.text)
    except (merged.BenchError, merge.MergeError) as error:
        print(f"exactness: {error}", file=sys.stderr)
        return 1
    difference = difference_pct(joined, plain)
    spice.record_cpu(directory)
    print(f"Iz {joined * 1e6:.9f} uA merged ({len(copy.merged)} instances), {plain * 1e6:.9f} uA unmerged, "
          f"merged - unmerged {difference:+.3e} % of Iz", file=sys.stderr)
    print(f"error_pct = {abs(difference):.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
