import pytest

from flow import reports
from flow.reports import ReportError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = {final}.
"""

ROUTE_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 41.28, 60.06 ) - ( 41.48, 60.26 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 PIN/VDD
	bbox = ( 12.0, 30.1 ) - ( 12.2, 30.3 ) on Layer Metal3
"""

ANTENNA_LOG = """\
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <top-cell>sequencer</top-cell>
 <categories>
 </categories>
 <items>
{items} </items>
</report-database>
"""

LYRDB_ITEM = """  <item>
   <category>'M2.b'</category>
   <cell>sequencer</cell>
   <values>
    <value>edge-pair: (1,1;2,1)/(1,1.1;2,1.1)</value>
   </values>
  </item>
"""

SLACK_LOG = """\
check_setup:
constraints checked
worst slack max {setup}
worst slack min {hold}
checks done
"""

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           7.593904e-07 1.414560e-08 1.468021e-08 7.882163e-07  55.3%
Clock                1.482088e-07 1.198680e-07 3.225198e-09 2.713020e-07  19.0%
------------------------------------------------------------------------
Total                1.050856e-06 3.176338e-07 5.680133e-08 1.425291e-06 100.0%
                            73.7%        22.3%         4.0%
"""

VIOLATORS = """\
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
clkbuf_0_clk/A                          0.05    0.50   -0.45 (VIOLATED)
_108_/B                                 0.05    0.45   -0.40 (VIOLATED)
checks done
"""


# Detailed routing

def test_clean_route_reads_zero():
    assert reports.route_violations("", ROUTE_LOG.format(final=0)) == 0


def test_route_violations_are_counted_from_the_last_iteration():
    assert reports.route_violations(ROUTE_REPORT, ROUTE_LOG.format(final=2)) == 2


def test_route_report_and_log_that_disagree_fail():
    with pytest.raises(ReportError):
        reports.route_violations(ROUTE_REPORT, ROUTE_LOG.format(final=0))


def test_garbled_route_report_fails():
    with pytest.raises(ReportError):
        reports.route_violations("Short at 41.28 60.06\n", ROUTE_LOG.format(final=0))


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        reports.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


# Antennas

def test_antenna_counts():
    assert reports.antenna_violations(ANTENNA_LOG.format(nets=0, pins=0)) == 0
    assert reports.antenna_violations(ANTENNA_LOG.format(nets=3, pins=5)) == 3


def test_missing_antenna_check_fails():
    with pytest.raises(ReportError):
        reports.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


# KLayout DRC

def lyrdb(tmp_path, markers, name="run.lyrdb"):
    path = tmp_path / name
    path.write_text(LYRDB.format(items=LYRDB_ITEM * markers))
    return path


def test_klayout_markers_are_counted(tmp_path):
    assert reports.klayout_violations([lyrdb(tmp_path, 0)], "0\n") == 0
    paths = [lyrdb(tmp_path, 2, "a.lyrdb"), lyrdb(tmp_path, 1, "b.lyrdb")]
    assert reports.klayout_violations(paths, "1\n") == 3


def test_failed_deck_without_markers_fails(tmp_path):
    with pytest.raises(ReportError):
        reports.klayout_violations([lyrdb(tmp_path, 0)], "1\n")


def test_passed_deck_with_markers_fails(tmp_path):
    with pytest.raises(ReportError):
        reports.klayout_violations([lyrdb(tmp_path, 2)], "0\n")


def test_garbled_or_missing_results_database_fails(tmp_path):
    broken = tmp_path / "broken.lyrdb"
    broken.write_text("<report-database><items><item>")
    with pytest.raises(ReportError):
        reports.klayout_violations([broken], "1\n")
    with pytest.raises(ReportError):
        reports.klayout_violations([], "0\n")
    with pytest.raises(ReportError):
        reports.klayout_violations([lyrdb(tmp_path, 0)], "")


# Timing

def corners(slow, fast):
    return {"slow": SLACK_LOG.format(setup=slow[0], hold=slow[1]),
            "fast": SLACK_LOG.format(setup=fast[0], hold=fast[1])}


def test_setup_and_hold_are_read_from_their_own_lines():
    texts = corners(slow=("2.3280", "0.4100"), fast=("3.9000", "0.2050"))
    assert reports.worst_slack(texts, "max") == pytest.approx(2.328)
    assert reports.worst_slack(texts, "min") == pytest.approx(0.205)


def test_worst_corner_is_picked_in_both_orders():
    first = corners(slow=("1.5000", "0.3000"), fast=("2.5000", "-0.0400"))
    second = corners(slow=("2.5000", "-0.0400"), fast=("1.5000", "0.3000"))
    for texts in (first, second):
        assert reports.worst_slack(texts, "max") == pytest.approx(1.5)
        assert reports.worst_slack(texts, "min") == pytest.approx(-0.04)


def test_missing_corner_fails():
    texts = corners(slow=("2.3280", "0.4100"), fast=("3.9000", "0.2050"))
    del texts["fast"]
    with pytest.raises(ReportError):
        reports.worst_slack(texts, "max")


@pytest.mark.parametrize("value", ["nan", "INF", "2.3x"])
def test_garbled_slack_fails(value):
    with pytest.raises(ReportError):
        reports.worst_slack(corners(slow=(value, "0.4"), fast=("3.9", "0.2")), "max")


def test_slack_log_without_slack_fails():
    with pytest.raises(ReportError):
        reports.worst_slack({"slow": "checks done\n", "fast": SLACK_LOG.format(setup=1, hold=1)}, "min")


def test_constraint_warnings():
    assert reports.constraint_warnings(SLACK_LOG.format(setup=1, hold=1)) == []
    text = "check_setup:\nWarning: There are 51 unconstrained endpoints.\n  dout[0]\nconstraints checked\n"
    assert reports.constraint_warnings(text)[0] == "Warning: There are 51 unconstrained endpoints."
    with pytest.raises(ReportError):
        reports.constraint_warnings("check_setup:\nWarning: There are 51 unconstrained endpoints.\n")


def test_electrical_violators():
    assert reports.electrical_violations("checks done\n") == 0
    assert reports.electrical_violations(VIOLATORS) == 2
    with pytest.raises(ReportError):
        reports.electrical_violations(VIOLATORS.replace("checks done\n", ""))


# Area and power

def test_total_power_in_microwatts():
    assert reports.total_power_uw(POWER) == pytest.approx(1.425291, rel=1e-6)


def test_power_without_total_fails():
    with pytest.raises(ReportError):
        reports.total_power_uw(POWER.replace("Total      ", "Sum      "))


def test_area_and_outline():
    text = "die 150.000 150.000 um\ncore 109.440 105.840 um\nDesign area 3881 um^2 34% utilization.\n"
    assert reports.design_area(text) == 3881
    assert reports.outline(text, "core") == (pytest.approx(109.44), pytest.approx(105.84))
    with pytest.raises(ReportError):
        reports.design_area("Design area unknown\n")


# Whole work folder

def work_folder(tmp_path, setup="2.3280", hold="0.2050"):
    base = "orfs/{}/ihp-sg13g2/sequencer/base"
    for folder in ("results", "reports", "logs", "drc"):
        (tmp_path / base.format(folder)).mkdir(parents=True, exist_ok=True)
    (tmp_path / "drc").mkdir()
    (tmp_path / base.format("results") / "6_final.gds").write_bytes(b"\0")
    (tmp_path / base.format("reports") / "5_route_drc.rpt").write_text("")
    (tmp_path / base.format("logs") / "5_2_route.log").write_text(ROUTE_LOG.format(final=0))
    lyrdb(tmp_path / "drc", 0)
    (tmp_path / "drc/exit_code").write_text("0\n")
    (tmp_path / "slow.log").write_text(SLACK_LOG.format(setup=setup, hold="0.9"))
    (tmp_path / "fast.log").write_text(SLACK_LOG.format(setup="9.0", hold=hold))
    typical = (SLACK_LOG.format(setup="5.0", hold="0.5")
               + "die 150.000 150.000 um\ncore 109.440 105.840 um\n"
               + "Design area 3881 um^2 34% utilization.\n"
               + ANTENNA_LOG.format(nets=0, pins=0)
               + "Annotated 784 pin activities.\nvcd           784\nunannotated     0\n" + POWER)
    (tmp_path / "typical.log").write_text(typical)
    return tmp_path


def test_work_folder_figures(tmp_path):
    values = reports.figures(work_folder(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(2.328)
    assert values["hold_slack_ns"] == pytest.approx(0.205)
    assert values["power_uw"] == pytest.approx(1.425291)
    assert values["core_area_um2"] == pytest.approx(109.44 * 105.84)


def test_work_folder_without_a_corner_fails(tmp_path):
    (work_folder(tmp_path) / "fast.log").unlink()
    assert reports.main(["reports.py", str(tmp_path)]) == 1


def test_unconstrained_corner_fails(tmp_path):
    work = work_folder(tmp_path)
    fast = work / "fast.log"
    fast.write_text(fast.read_text().replace("check_setup:\n", "check_setup:\nWarning: There are 2 unclocked register/latch pins.\n"))
    with pytest.raises(ReportError):
        reports.figures(work)


def test_unannotated_activity_fails(tmp_path):
    work = work_folder(tmp_path)
    typical = work / "typical.log"
    typical.write_text(typical.read_text().replace("unannotated     0", "unannotated    12"))
    with pytest.raises(ReportError):
        reports.figures(work)
