import json
import re
import shutil
from pathlib import Path

import pytest

from umfit import synth
from umfit.kit import Kit
from umfit.liberty import CellFunction, HeaderError, cell_functions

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


def cell_variant(folder, cell, old, new):
    """The committed library with one replacement inside the group of cell."""
    text = COMMITTED.read_text()
    start = text.index(f'  cell ("{cell}")')
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    assert old in text[start:end]
    path = Path(folder) / "variant.lib"
    path.write_text(text[:start] + text[start:end].replace(old, new, 1) + text[end:])
    return path


def with_cells(folder, source, cells):
    """source with a cell added for each (name, area, function), its inputs the pins that the function names."""
    groups = ""
    for name, area, function in cells:
        pins = "".join(f"""    pin ("{pin}") {{
      direction : "input";
    }}
""" for pin in sorted(set(re.findall(r"[A-Z]", function))))
        groups += f"""  cell ("{name}") {{
    area : {area};
{pins}    pin ("Y") {{
      direction : "output";
      function : "{function}";
    }}
  }}
"""
    text = source.read_text()
    path = Path(folder) / "extra.lib"
    path.write_text(text[:text.rindex("}")] + groups + "}\n")
    return path


def source_outputs(a, b):
    return {"parity": bin(a).count("1") % 2 ^ bin(b).count("1") % 2, "equal": int(a == b), "greater": int(a > b)}


def assert_counterexample(message):
    """Every output that a disproof names differs from the source at its inputs, and the source agrees with it."""
    a, b = (int(re.search(rf"\b{name} = (\d+)", message).group(1)) for name in "ab")
    expected = source_outputs(a, b)
    named = re.findall(r"(\w+) reads (\d) where the source gives (\d)", message)
    assert named and all(int(source) == expected[output] and int(mapped) != expected[output]
                         for output, mapped, source in named)


# the committed library

