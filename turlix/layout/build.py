# run as: klayout -zz -r turlix/layout/build.py -rd cell=NAME -rd out=FILE
import importlib
import os
import sys

sys.path.insert(0, os.getcwd())

from turlix.layout import kit

GENERATORS = {
    "hbt_array": "turlix.layout.hbt_array",
    "mirror_p": "turlix.layout.mirror",
    "mirror_n": "turlix.layout.mirror",
}


def generator(name):
    for prefix, module in GENERATORS.items():
        if name.startswith(prefix + "_"):
            return importlib.import_module(module)
    raise SystemExit(f"no layout generator for cell {name}")


layout = kit.new_layout()
generator(cell).draw(layout, cell)
top = layout.cell(cell)
if top is None:
    raise SystemExit(f"generator drew no cell named {cell}")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
