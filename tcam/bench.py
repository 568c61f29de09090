# ----------------------------------------------------------------------------
# bench.py: decks, stimulus and ngspice runs of the command benches
# ----------------------------------------------------------------------------
"""Shared parts of the command benches.

Each bench runs inside signoff's run folder ($SIGNOFF_DIR) with the corner's
header ($SIGNOFF_HEADER) and the listed blocks ($SIGNOFF_NETLIST). Figures go
to standard output as `name = value`; everything else goes to stderr.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import waveform

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
SEQ_NETLIST = ROOT / "build" / "synth" / "tcam_seq.sp"
CIRCUIT = ROOT / "circuit"

CPU_SUFFIX = ".cpu_s"    # ngspice's CPU seconds, written beside each run's log
EDGE = 60e-12            # pin rise and fall time
SOURCE_OHMS = 200        # pin source impedance
HOLD = 0.3e-9            # inputs change this long after CLK rise
# The bias pin: 10 uA sunk from the pin, and the pad's own capacitance
# (pad, ESD diodes and wire, about 1 pF), which the pin node lacked: it was
# the node named in three of the four runs stopped by a too-small step.
IBIAS_SOURCE = "ibias ibias 0 10u"
IBIAS_PAD = "c_ibias_pad ibias 0 1p"


class SimulationError(RuntimeError):
    """ngspice failed, or its output is not what the bench expects."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def guarded(main, name):
    """Runs a bench's main; a bench that cannot finish fails its run."""
    try:
        main()
    except Exception as error:
        log(f"{name} bench failed: {error}")
        sys.exit(1)


def figure(name, value, digits=6):
    """One figure on standard output; signoff files it under the bench's name."""
    print(f"{name} = {value:.{digits}g}", flush=True)


