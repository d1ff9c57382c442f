#!/usr/bin/env python3
"""Model bench: hostrim_model's parameters from block figures, and its trip points against the channel's."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "model"
MODEL = ROOT / "rtl" / "hostrim_model.sv"
TESTBENCH = TEMPLATES / "hostrim_model_tb.sv"
TYPICAL = ROOT / "rtl" / "hostrim_model_tt.svh"
PARAMETERS = "hostrim_model_params.svh"
HANG_SECONDS = 3600  # a guard against a hung simulator, not a measurement limit

COMPARED = [0, 4, 8, 12, 16, 20, 24, 28, 31]
EDGE_CODES = [0, 16, 31]
LAW_CODE = 15  # the pair's and the delay law's code, outside the comparison
WEIGHT_CODES = [1, 2, 3, 5, 9, 17]  # blocks.sp's, also outside it
GM_UNITS = 4  # DAC units injected either side of balance, for gm1
CURVE_UNITS = 16  # and for the curvature of the pair's law
PAIR_UNITS = [0, -GM_UNITS, GM_UNITS, -CURVE_UNITS, CURVE_UNITS]
HALF_SCALE = 16
WINDOW = 0.064  # the decks' bisection window either side of VREF, V
OVERDRIVES_MV = (10, 1)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    """A run that cannot give a figure."""


def read_values(text, names):
    """The values printed as 'name = number' for each name; any missing, repeated or garbled one fails."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S*)", text):
        if name in names:
            if name in found:
                raise ModelError(f"{name} was printed twice")
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise ModelError(f"{name} = {value!r} is not a number")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    return found


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                              timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} hung in {folder}") from None
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done


def simulate(template, folder, replacements, names):
    folder.mkdir(parents=True, exist_ok=True)
    text = (TEMPLATES / template).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    (folder / "deck.sp").write_text(text)
    done = run(["ngspice", "-b", "deck.sp"], folder, "ngspice")
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|Fatal)", line) or "aborted" in line]
    if done.returncode != 0 or errors:
        raise ModelError(f"ngspice failed in {folder}: {errors[:1] or done.returncode}")
    return read_values(done.stdout, names)


# PAIR LAW

