# ---------------------------------------------------------------------------
# spice.py: ngspice runs for the command benches
# ---------------------------------------------------------------------------
"""Writes a deck around the corner's header and the cells' netlist, runs ngspice in
batch mode on one thread, and reads back printed figures and written vectors."""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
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


def _raw_header(path):
    """(names, offset of the data) of an ngspice binary raw file with real vectors."""
    with open(path, "rb") as raw:
        head = raw.read(1 << 16)
    mark = head.find(b"Binary:\n")
    if mark < 0:
        raise SimulationError(f"{path.name} has no binary section")
    text = head[:mark].decode("ascii", errors="replace")
    if not re.search(r"(?m)^Flags:\s*real\s*$", text):
        raise SimulationError(f"{path.name} does not hold real vectors")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", text)
    listing = text.split("Variables:\n", 1)
    if not count or len(listing) != 2:
        raise SimulationError(f"{path.name} has no variable list")
    names = []
    for line in listing[1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names.append(words[1].lower())
    if len(names) != int(count[1]) or not names or names[0] != "time":
        raise SimulationError(f"{path.name} lists {len(names)} variables, not {count[1]} starting with time")
    return names, mark + len("Binary:\n")


def read_raw(path):
    """{name: vector} of an ngspice binary raw file; a record cut short at the end is dropped."""
    names, offset = _raw_header(path)
    data = np.fromfile(path, dtype="<f8", offset=offset)
    rows = data.size // len(names)
    if rows < 2:
        raise SimulationError(f"{path.name} holds {rows} points")
    data = data[:rows * len(names)].reshape(rows, len(names))
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not a number")
    return {name: data[:, index] for index, name in enumerate(names)}


def last_time(path):
    """Time of the last whole record of a raw file that ngspice is still writing; 0 before the first."""
    try:
        names, offset = _raw_header(path)
    except (OSError, SimulationError):
        return 0.0
    size = Path(path).stat().st_size - offset
    record = 8 * len(names)
    if size < record:
        return 0.0
    with open(path, "rb") as raw:
        raw.seek(offset + (size // record - 1) * record)
        return float(np.frombuffer(raw.read(8), dtype="<f8")[0])


RUNS = "runs.csv"
_RECORD = threading.Lock()


def wait_timed(process, timeout=None):
    """Wait for a child and return its (exit code, CPU seconds); past timeout seconds it is killed.

    os.wait4 reaps this child alone, so runs in parallel threads each get their own CPU time."""
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire) if timeout else None
    if timer:
        timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        if timer:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise subprocess.TimeoutExpired(process.args, timeout)
    return process.returncode, usage.ru_utime + usage.ru_stime


def record_run(folder, name, wall, cpu):
    """One line of runs.csv: the run's name, wall and CPU seconds."""
    with _RECORD:
        path = Path(folder) / RUNS
        fresh = not path.is_file()
        with open(path, "a") as out:
            if fresh:
                out.write("run,wall_s,cpu_s\n")
            out.write(f"{name},{wall:.2f},{cpu:.2f}\n")


# ---------------------------------------------------------------------------
# Runs side by side
# ---------------------------------------------------------------------------
LEAST_WORKERS = 2


def free_cores(loadavg="/proc/loadavg"):
    """Cores that no runnable task holds now; the reading thread itself is not counted."""
    try:
        running = int(Path(loadavg).read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 0
    return max(0, (os.cpu_count() or 1) - max(0, running - 1))


def side_by_side(function, jobs, least=LEAST_WORKERS, cores=free_cores, pause=0.5):
    """[function(job) for job in jobs], run in threads: least of them at once always, more while a core is free.

    Each ngspice run is one thread, so every job is one core. A job beyond least starts at
    least pause seconds after the one before, so that the earlier run shows in the count."""
    jobs = list(jobs)
    results = [None] * len(jobs)
    failures = []
    state = threading.Condition()
    counts = {"next": 0, "active": 0, "claimed": -math.inf}

    def claim():
        if counts["active"] < least:
            return True
        return time.monotonic() - counts["claimed"] >= pause and cores() > 0

    def worker():
        while True:
            with state:
                while True:
                    if failures or counts["next"] >= len(jobs):
                        return
                    if claim():
                        break
                    state.wait(pause)
                index = counts["next"]
                counts["next"] += 1
                counts["active"] += 1
                counts["claimed"] = time.monotonic()
            try:
                results[index] = function(jobs[index])
            except BaseException as error:
                with state:
                    failures.append((index, error))
            finally:
                with state:
                    counts["active"] -= 1
                    state.notify_all()

    threads = [threading.Thread(target=worker) for _ in range(max(least, os.cpu_count() or 1))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise min(failures, key=lambda failure: failure[0])[1]
    return results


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
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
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

    def transient(self, name, body, stop, probes, report=None, every=60.0):
        """Run one transient deck in batch mode with its vectors streamed to a raw file.

        The deck holds its own .tran; probes are node or branch names for .save. While ngspice
        runs, report(simulated_seconds, stop) is called about every `every` seconds of wall time."""
        deck = self.folder / f"{name}.sp"
        raw = self.folder / f"{name}.raw"
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{LEVELS / level}"' for level in self.levels]
        lines += [body.strip(), ".save " + " ".join(probes), ".end", ""]
        deck.write_text("\n".join(lines))
        raw.unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, deck.name], cwd=self.folder, stdout=out,
                                       stderr=subprocess.STDOUT)
            found = {}
            waiter = threading.Thread(target=lambda: found.update(cpu=wait_timed(process)[1]))
            waiter.start()
            while waiter.is_alive():
                waiter.join(timeout=every)
                if waiter.is_alive() and report is not None and raw.is_file():
                    report(last_time(raw), stop)
        record_run(self.folder, name, time.monotonic() - start, found.get("cpu", 0.0))
        text = log.read_text(errors="replace")
        found = FATAL.search(text)
        if process.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {process.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
        vectors = read_raw(raw)
        if vectors["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the run ends at {vectors['time'][-1]:.4g} s, not {stop:.4g} s")
        missing = [probe for probe in probes if probe.lower() not in vectors]
        if missing:
            raise SimulationError(f"{name}: the raw file holds no {', '.join(missing)}")
        return Result(text, read_values(text), vectors)

    def run(self, name, body, probes=(), minutes=60, commands=()):
        """Run one deck; probes are ngspice expressions written as vectors, commands run after the analysis."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(name, body, probes, commands))
        # ngspice's notes go to stderr unbuffered and can split a printed value in a shared log
        log = self.folder / f"{name}.log"
        notes = self.folder / f"{name}.err"
        start = time.monotonic()
        with open(log, "w") as out, open(notes, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=err)
            returncode, cpu = wait_timed(process, minutes * 60)
        record_run(self.folder, name, time.monotonic() - start, cpu)
        text = log.read_text(errors="replace")
        found = FATAL.search(text) or FATAL.search(notes.read_text(errors="replace"))
        if returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
        result = Result(text, read_values(text))
        if probes:
            result.vectors = read_vectors(self.folder / f"{name}.dat", list(probes))
        return result


def command(name, main):
    """Run a bench's main and exit with its code; a run that cannot go on is one line on stderr and code 1."""
    try:
        code = main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {' '.join(str(error).split())}", file=sys.stderr)
        code = 1
    sys.exit(code or 0)
