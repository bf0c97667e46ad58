# ------------------------------------------------------------------------------
# spice.py                 ngspice batch runs for the benches
# ------------------------------------------------------------------------------

import fcntl
import os
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run even when ngspice exits 0
FATAL_MARKS = ("error", "timestep too small", "singular matrix", "aborted",
               "no such vector", "no such command", "fatal")
HARMLESS = ("warning", "no compatibility mode selected")


class SimulationError(RuntimeError):
    pass


FIGURE_LINE = re.compile(r"^\s*\w+ = [-+0-9.eE]+\s*$")


def fatal_line(text):
    """The first line of a log that voids the run, or None."""
    for line in text.splitlines():
        low = line.lower()
        if FIGURE_LINE.match(line) or "->" in low:
            continue
        if any(mark in low for mark in FATAL_MARKS) and not any(quiet in low for quiet in HARMLESS):
            return line.strip()
    return None


# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------
# A lane deck holds up to about 3 GB, because every kit transistor carries
# its own copy of the binned models. The benches of all corners therefore
# share one count of ngspice processes, one per core and 3 GB of memory,
# taken by locking slot files under build/.

# A planted fault runs in a copy of the project, whose own slot files would not
# count against the main run's; READEQ_SLOT_FOLDER makes both take one set.
SLOT_FOLDER = ROOT / "build" / "ngspice-slots"
SLOT_MEMORY_GB = 3
SLOT_POLL = 0.5


