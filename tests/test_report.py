import json
from pathlib import Path

import pytest

from umfit import cli, plots, report
from umfit.report import ReportError, arc_errors, kit_errors, kit_median, load_report, worst_by_cell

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


@pytest.mark.parametrize("order", [1, -1])
def test_worst_item_of_each_corner_in_either_order(tmp_path, order):
    items = [item(INV, "delay/A-Y/fall", 50.0, [47.0]), item(NAND, "delay/A-Y/fall", 30.0, [30.5]),
             {**item(INV, "slew/A-Y/rise", 100.0, [101.0]), "name": f"{INV}/ss_125C_1v80/slew/A-Y/rise"},
             {**item(NAND, "slew/A-Y/rise", 100.0, [104.0]), "name": f"{NAND}/ss_125C_1v80/slew/A-Y/rise"}]
    corners = report.worst_by_corner(arc_errors(load_report(write(tmp_path, items[::order]))),
                                     ["tt_025C_1v80", "ss_125C_1v80"])
    assert corners["tt_025C_1v80"][0].item == f"{INV}/tt_025C_1v80/delay/A-Y/fall"
    assert corners["ss_125C_1v80"][0].item == f"{NAND}/ss_125C_1v80/slew/A-Y/rise"
    assert corners["ss_125C_1v80"][0].share_of_bound == pytest.approx(4 / 5.2)
    assert [count for _, count in corners.values()] == [2, 2]


def test_corner_without_arcs_fails(tmp_path):
    path = write(tmp_path, [item(INV, "delay/A-Y/fall", 10.0, [10.0])])
    with pytest.raises(ReportError, match="ss_125C_1v80"):
        report.worst_by_corner(arc_errors(load_report(path)), ["tt_025C_1v80", "ss_125C_1v80"])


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


# errors against the kit's tables, from signoff's models/reference.CORNER.csv

CASE = Path(__file__).parent / "cases" / "kit_reference.csv"


def case_lines():
    return CASE.read_text().splitlines()


def write_csv(tmp_path, lines):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_kit_medians_in_either_order(tmp_path, order):
    header, *rows = case_lines()
    found = kit_errors(write_csv(tmp_path, [header, *rows[::order]]), [INV, NAND])
    # inv_1: +10, -3, +4, -20, -2 -> |e| 2 3 4 10 20, median 4
    assert found[INV].median_abs == pytest.approx(4.0)
    assert found[INV].count == 5
    assert found[INV].median_signed("delay rise") == pytest.approx(4.0)   # +10 and -2
    assert found[INV].errors["slew fall"] == [pytest.approx(-20.0)]
    # nand2_1, an even count: +1, -20, +50, -5 -> |e| 1 5 20 50, median (5 + 20) / 2
    assert found[NAND].median_abs == pytest.approx(12.5)
    assert found[NAND].median_signed("slew rise") == pytest.approx(50.0)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ReportError, match="absent.csv"):
        kit_errors(tmp_path / "absent.csv", [INV])


def test_missing_column_fails(tmp_path):
    lines = [line.rsplit(",", 1)[0] for line in case_lines()]
    with pytest.raises(ReportError, match="no column kit_ps"):
        kit_errors(write_csv(tmp_path, lines), [INV, NAND])


@pytest.mark.parametrize("value", ["1O0.0", "nan", "inf", ""])
def test_garbled_number_fails_naming_its_line(tmp_path, value):
    lines = case_lines()
    lines[3] = lines[3].replace(",104.0,", f",{value},")
    path = write_csv(tmp_path, lines)
    with pytest.raises(ReportError, match=f"{path.name}:4: "):
        kit_errors(path, [INV, NAND])


def test_cell_without_rows_fails(tmp_path):
    path = write_csv(tmp_path, [line for line in case_lines() if NAND not in line])
    with pytest.raises(ReportError, match="no rows of sky130_fd_sc_hd__nand2_1"):
        kit_errors(path, [INV, NAND])


def test_kit_error_plot_written(tmp_path):
    found = kit_errors(CASE, [INV, NAND])
    written = plots.write_kit_error_plots(tmp_path / "plots", found, "tt_025C_1v80")
    assert [path.name for path in written] == ["kit_error_inv_1.png", "kit_error_nand2_1.png"]
    assert written[0].read_bytes()[:4] == b"\x89PNG"


