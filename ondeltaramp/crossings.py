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
    "frame": ["code_error_lsb", "drift_lsb_per_conversion"],
}
SUMMARY = re.compile(r"^\S+ (?P<corner>[\w.]+)(?: [^:]*)?: (?P<figures>.*=.*)$")


def figures(log):
    """The figures of one signoff sim log, from its summary line; empty where the run failed."""
    found = {}
    for line in log.read_text().splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        for pair in match.group("figures").split(", "):
            name, _, value = pair.partition("=")

            # Keep the value of larger magnitude where a figure was printed more than once
            try:
                values = [float(part) for part in value.split("..")]
            except ValueError:
                continue
            found[name.strip()] = max(values, key=abs)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the crossings runs as a table.")
    parser.add_argument("folder", type=Path, help="folder of BENCH.CORNER.log files")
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
        runs = {corner: args.folder / f"{bench}.{corner}.log" for corner in corners}
        values = {corner: figures(path) if path.exists() else None for corner, path in runs.items()}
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
