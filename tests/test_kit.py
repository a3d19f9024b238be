import re

import pytest

from umfit.kit import Corner, Kit, KitError, corner_name, library_files, parse_corner


@pytest.fixture(scope="module")
def kit():
    return Kit()


# corner names

@pytest.mark.parametrize(
    "process, temperature, voltage, name",
    [
        ("tt", 25, 1.8, "tt_025C_1v80"),
        ("ff", -40, 1.8, "ff_n40C_1v80"),
        ("ss", 125, 1.8, "ss_125C_1v80"),
        ("sf", 27, 1.8, "sf_027C_1v80"),
        ("fs", 27, 1.8, "fs_027C_1v80"),
        ("ss", -33, 1.8, "ss_n33C_1v80"),
    ],
)
def test_corner_round_trip(process, temperature, voltage, name):
    assert corner_name(process, temperature, voltage) == name
    corner = parse_corner(name)
    assert (corner.process, corner.temperature) == (process, temperature)
    assert corner.voltage == pytest.approx(voltage)
    assert corner.name == name


@pytest.mark.parametrize("name", ["tt_25C_1v8", "xx_025C_1v80", "tt_025C_1v8", "tt_-40C_1v80", "tt_025_1v80", ""])
def test_bad_corner_name(name):
    with pytest.raises(KitError):
        parse_corner(name)


def test_fractional_temperature():
    with pytest.raises(KitError):
        corner_name("tt", 25.5, 1.8)
    with pytest.raises(KitError):
        parse_corner("tt_25.5C_1v80")


def test_unknown_process():
    with pytest.raises(KitError, match="unknown process corner 'nokit'"):
        corner_name("nokit", 25, 1.8)


# conditions the models cover

@pytest.mark.parametrize("temperature", [-40, 125])
def test_temperature_range_ends_accepted(temperature):
    assert Corner("tt", temperature, 1.8).temperature == temperature


@pytest.mark.parametrize("temperature", [-41, 126, -40.5, 125.5, 500, float("nan"), float("inf")])
def test_temperature_outside_the_models_refused(temperature):
    with pytest.raises(KitError, match="outside the models' -40 C to 125 C"):
        Corner("tt", temperature, 1.8)


@pytest.mark.parametrize("name", ["tt_n41C_1v80", "ss_126C_1v80"])
def test_corner_name_outside_the_models_refused(name):
    with pytest.raises(KitError, match="outside"):
        parse_corner(name)


@pytest.mark.parametrize("voltage", [0.0, -1.0, -1e-9, float("nan")])
def test_supply_not_positive_refused(voltage):
    with pytest.raises(KitError, match="not positive"):
        Corner("tt", 25, voltage)


def test_small_positive_supply_accepted():
    assert Corner("tt", 25, 0.3).name == "tt_025C_0v30"


# installed PDK

def test_nand2_ports(kit):
    assert kit.ports("sky130_fd_sc_hd__nand2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_inv_area(kit):
    macro = re.search(
        r"^MACRO sky130_fd_sc_hd__inv_1\s*$(.*?)^END sky130_fd_sc_hd__inv_1\s*$",
        kit.lef.read_text(),
        re.M | re.S,
    )
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1)).groups()

    assert kit.area("sky130_fd_sc_hd__inv_1") == pytest.approx(float(width) * float(height))
    assert kit.area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)


def test_missing_cell(kit):
    with pytest.raises(KitError):
        kit.ports("sky130_fd_sc_hd__nosuch_1")
    with pytest.raises(KitError):
        kit.area("sky130_fd_sc_hd__nosuch_1")


def test_missing_kit():
    with pytest.raises(KitError):
        Kit(pdk="nokit")


def direct_includes(path):
    found = {}
    current = None
    for raw in path.read_text().splitlines():
        words = raw.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            current = found.setdefault(words[1], set())
        elif words and words[0].lower() == ".endl":
            current = None
        elif current is not None and words and words[0].lower() in (".inc", ".include"):
            current.add((path.parent / words[1].strip('"')).resolve())
    return found


def test_tt_model_files(kit):
    files = kit.model_files("tt")
    resolved = {file.resolve() for file in files}
    names = {file.name for file in files}

    assert files[0] == kit.models
    assert "parameters_fet_tt.spice" in names
    assert "parameters_fet_ff.spice" not in names
    assert all(file.is_file() for file in files)

    direct = direct_includes(kit.models)
    others = set().union(*(included for name, included in direct.items() if name != "tt")) - direct["tt"]
    assert direct["tt"] <= resolved
    assert others
    assert not others & resolved


# small libraries of our own

@pytest.fixture
def library(tmp_path):
    (tmp_path / "fet_tt.spice").write_text(".param vth0=0.45\n")
    (tmp_path / "fet_ff.spice").write_text(".param vth0=0.40\n")
    (tmp_path / "common.spice").write_text(".model nch nmos level=1 vto=vth0\n")
    path = tmp_path / "small.lib"
    path.write_text(
        ".lib tt\n.include fet_tt.spice\n.include common.spice\n.endl tt\n"
        ".lib ff\n.include fet_ff.spice\n.include common.spice\n.endl ff\n"
    )
    return path


def test_small_library_section(library):
    names = [file.name for file in library_files(library, "tt")]

    assert names == ["small.lib", "fet_tt.spice", "common.spice"]


def test_missing_library(tmp_path):
    with pytest.raises(KitError):
        library_files(tmp_path / "absent.lib", "tt")


def test_missing_include(library):
    (library.parent / "fet_tt.spice").unlink()

    with pytest.raises(KitError):
        library_files(library, "tt")


def test_missing_section(library):
    with pytest.raises(KitError):
        library_files(library, "ss")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        Kit()
