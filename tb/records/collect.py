import csv
import hashlib
import json
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "records"
RUNS = ROOT / "runs"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CROSSING_BENCHES = ["startup", "trimdac", "hyst", "delay", "channel", "monitor", "dip"]
TRIM_ROWS = {"trim_range", "trim_step"}
MEASUREMENT_MV = 0.1
OFFSET_SIGMA_MV = 1.2
MSB_SIGMA_SHARE = 0.06
STEP_LIMIT_MV = 1.2
DELAY_AGREEMENT = 0.10
VREF = 1.1


# READING

def figures(log):
    """Every 'name = number' that a run printed once; repeated search values are left out."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", Path(log).read_text()):
        found.setdefault(name, []).append(float(value))
    return {name: values[0] for name, values in found.items() if len(values) == 1}


def runs(folder):
    """(bench, run, figures) for every run folder that signoff sim left: a deck's run.log, or
    the command.log of a command bench."""
    found = []
    for run in sorted(path for path in Path(folder).glob("spec/*/*") if path.is_dir()):
        for name in ("run.log", "command.log"):
            if (run / name).is_file():
                found.append((run.parent.name, run.name, figures(run / name)))
                break
    return found


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return []
    with path.open() as handle:
        return list(csv.DictReader(handle))


def limits():
    rows = {}
    for name in ("signoff/hostrim.limits.toml", "signoff/hostrim.toml", "tb/records/mismatch.toml",
                 "tb/records/hyst_methods.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def commit_state(build):
    commit, changes = build / "commit", build / "changes"
    if not commit.is_file() or not changes.is_file():
        return "a commit that was not recorded"
    changed = sorted(line[3:] for line in changes.read_text().splitlines() if line.strip())
    state = f"commit {commit.read_text().strip()}"
    if not changed:
        return state + ", with no uncommitted change to tracked files"
    return state + ", with uncommitted changes to " + ", ".join(changed)


def wall(build):
    path = build / "wall_s"
    return f"{int(path.read_text())} s" if path.is_file() else "a time that was not recorded"


def netlists(folders):
    """Which blocks the runs simulated extracted, from the netlists signoff wrote."""
    extracted = sorted({path.name.split(".")[0] for folder in folders
                        for path in Path(folder).glob("netlists/hostrim_*.spice")
                        if not path.name.endswith(".schematic.spice")})
    if not extracted:
        return "on the schematics"
    return "on the extracted " + ", ".join(extracted) + ", with the other blocks as schematics"


def changed_netlists(folders):
    """Names the runs whose netlists differ from the first run's, since the tree can change
    while a long record runs."""
    states = {}
    for folder in folders:
        text = "".join(path.read_text() for path in sorted(Path(folder).glob("netlists/hostrim_*.spice")))
        states[Path(folder).name] = hashlib.sha1(text.encode()).hexdigest()
    first = next(iter(states.values()), None)
    moved = [name for name, state in states.items() if state != first]
    if not moved:
        return []
    return [f"The netlists changed while the record ran, so the runs in {', '.join(moved)} simulated",
            f"other netlists than those in {next(iter(states))}."]


def provenance(target, build, workers=None):
    # A target run with more workers than the Makefile's two says so in RECORD_WORKERS.
    workers = workers or os.environ.get("RECORD_WORKERS", "two workers")
    folders = sorted((path for path in build.iterdir() if (path / "netlists").is_dir()),
                     key=lambda path: (path / "netlists").stat().st_mtime)
    return [f"The record was made by `make {target}` on {commit_state(build)},",
            "and this file was written from it by tb/records/collect.py.",
            f"The simulations took {wall(build)} of wall time on {workers}.",
            *changed_netlists(folders)]


# WRITING

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write_csv(path, header, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def copy_values(folders, path):
    rows = []
    for folder in folders:
        rows += values(folder)
    write_csv(path, ["row", "where", "value", "unit", "netlist"],
              [[row["row"], row["where"], row["value"], row["unit"], row["netlist"]] for row in rows])
    return rows


def all_figures(folders, path):
    rows = []
    for folder in folders:
        for bench, run, found in runs(folder):
            rows += [[bench, run, name, f"{value:.6g}"] for name, value in found.items()]
    write_csv(path, ["bench", "run", "name", "value"], rows)


def verdict(row, value):
    if value is None:
        return "no figure"
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    word = "met" if met else "missed"
    return word + " (stretch)" if row.get("stretch") else word


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def fmt(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


# CROSSINGS

def crossings():
    name = "crossings"
    build = BUILD / "crossings"
    folders = sorted(path for path in build.iterdir() if (path / "spec").is_dir())
    corners = [corner["name"] for corner in
               tomllib.loads((ROOT / "tb/records/crossings.toml").read_text())["corner"]]
    rows = limits()
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    judged = copy_values(folders, out / "values.csv")
    all_figures(folders, out / "figures.csv")

    # EVERY CROSSING AND BENCH RAN
    problems = []
    ran = {(bench, run) for folder in folders for bench, run, found in runs(folder) if found}
    for corner in corners:
        for bench in CROSSING_BENCHES:
            if not any(b == bench and (run == corner or run.startswith(corner + "_"))
                       for b, run in ran):
                problems.append(f"{bench} printed no figure at {corner}")

    lines = []
    for entry in judged:
        if entry["row"] == "function_tt":
            continue
        row = rows[entry["row"]]
        value = number(entry["value"])
        state = verdict(row, value)
        corner = entry["where"].split()[0]
        if entry["row"] in TRIM_ROWS and "temp=27" not in entry["where"]:
            state += ", for information, since the row holds at 27 C"
        if value is None:
            problems.append(f"{entry['row']} has no figure at {entry['where']}")
        lines.append([corner, entry["where"][len(corner):].strip() or "corner's own",
                      row["figure"].split(".")[0], entry["row"], entry["value"],
                      limit_text(row), state])
    order = {corner: index for index, corner in enumerate(corners)}
    lines.sort(key=lambda line: (order.get(line[0], 99), CROSSING_BENCHES.index(line[2])
                                 if line[2] in CROSSING_BENCHES else 99, line[3], line[1]))
    misses = [line for line in lines if line[6].startswith("missed")]

    text = [
        "# Crossings of the specification's ranges",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's ranges,",
        f"outside CI, {netlists(folders)}. The crossings are in",
        "tb/records/crossings.toml. The first three keep the passives of their process's locked",
        "corner, so only the temperature or the supply crosses. The other four put the passives",
        "against the transistors at 27 C.",
        "",
        "| Crossing | Process | Passives | Temperature | Supply |",
        "|---|---|---|---|---|",
    ]
    for corner in tomllib.loads((ROOT / "tb/records/crossings.toml").read_text())["corner"]:
        text.append(f"| {corner['name']} | {corner['process']} | res and cap {corner['res']} | "
                    f"{corner['temp']} C | {corner['vdd']} V |")
    text += [
        "",
        "The supply is always the crossing's. At the three temperature crossings every bench runs",
        "at the crossing's own temperature. That includes trimdac, although the trim rows hold at",
        "27 C only, because at 27 C those crossings coincide with points that the locked corners",
        "already run. At the passive crossings each bench takes the temperatures of its own row",
        "(trimdac 27 C, hyst and delay -40 and 125 C, monitor -40, 27 and 125 C), and startup,",
        "channel and dip run at 27 C. The blocks are hostrim_bias (startup, monitor),",
        "hostrim_core (trimdac), hostrim_hyst (hyst), and hostrim_buf with the whole channel",
        "(delay, channel, dip).",
        "",
        *provenance("crossings", build, "five workers"),
        "values.csv is copied from signoff's spec/values.csv of each run, and figures.csv holds",
        "every figure that the benches printed once.",
        "",
        "## Results",
        "",
        table(["Crossing", "Conditions", "Bench", "Row", "Figure", "Limit", "Status"], lines),
        "",
        "## Misses",
        "",
    ]
    if misses or problems:
        text += [f"- {line[3]} at {line[0]} {line[1]} is {line[4]} against {line[5]}, {line[6]}."
                 for line in misses]
        text += [f"- {problem}" for problem in problems]
    else:
        text.append("Every row was met at every crossing.")
    (out / "README.md").write_text("\n".join(text) + "\n")
    return problems


# MISMATCH

def mismatch():
    name = "mismatch"
    build = BUILD / "mismatch"
    folder = build / "samples"
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    judged = copy_values([folder], out / "values.csv")
    samples = {}
    problems = []
    for entry in judged:
        if entry["where"].startswith("tt") and "sample" in entry["where"]:
            value = number(entry["value"])
            if value is None:
                problems.append(f"{entry['row']} has no figure at {entry['where']}")
            else:
                samples.setdefault(entry["row"], []).append(value)

    def spread(row):
        found = samples.get(row, [])
        if len(found) < 2:
            problems.append(f"{row} has {len(found)} samples")
            return None
        return {"count": len(found), "mean": statistics.fmean(found),
                "sigma": statistics.stdev(found), "low": min(found), "high": max(found)}

    def samples_of(row):
        return len(samples.get(row, []))

    offset = spread("offset_samples")
    step_max = spread("step_max_samples")
    step_msb = spread("step_msb_samples")
    lsb = spread("lsb_samples")

    results = []
    if offset:
        worst = max(abs(offset["low"]), abs(offset["high"]))
        results += [
            ["DR8", "Untrimmed offset, sigma", fmt(offset["sigma"]), f"≤ {OFFSET_SIGMA_MV} mV (budget)",
             "met" if offset["sigma"] <= OFFSET_SIGMA_MV else "missed"],
            ["DR8", "Untrimmed offset, mean", fmt(offset["mean"]), "", ""],
            ["DR8", "Untrimmed offset, worst sample (magnitude)", fmt(worst),
             f"≤ {3 * OFFSET_SIGMA_MV:.1f} mV, 3σ at the budget", "met" if worst <= 3 * OFFSET_SIGMA_MV else "missed"],
        ]
    if step_msb and lsb:
        share = step_msb["sigma"] / lsb["mean"]
        results += [
            ["DR9", "Mean LSB (code 0 to 31)", fmt(lsb["mean"]), "", ""],
            ["DR9", "Step from code 15 to 16, mean", fmt(step_msb["mean"]), "", ""],
            ["DR9", "Step from code 15 to 16, sigma", fmt(step_msb["sigma"]),
             f"≤ {MSB_SIGMA_SHARE * lsb['mean']:.3f} mV, 6 % of the mean LSB (budget)",
             "met" if share <= MSB_SIGMA_SHARE else "missed"],
        ]
    if step_max:
        over = sum(value > STEP_LIMIT_MV for value in samples["step_max_samples"])
        results += [
            ["DR9", "Largest step, mean", fmt(step_max["mean"]), "", ""],
            ["DR9", "Largest step, sigma", fmt(step_max["sigma"]), "", ""],
            ["DR9", "Largest step, worst sample", fmt(step_max["high"]), f"≤ {STEP_LIMIT_MV} mV (trim_step)",
             "met" if over == 0 else f"missed in {over} samples"],
        ]

    # COPY AGAINST THE BENCH WITHOUT MISMATCH
    bench = next((found for b, run, found in runs(build / "nominal_bench") if b == "trimdac"), {})
    copy = next((found for b, run, found in runs(build / "nominal_copy") if b == "trimdac_steps"), {})
    nominal = []
    for label, bench_name, bench_scale, copy_name in (
            ("Trip point at code 0", "trip0_v", 1000, "trip0_mv"),
            ("Trip point at code 16", "trip16_v", 1000, "trip16_mv"),
            ("Trip point at code 31", "trip31_v", 1000, "trip31_mv"),
            ("Smaller side of the range", "range_mv", 1, "range_mv"),
            ("Largest step", "step_max_mv", 1, "step_max_mv"),
            ("Smallest step", "step_min_mv", 1, "step_min_mv")):
        first, second = bench.get(bench_name), copy.get(copy_name)
        if first is None or second is None:
            problems.append(f"{label.lower()} is missing from the run without mismatch")
            nominal.append([label, fmt(first), fmt(second), ""])
            continue
        first *= bench_scale
        if bench_name.startswith("trip"):
            first -= 1000 * VREF
        nominal.append([label, fmt(first), fmt(second), fmt(second - first)])

    requested = len(list(folder.glob("spec/offset/*/")))
    target = "mismatch" if requested == 200 else f"mismatch MISMATCH_SAMPLES={requested}"

    codes = samples.get("step_max_code_samples", [])
    where = ", ".join(f"{codes.count(code)} up to code {int(code)}" for code in sorted(set(codes)))
    counts = ", ".join(f"{samples_of(row)} of {row.split('_samples')[0]}" for row in
                       ("offset_samples", "step_max_samples", "step_msb_samples", "lsb_samples"))

    text = [
        "# Mismatch of the untrimmed offset and of the trim steps",
        "",
        f"Two mismatch runs of {samples_of('offset_samples')} and {samples_of('step_max_samples')} samples "
        f"at the typical corner, 27 C and 1.8 V, {netlists([folder])}, with",
        "signoff's fixed seeds. The offset bench gives the untrimmed rising trip point at code 16",
        "(DR8). tb/records/trimdac_steps.sp gives the trip point of all 32 codes in test mode and",
        "prints the largest step, the step from code 15 to 16 and the mean LSB (DR9). It bisects",
        "each trip point to 8 µV on operating points, as the trimdac bench now does to 2 µV in its",
        "own windows. The trimdac bench and the copy were also run once",
        "without mismatch, and their figures are compared below. The budgets are those of the",
        "architecture (section Budgets).",
        "",
        *provenance(target, build),
        "values.csv is copied from signoff's spec/values.csv and holds every sample.",
        "",
        "## Results",
        "",
        table(["Review item", "Figure", "Value (mV)", "Budget or limit", "Status"], results),
        "",
        f"The samples that gave a figure are {counts}. The largest step of a sample is the one",
        f"up to the code below, in this many samples: {where or 'none recorded'}.",
        "",
        "## The copy against the trimdac bench, without mismatch",
        "",
        table(["Figure (mV)", "trimdac bench", "trimdac_steps", "Difference"], nominal),
        "",
        "Trip points are VIN − VREF. The bench halves its windows to 2 µV.",
        "",
    ]
    if problems:
        text += ["## Failed runs", ""] + [f"- {problem}" for problem in problems] + [""]
    (out / "README.md").write_text("\n".join(text))
    return problems


# HYSTERESIS BY TWO METHODS

def hyst_methods():
    name = "hyst_methods"
    build = BUILD / "hyst-methods"
    folders = [build / part for part in ("hyst", "trim", "hold", "trim_methods")]
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    copy_values(folders, out / "values.csv")
    all_figures(folders, out / "figures.csv")
    found = {}
    for folder in folders:
        for bench, run, printed in runs(folder):
            found[(bench, run)] = printed
    problems = []
    differences = {"hysteresis": [], "trim": []}

    def one(bench):
        matches = [printed for (b, run), printed in found.items() if b == bench and "sample" not in run]
        if len(matches) != 1:
            problems.append(f"{bench} has {len(matches)} runs at ff_hot and 125 C")
            return {}
        return matches[0]

    def agreement(difference):
        return "within 0.1 mV" if abs(difference) <= MEASUREMENT_MV else "over 0.1 mV"

    # HYSTERESIS
    staircase, hold = one("hyst"), one("hyst_hold")
    hyst_rows = []
    for code in (0, 16, 31):
        for label, key, scale in (("rising", "rise_v_c", 1000), ("falling", "fall_v_c", 1000),
                                  ("hysteresis", "hyst_mv_c", 1)):
            first, second = staircase.get(f"{key}{code}"), hold.get(f"{key}{code}")
            if first is None or second is None:
                problems.append(f"the {label} figure at code {code} is missing from a method")
                hyst_rows.append([code, label, fmt(first and first * scale), fmt(second and second * scale),
                                  "", "no figure"])
                continue
            difference = scale * (first - second)
            differences["hysteresis"].append(abs(difference))
            hyst_rows.append([code, label, fmt(scale * first), fmt(scale * second), fmt(difference),
                              agreement(difference)])

    # TRIMMED TRIP POINT
    trim_rows = []
    for sample in (1, 2):
        own = next((printed for (b, r), printed in found.items()
                    if b == "trim" and r.endswith(f"sample_{sample}")), {})
        both = next((printed for (b, r), printed in found.items()
                     if b == "trim_methods" and r.endswith(f"sample_{sample}")), {})
        stair, sweep = both.get("trip_error_mv"), both.get("tm_error_mv")
        if stair is None or sweep is None or own.get("trip_error_mv") is None:
            problems.append(f"the trim comparison of sample {sample} is missing a figure")
            state = "no figure"
        else:
            state = agreement(stair - sweep)
            differences["trim"].append(abs(stair - sweep))
        trim_rows.append([sample, fmt(own.get("found_code"), 0), fmt(own.get("trip_error_mv")),
                          fmt(both.get("found_code"), 0), fmt(stair), fmt(sweep),
                          fmt(None if stair is None or sweep is None else stair - sweep), state])

    def largest(key):
        return f"{max(differences[key]):.3f} mV" if differences[key] else "nothing, since none was measured"

    text = [
        "# Trip points by two methods at ff_hot and 125 C (DR1)",
        "",
        "The hysteresis and its two trip points at codes 0, 16 and 31 come from two decks at ff,",
        f"1.98 V and 125 C with res and cap low, without mismatch, {netlists(folders)}:",
        "",
        "- the hysteresis bench, tb/hyst.sp, with transient staircases of 2, 0.2 and 0.02 mV;",
        "- tb/records/hyst_hold.sp, dc sweeps of 1 mV, 0.02 mV and 1 µV in which the blocks are",
        "  wired as in the channel except that the hysteresis source takes its enable from a held",
        "  pin (off for the rising trip point, on for the falling one) with TM low, so every point",
        "  has one solution.",
        "",
        "The trimmed trip point is compared on two mismatch samples. tb/trim.sp runs its own",
        "search and staircase, and tb/records/trim_methods.sp repeats both and adds a test-mode dc",
        "sweep of 0.02 mV and then 1 µV at the trimmed code in the same run. Both run at 125 C",
        "and 1.98 V after the trim at 27 C and 1.8 V. Trip points are VIN − VREF in mV, and each",
        "difference is the staircase's against the dc sweep.",
        "",
        *provenance("hyst-methods", build),
        "values.csv is copied from signoff's spec/values.csv of each run, and figures.csv holds",
        "every figure that the decks printed once.",
        "",
        "## Hysteresis",
        "",
        f"The two methods differ by at most {largest('hysteresis')}, against 0.1 mV.",
        "",
        table(["Code", "Figure", "Staircase", "Held dc sweep", "Difference", "Status"], hyst_rows),
        "",
        "## Trimmed trip point",
        "",
        f"The two methods differ by at most {largest('trim')}, against 0.1 mV. The copy must find",
        "the same code and error as tb/trim.sp, since it runs the same sample.",
        "",
        table(["Sample", "trim.sp code", "trim.sp error", "Copy's code", "Staircase error",
               "Test-mode sweep error", "Difference", "Status"], trim_rows),
        "",
    ]
    if problems:
        text += ["## Failed runs", ""] + [f"- {problem}" for problem in problems] + [""]
    (out / "README.md").write_text("\n".join(text))
    return problems


# DELAY AGAINST THE SIZING SEARCH

def search_table(path):
    """The figures that `sizing.run --check` printed, by figure and corner."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    header = next((line.split()[1:] for line in lines if line.startswith("figure")), None)
    if not header:
        return {}
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == len(header) + 1 and all(re.fullmatch(NUMBER, word) for word in words[1:]):
            found[words[0]] = dict(zip(header, map(float, words[1:])))
    return found


