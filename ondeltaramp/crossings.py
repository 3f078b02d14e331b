"""Table of the crossings runs."""

import argparse
import re
import sys
from pathlib import Path

# Figures worth a column, by bench
COLUMNS = {
    "pixel": ["dark_v", "pedestal_mv"],
    "currents": ["match_pct", "iup_bow_pct", "idn_bow_pct"],
    "comparator_0.2": ["delay_ns", "lag_up_ns", "lag_down_ns", "offset_mv"],
    "comparator_0.6": ["delay_ns", "lag_up_ns", "lag_down_ns", "offset_mv"],
    "steering": ["uncounted_up_lsb", "uncounted_down_lsb"],
    "noise": ["column_noise_mv"],
    "model": ["ramp_inl_up_lsb", "ramp_inl_down_lsb"],
    "loop": ["phase_margin_deg", "crossover_mhz"],
    "startup": ["settle_us"],
    "frame": ["code_error_lsb", "drift_lsb_per_conversion"],
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(run):
    """The figures that one signoff sim run printed, from its bench logs; empty where the run failed.

    The summary line of signoff sim shortens a long list, so the bench's own log is read instead
    (command.log of a command bench, run.log of a deck). A figure printed more than once, as by
    several samples, keeps the value of larger magnitude.
    """
    found = {}
    for log in sorted(run.glob("spec/*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            name = match.group(1)
            if name not in found or abs(value) > abs(found[name]):
                found[name] = value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the crossings runs as a table.")
    parser.add_argument("folder", type=Path, help="folder of BENCH.CORNER.log files and run.BENCH.CORNER runs")
    args = parser.parse_args(argv)
    logs = sorted(args.folder.glob("*.log"))
    if not logs:
        print(f"no logs in {args.folder}", file=sys.stderr)
        return 1
    corners = sorted({log.name.split(".log")[0].rsplit(".", 1)[1] for log in logs})
    header = ["bench", "figure"] + corners
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    failed = 0
    for bench, names in COLUMNS.items():
        logs = {corner: args.folder / f"{bench}.{corner}.log" for corner in corners}
        values = {corner: figures(args.folder / f"run.{bench}.{corner}") if path.exists() else None
                  for corner, path in logs.items()}
        for name in names:
            cells = []
            for corner in corners:

                # Leave a bench that the target does not run at a crossing as not run
                if values[corner] is None:
                    cells.append("not run")
                    continue
                value = values[corner].get(name)
                cells.append("failed" if value is None else f"{value:.4g}")
                failed += value is None
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    print(f"{failed} figures missing", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
