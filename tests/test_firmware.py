import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from firmware_shim import ProtocolError, parse_request, strobe_walk  # noqa: E402

BUILD = ROOT / "build" / "firmware"
FIRMWARE = BUILD / "akapam_firmware"
PROBE = BUILD / "window_probe"

CTRL, STATUS, PIN_ERRORS, TRIM, STROBE = 0x000, 0x004, 0x008, 0x00C, 0x014
ERROR_COUNT, BITS_CHECKED, CYCLES, CODE_BASE = 0x01C, 0x020, 0x028, 0x100
START, PRBS, CHECKER, REALIGN = 1, 2, 4, 8
DUTY_TRIM, DUTY_START, DUTY_BUSY, DUTY_AT_LIMIT = 0x030, 1 << 6, 1 << 8, 1 << 6
SLICER_TRIM, SLICER_START, SLICERS_DONE, SLICER_RANGE_ERROR = 0x200, 1 << 5, 1 << 5, 1 << 7
TRIMMED = [60, 61, 62, 63, 64, 65, 66, 67, 68, 69, 70, 71]


@pytest.fixture(scope="module", autouse=True)
def built():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "firmware"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert FIRMWARE.is_file() and PROBE.is_file()


def sweep(opens, codes=128):
    return "".join("." if any(low <= c <= high for low, high in opens) else "x" for c in range(codes))


def probe(text, ui="69.4"):
    result = subprocess.run([str(PROBE), ui, text], capture_output=True, text=True)
    if result.returncode == 0:
        words = result.stdout.split()
        return {"code": int(words[1]), "low": float(words[3]), "high": float(words[5]), "width": float(words[7]),
                "ui": float(words[9]), "source": words[10], "kind": words[11]}
    assert result.returncode == 1, result.stderr
    return {"error": result.stdout.strip()}


# Window search

def test_eye_straddling_code_0_is_centred_on_its_whole_copy():
    # an eye centred on code 0 at 69.4 codes a UI: its upper half at 0 to 14, whole at 55 to 83
    choice = probe(sweep([(0, 14), (55, 83), (125, 127)]))
    assert choice["code"] == 69 and choice["kind"] == "whole"
    assert choice["source"] == "measured" and choice["ui"] == pytest.approx(69.5)


def test_cut_window_is_never_centred_even_when_it_is_the_longest_run():
    choice = probe(sweep([(0, 30), (60, 80)]))
    assert choice["code"] == 70 and choice["width"] == 21


def test_wider_window_wins_in_either_order():
    assert probe(sweep([(10, 20), (60, 90)]))["code"] == 75
    assert probe(sweep([(10, 40), (80, 90)]))["code"] == 25


def test_tie_goes_to_the_window_nearer_the_middle_then_the_lower():
    assert probe(sweep([(10, 20), (80, 90)]))["code"] == 85
    assert probe(sweep([(38, 48), (80, 90)]))["code"] == 43
    # centres 25 and 102 lie 38.5 codes either side of 63.5
    assert probe(sweep([(20, 30), (97, 107)]))["code"] == 25


def test_even_window_takes_the_lower_middle_code():
    assert probe(sweep([(10, 13), (60, 71)]))["code"] == 65
    assert probe(sweep([(60, 69), (10, 12)]))["code"] == 64


def test_windows_cut_at_both_ends_join_across_a_short_line():
    # a line of 1.2 UI (110 codes a UI) with the eye across code 0: -10 to 12 is one window
    choice = probe(sweep([(0, 12), (100, 127)]), ui="110")
    assert choice["kind"] == "joined" and choice["source"] == "nominal"
    assert choice["low"] == pytest.approx(-10) and choice["width"] == pytest.approx(23)
    assert choice["code"] == 111


def test_cut_windows_that_are_not_one_eye_give_an_error():
    assert "no whole" in probe(sweep([(0, 12), (100, 127)]), ui="69.4")["error"]