def delay_search():
    name = "delay_search"
    build = BUILD / "delay-search"
    folder = build / "delay"
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    copy_values([folder], out / "values.csv")
    all_figures([folder], out / "figures.csv")
    problems = []
    printed = next((found for bench, run, found in runs(folder) if bench == "delay"), {})
    recorded = json.loads((ROOT / "runs/sizing/record.json").read_text())["chosen"]["figures"]["ss_cold"]
    today = search_table(build / "search_deck.txt")
    bare = search_table(build / "search_deck_bare.txt")
    extracted = search_table(build / "search_deck_extracted.txt")

    def deck(found, figure):
        return found.get(figure, {}).get("ss_cold")

    def slower(found):
        edges = [deck(found, "tpd_rise_ns"), deck(found, "tpd_fall_ns")]
        return None if None in edges else max(edges)

    rows = []
    search_worst = max(recorded["tpd_rise_ns"], recorded["tpd_fall_ns"])
    for label, bench_figure, figure, search in (
            ("Code 31, rising", "tpd_rise_ns_c31", "tpd_rise_ns", recorded["tpd_rise_ns"]),
            ("Code 31, falling", "tpd_fall_ns_c31", "tpd_fall_ns", recorded["tpd_fall_ns"]),
            ("Slower edge", "tpd_ns", None, search_worst)):
        value = printed.get(bench_figure)
        if figure is None:
            decks = [slower(today), slower(bare), slower(extracted)]
        else:
            decks = [deck(today, figure), deck(bare, figure), deck(extracted, figure)]
        if value is None:
            problems.append(f"the delay bench printed no {bench_figure}")
            rows.append([label, fmt(search, 1), "", *(fmt(now, 1) for now in decks), "", "no figure", ""])
            continue
        ratio = value / search - 1
        state = "within 10 %" if abs(ratio) <= DELAY_AGREEMENT else "outside 10 %"
        against = "" if decks[2] is None else f"{100 * (value / decks[2] - 1):+.1f} %"
        rows.append([label, fmt(search, 1), fmt(value, 1), *(fmt(now, 1) for now in decks),
                     f"{100 * ratio:+.1f} %", state, against])
    bare_deck = build / "comp_eval_bare.sp"
    if not bare_deck.is_file() or re.search(r"(?m)^cx[ab]\s", bare_deck.read_text()):
        problems.append("the search deck's copy still holds the loads on XA and XB")
    if not today:
        problems.append("the search deck's rerun printed no figures")
    if not bare:
        problems.append("the search deck without the core's wire loads printed no figures")
    if not extracted:
        problems.append("the search deck with the extracted loads printed no figures")

    if "extracted" in netlists([folder]):
        loads = ["- The search deck carries estimated wire loads on XA (18 fF) and XB (14 fF) and 5 fF",
                 "  on CO. The bench simulates the extracted core, whose own capacitances stand in",
                 "  their place, and the channel has 2 fF on CO."]
    else:
        loads = ["- The search deck carries estimated wire loads on XA (18 fF) and XB (14 fF) and 5 fF",
                 "  on CO. The schematic core has none, since extraction will bring them, and the",
                 "  channel has 2 fF on CO."]

    text = [
        "# Delay at ss_cold against the sizing search (DR3)",
        "",
        "The delay bench, tb/delay.sp, was run at ss_cold (ss, 1.62 V, -40 C, res and cap high)",
        f"{netlists([folder])}, and its delays at code 31 are set against those that the sizing search",
        "recorded for the chosen candidate at ss_cold (runs/sizing/record.json), also at code 31.",
        "The slower-edge line takes the bench's worst over codes 0, 16 and 31 against the slower of",
        "the search's two edges. The decks differ as follows.",
        "",
        "- The search runs in test mode with the hysteresis off, and the bench runs in normal mode,",
        "  where the hysteresis current switches with OUT.",
        "- The search steps VIN to 10 mV past the test-mode trip point from 30 mV before it, and",
        "  the bench starts 30 mV beyond the other trip point, about 45 mV from the one measured.",
        *loads,
        "- The search scales the DAC to each candidate and wires its own logic-gate load of the same",
        "  sizes as the kit's inverter.",
        "",
        "Three reruns of the search deck separate the change of the circuit since the search from",
        "the difference of the decks. `python3 -m sizing.run --check` reruns the recorded sizes on",
        "today's netlists, then on a copy of the deck without the XA and XB loads and with 2 fF on",
        "CO, and then on a copy with the extracted core's totals on XA (31.3 fF) and XB (28.7 fF)",
        "and 2 fF on CO. Delays are in ns. The 10 % is judged between the bench and the record,",
        "and the last column sets the bench against the deck with the extracted loads.",
        "",
        *provenance("delay-search", build, "one worker"),
        "",
        "## Results",
        "",
        table(["Edge", "Search, recorded", "Delay bench", "Search deck today",
               "Search deck, no core loads", "Search deck, extracted loads", "Bench against record",
               "Status", "Bench against the deck with extracted loads"], rows),
        "",
    ]
    if problems:
        text += ["## Failed runs", ""] + [f"- {problem}" for problem in problems] + [""]
    (out / "README.md").write_text("\n".join(text))
    return problems


