import fcntl
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL = ROOT / "build" / "model" / "wicta_model"
BUILD_LOCK = ROOT / "build" / "model.lock"
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# LOADS
LOAD_SUBCIRCUITS = """\
* Input of a kit inverter (inv_1), the load of a logic input
.subckt bench_load_inverter in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1755 ad=0.1755 ps=1.84 pd=1.84
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.27 ad=0.27 ps=2.54 pd=2.54
.ends bench_load_inverter
* Clock gates of the first divider stage (div2_tspc: xp2, xp3, xn3, xn4). Its switching inner nodes add
* a third to the run time and move the tank by under 0.1 kHz, so the gates stand for it.
.subckt bench_load_divider in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.84 pd=3.84
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 as=0.5336 ad=0.5336 ps=4.42 pd=4.42
.ends bench_load_divider
* Input of a kit clkbuf_16 and 100 fF, the specified clk_out load
.subckt bench_load_clkbuf in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2268 ad=0.2268 ps=2.22 pd=2.22
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.54 ad=0.54 ps=4.54 pd=4.54
cload in vss 100f
.ends bench_load_clkbuf
"""


class SimulationError(RuntimeError):
    pass


def load_lines(nodes, load="inverter"):
    return "\n".join(f"xload_{node} {node} vdd 0 bench_load_{load}" for node in nodes)


# ENVIRONMENT

@dataclass
class Environment:
    """What signoff gives a command bench for one corner."""
    work: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float
    corner: str = ""
    log: list = field(default_factory=list)

    @classmethod
    def read(cls, environment=None):
        environment = os.environ if environment is None else environment
        try:
            work = Path(environment["SIGNOFF_DIR"]).resolve()
            header = Path(environment["SIGNOFF_HEADER"]).resolve()
            netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
            vdd = float(environment["SIGNOFF_VDD"])
            temperature = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"environment variable {missing} is not set") from None
        except ValueError:
            raise SimulationError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return cls(work, header, netlist, vdd, temperature, environment.get("SIGNOFF_CORNER", ""))

    def folder(self, *parts, init_extra=""):
        """An empty run folder under the work folder, with ngspice's start-up file."""
        folder = self.work.joinpath(*parts)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        init = self.work / ".spiceinit"
        text = init.read_text() if init.is_file() else SPICE_INIT
        (folder / ".spiceinit").write_text(text + init_extra)
        return folder


class CommandBench:
    """Environment, run folders, kit-cell includes and CPU counts of a command bench. Runs go side by
    side in threads, so the shared tables take a lock."""

    def __init__(self, subfolder=""):
        self.environment = Environment.read()
        self.work = self.environment.work
        self.header = self.environment.header
        self.netlist = self.environment.netlist
        self.vdd = self.environment.vdd
        self.temperature = self.environment.temperature
        self.corner = self.environment.corner
        self.subfolder = subfolder
        self.cpu = {}
        self.included = {}
        self.lock = threading.Lock()

    def parents(self, names, bench_text=""):
        with self.lock:
            key = (tuple(names), bench_text)
            if key not in self.included:
                cells = self.work / self.subfolder / ("kit_cells_" + "_".join(names) + ".spice")
                self.included[key] = parent_includes(self.netlist, names, cells, bench_text)
            return self.included[key]

    def count(self, part, cpu):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + cpu


# DECKS

def fill(text, fields, name):
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{name}: unfilled {left}")
    return text


def parent_includes(netlist, names, cells_path, bench_text=""):
    """Include lines for the parents of the listed leaves. A parent that the netlist already holds (a
    drawn block) is left to the netlist. The netlist holds the kit cells of the leaves only, so kit cells
    placed in a parent or in the bench's own text are copied from the kit's library into cells_path."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    paths = [ROOT / "analog" / f"{name}.sp" for name in names if name.lower() not in defined]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    text = "".join(path.read_text() for path in paths) + bench_text
    wanted = sorted({cell.lower() for cell in re.findall(r"sky130_fd_sc_hd__\w+", text)} - defined)
    lines = [f".include {path}" for path in paths]
    if wanted:
        library = KIT_CELLS.read_text()
        blocks = []
        for cell in wanted:
            found = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", library)
            if not found:
                raise SimulationError(f"{cell} is not in {KIT_CELLS}")
            blocks.append(found.group(0))
        cells_path.parent.mkdir(parents=True, exist_ok=True)
        cells_path.write_text("\n".join(blocks) + "\n")
        lines.append(f".include {cells_path}")
    return "\n".join(lines)


def inner_net(netlist, cell, instance, net):
    """Name of a net inside a subcircuit instance of a cell, as the netlist holds the cell: instance.net in
    a schematic, instance_net in a flat extracted layout, where Magic joins the path with an underscore."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", Path(netlist).read_text())
    if not body:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    text = body.group(0)
    flat = f"{instance}_{net}"
    if re.search(rf"(?im)^{instance}\s", text):
        return f"{instance}.{net}"
    if re.search(rf"(?i)(?<![\w.]){flat}(?![\w.])", text):
        return flat
    raise SimulationError(f"{cell} in {netlist} has neither an instance {instance} nor a net {flat}")


