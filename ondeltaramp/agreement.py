"""Model against transistors on the six-sample sequence."""

import sys
from pathlib import Path

from . import parameters as parameter_file
from . import sequence, spice
from .conversion import read_window
from .model import Model

CASE = Path("tests/cases/six_samples.txt")


def code_difference(model_codes, codes):
    """Worst |model code - transistor code|; every code of both must be present."""
    if len(model_codes) != len(codes) or not codes or any(code is None for code in codes):
        raise ValueError("the model and the transistors must give one code for each row")
    return max(abs(mine - theirs) for mine, theirs in zip(model_codes, codes))


def main():
    corner = spice.Corner.from_environment()
    positions = sequence.read_case(CASE)
    print(f"agreement on {CASE.name} at {corner.name}", file=sys.stderr, flush=True)

    # Convert on transistors, then the same columns on the model of this corner
    try:
        results = sequence.run(corner, positions)
    except sequence.SequenceError as error:
        print(error, file=sys.stderr)
        return 1
    values, tables = parameter_file.measure_corner(corner)
    path = corner.folder / "model_parameters.txt"
    parameter_file.write(path, values, tables)
    model = Model(*parameter_file.read(path), *read_window(corner.root / "cells" / "window.spice"))
    rows = model.run_column(results["columns"])
    model_codes = [row.code for row in rows]
    for index, code in enumerate(model_codes):
        print(f"model_code_{index + 1} = {code}")
    print(f"code_diff_lsb = {code_difference(model_codes, results['codes'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
