import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import cost, ga, kit, run, simulate  # noqa: E402
from sizing import genes as chromosome  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
MIDDLE = (chromosome.LOWER + chromosome.UPPER) / 2

# Figures depend on bias_w_ibn, so the search has a trade between current and delay.
STUB_DECK = """\
* stub comparator evaluation
.include sizes.spice
vib ib 0 {bias_w_ibn}
rib ib 0 1k
.control
op
let idd_ua = 3*v(ib)
let tpd_rise_ns = 1200/v(ib)
let tpd_fall_ns = 1000/v(ib)
let headroom_min_v = 0.2
let gm1_us = 10*v(ib)
let gm3_us = 4*v(ib)
let inj_ratio = 0.4
print idd_ua tpd_rise_ns tpd_fall_ns
print headroom_min_v gm1_us gm3_us inj_ratio
echo "eval_done = 1"
.endc
.end
"""


def stub_deck(folder, text=STUB_DECK):
    path = Path(folder) / "stub.sp"
    path.write_text(text)
    return path


def figures(idd_ua=20.0, rise=150.0, fall=150.0, headroom=0.2, gm1=150.0, gm3=50.0, injection=0.4):
    return {"idd_ua": idd_ua, "tpd_rise_ns": rise, "tpd_fall_ns": fall,
            "headroom_min_v": headroom, "gm1_us": gm1, "gm3_us": gm3, "inj_ratio": injection}


# GENETIC SEARCH

FRACTIONS = np.array([0.2, 0.3, 0.7, 0.8, 0.25, 0.75, 0.35, 0.65, 0.2, 0.8, 0.3])
TARGET = chromosome.LOWER + FRACTIONS * (chromosome.UPPER - chromosome.LOWER)
SPAN = chromosome.UPPER - chromosome.LOWER


def quadratic(population):
    return (((population - TARGET) / SPAN) ** 2).sum(axis=1)


def test_search_finds_known_minimum_and_repeats():
    settings = ga.Settings(population=30, generations=60)
    first = ga.search(quadratic, chromosome.LOWER, chromosome.UPPER, 7, settings)
    second = ga.search(quadratic, chromosome.LOWER, chromosome.UPPER, 7, settings)

    # Mirrored targets sit at least 0.3 of a span away, and doubled ones further.
    assert np.all(np.abs(first.genes - TARGET) / SPAN < 0.05)
    assert first.cost < 2e-3
    assert np.array_equal(first.genes, second.genes)
    assert first.history == second.history
    assert first.evaluations == 30 + 60 * 28
    assert all(later[1] <= earlier[1] for earlier, later in zip(first.history, first.history[1:]))


def test_search_ranks_failures_last():
    def half_failing(population):
        costs = quadratic(population)
        costs[population[:, 0] > TARGET[0] + 0.1 * SPAN[0]] = math.inf
        return costs

    result = ga.search(half_failing, chromosome.LOWER, chromosome.UPPER, 3,
                       ga.Settings(population=20, generations=20))
    assert math.isfinite(result.cost)
    assert sum(failures for _, _, failures in result.history) > 0
    assert np.all(np.abs(result.genes - TARGET) / SPAN < 0.15)


def test_search_refuses_nan_cost():
    with pytest.raises(ValueError):
        ga.search(lambda population: np.full(len(population), np.nan),
                  chromosome.LOWER, chromosome.UPPER, 1, ga.Settings(population=6, generations=1))


# PENALTIES

@pytest.mark.parametrize("value, expected", [
    (150.0, 0.0), (200.0, 0.0), (250.0, 0.5), (300.0, 1.0), (310.0, 1.0 + cost.STEEP_SLOPE * 0.1)])
def test_max_penalty(value, expected):
    assert cost.penalty(value, "max", 200.0, 300.0) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [
    (0.20, 0.0), (0.10, 0.0), (0.075, 0.5), (0.05, 1.0), (0.045, 1.0 + cost.STEEP_SLOPE * 0.1)])
def test_min_penalty(value, expected):
    assert cost.penalty(value, "min", 0.10, 0.05) == pytest.approx(expected)


@pytest.mark.parametrize("kind, feasible, acceptable", [("max", 200.0, 300.0), ("min", 0.10, 0.05)])
def test_penalty_monotonic_and_continuous(kind, feasible, acceptable):
    step = acceptable - feasible
    toward_violation = np.linspace(-1.0, 3.0, 401)
    values = feasible + step * toward_violation
    penalties = np.array([cost.penalty(value, kind, feasible, acceptable) for value in values])
    assert np.all(np.diff(penalties) >= 0.0)
    assert np.all(np.diff(penalties)[toward_violation[1:] <= 1.0] < 0.011)
    assert np.all(np.diff(penalties)[toward_violation[:-1] >= 1.0] > 0.09)

    for bound in (feasible, acceptable):
        before = cost.penalty(bound - 1e-9 * step, kind, feasible, acceptable)
        after = cost.penalty(bound + 1e-9 * step, kind, feasible, acceptable)
        assert abs(after - before) < 1e-6


