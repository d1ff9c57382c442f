import cmath
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stability", ROOT / "tb" / "stability.py")
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)

CASES = Path(__file__).resolve().parent / "cases" / "stability"


def sweep(start=1.0, stop=1e10, per_decade=40):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(frequencies, gain, first, second):
    return [gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)) for frequency in frequencies]


def two_pole_answer(gain, first, second):
    """Crossover and phase margin of gain / ((1 + s/first)(1 + s/second)), solved exactly."""
    # (1 + u/first^2)(1 + u/second^2) = gain^2 with u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover


def two_port_runs(y11, y12, y21, y22):
    """The voltage run's node voltages and the current run's break current of a linear two-port at the break.

    Each y is the current into the network at d (first index) or q (second) per volt at d or q.
    """
    total = y11 + y12 + y21 + y22
    driving = -(y12 + y22) / total
    return driving, driving + 1, -(y21 + y22) / total


# LOOP GAIN FORMULA

def test_return_ratio_of_a_one_way_loop_is_forward_over_both_loads():
    driving, gate, current = two_port_runs(2e-3, 30e-3, 0, 1e-3)
    assert stability.return_ratio(driving, gate, current) == pytest.approx(10, rel=1e-12)


def test_return_ratio_counts_the_reverse_path_at_each_frequency():
    for y11, y12, y21, y22 in [(1e-3 + 2e-3j, 40e-3 - 5e-3j, 3e-3 + 1e-3j, 0.5e-3 + 4e-3j),
                               (5e-6 + 1e-5j, -2e-4 + 1e-4j, -1e-5j, 2e-6 + 3e-5j)]:
        expected = (y12 - y21) / (y11 + y22 + 2 * y21)
        assert stability.return_ratio(*two_port_runs(y11, y12, y21, y22)) == pytest.approx(expected, rel=1e-9)


def test_voltage_injection_alone_misses_a_gate_that_loads_its_driver():
    driving, gate, current = two_port_runs(1e-3, 20e-3, 0, 1e-3)
    assert -driving / gate == pytest.approx(21)
    assert stability.return_ratio(driving, gate, current) == pytest.approx(10)


# MARGIN AND CROSSOVER

@pytest.mark.parametrize("gain, first, second", [(100, 1e3, 50e3), (126, 1.3e6, 30e6), (17, 6e6, 40e6), (300, 10, 1e9)])
def test_crossover_of_a_two_pole_loop(gain, first, second):
    margin, crossover = stability.crossover(sweep(), two_pole(sweep(), gain, first, second))
    expected_margin, expected_crossover = two_pole_answer(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_crossover_sees_a_margin_below_zero():
    frequencies = sweep()
    gains = [gain * cmath.exp(-2j * math.pi * frequency * 2e-9) for frequency, gain
             in zip(frequencies, two_pole(frequencies, 100, 1e6, 1e8))]
    margin, crossover = stability.crossover(frequencies, gains)
    delay_lag = 360 * crossover * 2e-9
    expected = 180 - math.degrees(math.atan(crossover / 1e6) + math.atan(crossover / 1e8)) - delay_lag
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_crossover_takes_the_worst_of_several_crossings():
    # A resonance at 300 kHz lifts the gain above unity again after the first crossing near 100 kHz.
    frequencies = sweep()
    gains = [100 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 3e6 - (frequency / 3e5) ** 2)
             for frequency in frequencies]
    crossings = sum((abs(low) >= 1) != (abs(high) >= 1) for low, high in zip(gains, gains[1:]))
    assert crossings == 3
    margin, crossover = stability.crossover(frequencies, gains)
    assert margin < 0
    assert crossover > 3e5


