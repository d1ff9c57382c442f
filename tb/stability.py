#!/usr/bin/env python3
"""Stability bench: the loop gain of each feedback loop of the reference by double injection at a gate."""

import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).resolve().parent / "stability" / "loops.sp"
SUBCIRCUIT = "hostrim_bias"
FIXTURE = ROOT / "tb" / "hostrim_fixture.spice"
ANALOG = ROOT / "ip" / "hostrim_analog.spice"
BENCH_INSTANCE = "xfix"  # the fixture's instance in loops.sp
POINTS_PER_DECADE = 40
START_HZ = 1.0
STOP_HZ = 1e10

# The benches' shared deck runner lies beside this script, which signoff and
# the tests load by path.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import BenchError, simulate  # noqa: E402


@dataclass(frozen=True)
class Loop:
    name: str
    device: str  # the device whose gate is moved to the break
    negative: bool


LOOPS = [
    Loop("vgsr", "xmnb", True),
    Loop("beta", "xmp1", False),
]


# NETLIST REWRITE

def subcircuit_span(lines, name):
    """The indices of the .subckt line and its .ends line for the one definition of name."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"subcircuit {name} is defined {len(starts)} times in the netlist")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE):
            return starts[0], index
        if re.match(r"\s*\.subckt\b", lines[index], re.IGNORECASE):
            break
    raise BenchError(f"subcircuit {name} has no .ends")


def find_device(lines, subcircuit, device):
    """The span of the one definition of subcircuit, the index of its one line of device, and that line's tokens.

    The device must be a kit MOS with its drain, gate, source and body on its first line.
    """
    start, end = subcircuit_span(lines, subcircuit)
    found = [index for index in range(start + 1, end)
             if lines[index].split() and lines[index].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise BenchError(f"device {device} appears {len(found)} times in {subcircuit}")
    tokens = lines[found[0]].split()
    if len(tokens) < 6 or not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", tokens[5], re.IGNORECASE) or \
            any("=" in token for token in tokens[:6]):
        raise BenchError(f"{device} in {subcircuit} is not a kit MOS with its four nodes on one line")
    return start, end, found[0], tokens


def break_gate(text, subcircuit, device, loop):
    """The netlist with the gate of one MOS in one subcircuit moved to a new node, and the injection sources added.

    A series voltage source runs from the old gate node (the driving side) to the new one, and a shunt
    current source feeds the old node. Their AC magnitudes are the parameters LOOP_voltage and
    LOOP_current. Returns the new text and the two node names (driving, gate).
    """
    lines = text.splitlines()
    start, end, index, tokens = find_device(lines, subcircuit, device)
    driving = tokens[2].lower()

    # New names must be free in the subcircuit.
    gate = f"{loop}_break"
    used = {token.lower() for line in lines[start + 1:end] for token in re.split(r"[\s=(){}]+", line) if token}
    for name in [gate] + [line.split()[0] for line in injection(loop, driving, gate)]:
        if name in used:
            raise BenchError(f"{name} is already used in {subcircuit}")

    tokens[2] = gate
    lines[index] = " ".join(tokens)
    lines[end:end] = injection(loop, driving, gate)
    return "\n".join(lines) + "\n", driving, gate


def injection(loop, driving, gate):
    """The series voltage source and the shunt current source at a break, both at zero until a run sets one."""
    return [
        f"v{loop}_break {gate} {driving} dc 0 ac {{{loop}_voltage}}",
        f"i{loop}_shunt 0 {driving} dc 0 ac {{{loop}_current}}",
    ]


def instance_of(text, cell):
    """The name of the one instance of cell in a netlist."""
    names = []
    for line in text.splitlines():
        tokens = [token for token in line.split(";")[0].split() if "=" not in token]
        if len(tokens) > 1 and tokens[0][0].lower() == "x" and tokens[-1].lower() == cell.lower():
            names.append(tokens[0].lower())
    if len(names) != 1:
        raise BenchError(f"{cell} is instantiated {len(names)} times where one was expected")
    return names[0]


# LOOP GAIN

def return_ratio(driving, gate, current_break, current_injected=1.0):
    """The loop gain T of one frequency from the two injections, positive for negative feedback.

    driving and gate are the node voltages of the voltage run (gate minus driving is the source),
    current_break is the break source's current in the current run, flowing from the gate node
    into the source, and current_injected is the shunt source's current into the driving node.
    Each run alone gives a ratio, and 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti) (Middlebrook).
    """
    voltage_ratio = -driving / gate
    current_ratio = -(current_injected + current_break) / current_break
    return 1 / (1 / (1 + voltage_ratio) + 1 / (1 + current_ratio)) - 1


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossover(frequencies, gains):
    """Phase margin in degrees and crossover frequency of a negative-feedback loop, at its worst unity crossing."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise BenchError("a loop gain needs two points or more, one per frequency")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise BenchError("the frequencies do not rise")
    if any(not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0 for gain in gains):
        raise BenchError("the loop gain has a point that is not a finite nonzero number")
    if abs(gains[0]) <= 1:
        raise BenchError("the loop gain is below unity at the lowest frequency")
    if gains[0].real <= 0:
        raise BenchError("the loop is not negative feedback at the lowest frequency")

    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase(gains)
    crossings = []
    for index in range(len(gains) - 1):
        low, high = decibels[index], decibels[index + 1]
        if (low >= 0) != (high >= 0):
            share = low / (low - high)
            logarithm = math.log10(frequencies[index]) + share * math.log10(frequencies[index + 1] / frequencies[index])
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            margin = (180 + phase + 180) % 360 - 180
            crossings.append((margin, 10 ** logarithm))
    if not crossings:
        raise BenchError("the loop gain does not cross unity in the swept range")
    return min(crossings)


