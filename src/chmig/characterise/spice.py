import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from chmig.characterise.models import fet_lines, full_lines
from chmig.characterise.waveform import MeasureError, read_wrdata

# the same integration settings as the sign-off's arcs benches, so that both runs agree
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=9e-10"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"{path}: no extracted netlist (run `signoff extract` first)")
    for line in path.read_text().splitlines():
        found = SUBCKT.match(line)
        if found and found.group(1) == cell:
            return found.group(2).split()
    raise SpiceError(f"{path}: no .subckt {cell}")


def pwl_vector(points):
    return "[ " + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + " ]"


@dataclass
class Run:
    """One transient run: source waveforms, output loads and the span to record."""
    sources: dict
    loads: dict
    stop: float
    resolution: float
    start: float = 0.0
    tag: dict = field(default_factory=dict)


class Bench:
    """Runs of one cell at one corner, all in a single ngspice process with one thread."""

    def __init__(self, cell, netlist, corner, inputs, outputs, folder, full_library=False):
        self.cell = cell
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.ports = subckt_ports(netlist, cell)
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        for pin in self.inputs + self.outputs + ["VDD", "VSS"]:
            if pin not in self.ports:
                raise SpiceError(f"{netlist}: .subckt {cell} has no port {pin}")
        self.folder = Path(folder)
        self.full_library = full_library
        self.runs = []

    def add(self, run):
        missing = set(self.inputs) - set(run.sources)
        if missing:
            raise SpiceError(f"run {len(self.runs)} drives no waveform on {', '.join(sorted(missing))}")
        self.runs.append(run)
        return len(self.runs) - 1

    def signals(self):
        voltages = [f"v({pin.lower()})" for pin in self.inputs + self.outputs]
        currents = [f"i(v{pin.lower()})" for pin in self.inputs] + ["i(vvdd)"]
        return voltages + currents

    def names(self):
        return [f"v:{pin}" for pin in self.inputs + self.outputs] + [f"i:{pin}" for pin in self.inputs] + ["i:VDD"]

    def deck(self):
        models = full_lines(self.corner.process) if self.full_library else fet_lines(self.corner.process)
        lines = [f"* chmig characterisation of {self.cell} at {self.corner.name}"]
        lines += models
        lines += [f".temp {self.corner.temp:g}", f".include {self.netlist}"]
        lines.append(f"xdut {' '.join(pin.lower() for pin in self.ports)} {self.cell}")
        lines += [f"vvdd vdd 0 {self.corner.vdd:g}", "vvss vss 0 0"]
        for pin in self.inputs:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
        for pin in self.outputs:
            lines.append(f"c{pin.lower()} {pin.lower()} 0 1f")
        lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "option seed=1"]
        lines.append("save " + " ".join(self.signals()))
        for number, run in enumerate(self.runs):
            for pin in self.inputs:
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl_vector(run.sources[pin])}")
            for pin in self.outputs:
                lines.append(f"alter c{pin.lower()} = {run.loads.get(pin, 0.0):.6e}")
            step = run.resolution
            lines.append(f"tran {step / 10:.6e} {run.stop:.9e} {run.start:.9e} {step:.6e}")
            lines.append(f"wrdata run{number}.txt {' '.join(self.signals())}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self):
        """Run every point; returns one dict of waveforms per run."""
        if not self.runs:
            raise SpiceError(f"{self.cell}: no runs to simulate")
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "bench.sp").write_text(self.deck())
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with (self.folder / "bench.log").open("w") as log:
            result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment)
        text = (self.folder / "bench.log").read_text()
        if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.MULTILINE):
            raise SpiceError(f"{self.folder / 'bench.log'}: ngspice failed (exit {result.returncode})")
        waves = []
        for number in range(len(self.runs)):
            try:
                waves.append(read_wrdata(self.folder / f"run{number}.txt", self.names()))
            except MeasureError as error:
                raise SpiceError(str(error)) from None
        return waves