# THE DATASHEET'S CURVES

CURVE_CODES = (0, 16, 31)
CURVE_TEMPS = (-40, 0, 27, 85, 125)
CURVE_CORNERS = ("tt", "ss_cold", "ff_hot")
OVERDRIVES_MV = (1, 2, 5, 10, 20, 50)


def locked_corners():
    return {corner["name"]: corner for corner in
            tomllib.loads((ROOT / "signoff/hostrim.limits.toml").read_text())["corner"]}


def run_conditions(run, corners):
    """(corner, temp, vdd) of a run folder's name, the corner's own where --at left them."""
    found = re.fullmatch(r"(?P<corner>.+?)(?:_temp_(?P<temp>-?[\d.]+))?(?:_vdd_(?P<vdd>[\d.]+))?", run)
    corner = corners.get(found.group("corner")) if found else None
    if corner is None:
        return None
    temp = float(found.group("temp")) if found.group("temp") else float(corner["temp"])
    vdd = float(found.group("vdd")) if found.group("vdd") else float(corner["vdd"])
    return corner["name"], temp, vdd


def curve_data():
    name = "curves"
    build = BUILD / "curve-data"
    folders = [build / "hyst", build / "overdrive"]
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    all_figures(folders, out / "figures.csv")
    corners = locked_corners()
    problems = []

    # HYSTERESIS AGAINST TEMPERATURE, tt
    hyst_rows = []
    by_temp = {}
    for bench, run, printed in runs(build / "hyst"):
        conditions = run_conditions(run, corners)
        if bench == "hyst" and conditions and conditions[0] == "tt":
            by_temp[conditions[1]] = (conditions[2], printed)
    for temp in CURVE_TEMPS:
        vdd, printed = by_temp.get(float(temp), (None, {}))
        for code in CURVE_CODES:
            rise, fall, hyst = (printed.get(f"{key}{code}") for key in ("rise_v_c", "fall_v_c", "hyst_mv_c"))
            if None in (rise, fall, hyst):
                problems.append(f"the hysteresis bench printed no trip points at code {code}, tt, {temp} C")
                continue
            hyst_rows.append(["tt", temp, vdd, code, f"{1e3 * rise:.3f}", f"{1e3 * fall:.3f}", f"{hyst:.3f}"])
    write_csv(out / "hysteresis.csv", ["corner", "temp_c", "vdd_v", "code", "rise_mv", "fall_mv", "hyst_mv"],
              hyst_rows)

    # DELAY AGAINST OVERDRIVE, EACH LOCKED CORNER
    delay_rows = []
    by_corner = {}
    for bench, run, printed in runs(build / "overdrive"):
        conditions = run_conditions(run, corners)
        if bench == "overdrive" and conditions:
            by_corner[conditions[0]] = (conditions, printed)
    for corner in CURVE_CORNERS:
        if corner not in by_corner:
            problems.append(f"the overdrive bench printed nothing at {corner}")
            continue
        (_, temp, vdd), printed = by_corner[corner]
        for code in CURVE_CODES:
            for edge in ("rise", "fall"):
                for overdrive in OVERDRIVES_MV:
                    value = printed.get(f"tpd_{edge}_ns_{overdrive}mv_c{code}")
                    if value is None:
                        problems.append(f"no {edge} delay at {overdrive} mV, code {code}, {corner}")
                        continue
                    delay_rows.append([corner, f"{temp:g}", f"{vdd:g}", code, edge, overdrive, f"{value:.3f}"])
    write_csv(out / "delay.csv", ["corner", "temp_c", "vdd_v", "code", "edge", "overdrive_mv", "delay_ns"],
              delay_rows)

    def hyst_table():
        rows = []
        for temp in CURVE_TEMPS:
            cells = {int(row[3]): row[6] for row in hyst_rows if row[1] == temp}
            rows.append([temp] + [cells.get(code, "") for code in CURVE_CODES])
        return table(["Temperature (C)"] + [f"Code {code} (mV)" for code in CURVE_CODES], rows)

    def delay_table(corner):
        rows = []
        for overdrive in OVERDRIVES_MV:
            cells = {(int(row[3]), row[4]): row[6] for row in delay_rows if row[0] == corner and row[5] == overdrive}
            rows.append([overdrive] + [cells.get((code, edge), "") for code in CURVE_CODES for edge in ("rise", "fall")])
        return table(["Overdrive (mV)"] + [f"Code {code} {edge} (ns)" for code in CURVE_CODES
                                           for edge in ("rise", "fall")], rows)

    text = [
        "# Hysteresis against temperature and delay against overdrive",
        "",
        "Data for two of the datasheet's curves, which `make curves` draws. The spec rows hold",
        "these figures only at their worst code and at the ends of the temperature range.",
        "",
        "- Hysteresis: the hysteresis bench, tb/hyst.sp, at tt and 1.8 V, at -40, 0, 27, 85 and",
        "  125 C, codes 0, 16 and 31. Its trip points come from staircases of 2, 0.2 and 0.02 mV.",
        "- Delay: the record-only bench tb/records/overdrive.py (tb/records/curves.toml), which",
        "  fills in the model bench's edges deck, tb/model/edges.sp, with overdrives of 1, 2, 5,",
        "  10, 20 and 50 mV at codes 0, 16 and 31, at each locked corner with its own supply and",
        "  temperature. A delay runs from VIN at the pin crossing the trip point to OUT at VDD/2,",
        "  for a step from 30 mV beyond the other trip point, as in the delay bench.",
        "",
        f"Both ran without mismatch {netlists(folders)}.",
        *provenance("curve-data", build),
        "hysteresis.csv and delay.csv hold the figures below, and figures.csv every figure that",
        "the benches printed once.",
        "",
        "## Hysteresis at tt, 1.8 V",
        "",
        hyst_table(),
        "",
    ]
    for corner in CURVE_CORNERS:
        if corner in by_corner:
            (_, temp, vdd), _ = by_corner[corner]
            text += [f"## Delay at {corner}, {vdd:g} V, {temp:g} C", "", delay_table(corner), ""]
    if problems:
        text += ["## Failed runs", ""] + [f"- {problem}" for problem in problems] + [""]
    (out / "README.md").write_text("\n".join(text))
    return problems