def test_every_code_failing_is_an_error():
    assert "no strobe code" in probe("x" * 128)["error"]


def test_every_code_clean_is_an_error():
    assert "never closed" in probe("." * 128)["error"]


def test_edges_that_are_not_periodic_are_an_error():
    assert "not periodic" in probe(sweep([(10, 20), (40, 45), (100, 110)]))["error"]


def test_probe_refuses_a_garbled_sweep():
    result = subprocess.run([str(PROBE), "69.4", "..x?"], capture_output=True, text=True)
    assert result.returncode == 2


# Firmware on a fake of the register map

class FakeLogic:
    """Registers, a correction that stays busy for some polls, and a checker that counts errors
    at closed strobe codes and at any code it was not realigned at."""

    def __init__(self, open_codes, busy_reads=5, pin_errors=0, status_flags=0, garble=None, duty_codes=(27, 25),
                 duty_reads=2, slicer_words=(TRIMMED, TRIMMED), slicer_reads=11):
        self.registers = {CTRL: 0, STATUS: 0, PIN_ERRORS: 0, TRIM: 0, STROBE: 0, ERROR_COUNT: 0, BITS_CHECKED: 0,
                          CYCLES: 0, DUTY_TRIM: 32}
        for slicer in range(12):
            self.registers[SLICER_TRIM + 4 * slicer] = 64
        self.slicer_words = [list(words) for words in slicer_words]
        self.slicer_reads = slicer_reads
        self.slicer_left = 0
        # ("duty" or "slicer", strobe code, CTRL bits kept) in the order they were started
        self.calibrations = []
        self.duty_codes = list(duty_codes)
        self.duty_reads = duty_reads
        self.duty_left = 0
        self.duty_starts = []
        for pin in range(9):
            for phase in range(4):
                self.registers[CODE_BASE + 4 * (4 * pin + phase)] = 32
        self.open_codes = set(open_codes)
        self.busy_reads = busy_reads
        self.final_pin_errors = pin_errors
        self.status_flags = status_flags
        self.garble = garble
        self.busy_left = 0
        self.aligned_code = None
        self.strobe_writes = []
        self.written = []
        self.requests = 0

    def answer(self, line):
        words = line.split()
        self.requests += 1
        if words[0] == "read":
            address = int(words[1], 16)
            if self.garble and self.garble[0] == "read" and address == self.garble[1]:
                return self.garble[2]
            if address == STATUS and self.busy_left:
                self.busy_left -= 1
                if not self.busy_left:
                    self.registers[STATUS] = 2 | self.status_flags
                    self.registers[PIN_ERRORS] = self.final_pin_errors
                    self.registers[TRIM] = 6
                    self.registers[CYCLES] = 70000
            if address == STATUS and self.slicer_left:
                self.slicer_left -= 1
                if not self.slicer_left:
                    for slicer, word in enumerate(self.slicer_words.pop(0)):
                        self.registers[SLICER_TRIM + 4 * slicer] = word
                    self.registers[STATUS] |= SLICERS_DONE
            if address == DUTY_TRIM and self.duty_left:
                self.duty_left -= 1
                if not self.duty_left:
                    code = self.duty_codes.pop(0)
                    self.registers[DUTY_TRIM] = code
                    self.registers[STATUS] |= DUTY_AT_LIMIT if code in (0, 63) else 0
                return f"ok 0x{self.registers[DUTY_TRIM] | (DUTY_BUSY if self.duty_left else 0):08X}"
            if address not in self.registers:
                return "error pslverr"
            return f"ok 0x{self.registers[address]:08X}"
        if words[0] == "write":
            address, data = int(words[1], 16), int(words[2], 16)
            if address == CTRL:
                if data & START:
                    self.busy_left = self.busy_reads
                    self.registers[STATUS] = 1
                if data & DUTY_START:
                    self.duty_left = self.duty_reads
                    self.duty_starts.append((self.registers[STROBE], data & (PRBS | CHECKER)))
                    self.calibrations.append(("duty", self.registers[STROBE], data & (PRBS | CHECKER)))
                if data & SLICER_START:
                    self.slicer_left = self.slicer_reads
                    self.registers[STATUS] &= ~SLICERS_DONE
                    self.calibrations.append(("slicer", self.registers[STROBE], data & (PRBS | CHECKER)))
                if data & REALIGN:
                    self.registers[ERROR_COUNT] = self.registers[BITS_CHECKED] = 0
                    self.aligned_code = self.registers[STROBE]
                self.registers[CTRL] = data & (PRBS | CHECKER)
                self.written.append(address)
                return "ok"
            if address == STROBE:
                self.strobe_writes.append(data)
            self.written.append(address)
            self.registers[address] = data
            return "ok"
        if words[0] == "wait":
            nanoseconds = int(words[1])
            if self.registers[CTRL] & CHECKER:
                bits = 40 * nanoseconds
                code = self.registers[STROBE]
                self.registers[BITS_CHECKED] += bits
                if code not in self.open_codes or code != self.aligned_code:
                    self.registers[ERROR_COUNT] += bits // 4
            return "ok"
        raise AssertionError(f"unexpected request {line!r}")


