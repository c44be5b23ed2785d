import shutil
import subprocess
import sys

import pytest

from flow import flow

DERATE = """timing derate
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
end timing derate
"""

SLOW = """corner slow
clock clk_ser period 640.000000
""" + DERATE + """worst slack max 12.34
worst slack min 31.50
Startpoint: tx_data.word[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk_ser)
"""

FAST = """corner fast
clock clk_ser period 640.000000
""" + DERATE + """worst slack max 240.10
worst slack min -4.25
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 57.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Lef58EolKeepOut
	srcs: net:net604 net:_1576_
	bbox = (8.0330, 27.6120) - (8.0590, 27.6300) on Layer M2
violation type: Short
	srcs: net:_0321_ net:net621
	bbox = (24.5030, 10.6380) - (24.5290, 10.6560) on Layer M2
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.0000e-04 2.0000e-05 1.0000e-07 1.2010e-04  60.0%
Combinational          3.0000e-05 5.0000e-05 1.0000e-07 8.0100e-05  40.0%
----------------------------------------------------------------
Total                  1.3000e-04 7.0000e-05 2.0000e-07 2.0020e-04 100.0%
                          65.0%      35.0%       0.1%
"""

ANNOTATION = """vcd          1200
unannotated    10
"""


def timing(text, corner):
    return flow.parse_timing(text, corner)


def test_timing_report_gives_its_figures():
    result = timing(SLOW, "slow")
    assert result["period_ps"] == 640.0
    assert (result["early"], result["late"]) == (0.95, 1.05)
    assert (result["setup_ps"], result["hold_ps"]) == (12.34, 31.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_taken_for_setup_and_hold_separately(order):
    corners = [timing(SLOW, "slow"), timing(FAST, "fast")][::order]
    figures = flow.combine(corners)
    assert figures["setup_slack_ps"] == 12.34
    assert figures["hold_slack_ps"] == -4.25
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["ser_period_ps"] == 640.0


def test_derate_of_five_percent_reads_five():
    assert flow.parse_derate(DERATE, "slow") == (0.95, 1.05)
    assert flow.combine([timing(SLOW, "slow")])["derate_pct"] == 5


def test_derate_reads_the_same_with_late_first():
    late_first = SLOW.replace("-early 0.9500\nset_timing_derate -late 1.0500",
                              "-late 1.0500\nset_timing_derate -early 0.9500")
    assert late_first != SLOW
    assert flow.parse_derate(late_first, "slow") == (0.95, 1.05)
    assert flow.combine([timing(late_first, "slow")])["derate_pct"] == 5


def test_swapped_derate_reads_negative():
    swapped = SLOW.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow.combine([timing(swapped, "slow")])["derate_pct"] == pytest.approx(-5.0)


def test_unequal_early_and_late_derates_fail():
    uneven = SLOW.replace("-early 0.9500", "-early 0.9700")
    with pytest.raises(flow.FlowError, match="differ"):
        flow.combine([timing(uneven, "slow")])


@pytest.mark.parametrize("broken", [
    SLOW.replace("set_timing_derate -late 1.0500\n", ""),
    SLOW.replace("set_timing_derate -early 0.9500\n", ""),
    SLOW.replace("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", ""),
    SLOW.replace("end timing derate\n", ""),
    SLOW.replace("timing derate\nset", "set"),
    SLOW.replace("-late 1.0500", "-cell_delay -late 1.0500"),
    SLOW.replace("-late 1.0500", "-late -data 1.0500"),
    SLOW.replace("-late 1.0500", "-late 1.0500 [get_cells {u1}]"),
    SLOW.replace("-late 1.0500\n", "-late 1.0500\nset_timing_derate -late 1.1000\n"),
    SLOW.replace("-late 1.0500", "-late INF"),
    SLOW + DERATE,
])
def test_missing_or_garbled_derate_fails(broken):
    with pytest.raises(flow.FlowError, match="derate"):
        timing(broken, "slow")


def test_constraints_report_gives_period_and_derate():
    report = SLOW.split("worst slack")[0]
    assert flow.shared([flow.parse_constraints(report, "slow")]) == {"derate_pct": 5, "ser_period_ps": 640.0}
    with pytest.raises(flow.FlowError):
        flow.parse_constraints(report.replace(DERATE, ""), "slow")


def test_corners_with_different_periods_fail():
    other = FAST.replace("period 640.000000", "period 1280.000000")
    with pytest.raises(flow.FlowError, match="period"):
        flow.combine([timing(SLOW, "slow"), timing(other, "fast")])


@pytest.mark.parametrize("broken", [
    SLOW.replace("worst slack min 31.50\n", ""),
    SLOW.replace("worst slack max 12.34", "worst slack max INF"),
    SLOW.replace("clock clk_ser period 640.000000", "clock clk period 640.000000"),
    SLOW.replace(DERATE, ""),
    SLOW + "worst slack max -3.00\n",
    SLOW.replace("corner slow", "corner fast"),
    "",
])
def test_missing_or_garbled_timing_report_fails(broken):
    with pytest.raises(flow.FlowError):
        timing(broken, "slow")


SER_SLOW = """ser_d latest 279.059937 ser_d[7]
ser_d earliest 198.440826 ser_d[6]
Net clk_ser
 Pin capacitance: 1.528-2.176
 Wire capacitance: 2.304-2.304
 Total capacitance: 3.832-4.480
 Number of drivers: 1
"""

SER_FAST = """ser_d latest 142.212494 ser_d[7]
ser_d earliest 106.459038 ser_d[6]
Net clk_ser
 Pin capacitance: 2.598-1.932
 Wire capacitance: 2.304
"""


def test_ser_d_arrivals_and_clock_load():
    assert flow.parse_ser_d(SLOW + SER_SLOW, "slow", "latest") == (279.059937, "ser_d[7]")
    assert flow.parse_ser_d(SER_FAST, "fast", "earliest") == (106.459038, "ser_d[6]")
    assert flow.parse_clock_load(SER_SLOW, "slow") == {"pin": 2.176, "wire": 2.304}
    assert flow.parse_clock_load(SER_FAST, "fast") == {"pin": 2.598, "wire": 2.304}


def test_handoff_takes_the_latest_at_slow_and_the_earliest_at_fast():
    figures = flow.handoff({"slow": SER_SLOW, "fast": SER_FAST})
    assert figures["ser_d_latest_ps"] == 279.059937
    assert figures["ser_d_earliest_ps"] == 106.459038
    assert (figures["clk_ser_pin_ff"], figures["clk_ser_wire_ff"]) == (2.176, 2.304)
    assert set(figures) == {"ser_d_latest_ps", "ser_d_earliest_ps", "clk_ser_pin_ff", "clk_ser_wire_ff"}


@pytest.mark.parametrize("broken", [
    SER_SLOW.replace("ser_d latest 279.059937 ser_d[7]\n", ""),
    SER_SLOW + "ser_d latest 280.0 ser_d[1]\n",
    SER_SLOW.replace("279.059937", "INF"),
    SER_SLOW.replace(" Wire capacitance: 2.304-2.304\n", ""),
    SER_SLOW.replace("Pin capacitance: 1.528-2.176", "Pin capacitance: 0.000"),
    "",
])
def test_missing_or_garbled_ser_d_report_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.handoff({"slow": broken, "fast": SER_FAST})


def test_check_setup_warnings_fail():
    flow.parse_checks("\n\n", "slow")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.parse_checks("Warning: There are 16 unconstrained endpoints.\n  ser_d[0]\n", "slow")


def test_route_violations_are_the_final_count():
    assert flow.parse_route(DRC_REPORT, ROUTE_LOG) == 2
    clean = ROUTE_LOG.replace("violations = 2.", "violations = 0.")
    assert flow.parse_route("", clean) == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, "[INFO DRT-0198] Complete detail routing.\n"),
    ("", ROUTE_LOG),
    (DRC_REPORT + DRC_REPORT, ROUTE_LOG),
    (DRC_REPORT, ROUTE_LOG + "Error: Design has unrouted nets.\n"),
])
def test_route_count_without_its_report_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.parse_route(report, log)