def test_results_writes_histograms_and_the_page(tmp_path):
    report = write(tmp_path, [item(INV, "delay/A-Y/fall", 10.0, [10.0]), item(NAND, "delay/A-Y/fall", 1, [1])])
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "reference.tt_025C_1v80.csv").write_text(CASE.read_text())
    (tmp_path / "lib").mkdir()
    cell = {"source": "surrogate", "index_limit": 16, "max_capacitance": 140e-15,
            "capacitance": {"A": [1.8e-15, 1.6e-15, 2e-15]},
            "slews": [5e-12, 1.5e-9], "loads": [0.5e-15, 140e-15], "rounds": 1, "worst_middle": 0.5,
            "worst_middle_at": [1e-10, 1e-14, "cell_fall"]}
    unpowered = dict(cell, internal_power_left_out="its internal energy misses by 1.03 times")
    (tmp_path / "lib" / "umfit__tt_025C_1v80.json").write_text(json.dumps({"inv_1": cell, "nand2_1": unpowered,
                                                                           "left out": {}}))
    page = tmp_path / "results.rst"
    configuration = tmp_path / "umfit.toml"
    configuration.write_text('[[corner]]\nname = "tt_025C_1v80"\n')

    assert cli.main(["results", "--report", str(report), "--out", str(tmp_path / "lib"), "--config",
                     str(configuration), "--plots", str(tmp_path / "plots"), "--write", str(page)]) == 0
    assert (tmp_path / "plots" / "kit_error_nand2_1.png").is_file()
    text = page.read_text()
    assert "   * - sky130_fd_sc_hd__nand2_1\n     - 4\n     - 12.50\n     - +1.00 / -20.00 / +50.00 / -5.00" in text
    assert str(tmp_path / "models" / "reference.tt_025C_1v80.csv") in text
    assert "   * - tt_025C_1v80\n     - 2\n     - inv_1 delay/A-Y/fall" in text
    assert ("Arcs written without internal_power in tt_025C_1v80:\n\n"
            "* nand2_1: its internal energy misses by 1.03 times\n") in text
    assert "* inv_1:" not in text


@pytest.mark.parametrize("sources, text", [(["surrogate", "surrogate"], "written from the timing surrogate"),
                                           (["direct", "direct"], "direct ngspice runs")])
def test_page_names_the_source_of_the_tables(sources, text):
    summary = {name: {"source": source, "index_limit": 16} for name, source in zip(["inv_1", "nand2_1"], sources)}
    summary["left out"] = {}
    assert text in report.source_text(summary)


@pytest.mark.parametrize("order", [("direct", "surrogate"), ("surrogate", "direct")])
def test_page_refuses_mixed_sources_in_either_order(order):
    summary = {name: {"source": source, "index_limit": 16} for name, source in zip(["inv_1", "nand2_1"], order)}
    with pytest.raises(ReportError, match="mixes"):
        report.source_text(summary)


def test_page_refuses_mixed_index_limits():
    summary = {"inv_1": {"source": "direct", "index_limit": 14}, "nand2_1": {"source": "direct", "index_limit": 16}}
    with pytest.raises(ReportError, match="mixes"):
        report.refinement_cap(summary)


# doc/chains.rst from the tables of umfit chain

FREQUENCY_HEADER = ("cell,worst_stage,worst_input,worst_share,chain_rise_error_pct,chain_fall_error_pct,predicted_ghz,"
                    "ring_ghz,frequency_error_pct,sdf")
STAGE_HEADER = "stage,input,report_dcalc_ps,ngspice_ps,error_ps,error_pct,share"


def stage_lines(count=11):
    rows = [f"s{index},{edge},31.500,30.742,+0.758,+2.46,0.379" for index in range(1, count + 1)
            for edge in ("fall", "rise")]
    return [STAGE_HEADER, *rows]


def write_chains(folder, corner, rows, stages=None):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "frequency.csv").write_text("\n".join([FREQUENCY_HEADER, *rows]) + "\n")
    for row in rows:
        cell = row.split(",")[0]
        (folder / corner / cell).mkdir()
        (folder / corner / cell / "stages.csv").write_text("\n".join(stages or stage_lines()) + "\n")


def chain_row(cell, share="0.741", predicted="1.7550", ring="1.7154"):
    return f"{cell},s10,fall,{share},-1.55,-2.47,{predicted},{ring},+2.31,clean"


def test_chains_tables_of_two_corners(tmp_path):
    write_chains(tmp_path, "tt_025C_1v80", [chain_row("inv_1"), chain_row("nand2_1", "0.633", "1.3214", "1.2836")])
    write_chains(tmp_path, "ss_125C_1v80", [chain_row("inv_1", "0.975"), chain_row("nand2_1", predicted="1.0645")])
    text = report.chains_tables(tmp_path, ["tt_025C_1v80", "ss_125C_1v80"], "``umfit run`` at commit abc1234")
    assert "tt_025C_1v80\n~~~~~~~~~~~~\n" in text and "ss_125C_1v80\n~~~~~~~~~~~~\n" in text
    assert "The tables below come from ``umfit run`` at commit abc1234." in text
    assert "   * - corner\n     - inv_1\n     - nand2_1\n" in text
    assert "   * - ss_125C_1v80\n     - 0.98\n     - 0.74\n" in text
    assert ("   * - nand2_1\n     - s10 fall\n     - 0.63\n     - -1.55\n     - -2.47\n     - 1.3214\n"
            "     - 1.2836") in text
    assert "1.0645" in text
    assert "   * - stage\n     - inv_1 rise\n     - inv_1 fall\n     - nand2_1 rise\n     - nand2_1 fall\n" in text
    assert "   * - s11\n     - 0.38\n     - 0.38\n     - 0.38\n     - 0.38\n" in text
    assert "No stage missed its bound, so none was decomposed." in text
    assert text.index("tt_025C_1v80\n~~~") < text.index("   * - s11") < text.index("ss_125C_1v80\n~~~")