def run_firmware(fake, *arguments):
    process = subprocess.Popen([str(FIRMWARE), *arguments], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    reports, done = [], None
    for line in process.stdout:
        request = parse_request(line)
        if request[0] == "report":
            reports.append((request[1], request[2]))
        elif request[0] == "done":
            done = request[1]
        else:
            process.stdin.write(fake.answer(line) + "\n")
            process.stdin.flush()
        assert fake.requests < 20000
    process.stdin.close()
    code = process.wait()
    log = process.stderr.read()
    process.stdout.close()
    process.stderr.close()
    return {"exit": code, "done": done, "reports": reports, "log": log,
            "report": lambda key: [words for name, words in reports if name == key]}


def test_firmware_trains_on_the_fake_and_walks_one_step_a_write():
    fake = FakeLogic(range(35, 64))
    result = run_firmware(fake)
    assert result["exit"] == 0 and result["done"] == 0, result["log"]
    assert result["report"]("chosen") == [["49"]]
    assert result["report"]("error") == []
    assert fake.registers[STROBE] == 49
    steps = [abs(b - a) for a, b in zip([0] + fake.strobe_writes, fake.strobe_writes)]
    assert max(steps) == 1 and fake.strobe_writes[:3] == [1, 2, 3] and fake.strobe_writes[-1] == 49
    assert result["report"]("final_count")[0][0] == "0"
    assert len(result["report"]("code")) == 9 and result["report"]("trim") == [["6"]]


def test_firmware_searches_the_duty_after_the_correction_and_at_the_chosen_code():
    fake = FakeLogic(range(35, 64))
    result = run_firmware(fake)
    assert result["exit"] == 0, result["log"]
    assert result["report"]("duty_trim") == [["corrected", "27"], ["chosen", "25"]]
    # the first at strobe 0, the second at the chosen code with the PRBS it had left on
    assert [code for code, _ in fake.duty_starts] == [0, 49]
    assert fake.duty_starts[1][1] & PRBS


def test_firmware_reports_a_duty_trim_at_its_limit():
    fake = FakeLogic(range(35, 64), duty_codes=(0, 0))
    result = run_firmware(fake)
    assert result["exit"] == 1
    assert result["report"]("duty_flag") == [["at_limit"], ["at_limit"]]


def test_firmware_gives_up_on_a_duty_search_that_never_ends():
    fake = FakeLogic(range(35, 64), duty_reads=10**6)
    result = run_firmware(fake)
    assert result["exit"] == 1
    assert [" ".join(words) for words in result["report"]("error")] == ["duty search still running after 20 polls"]
    assert fake.strobe_writes == []


def test_firmware_reports_each_pin_error_and_goes_on():
    # range on dq5, detector on dq1, time-out on the clock lane
    errors = 1 << 5 | 1 << (9 + 1) | 1 << (18 + 8)
    fake = FakeLogic(range(35, 64), pin_errors=errors, status_flags=1 << 4)
    result = run_firmware(fake)
    assert result["exit"] == 1 and result["done"] == 4
    assert result["report"]("pin_error") == [["dq1", "detector"], ["dq5", "range"], ["ck", "timeout"]]
    assert result["report"]("trim_flag") == [["outside_window"]]
    assert result["report"]("chosen") == [["49"]]
    assert all(fake.registers[CODE_BASE + 4 * (4 * 5 + k)] == 32 for k in range(4))


def test_firmware_gives_up_on_a_correction_that_never_ends():
    fake = FakeLogic(range(35, 64), busy_reads=10**6)
    result = run_firmware(fake, "--polls", "20")
    assert result["exit"] == 1 and result["done"] == 1
    assert [" ".join(words) for words in result["report"]("error")] == ["correction still busy after 20 polls"]
    assert fake.strobe_writes == []


def test_firmware_reports_a_sweep_with_no_clean_code():
    result = run_firmware(FakeLogic([]), "--skip-correction")
    assert result["exit"] == 1 and result["done"] == 1
    assert " ".join(result["report"]("error")[0]) == "strobe sweep: no strobe code checked error-free"


def test_firmware_realigns_at_every_code():
    fake = FakeLogic(range(35, 64))
    result = run_firmware(fake, "--skip-correction")
    assert result["exit"] == 0, result["log"]
    # the fake counts errors at any code the checker was not realigned at
    assert "sweep: 29 of 128 codes error-free" in result["log"]


def test_firmware_stops_on_a_garbled_answer():
    fake = FakeLogic(range(35, 64), garble=("read", STROBE, "ok 0xZZ"))
    result = run_firmware(fake)
    assert result["exit"] == 3 and result["done"] is None
    assert "garbled answer" in result["log"]


def test_firmware_stops_on_a_bus_error():
    fake = FakeLogic(range(35, 64), garble=("read", STATUS, "error pslverr"))
    result = run_firmware(fake)
    assert result["exit"] == 3 and "pslverr" in result["log"]


def test_firmware_refuses_a_bad_option():
    result = subprocess.run([str(FIRMWARE), "--bits", "4"], input="", capture_output=True, text=True)
    assert result.returncode == 2 and "bad option" in result.stderr


# Shim

def test_requests_parse():
    assert parse_request("read 0x014\n") == ("read", 0x014)
    assert parse_request("write 0x100 0x0000002A") == ("write", 0x100, 42)
    assert parse_request("wait 1000") == ("wait", 1000)
    assert parse_request("report chosen 49") == ("report", "chosen", ["49"])
    assert parse_request("done 0") == ("done", 0)


@pytest.mark.parametrize("line", ["", "\n", "read", "read 0x014 0x1", "read 14", "read 0x1000", "read 0x015",
                                  "write 0x014", "wait 0", "wait -5", "wait 2000000", "wait 1.5", "done",
                                  "Read 0x014", "report", "reset", "ok"])
def test_garbled_requests_raise(line):
    with pytest.raises(ProtocolError):
        parse_request(line)


def traffic(*entries):
    return [{"op": op, "address": address, "value": value} for op, address, value in entries]


def test_strobe_walk_finds_a_jump_and_a_count_without_realign():
    clean = traffic(("write", STROBE, 1), ("write", CTRL, PRBS | CHECKER | REALIGN), ("read", ERROR_COUNT, 0),
                    ("write", STROBE, 2), ("write", CTRL, PRBS | CHECKER | REALIGN), ("read", ERROR_COUNT, 0))
    assert strobe_walk(clean) == {"largest_step": 1, "counted": [1, 2], "unaligned": []}
    jumped = traffic(("write", STROBE, 1), ("write", STROBE, 3), ("write", CTRL, PRBS | CHECKER), ("read", ERROR_COUNT, 5))
    walk = strobe_walk(jumped)
    assert walk["largest_step"] == 2 and walk["unaligned"] == [3]


def test_firmware_leaves_the_duty_trim_without_a_correction():
    fake = FakeLogic(range(35, 64))
    result = run_firmware(fake, "--skip-correction")
    assert result["exit"] == 0, result["log"]
    assert result["report"]("duty_trim") == [] and fake.duty_starts == []


# Slicer calibration

def test_firmware_trims_the_slicers_after_each_duty_search():
    second = [64 - slicer for slicer in range(12)]
    fake = FakeLogic(range(35, 64), slicer_words=(TRIMMED, second))
    result = run_firmware(fake)
    assert result["exit"] == 0 and result["done"] == 0, result["log"]
    assert fake.calibrations == [("duty", 0, 0), ("slicer", 0, 0), ("duty", 49, PRBS), ("slicer", 49, PRBS)]
    assert result["report"]("slicer_trim") == [["corrected", *map(str, TRIMMED)], ["chosen", *map(str, second)]]
    assert result["report"]("slicer_error") == []


def test_firmware_trims_the_slicers_once_at_the_start_without_a_correction():
    fake = FakeLogic(range(35, 64))
    result = run_firmware(fake, "--skip-correction")
    assert result["exit"] == 0, result["log"]
    assert fake.calibrations == [("slicer", 0, 0)]
    assert result["report"]("slicer_trim") == [["start", *map(str, TRIMMED)]]
    # before the sweep's first step
    assert fake.strobe_writes[0] == 1 and result["report"]("chosen") == [["49"]]


def test_firmware_reports_a_slicer_range_error_and_goes_on():
    words = list(TRIMMED)
    words[8] = SLICER_RANGE_ERROR | 0
    words[3] = SLICER_RANGE_ERROR | 127
    fake = FakeLogic(range(35, 64), slicer_words=(words, TRIMMED))
    result = run_firmware(fake)
    assert result["exit"] == 1 and result["done"] == 2
    assert result["report"]("slicer_error") == [["corrected", "3"], ["corrected", "8"]]
    assert [" ".join(words) for words in result["report"]("error")] == [
        "range error on slicer 3 (corrected), its trim left at code 127",
        "range error on slicer 8 (corrected), its trim left at code 0"]
    assert result["report"]("slicer_trim")[0][4] == "127" and result["report"]("slicer_trim")[0][9] == "0"
    assert result["report"]("chosen") == [["49"]] and len(fake.calibrations) == 4
    # nothing written to the trims
    assert all(SLICER_TRIM > address or address >= SLICER_TRIM + 48 for address in fake.written)


def test_firmware_gives_up_on_a_slicer_calibration_that_never_ends():
    fake = FakeLogic(range(35, 64), slicer_reads=10**6)
    result = run_firmware(fake)
    assert result["exit"] == 1 and result["done"] == 1
    assert [" ".join(words) for words in result["report"]("error")] == ["slicer calibration not done after 40 polls"]
    assert fake.strobe_writes == [] and result["report"]("slicer_trim") == []


def test_firmware_traces_the_slicer_trims_while_they_run():
    second = [64 - slicer for slicer in range(12)]
    fake = FakeLogic(range(35, 64), slicer_reads=3, slicer_words=(TRIMMED, second))
    result = run_firmware(fake, "--trace-codes")
    assert result["exit"] == 0, result["log"]
    lines = [line.split("trims ")[1] for line in result["log"].splitlines() if "slicer trims" in line]
    # the codes at the first poll and at every change
    assert lines == [" ".join(map(str, codes)) for codes in ([64] * 12, TRIMMED, TRIMMED, second)]
