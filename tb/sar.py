#!/usr/bin/env python3
"""Sar bench: the test-mode search in d_cosim against the best code on the same transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "sar"
CODES = 32
NOMINAL_LSB = 1.05e-3  # the tester's LSB, V
HANG_SECONDS = 3600  # a guard against a hung simulator, not a measurement limit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SarError(Exception):
    """A run that cannot give a figure."""


def read_values(text, names):
    """The values printed as 'name = number' for each name; any missing, repeated or garbled one fails."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S*)", text):
        if name in names:
            if name in found:
                raise SarError(f"{name} was printed twice")
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise SarError(f"{name} = {value!r} is not a number")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SarError(f"no value for {', '.join(missing)}")
    return found


def thresholds(trips):
    """Thresholds across the range, two of them near a trip point (the search's hardest cases)."""
    if len(trips) != CODES or any(later <= earlier for earlier, later in zip(trips, trips[1:])):
        raise SarError("the 32 trip points do not rise with the code")
    return [
        ("0.2 mV above the trip point of code 16", trips[16] + 0.2e-3),
        ("VIN 0.2 mV above the trip point of code 21", trips[21] + 0.2e-3 - NOMINAL_LSB / 2),
        ("low in the range, between codes 4 and 5", trips[4] + 0.3 * (trips[5] - trips[4])),
        ("high in the range, between codes 29 and 30", trips[29] + 0.6 * (trips[30] - trips[29])),
    ]


def best_code(trips, threshold):
    """The code whose trip point lies nearest the threshold."""
    return min(range(len(trips)), key=lambda code: abs(trips[code] - threshold))


def code_error(found, best):
    """The largest distance, in codes, of a found code from its best code."""
    if not found or len(found) != len(best):
        raise SarError("every threshold needs a found and a best code")
    return max(abs(one - other) for one, other in zip(found, best))


def simulate(template, folder, replacements, names):
    folder.mkdir(parents=True, exist_ok=True)
    text = (TEMPLATES / template).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              errors="replace", timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SarError(f"ngspice hung in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|Fatal)", line) or "aborted" in line]
    if done.returncode != 0 or errors:
        raise SarError(f"ngspice failed in {folder}: {errors[:1] or done.returncode}")
    return read_values(done.stdout, names)


def search(folder, common, program, index, threshold):
    """The code that one test-mode search finds, from TDO, checked against D."""
    run = folder / f"search{index}"
    run.mkdir(parents=True, exist_ok=True)
    link = run / "hostrim_tmc.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(program)
    (run / "applied.spice").write_text(f".param applied={threshold + NOMINAL_LSB / 2:.9f}\n")
    result = simulate("search.sp", run, common, ["tdo_code", "d_code", "search_done"])
    tdo, held = int(result["tdo_code"]), int(result["d_code"])
    if tdo != held:
        raise SarError(f"threshold {index}: TDO gave {tdo} and D holds {held}")
    return tdo


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT, "PDK_ROOT": os.environ["PDK_ROOT"]}
    program = ROOT / "build" / "rtl" / "hostrim_tmc.vvp"
    if not program.is_file():
        raise SarError(f"{program} is missing: run make first")

    names = [f"trip{code}" for code in range(CODES)] + ["trips_done"]
    values = simulate("trips.sp", folder / "trips", common, names)
    trips = [values[f"trip{code}"] for code in range(CODES)]

    # SEARCHES
    # Each threshold runs in its own folder and ngspice process, all four at once.
    applied = thresholds(trips)
    with ThreadPoolExecutor(max_workers=len(applied)) as pool:
        results = list(pool.map(lambda index: search(folder, common, program, index, applied[index][1]),
                                range(len(applied))))

    found, best = [], []
    for index, ((reason, threshold), tdo) in enumerate(zip(applied, results)):
        found.append(tdo)
        best.append(best_code(trips, threshold))
        print(f"# threshold {index}, {reason}: {threshold:.6f} V")
        print(f"found_code{index} = {tdo}")
        print(f"best_code{index} = {best[-1]}")
    print(f"code_error_lsb = {code_error(found, best)}")


if __name__ == "__main__":
    try:
        main()
    except SarError as error:
        print(f"sar: {error}", file=sys.stderr)
        sys.exit(1)