# ----------------------------------------------------------------------------
# corner
# ----------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                  "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        environ = os.environ
        return cls(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                   float(environ["SIGNOFF_TEMP"]), Path(environ["SIGNOFF_HEADER"]),
                   Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]),
                   environ.get("SIGNOFF_SEED", ""))

    def header_at(self, vdd, temp):
        """The corner's header text with another supply and temperature."""
        text = self.header.read_text()
        if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
            raise SimulationError(f"{self.header}: no .temp or vdd line to move")
        text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
        return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text, flags=re.M)


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------
def pwl(events, initial, vdd, edge=EDGE):
    """PWL text of a digital pin: events are (time, level 0/1) in order."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in events:
        if new == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"event at {time:g} is not after {points[-1][0]:g}")
        points.append((time, level * vdd))
        points.append((time + edge, new * vdd))
        level = new
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pin_source(name, node, events, initial, vdd):
    """A pin driven through the source impedance."""
    return [f"v_{name} {name}_src 0 {pwl(events, initial, vdd)}",
            f"r_{name} {name}_src {node} {SOURCE_OHMS}"]


@dataclass
class Clock:
    period: float
    start: float = 2e-9          # first rise

    def rise(self, cycle):
        return self.start + cycle * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.period / 2

    def events(self, cycles):
        events = []
        for cycle in range(cycles):
            events += [(self.rise(cycle), 1), (self.fall(cycle), 0)]
        return events


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
@dataclass
class Deck:
    title: str
    header: str
    includes: list = field(default_factory=list)
    body: list = field(default_factory=list)
    stop: float = 0.0
    # The largest step. At 200 ps the slice at ff 1.32 V 85 C and sf 1.08 V
    # -40 C stepped over the replica detector's approach to its threshold
    # and stopped with 'timestep too small' as it fired; 50 ps ran through.
    step: float = 50e-12
    saves: list = field(default_factory=list)
    control: list = field(default_factory=list)
    options: str = "method=gear reltol=1e-3"
    uic: bool = False

    def text(self, wave_file):
        lines = [self.title, self.header]
        lines += [f".include {path}" for path in self.includes]
        lines += [f".option {self.options}{cold_options(self.header)}", *self.body]
        start = " uic" if self.uic else ""
        lines += [f".tran {self.step:.4g} {self.stop:.6g} 0 {self.step:.4g}{start}"]
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=7", "save " + " ".join(self.saves), "run",
                  f"wrdata {wave_file} " + " ".join(self.saves), "rusage traniter trantime",
                  *self.control, ".endc", ".end", ""]
        return "\n".join(lines)


# Below 0 C the conductance of nodes between off devices falls under the
# default pivot tolerance (1e-13 S), and the whole macro's operating point at
# ss 1.08 V -40 C spent more than 17 CPU-minutes reordering the matrix; with
# pivtol at 1e-18 it takes 45 s. No warm run needs it, and warm runs keep
# the default that their figures were taken with.
COLD_OPTIONS = " pivtol=1e-18"


def cold_options(header):
    """Options that a deck needs below 0 C, read from its header's last
    .temp (ngspice's 27 C where there is none)."""
    temps = re.findall(r"^\.temp\s+(\S+)", header, re.M)
    return COLD_OPTIONS if temps and float(temps[-1]) < 0 else ""


PROBLEM = re.compile(r"\berror\b|timestep too small|singular matrix|aborted|source stepping failed|solution failed", re.I)


def _ngspice(deck, folder, name, timeout_s):
    """One ngspice run of deck in folder: (return code, output, problem lines)."""
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck.text(f"{name}.txt"))
    environ = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    log(f"ngspice {deck_file}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, env=environ,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as expired:
        parts = [part if isinstance(part, bytes) else part.encode()
                 for part in (expired.stdout, expired.stderr) if part]
        (folder / f"{name}.log").write_bytes(b"".join(parts))
        raise SimulationError(f"{name}: ngspice took longer than {timeout_s} s") from None
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        (folder / f"{name}{CPU_SUFFIX}").write_text(f"{seconds:.1f}\n")
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    return done.returncode, done.stdout, problem_lines(output)


def problem_lines(output):
    """ngspice's lines that void a run.

    A failed operating point falls back to a transient one and leaves latches
    metastable, so source stepping that failed voids the run. A singular
    matrix met inside a gmin stepping that then completes is one of the
    stepping's own trial points, not the solution, and does not.
    """
    problems, stepping, pending = [], False, []
    for line in output.splitlines():
        lower = line.lower()
        if "gmin stepping" in lower and "starting" in lower:
            stepping = True
        elif "gmin stepping completed" in lower:
            stepping, pending = False, []
        elif "gmin stepping failed" in lower:
            problems += pending
            pending = []
        elif PROBLEM.search(line) and "no error" not in lower:
            if stepping and "singular matrix" in lower:
                pending.append(line)
            else:
                problems.append(line)
    return problems + pending


# One ngspice run's wall-time limit: the whole macro takes 18 to 23 CPU-minutes
# at four corners, and with eight runs sharing the machine its wall time is up
# to half as long again. At ss 1.08 V -40 C it had not finished after 44
# CPU-minutes, and the limit stops it.
RUN_LIMIT_S = 45 * 60


def run(deck, folder, name, timeout_s=RUN_LIMIT_S):
    """Run one deck in folder; returns the waveforms read back.

    A run that ngspice stops, or whose output names a problem, fails the
    bench: it is never run again with other options.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    code, stdout, problems = _ngspice(deck, folder, name, timeout_s)
    if code != 0 or problems:
        raise SimulationError(f"{name}: ngspice failed ({code}): " + "; ".join(problems[:5]))
    iterations = re.search(r"Transient iterations\s*=\s*(\d+)", stdout)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", stdout)
    if iterations and seconds and int(iterations.group(1)):
        log(f"{name}: {int(iterations.group(1))} iterations, {float(seconds.group(1)):.1f} s, "
            f"{1e3 * float(seconds.group(1)) / int(iterations.group(1)):.2f} ms per iteration")
    try:
        return waveform.read_wrdata(folder / f"{name}.txt", deck.saves)
    except waveform.MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None


def cell_includes(corner):
    return [corner.netlist, STDCELLS]