@pytest.mark.parametrize("kind, feasible, acceptable", [
    ("max", 300.0, 200.0), ("min", 0.05, 0.10), ("max", 200.0, 200.0), ("above", 200.0, 300.0)])
def test_penalty_refuses_bad_bounds(kind, feasible, acceptable):
    with pytest.raises(ValueError):
        cost.penalty(250.0, kind, feasible, acceptable)


def test_offset_sigma_by_hand():
    genes = MIDDLE.copy()
    genes[:4] = [4.0, 4.0, 4.0, 4.0]
    expected = math.sqrt(2.0) * math.sqrt(3.4 ** 2 / 16 + 5.9 ** 2 / 16 * 0.25)
    assert cost.offset_sigma_mv(genes, 200.0, 100.0, 3.4, 5.9) == pytest.approx(expected, rel=1e-9)


def test_score_takes_the_right_corner_for_each_term():
    genes = MIDDLE.copy()
    genes[:4] = [4.0, 4.0, 4.0, 4.0]
    corners = {"ss_cold": figures(idd_ua=15.0, fall=260.0, headroom=0.075, gm1=200.0, gm3=100.0),
               "ff_hot": figures(idd_ua=20.0, rise=220.0, headroom=0.0, gm1=200.0, gm3=50.0)}
    total, terms, measures = cost.score(genes, corners, (3.4, 5.9))

    assert measures["power_uw"] == pytest.approx(20.0 * 1.98)
    assert measures["delay_ns"] == pytest.approx(260.0)
    assert measures["headroom_v"] == pytest.approx(0.075)
    assert measures["sigma_mv"] == pytest.approx(
        cost.offset_sigma_mv(genes, 200.0, 100.0, 3.4, 5.9))
    assert measures["area_um2"] == pytest.approx(chromosome.gate_area(genes))
    assert terms["delay"] == pytest.approx(0.6)
    assert terms["headroom"] == pytest.approx(0.5)
    assert total == pytest.approx(sum(terms.values()))


def test_recorded_pelgrom_coefficients(tmp_path):
    record = json.loads(cost.PELGROM.read_text())
    assert "generated" in record
    assert 3.0 < record["an_mv_um"] < 4.0
    assert 5.0 < record["ap_mv_um"] < 6.5
    assert 10.0 < record["ap_lvt_mv_um"] < 12.0

    netlist = tmp_path / "comp.spice"
    line = "xm3 XA XA VDD VDD {} w={{comp_w3}} l={{comp_l3}}\n"
    netlist.write_text(line.format("sky130_fd_pr__pfet_01v8"))
    assert cost.load_coefficients(netlist=netlist) == (record["an_mv_um"], record["ap_mv_um"])
    netlist.write_text(line.format("sky130_fd_pr__pfet_01v8_lvt"))
    assert cost.load_coefficients(netlist=netlist) == (record["an_mv_um"], record["ap_lvt_mv_um"])
    netlist.write_text(line.format("sky130_fd_pr__pfet_01v8_hvt"))
    with pytest.raises(ValueError):
        cost.load_coefficients(netlist=netlist)


# CHROMOSOME AND KIT

def test_written_sizes():
    genes = MIDDLE.copy()
    genes[0] = 12.3456
    genes[-1] = 2.3456
    written = chromosome.params(genes)
    assert list(written) == list(chromosome.PARAMS)
    assert written["comp_w1"] == pytest.approx(12.35)
    assert written["bias_w_ibn"] == pytest.approx(round(2.3456 * 3.92, 2))
    assert chromosome.IBN_WIDTH_PER_UA == 3.92
    assert "comp_w1=12.35\n" in chromosome.sizes_text(genes)
    assert chromosome.gate_area(genes) == pytest.approx(
        2 * 12.35 * 2.25 + 2 * 10.5 * 4.5 + 10.5 * 4.5 + 10.5 * 2.25 + 2 * 10.5 * 4.5)
    with pytest.raises(ValueError):
        chromosome.params(chromosome.UPPER + 0.01)


@pytest.mark.parametrize("corner, passives", [("ss_cold", "high"), ("ff_hot", "low")])
def test_corner_header(corner, passives):
    lines = kit.header_lines(corner)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert f"parameters_res_{passives}.spice" in " ".join(includes)
    assert f"parameters_cap_{passives}.spice" in " ".join(includes)
    assert f"res_{passives}__cap_{passives}.spice" in " ".join(includes)
    assert not any("_nom" in path or "typical" in path for path in includes)
    setting = kit.CORNERS[corner]
    assert f"parameters_fet_{setting.section}.spice" in " ".join(includes)
    assert lines[-4:] == [f".temp {setting.temp:g}", f".param vdd={setting.vdd:g}",
                          ".param vref=1.1", ".option seed=1"]


