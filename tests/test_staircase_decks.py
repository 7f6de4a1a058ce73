import json

import pytest

from script_loader import load_script


def decks_script():
    return load_script("benches/staircase_decks.py", "staircase_decks")


decks = decks_script()

CODES = {"dq": [54, 34, 32, 12], "ck": [53, 33, 31, 11], "trim": 2, "strobe": 126, "thresholds": [20, 34, 48],
         "deemphasis": 2, "aggressor_offset_ps": 11.1, "duty_trim": 30, "slicer_trim": [64] * 12}


def run_folder(tmp_path, header="* ss\n.temp 105\n.param vdd=0.665\n.param rscale=1.2\n", codes=CODES):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(".subckt mux4\n.ends\n")
    (tmp_path / "lane_codes.json").write_text(json.dumps(codes))
    return tmp_path


def test_corner_inputs_of_a_lane_run(tmp_path):
    header, netlist, vdd, trim = decks.corner_inputs(run_folder(tmp_path))
    assert (header.name, netlist.name) == ("header.spice", "cells.spice")
    assert vdd == pytest.approx(0.665)
    assert trim == 2
    _, _, _, trim = decks.corner_inputs(run_folder(tmp_path, codes={**CODES, "trim": 0}))
    assert trim == 0


@pytest.mark.parametrize("header", ["* tt\n.temp 25\n", ".param vdd=0.7\n.param vdd=0.735\n"])
def test_corner_inputs_need_one_vdd(tmp_path, header):
    with pytest.raises(ValueError, match="vdd"):
        decks.corner_inputs(run_folder(tmp_path, header=header))


def test_corner_inputs_need_every_file(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(ValueError, match="cells.spice"):
        decks.corner_inputs(tmp_path)
    run_folder(tmp_path)
    (tmp_path / "lane_codes.json").unlink()
    with pytest.raises(ValueError, match="codes"):
        decks.corner_inputs(tmp_path)