def law_current(odd_gm, odd_curve):
    """The current of the atanh law whose odd part grows from GM_UNITS to CURVE_UNITS as measured, in units.

    A pair with no curvature of that sign gives None, and the law is then linear.
    """
    ratio = odd_curve / odd_gm

    def grows(current):
        return math.atanh(CURVE_UNITS / current) / math.atanh(GM_UNITS / current)

    if ratio <= CURVE_UNITS / GM_UNITS * (1 + 1e-9):
        return None
    low, high = CURVE_UNITS * (1 + 1e-12), CURVE_UNITS * 1e6
    if grows(high) > ratio:
        return None
    for _ in range(200):
        middle = math.sqrt(low * high)
        if grows(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def parameters(blocks, edges):
    """The model's parameters in SI units, and delays in ns, from the block figures."""
    unit = blocks["i_b"] / HALF_SCALE
    trips = {units: blocks[f"pair_v{index}"] for index, units in enumerate(PAIR_UNITS, 1)}
    odd_gm = (trips[GM_UNITS] - trips[-GM_UNITS]) / 2
    odd_curve = (trips[CURVE_UNITS] - trips[-CURVE_UNITS]) / 2
    if odd_gm <= 0 or odd_curve <= 0:
        raise ModelError("the pair's trip point does not rise with the injected current")
    law_units = law_current(odd_gm, odd_curve)
    if law_units is None:
        law = 1.0  # amperes: atanh is then linear to double precision
        gm1 = GM_UNITS * unit / odd_gm
    else:
        law = law_units * unit
        gm1 = law * math.atanh(GM_UNITS * unit / law) / odd_gm

    values = {"VOS": trips[0], "GM1": gm1, "I_LAW": law, "I_B": blocks["i_b"], "I_H": blocks["i_h"]}
    for bit in range(5):
        values[f"I_BIT{bit}"] = blocks[f"i_bit{bit}"]
    strongest = max(abs(sum(values[f"I_BIT{bit}"] for bit in range(5)) - values["I_B"]),
                    values["I_B"] + values["I_H"])
    if strongest >= law:
        raise ModelError("the DAC and hysteresis currents reach the pair's law current")

    fast, slow = OVERDRIVES_MV
    for edge in ("rise", "fall"):
        near = edges[f"tpd_{edge}_ns_{fast}mv_c{LAW_CODE}"]
        far = edges[f"tpd_{edge}_ns_{slow}mv_c{LAW_CODE}"]
        if near <= 0 or far <= near:
            raise ModelError(f"the {edge} delay does not grow as the overdrive falls")
        values[f"T_{edge.upper()}"] = near
        values[f"P_{edge.upper()}"] = math.log(far / near) / math.log(fast / slow)
    return values, law_units is None


def heading(command, corner):
    return f"// Generated by {command} at corner {corner} from block figures of the extracted core; do not edit."


def include_text(values, corner):
    notes = {
        "VOS": "native offset at mid-scale, V",
        "GM1": "pair transconductance at mid-scale, S",
        "I_LAW": "current scale of the pair's atanh law, A",
        "I_B": "half-scale current into XB, A",
        "I_BIT0": "bit weights into XA, A",
        "I_H": "hysteresis current into XB, A",
        "T_RISE": "rising delay at 10 mV overdrive, ns",
        "P_RISE": "its power of 10 mV over the overdrive",
        "T_FALL": "falling delay at 10 mV overdrive, ns",
        "P_FALL": "its power of 10 mV over the overdrive",
    }
    order = ["VOS", "GM1", "I_LAW", "I_B", "I_BIT0", "I_BIT1", "I_BIT2", "I_BIT3", "I_BIT4", "I_H",
             "T_RISE", "P_RISE", "T_FALL", "P_FALL"]
    lines = [heading("tb/model.py", corner)]
    for name in order:
        declaration = f"localparam real {name:<6} = {values[name]:.10e};"
        lines.append(f"{declaration}  // {notes[name]}" if name in notes else declaration)
    return "\n".join(lines) + "\n"


# ICARUS

def run_model(folder, supply, reference):
    program = folder / "hostrim_model.vvp"
    done = run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program), str(MODEL), str(TESTBENCH)],
               folder, "iverilog")
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    done = run(["vvp", "-n", str(program), f"+vref={reference:.9f}", f"+vdd={supply:.9f}"], folder, "vvp")
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise ModelError(f"the model's bench failed: {(done.stdout + done.stderr).strip()[:300]}")
    names = [f"model_rise_v_c{code}" for code in COMPARED] + ["model_done"]
    for code in EDGE_CODES:
        names += [f"model_fall_v_c{code}", f"model_tpd_rise_ns_c{code}", f"model_tpd_fall_ns_c{code}"]
    return read_values(done.stdout, names)


# BENCH