def test_committed_library_maps_with_its_cells_and_proves(tmp_path):
    synthesis = synth.map_library(COMMITTED, tmp_path)
    whole = synthesis.mappings[0]
    names = set(re.findall(r'^\s*cell \("(\S+)"\)', COMMITTED.read_text(), re.M))
    assert set(whole.cells) <= names and {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1"} <= set(whole.cells)

    # area summed from the kit's LEF areas, and counts from the instances of the written netlist
    kit = Kit()
    assert whole.area == pytest.approx(sum(count * kit.area(name) for name, count in whole.cells.items()), rel=1e-6)
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+) \S+ \(", (tmp_path / "mapped.v").read_text(), re.M)
    assert len(instances) == whole.count
    assert {name: instances.count(name) for name in set(instances)} == whole.cells
    assert json.loads((tmp_path / "summary.json").read_text())["mappings"][0]["cells"] == whole.cells


def test_every_cell_of_the_committed_library_appears_in_a_proved_netlist(tmp_path):
    synthesis = synth.map_library(COMMITTED, tmp_path)
    names = set(re.findall(r'^\s*cell \("(\S+)"\)', COMMITTED.read_text(), re.M))
    assert len(names) == 5
    assert set().union(*(mapping.cells for mapping in synthesis.mappings)) == names

    # clkinv_4 is left out of the whole library's mapping, and comes in once inv_1 is marked dont_use
    assert "sky130_fd_sc_hd__clkinv_4" not in synthesis.mappings[0].cells
    assert [(mapping.brought_in, mapping.excluded) for mapping in synthesis.mappings[1:]] == [
        ("sky130_fd_sc_hd__clkinv_4", ("sky130_fd_sc_hd__inv_1",))]
    own = tmp_path / synth.OWN / "sky130_fd_sc_hd__clkinv_4"
    assert "-dont_use sky130_fd_sc_hd__inv_1 " in (own / "map.ys").read_text()
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+) \S+ \(", (own / "mapped.v").read_text(), re.M)
    assert "sky130_fd_sc_hd__clkinv_4" in instances and "sky130_fd_sc_hd__inv_1" not in instances

    summary = json.loads((tmp_path / "summary.json").read_text())
    assert [(mapping["brought_in"], mapping["excluded"]) for mapping in summary["mappings"]] == [
        (None, []), ("sky130_fd_sc_hd__clkinv_4", ["sky130_fd_sc_hd__inv_1"])]
    lines = synth.mapping_lines(synthesis)
    assert len(lines) == 2 and "(inv_1 marked dont_use for clkinv_4): 79 cells (21 clkinv_4," in lines[1]


# functions

def test_nor2_with_the_function_of_a_nand_is_mapped_then_refused(tmp_path):
    with pytest.raises(synth.SynthError, match="not equivalent to its source") as caught:
        synth.map_library(NAND_NOR, tmp_path)
    cells = json.loads((tmp_path / "stat.json").read_text())["modules"]["\\parity_compare"]["num_cells_by_type"]
    assert cells["sky130_fd_sc_hd__nor2_2"] > 0

    # the counterexample, evaluated here on the source
    assert_counterexample(str(caught.value))


def test_the_same_case_with_the_nor_function_proves(tmp_path):
    synthesis = synth.map_library(nor_library(tmp_path), tmp_path / "run")
    assert [mapping.excluded for mapping in synthesis.mappings] == [()]
    assert synthesis.mappings[0].cells["sky130_fd_sc_hd__nor2_2"] > 0
    assert "sky130_fd_sc_hd__nand2_1" not in synthesis.mappings[0].cells


def test_nor2_with_the_function_of_a_nand_beside_nand2_1_is_refused(tmp_path):
    library = cell_variant(tmp_path, "sky130_fd_sc_hd__nor2_2", 'function : "!(A|B)"', 'function : "!(A&B)"')
    with pytest.raises(synth.SynthError, match=r"mapped with variant.lib \(nand2_1 marked dont_use for nor2_2\) is "
                                               r"not equivalent to its source") as caught:
        synth.map_library(library, tmp_path / "run")

    # the whole library maps and proves without nor2_2, which comes in once nand2_1 is marked dont_use
    whole = json.loads((tmp_path / "run" / "stat.json").read_text())["modules"]["\\parity_compare"]
    assert "sky130_fd_sc_hd__nor2_2" not in whole["num_cells_by_type"]
    assert synth.PROVED in (tmp_path / "run" / "equiv.log").read_text()
    own = tmp_path / "run" / synth.OWN / "sky130_fd_sc_hd__nor2_2"
    cells = json.loads((own / "stat.json").read_text())["modules"]["\\parity_compare"]["num_cells_by_type"]
    assert cells["sky130_fd_sc_hd__nor2_2"] > 0 and "sky130_fd_sc_hd__nand2_1" not in cells

    # the inputs that tell the two apart, evaluated here on the source
    assert_counterexample(str(caught.value))
    assert not (tmp_path / "run" / "summary.json").exists()


def buffer_clkinv_4(folder):
    return cell_variant(folder, "sky130_fd_sc_hd__clkinv_4", 'function : "!A"', 'function : "A"')


def costly_nand2_4(folder):
    # a NAND at 1000 um2: with nand2_1 marked dont_use, ABC builds the NAND from nor2_2 and inverters
    return with_cells(folder, nor_library(folder), [("sky130_fd_sc_hd__nand2_1", 3.7536, "!(A&B)"),
                                                    ("sky130_fd_sc_hd__nand2_4", 1000, "!(A&B)")])


@pytest.mark.parametrize("make, message", [
    (buffer_clkinv_4, r"uses sky130_fd_sc_hd__clkinv_4, so its function would go unproved: the mapping with the whole "
                      r"library leaves it out, and no other cell has its function"),
    (costly_nand2_4, r"uses sky130_fd_sc_hd__nand2_4, so its function would go unproved: with sky130_fd_sc_hd__nand2_1 "
                     r"marked dont_use it maps to \d+ inv_1, \d+ nor2_2, \d+ xor2_1$")],
    ids=["clkinv_4 with the function of a buffer", "an extra cell that no mapping uses"])
def test_a_cell_that_no_mapping_uses_is_refused_by_name(tmp_path, make, message):
    with pytest.raises(synth.SynthError, match=message):
        synth.map_library(make(tmp_path), tmp_path / "run")
    assert not (tmp_path / "run" / "summary.json").exists()


def test_an_extra_cell_that_its_own_mapping_uses_passes(tmp_path):
    library = with_cells(tmp_path, nor_library(tmp_path), [("sky130_fd_sc_hd__nand2_1", 3.7536, "!(A&B)"),
                                                           ("sky130_fd_sc_hd__nand2_2", 4.5, "!(B A)")])
    synthesis = synth.map_library(library, tmp_path / "run")
    assert [(mapping.brought_in, mapping.excluded) for mapping in synthesis.mappings[1:]] == [
        ("sky130_fd_sc_hd__nand2_2", ("sky130_fd_sc_hd__nand2_1",))]


def test_a_stale_cell_mapping_is_removed(tmp_path):
    stale = tmp_path / "run" / synth.OWN / "sky130_fd_sc_hd__gone_1"
    stale.mkdir(parents=True)
    synth.map_library(nor_library(tmp_path), tmp_path / "run")
    assert not (tmp_path / "run" / synth.OWN).exists()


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
    library = with_cells(tmp_path, nor_library(tmp_path), [("sky130_fd_sc_hd__nand2_1", 3.7536, "!(A&B)"),
                                                           ("sky130_fd_sc_hd__nand2_2", 4.5, "!(A&B)")])
    monkeypatch.chdir(tmp_path)
    synthesis = synth.map_library(library.name, Path("build") / "synth")
    assert len(synthesis.mappings) == 2 and all(mapping.count > 0 for mapping in synthesis.mappings)


def test_every_library_is_mapped_though_one_fails(tmp_path):
    syntheses, failures = synth.map_libraries([tmp_path / "absent.lib", nor_library(tmp_path)], tmp_path / "out")
    assert [synthesis.library.name for synthesis in syntheses] == ["nor2.lib"]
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

def test_the_page_gives_a_row_for_each_mapping_and_a_missing_summary_fails(tmp_path):
    library = with_cells(tmp_path, nor_library(tmp_path), [("sky130_fd_sc_hd__nand2_1", 3.7536, "!(A&B)"),
                                                           ("sky130_fd_sc_hd__clkinv_4", 8.7584, "!A")])
    library = library.rename(tmp_path / "five.lib")
    (synthesis,), _ = synth.map_libraries([library], tmp_path / "out")
    text = synth.page_tables(tmp_path / "out", [library], "a test run", "Yosys")
    mappings = json.loads((tmp_path / "out" / "five" / "summary.json").read_text())["mappings"]
    assert [mapping["excluded"] for mapping in mappings] == [[], ["sky130_fd_sc_hd__inv_1"]]
    assert synth.read_summary(tmp_path / "out" / "five" / "summary.json") == synthesis.mappings

    # the columns: library, dont_use, the five cells in the stage table's order, cells, area
    header, *rows = text.split("   * - ")[1:]
    assert header.split()[:4] == ["library", "-", "dont_use", "-"] and len(rows) == 2
    for row, mapping in zip(rows, mappings):
        values = [value.strip() for value in row.split("     - ")]
        assert values[1] == (", ".join(name.removeprefix("sky130_fd_sc_hd__") for name in mapping["excluded"])
                             or "none")
        assert values[2] == str(mapping["cells"].get("sky130_fd_sc_hd__inv_1", 0))
        assert values[5] == str(mapping["cells"].get("sky130_fd_sc_hd__clkinv_4", 0))
        assert values[7] == str(sum(mapping["cells"].values()))
        assert values[8] == f"{mapping['area']:.3f}"
    assert all(row.startswith("``five.lib``") for row in rows)

    shutil.rmtree(tmp_path / "out" / "five")
    with pytest.raises(synth.SynthError, match="no mapping summary"):
        synth.page_tables(tmp_path / "out", [library], "a test run", "Yosys")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"library": "a.lib", "cells": {}, "area": 1.0}),
                                  json.dumps({"mappings": []}), json.dumps({"mappings": [{"excluded": []}]}),
                                  json.dumps({"mappings": [{"excluded": [], "cells": {"a": "x"}, "area": 1.0,
                                                            "brought_in": None, "abc_notes": []}]}),
                                  json.dumps({"mappings": [{"excluded": [], "cells": {"a": 1}, "area": 1.0,
                                                            "abc_notes": []}]})])
