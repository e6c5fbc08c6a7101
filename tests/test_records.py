import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import summarise  # noqa: E402

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27c"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ota_gain"
figure = "ota_ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50
unit = "us"

[[spec]]
name = "startup_mismatch"
figure = "startup.settle_us"
max = 50
unit = "us"
samples = 8

[[spec]]
name = "passband"
figure = "passband.fc_error_db"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "passband_mismatch"
figure = "passband.fc_error_db"
min = -0.5
max = 0.5
unit = "dB"
samples = 4

[[spec]]
name = "output_offset"
figure = "passband.offset_mv"
stretch = true
samples = 4
statistic = "sigma"
unit = "mV"
"""

CROSSINGS = """
include = "signoff/top.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 70
"""

MISMATCH = """
include = "signoff/top.toml"
""" + "".join(f"""
[[spec]]
name = "{name}_samples"
figure = "{figure}"
stretch = true
samples = 30
unit = "{unit}"
""" for name, figure, unit in [("gain", "ota_ac.gain_db", "dB"), ("tail", "ota_ac.tail_v", "V"),
                               ("first", "ota_ac.first_v", "V"), ("offset", "passband.offset_mv", "mV")])


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "records").mkdir()
    (tmp_path / "signoff" / "top.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "top.toml").write_text('include = "signoff/top.limits.toml"\n')
    (tmp_path / "records" / "crossings.toml").write_text(CROSSINGS)
    (tmp_path / "records" / "mismatch.toml").write_text(MISMATCH)
    return tmp_path


def write_stamp(path, changed=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["command make crossings", "commit 0123456789abcdef", "date 2026-01-02", *(f"changed {c}" for c in changed)]
    path.write_text("\n".join(lines) + "\n")


def write_log(path, command, body, exit_status=0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"$ {command}\n{body}\nNot a sign-off. Schematic of kolvi_ota; runs in x/spec\nexit {exit_status}\n")
    return path


def crossing_command(corner, benches="startup ota_ac"):
    return f"signoff sim records/crossings.toml {benches} --corner {corner} --samples 0 -j 3 --out build/c/{corner}"


GOOD = {
    "ss_cold": """ota_ac ss_cold: idd_ua=9.994, tail_v=0.29678, gain_db=90.04
startup ss_cold: settle_us=0.575, ibias_ua=0.813
row ota_gain, met on the schematic: 90.04 dB (at least 60) at ss_cold
row startup, met on the schematic: 0.575 us (at most 50) at ss_cold""",
    "ff_hot": """ota_ac ff_hot: idd_ua=10.003, tail_v=0.37791, gain_db=89.28
startup ff_hot: settle_us=0, ibias_ua=1.3
row ota_gain, met on the schematic: 89.28 dB (at least 60) at ff_hot
row startup, met on the schematic: 0 us (at most 50) at ff_hot""",
}


# configuration

def test_config_follows_includes_and_keeps_its_own_corners(project):
    corners, rows, own = summarise.read_config("records/crossings.toml", project)
    assert list(corners) == ["tt_1v80_27c", "ss_cold", "ff_hot"]
    assert own == ["ss_cold", "ff_hot"]
    assert [row["name"] for row in rows][:2] == ["ota_gain", "startup"]


def test_missing_include_fails(project):
    (project / "signoff" / "top.limits.toml").unlink()
    with pytest.raises(summarise.BadRecord):
        summarise.read_config("records/crossings.toml", project)


def test_limit_text():
    assert summarise.limit_text({"min": 60, "unit": "dB"}) == "at least 60 dB"
    assert summarise.limit_text({"max": 50, "unit": "us"}) == "at most 50 us"
    assert summarise.limit_text({"min": -0.5, "max": 0.5, "unit": "dB"}) == "-0.5 to 0.5 dB"
    assert summarise.limit_text({"stretch": True}) == "no limit"


# logs

def test_log_reads_figures_faults_rows_and_exit(tmp_path):
    body = """ota_ac ff_hot: gain_db=89.28, gbw_hz=8.5674e+05
