import json

import pytest

from akapam import flops

STAT = {"modules": {"\\akapam_logic": {}},
        "design": {"num_cells_by_type": {"$_DFF_PN0_": 5, "$_DFFE_PN0P_": 7, "$_DFFE_PN1P_": 2, "$_DFF_P_": 11,
                                         "$_DFFE_PP_": 13, "$_SDFF_PN0_": 3, "$_DFF_N_": 1, "$_AND_": 40}}}


def test_counts_split_asynchronous_reset_from_plain_flops():
    assert flops.flop_counts(STAT) == {"with_reset": 14, "without_reset": 28}


def test_counts_read_a_lone_module_without_a_design_total():
    stat = {"modules": {"\\top": {"num_cells_by_type": {"$_DFFSR_PNN_": 2, "$_DFF_N_": 4}}}}
    assert flops.flop_counts(stat) == {"with_reset": 2, "without_reset": 4}


@pytest.mark.parametrize("stat", [
    {},
    {"design": {}},
    {"design": {"num_cells_by_type": {"$dff": 4}}},
    {"design": {"num_cells_by_type": {"$_AND_": 4}}},
    {"design": {"num_cells_by_type": {"$_DFF_P_": -1}}},
    {"modules": {"\\a": {}, "\\b": {}}},
])
def test_garbled_or_unsynthesised_statistics_raise(stat):
    with pytest.raises(ValueError):
        flops.flop_counts(stat)


def test_main_prints_both_counts_and_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps(STAT))
    assert flops.main(str(path)) == 0
    assert capsys.readouterr().out.splitlines() == ["flops with reset or set = 14", "flops without reset = 28"]
    assert flops.main(str(tmp_path / "none.json")) == 1
    path.write_text("{")
    assert flops.main(str(path)) == 1
