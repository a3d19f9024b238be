import os
import subprocess
import sys
from pathlib import Path

import pytest

from umfit import cli, devices, flow, surrogate
from umfit.kit import Kit
from umfit.pool import Pool

ROOT = Path(__file__).resolve().parents[1]


def umfit(arguments, tmp_path, path=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), UMFIT_CACHE=str(tmp_path / "cache"), UMFIT_QUIET="1")
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(
        [sys.executable, "-m", "umfit", *arguments, "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")],
        capture_output=True, text=True, timeout=300, cwd=tmp_path, env=environment,
    )


def recording_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho \"$@\" >> '{tmp_path / 'ngspice-calls'}'\nexit 1\n")
    script.chmod(0o755)
    return folder


# conditions refused before any run

@pytest.mark.parametrize("option, value, reason", [
    ("--temp", "-41", "temperature -41 C lies outside the models' -40 C to 125 C"),
    ("--temp", "126", "temperature 126 C lies outside the models' -40 C to 125 C"),
    ("--vdd", "0", "supply 0 V is not positive"),
    ("--vdd", "-1", "supply -1 V is not positive"),
])
def test_conditions_outside_the_models_refused(tmp_path, option, value, reason):
    arguments = {"--corner": "tt", "--temp": "25", "--vdd": "1.8", "--cells": "inv_1"}
    arguments[option] = value

    result = umfit(["liberty", *[word for pair in arguments.items() for word in pair]], tmp_path,
                   path=recording_ngspice(tmp_path))

    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"FAIL: {reason}"]
    assert not (tmp_path / "ngspice-calls").exists()
    assert not (tmp_path / "runs").exists() and not (tmp_path / "lib").exists()


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_range_ends_reach_characterisation(monkeypatch, tmp_path, temperature):
    corners = []
    monkeypatch.setattr(flow, "build_liberty",
                        lambda pool, corner, *rest, **options: corners.append(corner) or ([], [], []))

    status = cli.main(["liberty", "--corner", "tt", "--temp", str(temperature), "--vdd", "1.8", "--cells", "inv_1",
                       "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])

    assert status == 0
    assert [corner.temperature for corner in corners] == [temperature]


@pytest.mark.parametrize("arguments", [
    ["liberty", "--corner", "nokit", "--temp", "25", "--vdd", "1.8"],
    ["fit", "--timing", "--corner", "tt,nokit"],
    ["run", "--corners", "nokit_025C_1v80"],
])
def test_process_the_kit_lacks_refused_before_any_run(tmp_path, arguments):
    result = umfit(arguments, tmp_path, path=recording_ngspice(tmp_path))

    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "ngspice-calls").exists()


def test_all_corners_are_every_process_at_the_sweep_temperatures_and_the_kit_corner():
    names = [corner.name for corner in flow.all_corners()]

    assert len(names) == len(set(names)) == 16
    assert {"ff_n40C_1v80", "ss_125C_1v80", "sf_027C_1v80", "fs_n40C_1v80", "tt_027C_1v80",
            "tt_025C_1v80"} <= set(names)


def test_run_refuses_a_corner_outside_the_models(tmp_path):
    result = umfit(["run", "--corners", "tt_126C_1v80"], tmp_path, path=recording_ngspice(tmp_path))

    assert result.returncode != 0
    assert result.stderr.splitlines() == ["FAIL: temperature 126 C lies outside the models' -40 C to 125 C"]
    assert not (tmp_path / "ngspice-calls").exists()


# a supply at which the cell does not switch

@pytest.mark.parametrize("source, where", [([], "-40 C"), (["--direct"], "25 C")])
def test_cell_that_does_not_switch_is_named_and_nothing_is_written(tmp_path, source, where):
    # the surrogate's training searches max_capacitance at -40 C first, the direct grid at the corner itself
    result = umfit(["liberty", "--corner", "tt", "--temp", "25", "--vdd", "0.3", "--cells", "inv_1"] + source,
                   tmp_path)

    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert lines[0].startswith("FAIL: inv_1 at tt_025C_0v30: ")
    assert (f"maxcap-0 at {where} (slew 1500 ps, load 5 fF): output never crosses its falling threshold (0.15 V)"
            in lines[1])
    assert lines[-1] == "no library written"
    assert not (tmp_path / "lib").exists()


# device commands

@pytest.mark.parametrize("arguments, reason", [
    (["sweep", "--temps=-40,130"], "temperature 130 C lies outside the models' -40 C to 125 C"),
    (["sweep", "--corners", "tt,nokit"], "unknown process corner 'nokit'"),
    (["extract", "--temps", ""], "no temperature given"),
])
def test_device_conditions_refused_before_any_run(tmp_path, arguments, reason):
    result = umfit(arguments, tmp_path, path=recording_ngspice(tmp_path))

    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"FAIL: {reason}"]
    assert not (tmp_path / "ngspice-calls").exists()


