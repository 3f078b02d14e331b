"""Plots of a sequence run for the documentation."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, sequence
from .waveform import read_vcd, read_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the waveforms of a sequence run.")
    parser.add_argument("run", type=Path, help="folder of the sequence run (holds sequence.txt and .vcd)")
    parser.add_argument("output", type=Path, help="PNG file to write")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the run
    columns = ["col", "vsh", "vint", "vdda", "vddpix", "idda", "iddpix", "comp_out"] + \
              [f"{name}_l" for name in bench.LOGIC_OUTPUTS]
    waves = read_wrdata(args.run / "sequence.txt", columns)
    events = read_vcd(args.run / "sequence.vcd")
    reports = measure.conversions(events)
    print(f"plotting {len(reports)} conversions from {args.run}", file=sys.stderr)

    # Draw one panel a row, around its conversion
    rows = len(reports)
    figure, axes = plt.subplots(2, rows, figsize=(2.2 * rows, 4.2), sharey="row",
                                gridspec_kw={"height_ratios": [3, 1]})
    for row in range(rows):
        start = sequence.row_start(row)
        window = (waves.time > start + 1.3e-6) & (waves.time < start + 2.2e-6)
        time = (waves.time[window] - start) * 1e6
        top, bottom = axes[0][row], axes[1][row]
        top.plot(time, waves["col"][window] * 1e3, color="0.6", label="COL")
        top.plot(time, waves["vsh"][window] * 1e3, label="VSH")
        top.plot(time, waves["vint"][window] * 1e3, label="VINT")
        top.set_ylim(170, 270)
        code = [code for when, code in reports if start <= when < start + bench.ROW]
        top.set_title(f"row {row + 1}: code {code[0] if code else '-'}", fontsize=8)
        vddd = np.max(waves["up_l"]) or 1.0
        bottom.plot(time, waves["up_l"][window] / vddd, label="up")
        bottom.plot(time, waves["dn_l"][window] / vddd + 1.2, label="dn")
        bottom.plot(time, waves["cmp_en_l"][window] / vddd + 2.4, label="cmp_en")
        bottom.set_yticks([])
        bottom.set_xlabel("time in row (µs)", fontsize=7)
        for axis in (top, bottom):
            axis.tick_params(labelsize=6)
    axes[0][0].set_ylabel("mV", fontsize=7)
    axes[0][0].legend(fontsize=6, loc="upper left")
    axes[1][0].legend(fontsize=5, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
