import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_sar_register_converts_known_levels(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    compiled = tmp_path / "sar"
    sources = [str(ROOT / "tests/cases/detector_sar_tb.sv"), str(ROOT / "benches/detector_sar.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    results = [(int(a), int(b)) for a, b in re.findall(r"^result (\d+) (\d+)$", run.stdout, re.MULTILINE)]
    assert len(results) == 4, run.stdout
    for wanted, got in results:
        assert got == wanted


def test_sar_code_reaches_the_bus_right_after_the_falling_edge(tmp_path):
    """The deck's own bridge and d_cosim models: a trial code must land well before the next compare."""
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    deck_text = (ROOT / "benches/detector.sp").read_text()
    models = [line for line in deck_text.splitlines() if line.startswith(".model")]
    assert {line.split()[1] for line in models} == {"to_logic", "sar", "to_analog"}
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "detector_sar.vvp"),
                            str(ROOT / "benches/detector_sar.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    bits = " ".join(f"code{bit}_logic" for bit in range(9, -1, -1))
    deck = "\n".join([
        "* SAR register timing",
        ".param vdd=0.7",
        "Vclock clk 0 pulse(0 {vdd} 0.8n 12p 12p 788p 1.6n)",
        "Vdecision decision 0 {vdd}",
        "Ato_logic [clk decision] [clk_logic decision_logic] to_logic",
        f"Asar [clk_logic decision_logic] [{bits}] null sar",
        "Ato_analog [code8_logic] [code8] to_analog",
        "Rload code8 0 1k",
        *models,
        ".control",
        "tran 1p 55n",
        "meas tran rise8 when v(code8)=0.35 rise=1",
        "print rise8",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "timing.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    match = re.search(r"^rise8\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, log
    # Bit 8 is first set on the 33rd falling edge, which starts at 52.8 ns
    assert 52.8e-9 < float(match.group(1)) < 52.85e-9
