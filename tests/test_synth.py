import json
import re
import shutil
from pathlib import Path

import pytest

from umfit import synth
from umfit.kit import Kit

CASES = Path(__file__).parent / "cases" / "synth"
NAND_NOR = CASES / "nor2_nand.lib"
COMMITTED = Path(__file__).parent.parent / "lib" / "umfit__tt_025C_1v80.lib"


def nor_library(folder):
    """The case library with nor2_2's function put right."""
    path = Path(folder) / "nor2.lib"
    path.write_text(NAND_NOR.read_text().replace('function : "!(A&B)"', 'function : "!(A|B)"'))
    return path


def variant(folder, old, new, source=None):
    text = (source or nor_library(folder)).read_text()
    assert old in text
    path = Path(folder) / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def source_outputs(a, b):
    return {"parity": bin(a).count("1") % 2 ^ bin(b).count("1") % 2, "equal": int(a == b), "greater": int(a > b)}


# the committed library

def test_committed_library_maps_with_its_cells_and_proves(tmp_path):
    mapping = synth.map_library(COMMITTED, tmp_path)
    names = set(re.findall(r'^\s*cell \("(\S+)"\)', COMMITTED.read_text(), re.M))
    assert set(mapping.cells) <= names and {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1"} <= set(mapping.cells)

    # area summed from the kit's LEF areas, and counts from the instances of the written netlist
    kit = Kit()
    assert mapping.area == pytest.approx(sum(count * kit.area(name) for name, count in mapping.cells.items()), rel=1e-6)
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+) \S+ \(", (tmp_path / "mapped.v").read_text(), re.M)
    assert len(instances) == mapping.count
    assert {name: instances.count(name) for name in set(instances)} == mapping.cells
    assert json.loads((tmp_path / "summary.json").read_text())["cells"] == mapping.cells


# functions

def test_nor2_with_the_function_of_a_nand_is_mapped_then_refused(tmp_path):
    with pytest.raises(synth.SynthError, match="not equivalent to its source") as caught:
        synth.map_library(NAND_NOR, tmp_path)
    cells = json.loads((tmp_path / "stat.json").read_text())["modules"]["\\parity_compare"]["num_cells_by_type"]
    assert cells["sky130_fd_sc_hd__nor2_2"] > 0

    # the counterexample, evaluated here on the source
    message = str(caught.value)
    a, b = (int(re.search(rf"\b{name} = (\d+)", message).group(1)) for name in "ab")
    expected = source_outputs(a, b)
    named = re.findall(r"(\w+) reads (\d) where the source gives (\d)", message)
    assert named and all(int(source) == expected[output] and int(mapped) != expected[output]
                         for output, mapped, source in named)


def test_the_same_case_with_the_nor_function_proves(tmp_path):
    mapping = synth.map_library(nor_library(tmp_path), tmp_path / "run")
    assert mapping.cells["sky130_fd_sc_hd__nor2_2"] > 0
    assert "sky130_fd_sc_hd__nand2_1" not in mapping.cells


def test_a_function_of_an_unknown_pin_fails(tmp_path):
    library = variant(tmp_path, 'function : "!(A|B)"', 'function : "!(A|C)"')
    with pytest.raises(synth.SynthError, match=r'Yosys failed in map with variant.lib.*cannot find var "C'):
        synth.map_library(library, tmp_path / "run")


def test_a_garbled_group_fails(tmp_path):
    library = variant(tmp_path, '      function : "!A";\n    }', '      function : "!A";\n')
    with pytest.raises(synth.SynthError, match="Liberty parser rejected the library"):
        synth.map_library(library, tmp_path / "run")


@pytest.mark.parametrize("area, message", [("", "sets area 0 times"), ("area : 6.256; area : 6.256;", "sets area 2"),
                                           ("area : \"six\";", "must be a number"), ("area : 0;", "is 0"),
                                           ("area : -6.256;", "is -6.256")])
def test_a_cell_without_one_positive_area_fails(tmp_path, area, message):
    library = variant(tmp_path, "area : 6.256;", area)
    with pytest.raises(synth.SynthError, match=f"sky130_fd_sc_hd__nor2_2.* {message}"):
        synth.map_library(library, tmp_path / "run")


def test_a_cell_named_twice_fails(tmp_path):
    library = variant(tmp_path, 'cell ("sky130_fd_sc_hd__xor2_1")', 'cell ("sky130_fd_sc_hd__inv_1")')
    with pytest.raises(synth.SynthError, match="named twice"):
        synth.map_library(library, tmp_path / "run")


def test_a_cell_the_kit_has_no_model_of_fails(tmp_path):
    library = variant(tmp_path, 'cell ("sky130_fd_sc_hd__nor2_2")', 'cell ("sky130_fd_sc_hd__nokit_1")')
    with pytest.raises(synth.SynthError, match="holds no model of sky130_fd_sc_hd__nokit_1"):
        synth.map_library(library, tmp_path / "run")


# inputs and tools

def test_a_missing_library_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="library .*absent.lib is missing"):
        synth.map_library(tmp_path / "absent.lib", tmp_path / "run")


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="design .*absent.v is missing"):
        synth.map_library(COMMITTED, tmp_path / "run", design=tmp_path / "absent.v")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match=r"Yosys \(yosys\) is not on the PATH"):
        synth.map_library(COMMITTED, tmp_path / "run")


def test_a_design_that_needs_a_flip_flop_fails_naming_it(tmp_path):
    with pytest.raises(synth.SynthError, match=r"nor2.lib: .*\$_DFF_P_.*cannot be legalized"):
        synth.map_library(nor_library(tmp_path), tmp_path / "run", design=CASES / "register.v")


