import math
import pathlib


class BenchError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names):
        raise BenchError(f"{path} names a column twice: {' '.join(names)}")
    if not rows:
        raise BenchError(f"{path} has a header and no data")
    columns = {name: [] for name in names}
    for number, words in enumerate(rows, start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}, line {number}: {len(words)} fields where the header has {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path}, line {number}: {word!r} in column {name} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}, line {number}: column {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise BenchError(f"no column {name} (columns: {' '.join(table)})")
    return table[name]


def one_positive(path, name):
    """The one positive value of a column, as an op writes it."""
    values = column(read_table(path), name)
    if len(values) != 1 or values[0] <= 0:
        raise BenchError(f"{path}: {name} is {values}, not one positive value")
    return values[0]
