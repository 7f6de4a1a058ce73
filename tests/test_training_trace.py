import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import training_trace  # noqa: E402


def entry(ns, op, address, value):
    return {"ns": ns, "op": op, "address": address, "value": value}


TRAFFIC = [
    entry(10.0, "read", 0x100 + 4 * (4 * 5 + 3), 0xFFFF_FF21),
    entry(20.0, "write", 0x014, 1),
    entry(30.0, "read", 0x01C, 7),
    entry(40.0, "write", 0x014, 2),
    entry(50.0, "read", 0x01C, 0),
    entry(60.0, "read", 0x120, None),
    entry(70.0, "read", 0x200 + 4 * 10, 0x80 | 0x45),
]


def write(path, entries):
    path.write_text("".join(json.dumps(e) + "\n" for e in entries))
    return path


def test_series_places_each_code_and_count(tmp_path):
    trace = training_trace.series(training_trace.load(write(tmp_path / "t.jsonl", TRAFFIC)))
    assert trace["codes"] == {(5, 3): [(0.01, 0x21)]}
    assert trace["strobe"] == [(0.01, 0), (0.02, 1), (0.04, 2)]
    assert trace["counts"] == [(0.03, 1, 7), (0.05, 2, 0)]
    # the range error bit is not part of the code
    assert trace["slicers"] == {10: [(0.07, 0x45)]}


def test_trace_draws_a_png(tmp_path, monkeypatch):
    output = tmp_path / "trace.png"
    monkeypatch.setattr(sys, "argv", ["training_trace.py", str(write(tmp_path / "t.jsonl", TRAFFIC)), str(output)])
    assert training_trace.main() == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("text", ["not json\n", '{"ns": 1, "op": "read"}\n',
                                  '{"ns": 1, "op": "poke", "address": 4, "value": 0}\n'])
def test_garbled_traffic_raises(tmp_path, text):
    path = tmp_path / "t.jsonl"
    path.write_text(text)
    with pytest.raises(training_trace.TraceError):
        training_trace.load(path)


def test_missing_or_empty_training_fails(tmp_path, monkeypatch):
    with pytest.raises(training_trace.TraceError):
        training_trace.load(tmp_path / "none.jsonl")
    with pytest.raises(training_trace.TraceError):
        training_trace.series(training_trace.load(write(tmp_path / "t.jsonl", TRAFFIC[:1])))
    with pytest.raises(training_trace.TraceError, match="slicer"):
        training_trace.series(training_trace.load(write(tmp_path / "t.jsonl", TRAFFIC[:-1])))
    monkeypatch.setattr(sys, "argv", ["training_trace.py", str(tmp_path / "none.jsonl"), str(tmp_path / "out.png")])
    assert training_trace.main() == 1
    assert not (tmp_path / "out.png").exists()