def test_a_garbled_or_empty_summary_fails(tmp_path, text):
    path = tmp_path / "summary.json"
    path.write_text(text)
    with pytest.raises(synth.SynthError, match="no mapping summary"):
        synth.read_summary(path)


# the functions that pick each cell's stand-ins

def cell(function, inputs=("A", "B")):
    return CellFunction(tuple(inputs), {"Y": function} if function is not None else {})


def test_a_cell_of_the_same_function_stands_in_whatever_its_pins_are_named_or_ordered():
    functions = {"nand": cell("!(A&B)"), "nand_other_pins": cell("(A2 A1)'", ("A1", "A2")),
                 "nor": cell("!(A|B)"), "inverter": cell("!A", ("A",)), "and_not": cell("A&!B"),
                 "not_and": cell("!A*B"), "or_not": cell("A+B'")}
    tables = synth.library_tables(functions, "lib")
    assert synth.stand_ins("nand", tables, "lib") == ("nand_other_pins",)
    assert synth.stand_ins("nand_other_pins", tables, "lib") == ("nand",)
    assert synth.stand_ins("nor", tables, "lib") == ()
    assert synth.stand_ins("inverter", tables, "lib") == ()

    # A and not B equals not A and B once the pins are swapped
    assert synth.stand_ins("and_not", tables, "lib") == ("not_and",)
    assert synth.stand_ins("not_and", tables, "lib") == ("and_not",)


