"""Error and noise model of the channel."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

from . import parameters as parameter_file
from .conversion import K, TOP, Analog, Channel, read_window, tabled

RANGE = (0.2, 0.6)
CLOCK = 10e-9
ROW = 10e-6
SEED = 20261223

# Ramps of the sequence bench's integrator transfer
TRANSFER_COUNTS = [20, 60, 100]

# Six-sample sequences: 20 LSB above the reset level, then five steps of these sizes
FIRST_POSITION = 20
STEPS = [-16, -1, 0, 1, 16]

FRAME_ROWS = 30
FRAME_COLUMNS = 40
FRAME_KINDS = ["smooth", "textured", "edges", "spot", "dark", "noise"]


def analog_from(parameters, tables):
    """The conversion's view of one corner."""
    return Analog(
        step_up=tabled(*tables["step_up"]),
        step_down=tabled(*tables["step_down"]),
        offset=tabled(*tables["offset_up"]),
        phase_up=parameters["phase_up"],
        phase_down=parameters["phase_down"],
        reset_level=parameters["reset_level_v"],
        share_up=parameters["share_up"],
        share_down=parameters["share_down"],
        kick_up=parameters["charge_up_v"],
        kick_down=parameters["charge_down_v"],
    )


class Model:
    """The channel at one corner: conversion, noise and energy."""

    def __init__(self, parameters, tables, n_max, c_max):
        self.parameters = parameters
        self.tables = tables
        self.n_max = n_max
        self.c_max = c_max
        self.analog = analog_from(parameters, tables)
        self.offset_up = tabled(*tables["offset_up"])
        self.offset_down = tabled(*tables["offset_down"])
        self.lsb, self.reset_level = self.transfer()

    def channel(self, c_max=None):
        return Channel(self.analog, self.n_max, self.c_max if c_max is None else c_max)

    # Transfer

    def transfer(self):
        """LSB and reset level as the sequence bench measures them on transistors.

        VINT after up ramps of 20, 60 and 100 counts from a reset, each with the column at the ramp's
        end, is fitted with a line. The source node's share at steer-on is then part of the LSB.
        """
        analog = self.analog
        reset = self.parameters["reset_level_v"]
        nominal = self.parameters["lsb_v"]
        ends = []
        for counts in TRANSFER_COUNTS:
            volts = reset + analog.share_up * counts * nominal
            for _ in range(counts):
                volts += analog.step_up(volts)
            ends.append(volts + analog.kick_up)
        lsb, intercept = np.polyfit(TRANSFER_COUNTS, ends, 1)
        return float(lsb), float(intercept)

    def ideal(self, vsh, up):
        offset = self.offset_up(vsh) if up else self.offset_down(vsh)
        return (vsh + offset - self.reset_level) / self.lsb

    def position(self, code):
        """Column voltage of an integer position above the reset level, with the mean offset."""
        level = self.reset_level + code * self.lsb
        return level - 0.5 * (self.offset_up(level) + self.offset_down(level))

    # Conversion, with the comparator's offset of the direction that each row takes

    def run_column(self, samples, c_max=None, noise=None):
        """Convert one column of samples after a frame-start reset; returns the rows."""
        channel = self.channel(c_max)
        rows = []
        for index, vsh in enumerate(samples):
            up = channel.vint < vsh + 0.5 * (self.offset_up(vsh) + self.offset_down(vsh))
            channel.analog.offset = self.offset_up if up else self.offset_down
            options = {}
            if noise is not None:
                options = noise.draw(self, channel, vsh)
                vsh = vsh + options.pop("sample")
            rows.append(channel.convert(vsh, frame_start=index == 0, **options))
        return rows

    def code_at(self, vsh, before=None):
        """Code of one sample converted from a reset, or after a first sample."""
        samples = [vsh] if before is None else [before, vsh]
        return self.run_column(samples)[-1]

    # Ramp INL

    def transitions(self, before=None, lowest=0.17, highest=0.63):
        """Input level of each code transition, by bisection on the monotonic code."""
        levels = {}
        first = max(int(np.floor(self.ideal(lowest, True))), 1)
        last = min(int(np.ceil(self.ideal(highest, True))), TOP)
        for code in range(first, last + 1):
            low, high = lowest, highest
            if self.code_at(low, before).code >= code or self.code_at(high, before).code < code:
                continue
            for _ in range(30):
                middle = 0.5 * (low + high)
                if self.code_at(middle, before).code >= code:
                    high = middle
                else:
                    low = middle
            levels[code] = 0.5 * (low + high)
        return levels

    def ramp_inl(self, direction):
        """Worst deviation of the code transitions from their end-point line over the range, in LSB."""
        before = None if direction == "up" else RANGE[1] + 0.03
        return inl(self.transitions(before))

    # Energy

    def energy(self, rows):
        """Conversion energy of the rows: a fixed part and a part for each count."""
        counts = sum(row.counts for row in rows)
        return len(rows) * self.parameters["energy_fixed_j"] + counts * self.parameters["energy_count_j"]


