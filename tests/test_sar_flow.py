# ---------------------------------------------------------------------------
# test_sar_flow.py  -  Known answers for the flow's slack, route and energy
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sar_flow"
sys.path.insert(0, str(ROOT / "benches"))
import sar_flow  # noqa: E402

# Value change dumps of one operation, written out here so that no dump file
# is kept in the tree
DUMPS = {
    "dump_ps.vcd": """$date
	one operation
$end
$timescale
	1ps
$end
$scope module power_tb $end
$var reg 1 0 clk $end
$var reg 1 1 window $end
$upscope $end
$enddefinitions $end
#124500
$dumpvars
00
11
$end
#125000
10
#130000
00
#135000
10
#224500
01
""",
    "dump_10ps.vcd": """$timescale 10ps $end
$scope module power_tb $end
$var reg 1 0 clk $end
$upscope $end
$enddefinitions $end
#2000
00
#2500
10
#7000
00
""",
    "dump_empty.vcd": """$timescale
	1ps
$end
$scope module power_tb $end
$var reg 1 0 clk $end
$upscope $end
$enddefinitions $end
#124500
$dumpvars
00
$end
""",
}


def case(name):
    if name in DUMPS:
        return DUMPS[name]
    return (CASES / name).read_text()


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def test_corner_slacks_known_answer():
    assert sar_flow.corner_slacks(case("timing_slow.rpt"), "slow") == (0.277, 0.273)
    assert sar_flow.corner_slacks(case("timing_fast.rpt"), "fast") == (1.836, 0.156)


def test_negative_slack_keeps_its_sign():
    setup, hold = sar_flow.corner_slacks(case("timing_violated.rpt"), "slow")
    assert setup == -0.603
    assert hold == 0.079


@pytest.mark.parametrize("first, second", [("timing_slow.rpt", "timing_fast.rpt"),
                                           ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_of_both_corners(first, second):
    reports = {"slow": case(first), "fast": case(second)}
    assert sar_flow.worst_slacks(reports) == (0.277, 0.156)


@pytest.mark.parametrize("slow, fast", [("timing_violated.rpt", "timing_fast.rpt"),
                                        ("timing_fast.rpt", "timing_violated.rpt")])
def test_violation_at_either_corner(slow, fast):
    reports = {"slow": case(slow), "fast": case(fast)}
    assert sar_flow.worst_slacks(reports) == (-0.603, 0.079)


def test_missing_corner_fails():
    with pytest.raises(sar_flow.ReportError, match="corner fast"):
        sar_flow.worst_slacks({"slow": case("timing_slow.rpt")})


def test_report_without_hold_fails():
    text = case("timing_slow.rpt")
    with pytest.raises(sar_flow.ReportError, match="no hold"):
        sar_flow.corner_slacks(text[:text.index("min_delay/hold")], "slow")


def test_empty_report_fails():
    with pytest.raises(sar_flow.ReportError, match="no setup"):
        sar_flow.corner_slacks("", "slow")


@pytest.mark.parametrize("old, new", [
    ("0.277 (MET)", "0.277 (VIOLATED)"),
    ("10.133    0.277", "10.133   -0.277"),
    ("0.273 (MET)", "0.273"),
    ("min_delay/hold group clk", "min_delay/hold group clk extra"),
    ("wsel_q[15]$_DFF_PN0_/D", "No paths found.\nwsel_q[15]$_DFF_PN0_/D"),
])
def test_garbled_line_fails(old, new):
    with pytest.raises(sar_flow.ReportError):
        sar_flow.corner_slacks(garble(case("timing_slow.rpt"), old, new), "slow")


def test_swapped_columns_fail():
    text = garble(case("timing_slow.rpt"), "10.410   10.133", "10.133   10.410")
    with pytest.raises(sar_flow.ReportError, match="does not add up"):
        sar_flow.corner_slacks(text, "slow")


# ---------------------------------------------------------------------------
# Route
# ---------------------------------------------------------------------------

def test_route_known_answers():
    assert sar_flow.route_violations(case("route_metrics.json")) == 0
    assert sar_flow.route_violations(case("route_metrics_violations.json")) == 3


@pytest.mark.parametrize("text", [
    "{}",
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": 0',
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(sar_flow.ReportError):
        sar_flow.route_violations(text)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def test_power_known_answer():
    assert sar_flow.total_power(case("power_typical.rpt")) == pytest.approx(6.67e-4, rel=1e-6)


@pytest.mark.parametrize("name, seconds", [("dump_ps.vcd", 100e-9), ("dump_10ps.vcd", 50e-9)])
def test_dump_span_known_answer(name, seconds):
    assert sar_flow.dump_seconds(case(name)) == pytest.approx(seconds, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("Total                  4.99e-04", "Total                  4.99e-03"),
    ("6.67e-04 100.0%", "6.67e-04"),
    ("Total ", "Sum "),
])
def test_garbled_power_report_fails(old, new):
    with pytest.raises(sar_flow.ReportError):
        sar_flow.total_power(garble(case("power_typical.rpt"), old, new))


def test_dump_without_span_fails():
    with pytest.raises(sar_flow.ReportError, match="spans no time"):
        sar_flow.dump_seconds(case("dump_empty.vcd"))
    with pytest.raises(sar_flow.ReportError, match="timescale"):
        sar_flow.dump_seconds(garble(case("dump_ps.vcd"), "1ps", "1 parsec"))


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def flow_tree(work):
    reports = work / "reports" / sar_flow.RUN_PATH
    logs = work / "logs" / sar_flow.RUN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "timing_slow.rpt", reports / "6_timing_slow.rpt")
    shutil.copy(CASES / "timing_fast.rpt", reports / "6_timing_fast.rpt")
    shutil.copy(CASES / "power_typical.rpt", reports / "6_power_typical.rpt")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    (work / "power_tb.vcd").write_text(DUMPS["dump_ps.vcd"])
    return reports


def test_figures_of_a_flow_tree(tmp_path):
    flow_tree(tmp_path)
    values = sar_flow.figures(tmp_path)
    assert values["setup_slack_ns"] == 0.277
    assert values["hold_slack_ns"] == 0.156
    assert values["route_violations"] == 0
    assert values["logic_energy_pj"] == pytest.approx(66.7, rel=1e-6)


@pytest.mark.parametrize("name", ["6_timing_fast.rpt", "6_power_typical.rpt"])
def test_missing_report_fails(tmp_path, name):
    (flow_tree(tmp_path) / name).unlink()
    with pytest.raises(sar_flow.ReportError, match="cannot read"):
        sar_flow.figures(tmp_path)


def test_stopped_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_flow.main(["--script", shutil.which("false"), "--work", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_flow.main(["--script", shutil.which("true"), "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.277", "hold_slack_ns = 0.156",
        "route_violations = 0", "logic_energy_pj = 66.7"]


def test_missing_report_after_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_flow.main(["--script", shutil.which("true"), "--work", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
