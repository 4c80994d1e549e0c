"""Known answers for the README table writer's Markdown cell split."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402


def test_plain_cells():
    assert results_table.split_cells("| a | b | c |") == ["a", "b", "c"]


def test_escaped_pipe_stays_in_its_cell():
    line = r"| worst \|I_T1 / (4 I_ref) - 1\| after the step | at most 1 | 0.0486 |"
    assert results_table.split_cells(line) == ["worst |I_T1 / (4 I_ref) - 1| after the step", "at most 1", "0.0486"]


def test_a_cell_too_many_is_refused(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| row | figure |\n|---|---|\n| a | 1 | 2 |\n")
    with pytest.raises(SystemExit):
        results_table.read_signoff_table(table)


def test_scope_is_kept_per_row():
    scopes = results_table.read_scopes(["hd3_gm1_stretch=at the four sign-off corners only"],
                                       {"hd3_gm1", "hd3_gm1_stretch"})
    assert scopes == {"hd3_gm1_stretch": "at the four sign-off corners only"}


@pytest.mark.parametrize("pair", ["hd3_gm1_stretch", "hd3_gm1_stretch=", "hd3_gm3=at tt"])
def test_a_bad_scope_is_refused(pair):
    with pytest.raises(SystemExit):
        results_table.read_scopes([pair], {"hd3_gm1", "hd3_gm1_stretch"})
