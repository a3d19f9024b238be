import json
from dataclasses import dataclass
from pathlib import Path

REPORT = Path("build/signoff/umfit/report.json")
ARC_PERCENT = 5.0
ARC_PICOSECONDS = 2.0
REFERENCE_PLAIN_PCT = 25.0


class ReportError(ValueError):
    pass


def list_table(header, rows, intro=()):
    """reStructuredText list-table lines."""
    lines = [*intro, ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    return lines + [""]


@dataclass
class ArcError:
    cell: str
    item: str
    table_ps: float
    ngspice_ps: float

    @property
    def error_ps(self):
        return abs(self.table_ps - self.ngspice_ps)

    @property
    def error_pct(self):
        return 100 * self.error_ps / abs(self.ngspice_ps) if self.ngspice_ps else float("inf")

    @property
    def share_of_bound(self):
        """Error over the larger of 5% and 2 ps, so 1.0 sits exactly on the bound."""
        return self.error_ps / max(ARC_PERCENT / 100 * abs(self.ngspice_ps), ARC_PICOSECONDS)


def load_report(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no signoff report; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks section")
    return report


def kit_median(report, corner):
    name = f"kit_median_error_{corner}_plain_pct"
    value = report.get("figures", {}).get(name)
    if not isinstance(value, (int, float)):
        raise ReportError(f"report has no figure {name}")
    return name, float(value)


def arc_errors(report):
    """Every delay and slew item that signoff re-simulated, with its worst ngspice value."""
    arcs = report["checks"].get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError("report has no arcs check")
    errors = []
    for item in arcs["items"]:
        if "table_ps" not in item:
            continue
        name = item.get("name", "")
        simulated = item.get("ngspice_ps")
        if isinstance(simulated, (int, float)):
            simulated = [simulated]
        if "/" not in name or not isinstance(simulated, list) or not simulated:
            raise ReportError(f"arcs item {name!r} cannot be read")
        try:
            candidates = [ArcError(name.split("/")[0], name, float(item["table_ps"]), float(value))
                          for value in simulated]
        except (TypeError, ValueError) as error:
            raise ReportError(f"arcs item {name!r} holds a value that is not a number") from error
        errors.append(max(candidates, key=lambda arc: arc.share_of_bound))
    return errors


def worst_by_cell(errors, cells):
    worst = {}
    for arc in errors:
        if arc.cell not in worst or arc.share_of_bound > worst[arc.cell].share_of_bound:
            worst[arc.cell] = arc
    missing = [cell for cell in cells if cell not in worst]
    if missing:
        raise ReportError(f"report has no re-simulated arc of {', '.join(missing)}")
    return {cell: worst[cell] for cell in cells}
