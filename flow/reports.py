"""Figures of the routed sequencer, read from the reports of the flow and of corner.tcl."""
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} found")
    return found[-1]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} reads '{text}', not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what} reads '{text}'")
    return value


# Detailed routing

def route_violations(report_text, log_text):
    """Violations left by the detailed router. Its report lists each one, and its log gives the
    count of the last iteration, and the two must agree."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and listed == 0:
        raise ReportError("the router's DRC report is not empty but lists no violation")
    counted = int(last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text,
                             "violation count in the router's log"))
    if listed != counted:
        raise ReportError(f"the router's report lists {listed} violations but its log counts {counted}")
    return listed


# Antennas

def antenna_violations(text):
    nets = last_match(r"\[INFO ANT-0002\] Found (\d+) net violations", text, "check_antennas net count")
    pins = last_match(r"\[INFO ANT-0001\] Found (\d+) pin violations", text, "check_antennas pin count")
    if (int(nets) == 0) != (int(pins) == 0):
        raise ReportError(f"check_antennas found {nets} nets but {pins} pins in violation")
    return int(nets)


# KLayout DRC

def klayout_violations(lyrdb_paths, exit_text):
    """Markers in the deck's results databases. The deck exits 1 on violations and on a failure
    alike, so a non-zero exit without markers is a failed run."""
    exit_code = int(number(exit_text.strip(), "the deck's exit code"))
    if not lyrdb_paths:
        raise ReportError("the KLayout deck wrote no results database")
    count = 0
    for path in lyrdb_paths:
        try:
            root = ElementTree.parse(path).getroot()
        except (ElementTree.ParseError, OSError) as error:
            raise ReportError(f"{path} can't be read: {error}") from None
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise ReportError(f"{path} is not a KLayout results database")
        count += len(items.findall("item"))
    if exit_code != 0 and count == 0:
        raise ReportError(f"the KLayout deck exited {exit_code} with no marker")
    if exit_code == 0 and count != 0:
        raise ReportError(f"the KLayout deck passed with {count} markers")
    return count


# Timing

def worst_slack(texts, kind):
    """Worst slack over the corners' logs, kind 'max' (setup) or 'min' (hold)."""
    if set(texts) != set(CORNERS):
        raise ReportError(f"slack needs the corners {', '.join(CORNERS)}, got {', '.join(sorted(texts)) or 'none'}")
    slacks = {}
    for corner, text in texts.items():
        value = last_match(rf"^worst slack {kind} (\S+)\s*$", text, f"{kind} slack at the {corner} corner")
        slacks[corner] = number(value, f"{kind} slack at the {corner} corner")
    return min(slacks.values())


def constraint_warnings(text):
    """Lines that check_setup printed between its markers, such as unconstrained endpoints."""
    found = re.search(r"^check_setup:\n(.*?)^constraints checked$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ReportError("check_setup did not finish")
    return [line for line in found.group(1).splitlines() if line.strip()]


def electrical_violations(text):
    """Slew, capacitance and fanout violators listed by report_check_types -violators."""
    if not re.search(r"^checks done$", text, re.MULTILINE):
        raise ReportError("the electrical checks did not finish")
    return len(re.findall(r"\(VIOLATED\)", text))


# Area and power

def design_area(text):
    return number(last_match(r"^Design area (\S+) um\^2", text, "design area"), "design area")


def outline(text, name):
    width, height = last_match(rf"^{name} (\S+) (\S+) um$", text, f"{name} size")
    return number(width, f"{name} width"), number(height, f"{name} height")


def total_power_uw(text):
    total = last_match(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", text, "total power")
    return 1e6 * number(total[3], "total power")


def annotated_pins(text):
    annotated = int(last_match(r"^vcd\s+(\d+)\s*$", text, "activity annotation"))
    unannotated = int(last_match(r"^unannotated\s+(\d+)\s*$", text, "activity annotation"))
    return annotated, unannotated


# Flow figures

def figures(work):
    work = Path(work)
    results = work / "orfs/results/ihp-sg13g2/sequencer/base"
    reports = work / "orfs/reports/ihp-sg13g2/sequencer/base"
    logs = work / "orfs/logs/ihp-sg13g2/sequencer/base"
    sessions = {name: read(work / f"{name}.log") for name in (*CORNERS, "typical")}

    routed = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antennas = antenna_violations(sessions["typical"])
    deck = klayout_violations(sorted((work / "drc").glob("*.lyrdb")), read(work / "drc/exit_code"))
    electrical = sum(electrical_violations(sessions[corner]) for corner in CORNERS)
    for corner in CORNERS:
        warnings = constraint_warnings(sessions[corner])
        if warnings:
            raise ReportError(f"check_setup at the {corner} corner: {warnings[0]}")

    annotated, unannotated = annotated_pins(sessions["typical"])
    if unannotated:
        raise ReportError(f"{unannotated} pins have no activity from the conversion")
    if not (results / "6_final.gds").is_file():
        raise ReportError("the flow wrote no 6_final.gds")

    die = outline(sessions["typical"], "die")
    core = outline(sessions["typical"], "core")
    return {
        "violations": routed + antennas + deck,
        "route_drc_violations": routed,
        "antenna_violations": antennas,
        "klayout_drc_violations": deck,
        "electrical_violations": electrical,
        "setup_slack_ns": worst_slack({corner: sessions[corner] for corner in CORNERS}, "max"),
        "hold_slack_ns": worst_slack({corner: sessions[corner] for corner in CORNERS}, "min"),
        "area_um2": design_area(sessions["typical"]),
        "core_area_um2": core[0] * core[1],
        "die_area_um2": die[0] * die[1],
        "die_width_um": die[0],
        "die_height_um": die[1],
        "power_uw": total_power_uw(sessions["typical"]),
        "power_annotated_pins": annotated,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