clkgen ff_hot: ngspice: Error: unknown parameter (x): vsup vdd 0, Simulation interrupted due to error!; see run.log
ota_ac ff_hot mismatch: gain_db=91.055..91.156(sigma 0.0714)
row ota_gain, missed on the schematic: 59.1 dB (at least 60) at ff_hot
row ota_pm, not measured: 1 of 1 runs gave no value: at ff_hot, the post exited with 1"""
    log = summarise.parse_log(write_log(tmp_path / "a.log", crossing_command("ff_hot", "ota_ac clkgen"), body, 1))
    assert log.bench_names == ["ota_ac", "clkgen"]
    assert log.option("--corner") == "ff_hot"
    assert log.bench("ota_ac", "ff_hot").figures == {"gain_db": "89.28", "gbw_hz": "8.5674e+05"}
    assert log.bench("clkgen", "ff_hot").fault.startswith("ngspice: Error")
    assert log.bench("ota_ac", "ff_hot", mismatch=True).figures["gain_db"].startswith("91.055..")
    assert log.rows["ota_gain"].outcome == "missed"
    assert log.rows["ota_pm"].outcome == "void"
    assert log.exit == 1 and not log.errors


def test_log_cut_short_or_garbled_is_an_error(tmp_path):
    path = tmp_path / "a.log"
    path.write_text(f"$ {crossing_command('ff_hot')}\nota_ac ff_hot: gain_db=89.28\n")
    assert any("cut short" in error for error in summarise.parse_log(path).errors)
    path.write_text(f"$ {crossing_command('ff_hot')}\nTraceback (most recent call last):\nexit 1\n")
    assert len(summarise.parse_log(path).errors) == 2


def test_log_without_command_or_file_fails(tmp_path):
    with pytest.raises(summarise.BadRecord):
        summarise.parse_log(tmp_path / "absent.log")
    (tmp_path / "a.log").write_text("ota_ac ff_hot: gain_db=89.28\nexit 0\n")
    with pytest.raises(summarise.BadRecord):
        summarise.parse_log(tmp_path / "a.log")


def test_cut_figure_list_is_a_fault(tmp_path):
    body = "ota_loop ff_hot: pm_a=70, pm_b=71 and 3 more"
    log = summarise.parse_log(write_log(tmp_path / "a.log", crossing_command("ff_hot", "ota_loop"), body))
    line = log.bench("ota_loop", "ff_hot")
    assert line.figures == {"pm_a": "70", "pm_b": "71"} and "left out 3" in line.fault


# crossings

def run_crossings(project, logs):
    write_stamp(project / "build" / "c" / "logs" / "stamp")
    for corner, (body, status) in logs.items():
        write_log(project / "build" / "c" / "logs" / f"{corner}.log", crossing_command(corner), body, status)
    return summarise.crossings_record("records/crossings.toml", project / "build" / "c", project)


def test_crossings_all_met(project):
    corners, rows, stamp, crossings = run_crossings(project, {name: (body, 0) for name, body in GOOD.items()})
    assert [crossing.name for crossing in crossings] == ["ss_cold", "ff_hot"]
    assert all(not crossing.misses and not crossing.failures for crossing in crossings)
    assert crossings[0].cells[("startup", "settle_us")] == "0.575"
    text = summarise.crossings_markdown("records/crossings.toml", corners, rows, stamp, crossings)
    assert "| ota_ac.gain_db | ota_gain: at least 60 dB | 90.04 | 89.28 |" in text
    assert "commit 0123456 (work tree clean)" in text
    assert "None." in text


def test_crossings_record_a_miss_where_it_happened(project):
    missed = GOOD["ff_hot"].replace("settle_us=0,", "settle_us=100,").replace(
        "row startup, met on the schematic: 0 us", "row startup, missed on the schematic: 100 us")
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (GOOD["ss_cold"], 0), "ff_hot": (missed, 1)})
    assert not crossings[0].misses
    assert crossings[1].misses == ["row startup missed: 100 us (at most 50) at ff_hot"]
    assert crossings[1].cells[("startup", "settle_us")] == "100 (missed)"
    assert crossings[0].cells[("startup", "settle_us")] == "0.575"


def test_crossings_void_bench_and_missing_verdict_fail(project):
    void = """ota_ac ff_hot: ngspice: Error: singular matrix; see run.log
