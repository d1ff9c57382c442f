import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hostrim_tmc.sv"
BENCH = ROOT / "tests" / "tmc" / "tb_hostrim_tmc.sv"
DECK = ROOT / "tests" / "tmc" / "cosim.sp"

TRIM_IN_DECK = 9
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, folder, limit, env=None):
    try:
        result = subprocess.run(
            command, cwd=folder, env=env, capture_output=True, text=True, timeout=limit
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} timed out after {limit} s")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"{command[0]} exited with {result.returncode}\n{output}")
    if re.search(r"error|fatal", output, re.IGNORECASE):
        pytest.fail(f"{command[0]} reported an error\n{output}")
    return output


def compile_rtl(folder, *sources, output="hostrim_tmc.vvp"):
    text = run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", output, *map(str, sources)], folder, 60
    )
    if text.strip():
        pytest.fail(f"iverilog printed warnings\n{text}")
    return folder / output


# ICARUS TESTBENCH
def test_bench(tmp_path):
    program = compile_rtl(tmp_path, RTL, BENCH, output="bench.vvp")
    output = run([tool("vvp"), "-n", str(program)], tmp_path, 300)

    counts = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert len(counts) == 1, output
    passed, failed = map(int, counts[0])
    assert failed == 0, output
    assert passed > 200, output


# D_COSIM LINK
def expected_code(level):
    return min(31, max(0, math.ceil(level) - 1))


@pytest.mark.parametrize("level", [None, 5.5, 0.5, 31.6])
def test_cosim(tmp_path, level):
    deck = DECK.read_text()
    if level is not None:
        deck, found = re.subn(r"^\.param level=\S+$", f".param level={level}", deck, flags=re.M)
        assert found == 1
    else:
        level = float(re.search(r"^\.param level=(\S+)$", deck, re.M).group(1))
    (tmp_path / "cosim.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    compile_rtl(tmp_path, RTL)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    output = run([tool("ngspice"), "-b", "cosim.sp"], tmp_path, 120, env)

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    names = ["normal_code", "found_code", "tdo_code", "tdo_after", "unknown_bits"]
    missing = [name for name in names if name not in figures]
    assert not missing, f"missing {missing}\n{output}"

    assert figures["unknown_bits"] == 0
    assert figures["normal_code"] == TRIM_IN_DECK
    assert figures["found_code"] == expected_code(level)
    assert figures["tdo_code"] == expected_code(level)
    assert figures["tdo_after"] == 0


# SYNTHESIS
def test_synthesis(tmp_path):
    script = (
        f"read_slang {RTL}; synth -top hostrim_tmc; "
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
        "select -assert-min 20 t:$_DFF*; check -assert"
    )
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    output = run([tool("yosys"), "-q", "-p", script], tmp_path, 300, env)
    assert not output.strip(), output
