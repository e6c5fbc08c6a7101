import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))
import flow  # noqa: E402
import logic  # noqa: E402
import ready_counts  # noqa: E402


# Ready counts

def test_settling_of_a_first_order_step():
    # 1 - 0.9^n enters 0.1% of its final value at n = ceil(ln(1e-3) / ln(0.9)) = 66
    output = [1 - 0.9 ** n for n in range(1, 400)]
    assert ready_counts.settling_periods(output) == 66


def test_settling_takes_the_last_excursion():
    output = [1.0] * 50 + [1.01] + [1.0] * 50
    assert ready_counts.settling_periods(output) == 52


def test_settling_of_a_falling_step():
    output = [-1 + 0.9 ** n for n in range(1, 400)]
    assert ready_counts.settling_periods(output) == 66


def test_unsettled_or_empty_response_fails():
    with pytest.raises(ValueError):
        ready_counts.settling_periods([1 - 0.999 ** n for n in range(1, 400)])
    with pytest.raises(ValueError):
        ready_counts.settling_periods([0.0] * 10)
    with pytest.raises(ValueError):
        ready_counts.settling_periods([])


def test_model_settles_near_the_transistors():
    for name, settle in ready_counts.model_settling().items():
        if name in ready_counts.CROSSINGS_US:
            crossings = ready_counts.CROSSINGS_US[name]
            assert min(crossings) * 0.97 < 1e6 * settle < max(crossings) * 1.03


def test_model_settles_ten_times_slower_in_the_100hz_range():
    settling = ready_counts.model_settling()
    assert settling["100 Hz"] == pytest.approx(10 * settling["1 kHz"], rel=0.02)


def fast_range():
    return ready_counts.ranges()["1 kHz"]


def slow_range():
    return ready_counts.ranges()["100 Hz"]


def test_readings_of_a_fast_range_follow_each_period():
    setting = fast_range()
    assert setting.ready_reading(100) == pytest.approx(100 / 64e3 + 7.3e-6)
    assert setting.ready_reading(101) - setting.ready_reading(100) == pytest.approx(1 / 64e3)


def test_readings_of_the_100hz_range_come_once_a_filter_period():
    setting = slow_range()
    # readings at 77.6 us and every 156.25 us after it, so counts 1085 to 1094 share one
    first = setting.ready_reading(1085)
    assert first == pytest.approx(7.3e-6 + 4.5 / 64e3 + 109 * 10 / 64e3)
    assert setting.ready_reading(1094) == pytest.approx(first)
    assert setting.ready_reading(1095) == pytest.approx(first + 10 / 64e3)
    assert setting.ready_reading(1084) == pytest.approx(first - 10 / 64e3)


def test_count_centres_its_crossings():
    # crossings of 1600 and 1700 us: middle 1650 us, ready wanted 500 us later
    setting = fast_range()
    count = ready_counts.centred_count([1.6e-3, 1.7e-3], setting, window=1e-3)
    low, high = ready_counts.margins_us(count, [1.7e-3, 1.6e-3], setting)
    assert low == pytest.approx(450.0, abs=8) and high == pytest.approx(550.0, abs=8)
    assert ready_counts.centred_count([1.7e-3, 1.6e-3], setting, window=1e-3) == count


def test_100hz_count_centres_its_crossings_on_its_readings():
    setting = slow_range()
    count = ready_counts.centred_count([16.4e-3, 16.6e-3], setting, window=1e-3)
    low, high = ready_counts.margins_us(count, [16.6e-3, 16.4e-3], setting)
    assert (low + high) / 2 == pytest.approx(500.0, abs=78.2)
    assert count % 10 == 4


def test_count_follows_the_window():
    setting = fast_range()
    base = ready_counts.centred_count([1.6e-3], setting, window=1e-3)
    assert ready_counts.centred_count([1.6e-3], setting, window=2e-3) == base + 32


def test_count_without_crossings_fails():
    with pytest.raises(ValueError):
        ready_counts.centred_count([], fast_range())


def test_model_settling_takes_the_slowest_corner(monkeypatch):
    caps = fast_range().caps
    slow, fast = (2.0, 2.0), (0.5, 0.5)
    expected = ready_counts.settling_periods(ready_counts.step_response(caps, *slow))
    assert expected > ready_counts.settling_periods(ready_counts.step_response(caps, *fast))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        monkeypatch.setattr(ready_counts, "CORNERS", corners)
        assert ready_counts.model_settling()["1 kHz"] == pytest.approx(expected / 64e3)


def test_committed_counts_leave_every_margin_inside_the_window():
    settings = ready_counts.ranges()
    for name, count in ready_counts.counts().items():
        crossings = [1e-6 * value for value in ready_counts.CROSSINGS_US[name]]
        margins = ready_counts.margins_us(count, crossings, settings[name])
        assert 0 < min(margins) and max(margins) < 1000


