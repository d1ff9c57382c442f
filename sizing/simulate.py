import multiprocessing
import os
import re
import subprocess
from pathlib import Path

from . import genes as chromosome
from . import kit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "comp_eval.sp"

REQUIRED = ("idd_ua", "tpd_rise_ns", "tpd_fall_ns", "headroom_min_v", "gm1_us", "gm3_us", "inj_ratio")
MARKER = "eval_done"
TIMEOUT_S = 120

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

ASSIGNMENT = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NON_FINITE = re.compile(r"^[-+]?(nan|inf|infinity)$", re.IGNORECASE)


class SimulationError(Exception):
    pass


# OUTPUT PARSING

def decode(raw, stream="stdout"):
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SimulationError(f"unreadable ngspice {stream}: {error}") from None


def check_errors(text):
    for line in text.splitlines():
        if line.lstrip().startswith("Error") or "Timestep too small" in line:
            raise SimulationError(f"ngspice reported: {line.strip()}")


def read_values(text, names, marker=MARKER):
    """Values of `name = number` lines, which must all come before the marker line."""
    values = {}
    last_value_line = -1
    marker_line = None
    for number, line in enumerate(text.splitlines()):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name == marker:
            if not NUMBER.match(value) or float(value) != 1.0:
                raise SimulationError(f"marker {marker} reads {value!r}")
            marker_line = number
            continue
        if name not in names:
            continue
        if NON_FINITE.match(value):
            raise SimulationError(f"{name} is not finite: {value}")
        if not NUMBER.match(value):
            raise SimulationError(f"{name} is not a number: {value!r}")
        if name in values and values[name] != float(value):
            raise SimulationError(f"{name} printed twice with different values")
        values[name] = float(value)
        last_value_line = number

    if marker_line is None:
        raise SimulationError(f"output truncated: no {marker} = 1 line")
    if marker_line < last_value_line:
        raise SimulationError(f"values printed after the {marker} line")
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing from output: {', '.join(missing)}")
    return values


def figures_from_output(stdout, stderr=b""):
    text = decode(stdout)
    check_errors(text)
    check_errors(decode(stderr, "stderr"))
    return read_values(text, REQUIRED)


# RUNNING NGSPICE

def run_ngspice(folder, deck="deck.sp", ngspice="ngspice", timeout=TIMEOUT_S):
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError(f"cannot run {ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice still running after {timeout} s in {folder}") from None
    if result.returncode != 0:
        tail = decode(result.stderr, "stderr").strip().splitlines()[-1:] or ["no stderr"]
        raise SimulationError(f"ngspice exited with {result.returncode}: {tail[0]}")
    return result.stdout, result.stderr


def prepare(folder, header_lines, deck_text, sizes=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    if sizes is not None:
        (folder / "sizes.spice").write_text(sizes)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text.replace("@ROOT@", str(ROOT)))


def evaluate(genes, corner, folder, deck=DECK, ngspice="ngspice", timeout=TIMEOUT_S):
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"deck not found: {deck}")
    try:
        header = kit.header_lines(corner)
    except kit.KitError as error:
        raise SimulationError(str(error)) from None
    prepare(folder, header, deck.read_text(), chromosome.sizes_text(genes))
    stdout, stderr = run_ngspice(folder, ngspice=ngspice, timeout=timeout)
    return figures_from_output(stdout, stderr)


def evaluate_corners(genes, folder, deck=DECK, ngspice="ngspice", timeout=TIMEOUT_S):
    return {corner: evaluate(genes, corner, folder, deck, ngspice, timeout)
            for corner in kit.CORNERS}


# WORKER POOL

_worker_folder = None


def _start_worker(counter, base):
    global _worker_folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _worker_folder = Path(base) / f"worker_{index}"
    _worker_folder.mkdir(parents=True, exist_ok=True)


def worker_folder():
    if _worker_folder is None:
        raise RuntimeError("not inside a worker of worker_pool")
    return _worker_folder


def worker_pool(workers, base):
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    return context.Pool(workers, initializer=_start_worker, initargs=(counter, str(base)))