# TRIM CHANGED WITH OUT IN USE

GLITCH_CHANGES = ((15, 16), (16, 15), (0, 1), (1, 0), (30, 31), (31, 30))
GLITCH_STATES = (("high", 1), ("low", -1))
FAILED = 999


def summary(searches):
    """Sentences on the glitch's reach and the settling times, from every search that ran."""
    done = [entry for entry in searches if not entry["failed"]]
    beyond = [entry for entry in done if entry["by_change"] and entry["new"] is not None
              and entry["new"] > MEASUREMENT_MV]
    shifted = [entry for entry in done if entry["by_change"] and entry not in beyond]
    text = [f"{len(done)} of {len(searches)} searches ran to the end."]
    if beyond:
        worst = max(beyond, key=lambda entry: entry["flip"])
        worst_new = max(beyond, key=lambda entry: entry["new"])
        places = sorted({f"{entry['change']} with OUT {entry['state']}" for entry in beyond})
        settle = max(entry["settle_flip"] for entry in beyond)
        text += [f"The change flipped OUT more than {MEASUREMENT_MV} mV beyond the new code's trip point in "
                 f"{len(beyond)} searches ({', '.join(places)}), as far as {worst['flip']:.2f} mV from the",
                 f"trip point of the code in force ({worst['change']} at {worst['corner']}) and "
                 f"{worst_new['new']:.2f} mV from the new code's ({worst_new['change']} at {worst_new['corner']}).",
                 f"OUT settled within {settle:.2f} µs of the change in those runs."]
        margins = [sign * (entry["other_trip_new"] - entry["trip"] - sign * entry["flip"]) for entry in beyond
                   for state, sign in GLITCH_STATES if state == entry["state"] and entry["other_trip_new"] is not None]
        if len(margins) == len(beyond) and min(margins) > 0:
            text.append(f"VIN stayed at least {min(margins):.2f} mV inside the new code's hysteresis band in them, "
                        "so OUT ended in a state that the comparator can hold there.")
    else:
        text.append("No change flipped OUT more than 0.1 mV beyond the new code's trip point.")
    if shifted:
        settle = max(entry["settle_flip"] for entry in shifted)
        text.append(f"The other {len(shifted)} flips reach only as far as the new code's trip point, and OUT "
                    f"settled within {settle:.2f} µs of the change in them.")
    held = [entry["co_settle_hold"] for entry in done if entry["co_settle_hold"] is not None]
    moved = [entry["excursion_hold"] for entry in done if entry["excursion_hold"] is not None]
    if held and moved:
        text.append(f"Where OUT did not flip it moved by at most {max(moved):.2f} mV, and CO settled within "
                    f"{max(held):.2f} µs.")
    return text