def test_chains_tables_without_stages(tmp_path):
    write_chains(tmp_path, "tt_025C_1v80", [chain_row("inv_1")])
    text = report.chains_tables(tmp_path, ["tt_025C_1v80"], "a test", stages=False)
    assert "inv_1 rise" not in text and "   * - s11" not in text


DECOMPOSITION_HEADER = ("stage,input,report_dcalc_ps,ngspice_ps,table_slew_ps,chain_slew_ps,load_ff,arc_at_table_slew_ps,"
                        "arc_at_chain_slew_ps,arc_with_chain_edges_ps,table_ps,input_slew_ps,input_shape_ps,receiver_ps")


def test_missed_stage_is_given_with_its_decomposition(tmp_path):
    write_chains(tmp_path, "sf_n40C_1v80", [chain_row("inv_1", "1.390"), chain_row("nand2_1")])
    (tmp_path / "sf_n40C_1v80" / "inv_1" / "decomposition.csv").write_text(
        f"{DECOMPOSITION_HEADER}\ns1,fall,41.900,39.120,12.500,12.600,1.8380,41.560,42.030,39.510,+0.340,-0.470,"
        "+2.520,+0.390\n")
    text = report.chains_tables(tmp_path, ["sf_n40C_1v80"], "a test")
    assert ("   * - sf_n40C_1v80\n     - inv_1\n     - s1\n     - fall\n     - 41.900\n     - 39.120\n     - +0.340\n"
            "     - -0.470\n     - +2.520\n     - +0.390\n") in text


def test_missed_stage_without_its_decomposition_fails(tmp_path):
    write_chains(tmp_path, "sf_n40C_1v80", [chain_row("inv_1", "1.390")])
    with pytest.raises(ReportError, match="misses at sf_n40C_1v80 and has no decomposition"):
        report.chains_tables(tmp_path, ["sf_n40C_1v80"], "a test")


def test_failed_chain_is_printed_with_its_problems(tmp_path):
    write_chains(tmp_path, "tt_025C_1v80", [chain_row("inv_1")])
    with open(tmp_path / "tt_025C_1v80" / "frequency.csv", "a") as handle:
        handle.write("nor2_2,,,,,,,,,nor2_2 ring: the ring does not oscillate rail to rail\n")
    text = report.chains_tables(tmp_path, ["tt_025C_1v80"], "a test")
    assert "   * - nor2_2\n     - failed\n" in text
    assert "     - nor2_2 ring: the ring does not oscillate rail to rail\n" in text
    assert "   * - tt_025C_1v80\n     - 0.74\n     - failed\n" in text


def garble_header(folder):
    path = folder / "tt_025C_1v80" / "frequency.csv"
    path.write_text(path.read_text().replace("worst_share", "worst"))


def garble_share(folder):
    path = folder / "tt_025C_1v80" / "frequency.csv"
    path.write_text(path.read_text().replace("0.741", "O.741"))


@pytest.mark.parametrize("spoil, name", [
    (lambda folder: (folder / "tt_025C_1v80" / "frequency.csv").unlink(), "frequency.csv"),
    (garble_header, "frequency.csv"),
    (garble_share, "frequency.csv"),
    (lambda folder: (folder / "tt_025C_1v80" / "inv_1" / "stages.csv").write_text(
        "\n".join(stage_lines()[:-1]) + "\n"), "stages.csv"),
    (lambda folder: (folder / "tt_025C_1v80" / "inv_1" / "decomposition.csv").write_text(
        f"{DECOMPOSITION_HEADER}\ns1,fall,41.900,39.120,12.500,12.600,1.8380,41.560,42.030,39.510,+0.340,-0.470,"
        "+2.520\n"), "decomposition.csv"),
    (lambda folder: (folder / "tt_025C_1v80" / "inv_1" / "decomposition.csv").write_text(
        f"{DECOMPOSITION_HEADER}\ns12,fall,41.900,39.120,12.500,12.600,1.8380,41.560,42.030,39.510,+0.340,-0.470,"
        "+2.520,+0.390\n"), "decomposition.csv"),
])
def test_unreadable_chain_table_fails_naming_it(tmp_path, spoil, name):
    write_chains(tmp_path, "tt_025C_1v80", [chain_row("inv_1")])
    spoil(tmp_path)
    with pytest.raises(ReportError, match=name):
        report.chains_tables(tmp_path, ["tt_025C_1v80"], "a test")
