"""ngspice runs for command benches."""

import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROGRESS = "logic: "
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run failed or printed an error."""


@dataclass
class Corner:
    """The corner of a run, from signoff's environment."""

    name: str
    vdd: float
    vddd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    root: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"run under signoff: {', '.join(missing)} not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=vdd,
            vddd=float(os.environ.get("SIGNOFF_VDDD", vdd)),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            root=Path.cwd(),
        )

    def preamble(self, title, assemblies=()):
        """Title, models, cells, kit logic cells and the assembly levels for a deck of this corner."""
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 f".include {Path(pdk) / KIT_CELLS}"]
        lines += [f".include {self.root / 'cells' / name}.spice" for name in assemblies]
        return "\n".join(lines) + "\n"


def run(deck_text, name, folder, timeout=3600):
    """Run one deck in batch mode in its folder and return the figures it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    print(f"running {name} in {folder}", file=sys.stderr, flush=True)

    # Pass on the logic's progress lines while the run goes on
    # Line buffering lets them through as they come rather than at the end.
    # A timer ends a run that overstays, because reading its output would otherwise wait for ever.
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if line.startswith(PROGRESS):
                    print(f"  {name}: {line[len(PROGRESS):].strip()}", file=sys.stderr, flush=True)
            process.wait()
        finally:
            expired = not timer.is_alive()
            timer.cancel()
    if expired:
        raise SimulationError(f"{name} timed out after {timeout} s")
    output = "".join(lines)
    log.write_text(output)
    if process.returncode != 0:
        raise SimulationError(f"{name} exited with {process.returncode}; see {log}")
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered \
                or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
