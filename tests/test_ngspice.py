import pytest

from akapam import ngspice

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_a_good_deck_returns_its_log(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path, "divider")
    assert "7.500000e-01" in log
    assert (tmp_path / "divider.log").read_text() == log
    assert "bsimcmg.osdi" in (tmp_path / ".spiceinit").read_text()


def test_a_broken_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.replace("R2 b 0 3k", "R2 b 0 nonsense_model"), tmp_path, "broken")


# A deck run where it lies, with its input written into the run folder

INCLUDING = """* divider with its lower resistor from the run folder
.include lower.sp
V1 a 0 1
R1 a b 1k
.control
op
print v(b)
.endc
.end
"""


def test_a_deck_in_place_finds_its_input_in_the_run_folder(tmp_path):
    decks, run = tmp_path / "decks", tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (decks / "divider.sp").write_text(INCLUDING)
    (run / "lower.sp").write_text("R2 b 0 3k\n")
    log = ngspice.run_file(decks / "divider.sp", run, "divider")
    assert "7.500000e-01" in log
    assert (run / "divider.log").read_text() == log
    assert not (run / "divider.sp").exists()


def test_a_deck_in_place_without_its_input_raises(tmp_path):
    (tmp_path / "divider.sp").write_text(INCLUDING)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_file(tmp_path / "divider.sp", tmp_path / "run", "divider")


def test_a_missing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no deck"):
        ngspice.run_file(tmp_path / "none.sp", tmp_path, "none")


def test_a_deck_file_runs_from_the_folder_with_its_include(tmp_path):
    deck = tmp_path / "decks" / "divider.sp"
    deck.parent.mkdir()
    deck.write_text(DIVIDER.replace("R2 b 0 3k", ".include lower.sp"))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "lower.sp").write_text("R2 b 0 1k\n")
    log, cpu = ngspice.run_deck(deck, folder, "divider")
    assert "5.000000e-01" in log
    assert 0 <= cpu < 30


def test_a_missing_deck_file_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_deck(tmp_path / "absent.sp", tmp_path, "absent")


def test_side_by_side_runs_each_count_their_own_cpu(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    long_deck = tmp_path / "long.sp"
    long_deck.write_text("* long\nV1 a 0 SIN(0 1 1e9)\nR1 a b 1k\nC1 b 0 1p\n"
                         ".control\ntran 1p 0.5u\n.endc\n.end\n")
    short_deck = tmp_path / "short.sp"
    short_deck.write_text("* short\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    with ThreadPoolExecutor(2) as pool:
        long_run = pool.submit(ngspice.run_deck, long_deck, tmp_path / "long", "long")
        short_run = pool.submit(ngspice.run_deck, short_deck, tmp_path / "short", "short")
        _, long_cpu = long_run.result()
        _, short_cpu = short_run.result()
    assert long_cpu > 0.2
    assert short_cpu < long_cpu / 4