def corner_name():
    parts = [os.environ.get("SIGNOFF_CORNER", "unnamed")]
    if "SIGNOFF_VDD" in os.environ:
        parts.append(f"{os.environ['SIGNOFF_VDD']} V")
    if "SIGNOFF_TEMP" in os.environ:
        parts.append(f"{os.environ['SIGNOFF_TEMP']} C")
    return parts[0] if len(parts) == 1 else f"{parts[0]} ({', '.join(parts[1:])})"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT, "PDK_ROOT": os.environ["PDK_ROOT"], "WINDOW": WINDOW}

    block_names = ["trip15_v", "xa_v", "xb_v", "i_b", "i_h", "blocks_done"]
    block_names += [f"i_bit{bit}" for bit in range(5)]
    block_names += [f"pair_v{index}" for index in range(1, len(PAIR_UNITS) + 1)]
    block_names += ["supply_v", "reference_v"]
    trip_names = [f"rise_v_c{code}" for code in COMPARED] + ["trips_done"]
    edge_names = ["edges_done"]
    for code in [LAW_CODE] + EDGE_CODES:
        edge_names += [f"rise_v_c{code}", f"fall_v_c{code}"]
        overdrives = OVERDRIVES_MV if code == LAW_CODE else OVERDRIVES_MV[:1]
        edge_names += [f"tpd_{edge}_ns_{overdrive}mv_c{code}" for edge in ("rise", "fall") for overdrive in overdrives]

    # SIMULATIONS
    # The edges deck is the longest, so it runs beside the other two, each in
    # its own folder and ngspice process.
    def blocks_then_trips():
        blocks = simulate("blocks.sp", folder / "blocks", dict(common, PAIR_UNITS=" ".join(map(str, PAIR_UNITS))),
                          block_names)
        trips = simulate("trips.sp", folder / "trips", dict(common, CODES=" ".join(map(str, COMPARED))), trip_names)
        return blocks, trips

    edge_replacements = dict(common, CODES=" ".join(map(str, [LAW_CODE] + EDGE_CODES)), LAW_CODE=LAW_CODE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        edges_job = pool.submit(simulate, "edges.sp", folder / "edges", edge_replacements, edge_names)
        blocks, trips = pool.submit(blocks_then_trips).result()
        edges = edges_job.result()

    # A trip point at the edge of the bisection window was never found.
    for values in (blocks, trips, edges):
        for name, value in values.items():
            if re.fullmatch(r"(rise|fall|pair|trip\d+)_v(_c\d+|\d+)?", name) and abs(value) > 0.99 * WINDOW:
                raise ModelError(f"{name} = {value} V lies at the edge of the search window")

    # PARAMETERS
    values, linear = parameters(blocks, edges)
    (folder / PARAMETERS).write_text(include_text(values, corner_name()))
    model = run_model(folder, blocks["supply_v"], blocks["reference_v"])

    unit = values["I_B"] / HALF_SCALE
    print(f"# block figures at code {LAW_CODE} with an ideal current into XA, DAC weights from codes "
          f"{', '.join(map(str, WEIGHT_CODES))}; no compared code supplied a parameter")
    print(f"i_lsb_na = {unit * 1e9:.4f}")
    for bit in range(5):
        print(f"weight_b{bit} = {values[f'I_BIT{bit}'] / unit:.4f}")
    print(f"i_h_units = {values['I_H'] / unit:.4f}")
    print(f"vos_mv = {values['VOS'] * 1e3:.4f}")
    print(f"gm1_us = {values['GM1'] * 1e6:.4f}")
    if linear:
        print("# the pair shows no atanh curvature here, so its law is linear")
    else:
        print(f"law_ua = {values['I_LAW'] * 1e6:.3f}")
    for edge in ("rise", "fall"):
        print(f"delay_{edge}_10mv_ns = {values[f'T_{edge.upper()}']:.2f}")
        print(f"delay_{edge}_power = {values[f'P_{edge.upper()}']:.4f}")

    # TRIP POINTS
    worst = 0.0
    for code in COMPARED:
        difference = 1e3 * (model[f"model_rise_v_c{code}"] - trips[f"rise_v_c{code}"])
        print(f"trip_diff_mv_c{code} = {round(difference, 3) + 0.0:.3f}")
        worst = max(worst, abs(difference))

    # HYSTERESIS AND DELAY
    for code in EDGE_CODES:
        channel = 1e3 * (edges[f"rise_v_c{code}"] - edges[f"fall_v_c{code}"])
        modelled = 1e3 * (model[f"model_rise_v_c{code}"] - model[f"model_fall_v_c{code}"])
        print(f"hyst_mv_c{code} = {channel:.3f}")
        print(f"hyst_diff_mv_c{code} = {round(modelled - channel, 3) + 0.0:.3f}")
        differences = [model[f"model_tpd_{edge}_ns_c{code}"] - edges[f"tpd_{edge}_ns_10mv_c{code}"]
                       for edge in ("rise", "fall")]
        print(f"delay_rise_diff_ns_c{code} = {differences[0]:.2f}")
        print(f"delay_fall_diff_ns_c{code} = {differences[1]:.2f}")
        print(f"delay_diff_ns_c{code} = {max(differences, key=abs):.2f}")
    print(f"trip_diff_mv = {worst:.3f}")


def write_typical(run_folder):
    """Writes rtl/hostrim_model_tt.svh from the parameters of a tt run of the bench."""
    source = Path(run_folder) / PARAMETERS
    if not source.is_file():
        raise ModelError(f"{source} is missing: run the model bench at tt first")
    first, rest = source.read_text().split("\n", 1)
    found = re.fullmatch(r"// Generated by tb/model\.py at corner (tt(?: \(.*\))?) from .*", first)
    if not found:
        raise ModelError(f"{source} is not from the tt corner")
    TYPICAL.write_text(heading("tb/model.py --write-typical", found.group(1)) + "\n" + rest)
    print(f"wrote {TYPICAL.relative_to(ROOT)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-typical", metavar="RUN", help="copy the parameters of the bench's tt run folder "
                        "RUN to rtl/hostrim_model_tt.svh")
    arguments = parser.parse_args()
    try:
        if arguments.write_typical:
            write_typical(arguments.write_typical)
        else:
            main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
