import argparse
import pathlib
import sys

from turlix.sizing.mirror import report
from turlix.sizing.muldiv import muldiv_report

REPORTS = {"primitives": report, "muldiv": muldiv_report}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the sizing table")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", choices=sorted(REPORTS), default="primitives")
    args = parser.parse_args(argv)
    text = REPORTS[args.cell]()
    path = pathlib.Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
