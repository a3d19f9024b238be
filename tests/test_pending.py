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


# internal_power of the written libraries against the energy rows

def stage_library(path, powered):
    """A library of the five stage cells with made-up tables, internal_power on the arcs of `powered` alone."""
    from test_liberty import stage_timing
    from umfit.kit import Corner, Kit
    from umfit.liberty import read_header, write_library
    from umfit.measure import Thresholds
    from umfit.timing import driver_waveforms, liberty_cell

    kit = Kit()
    made = [liberty_cell(kit, stage_timing(name, energies=name in powered)) for name in CELLS]
    write_library(path, read_header(kit.liberty("tt_025C_1v80")), Corner("ff", -40, 1.8), made, "test",
                  driver_waveforms(Thresholds(), CELLS))
    return path


CELLS = ("inv_1", "nand2_1", "nor2_2", "clkinv_4", "xor2_1")


@pytest.fixture(scope="module")
def without_xor(tmp_path_factory):
    path = tmp_path_factory.mktemp("energy") / "umfit__ff_n40C_1v80.lib"
    return stage_library(path, set(CELLS) - {"xor2_1"})


def energy_rows(path, pending):
    from umfit.flow import energy_rows
    from umfit.kit import Corner
    return energy_rows([(Corner("ff", -40, 1.8), path)], pending)


def test_left_out_energy_that_is_listed_passes(tmp_path, without_xor):
    pending = write(tmp_path, "project:energy:xor2_1/ff   misses by 1.42 times\nproject:energy:inv_1/tt  other\n")
    assert energy_rows(without_xor, pending) == []


def test_left_out_energy_that_is_not_listed_fails(tmp_path, without_xor):
    # the row of another process does not stand for it
    pending = write(tmp_path, "project:energy:xor2_1/tt   misses by 1.03 times\n")
    problems = energy_rows(without_xor, pending)
    assert len(problems) == 1
    assert "sky130_fd_sc_hd__xor2_1 arc A to X carries no internal_power" in problems[0]
    assert "project:energy:xor2_1/ff is not listed" in problems[0]


def test_energy_listed_as_a_miss_but_written_fails(tmp_path, without_xor):
    pending = write(tmp_path, "project:energy:xor2_1/ff   misses\nproject:energy:nand2_1/ff   misses\n")
    problems = energy_rows(without_xor, pending)
    assert len(problems) == 1
    assert "sky130_fd_sc_hd__nand2_1 arc A to Y carries internal_power" in problems[0]