def test_rtl_holds_the_counts():
    text = (ROOT / "rtl" / "kolvi_ctrl.sv").read_text()
    counts = ready_counts.counts()
    assert re.search(r"COUNT_1KHZ = %d;" % counts["1 kHz"], text)
    assert re.search(r"COUNT_250HZ = %d;" % counts["250 Hz"], text)
    reference = (ROOT / "tests" / "logic" / "kolvi_ctrl_model.sv").read_text()
    assert re.search(r"COUNT_1KHZ = %d," % counts["1 kHz"], reference)
    assert re.search(r"COUNT_250HZ = %d\b" % counts["250 Hz"], reference)
    if "100 Hz" in counts:
        assert re.search(r"COUNT_100HZ = %d;" % counts["100 Hz"], text)
        assert re.search(r"COUNT_100HZ = %d\b" % counts["100 Hz"], reference)


def test_rtl_and_reference_share_one_100hz_count():
    rtl = re.findall(r"\bCOUNT_100HZ = (\d+);", (ROOT / "rtl" / "kolvi_ctrl.sv").read_text())
    reference = re.findall(r"\bCOUNT_100HZ = (\d+)\b",
                           (ROOT / "tests" / "logic" / "kolvi_ctrl_model.sv").read_text())
    assert len(rtl) == 1 and len(reference) == 1
    assert rtl == reference
    assert int(rtl[0]) < 2 ** 11


# Logic bench

def test_logic_figure_is_read():
    assert logic.read_figure("x\nfailures = 3\n", "failures") == 3
    assert logic.read_figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("log", ["", "failures = \n", "failures = x\n", "failures = -1\n",
                                 "failures = 0\nfailures = 0\n", "unknown_outputs = 0\n"])
def test_missing_or_garbled_logic_figure_fails(log):
    with pytest.raises(logic.BenchError):
        logic.read_figure(log, "failures")


def test_logic_bench_fails_without_its_rtl(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.bench(tmp_path, rtl=[tmp_path / "missing.sv"])


def test_logic_bench_runs_in_a_relative_folder(tmp_path, monkeypatch):
    (tmp_path / "tiny_tb.sv").write_text(
        'module tiny_tb; initial begin $display("failures = 2"); $finish; end endmodule\n')
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path)
    runs = [("tiny_tb", [Path("tiny_tb.sv")], "failures")]
    assert logic.bench(Path("run"), rtl=[], runs=runs) == {"failures": 2}


def test_logic_bench_fails_without_the_flow_netlist_or_the_kit(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.netlist_sources(tmp_path / "6_final.v")
    (tmp_path / "6_final.v").write_text("module kolvi_ctrl; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.netlist_sources(tmp_path / "6_final.v", pdk_root="")
    with pytest.raises(logic.BenchError):
        logic.netlist_sources(tmp_path / "6_final.v", pdk_root=str(tmp_path / "nokit"))


# Flow bench

STA_LOG = """\
Startpoint: a
slack (MET)
setup_slack 15618.780273
hold_slack -0.012500
"""


def test_slacks_are_read_with_their_sign():
    assert flow.read_slacks(STA_LOG) == (15618.780273, -0.0125)


@pytest.mark.parametrize("log", [STA_LOG.replace("hold_slack -0.012500\n", ""),
                                 STA_LOG.replace("-0.012500", "INF?"),
                                 STA_LOG + "Error: read_spef failed\n",
                                 STA_LOG + "setup_slack 1.0\n"])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(flow.BenchError):
        flow.read_slacks(log)


def test_antennas_are_read():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.read_antennas(log) == 3
    with pytest.raises(flow.BenchError):
        flow.read_antennas("[INFO ANT-0001] Found 5 pin violations.\n")


def test_route_drc_markers_are_counted(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert flow.read_route_drc(report) == 0
    marker = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    report.write_text(marker * 2)
    assert flow.read_route_drc(report) == 2
    report.write_text("garbage\n")
    with pytest.raises(flow.BenchError):
        flow.read_route_drc(report)
    with pytest.raises(OSError):
        flow.read_route_drc(tmp_path / "missing.rpt")


def test_flow_results_of_other_sources_are_refused(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.check_sources(tmp_path)
    for name in flow.SOURCES:
        copy = tmp_path / "source" / name
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_bytes((ROOT / name).read_bytes())
    flow.check_sources(tmp_path)
    (tmp_path / "source" / flow.SOURCES[0]).write_text("module kolvi_ctrl; endmodule\n")
    with pytest.raises(flow.BenchError):
        flow.check_sources(tmp_path)


def test_flow_bench_fails_without_results(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.bench(tmp_path / "nothing", tmp_path, "/nonexistent")
