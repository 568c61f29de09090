# ----------------------------------------------------------------------------
# bench.py: decks, stimulus and ngspice runs of the command benches
# ----------------------------------------------------------------------------
"""Shared parts of the command benches.

Each bench runs inside signoff's run folder ($SIGNOFF_DIR) with the corner's
header ($SIGNOFF_HEADER) and the listed blocks ($SIGNOFF_NETLIST). Figures go
to standard output as `name = value`; everything else goes to stderr.
"""

import concurrent.futures
import multiprocessing
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import waveform

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
SEQ_NETLIST = ROOT / "build" / "synth" / "tcam_seq.sp"
CIRCUIT = ROOT / "circuit"

CPU_SUFFIX = ".cpu_s"    # ngspice's CPU seconds, written beside each run's log
BEGUN_SUFFIX = ".begun"  # written as ngspice starts: a run stopped from outside leaves it alone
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
    # (name, vector, time): values read once at an instant by a measure, for
    # nodes too many to save as waveforms
    measures: list = field(default_factory=list)
    options: str = "method=gear reltol=1e-3"
    uic: bool = False

    def text(self, wave_file):
        lines = [self.title, self.header]
        lines += [f".include {path}" for path in self.includes]
        lines += [f".option {self.options}{cold_options(self.header)}", *self.body]
        start = " uic" if self.uic else ""
        lines += [f".tran {self.step:.4g} {self.stop:.6g} 0 {self.step:.4g}{start}"]
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=7", *save_lines(self.saves + [measure[1] for measure in self.measures]), "run",
                  f"wrdata {wave_file} " + " ".join(self.saves), "rusage traniter trantime",
                  *[f"meas tran {name} find {vector} at={time:.6g}" for name, vector, time in self.measures],
                  *self.control, ".endc", ".end", ""]
        return "\n".join(lines)


SAVE_LINE = 100          # vectors a save line: a longer one is refused as 'too many args'


def save_lines(vectors):
    """save commands for vectors, a limited number on each line."""
    return ["save " + " ".join(vectors[start:start + SAVE_LINE]) for start in range(0, len(vectors), SAVE_LINE)]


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


PROBLEM = re.compile(r"\berror\b|timestep too small|singular matrix|aborted|source stepping failed|solution failed|"
                     r"too many args", re.I)


def _ngspice(deck, folder, name, cpu_limit_s):
    """One ngspice run of deck in folder: (return code, output, problem lines)."""
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck.text(f"{name}.txt"))
    log(f"ngspice {deck_file}")
    return ngspice(folder, name, ["-b", deck_file.name], cpu_limit_s=cpu_limit_s)


def ngspice(folder, name, arguments, commands=None, cpu_limit_s=None):
    """ngspice with arguments in folder, commands on its standard input.

    Leaves NAME.begun as it starts, NAME.cpu_s with its CPU seconds and
    NAME.log with its output; returns (return code, standard output, problem
    lines). A run that reaches its CPU limit fails here.
    """
    cpu_limit_s = cpu_limit_s or RUN_LIMIT_S
    environ = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_limit_s, cpu_limit_s))

    (folder / f"{name}{BEGUN_SUFFIX}").write_text(" ".join(arguments) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", *arguments], cwd=folder, env=environ, input=commands,
                              capture_output=True, text=True, preexec_fn=limit)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        (folder / f"{name}{CPU_SUFFIX}").write_text(f"{seconds:.1f}\n")
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode in (-signal.SIGXCPU, -signal.SIGKILL) and seconds >= cpu_limit_s - 1:
        raise SimulationError(f"{name}: ngspice stopped at its limit of {cpu_limit_s} CPU-seconds")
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


# One ngspice run's limit, in CPU time, which a busy machine stretches less
# than wall time: a whole-macro run takes 20 to 45 CPU-minutes, by how much
# memory traffic the runs beside it make.
RUN_LIMIT_S = 75 * 60