def test_crossover_rejects_loops_it_cannot_judge():
    frequencies = sweep()
    with pytest.raises(stability.BenchError, match="below unity"):
        stability.crossover(frequencies, two_pole(frequencies, 0.5, 1e3, 1e6))
    with pytest.raises(stability.BenchError, match="not negative feedback"):
        stability.crossover(frequencies, two_pole(frequencies, -100, 1e3, 1e6))
    with pytest.raises(stability.BenchError, match="does not cross"):
        stability.crossover(sweep(stop=1e4), two_pole(sweep(stop=1e4), 100, 1e6, 1e8))
    with pytest.raises(stability.BenchError, match="finite"):
        stability.crossover(frequencies[:3], [100, complex(math.nan, 0), 0.1])
    with pytest.raises(stability.BenchError, match="rise"):
        stability.crossover([1, 3, 2], [100, 10, 0.1])
    with pytest.raises(stability.BenchError):
        stability.crossover(frequencies, [])


# SMALLEST MARGIN

def test_smallest_margin_in_both_orders():
    frequencies = sweep()
    narrow = stability.crossover(frequencies, two_pole(frequencies, 300, 1e3, 1e6))[0]
    wide = stability.crossover(frequencies, two_pole(frequencies, 30, 1e3, 1e6))[0]
    assert narrow < wide
    assert stability.smallest_margin({"first": narrow, "second": wide}) == ("first", narrow)
    assert stability.smallest_margin({"first": wide, "second": narrow}) == ("second", narrow)
    assert stability.smallest_margin({"only": -3.0}) == ("only", -3.0)
    with pytest.raises(stability.BenchError):
        stability.smallest_margin({})


def test_peak_gain_of_a_positive_loop():
    frequencies = sweep()
    gains = [-0.46 / (1 + 1j * frequency / 3e6) for frequency in frequencies]
    assert stability.peak_gain_db(gains) == pytest.approx(20 * math.log10(0.46), abs=1e-6)


# SIMULATOR OUTPUT

VECTORS = ["v(x.d)", "v(x.q)", "v.x.vbreak#branch"]


def write_sweep(path, rows, header=None):
    names = header or ["frequency"] + [name for vector in VECTORS for name in (vector, vector)]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(row) + "\n" for row in rows))


def good_rows():
    return [[f"{frequency:.10e}"] + ["1.0e-03", "-2.0e-04"] * len(VECTORS) for frequency in sweep()]


def test_read_sweep_reads_complex_columns(tmp_path):
    write_sweep(tmp_path / "run.txt", good_rows())
    frequencies, values = stability.read_sweep(tmp_path / "run.txt", VECTORS)
    assert len(frequencies) == 401
    assert values["v(x.q)"][7] == complex(1e-3, -2e-4)


def test_read_sweep_fails_on_missing_or_garbled_output(tmp_path):
    path = tmp_path / "run.txt"
    with pytest.raises(stability.BenchError, match="not written"):
        stability.read_sweep(path, VECTORS)

    rows = good_rows()
    rows[20][3] = "nan"
    write_sweep(path, rows)
    with pytest.raises(stability.BenchError, match="nonfinite"):
        stability.read_sweep(path, VECTORS)

    rows = good_rows()
    rows[20][2] = "1.0e-0x"
    write_sweep(path, rows)
    with pytest.raises(stability.BenchError, match="not numbers"):
        stability.read_sweep(path, VECTORS)

    write_sweep(path, good_rows()[:200])
    with pytest.raises(stability.BenchError, match="whole sweep"):
        stability.read_sweep(path, VECTORS)

    write_sweep(path, [row[:-1] for row in good_rows()])
    with pytest.raises(stability.BenchError, match="short"):
        stability.read_sweep(path, VECTORS)

    write_sweep(path, good_rows(), header=["frequency", "v(x.d)", "v(x.d)"])
    with pytest.raises(stability.BenchError, match="in place of"):
        stability.read_sweep(path, VECTORS)

    path.write_text("")
    with pytest.raises(stability.BenchError):
        stability.read_sweep(path, VECTORS)


# NETLIST REWRITE

NETLIST = """* cells
.subckt hostrim_bias VDD VSS VBP VBH IBN
xmpa da pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb VBH da g VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2a g VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
.ends hostrim_bias
.subckt hostrim_hyst VDD VSS VBH OUT TM IH
xmnb IH VBH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hostrim_hyst
"""