def glitch():
    name = "glitch"
    build = BUILD / "glitch"
    folder = build / "glitch"
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    all_figures([folder], out / "figures.csv")
    corners = locked_corners()
    problems = []

    found = {}
    for bench, run, printed in runs(folder):
        match = re.fullmatch(r"(?P<corner>.+?)_lower_(?P<lower>[\d.]+)_up_(?P<up>[\d.]+)", run)
        if bench != "glitch" or not match or match["corner"] not in corners:
            continue
        lower, up = int(float(match["lower"])), int(float(match["up"]))
        change = (lower, lower + 1) if up else (lower + 1, lower)
        found[(match["corner"], change)] = printed

    def usable(value):
        return value is not None and abs(value) < FAILED

    rows, distance_rows, time_rows, searches = [], [], [], []
    for corner in CURVE_CORNERS:
        for change in GLITCH_CHANGES:
            printed = found.get((corner, change))
            reverse = found.get((corner, change[::-1]), {})
            if printed is None:
                problems.append(f"no run of {change[0]} to {change[1]} at {corner}")
                continue
            for state, sign in GLITCH_STATES:
                figure = {key: printed.get(f"{key}_{state}{unit}") for key, unit in (
                    ("trip", "_mv"), ("flip", "_mv"), ("hold", "_mv"), ("flips_by_change", ""),
                    ("settle_flip", "_us"), ("co_settle_flip", "_us"), ("excursion_hold", "_mv"),
                    ("co_settle_hold", "_us"), ("failed", ""), ("disorder", ""), ("runs", ""))}
                trip_new = reverse.get(f"trip_{state}_mv")
                label = f"{change[0]} to {change[1]} at {corner}, OUT {state}"
                failed = figure["failed"] != 0 or not all(usable(figure[key]) for key in ("trip", "flip", "hold"))
                if failed:
                    problems.append(f"the search of {label} failed or could not bracket")
                if figure["disorder"]:
                    problems.append(f"the search of {label} saw a flip beyond a position that held")
                by_change = not failed and figure["flips_by_change"] not in (None, 0)
                flip_new = None
                if by_change and usable(trip_new):
                    flip_new = figure["flip"] - sign * (trip_new - figure["trip"])
                rows.append([corner, change[0], change[1], state, fmt(figure["trip"]), fmt(trip_new),
                             fmt(figure["flip"]) if by_change else "", fmt(flip_new), fmt(figure["hold"]),
                             fmt(figure["settle_flip"]) if by_change else "",
                             fmt(figure["co_settle_flip"]) if by_change else "",
                             fmt(figure["excursion_hold"]), fmt(figure["co_settle_hold"]),
                             int(figure["runs"] or 0), int(bool(failed))])

                change_text = f"{change[0]} to {change[1]}"
                searches.append({"corner": corner, "change": change_text, "state": state, "failed": failed,
                                 "by_change": by_change, "new": flip_new,
                                 "other_trip_new": reverse.get(f"trip_{'low' if sign > 0 else 'high'}_mv"),
                                 **figure})
                if failed:
                    distance_rows.append([corner, change_text, state, "failed", "", "", ""])
                    time_rows.append([corner, change_text, state, "failed", "", "", ""])
                    continue
                distance_rows.append([
                    corner, change_text, state, fmt(figure["trip"], 2),
                    fmt(figure["flip"], 2) if by_change else "none",
                    fmt(flip_new, 2) if by_change else "", fmt(figure["hold"], 2)])
                time_rows.append([
                    corner, change_text, state,
                    fmt(figure["settle_flip"], 2) if by_change else "no flip",
                    fmt(figure["co_settle_flip"], 2) if by_change else "",
                    fmt(figure["excursion_hold"], 2), fmt(figure["co_settle_hold"], 2)])

    write_csv(out / "glitch.csv", ["corner", "from", "to", "out", "trip_mv", "trip_new_mv", "flip_mv",
                                   "flip_new_mv", "hold_mv", "out_settle_flip_us", "co_settle_flip_us",
                                   "out_moved_hold_mv", "co_settle_hold_us", "transients", "failed"], rows)

    settings = []
    for corner in CURVE_CORNERS:
        conditions = corners[corner]
        passives = f", res and cap {conditions['res']}" if "res" in conditions else ""
        settings.append(f"{corner} ({conditions['process']}, {conditions['vdd']} V, {conditions['temp']} C{passives})")

    text = [
        "# OUT after a one-code change of TRIM (R13)",
        "",
        "A trim code changed while OUT is in use can flip OUT. The record-only bench",
        "tb/records/glitch.sp (tb/records/glitch.toml) changes the code pins by one code at mid-scale",
        "(15 to 16 and back) and at both ends (0 to 1, 30 to 31 and back), every differing bit on a",
        "1 ns edge into the fixture's kit buffers, at " + ", ".join(settings[:-1]) + " and " + settings[-1] + ".",
        f"It ran without mismatch {netlists([folder])}.",
        "",
        "Each change is run twice: with OUT settled high and VIN a distance d above the falling trip",
        "point of the code in force, and with OUT settled low and VIN d below its rising trip point.",
        "Every transient ramps VIN from 25 mV outside the level, dwells 10 µs and changes the code,",
        "then runs 12 µs more on steps of at most 50 ns. The trip point of the code in force is",
        "bisected first, on whether OUT flips before the change, to 0.05 mV or finer. The largest d",
        "at which the change flips OUT is then bisected to 0.1 mV or finer between the runs so far and",
        "16 mV past the trip point, which must hold. A search that fails, cannot bracket or is still",
        "moving 2 µs before the end prints 999.",
        "",
        *provenance("glitch", build),
        "glitch.csv holds the figures below, and figures.csv every figure that the bench printed once.",
        "",
        "## Summary",
        "",
        *summary(searches),
        "",
        "## Largest distance at which the change flips OUT",
        "",
        "Distances are in mV. The trip point is VIN − VREF for the code in force (falling with OUT",
        "high, rising with OUT low). The largest flipping d is the largest that flipped, and the",
        "smallest held d the smallest that did not; \"none\" means that no d above the trip point",
        "flipped. The third distance is the same VIN measured from the new code's trip point, taken",
        "from the reverse change's run, so it leaves out the one-code shift of the trip point itself.",
        "A value of about zero or below there means that the change flipped OUT only as far as the",
        "new code's trip point reaches.",
        "",
        table(["Corner", "Change", "OUT", "Trip point", "Largest flipping d", "Against the new code",
               "Smallest held d"], distance_rows),
        "",
        "## Settling after the change",
        "",
        "Times in µs from the change. OUT or CO has settled once it stays within 1 % of VDD of its",
        "final value. The flip columns are from the run at the largest flipping d, and the held",
        "columns from the run at the smallest held d, where OUT did not flip and its largest movement",
        "after the change is given in mV. Where the change flipped OUT only as far as the new code's",
        "trip point reaches, the flip at the largest d is a decision at a few tens of µV of",
        "overdrive, so its time is the comparator's delay there and not the glitch's. A decision",
        "slower than the 12 µs after the change reads as held.",
        "",
        table(["Corner", "Change", "OUT", "OUT settled after a flip", "CO settled after a flip",
               "OUT moved at the held d (mV)", "CO settled at the held d"], time_rows),
        "",
    ]
    if problems:
        text += ["## Failed runs", ""] + [f"- {problem}" for problem in problems] + [""]
    (out / "README.md").write_text("\n".join(text))
    return problems


