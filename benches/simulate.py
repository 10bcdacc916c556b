import contextlib
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FAILURE = re.compile(r"error|timestep too small|simulation interrupted|aborted", re.IGNORECASE)

# An ngspice run with the kit's models holds 0.3 to 0.8 GB. Sign-off starts about thirty bench
# runs at once, several of which run up to three simulations side by side, and that ran the
# 23 GB machine out of memory. Every run of the project therefore holds a slot of a pool shared
# between processes through lock files. The loop bench keeps its own limit of three and stays
# out of the pools, because its runs set the length of sign-off.
# The retime runs are the most CPU and have the longest time-out, so they run at a lower priority
# in a pool of their own. When they shared one pool and the model and dco runs also gave way, the
# loop runs took every core, and a model run's band ends waited 42 minutes and timed out.
# The divider run with slips runs beside sign-off in a slot of its own, because in the shared
# pool it waited behind every bench run for more than its 30 minutes.
SIMULATOR_SLOTS = 8
POOLS = {"retime": ("retime", 10), "divider": ("divider", 1)}
GIVE_WAY = {"retime": 10}
SLOT_FOLDER = Path(__file__).resolve().parents[1] / "build" / "simulators"
SLOT_POLL_SECONDS = 0.5
shared_slots = True
pool = ("", SIMULATOR_SLOTS)


def signoff_paths():
    """Header, netlist and run folder from the sign-off environment, the folder created."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("missing " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return header, netlist, folder


def supply_voltage(header):
    """The header's vdd, which SIGNOFF_VDD must agree with when it is set."""
    text = Path(header).read_text()
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise RuntimeError(f"{header}: no vdd parameter")
    vdd = float(found[-1])
    given = os.environ.get("SIGNOFF_VDD")
    if given and abs(float(given) - vdd) > 1e-3:
        raise RuntimeError(f"SIGNOFF_VDD {given} V differs from the header's {vdd} V")
    return vdd


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / KIT_LIBRARY


def kit_cells(names, library):
    """Subcircuit text of the named kit standard cells."""
    wanted = set(names)
    found = {}
    current = None
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if current is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            current = [line]
            found[words[1]] = current
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = wanted - set(found)
    if missing:
        raise ValueError(f"cells not in the library: {sorted(missing)}")
    return "\n".join("\n".join(found[name]) for name in names) + "\n"


def copy_kit_cells(names, folder):
    """Write the named kit cells to kit_cells.spice in the run folder and return its path."""
    try:
        text = kit_cells(names, kit_library())
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    path = Path(folder) / "kit_cells.spice"
    path.write_text(text)
    return path


def control_header(digits=7):
    """Deck lines that open the control block, on one thread with one time column in wrdata."""
    lines = [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option numdgt={digits}",
    ]
    return "\n".join(lines)


@contextlib.contextmanager
def simulator_slot(count=None, folder=None):
    """Hold one of the machine's simulator slots while the block runs.

    A slot is an exclusive lock on one of `count` files, so it is given back when its holder
    ends in any way. Waiters take slots in the order they asked, so that no bench starves
    behind a stream of short runs. Without shared_slots the block runs at once."""
    if not shared_slots:
        yield None
        return
    count = pool[1] if count is None else count
    folder = Path(SLOT_FOLDER / pool[0] if folder is None else folder)
    with queue_ticket(folder) as ticket:
        while not (first_in_queue(ticket, folder) and (taken := free_slot(count, folder))):
            time.sleep(SLOT_POLL_SECONDS)
    index, handle = taken
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


@contextlib.contextmanager
def queue_ticket(folder):
    """A locked ticket file in the slot folder's queue, named by the time it was taken.

    The ticket is locked before it gets its name, so a ticket that can be locked by anyone
    else belongs to a waiter that has ended."""
    queue = Path(folder) / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    name = f"{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    draft = queue / f".{name}"
    handle = open(draft, "a")
    fcntl.flock(handle, fcntl.LOCK_EX)
    ticket = queue / name
    draft.rename(ticket)
    try:
        yield ticket
    finally:
        ticket.unlink(missing_ok=True)
        handle.close()


def first_in_queue(ticket, folder):
    """True when no live ticket in the queue is older than this one. Tickets of waiters that
    have ended are removed."""
    for other in sorted((Path(folder) / "queue").glob("[0-9]*")):
        if other.name >= ticket.name:
            return True
        try:
            handle = open(other, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False
        finally:
            handle.close()
        other.unlink(missing_ok=True)
    return True


def free_slot(count, folder):
    """(index, locked file) of the first free slot of `count` in folder, or None."""
    if count < 1:
        raise ValueError("a pool needs at least one slot")
    Path(folder).mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(Path(folder) / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


def run_ngspice(folder, name, text=None):
    """Run name.sp in batch mode in the folder, keep name.log and return the log.

    A deck given as text is written first. A run that exits non-zero or logs an error,
    a step failure or an interruption raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    if text is not None:
        deck.write_text(text)
    with simulator_slot():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log in {folder}")
    return log


def bench_main(bench, figures):
    """Print the figures that figures() returns as name = value lines, or return 1.

    Nothing is printed on stdout when the run or a measure fails, so a partial
    result never reaches the sign-off table."""
    global pool
    pool = POOLS.get(bench, pool)
    os.nice(GIVE_WAY.get(bench, 0))
    try:
        values = figures()
    except (RuntimeError, ValueError, OSError, KeyError, IndexError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0