startup ff_hot: settle_us=0, ibias_ua=1.3
row ota_gain, not measured: 1 of 1 runs gave no value: at ff_hot, ngspice: Error: singular matrix"""
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (GOOD["ss_cold"], 0), "ff_hot": (void, 1)})
    failures = crossings[1].failures
    assert any(entry.startswith("ota_ac: ngspice") for entry in failures)
    assert any(entry.startswith("row ota_gain not measured") for entry in failures)
    assert any(entry == "row startup: signoff printed no verdict" for entry in failures)
    assert crossings[1].cells[("ota_ac", None)] == "void"


def test_crossings_row_that_signoff_could_not_judge_fails(project):
    unjudged = GOOD["ff_hot"].replace("row startup, met on the schematic: 0 us (at most 50) at ff_hot",
                                      "row startup, not measured: settle_us seems not to be printed in us")
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (GOOD["ss_cold"], 0), "ff_hot": (unjudged, 1)})
    assert crossings[1].failures == ["row startup not measured: settle_us seems not to be printed in us"]
    assert crossings[1].cells[("startup", "settle_us")] == "0 (not judged)"


def test_crossings_missing_bench_line_or_value_fails(project):
    short = GOOD["ff_hot"].replace("startup ff_hot: settle_us=0, ibias_ua=1.3\n", "")
    blank = GOOD["ss_cold"].replace("tail_v=0.29678", "tail_v=none")
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (blank, 0), "ff_hot": (short, 0)})
    assert "ota_ac.tail_v has no value" in crossings[0].failures
    assert "startup: signoff printed no line for this bench" in crossings[1].failures


def test_crossings_figure_printed_at_one_crossing_only_fails(project):
    fewer = GOOD["ff_hot"].replace("idd_ua=10.003, ", "")
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (GOOD["ss_cold"], 0), "ff_hot": (fewer, 0)})
    assert not crossings[0].failures
    assert crossings[1].failures == ["ota_ac.idd_ua was not printed here, though it was at another crossing"]


def test_crossings_missing_log_fails(project):
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (GOOD["ss_cold"], 0)})
    assert crossings[1].log is None and "missing" in crossings[1].failures[0]
    text = summarise.crossings_markdown("records/crossings.toml", corners, rows, stamp, crossings)
    assert "| no log |" in text


def test_crossings_unexplained_exit_fails(project):
    corners, rows, stamp, crossings = run_crossings(project, {"ss_cold": (GOOD["ss_cold"], 0), "ff_hot": (GOOD["ff_hot"], 1)})
    assert crossings[1].failures == ["signoff sim exited with 1 and printed no reason"]


def test_crossings_main_fails_on_a_miss_and_writes_the_record(project, monkeypatch):
    missed = GOOD["ss_cold"].replace("row ota_gain, met", "row ota_gain, missed")
    run_crossings(project, {"ss_cold": (missed, 1), "ff_hot": (GOOD["ff_hot"], 0)})
    monkeypatch.chdir(project)
    assert summarise.main(["crossings", "records/crossings.toml", "build/c", "--out", "out.md"]) == 1
    assert "ss_cold, row ota_gain missed" in (project / "out.md").read_text()


# statistics

def test_spread_known_answer():
    result = summarise.spread({1: 1.0, 2: 2.0, 3: 3.0, 4: 6.0}, "least")
    assert result["mean"] == pytest.approx(3.0)
    # sigma with n - 1: sqrt(14/3), not the variance and not the population sigma
    assert result["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert (result["least"], result["greatest"]) == (1.0, 6.0)


@pytest.mark.parametrize("worst, value, sample", [
    ("least", 88.0, 2),
    ("greatest", 91.5, 1),
])
def test_spread_worst_in_both_orders(worst, value, sample):
    forward = summarise.spread({1: 91.5, 2: 88.0, 3: 90.0}, worst)
    backward = summarise.spread(dict(reversed(list({1: 91.5, 2: 88.0, 3: 90.0}.items()))), worst)
    assert (forward["worst"], forward["worst_sample"]) == (value, sample)
    assert (backward["worst"], backward["worst_sample"]) == (value, sample)


def test_spread_magnitude_keeps_the_sign_in_both_orders():
    assert summarise.spread({1: 0.3, 2: -0.4}, "largest magnitude")["worst"] == -0.4
    assert summarise.spread({1: -0.4, 2: 0.3}, "largest magnitude")["worst"] == -0.4
    assert summarise.spread({1: -0.3, 2: 0.4}, "largest magnitude")["worst"] == 0.4


def test_spread_needs_two_samples_and_a_rule():
    with pytest.raises(summarise.BadRecord):
        summarise.spread({1: 1.0}, "least")
    with pytest.raises(summarise.BadRecord):
        summarise.spread({1: 1.0, 2: 2.0}, "median")


# values.csv

def write_values(path, entries):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", *(f"{row},{where},{value},u,schematic" for row, where, value in entries)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_values_read_and_samples_split(tmp_path):
    path = write_values(tmp_path / "values.csv", [("gain_samples", "tt sample 1", 91.1), ("gain_samples", "tt sample 2", 90.9),
                                                   ("ota_gain", "tt", 91.0)])
    values = summarise.read_values(path)
    assert summarise.samples_of(values["gain_samples"], "tt") == {1: 91.1, 2: 90.9}
    assert summarise.samples_of(values["ota_gain"], "tt") == {}


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    "row,where,value,unit,netlist\ngain_samples,tt sample 1,oops,dB,schematic\n",
    "row,where,value,unit,netlist\ngain_samples,tt sample 1,nan,dB,schematic\n",
    "row,where,value,unit,netlist\ngain_samples,tt sample 1,91.1\n",
    "row,where,value,unit,netlist\ngain_samples,tt sample 1,91.1,dB,schematic\ngain_samples,tt sample 1,91.2,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(summarise.BadRecord):
        summarise.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(summarise.BadRecord):
        summarise.read_values(tmp_path / "values.csv")


# mismatch

SAMPLE_VALUES = {
    "gain_samples": [91.2, 90.6, 91.0],
    "passband_mismatch": [0.02, -0.03, 0.01],
    "offset_samples": [1.5, -4.0, 2.5],
    "startup_mismatch": [0.0, 0.2, 0.1],
    "tail_samples": [0.41, 0.40, 0.42],
    "first_samples": [0.76, 0.78, 0.75],
}


def run_mismatch(project, drop=(), void_row=None, extra_body=""):
    folder = project / "build" / "m"
    write_stamp(folder / "logs" / "stamp")
    entries = [(row, f"tt_1v80_27c sample {k + 1}", value) for row, values in SAMPLE_VALUES.items()
               for k, value in enumerate(values) if (row, k + 1) not in drop and row != void_row]
    write_values(folder / "runs" / "spec" / "values.csv", entries)
    rows = [f"row {row}, measured on the schematic: {values[0]} (no limit) at tt_1v80_27c sample 1; 3 values"
            for row, values in SAMPLE_VALUES.items() if row != void_row]
    if void_row:
        rows.append(f"row {void_row}, not measured: 1 of 3 runs gave no value: at tt_1v80_27c sample 2, ngspice: Error")
    body = "\n".join([
        "ota_ac tt_1v80_27c: tail_v=0.41, first_v=0.76, gain_db=91.1",
        "passband tt_1v80_27c: fc_error_db=0.019, offset_mv=0.5",
        "startup tt_1v80_27c: settle_us=0",
        *rows,
        extra_body,
    ])
    command = ("signoff sim records/mismatch.toml ota_ac startup passband --corner tt_1v80_27c --samples 3 "
               "-j 3 --out build/m/runs")
    write_log(folder / "logs" / "sim.log", command, body, 1 if void_row else 0)
    return summarise.mismatch_record("records/mismatch.toml", folder, project)


def by_figure(spreads):
    return {entry.figure: entry for entry in spreads}


def test_mismatch_spread_and_headroom(project):
    stamp, log, corner, count, spreads, misses, failures = run_mismatch(project)
    assert (corner, count, misses, failures) == ("tt_1v80_27c", 3, [], [])
    figures = by_figure(spreads)
    gain = figures["ota_ac.gain_db"].stats
    assert gain["mean"] == pytest.approx(90.933333, abs=1e-5)
    assert (gain["worst"], gain["worst_sample"]) == (90.6, 2)
    assert figures["passband.offset_mv"].stats["worst"] == -4.0
    assert figures["startup.settle_us"].stats["worst"] == 0.2
    headroom = figures[summarise.HEADROOM]
    assert headroom.samples == pytest.approx({1: 0.35, 2: 0.38, 3: 0.33})
    assert (headroom.stats["worst"], headroom.stats["worst_sample"]) == (pytest.approx(0.33), 3)
    assert headroom.nominal == "0.35"
    text = summarise.mismatch_markdown(stamp, log, corner, count, spreads, misses, failures)
    assert "trial of 3 samples" in text
    assert "| 2 | 90.6 | -0.03 | -4 | 0.2 | 0.4 | 0.78 | 0.38 |" in text


def test_mismatch_missing_sample_is_listed(project):
    spreads, failures = run_mismatch(project, drop=[("tail_samples", 2)])[4:7:2]
    tail = by_figure(spreads)["ota_ac.tail_v"]
    assert tail.failed == [2] and tail.stats is None
    assert by_figure(spreads)[summarise.HEADROOM].stats is None
    assert any(entry.startswith("ota_ac.tail_v: values.csv lacks samples 2") for entry in failures)


def test_mismatch_void_row_lists_the_samples_without_a_value(project):
    for sample, text in ((1, "gain_db = 9.1e+01\n"), (2, "Error: singular matrix\n"), (3, "gain_db = 9.09e+01\n")):
        folder = project / "build" / "m" / "runs" / "spec" / "ota_ac" / f"tt_1v80_27c_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    spreads, failures = run_mismatch(project, void_row="gain_samples")[4:7:2]
    gain = by_figure(spreads)["ota_ac.gain_db"]
    assert gain.failed == [2] and gain.stats is None
    assert any(entry.startswith("ota_ac.gain_db: row gain_samples not measured") for entry in failures)


def test_mismatch_failed_bench_line_is_recorded(project):
    line = "passband tt_1v80_27c mismatch: 1 of 3 runs failed: the deck ran no analysis"
    failures = run_mismatch(project, extra_body=line)[6]
    assert any("1 of 3 runs failed" in entry for entry in failures)


def test_mismatch_missing_values_file_fails(project, monkeypatch):
    run_mismatch(project)
    (project / "build" / "m" / "runs" / "spec" / "values.csv").unlink()
    monkeypatch.chdir(project)
    assert summarise.main(["mismatch", "records/mismatch.toml", "build/m", "--out", "out.md"]) == 1
    assert not (project / "out.md").exists()


def test_mismatch_without_a_sampled_row_fails(project):
    (project / "records" / "mismatch.toml").write_text('include = "signoff/top.toml"\n')
    with pytest.raises(summarise.BadRecord):
        run_mismatch(project)


def test_printed_reads_the_last_finite_value(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 8.9e+01\nother = 1\ngain_db = 9.0e+01\n")
    assert summarise.printed(tmp_path, "gain_db") == 90.0
    (tmp_path / "post.log").write_text("gain_db = nan\n")
    assert summarise.printed(tmp_path, "gain_db") is None
    assert summarise.printed(tmp_path, "absent") is None


# run stamp

def test_stamp_round_trip_and_changes(tmp_path):
    write_stamp(tmp_path / "stamp", changed=["spice/kolvi_ota.spice"])
    stamp = summarise.read_stamp(tmp_path / "stamp")
    assert stamp["commit"] == "0123456789abcdef" and stamp["changed"] == ["spice/kolvi_ota.spice"]
    assert "changed from it in `spice/kolvi_ota.spice`" in summarise.stamp_text(stamp)


def test_stamp_missing_or_incomplete_fails(tmp_path):
    with pytest.raises(summarise.BadRecord):
        summarise.read_stamp(tmp_path / "stamp")
    (tmp_path / "stamp").write_text("command make crossings\ndate 2026-01-02\n")
    with pytest.raises(summarise.BadRecord):
        summarise.read_stamp(tmp_path / "stamp")
