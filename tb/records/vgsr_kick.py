#!/usr/bin/env python3
"""Record: a 50 nA, 2 ns kick into the VGS/R loop's driving node at tt, integrated with the trapezoidal rule at 20 ps."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tb"))
from decks import BenchError, simulate  # noqa: E402
from stability import SUBCIRCUIT, find_device  # noqa: E402

DEVICE = "xmnb"  # the follower, whose gate node is kicked
KICK_AT = 100e-9
KICK_WIDTH = 2e-9
KICK_CURRENT = 50e-9
STOP = 1.1e-6
STEP = 20e-12
SETTLED = 0.01  # of the peak deviation

# The kit's models at tt through libs.tech/combined, as signoff's header has them.
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def kicked_bias(text, source_folder):
    """hostrim_bias with the kick source on the follower's gate node, and its includes made absolute."""
    lines = text.splitlines()
    _, end, _, tokens = find_device(lines, SUBCIRCUIT, DEVICE)
    node = tokens[2].lower()
    lines[end:end] = [f"ikick 0 {node} dc 0 pulse(0 {KICK_CURRENT:g} {KICK_AT:g} 10p 10p {KICK_WIDTH:g} 1)"]
    for index, line in enumerate(lines):
        found = re.match(r"(\s*\.include\s+)(\S+)(.*)", line, re.IGNORECASE)
        if found and not Path(found.group(2)).is_absolute():
            lines[index] = f"{found.group(1)}{(source_folder / found.group(2)).resolve()}{found.group(3)}"
    return "\n".join(lines) + "\n", node


def deck(node, models):
    saved = [f"v(xfix.xdut.xbias.{node})", "v(xfix.xdut.vbh)"]
    return "\n".join([
        "hostrim VGS/R loop after a 50 nA, 2 ns kick into the follower's gate node, trapezoidal rule at 20 ps",
        f".param {' '.join(SWITCHES)}",
        *[f".include {models / name}" for name in MODELS],
        ".temp 27",
        ".param vdd=1.8 vref=1.1",
        ".include kicked_bias.spice",
        f".include {ROOT / 'ip' / 'hostrim_analog.spice'}",
        f".include {ROOT / 'tb' / 'hostrim_fixture.spice'}",
        f".include {Path(os.environ['PDK_ROOT']) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}",
        "",
        "* The benches integrate with Gear, which damps this loop's ringing.",
        ".option method=trap",
        "",
        "vdd vdd 0 {vdd}",
        "vref vrefs 0 {vref}",
        "vin vins 0 {vref-0.04}",
        "",
        "* CODE 16, NORMAL MODE",
        "vc4 c4 0 {vdd}",
        "vc3 c3 0 0",
        "vc2 c2 0 0",
        "vc1 c1 0 0",
        "vc0 c0 0 0",
        "vtm ctm 0 0",
        "xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture",
        "",
        ".control",
        "set wr_singlescale",
        f"save {' '.join(saved)}",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"wrdata kick.txt {' '.join(saved)}",
        "echo kick_done = 1",
        ".endc",
        ".end",
    ]) + "\n"


def response(times, values):
    """Peak deviation from the level before the kick, and the time from the kick until it last exceeds 1 % of that.

    A deviation still above 1 % in the last tenth of the run gives None for the time, and the
    growth is the ratio of the largest deviation in the last 100 ns to that in the 100 ns after the kick.
    """
    before = [value for time, value in zip(times, values) if KICK_AT - 50e-9 <= time < KICK_AT]
    if not before:
        raise BenchError("no points before the kick")
    level = sum(before) / len(before)
    after = [(time, value - level) for time, value in zip(times, values) if time >= KICK_AT]
    peak = max(abs(deviation) for _, deviation in after)
    last = max(time for time, deviation in after if abs(deviation) > SETTLED * peak)
    early = max(abs(deviation) for time, deviation in after if time < KICK_AT + 100e-9)
    late = max(abs(deviation) for time, deviation in after if time > STOP - 100e-9)
    settled = last - KICK_AT if last < STOP - 0.1 * (STOP - KICK_AT) else None
    return peak, settled, late / early


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bias", default=str(ROOT / "ip" / "hostrim_bias.spice"), help="the hostrim_bias netlist")
    parser.add_argument("--out", default=str(ROOT / "build" / "records" / "vgsr_kick"), help="the run folder")
    arguments = parser.parse_args()

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    bias = Path(arguments.bias)
    text, node = kicked_bias(bias.read_text(), bias.resolve().parent)
    (folder / "kicked_bias.spice").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "kick.template.sp").write_text(deck(node, Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    simulate(folder / "kick.template.sp", folder, {}, ["kick_done"])

    rows = [[float(number) for number in line.split()] for line in (folder / "kick.txt").read_text().splitlines()
            if line.strip()]
    if not rows or any(len(row) != 3 or not all(math.isfinite(number) for number in row) for row in rows):
        raise BenchError("kick.txt is empty or garbled")
    times = [row[0] for row in rows]
    print(f"# {bias}, kick into {node} at {KICK_AT * 1e9:g} ns, {len(times)} time points")
    for name, column in ((node, 1), ("vbh", 2)):
        peak, settled, growth = response(times, [row[column] for row in rows])
        print(f"{name}_peak_mv = {peak * 1e3:.4f}")
        if settled is None:
            print(f"# {name} is still above 1 % of its peak at the end of the run")
        else:
            print(f"{name}_settle_ns = {settled * 1e9:.1f}")
        print(f"{name}_growth = {growth:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vgsr_kick: {error}", file=sys.stderr)
        sys.exit(1)