def slot_limit(cpus, total_kb, requested=None):
    """One slot for each core and for each SLOT_MEMORY_GB, capped by a request."""
    count = max(1, min(cpus, total_kb // (SLOT_MEMORY_GB * 1024 * 1024)))
    # a share of the machine, for work beside other simulations
    if requested:
        count = max(1, min(count, int(requested)))
    return count


def slot_count():
    with open("/proc/meminfo") as info:
        total_kb = next(int(line.split()[1]) for line in info if line.startswith("MemTotal"))
    return slot_limit(os.cpu_count() or 1, total_kb, os.environ.get("READEQ_SLOTS"))


def slot_folder():
    return Path(os.environ.get("READEQ_SLOT_FOLDER") or SLOT_FOLDER)


def take_slot():
    """Lock a free slot file and return it; waits while every slot is taken."""
    folder = slot_folder()
    folder.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(SLOT_POLL)


def give_slot(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def cpu_seconds(pid):
    """User and system time of a running process, from /proc."""
    with open(f"/proc/{pid}/stat") as stat:
        fields = stat.read().rpartition(")")[2].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def cpu_minutes():
    """CPU time of this process and of every child it has waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def corner():
    """The corner's header, netlist and folder, as signoff sets them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


# Breakpoint floor
# This ngspice build keeps source breakpoints down to 1e-10 of the maximum
# step (0.5 zs at 5 ps), finer than the rounding of its own time sum. A source
# corner that falls on the time grid is then reached by a zeptosecond step, at
# which Newton iteration on the kit devices fails ('Timestep too small').
# A 1 fs floor moves no corner by more than 1 fs. ngspice honours minbreak only
# in the deck's own .tran card run by `run`, because a typed tran command copies
# every other option but this one.
MIN_BREAK = "1e-15"

SETTINGS = ["set num_threads=1", "option klu", "option rshunt=1e12",
            f"option minbreak={MIN_BREAK}", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10"]


def transient_card(run_lines):
    """The run lines with their tran line made a .tran card and `run`."""
    cards = [line for line in run_lines if line.split()[:1] == ["tran"]]
    if len(cards) > 1:
        raise ValueError("a deck holds one transient")
    lines = ["run" if line in cards else line for line in run_lines]
    return ["." + card for card in cards], lines


def control(run_lines, save):
    """A control block that runs once and writes the named vectors."""
    cards, lines = transient_card(run_lines)
    return "\n".join([
        *cards,
        ".control",
        *SETTINGS,
        *lines,
        *save,
        "quit 0",
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Cost counts
# ------------------------------------------------------------------------------
# Every run reads its own counts from ngspice-45 before each reset and at its
# end. `rusage tranpoints` gives every time point that the circuit solved,
# rejected ones included (a run that wrote 715 rows counted 788, 73 of them
# rejected). It adds up over all the runs, resumes and operating points of one
# circuit and starts again from 0 at `reset`.
# `inventory` gives the instances of the expanded circuit by device kind. Every
# kit FET subcircuit holds one BSIM4 instance, so the MOSFET kinds equal the
# `m.` lines of `listing expand` (281 on the slicer threshold deck), without
# the listing's copy of 48 binned models for each transistor (54 MB there).

COUNT_BEGIN = "readeq_count_begin"
COUNT_END = "readeq_count_end"
COUNT_COMMANDS = (f"echo {COUNT_BEGIN}", "inventory", "rusage tranpoints", f"echo {COUNT_END}")

# commands that would load or drop a circuit between two counts
CIRCUIT_COMMANDS = ("source", "mc_source", "remcirc", "setcirc", "circbyline")
COUNTED_BEFORE = ("reset", "quit", "exit")

MOSFET_KINDS = re.compile(r"BSIM[1-4]\w*|B[34]SOI\w*|HiSIM\w*|Mos\d|VDMOS|SOI3|NUMOS")
INVENTORY_LINE = re.compile(r"^\s*([A-Za-z][\w.]*)\s*:\s*(\d+)\s*$")
POINTS_LINE = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$")
PROMPT = re.compile(r"^ngspice \d+ -> ")


def first_word(line):
    words = line.split()
    return words[0].lower() if words else ""


def counted(deck):
    """The deck with a count before each reset and quit of its control block, and at its end."""
    lines, blocks, inside = [], 0, False
    for line in deck.splitlines():
        word = first_word(line)
        if word == ".control":
            blocks += 1
            inside = True
        elif inside and word == ".endc":
            lines.extend(COUNT_COMMANDS)
            inside = False
        elif inside and word in COUNTED_BEFORE:
            lines.extend(COUNT_COMMANDS)
        elif inside and word in CIRCUIT_COMMANDS:
            raise SimulationError(f"a counted deck cannot run '{word}' in its control block")
        lines.append(line)
    if blocks != 1 or inside:
        raise SimulationError(f"a counted deck needs one closed control block, not {blocks}")
    return "\n".join(lines) + "\n"


def read_count(lines, where):
    """(time points, kit transistors) from the lines of one count."""
    points, transistors, inventory = [], 0, False
    for line in lines:
        if not line.strip() or PROMPT.match(line):
            continue
        points_match = POINTS_LINE.match(line)
        kind_match = INVENTORY_LINE.match(line)
        if line.strip() == "Circuit Inventory" and not inventory:
            inventory = True
        elif points_match:
            points.append(int(points_match[1]))
        elif inventory and kind_match:
            if MOSFET_KINDS.fullmatch(kind_match[1]):
                transistors += int(kind_match[2])
        else:
            raise SimulationError(f"{where}: unread line in a count: {line.strip()}")
    if not inventory or len(points) != 1:
        raise SimulationError(f"{where}: a count needs one inventory and one time point figure")
    return points[0], transistors


def split_counts(text, where):
    """The log without its counts, and each count as (time points, kit transistors)."""
    kept, blocks, block = [], [], None
    for line in text.splitlines(keepends=True):
        mark = line.strip()
        if mark == COUNT_BEGIN:
            if block is not None:
                raise SimulationError(f"{where}: a count opens inside another")
            block = []
        elif mark == COUNT_END:
            if block is None:
                raise SimulationError(f"{where}: a count closes that never opened")
            blocks.append(read_count(block, where))
            block = None
        elif block is not None:
            block.append(line)
        else:
            kept.append(line)
    if block is not None:
        raise SimulationError(f"{where}: a count never closes")
    return "".join(kept), blocks


# Ledger of the bench
# Threads of one bench share it. A bench that ran ngspice in another process
# would find its runs missing here, and none does.
LEDGER = {"runs": [], "uncounted": []}
LEDGER_LOCK = threading.Lock()


def record(name, blocks):
    """Keep one run's counts and print them; blocks come from split_counts."""
    points = sum(count for count, _ in blocks)
    device_points = sum(count * transistors for count, transistors in blocks)
    transistors = sorted({transistors for _, transistors in blocks})
    with LEDGER_LOCK:
        LEDGER["runs"].append((name, points, device_points, transistors[-1]))
    print(f"ngspice {name}: {points} time points on " + " and ".join(map(str, transistors))
          + " kit transistors", flush=True)


def uncounted(name, reason):
    with LEDGER_LOCK:
        LEDGER["uncounted"].append(f"{name} ({reason})")


def totals():
    """Time points and kit-device time points over every run of the bench."""
    with LEDGER_LOCK:
        if LEDGER["uncounted"]:
            raise SimulationError("runs left uncounted: " + ", ".join(LEDGER["uncounted"]))
        return (sum(run[1] for run in LEDGER["runs"]),
                sum(run[2] for run in LEDGER["runs"]))


def kit_transistors():
    """The most kit transistors that any deck of the bench held."""
    totals()
    with LEDGER_LOCK:
        return max((run[3] for run in LEDGER["runs"]), default=0)


def count_lines():
    """The bench's last figures."""
    points, device_points = totals()
    return [f"time_points = {points}", f"device_points = {device_points}"]


def start(deck, folder, name):
    """Start a run in the background; finish() waits for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(counted(deck))
    slot = take_slot()
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, path, log, slot


def finish(handle):
    """Wait for a run and return its log text, or raise if it failed."""
    process, path, log, slot = handle
    status = process.wait()
    give_slot(slot)
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{path}: ngspice exited {status}, see {log.name}")
    fatal = fatal_line(text)
    if fatal:
        raise SimulationError(f"{path}: {fatal}")
    text, blocks = split_counts(text, path)
    if not blocks:
        raise SimulationError(f"{path}: ngspice printed no count, see {log.name}")
    record(path.stem, blocks)
    return text


def run(deck, folder, name):
    """Write the deck, run ngspice in batch and return its log text."""
    return finish(start(deck, folder, name))


# ------------------------------------------------------------------------------
# Interactive runs
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so a circuit is expanded once and run many times.

    Expanding the kit's transistor subcircuits grows faster than linearly with
    their count, which makes a whole lane cost about 40 s before its first
    time step; searches therefore alter sources between runs in one session.
    """

    def __init__(self, deck, folder, name, transient):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.path = folder / f"{name}.sp"
        # the transient is the deck's own card, so `run` keeps minbreak
        body, end, tail = deck.rpartition(".end")
        if not end or tail.strip():
            raise SimulationError(f"{self.path}: the deck does not close with .end")
        self.path.write_text(f"{body}.tran {transient}\n.end\n")
        self.log = open(folder / f"{name}.log", "w")
        self.slot = take_slot()
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.counts = []
        self.closed = False
        self.command(*SETTINGS)

    def command(self, *lines):
        """Send commands and return what ngspice printed, or raise on an error."""
        if any(line.split()[:1] == ["tran"] for line in lines):
            raise ValueError("a session runs its own .tran card with `run`")
        if any(first_word(line) in CIRCUIT_COMMANDS for line in lines):
            raise ValueError("a session keeps the circuit it started with")
        sent = []
        for line in lines:
            if first_word(line) == "reset":
                sent.extend(COUNT_COMMANDS)
            sent.append(line)
        self.marks += 1
        mark = f"end_of_command_{self.marks}"
        try:
            for line in (*sent, f"echo {mark}"):
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.path}: ngspice has exited") from None
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.path}: ngspice exited, see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            text.append(line)
        self.log.flush()
        fatal = fatal_line("".join(text))
        if fatal:
            raise SimulationError(f"{self.path}: {fatal}")
        text, blocks = split_counts("".join(text), self.path)
        self.counts.extend(blocks)
        return text

    def count(self):
        """Read the circuit's last count and keep the session's counts in the ledger."""
        self.command(*COUNT_COMMANDS)
        record(self.path.stem, self.counts)

    def close(self):
        if not self.closed:
            self.closed = True
            # a failed count leaves the bench with an uncounted run, which fails it
            try:
                if self.process.poll() is not None:
                    raise SimulationError("ngspice had exited")
                self.count()
            except SimulationError as error:
                uncounted(self.path.stem, error)
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        if self.slot is not None:
            give_slot(self.slot)
            self.slot = None
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def printed_figures(text):
    """The `name = number` lines of a bench log, as a dict."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values