def inl(levels, window=RANGE):
    """INL of code transitions inside a window against the line through the first and last."""
    codes = np.array(sorted(code for code, level in levels.items() if window[0] <= level <= window[1]))
    if codes.size < 3:
        raise ValueError("fewer than three code transitions lie in the range")
    volts = np.array([levels[code] for code in codes])
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    line = volts[0] + (codes - codes[0]) * lsb
    return float(np.max(np.abs(volts - line)) / lsb)


class Noise:
    """Noise drawn with a fixed seed: the sample (pixel, comparator), the sources over each ramp, kT/C."""

    def __init__(self, parameters, tables, seed=SEED, cint=parameter_file.CINT):
        self.random = np.random.default_rng(seed)
        self.sample = parameters["sample_noise_v"]
        self.reset = parameters["reset_noise_v"]
        self.tables = tables
        self.cint = cint

    def source(self, direction, counts):
        """rms voltage on Cint of one direction's source noise over a ramp of the given counts."""
        frequency, own = self.tables[f"noise_{direction}"]
        _, shared = self.tables["noise_shared"]
        weight = (np.sin(np.pi * frequency * counts * CLOCK) / (np.pi * frequency)) ** 2
        variance = np.trapezoid((np.clip(own, 0, None) + np.clip(shared, 0, None)) * weight, frequency)
        return float(np.sqrt(max(variance, 0.0))) / self.cint

    def draw(self, model, channel, vsh):
        up = channel.vint < vsh
        counts = max(abs(vsh - channel.vint) / model.lsb, 1.0) + K
        ramp = self.source("up" if up else "down", counts) * self.random.standard_normal()
        return {"sample": self.sample * self.random.standard_normal(),
                "ramp_noise": ramp / counts,
                "reset_noise": self.reset * self.random.standard_normal()}


def sequence_classes(model):
    """Worst |code - ideal| over every six-sample sequence of the step classes inside the range."""
    lowest = int(np.ceil(model.ideal(RANGE[0], True)))
    highest = int(np.floor(model.ideal(RANGE[1], True)))
    worst, count = 0.0, 0
    for steps in itertools.product(STEPS, repeat=5):
        positions = FIRST_POSITION + np.concatenate(([0], np.cumsum(steps)))
        if positions.min() < lowest or positions.max() > highest:
            continue
        samples = [model.position(position) for position in positions]
        rows = model.run_column(samples)
        worst = max(worst, max(abs(row.code - model.ideal(vsh, row.up)) for row, vsh in zip(rows, samples)))
        count += 1
    return worst, count