def run(deck, folder, name, cpu_limit_s=RUN_LIMIT_S):
    """Run one deck in folder; returns the waveforms read back.

    A run that ngspice stops, or whose output names a problem, fails the
    bench: it is never run again with other options.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    code, stdout, problems = _ngspice(deck, folder, name, cpu_limit_s)
    if code != 0 or problems:
        raise SimulationError(f"{name}: ngspice failed ({code}): " + "; ".join(problems[:5]))
    iterations = re.search(r"Transient iterations\s*=\s*(\d+)", stdout)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", stdout)
    if iterations and seconds and int(iterations.group(1)):
        log(f"{name}: {int(iterations.group(1))} iterations, {float(seconds.group(1)):.1f} s, "
            f"{1e3 * float(seconds.group(1)) / int(iterations.group(1)):.2f} ms per iteration")
    try:
        waves = waveform.read_wrdata(folder / f"{name}.txt", deck.saves)
    except waveform.MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    waves.update(read_measures(stdout, [measure[0] for measure in deck.measures], name))
    return waves


def read_measures(stdout, names, run_name="ngspice"):
    """{name: value} of the measures that ngspice printed; a missing one fails."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                raise SimulationError(f"{run_name}: measure {words[0]} reads {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{run_name}: no value for measure " + ", ".join(missing[:5]))
    return found


def cell_includes(corner):
    return [corner.netlist, STDCELLS]


# ----------------------------------------------------------------------------
# runs split at a snapshot
# ----------------------------------------------------------------------------
SNAPSHOT_SUFFIX = ".snap"

# snload sources the deck it is given: a .control section in it would run the
# deck from time 0 and leave that run paused for `resume` instead of the
# snapshot. The snapshot brings its own transient job, so a resumed run ends
# at the saved run's .tran stop whatever the loaded deck says. snsave and
# snload report most of their failures without the word error.
SNAPSHOT_PROBLEM = re.compile(r"is ignored|will be ignored|not implemented|only saving of tran|zero written|"
                              r"unable to read|loaded num|size for vector|but got \d+ for|no circuit loaded|"
                              r"circuit not parsed", re.I)


def snapshot_problems(output):
    """problem_lines() and the lines of a snapshot that was not saved or loaded whole."""
    return problem_lines(output) + [line for line in output.splitlines()
                                    if SNAPSHOT_PROBLEM.search(line) and not PROBLEM.search(line)]


def _measures_before(deck, name, at):
    """Names of the deck's measures, all of which must lie at or before `at`."""
    late = [measure for measure, _, time in deck.measures if time > at]
    if late:
        raise SimulationError(f"{name}: measures after {at:g} s cannot be split at a snapshot: "
                              + ", ".join(late[:5]))
    return [measure for measure, _, _ in deck.measures]


def _waves(deck, folder, name, code, at=None):
    """Waveforms of a run, which with `at` must have stopped just past it
    and saved NAME.snap."""
    output = (folder / f"{name}.log").read_text()
    problems = snapshot_problems(output)
    if at is not None and not code and not problems and f"Snapshot saved to {name}{SNAPSHOT_SUFFIX}." not in output:
        problems = ["no snapshot saved"]
    if code != 0 or problems:
        raise SimulationError(f"{name}: ngspice failed ({code}): " + "; ".join(problems[:5]))
    try:
        waves = waveform.read_wrdata(folder / f"{name}.txt", deck.saves)
    except waveform.MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    if at is not None:
        if not at < waves["time"][-1] < deck.stop:
            raise SimulationError(f"{name}: the run ended at {waves['time'][-1]:g} s, not just past {at:g} s")
        log(f"{name}: snapshot at {waves['time'][-1]:g} s, "
            f"{(folder / f'{name}{SNAPSHOT_SUFFIX}').stat().st_size / 1e6:.1f} MB")
    return waves


def snapshot_run(deck, folder, name, at, cpu_limit_s=RUN_LIMIT_S):
    """Runs deck to its first step past `at` and saves its state there as
    NAME.snap; returns the waveforms up to that step."""
    measures = _measures_before(deck, name, at)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    head, run_line, tail = deck.text(f"{name}.txt").partition("\nrun\n")
    if not run_line:
        raise SimulationError(f"{name}: the deck has no run command to stop")
    pause = f"stop when time > {at:.9g}\nrun\nsnsave {name}{SNAPSHOT_SUFFIX}"
    (folder / f"{name}.sp").write_text(f"{head}\n{pause}\n{tail}")
    log(f"ngspice {folder / name}.sp, to {at:g} s and a snapshot")
    code, stdout, _ = ngspice(folder, name, ["-b", f"{name}.sp"], cpu_limit_s=cpu_limit_s)
    waves = _waves(deck, folder, name, code, at)
    waves.update(read_measures(stdout, measures, name))
    return waves


def resumed_run(deck, folder, name, snapshot, start, at=None, cpu_limit_s=RUN_LIMIT_S):
    """Runs deck on from the state that a snapshot run saved at `start` to
    the saved run's stop, or with `at` to its first step past `at`, saving
    its state there as NAME.snap for the next run of a chain; returns the
    waveforms after `start`.

    The deck must match the saved one node for node; its sources may differ
    after `start`, but each sets its breakpoints only from the first step the
    resumed run takes, which is as long as the deck's largest step. Its
    measures lie before `start` and are the saved run's.
    """
    _measures_before(deck, name, start)
    folder = Path(folder)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    netlist = deck.text(f"{name}.txt").partition("\n.control\n")[0]
    (folder / f"{name}.sp").write_text("\n".join([netlist, ".save " + " ".join(deck.saves), ".end", ""]))
    pause = [f"stop when time > {at:.9g}"] if at is not None else []
    keep = [f"snsave {name}{SNAPSHOT_SUFFIX}"] if at is not None else []
    commands = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                f"snload {name}.sp {snapshot}", "option numdgt=7", *pause, "resume", *keep,
                f"wrdata {name}.txt " + " ".join(deck.saves), "rusage traniter trantime", "quit", ""]
    log(f"ngspice {folder / name}.sp, resumed from {snapshot}" + (f" to {at:g} s and a snapshot" if pause else ""))
    code, _, _ = ngspice(folder, name, ["-p"], commands="\n".join(commands), cpu_limit_s=cpu_limit_s)
    waves = _waves(deck, folder, name, code, at)
    if not 0 < waves["time"][0] - start <= deck.step * (1 + 1e-9):
        raise SimulationError(f"{name}: the record starts at {waves['time'][0]:g} s, not one step "
                              f"after the snapshot at {start:g} s")
    return waves


def joined(before, after):
    """One record of a run saved as a snapshot and the run resumed from it,
    with the saved run's measures."""
    vectors = [name for name in before if np.ndim(before[name])]
    if set(vectors) != set(after):
        raise waveform.MeasurementError("the two records hold different vectors: "
                                        + ", ".join(sorted(set(vectors) ^ set(after))))
    if not after["time"][0] > before["time"][-1]:
        raise waveform.MeasurementError(f"the second record starts at {after['time'][0]:g} s, "
                                        f"not after the first one's end at {before['time'][-1]:g} s")
    return dict(before, **{name: np.concatenate((before[name], after[name])) for name in vectors})


def side_by_side(calls):
    """Each call (function, arguments) in a process of its own, all at once;
    returns their results in order, or raises the first call's error.

    Processes, not threads: ngspice() takes a run's CPU time from all the
    finished children of its process, which would count a neighbour's too.
    """
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(len(calls), mp_context=context) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        concurrent.futures.wait(futures)
        return [future.result() for future in futures]
