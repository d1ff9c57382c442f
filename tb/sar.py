#!/usr/bin/env python3
"""Sar bench: the test-mode search in d_cosim against the best code on the same transistors."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "sar"
CODES = 32
NOMINAL_LSB = 1.05e-3  # the tester's LSB, V

# The benches' shared deck runner lies beside this script, which signoff and
# the tests load by path.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import BenchError as SarError, read_values, simulate as simulate_deck  # noqa: E402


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
    return simulate_deck(TEMPLATES / template, folder, replacements, names)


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