def frame(kind, seed=SEED):
    """A synthetic 30 x 40 frame of column voltages; light lowers a 3T pixel's column."""
    random = np.random.default_rng(seed)
    rows, columns = np.meshgrid(np.arange(FRAME_ROWS), np.arange(FRAME_COLUMNS), indexing="ij")
    low, high = RANGE
    if kind == "smooth":
        volts = low + 0.02 + 0.35 * (0.5 * rows / (FRAME_ROWS - 1) + 0.5 * columns / (FRAME_COLUMNS - 1))
    elif kind == "textured":
        volts = 0.4 + 0.1 * np.sin(2 * np.pi * rows / 11) * np.cos(2 * np.pi * columns / 7)
        volts = volts + 0.01 * random.standard_normal(volts.shape)
    elif kind == "edges":
        volts = np.where((rows // 8 + columns // 10) % 2 == 0, 0.25, 0.52)
    elif kind == "spot":
        distance = np.hypot(rows - 14.5, columns - 19.5)
        volts = 0.5 - 0.29 * np.exp(-(distance / 4) ** 2)
    elif kind == "dark":
        volts = high - 0.01 + 0.002 * random.standard_normal(rows.shape)
    elif kind == "noise":
        volts = random.uniform(low, high, rows.shape)
    else:
        raise ValueError(f"unknown frame kind {kind}")
    return np.clip(volts, low, high)


def convert_frame(model, volts, c_max=None, noise=None):
    """Convert each column of a frame on its own channel; returns codes, ideal codes and energy."""
    codes = np.zeros(volts.shape, dtype=int)
    ideal = np.zeros(volts.shape)
    energy = 0.0
    for column in range(volts.shape[1]):
        rows = model.run_column(volts[:, column], c_max=c_max, noise=noise)
        codes[:, column] = [row.code for row in rows]
        ideal[:, column] = [model.ideal(vsh, row.up) for row, vsh in zip(rows, volts[:, column])]
        energy += model.energy(rows)
    return codes, np.clip(ideal, 0, TOP), energy


def report(model):
    """Print every figure of the model at its corner."""
    parameters = model.parameters
    print(f"lsb_mv = {model.lsb * 1e3:.5f}")
    print(f"phase_up = {parameters['phase_up']:.3f}")
    print(f"phase_down = {parameters['phase_down']:.3f}")
    print(f"share_up_pct = {parameters['share_up'] * 100:.4f}")
    print(f"share_down_pct = {parameters['share_down'] * 100:.4f}")
    print(f"charge_up_lsb = {parameters['charge_up_v'] / model.lsb:.5f}")
    print(f"charge_down_lsb = {parameters['charge_down_v'] / model.lsb:.5f}")
    offsets = model.tables["offset_up"][1]
    print(f"offset_span_lsb = {(offsets.max() - offsets.min()) / model.lsb:.4f}")

    # Ramp INL over the range in each direction
    print("ramp INL", file=sys.stderr, flush=True)
    worst = 0.0
    for direction in ("up", "down"):
        value = model.ramp_inl(direction)
        print(f"ramp_inl_{direction}_lsb = {value:.4f}")
        worst = max(worst, value)
    print(f"ramp_inl_lsb = {worst:.4f}")

    # Every six-sample class, then the frames
    print("six-sample classes", file=sys.stderr, flush=True)
    error, count = sequence_classes(model)
    print(f"sequence_classes = {count}")
    print(f"sequence_error_lsb = {error:.4f}")
    print("frames", file=sys.stderr, flush=True)
    total_difference, total_reset, worst, worst_noisy = 0.0, 0.0, 0.0, 0.0
    idle = parameters["idle_power_w"] * ROW
    for kind in FRAME_KINDS:
        volts = frame(kind)
        codes, ideal, energy = convert_frame(model, volts)
        _, _, reset_energy = convert_frame(model, volts, c_max=1)
        noisy, _, _ = convert_frame(model, volts, noise=Noise(parameters, model.tables))
        error = float(np.max(np.abs(codes - ideal)))
        noisy_error = float(np.max(np.abs(noisy - ideal)))
        print(f"frame_{kind}_error_lsb = {error:.4f}")
        print(f"frame_{kind}_noisy_error_lsb = {noisy_error:.4f}")
        print(f"frame_{kind}_rms_lsb = {float(np.sqrt(np.mean((noisy - ideal) ** 2))):.4f}")
        print(f"frame_{kind}_saving_x = {reset_energy / energy:.3f}")
        worst, worst_noisy = max(worst, error), max(worst_noisy, noisy_error)
        total_difference += energy
        total_reset += reset_energy
    pixels = len(FRAME_KINDS) * FRAME_ROWS * FRAME_COLUMNS
    print(f"frame_error_lsb = {worst:.4f}")
    print(f"frame_noisy_error_lsb = {worst_noisy:.4f}")
    print(f"conversion_energy_pj = {total_difference / pixels * 1e12:.3f}")
    print(f"reset_conversion_energy_pj = {total_reset / pixels * 1e12:.3f}")
    print(f"saving_x = {total_reset / total_difference:.3f}")
    print(f"channel_saving_x = {(total_reset + pixels * idle) / (total_difference + pixels * idle):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model the channel from its corner's transistor runs.")
    parser.add_argument("--parameters", type=Path, help="read this parameter file instead of measuring")
    parser.add_argument("--window", type=Path, default=Path("cells/window.spice"),
                        help="file of the logic's n_max and c_max")
    args = parser.parse_args(argv)
    n_max, c_max = read_window(args.window)
    path = args.parameters
    if path is None:
        from .spice import Corner
        corner = Corner.from_environment()
        print(f"model parameters at {corner.name}", file=sys.stderr, flush=True)
        values, tables = parameter_file.measure_corner(corner)
        path = corner.folder / "model_parameters.txt"
        parameter_file.write(path, values, tables)
    parameters, tables = parameter_file.read(path)
    report(Model(parameters, tables, n_max, c_max))
    return 0


if __name__ == "__main__":
    sys.exit(main())
