import pytest

from umfit.flow import listed_rows, pending_keys
from umfit.kit import KitError

PREFIX = "project:refinement:"
KEY = PREFIX + "inv_1/tt_025C_1v80"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_unmet_refinement_that_is_listed_passes(tmp_path):
    path = write(tmp_path, f"# figures\n{KEY}   worst middle 1.5 times the bound\n")
    assert listed_rows([KEY], path, PREFIX) == []


def test_unmet_refinement_that_is_not_listed_fails(tmp_path):
    path = write(tmp_path, "umfit:liberty:sky130_fd_sc_hd__nor2_2/tt_025C_1v80/present  not built yet\n")
    assert listed_rows([KEY], path, PREFIX) == [f"{KEY} is not met and not listed in {path}"]


def test_met_refinement_that_is_still_listed_fails(tmp_path):
    path = write(tmp_path, f"{KEY}   stale\n")
    assert listed_rows([], path, PREFIX) == [f"{KEY} is met but still listed in {path}"]


def test_open_keys_of_another_prefix_are_left_to_their_own_rows(tmp_path):
    energy = "project:energy:inv_1/ff"
    path = write(tmp_path, f"{KEY}   worst middle 1.5 times the bound\n")
    assert listed_rows([KEY, energy], path, PREFIX) == []
    assert listed_rows([KEY, energy], path, "project:energy:") == [f"{energy} is not met and not listed in {path}"]


@pytest.mark.parametrize("listed, built", [("tt_025C_1v80", "ss_125C_1v80"), ("ss_125C_1v80", "tt_025C_1v80")])
def test_rows_of_corners_the_run_did_not_build_are_left_alone(tmp_path, listed, built):
    # a row of a corner outside the run is neither met nor missed by it; one of a corner it built is judged
    row, missed = f"{PREFIX}inv_1/{listed}", f"{PREFIX}nand2_1/{built}"
    path = write(tmp_path, f"{row}   worst middle 1.5 times the bound\n")
    assert listed_rows([], path, PREFIX, {built}) == []
    assert listed_rows([missed], path, PREFIX, {built}) == [f"{missed} is not met and not listed in {path}"]
    assert listed_rows([], path, PREFIX, {built, listed}) == [f"{row} is met but still listed in {path}"]
    assert listed_rows([], path, PREFIX) == [f"{row} is met but still listed in {path}"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(KitError):
        pending_keys(tmp_path / "pending")


def test_comments_and_blank_lines_are_not_keys(tmp_path):
    path = write(tmp_path, "\n# a comment\n   # indented comment\nproject:sweeps  not built yet\n")
    assert pending_keys(path) == ["project:sweeps"]