def test_break_gate_moves_only_that_gate():
    text, driving, gate = stability.break_gate(NETLIST, "hostrim_bias", "xmnb", "vgsr")
    assert (driving, gate) == ("da", "vgsr_break")
    lines = text.splitlines()
    assert "xmnb VBH vgsr_break g VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" in lines
    assert "xmpa da pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines
    assert "xmnb IH VBH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58" in lines
    inside = lines[lines.index(".subckt hostrim_bias VDD VSS VBP VBH IBN"):lines.index(".ends hostrim_bias")]
    assert "vvgsr_break vgsr_break da dc 0 ac {vgsr_voltage}" in inside
    assert "ivgsr_shunt 0 da dc 0 ac {vgsr_current}" in inside


def test_break_gate_is_strict():
    with pytest.raises(stability.BenchError, match="0 times"):
        stability.break_gate(NETLIST, "hostrim_bias", "xmp1", "beta")
    twice = NETLIST.replace("xr2a", "xmnb")
    with pytest.raises(stability.BenchError, match="2 times"):
        stability.break_gate(twice, "hostrim_bias", "xmnb", "vgsr")
    with pytest.raises(stability.BenchError, match="defined 0 times"):
        stability.break_gate(NETLIST, "hostrim_ref", "xmnb", "vgsr")
    with pytest.raises(stability.BenchError, match="defined 2 times"):
        stability.break_gate(NETLIST + NETLIST, "hostrim_bias", "xmnb", "vgsr")
    with pytest.raises(stability.BenchError, match="kit MOS"):
        stability.break_gate(NETLIST, "hostrim_bias", "xr2a", "vgsr")
    taken = NETLIST.replace("xr2a g VSS", "xr2a g vgsr_break")
    with pytest.raises(stability.BenchError, match="already used"):
        stability.break_gate(taken, "hostrim_bias", "xmnb", "vgsr")
    with pytest.raises(stability.BenchError, match="no .ends"):
        stability.break_gate(NETLIST.replace(".ends hostrim_bias", ""), "hostrim_bias", "xmnb", "vgsr")


def test_instance_of_finds_one_instance():
    text = ".include hostrim_bias.spice\nxbias VDD VSS vbp vbh ibn hostrim_bias ; reference\ncvbp vbp VSS 15f\n"
    assert stability.instance_of(text, "hostrim_bias") == "xbias"
    with pytest.raises(stability.BenchError):
        stability.instance_of(text + "xbias2 VDD VSS a b c hostrim_bias\n", "hostrim_bias")
    with pytest.raises(stability.BenchError):
        stability.instance_of(text, "hostrim_channel")


# DOUBLE INJECTION IN NGSPICE

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_double_injection_of_an_ideal_two_pole_loop(tmp_path):
    loop = stability.Loop("ideal", "none", True)
    fields, vectors = stability.deck_fields([loop], "xloop", {"ideal": ("d", "q")})
    fields["INJECTION"] = "\n".join(stability.injection("ideal", "d", "q"))
    stability.simulate(CASES / "two_pole.sp", tmp_path, fields, ["loops_done"])
    frequencies, gains = stability.loop_gain(tmp_path, "ideal", vectors["ideal"])

    parallel = 10e3
    expected = [100 / ((1 + 2j * math.pi * frequency * 10e3 * 0.2e-9) * (1 + 2j * math.pi * frequency * parallel * 10e-9))
                for frequency in frequencies]
    for gain, exact in zip(gains, expected):
        assert abs(gain - exact) <= 1e-6 * abs(exact) + 1e-8  # wrdata keeps ten digits
    margin, crossover = stability.crossover(frequencies, gains)
    expected_margin, expected_crossover = two_pole_answer(100, 1 / (2 * math.pi * parallel * 10e-9),
                                                          1 / (2 * math.pi * 10e3 * 0.2e-9))
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
