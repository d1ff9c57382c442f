"""Deck templates of the command benches: filled in, run in ngspice, and their figures read."""

import math
import re
import subprocess

HANG_SECONDS = 3600  # a guard against a hung simulator, not a measurement limit
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A run that cannot give a figure."""


def read_values(text, names):
    """The values printed as 'name = number' for each name; any missing, repeated or garbled one fails."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S*)", text):
        if name in names:
            if name in found:
                raise BenchError(f"{name} was printed twice")
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BenchError(f"{name} = {value!r} is not a number")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def run(command, folder, what):
    """One program in its folder, its output kept in run.log."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                              timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} hung in {folder}") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done


def simulate(template, folder, replacements, names):
    """A template with its @KEY@ fields replaced, run in ngspice in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    text = template.read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    (folder / "deck.sp").write_text(text)
    done = run(["ngspice", "-b", "deck.sp"], folder, "ngspice")
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|Fatal)", line) or "aborted" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: {errors[:1] or done.returncode}")
    return read_values(done.stdout, names)
