"""Run folders, corner headers and ngspice runs for the command benches."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import corner

ROOT = Path(__file__).resolve().parents[2]
FAILURE = re.compile(r"^\s*error|fatal|aborted|doanalyses|timestep too small|cannot open|could not|"
                     r"no such file|unknown subckt|undefined", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", re.MULTILINE)

# ngspice reports a pause on a stop condition as a failed convergence, so a
# paused run accepts that line only right after the note of the condition.
PAUSE_NOTES = ("doanalyses: pause requested", "simulation interrupted", "tran simulation interrupted",
               "doanalyses: too many iterations without convergence")
PAUSE_CAUSE = "condition met: stop"


class SimulationError(RuntimeError):
    """An ngspice run that failed or left an error in its log."""


def cpu_seconds():
    """CPU time of every finished child process, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(message):
    print(f"[{os.environ.get('SIGNOFF_CORNER', 'dev')}] {message}", file=sys.stderr, flush=True)


class Setup:
    """Where a bench runs and what it includes: signoff's header and cells, or a development corner."""

    def __init__(self, name, cells, corner_name=None):
        self.name = name
        if "SIGNOFF_HEADER" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in corner.PARAMS}
        else:
            self.corner = corner_name or "tt"
            self.folder = ROOT / "build" / "benches" / f"{name}-{self.corner}"
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(corner.header(self.corner))
            self.netlist = self.folder / "cells.spice"
            sources = [ROOT / "spice" / f"{cell}.sp" for cell in cells]
            self.netlist.write_text("\n".join(source.read_text() for source in sources))
            table = corner.corners()[self.corner]
            self.vdd = table["vdd"]
            self.temp = table["temp"]
            self.params = dict(table["params"])
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.folder / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"

    def stem(self, name):
        """File stem of a run, as a fit condition names its own."""
        return name

    def simulate(self, stem, text, benign=()):
        """Write stem.sp, run it in the run folder and return its log; raise on any failure.

        benign lists whole log lines, in lower case, that are not failures even
        though they look like one (the notes of a transient paused on purpose).
        """
        deck = self.folder / f"{stem}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{stem}.log").write_text(output)
        if result.returncode != 0:
            raise SimulationError(f"{stem}: ngspice exit {result.returncode}")
        checked = "\n".join(line for line in output.splitlines() if line.strip().lower() not in benign)
        found = FAILURE.search(checked)
        if found:
            line = checked[checked.rfind("\n", 0, found.start()) + 1:checked.find("\n", found.end())]
            raise SimulationError(f"{stem}: {line.strip()}")
        return output

    def simulate_paused(self, stem, text):
        """Run a deck that pauses on stop conditions, refusing a convergence note that no pause explains."""
        output = self.simulate(stem, text, benign=PAUSE_NOTES)
        check_pauses(stem, output)
        return output


def check_pauses(stem, output):
    """Raise unless every convergence note of a log comes right after the note of a stop condition."""
    lines = [line.strip().lower() for line in output.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if line == PAUSE_NOTES[-1] and (index == 0 or PAUSE_CAUSE not in lines[index - 1]):
            raise SimulationError(f"{stem}: convergence failed outside a pause")


def figures(output):
    """Every 'name = number' line of an ngspice log, as floats; a garbled number raises."""
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            found[name] = float(text)
        except ValueError as error:
            raise SimulationError(f"{name} = {text} is not a number") from error
    return found