# PROCESSES

def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# CORES
# signoff runs as many benches side by side as the machine has cores, and a command bench runs up to four
# simulations of its own side by side, so a sign-off run kept about twice as many simulations as cores
# busy. Eight copies of one 30 ns TDC run on 8 cores took 31.7 CPU s each against 28.2 alone, and sixteen
# took 42.4 s each, so the surplus cost a third more CPU for the same work. Every simulation of a command
# bench therefore holds one of as many core slots as the machine has cores, a lock file each under
# $TMPDIR, shared by every bench of every run on the machine; the flow holds one for each of its threads.
# Waiting requests queue as ticket files, the bench that started first served first, as signoff starts
# the longest benches first, and then in the order asked; a bench that runs its simulations one after
# another would otherwise lose each free slot to the benches that keep several waiting. The kernel drops
# a slot's or a ticket's lock when its holder ends, however it ends, and a ticket with no holder is
# removed. The slots order runs in time and change no result.
CORE_FOLDER = Path(os.environ.get("TMPDIR") or "/tmp") / f"wicta-cores-{os.getuid()}"
CORE_SLOTS = os.cpu_count() or 1
CORE_POLL = 0.5  # seconds between tries while the request waits
BENCH_START = time.time_ns()


def _try_lock(path):
    """An open file holding path's lock, or None where another holds it."""
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _ticket(queue, count):
    """A locked ticket file in the queue, named so that names sort in the order served."""
    name = f"{BENCH_START:020d}.{time.time_ns():020d}.{os.getpid()}.{threading.get_ident()}.{count}"
    draft = queue / f".{name}"
    handle = open(draft, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    # Renamed once locked, so that no other request takes a live ticket for one whose holder has ended.
    draft.rename(queue / name)
    return handle, queue / name


def _slots_ahead(queue, own):
    """Slots asked for by the live tickets ahead of own; tickets whose holder has ended are removed."""
    ahead = 0
    for path in sorted(queue.iterdir()):
        if path.name.startswith(".") or path.name >= own.name:
            continue
        handle = _try_lock(path)
        if handle is not None:
            path.unlink(missing_ok=True)
            handle.close()
            continue
        ahead += int(path.name.rsplit(".", 1)[1])
    return ahead


def _take_slots(count, ahead):
    """count slots when at least ahead + count are free, or none. One pass takes the free slots that
    decide it and gives back the surplus; a partial hold is given back whole, so that two requests for
    several slots can't each keep part of what the other waits for."""
    held = []
    for index in range(CORE_SLOTS):
        if len(held) == ahead + count:
            break
        handle = _try_lock(CORE_FOLDER / f"slot{index}.lock")
        if handle is not None:
            held.append(handle)
    if len(held) < ahead + count:
        count = 0
    for handle in held[count:]:
        handle.close()
    return held[:count]


@contextmanager
def core_slots(count=1):
    """Hold count of the machine's core slots (at most all of them) while the block runs."""
    count = max(1, min(count, CORE_SLOTS))
    queue = CORE_FOLDER / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket, ticket_path = _ticket(queue, count)
    try:
        while not (held := _take_slots(count, _slots_ahead(queue, ticket_path))):
            time.sleep(CORE_POLL)
    finally:
        ticket_path.unlink(missing_ok=True)
        ticket.close()
    try:
        yield
    finally:
        for handle in held:
            handle.close()


def run_counted(command, folder, log):
    """Return code and CPU seconds of one child, run in a core slot. Each part's CPU time is taken from its
    own child, because runs go side by side and share the process's children totals."""
    with core_slots():
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(main, name, errors=(SimulationError, ValueError, OSError)):
    """Run a command bench's main. A failed simulation or measurement ends it with exit 1, which signoff
    takes as a run that could not give its figures."""
    try:
        main()
    except errors as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        sys.exit(1)


def build_model(log_path):
    """Bring the loop model up to date and return the CPU seconds of its make. Corners run side by side,
    so one make at a time takes the lock."""
    BUILD_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(BUILD_LOCK, "w") as lock, open(log_path, "w") as log:
        fcntl.flock(lock, fcntl.LOCK_EX)
        returncode, cpu = run_counted(["make", "-f", "model/model.mk", str(MODEL.relative_to(ROOT))], ROOT, log)
    if returncode != 0 or not MODEL.is_file():
        raise SimulationError(f"the model's build failed, see {log_path}")
    return cpu