def test_extract_without_sweeps_fails(tmp_path):
    result = umfit(["extract", "--sweeps", str(tmp_path / "sweeps"), "--corners", "ss"], tmp_path)

    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"FAIL: {tmp_path / 'sweeps' / 'ss.npz'}: sweep file missing"]


def test_extract_lists_every_fit_not_accepted_and_fails(tmp_path):
    from test_devices import synthetic_sweeps

    devices.save_sweeps(tmp_path / "sweeps" / "sf.npz", "sf", synthetic_sweeps("sf"), devices.TEMPERATURES)
    result = umfit(["extract", "--sweeps", str(tmp_path / "sweeps"), "--corners", "sf", "--plots", "",
                    "--params", str(tmp_path / "params.csv")], tmp_path)

    assert result.returncode == 1
    lines = result.stdout.splitlines()
    header = lines.index("fits not accepted (180):")
    assert lines[header + 1].split() == ["device", "geometry", "corner", "temperature", "parameter", "reason"]
    assert lines[header + 2].split()[:5] == ["nfet_01v8", "0.65/0.15", "sf", "-40", "gm_max"]
    assert lines[header + 2].endswith("peak of gm at the sweep end (VG = 1.800 V)")
    assert lines[-1] == "FAIL: 180 fits not accepted over 36 curve sets"
    assert (tmp_path / "params.csv").is_file()


# device surrogate check

class StoredFit:
    def __init__(self, process, geometry, keys):
        self.process, self.geometry = process, geometry
        self.label = f"{process} {geometry}"
        self.decks = list(zip(devices.TEMPERATURES, keys))


def training_keys(kit, process, geometry):
    return [surrogate.deck_of(kit, process, geometry, value)[1] for value in devices.TEMPERATURES]


@pytest.fixture
def pool(tmp_path):
    with Pool(tmp_path / "runs", workers=1) as pool:
        yield pool


def test_surrogate_check_without_a_stored_surrogate_fails(tmp_path, pool):
    with pytest.raises(surrogate.SurrogateError, match="missing"):
        flow.check_surrogate(pool, tmp_path / "surrogate")


@pytest.mark.parametrize("stale", [True, False])
def test_surrogate_trained_on_changed_decks_is_refused_unjudged(monkeypatch, tmp_path, capsys, pool, stale):
    kit = Kit()

    def stored(folder, process, geometry, names):
        keys = training_keys(kit, process, geometry)
        if stale and (process, geometry) == ("ff", "long"):
            keys[1] = "0" * 64
        return StoredFit(process, geometry, keys)

    def validated(plan, fits, **options):
        raise AssertionError("validation ran")

    monkeypatch.setattr(surrogate, "load", stored)
    monkeypatch.setattr(surrogate, "validate", validated)
    if stale:
        assert flow.check_surrogate(pool, tmp_path / "surrogate") == 1
        assert ("FAIL: device surrogate of ff long was trained on decks that have changed since (at 27 C)"
                in capsys.readouterr().out)
    else:
        with pytest.raises(AssertionError, match="validation ran"):
            flow.check_surrogate(pool, tmp_path / "surrogate")