# TRIMMED ERROR AGAINST THE OFFSET TRIMMED OUT

TRIM_TEMPS = (-40, 27, 125)
TRIM_TARGETS_MV = (-15, -10, -5, 0, 5, 10, 15)
TRIM_LIMIT_MV = 4
TRIM_RUN = r"(?P<corner>\w+?)_target_(?P<target>-?[\d.]+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)"


def spoken(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def trim_curve():
    name = "trim_curve"
    build = BUILD / "trim-curve"
    folders = [build / corner for corner in CURVE_CORNERS]
    out = RUNS / name
    out.mkdir(parents=True, exist_ok=True)
    copy_values(folders, out / "values.csv")
    all_figures(folders, out / "figures.csv")
    corners = locked_corners()
    commit = (build / "commit").read_text().strip() if (build / "commit").is_file() else ""
    problems = []

    # EVERY RUN AT ITS CORNER'S OWN SUPPLY
    printed = {}
    for folder in folders:
        for bench, run, found in runs(folder):
            where = re.fullmatch(TRIM_RUN, run)
            if bench != "trim" or not where or where.group("corner") not in corners:
                problems.append(f"the run {run} in {folder.name} is not read")
                continue
            corner = where.group("corner")
            if float(where.group("vdd")) != float(corners[corner]["vdd"]):
                problems.append(f"{run} ran at {where.group('vdd')} V, not at {corner}'s own supply")
            printed[(corner, float(where.group("target")), float(where.group("temp")))] = (
                float(where.group("vdd")), found)

    # ONE FIGURE AT EVERY TARGET, TEMPERATURE AND CORNER
    targets = sorted({key[1] for key in printed} | {float(target) for target in TRIM_TARGETS_MV})
    curve_rows = []
    for corner in CURVE_CORNERS:
        for temp in TRIM_TEMPS:
            for target in targets:
                vdd, found = printed.get((corner, target, float(temp)), (None, {}))
                error, code = found.get("trip_error_mv"), found.get("found_code")
                if error is None or code is None:
                    problems.append(f"no trimmed error at {corner}, {temp} C, target {target:g} mV")
                    continue
                curve_rows.append([corner, temp, f"{vdd:g}", f"{target:g}", int(code), f"{error:.3f}", commit])
    write_csv(out / "trim_error.csv",
              ["corner", "temp_c", "vdd_v", "target_mv", "code", "trip_error_mv", "commit"], curve_rows)

    # WORST PER CORNER AND TEMPERATURE
    worst_rows = []
    for corner in CURVE_CORNERS:
        for temp in TRIM_TEMPS:
            mine = [row for row in curve_rows if row[0] == corner and row[1] == temp]
            if not mine:
                continue
            worst = max(mine, key=lambda row: abs(float(row[5])))
            low = min(float(row[5]) for row in mine)
            high = max(float(row[5]) for row in mine)
            state = "met" if abs(float(worst[5])) <= TRIM_LIMIT_MV else "missed"
            worst_rows.append([corner, worst[2], temp, f"{low:.2f} to {high:.2f}", worst[5], worst[3],
                               worst[4], state])

    def code_table(corner):
        rows = []
        for target in targets:
            cells = {row[1]: row for row in curve_rows if row[0] == corner and float(row[3]) == target}
            code = next((row[4] for row in cells.values()), "")
            rows.append([f"{target:g}", code] + [cells[temp][5] if temp in cells else "" for temp in TRIM_TEMPS])
        return table(["Target (mV)", "Code"] + [f"{temp} C (mV)" for temp in TRIM_TEMPS], rows)

    text = [
        "# Trimmed error against the offset trimmed out",
        "",
        "Data for the datasheet's curve of the trip-point error after trim, which `make curves`",
        "draws. The trip_error_range row holds this error only at tester targets 15 mV either side",
        "of VREF, at -40 and 125 C and at 1.62 and 1.98 V.",
        "",
        "The trim bench, tb/trim.sp, searches the code at 27 C and 1.8 V for a tester target of",
        f"{spoken(f'{target:g}' for target in targets)} mV from VREF, which stands for a part",
        "whose trim must move its trip point that far. It then measures the rising trip point at",
        f"{spoken(str(temp) for temp in TRIM_TEMPS)} C at each locked corner with the corner's own",
        "supply, and the error is that trip point less the target, to 0.02 mV.",
        "",
        f"The runs were without mismatch {netlists(folders)}.",
        *provenance("trim-curve", build),
        "trim_error.csv holds the figures below, values.csv is copied from signoff's",
        "spec/values.csv of each corner, and figures.csv holds every figure that the bench printed once.",
        "",
        "## Worst error at each corner and temperature",
        "",
        f"The limit is ±{TRIM_LIMIT_MV} mV, that of the trip_error row.",
        "",
        table(["Corner", "Supply (V)", "Temperature (C)", "Range (mV)", "Worst (mV)", "At target (mV)",
               "Code", "Status"], worst_rows),
        "",
    ]
    for corner in CURVE_CORNERS:
        vdd = corners[corner]["vdd"]
        text += [f"## Error at {corner}, {vdd:g} V", "", code_table(corner), ""]
    if problems:
        text += ["## Failed runs", ""] + [f"- {problem}" for problem in problems] + [""]
    (out / "README.md").write_text("\n".join(text))
    return problems


RECORDS = {"crossings": crossings, "mismatch": mismatch, "hyst-methods": hyst_methods,
           "delay-search": delay_search, "curve-data": curve_data, "glitch": glitch,
           "trim-curve": trim_curve}


def main(argv):
    if len(argv) != 1 or argv[0] not in RECORDS:
        print("usage: python3 tb/records/collect.py " + "|".join(RECORDS), file=sys.stderr)
        return 2
    problems = RECORDS[argv[0]]()
    for problem in problems:
        print(f"{argv[0]}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
