# ----------------------------------------------------------------------
# ngspice.py   Runs a bench deck in its own folder
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def spiceinit_text():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def corner_from_environment():
    """Corner settings that signoff passes to a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise SimulationError("bench needs " + ", ".join(missing) + " from signoff")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dvdd": float(os.environ["SIGNOFF_DVDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "res": os.environ.get("SIGNOFF_RES") or "typ",
    }


def run(deck_text, folder, name):
    """Write the deck into folder, run ngspice in batch mode there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail} (see {log})")
    return text


# Solver recipes in the order tried. Which one fails on a node that carries
# almost no DC current is luck, so a bench tries both and says which served.
# The shunt is 1 Tohm, because ngspice also shunts each device's inner
# nodes, and at 1 Gohm the ring's load gates drew 20 nA through the
# 800 kohm line filter, 17 mV (doc/notes/rshunt-filtered-lines.md).
SOLVERS = (".option method=trap klu rshunt=1e12", ".option method=trap rshunt=1e12")


def with_solvers(what, run, solvers=SOLVERS):
    """run(options) with each of solvers in turn, until one succeeds: (result, options)."""
    for options in solvers:
        try:
            return run(options), options
        except SimulationError as error:
            print(f"{what} failed with '{options}': {error}", file=sys.stderr)
    raise SimulationError(f"{what}: failed with every solver")


# ----------------------------------------------------------------------
# Jobs side by side
# ----------------------------------------------------------------------
# A bench runs its ngspice jobs one after another while the machine is
# full, because signoff runs corners side by side on every core. signoff's
# fault runs hold each fault to two corners at a time, and the spec runs
# end with one or two long benches, which leaves cores idle. A bench's next
# independent job then starts beside the one still running, at most WIDTH
# at a time, when the simulator runs of other processes (ngspice, and
# Icarus's vvp for the logic bench) and the bench's own leave a core free.
# A job that waits for a core looks again every POLL seconds, and starts at
# once when a job of its own ends. Each run keeps one thread, and the
# callers make no figure depend on which jobs ran together.
WIDTH = 2
POLL  = 5.0
BUSY  = ("ngspice", "vvp")


def others_running():
    """Number of simulator processes on the machine that this process did not start."""
    me = os.getpid()
    count = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.find("(") + 1:stat.rfind(")")]
        state, parent = stat[stat.rfind(")") + 2:].split()[:2]
        if name in BUSY and int(parent) != me and state not in ("Z", "X"):
            count += 1
    return count


class SideBySide:
    """Starts jobs in threads, one beside another only while a core is free."""

    def __init__(self, width=WIDTH, cores=None, others=others_running, poll=POLL):
        self.width = width
        self.cores = cores or os.cpu_count() or 1
        self.others = others
        self.poll = poll
        self.pool = ThreadPoolExecutor(max_workers=width)
        self.active = []

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.pool.shutdown(wait=True)

    def busy(self):
        self.active = [future for future in self.active if not future.done()]
        return len(self.active)

    def submit(self, function, *args, **kwargs):
        """A future of function(*args, **kwargs), started once the rule allows."""
        while self.busy() and (self.busy() >= self.width or self.others() + self.busy() >= self.cores):
            wait(self.active, timeout=self.poll, return_when=FIRST_COMPLETED)
        future = self.pool.submit(function, *args, **kwargs)
        self.active.append(future)
        return future
