import json

import pytest

from umfit.report import ReportError, arc_errors, kit_median, load_report, worst_by_cell

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


def item(cell, what, table, simulated):
    return {"name": f"{cell}/tt_025C_1v80/{what}", "status": "pass", "table_ps": table, "ngspice_ps": simulated}


def write(tmp_path, items, figures=None):
    report = {
        "version": "test",
        "verdict": "SIGNOFF OPEN",
        "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 8.5} if figures is None else figures,
        "checks": {"arcs": {"status": "pass", "items": items}},
    }
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_share_of_bound_worked_example(tmp_path):
    # 10.5 ps against 10 ps: 0.5 ps of a 2 ps floor; 210 ps against 200 ps: 10 ps of 5%
    path = write(tmp_path, [item(INV, "delay/A-Y/fall", 10.5, [10.0, 10.0]),
                            item(NAND, "delay/A-Y/rise", 210.0, [200.0])])
    errors = {arc.cell: arc for arc in arc_errors(load_report(path))}
    assert errors[INV].share_of_bound == pytest.approx(0.25)
    assert errors[INV].error_pct == pytest.approx(5.0)
    assert errors[NAND].share_of_bound == pytest.approx(1.0)
    assert errors[NAND].error_ps == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_item_of_a_cell_in_either_order(tmp_path, order):
    small = item(INV, "slew/A-Y/rise", 100.0, [101.0])      # 1 ps of 5 ps
    large = item(INV, "delay/A-Y/fall", 50.0, [47.0])       # 3 ps of 2.35 ps
    other = item(NAND, "delay/A-Y/fall", 30.0, [30.5])
    path = write(tmp_path, [small, large, other][::order])
    worst = worst_by_cell(arc_errors(load_report(path)), [INV, NAND])
    assert worst[INV].item.endswith("delay/A-Y/fall")
    assert worst[INV].share_of_bound == pytest.approx(3 / 2.35)


@pytest.mark.parametrize("simulated", [[100.0, 90.0], [90.0, 100.0]])
def test_worst_of_several_ngspice_values_in_either_order(tmp_path, simulated):
    path = write(tmp_path, [item(INV, "delay/A-Y/fall", 100.0, simulated), item(NAND, "delay/A-Y/fall", 1, [1])])
    assert arc_errors(load_report(path))[0].ngspice_ps == 90.0


def test_kit_median_read(tmp_path):
    assert kit_median(load_report(write(tmp_path, [])), "tt_025C_1v80")[1] == 8.5


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        load_report(tmp_path / "absent.json")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"arcs": ')
    with pytest.raises(ReportError):
        load_report(path)
    path.write_text('["not", "a", "report"]')
    with pytest.raises(ReportError):
        load_report(path)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ReportError):
        kit_median(load_report(write(tmp_path, [], figures={})), "tt_025C_1v80")


def test_unreadable_arc_item_fails(tmp_path):
    path = write(tmp_path, [item(INV, "delay/A-Y/fall", 10.0, ["nan-ish"])])
    with pytest.raises(ReportError):
        arc_errors(load_report(path))
    path = write(tmp_path, [item(INV, "delay/A-Y/fall", 10.0, [])])
    with pytest.raises(ReportError):
        arc_errors(load_report(path))


def test_cell_without_arcs_fails(tmp_path):
    path = write(tmp_path, [item(INV, "delay/A-Y/fall", 10.0, [10.0])])
    with pytest.raises(ReportError, match="nand2_1"):
        worst_by_cell(arc_errors(load_report(path)), [INV, NAND])


def test_report_without_arcs_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {}, "checks": {"liberty": {}}}))
    with pytest.raises(ReportError):
        arc_errors(load_report(path))
