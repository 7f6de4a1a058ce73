import shutil
import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parents[1] / "tb"
sys.path.insert(0, str(TB))

import run  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="nominal_tt" classname="test_logic"/>
<testcase name="noisy" classname="test_logic"><failure message="noisy: no detector error on dq3"/></testcase>
<testcase name="given_plant" classname="test_logic"><skipped/></testcase>
<testcase name="timeout" classname="test_logic"><error message="crashed"/></testcase>
</testsuite></testsuites>
"""


def test_results_give_each_case_and_its_failure(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert run._testcases(path) == {"nominal_tt": None, "noisy": "noisy: no detector error on dq3",
                                    "timeout": "crashed"}


def test_missing_or_garbled_results_raise(tmp_path):
    with pytest.raises(run.BenchError):
        run._testcases(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:120])
    with pytest.raises(run.BenchError):
        run._testcases(path)


def test_rtl_without_its_top_level_raises(tmp_path):
    (tmp_path / "other.sv").write_text("module other; endmodule\n")
    with pytest.raises(run.BenchError):
        run.rtl_sources(tmp_path)


def test_correction_needs_an_existing_plant_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.correct(tmp_path / "plant.json", rtl=tmp_path, work=tmp_path)


@pytest.mark.icarus
def test_checker_case_runs_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    rtl = run.rtl_directory()
    outcome = run.run_cases(["checker_realign"], rtl, tmp_path, jobs=1)[0]
    assert outcome["passed"], outcome["record"]["failed"]
    assert outcome["record"]["errors_before"] > 0
    assert outcome["record"]["errors_after"] == 0
    assert outcome["record"]["bits_checked"] >= 3200
