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


# Detector answers from a stand-in for the simulator's handles

import logic_bench  # noqa: E402
from cocotb.types import LogicArray  # noqa: E402

from akapam.plant import Plant  # noqa: E402

CASES = Path(__file__).parent / "cases"


class Handle:
    def __init__(self, value, width):
        self.set(value, width)

    def set(self, value, width):
        self.value = LogicArray(value) if isinstance(value, str) else LogicArray.from_unsigned(value, width)


class Bench:
    """The ports the detector reads, with pin 2 selected and sending 1100."""

    def __init__(self):
        self.detector_select = Handle(1 << 2, 9)
        self.delay_code = Handle(sum(code << (6 * (4 * 2 + k)) for k, code in enumerate((40, 20, 30, 10))), 216)
        self.delay_trim = Handle(2, 2)
        self.deemphasis = Handle(0, 24)
        self.ck_pattern = Handle(0b0101, 4)
        self.word_msb = Handle(0x3333 << 32, 128)
        self.word_lsb = Handle(0x3333 << 32, 128)
        self.dac_code = Handle(512, 10)


def test_word_pattern_reads_the_four_symbols_of_a_repeating_word():
    assert logic_bench.word_pattern(0x3333, 0x3333) == [3, 3, 0, 0]
    assert logic_bench.word_pattern(0x5555, 0x3333) == [3, 1, 2, 0]
    assert logic_bench.word_pattern(0x0000, 0xCCCC) == [0, 0, 1, 1]


def test_word_pattern_of_a_word_that_does_not_repeat_is_none():
    assert logic_bench.word_pattern(0x3337, 0x3333) is None
    assert logic_bench.word_pattern(0x3333, 0xB333) is None


def test_word_pattern_refuses_more_than_sixteen_symbols():
    with pytest.raises(ValueError):
        logic_bench.word_pattern(0x13333, 0x3333)
    with pytest.raises(ValueError):
        logic_bench.word_pattern(0x3333, -1)


def test_detector_average_follows_every_input_it_depends_on():
    plant = Plant.load(CASES / "plant_tt.json")
    bench = Bench()
    detector = logic_bench.Detector(bench, plant)
    assert detector.average() == pytest.approx(plant.average(2, "1100", [40, 20, 30, 10], 2))

    bench.delay_code.set(int(bench.delay_code.value) + (1 << (6 * 9)), 216)
    assert detector.average() == pytest.approx(plant.average(2, "1100", [40, 21, 30, 10], 2))
    bench.delay_trim.set(1, 2)
    assert detector.average() == pytest.approx(plant.average(2, "1100", [40, 21, 30, 10], 1))
    bench.word_msb.set(0x6666 << 32, 128)
    bench.word_lsb.set(0x6666 << 32, 128)
    assert detector.average() == pytest.approx(plant.average(2, "0110", [40, 21, 30, 10], 1))
    bench.deemphasis.set(5 << 6, 24)
    assert detector.average() == pytest.approx(plant.average(2, "0110", [40, 21, 30, 10], 1, 5))
    assert detector.deemphasis_on == 1

    # a word that does not repeat every 4 UI is PRBS, whose average is the middle level
    bench.word_msb.set(0x6667 << 32, 128)
    assert detector.average() == pytest.approx(plant.prbs_average(2))


def test_detector_counts_a_bad_select_and_refuses_unknown_codes():
    bench = Bench()
    detector = logic_bench.Detector(bench, Plant.load(CASES / "plant_tt.json"))
    bench.detector_select.set(0b110, 9)
    assert detector.average() == pytest.approx(0.35)
    assert detector.bad_selects == 1
    bench.detector_select.set(1 << 2, 9)
    bench.delay_code.set("X" * 216, 216)
    with pytest.raises(ValueError):
        detector.average()