def test_xor_written_as_sum_of_products_stands_in_for_the_xor_operator():
    functions = {"xor": cell("A^B"), "sum": cell("(A&!B)|(!A&B)"), "xnor": cell("!(A^B)"),
                 "xnor_sum": cell("A B + A' B'")}
    tables = synth.library_tables(functions, "lib")
    assert synth.stand_ins("xor", tables, "lib") == ("sum",)
    assert synth.stand_ins("xnor", tables, "lib") == ("xnor_sum",)


def test_xor_binds_before_and():
    functions = {"xor_first": cell("A & B ^ C", "ABC"), "and_xor": cell("A&(B^C)", "ABC"),
                 "and_first": cell("(A&B)^C", "ABC")}
    tables = synth.library_tables(functions, "lib")
    assert synth.stand_ins("xor_first", tables, "lib") == ("and_xor",)


def test_a_cell_of_two_outputs_stands_in_only_for_one_with_both():
    functions = {"half_adder": CellFunction(("A", "B"), {"S": "A^B", "C": "A&B"}),
                 "half_adder_swapped": CellFunction(("B", "A"), {"CO": "B A", "SUM": "B^A"}),
                 "xor": cell("A^B")}
    tables = synth.library_tables(functions, "lib")
    assert synth.stand_ins("half_adder", tables, "lib") == ("half_adder_swapped",)
    assert synth.stand_ins("xor", tables, "lib") == ()


@pytest.mark.parametrize("function, message", [("!(A&", "cannot be read"), ("A & & B", "cannot be read"),
                                               ("!(A|C)", "names C, which is no input pin")])
def test_a_garbled_function_or_one_of_an_unknown_pin_fails(function, message):
    functions = {"nand": cell("!(A&B)"), "other": cell(function)}
    with pytest.raises(synth.SynthError, match=f"lib, other: the function .* of pin Y {message}"):
        synth.library_tables(functions, "lib")


def test_a_cell_without_an_output_function_fails():
    with pytest.raises(synth.SynthError, match="tap of lib has no output function"):
        synth.stand_ins("tap", synth.library_tables({"tap": cell(None, ()), "nand": cell("!(A&B)")}, "lib"), "lib")


def test_a_cell_without_an_output_function_fails_in_the_mapping(tmp_path):
    library = with_cells(tmp_path, nor_library(tmp_path), [("sky130_fd_sc_hd__nand2_1", 3.7536, "!(A&B)")])
    library.write_text(library.read_text().replace('      function : "!(A&B)";\n', "", 1))
    with pytest.raises(synth.SynthError, match="sky130_fd_sc_hd__nand2_1 of extra.lib has no output function"):
        synth.map_library(library, tmp_path / "run")


@pytest.mark.parametrize("direction, message", [("", "sets direction 0 times"),
                                                 ('direction : "input";\n      direction : "input";',
                                                  "sets direction 2 times"),
                                                 ("direction : 1;", "must be a string")])
def test_a_pin_without_one_direction_fails(tmp_path, direction, message):
    library = with_cells(tmp_path, nor_library(tmp_path), [("sky130_fd_sc_hd__nand2_2", 4.5, "!(A&B)")])
    text = library.read_text()
    index = text.index('cell ("sky130_fd_sc_hd__nand2_2")')
    library.write_text(text[:index] + text[index:].replace('direction : "input";', direction, 1))
    with pytest.raises(HeaderError, match=f"sky130_fd_sc_hd__nand2_2 pin A {message}"):
        cell_functions(library)


def test_the_functions_of_the_committed_library():
    functions = cell_functions(COMMITTED)
    assert list(functions) == [f"sky130_fd_sc_hd__{name}" for name in ("inv_1", "nand2_1", "nor2_2", "clkinv_4",
                                                                        "xor2_1")]
    assert functions["sky130_fd_sc_hd__xor2_1"] == CellFunction(("A", "B"), {"X": "(A&!B)|(!A&B)"})
    assert functions["sky130_fd_sc_hd__clkinv_4"] == CellFunction(("A",), {"Y": "!A"})


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_*", "inv[1]", "two words", "1inv"])
def test_a_cell_name_that_is_no_plain_word_for_yosys_fails(name):
    with pytest.raises(synth.SynthError, match="cannot be passed to Yosys as a plain word"):
        synth.yosys_word(name)
    assert synth.yosys_word("sky130_fd_sc_hd__inv_1") == "sky130_fd_sc_hd__inv_1"


def test_a_mapping_that_uses_a_cell_marked_dont_use_fails():
    synth.used_excluded({"inv": 2, "nand": 3}, ("nor",), "lib")
    with pytest.raises(synth.SynthError, match="ABC used inv, nand though marked dont_use"):
        synth.used_excluded({"nand": 3, "inv": 2}, ("nand", "nor", "inv"), "lib")