def test_nested_section_and_missing_kit(tmp_path, monkeypatch):
    (tmp_path / "inner.lib").write_text(".lib deep\n.param depth=2\n.include models/a.spice\n.endl deep\n")
    (tmp_path / "outer.lib").write_text(".lib top\n.param depth=1\n.lib inner.lib deep\n.endl top\n")
    assert kit.section_lines("top", tmp_path / "outer.lib") == [
        ".param depth=1", ".param depth=2", f".include {tmp_path / 'models' / 'a.spice'}"]
    with pytest.raises(kit.KitError):
        kit.section_lines("absent", tmp_path / "outer.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.header_lines("ss_cold")


# SIMULATOR OUTPUT

def test_good_output():
    values = simulate.figures_from_output((CASES / "good.out").read_bytes())
    assert values == figures(idd_ua=21.432, rise=162.4, fall=187.1, headroom=0.132,
                             gm1=168.0, gm3=61.2)


@pytest.mark.parametrize("case", ["truncated", "garbled", "missing", "duplicate", "nonfinite",
                                  "late", "error", "timestep", "unreadable", "empty"])
def test_bad_output_raises(case):
    with pytest.raises(simulate.SimulationError):
        simulate.figures_from_output((CASES / f"{case}.out").read_bytes())


def test_error_on_stderr_raises():
    good = (CASES / "good.out").read_bytes()
    with pytest.raises(simulate.SimulationError):
        simulate.figures_from_output(good, b"Error: unknown subckt: x1 a 0 nosuchcell\n")


# RUNNING NGSPICE

def test_evaluate_with_stub_deck(tmp_path):
    values = simulate.evaluate(MIDDLE, "ss_cold", tmp_path / "run", stub_deck(tmp_path))
    width = round(4.5 * chromosome.IBN_WIDTH_PER_UA, 2)
    assert values["idd_ua"] == pytest.approx(3 * width)
    assert values["tpd_rise_ns"] == pytest.approx(1200 / width, rel=1e-6)
    written = (tmp_path / "run" / "header.spice").read_text()
    assert ".param vdd=1.62" in written and "res_high" in written
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("text", [
    STUB_DECK.replace("rib ib 0 1k", "xbad ib 0 nosuchcell"),
    STUB_DECK.replace('echo "eval_done = 1"\n', ""),
    STUB_DECK.replace("let gm3_us = 4*v(ib)", "let gm3_us = 4*v(nonode)"),
])
def test_failing_deck_raises(tmp_path, text):
    with pytest.raises(simulate.SimulationError):
        simulate.evaluate(MIDDLE, "ff_hot", tmp_path / "run", stub_deck(tmp_path, text))


def test_missing_ngspice_deck_or_hang_raises(tmp_path):
    deck = stub_deck(tmp_path)
    with pytest.raises(simulate.SimulationError, match="not found"):
        simulate.evaluate(MIDDLE, "ss_cold", tmp_path / "run", deck, ngspice=str(tmp_path / "ngspice"))
    with pytest.raises(simulate.SimulationError, match="not found"):
        simulate.evaluate(MIDDLE, "ss_cold", tmp_path / "run", tmp_path / "absent.sp")
    slow = STUB_DECK.replace("op\n", "tran 1p 10m\n")
    with pytest.raises(simulate.SimulationError, match="still running"):
        simulate.evaluate(MIDDLE, "ss_cold", tmp_path / "run", stub_deck(tmp_path, slow), timeout=1)


def test_failed_candidate_gets_no_figures(tmp_path):
    deck = stub_deck(tmp_path, STUB_DECK.replace("rib ib 0 1k", "xbad ib 0 nosuchcell"))
    with simulate.worker_pool(1, tmp_path / "build") as pool:
        evaluator = run.Evaluator(pool, deck, 30, (3.4, 5.9))
        costs = evaluator(np.array([MIDDLE, MIDDLE, chromosome.LOWER]))
    assert np.all(np.isinf(costs)) and costs[0] > 0
    assert len(evaluator.entries) == 2 and evaluator.runs == 2
    assert all("figures" not in entry for entry in evaluator.entries.values())
    assert "ss_cold" in evaluator.failures[0]


# WHOLE SEARCH

def test_search_command_records_and_checks(tmp_path):
    deck = stub_deck(tmp_path)
    options = ["--seed", "2", "--population", "6", "--generations", "2", "--workers", "2",
               "--deck", str(deck), "--record", str(tmp_path / "record"),
               "--sizes", str(tmp_path / "sizes.spice"), "--build", str(tmp_path / "build")]
    assert run.main(options) == 0
    first = (tmp_path / "sizes.spice").read_text()
    assert run.main(options) == 0
    assert (tmp_path / "sizes.spice").read_text() == first

    record = json.loads((tmp_path / "record" / "record.json").read_text())
    assert record["seed"] == 2 and record["failures"] == 0
    assert len(record["history"]) == 3
    assert record["ngspice_runs"] == 2 * record["candidates"]
    assert first.startswith("* Generated by `python3 -m sizing.run --seed 2")
    assert chromosome.read_sizes(tmp_path / "sizes.spice") == record["chosen"]["params"]
    assert (tmp_path / "record" / "record.md").read_text().startswith("# Comparator sizing run")

    assert run.main(options + ["--check"]) == 0
    (tmp_path / "sizes.spice").write_text(first.replace("comp_w1=", "comp_w1=1"))
    assert run.main(options + ["--check"]) == 1
