"""Run one ngspice deck of a command bench."""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "netlist" / "dubhe_tank.spice"
FRONT_INCLUDE = "build/netlist/dubhe_tank_front.spice"
FRONT_NETLIST = ROOT / FRONT_INCLUDE
ERROR_MARKS = ("Error", "error:", "Fatal", "doAnalyses", "too small", "singular")

# Finished runs that another bench of the same signoff run may take instead of simulating the same
# deck again, kept in the run's own spec folder, which signoff empties at every run
SHARED_FOLDER = "shared_runs"
DONE_MARK = "done"
CPU_FILE = "cpu_seconds"


class SimulationError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
    return Path(folder)


def write_spiceinit(folder):
    # Write the kit's OSDI loads here, because ngspice reads .spiceinit from its working folder.
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def _sets(line, name):
    return line.lower().startswith(".param") and re.search(rf"\b{name}\s*=", line) is not None


def override_params(line, params):
    """Give a template's own .param line the values of this run."""
    if not line.lower().startswith(".param"):
        return line
    for name, value in params.items():
        line = re.sub(rf"\b({name})\s*=\s*[^\s]+", rf"\g<1>={value}", line)
    return line


def edit_lines(body, edits):
    """Replace whole lines of a template, each of which must be there exactly once."""
    body = list(body)
    for old, new in (edits or {}).items():
        places = [index for index, line in enumerate(body) if line.strip() == old]
        if len(places) != 1:
            raise SimulationError(f"the line '{old}' is in the deck {len(places)} times, not once")
        body[places[0]] = new
    return body


def compose(template, params, title, edits=None):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = (ROOT / template).read_text().splitlines()

    # Drop the template's title and its own include of the macro netlist, whose text is added below
    body = edit_lines(body[1:], edits)
    top = [line for line in body if line.strip().lower().startswith(".include $root/netlist/")]
    front = [line for line in body if line.strip() == f".include $ROOT/{FRONT_INCLUDE}"]
    if top and front:
        raise SimulationError(f"{template} includes both the macro netlist and its front-end cut")
    netlist = FRONT_NETLIST if front else TOP_NETLIST
    body = [line for line in body if line not in top + front]
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    body = [override_params(line, params) for line in body]
    missing = [name for name in params if not any(_sets(line, name) for line in body)]
    param_lines = [f".param {name}={params[name]}" for name in missing]
    parts = [title, header, cells, netlist.read_text(), *param_lines, *body]
    return "\n".join(parts) + "\n"


def deck_key(deck_text, spiceinit_text):
    """Key of what a deck simulates: its title line, blank lines and comment lines don't count."""
    lines = [line.rstrip() for line in deck_text.splitlines()[1:]]
    kept = [line for line in lines if line and not line.lstrip().startswith("*")]
    text = spiceinit_text + "\n----\n" + "\n".join(kept)
    return hashlib.sha256(text.encode()).hexdigest()[:32]


def shared_root(folder):
    """The shared-run folder of a signoff run, or None where the run folder is not under a spec
    folder (the corner's folder is spec/BENCH/CORNER)."""
    spec = folder.parent.parent
    return spec / SHARED_FOLDER if spec.name == "spec" else None


def _link_files(source, target):
    for path in sorted(source.iterdir()):
        if path.is_file() and path.name not in ("run.sp", ".spiceinit", DONE_MARK, CPU_FILE):
            destination = target / path.name
            if destination.exists():
                destination.unlink()
            try:
                os.link(path, destination)
            except OSError:
                shutil.copy2(path, destination)


def take_shared(root, key, folder):
    """Copy a finished run of the same deck into folder; its ngspice output and the folder it
    first ran in, or None."""
    entry = root / key
    if not (entry / DONE_MARK).is_file():
        return None
    _link_files(entry, folder)
    return (folder / "run.log").read_text(), (entry / DONE_MARK).read_text().strip()


def publish_shared(root, key, folder):
    """Offer a finished run to the other benches; the first to publish a key keeps it."""
    root.mkdir(parents=True, exist_ok=True)
    entry = root / key
    if entry.exists():
        return
    scratch = root / f".{key}.{os.getpid()}"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    _link_files(folder, scratch)
    (scratch / DONE_MARK).write_text(f"{folder}\n")
    try:
        os.rename(scratch, entry)
    except OSError:
        shutil.rmtree(scratch, ignore_errors=True)


@contextmanager
def held(root, key):
    """Hold the lock of one shared deck, so that a bench asking for a deck that another bench is
    running waits for that run instead of simulating it a second time."""
    if root is None:
        yield
        return
    root.mkdir(parents=True, exist_ok=True)
    with open(root / f".{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def simulate(folder, timeout_s=None):
    """Run ngspice on the folder's run.sp; its output, exit code and CPU seconds."""
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        start = time.monotonic()
        while True:
            pid, status, usage = os.wait4(process.pid, 0 if timeout_s is None else os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout_s:
                process.kill()
                os.wait4(process.pid, 0)
                raise SimulationError(f"{folder.name}: ngspice ran over {timeout_s} s")
            time.sleep(0.5)
    # Popen did not reap the process itself, so its exit code is set here
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    (folder / CPU_FILE).write_text(f"{cpu_s:.1f}\n")
    return (folder / "run.log").read_text(), process.returncode, cpu_s


def run(template, params, name, timeout_s=None, shared=False, edits=None):
    """Run one deck in its own folder. With shared, a finished run of a deck that simulates the
    same (same kit corner, cells, netlist and values) in another bench of the same signoff run is
    taken instead of simulating it again, and this run is offered to the others; a bench that asks
    while the other still runs it waits. edits maps a whole line of the template to the line that
    replaces it. The bench's own time-out in the signoff configuration ends a run that hangs;
    timeout_s adds one of its own."""
    folder = run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text = compose(template, params, f"{name} of {Path(template).stem}", edits)
    (folder / "run.sp").write_text(text)
    root = shared_root(folder.parent) if shared else None
    key = deck_key(text, (folder / ".spiceinit").read_text()) if root else None
    with held(root, key):
        if root is not None:
            taken = take_shared(root, key, folder)
            if taken is not None:
                output, source = taken
                log(f"{name}: the same deck already ran in this signoff run; its result is taken "
                    f"from {source}")
                return folder, output
        log(f"running {name} ({template}, {params})")
        output, returncode, cpu_s = simulate(folder, timeout_s)
        log(f"{name}: ngspice used {cpu_s:.1f} CPU-s")
        if returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {returncode}, see {folder / 'run.log'}")
        bad = [line for line in output.splitlines() if any(mark in line for mark in ERROR_MARKS)]
        if bad:
            raise SimulationError(f"{name}: {bad[0].strip()}")
        if root is not None:
            publish_shared(root, key, folder)
    return folder, output
