import os
import subprocess
import sys
from pathlib import Path

import pytest

from umfit import cli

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
    monkeypatch.setattr(cli, "build_liberty", lambda corner, *rest: corners.append(corner) or [])

    status = cli.main(["liberty", "--corner", "tt", "--temp", str(temperature), "--vdd", "1.8", "--cells", "inv_1",
                       "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])

    assert status == 0
    assert [corner.temperature for corner in corners] == [temperature]


def test_run_refuses_a_corner_outside_the_models(tmp_path):
    result = umfit(["run", "--corners", "tt_126C_1v80"], tmp_path, path=recording_ngspice(tmp_path))

    assert result.returncode != 0
    assert result.stderr.splitlines() == ["FAIL: temperature 126 C lies outside the models' -40 C to 125 C"]
    assert not (tmp_path / "ngspice-calls").exists()


# a supply at which the cell does not switch

def test_cell_that_does_not_switch_is_named_and_nothing_is_written(tmp_path):
    result = umfit(["liberty", "--corner", "tt", "--temp", "25", "--vdd", "0.3", "--cells", "inv_1"], tmp_path)

    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    first = result.stderr.splitlines()[0]
    assert first.startswith("FAIL: inv_1 at tt_025C_0v30: ")
    assert "p000 (slew 1500 ps, load 5 fF): output never crosses its falling threshold (0.15 V)" in first
    assert result.stderr.splitlines()[-1] == "no library written"
    assert not (tmp_path / "lib").exists()
