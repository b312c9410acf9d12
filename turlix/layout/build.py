# run as: klayout -zz -r turlix/layout/build.py -rd cell=NAME -rd out=FILE
import importlib
import os
import sys

sys.path.insert(0, os.getcwd())

from turlix.layout import kit

def fail(message):
    # klayout ends with status 0 on SystemExit with a message, so print and exit with 1
    print(f"build: {message}", file=sys.stderr)
    sys.exit(1)


GENERATORS = {
    "hbt_array": "turlix.layout.hbt_array",
    "mirror_p": "turlix.layout.mirror",
    "mirror_n": "turlix.layout.mirror",
    "muldiv": "turlix.layout.muldiv",
}


def generator(name):
    for prefix, module in GENERATORS.items():
        if name == prefix or name.startswith(prefix + "_"):
            return importlib.import_module(module)
    fail(f"no layout generator for cell {name}")


layout = kit.new_layout()
try:
    drawn = generator(cell).draw(layout, cell)
except ValueError as error:
    fail(error)
top = layout.cell(cell)
if top is None:
    fail(f"generator drew no cell named {cell}")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)

# a block's generator returns its floorplan beside the cell
if isinstance(drawn, tuple):
    with open(os.path.splitext(out)[0] + ".floorplan.md", "w") as report:
        report.write(drawn[1])
