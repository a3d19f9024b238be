import os
from pathlib import Path

import pytest

from umfit.liberty import HeaderError, read_header

PDK_ROOT = Path(os.environ["PDK_ROOT"])
SHIPPED = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CASES = Path(__file__).parent / "cases"


def test_shipped_header():
    header = read_header(SHIPPED)

    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.technology == "cmos"
    assert header.attributes["delay_model"] == "table_lookup"
    assert header.attributes["time_unit"] == "1ns"
    assert header.time_unit_s == pytest.approx(1e-9)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.capacitance_unit_f == pytest.approx(1e-12)
    assert header.default_max_transition_s == pytest.approx(1.5e-9)

    thresholds = header.thresholds
    assert thresholds["input_threshold_pct_rise"] == pytest.approx(0.5)
    assert thresholds["output_threshold_pct_fall"] == pytest.approx(0.5)
    assert thresholds["slew_lower_threshold_pct_rise"] == pytest.approx(0.2)
    assert thresholds["slew_upper_threshold_pct_fall"] == pytest.approx(0.8)

    assert header.voltage_map["VPWR"] == pytest.approx(1.8)
    assert header.voltage_map["VGND"] == 0.0
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating_conditions["tt_025C_1v80"]["temperature"] == pytest.approx(25.0)


def test_header_stops_at_first_cell():
    header = read_header(CASES / "header_small.lib")

    assert header.library == "umfit_small_ps"
    assert header.time_unit_s == pytest.approx(1e-12)
    assert header.capacitance_unit_f == pytest.approx(1e-15)
    assert header.default_max_transition_s == pytest.approx(9e-10)
    assert header.thresholds["slew_upper_threshold_pct_rise"] == pytest.approx(0.9)
    assert list(header.voltage_map) == ["VPWR", "VPB", "VGND", "VNB"]
    assert header.operating_conditions["hot"]["tree_type"] == "balanced_tree"


@pytest.mark.parametrize(
    "name, message",
    [
        ("header_absent.lib", "not found"),
        ("header_garbled.lib", "parser rejected"),
        ("header_incomplete.lib", "slew_derate_from_library"),
    ],
)
def test_bad_header(name, message):
    with pytest.raises(HeaderError, match=message):
        read_header(CASES / name)


def test_every_shipped_process_header_measures_as_tt_does():
    # sf and fs ship no Liberty, and ff and ss ship theirs at other supplies only, so tt's header serves every
    # process corner at 1.8 V; this holds only while the shipped headers agree on what the tables measure
    measured = ("time_unit", "voltage_unit", "leakage_power_unit", "slew_derate_from_library")
    reference = read_header(SHIPPED)
    shipped = sorted(SHIPPED.parent.glob("sky130_fd_sc_hd__[fs][fs]_*.lib"))
    assert {path.name.split("__")[1][:2] for path in shipped} == {"ff", "ss"}
    for path in shipped:
        header = read_header(path)
        assert header.thresholds == reference.thresholds, path.name
        assert header.capacitive_load_unit == reference.capacitive_load_unit, path.name
        assert {name: header.attributes[name] for name in measured} == \
            {name: reference.attributes[name] for name in measured}, path.name

        # the ss headers below 1.5 V relax the limit to 5 ns and 10 ns
        if float(header.attributes["nom_voltage"]) >= 1.5:
            assert header.default_max_transition_s == reference.default_max_transition_s, path.name
