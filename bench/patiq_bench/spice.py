# ---------------------------------------------------------------------------
# spice.py: ngspice runs for the command benches
# ---------------------------------------------------------------------------
"""Writes a deck around the corner's header and the cells' netlist, runs ngspice in
batch mode on one thread, and reads back printed figures and written vectors."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ROOT / "spice"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Result:
    log: str
    values: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        if name not in self.values:
            raise SimulationError(f"ngspice printed no value for {name}")
        return self.values[name]


def read_values(text):
    """{name: last value} of the 'name = number' lines; a failed measure raises."""
    values = {}
    for line in text.splitlines():
        if match := FAILED.match(line):
            raise SimulationError(f"measure {match[1] or match[2]} failed")
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


def read_vectors(path, names):
    """wrdata writes x y pairs for every vector; keep one time column and each y."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path.name} holds {data.shape[1]} columns, not {2 * len(names)}")
    vectors = {"time": data[:, 0]}
    for index, name in enumerate(names):
        vectors[name] = data[:, 2 * index + 1]
    return vectors


@dataclass
class Session:
    """One corner: the header (models, temperature, vdd) and the cells' netlist."""

    header: Path
    netlist: Path
    folder: Path
    levels: tuple = ()

    @classmethod
    def from_environment(cls, levels=()):
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this through signoff") from None
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return cls(header, netlist, folder, tuple(levels))

    @property
    def vdd(self):
        return float(os.environ.get("SIGNOFF_VDD", "nan"))

    def deck(self, name, body, probes=(), commands=()):
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{LEVELS / level}"' for level in self.levels]
        lines += [body.strip(), ".control", "run", *commands]
        if probes:
            lines.append(f"wrdata {name}.dat " + " ".join(probes))
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, body, probes=(), minutes=60, commands=()):
        """Run one deck; probes are ngspice expressions written as vectors, commands run after the analysis."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(name, body, probes, commands))
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        text = log.read_text(errors="replace")
        found = FATAL.search(text)
        if done.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {done.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
        result = Result(text, read_values(text))
        if probes:
            result.vectors = read_vectors(self.folder / f"{name}.dat", list(probes))
        return result