def peak_gain_db(gains):
    if not gains:
        raise BenchError("no loop gain")
    return 20 * math.log10(max(abs(gain) for gain in gains))


def smallest_margin(margins):
    """The name and margin of the loop with the smallest phase margin."""
    if not margins:
        raise BenchError("no negative-feedback loop was judged")
    return min(margins.items(), key=lambda item: item[1])


# SIMULATOR OUTPUT

def read_sweep(path, vectors):
    """The frequencies and each vector's complex values from a wrdata file with one scale and names."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = [name.lower() for name in rows[0]] if rows else []
    expected = ["frequency"] + [name.lower() for vector in vectors for name in (vector, vector)]
    if header != expected:
        raise BenchError(f"{path.name} holds {header} in place of {expected}")
    frequencies = []
    values = {vector: [] for vector in vectors}
    for row in rows[1:]:
        try:
            numbers = [float(token) for token in row]
        except ValueError:
            raise BenchError(f"{path.name} has a line that is not numbers: {' '.join(row)[:80]}") from None
        if len(numbers) != len(expected) or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{path.name} has a short or nonfinite line")
        frequencies.append(numbers[0])
        for index, vector in enumerate(vectors):
            values[vector].append(complex(numbers[1 + 2 * index], numbers[2 + 2 * index]))
    decades = math.log10(STOP_HZ / START_HZ)
    if len(frequencies) < POINTS_PER_DECADE * decades or \
            not math.isclose(frequencies[0], START_HZ, rel_tol=1e-6) or \
            not math.isclose(frequencies[-1], STOP_HZ, rel_tol=1e-6):
        raise BenchError(f"{path.name} does not hold the whole sweep")
    return frequencies, values


def loop_gain(folder, loop, vectors):
    """The frequencies and loop gains of one loop from the wrdata files of its two runs."""
    frequencies, voltage_run = read_sweep(folder / f"{loop}_voltage.txt", vectors)
    check, current_run = read_sweep(folder / f"{loop}_current.txt", vectors)
    if check != frequencies:
        raise BenchError(f"the two runs of loop {loop} have different frequencies")
    driving, gate, branch = vectors
    return frequencies, [return_ratio(*values)
                         for values in zip(voltage_run[driving], voltage_run[gate], current_run[branch])]


# BENCH

def deck_fields(loops, path, breaks):
    """The parameters, saved vectors and analyses of the loops deck."""
    parameters = " ".join(f"{loop.name}_voltage=0 {loop.name}_current=0" for loop in loops)
    vectors = {}
    runs = []
    for loop in loops:
        driving, gate = breaks[loop.name]
        vectors[loop.name] = [f"v({path}.{driving})", f"v({path}.{gate})", f"v.{path}.v{loop.name}_break#branch"]
        for kind in ("voltage", "current"):
            runs += [
                f"alterparam {loop.name}_{kind} = 1",
                "reset",
                f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                f"wrdata {loop.name}_{kind}.txt {' '.join(vectors[loop.name])}",
                f"alterparam {loop.name}_{kind} = 0",
            ]
    saves = " ".join(vector for loop in loops for vector in vectors[loop.name])
    return {"PARAMETERS": f".param {parameters}", "SAVES": saves, "RUNS": "\n".join(runs)}, vectors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    breaks = {}
    for loop in LOOPS:
        text, driving, gate = break_gate(text, SUBCIRCUIT, loop.device, loop.name)
        breaks[loop.name] = (driving, gate)
    (folder / "broken.spice").write_text(text)

    path = ".".join([BENCH_INSTANCE, instance_of(FIXTURE.read_text(), "hostrim_analog"),
                     instance_of(ANALOG.read_text(), SUBCIRCUIT)])
    fields, vectors = deck_fields(LOOPS, path, breaks)
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": folder / "broken.spice",
              "ROOT": ROOT, "PDK_ROOT": os.environ["PDK_ROOT"]}
    simulate(TEMPLATE, folder, dict(common, **fields), ["loops_done"])

    margins = {}
    figures = []
    for loop in LOOPS:
        frequencies, gains = loop_gain(folder, loop.name, vectors[loop.name])
        if loop.negative:
            margin, frequency = crossover(frequencies, gains)
            margins[loop.name] = margin
            figures += [(f"{loop.name}_phase_margin_deg", f"{margin:.2f}"),
                        (f"{loop.name}_crossover_mhz", f"{frequency / 1e6:.3f}")]
        elif gains[0].real >= 0:
            raise BenchError(f"loop {loop.name} is not positive feedback at the lowest frequency")
        figures.append((f"{loop.name}_loop_gain_db", f"{peak_gain_db(gains):.2f}"))

    worst, margin = smallest_margin(margins)
    print(f"# the smallest margin is loop {worst}'s")
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
