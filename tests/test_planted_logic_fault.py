import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "inverted_closing_compare.patch"
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402


def test_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


@pytest.mark.icarus
def test_inverted_closing_compare_fails_the_nominal_case(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    assert shutil.which("patch"), "patch is not installed"
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "--quiet", "-d", str(tmp_path), "-p1", "-i", str(PATCH)], check=True)
    assert (tmp_path / "rtl" / "akapam_correction.sv").read_text() != (ROOT / "rtl" / "akapam_correction.sv").read_text()

    outcome = run.run_cases(["nominal_tt"], tmp_path / "rtl", tmp_path / "work", jobs=1)[0]
    assert not outcome["passed"]
    knobs = [problem for problem in outcome["record"]["failed"] if "steps from its null" in problem]
    assert knobs, outcome["record"]["failed"]
