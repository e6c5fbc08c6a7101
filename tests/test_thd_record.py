import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import thd_transistors  # noqa: E402

CLOCK_HZ = 64e3
TONE = thd_transistors.TONE


def run(thd, odd, model=-90.0, amplitude=0.6):
    return {"thd": thd, "odd": list(odd), "amplitude": amplitude, "model": model}


def test_loose_setting_kept_within_a_decibel_in_either_order():
    loose = run(-100.0, [-101.0, -108.0, -107.0])
    tight = run(-100.6, [-101.5, -107.2, -106.5])
    assert thd_transistors.chosen(loose, tight) == "trtol1"
    assert thd_transistors.chosen(tight, loose) == "trtol1"


def test_one_harmonic_beyond_a_decibel_takes_the_tight_setting():
    loose = run(-99.6, [-101.9, -106.0, -106.7])
    tight = run(-99.8, [-101.9, -107.8, -106.7])
    assert thd_transistors.chosen(loose, tight) == "tight"
    assert thd_transistors.chosen(tight, loose) == "tight"


def test_largest_move_takes_the_worst_figure_in_either_order():
    loose = run(-100.0, [-101.0, -108.0, -107.0])
    tight = run(-100.4, [-101.2, -112.0, -106.0])
    assert thd_transistors.largest_move(loose, tight) == pytest.approx(4.0)
    assert thd_transistors.largest_move(tight, loose) == pytest.approx(4.0)
    assert thd_transistors.largest_move(None, tight) is None


def test_missing_runs():
    good = run(-100.0, [-101.0, -108.0, -107.0])
    assert thd_transistors.chosen(None, good) == "tight"
    assert thd_transistors.chosen(good, None) is None


def write_run(folder, bench, corner, third):
    """A held output read once a clock period: 0.6 V peak at 200 Hz with a third harmonic of the given
    relative size, and ph1 falling once a period."""
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    step = 1 / CLOCK_HZ / 8
    time = np.arange(0, 21e-3, step)
    tone = 0.6 * np.sin(2 * np.pi * TONE * time) + 0.6 * third * np.sin(2 * np.pi * 3 * TONE * time)
    ph1 = np.where((time * CLOCK_HZ) % 1 < 0.5, 1.8, 0.0)
    np.savetxt(run / "thd.dat", np.column_stack([time, tone, ph1]), header="time vd ph1", comments="")
    (run / "command.log").write_text("thd_transistors_dbc = -60\nthd_model_dbc = -90\namplitude_v = 0.6\n")
    return run


def test_record_reads_the_third_harmonic_and_takes_the_tight_run(tmp_path, monkeypatch):
    monkeypatch.setattr(thd_transistors, "WINDOW", (0.4e-3, 0.4e-3 + 4 / TONE))
    write_run(tmp_path, "thd_transistors", "tt_1v80_27c", 1e-3)
    write_run(tmp_path, "thd_transistors_tight", "tt_1v80_27c", 1e-4)
    loose = thd_transistors.read_corner(tmp_path, "trtol1", "tt_1v80_27c")
    tight = thd_transistors.read_corner(tmp_path, "tight", "tt_1v80_27c")
    assert loose["odd"][0] == pytest.approx(-60.0, abs=0.2)
    assert tight["odd"][0] == pytest.approx(-80.0, abs=0.2)
    out = tmp_path / "record.md"
    monkeypatch.setattr(thd_transistors, "extracted_at", lambda commit: ["kolvi_ota", "kolvi_bias"])
    assert thd_transistors.record(tmp_path, ["tt_1v80_27c"], "make thd-transistors", out, "abc1234") == []
    text = out.read_text()
    assert "| tt_1v80_27c | 0.600 | -60.0 | -90.0 | trtol=1 reltol=1e-4 | 20.0 |" in text
    assert "at commit abc1234, with `kolvi_ota`, `kolvi_bias` extracted and the" in text


def test_extracted_leaves_come_from_the_commit_and_an_unknown_commit_fails():
    assert "kolvi_ota" in thd_transistors.extracted_at("HEAD")
    with pytest.raises(Exception):
        thd_transistors.extracted_at("0000000")


def test_record_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setattr(thd_transistors, "WINDOW", (0.4e-3, 0.4e-3 + 4 / TONE))
    run = write_run(tmp_path, "thd_transistors_tight", "ss_1v62_0c", 1e-3)
    (run / "thd.dat").write_text("time vd ph1\n0 garbled\n")
    out = tmp_path / "record.md"
    monkeypatch.setattr(thd_transistors, "extracted_at", lambda commit: [])
    assert thd_transistors.record(tmp_path, ["ss_1v62_0c", "ff_1v98_70c"], "make thd-transistors", out,
                                  "abc1234") == ["ss_1v62_0c", "ff_1v98_70c"]
    assert "No figure at ss_1v62_0c, ff_1v98_70c" in out.read_text()