def test_power_total_in_microwatts():
    assert flow.parse_power(POWER) == pytest.approx(200.2)


@pytest.mark.parametrize("broken", [
    POWER.replace("(Watts)", ""),
    POWER.replace("Total                  1.3000e-04", "Total                  1.3000e-03"),
    POWER.replace("2.0020e-04 100.0%", "-- 100.0%"),
    POWER.replace("Total ", "Sum "),
    "",
])
def test_missing_or_garbled_power_report_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.parse_power(broken)


def test_activity_annotation_counts_pins():
    assert flow.parse_annotation(ANNOTATION) == (1200, 1210)
    with pytest.raises(flow.FlowError, match="annotated 0 of 1210"):
        flow.parse_annotation("vcd 0\nunannotated 1210\n")
    with pytest.raises(flow.FlowError, match="annotated 1100 of 1210"):
        flow.parse_annotation("vcd 1100\nunannotated 110\n")
    with pytest.raises(flow.FlowError):
        flow.parse_annotation("vcd 10\n")


def test_failed_step_stops_the_run(tmp_path):
    run = flow.Run(tmp_path)
    with pytest.raises(flow.FlowError, match="stopped with code 3"):
        run.command("orfs", [sys.executable, "-c", "print('step log'); raise SystemExit(3)"], tmp_path / "step.log")
    assert "step log" in (tmp_path / "step.log").read_text()


def test_flow_faults_are_marked_and_apply_to_a_copy(tmp_path):
    patches = sorted((flow.ROOT / "tests" / "faults").glob("flow_*.patch"))
    assert patches
    shutil.copytree(flow.FLOW, tmp_path / "flow")
    for patch in patches:
        lines = patch.read_text().splitlines()
        assert lines[0].lower().startswith("deliberate test bug")
        touched = [line.split()[1] for line in lines if line.startswith(("--- ", "+++ "))]
        assert touched and all(path.split("/", 1)[1].startswith("flow/") for path in touched)
        with patch.open() as patch_file:
            result = subprocess.run([shutil.which("patch"), "-p1", "--dry-run"], stdin=patch_file,
                                    cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