@pytest.mark.parametrize("share, status", [(1.001, 1), (0.999, 0)])
def test_surrogate_check_fails_on_a_miss(monkeypatch, tmp_path, capsys, pool, share, status):
    kit = Kit()

    def stored(folder, process, geometry, names):
        return StoredFit(process, geometry, training_keys(kit, process, geometry))

    judged = [surrogate.Check(figure, "nfet_01v8_lvt", "short", "tt", "nfet_01v8_lvt 0.65/0.15 at tt", -33.0,
                              0.5, 0.5 - share * 0.005 if figure == "vth" else 0.5, share if figure == "vth" else 0.1)
              for figure in surrogate.FIGURES]
    monkeypatch.setattr(surrogate, "load", stored)
    monkeypatch.setattr(surrogate, "validate", lambda plan, fits, **options: (judged, []))

    assert flow.check_surrogate(pool, tmp_path / "surrogate") == status
    failed = "FAIL: VTH of nfet_01v8_lvt 0.65/0.15 at tt -33 C" in capsys.readouterr().out
    assert failed == bool(status)


# libraries judged by their chains

def liberty_with_misses(monkeypatch, tmp_path, missed):
    """umfit liberty at tt 25 C on made-up timing of inv_1 and nand2_1, with the chain of each cell of missed
    failing; returns the exit status."""
    from test_liberty import stage_timing
    from umfit import chain

    def candidate(pool, corner, names, out, *rest):
        results = [stage_timing(name) for name in names]
        flow.write_corner_library(flow.library_path(out, corner), flow.timing_setup(pool, corner), corner, results,
                                  [], flow.liberty_command(corner, names))
        return results, []

    def timed(pool, corner, names, library, out=None, drives=None):
        outcomes = []
        for name in names:
            result = chain.CellChain(name)
            share = 1.2 if name in missed else 0.4
            result.stages = [{"stage": "s4", "input": "rise", "report_dcalc": 1.0, "ngspice": 1.0, "share": share}]
            result.misses = [f"{name} stage s4 (rise input): 1.20 of the 5% or 2 ps bound"] if name in missed else []
            outcomes.append(result)
        return outcomes

    monkeypatch.setattr(flow, "candidate_library", candidate)
    monkeypatch.setattr(flow, "time_chains", timed)
    return cli.main(["liberty", "--corner", "tt", "--temp", "25", "--vdd", "1.8", "--cells", "inv_1,nand2_1",
                     "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"), "--chains",
                     str(tmp_path / "chains"), "--workers", "1"])


def test_liberty_leaves_out_a_cell_whose_chain_misses(monkeypatch, tmp_path, capsys):
    import shutil

    status = liberty_with_misses(monkeypatch, tmp_path, {"inv_1"})
    output = capsys.readouterr().out
    assert status == 1
    assert ("inv_1 at tt_025C_1v80 left out of the library: its chain misses: worst stage s4 (rise input) 1.20 of "
            "the 5% or 2 ps bound") in output
    assert "FAIL: tt_025C_1v80 written for nand2_1 only; left out: inv_1" in output

    published = tmp_path / "lib" / "umfit__tt_025C_1v80.lib"
    text = published.read_text()
    assert "sky130_fd_sc_hd__nand2_1" in text and "sky130_fd_sc_hd__inv_1" not in text
    assert "sky130_fd_sc_hd__inv_1" in (tmp_path / "lib" / "candidates" / published.name).read_text()
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{published}}}\nputs \"read [get_full_name [get_libs *]]\"\n")
    read = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=120)
    assert (read.stdout + read.stderr).splitlines() == ["read umfit__tt_025C_1v80"]


def test_liberty_with_every_cell_missing_writes_nothing_and_fails(monkeypatch, tmp_path, capsys):
    published = tmp_path / "lib" / "umfit__tt_025C_1v80.lib"
    published.parent.mkdir()
    published.write_text("library of an earlier run\n")

    status = liberty_with_misses(monkeypatch, tmp_path, {"inv_1", "nand2_1"})
    output = capsys.readouterr().out
    assert status == 1
    assert "FAIL: tt_025C_1v80: every cell's chain misses, and no library is written" in output
    assert not published.exists() and not published.with_suffix(".json").exists()
