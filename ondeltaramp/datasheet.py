"""Curves of the datasheet from a sign-off run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import parameters as parameter_file
from .conversion import read_window
from .model import ROW, Model

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
NOISE_TERMS = ["pixel_noise_mv", "comparator_noise_mv", "source_noise_mv", "reset_noise_mv", "column_noise_mv"]


def figures(path):
    """Every "name = number" line of a bench's log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_folder(root, bench, corner):
    """The run folder of one bench at one corner, as signoff leaves it."""
    folder = Path(root) / "spec" / bench / corner
    if folder.is_dir():
        return folder

    # Take the run of a bench point (such as ff_hot_temp_85) where the corner has only one
    points = sorted((Path(root) / "spec" / bench).glob(f"{corner}_*"))
    if len(points) != 1:
        raise FileNotFoundError(f"no single run of {bench} at {corner} in {root}")
    return points[0]


def log_of(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return folder / name
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"no log in {folder}")
    return logs[0]


def plot_steps(pyplot, root, out):
    """Size of one count against VINT for each source and corner, from the model's parameter runs."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        _, tables = parameter_file.read(run_folder(root, "model", corner) / "model_parameters.txt")
        for direction, style in (("up", "-"), ("down", "--")):
            volts, steps = tables[f"step_{direction}"]
            axes.plot(volts, steps * 1e3, style, label=f"{direction}, {corner}")
    axes.axvspan(0.2, 0.6, color="0.93", zorder=0)
    axes.set_xlabel("VINT (V)")
    axes.set_ylabel("one count (mV)")
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, figure, out / "currents.png")


def plot_power(pyplot, root, out, window):
    """Average analog power at a 10 us row against the step size, per corner."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    steps = np.arange(0, 256)
    for corner in CORNERS:
        parameters, _ = parameter_file.read(run_folder(root, "model", corner) / "model_parameters.txt")
        energy = parameters["energy_fixed_j"] + (steps + 3) * parameters["energy_count_j"]
        power = energy / ROW + parameters["idle_power_w"]
        axes.plot(steps, power * 1e6, label=corner)
    axes.set_xlabel("step from the previous row (LSB)")
    axes.set_ylabel("analog power (uW)")
    axes.legend(fontsize=8)
    save(pyplot, figure, out / "power.png")


def plot_noise(pyplot, root, out):
    """Noise terms referred to the column at 85 C and each corner."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    width = 0.25
    for index, corner in enumerate(CORNERS):
        found = figures(log_of(run_folder(root, "noise", corner)))
        values = [found[name] for name in NOISE_TERMS]
        axes.bar(np.arange(len(NOISE_TERMS)) + (index - 1) * width, values, width, label=corner)
    axes.axhline(0.6, color="k", lw=0.8, ls=":")
    axes.set_xticks(range(len(NOISE_TERMS)), [name.split("_")[0] for name in NOISE_TERMS])
    axes.set_ylabel("rms at the column (mV)")
    axes.legend(fontsize=8)
    save(pyplot, figure, out / "noise.png")


def plot_comparator(pyplot, values, out):
    """Comparator delay against common mode and temperature, from the comparator's sign-off values."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    rows = list(csv.DictReader(open(values)))
    for corner in CORNERS:
        for vcm, style in (("0.2", "o-"), ("0.6", "s--")):
            points = []
            for row in rows:
                where = row["where"]
                if row["row"] == "comparator_delay" and where.startswith(corner) and f"vcm={vcm}" in where:
                    temp = float(re.search(r"temp=(-?[\d.]+)", where).group(1))
                    points.append((temp, float(row["value"])))
            if points:
                points.sort()
                axes.plot(*zip(*points), style, label=f"{corner}, {vcm} V")
    axes.axhline(5, color="k", lw=0.8, ls=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("delay, 100 mV step (ns)")
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, figure, out / "comparator_delay.png")


def plot_frame(pyplot, root, out, window):
    """The 30-row column on transistors against the model of the same corner, at tt."""
    found = figures(log_of(run_folder(root, "frame", "tt")))
    rows = sorted(int(name.split("_")[1]) for name in found if re.fullmatch(r"code_\d+", name))
    codes = [found[f"code_{row}"] for row in rows]
    columns = [found[f"column_{row}_v"] for row in rows]
    parameters, tables = parameter_file.read(run_folder(root, "model", "tt") / "model_parameters.txt")
    model = Model(parameters, tables, *window)
    model_codes = [row.code for row in model.run_column(columns)]
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    axes.plot(rows, codes, "o", label="transistors")
    axes.plot(rows, model_codes, "x", label="model")
    axes.set_xlabel("row")
    axes.set_ylabel("code")
    axes.legend(fontsize=8)
    save(pyplot, figure, out / "frame_codes.png")


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    print(f"wrote {path}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("run", type=Path, help="signoff's folder of the channel run")
    parser.add_argument("comparator", type=Path, help="values.csv of the comparator's run")
    parser.add_argument("out", type=Path, help="folder of the pictures")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    window = read_window(Path("cells/window.spice"))
    args.out.mkdir(parents=True, exist_ok=True)
    plot_steps(pyplot, args.run, args.out)
    plot_power(pyplot, args.run, args.out, window)
    plot_noise(pyplot, args.run, args.out)
    plot_comparator(pyplot, args.comparator, args.out)
    plot_frame(pyplot, args.run, args.out, window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