def test_a_yosys_warning_fails_naming_the_library(tmp_path):
    with pytest.raises(synth.SynthError, match=r"Yosys warned in map with nor2.lib: Warning: Wire undriven"):
        synth.map_library(nor_library(tmp_path), tmp_path / "run", design=CASES / "undriven.v")


def test_a_relative_folder_maps(tmp_path, monkeypatch):
    library = nor_library(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert synth.map_library(library.name, Path("build") / "synth").count > 0


def test_every_library_is_mapped_though_one_fails(tmp_path):
    mappings, failures = synth.map_libraries([tmp_path / "absent.lib", nor_library(tmp_path)], tmp_path / "out")
    assert [mapping.library.name for mapping in mappings] == ["nor2.lib"]
    assert len(failures) == 1 and "absent.lib is missing" in failures[0]
    assert (tmp_path / "out" / "nor2" / "summary.json").is_file()


# the readers of Yosys's files

STAT = {"modules": {"\\parity_compare": {"num_cells_by_type": {"inv": 2, "nand": 3}, "area": 2 * 1.5 + 3 * 2.0}}}
AREAS = {"inv": 1.5, "nand": 2.0}


def write_stat(folder, data):
    path = Path(folder) / "stat.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_stat_gives_the_counts_and_the_area(tmp_path):
    assert synth.read_stat(write_stat(tmp_path, STAT), AREAS, "lib") == ({"inv": 2, "nand": 3}, 9.0)


@pytest.mark.parametrize("share, fails", [(0.9e-6, False), (1.1e-6, True), (-0.9e-6, False), (-1.1e-6, True)])
def test_stat_area_just_either_side_of_the_sum_of_the_cells(tmp_path, share, fails):
    data = json.loads(json.dumps(STAT))
    data["modules"]["\\parity_compare"]["area"] = 9.0 * (1 + share)
    path = write_stat(tmp_path, data)
    if fails:
        with pytest.raises(synth.SynthError, match="sum to 9 um2"):
            synth.read_stat(path, AREAS, "lib")
    else:
        synth.read_stat(path, AREAS, "lib")


def test_stat_names_every_cell_left_unmapped(tmp_path):
    data = json.loads(json.dumps(STAT))
    data["modules"]["\\parity_compare"]["num_cells_by_type"].update({"$_XOR_": 4, "$_AND_": 1})
    with pytest.raises(synth.SynthError, match=r"left cells unmapped: \$_AND_ \(1\), \$_XOR_ \(4\)"):
        synth.read_stat(write_stat(tmp_path, data), AREAS, "lib")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"modules": {}}),
                                  json.dumps({"modules": {"a": STAT["modules"]["\\parity_compare"], "b": {}}}),
                                  json.dumps({"modules": {"\\top": {"area": 1.0}}}),
                                  json.dumps({"modules": {"\\top": {"num_cells_by_type": {}, "area": 0.0}}})])
def test_a_garbled_or_empty_stat_fails(tmp_path, text):
    with pytest.raises(synth.SynthError):
        synth.read_stat(write_stat(tmp_path, text), AREAS, "lib")


def test_a_missing_stat_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="no cell counts"):
        synth.read_stat(tmp_path / "stat.json", AREAS, "lib")


PROOF_TABLE = """
  Signal Name                Dec       Hex           Bin
  ------------------ ----------- --------- -------------
  \\gate_equal                  1         1             1
  \\gate_greater                0         0             0
  \\gold_equal                  0         0             0
  \\gold_greater                0         0             0
  \\in_a                      218        da      11011010
  \\trigger                     1         1             1

"""


def test_a_proof_passes_and_a_disproof_names_its_counterexample():
    synth.proof(f"\n{synth.PROVED}\n", "lib")
    with pytest.raises(synth.SynthError, match=r"at a = 218, equal reads 1 where the source gives 0$"):
        synth.proof(f"{synth.DISPROVED}\n{PROOF_TABLE}ERROR: Called with -verify and proof did fail!\n", "lib")


@pytest.mark.parametrize("text", ["", "SAT proof finished - no model found", "SAT solving finished - timeout"])
def test_an_undecided_proof_fails(text):
    with pytest.raises(synth.SynthError, match="not decided"):
        synth.proof(text, "lib")


def test_abc_notes_come_from_the_top_level_abc_pass_only():
    text = "\n".join(["3. Executing SYNTH pass.", "3.24. Executing ABC pass (technology mapping using ABC).",
                      "ABC: Warning: The network is combinational.", "5. Executing ABC pass (technology mapping).",
                      "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
                      "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
                      "6. Executing OPT_CLEAN pass.", "ABC: Warning: not in the pass."])
    assert synth.abc_notes(text) == ["genlib library reader cannot detect the buffer gate."]


# the page

def test_the_page_reads_each_summary_and_a_missing_one_fails(tmp_path):
    library = nor_library(tmp_path)
    synth.map_libraries([library], tmp_path / "out")
    text = synth.page_tables(tmp_path / "out", [library], "a test run", "Yosys")
    row = text[text.index("``nor2.lib``"):].splitlines()
    mapping = json.loads((tmp_path / "out" / "nor2" / "summary.json").read_text())
    assert row[1].strip() == f"- {mapping['cells']['sky130_fd_sc_hd__inv_1']}"
    assert row[7].strip() == f"- {mapping['area']:.3f}"
    shutil.rmtree(tmp_path / "out" / "nor2")
    with pytest.raises(synth.SynthError, match="no mapping summary"):
        synth.page_tables(tmp_path / "out", [library], "a test run", "Yosys")