@pytest.mark.parametrize("garble", ["missing", "cut", "orphan_power"])
def test_missing_or_garbled_library_fails(tmp_path, without_xor, garble):
    pending = write(tmp_path, "project:energy:xor2_1/ff   misses\n")
    path = tmp_path / "umfit__ff_n40C_1v80.lib"
    text = without_xor.read_text()
    if garble == "cut":
        path.write_text(text[:len(text) // 2])
    elif garble == "orphan_power":
        # an internal_power group whose related pin has no timing group
        path.write_text(text.replace("internal_power () {\n        related_pin : \"A\";",
                                     "internal_power () {\n        related_pin : \"B\";", 1))
        assert path.read_text() != text
    problems = energy_rows(path, pending)
    assert len(problems) == 1 and str(path) in problems[0], problems


def test_library_without_arcs_fails(tmp_path):
    from umfit.kit import Corner, Kit
    from umfit.liberty import read_header, write_library
    path = tmp_path / "umfit__ff_n40C_1v80.lib"
    write_library(path, read_header(Kit().liberty("tt_025C_1v80")), Corner("ff", -40, 1.8), [], "test")
    assert energy_rows(path, write(tmp_path, "project:sweeps  not built\n")) == [f"{path} holds no timing arc"]


# stage chains against the published library

def chained(tmp_path, monkeypatch, missed, corner=None):
    """chained_library on made-up timing, with each cell of missed failing its chain."""
    from test_liberty import stage_timing
    from umfit import chain, flow
    from umfit.kit import Corner

    corner = corner or Corner("tt", 25, 1.8)
    results = [stage_timing(name) for name in CELLS]
    candidates, out = tmp_path / "candidates", tmp_path / "lib"
    setup = flow.timing_setup(None, corner)
    flow.write_corner_library(flow.library_path(candidates, corner), setup, corner, results, [],
                              flow.liberty_command(corner, list(CELLS)))

    def timed(pool, corner, names, library, out=None, drives=None):
        assert library == flow.library_path(candidates, corner)
        outcomes = []
        for name in names:
            result = chain.CellChain(name)
            result.stages = [{"stage": "s3", "input": "fall", "report_dcalc": 1.0, "ngspice": 1.0,
                              "share": 1.2 if name in missed else 0.4}]
            result.misses = [f"{name} stage s3 (fall input): 1.20 of the 5% or 2 ps bound"] if name in missed else []
            outcomes.append(result)
        return outcomes

    monkeypatch.setattr(flow, "time_chains", timed)
    failures, left_out, _ = flow.chained_library(None, corner, results, [], candidates, out)
    return corner, failures, left_out, flow.library_path(out, corner)


def test_chain_miss_leaves_the_cell_out_of_the_published_library(tmp_path, monkeypatch):
    from umfit.flow import corner_rows, left_out_keys
    from umfit.liberty import power_arcs

    corner, failures, left_out, published = chained(tmp_path, monkeypatch, {"nor2_2"})
    assert failures == []
    assert [name for name, _ in left_out] == ["nor2_2"]
    assert "1.20 of the 5% or 2 ps bound" in left_out[0][1]
    assert {arc.cell for arc in power_arcs(published)} == {f"sky130_fd_sc_hd__{name}" for name in CELLS} - {
        "sky130_fd_sc_hd__nor2_2"}

    key = "umfit:liberty:sky130_fd_sc_hd__nor2_2/tt_025C_1v80/present"
    assert corner_rows(left_out_keys(corner, left_out), write(tmp_path, f"{key}  1.20 of the bound\n"), [corner]) == []
    assert corner_rows(left_out_keys(corner, left_out), write(tmp_path, "# nothing\n"), [corner]) == [
        f"{key} is left out but not listed in {tmp_path / 'pending'}"]


def test_chains_that_all_pass_publish_the_candidate_unchanged(tmp_path, monkeypatch):
    corner, failures, left_out, published = chained(tmp_path, monkeypatch, set())
    assert failures == [] and left_out == []
    assert published.read_text() == (tmp_path / "candidates" / published.name).read_text()


def test_every_chain_missing_writes_no_library(tmp_path, monkeypatch):
    _, failures, left_out, published = chained(tmp_path, monkeypatch, set(CELLS))
    assert len(left_out) == 5 and not published.exists()
    assert failures == ["tt_025C_1v80: every cell's chain misses, and no library is written"]


def test_cell_that_misses_at_one_corner_is_left_out_there_only(tmp_path, monkeypatch):
    from umfit.flow import corner_rows, left_out_keys
    from umfit.kit import Corner
    from umfit.liberty import power_arcs

    cold, warm = Corner("sf", -40, 1.8), Corner("sf", 27, 1.8)
    missed = {cold.name: {"inv_1"}, warm.name: set()}
    keys, published = [], {}
    for corner in (cold, warm):
        _, failures, left_out, path = chained(tmp_path / corner.name, monkeypatch, missed[corner.name], corner)
        assert failures == []
        keys += left_out_keys(corner, left_out)
        published[corner.name] = {arc.cell for arc in power_arcs(path)}
    assert "sky130_fd_sc_hd__inv_1" not in published[cold.name]
    assert "sky130_fd_sc_hd__inv_1" in published[warm.name]

    key = "umfit:liberty:sky130_fd_sc_hd__inv_1/sf_n40C_1v80/present"
    assert keys == [key]
    pending = write(tmp_path, f"{key}  stage s3 (fall input) 1.20 of the 5% or 2 ps bound\n")
    assert corner_rows(keys, pending, [cold, warm]) == []
    wrong = write(tmp_path, "umfit:liberty:sky130_fd_sc_hd__inv_1/sf_027C_1v80/present  listed at the wrong corner\n")
    assert corner_rows(keys, wrong, [cold, warm]) == [
        f"{key} is left out but not listed in {wrong}",
        f"umfit:liberty:sky130_fd_sc_hd__inv_1/sf_027C_1v80/present is built but still listed in {wrong}"]
