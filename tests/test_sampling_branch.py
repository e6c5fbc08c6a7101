import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kolvi_model as km  # noqa: E402
import run_model  # noqa: E402

HELD = {"tone_band": (0.9, 0.3), "tone_below": (0.2, 1.0), "tone_above": (0.15, -0.5)}
GAIN, OFFSET, CUBIC = 0.99, 1e-3, 2e-3



def write_columns(path, time, columns, digits):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames set."""
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" time " + " ".join(columns) + "\n"
                    + "\n".join(" ".join(f"{value:.{digits}e}" for value in row) for row in rows) + "\n")
    return path

def write_run(folder, fs, inverted=False, drop=None):
    """Waves of a run of prefilter.sp at the clock fs, as C1 would hold them.

    ph1d is high from 0.03 to 0.45 of each period. C1 follows its input from 0.04, holds the
    value of the falling edge until 0.5 and is emptied for the rest, so only a read at the
    falling edge of ph1d sees the held value.
    """
    time = np.arange(0, 1.63e-3 * run_model.FS / fs, 1 / (256 * fs))
    phase = (time * fs) % 1
    high = (phase >= 0.03) & (phase < 0.45)
    edge = (np.floor(time * fs) + 0.45) / fs

    def held(wave):
        return np.where((phase >= 0.04) & (phase < 0.45), wave(time),
                        np.where((phase >= 0.45) & (phase < 0.5), wave(edge), 0.0))

    dwell = run_model.STAIR_PERIODS / fs

    def stair_in(t):
        return -0.8 + 0.2 * np.minimum(np.floor(t / dwell), 7)

    columns = {
        "ph1d": np.where(high != inverted, 1.8, 0.0),
        "stair_in": stair_in(time),
        "stair": held(lambda t: OFFSET + GAIN * stair_in(t) + CUBIC * stair_in(t) ** 3),
    }
    for name, periods in run_model.TONES.items():
        gain, shift = HELD[name]
        amplitude = run_model.TONE_AMPLITUDE * gain
        columns[name] = held(lambda t: amplitude * np.sin(2 * np.pi * periods * fs * t + shift))
    if drop:
        del columns[drop]
    waves = write_columns(folder / "prefilter.dat", time, columns, 12)
    noise = folder / "prefilter_noise.dat"
    frequency = np.geomspace(0.5, 5e6, 50)
    noise.write_text(" frequency density\n" + "".join(f" {f:.6e} 1e-8\n" for f in frequency))
    return waves, noise


@pytest.mark.parametrize("fs", [64e3, 6.4e3], ids=["64k", "6k4"])
def test_branch_of_known_waves(tmp_path, fs):
    branch = run_model.read_branch(*write_run(tmp_path, fs), fs)
    assert branch.fs == fs
    assert branch.dc_gain == pytest.approx(GAIN, rel=1e-9)
    assert branch.coefficients[0] == pytest.approx(OFFSET, abs=1e-12)
    assert branch.coefficients[3] == pytest.approx(CUBIC, rel=1e-6)
    assert sorted(branch.tones) == [fs / 64, fs * 63 / 64, fs * 65 / 64]
    for name, periods in run_model.TONES.items():
        assert branch.tones[periods * fs] == pytest.approx(HELD[name][0], rel=1e-3)
    assert np.all(branch.noise_density == 1e-8)


def test_slow_branch_tones_sit_at_100hz_and_either_side_of_6k4(tmp_path):
    branch = run_model.read_branch(*write_run(tmp_path, run_model.SLOW_FS), run_model.SLOW_FS)
    assert sorted(branch.tones) == [100.0, 6300.0, 6500.0]


def test_waves_of_the_other_clock_fail(tmp_path):
    with pytest.raises(km.ModelError):
        run_model.read_branch(*write_run(tmp_path, 64e3), 6.4e3)


def test_read_on_the_wrong_phase_fails(tmp_path):
    # with ph1d inverted every read falls where C1 is empty, so the staircase passes nothing
    with pytest.raises(km.ModelError):
        run_model.read_branch(*write_run(tmp_path, 6.4e3, inverted=True), 6.4e3)


@pytest.mark.parametrize("column", ["ph1d", "stair", "tone_above"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(km.ModelError):
        run_model.read_branch(*write_run(tmp_path, 6.4e3, drop=column), 6.4e3)


def test_garbled_or_missing_files_fail(tmp_path):
    waves, noise = write_run(tmp_path, 6.4e3)
    lines = waves.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    waves.write_text("\n".join(lines) + "\n")
    with pytest.raises(km.ModelError):
        run_model.read_branch(waves, noise, 6.4e3)
    waves, noise = write_run(tmp_path, 6.4e3)
    noise.unlink()
    with pytest.raises(km.ModelError):
        run_model.read_branch(waves, noise, 6.4e3)



# Held levels under tight tolerances

LEVELS = (-0.6, -0.4, -0.2, 0.2, 0.4, 0.6)
FIFTH = -1e-3


def write_levels(folder, stop=0.1e-3, drop=None):
    """Waves of the run of prefilter.sp at fixed levels, as C1 would hold each level."""
    fs = run_model.FS
    time = np.arange(0, stop, 1 / (256 * fs))
    phase = (time * fs) % 1
    columns = {"ph1d": np.where((phase >= 0.03) & (phase < 0.45), 1.8, 0.0)}
    for k, level in enumerate(LEVELS):
        columns[f"input{k}"] = np.full_like(time, level)
    for k, level in enumerate(LEVELS):
        value = OFFSET + GAIN * level + CUBIC * level ** 3 + FIFTH * level ** 5
        columns[f"held{k}"] = np.where((phase >= 0.04) & (phase < 0.5), value, 0.0)
    if drop:
        del columns[drop]
    return write_columns(folder / "prefilter_levels.dat", time, columns, 15)


def test_shape_of_known_levels(tmp_path):
    level_in, level_out = run_model.read_levels(write_levels(tmp_path))
    assert level_in == pytest.approx(LEVELS, abs=1e-12)
    shape = km.level_shape(level_in, level_out)
    assert shape[1] == 1.0
    assert shape[0] == pytest.approx(OFFSET / GAIN, rel=1e-6)
    assert shape[3] == pytest.approx(CUBIC / GAIN, rel=1e-6)
    assert shape[5] == pytest.approx(FIFTH / GAIN, rel=1e-5)
    assert shape[2] == pytest.approx(0.0, abs=1e-9) and shape[4] == pytest.approx(0.0, abs=1e-9)


def test_branch_takes_the_staircase_gain_and_the_levels_curve(tmp_path):
    # the staircase's gain of 0.99 scales the curve of levels whose own gain is 0.98
    branch = run_model.read_branch(*write_run(tmp_path, 64e3), 64e3,
                                   (np.array(LEVELS), 0.98 * np.array(LEVELS) + 0.0098 * np.array(LEVELS) ** 3))
    assert branch.dc_gain == pytest.approx(GAIN, rel=1e-9)
    assert branch.held(0.5) == pytest.approx(0.99 * 0.5 + 0.0099 * 0.125, rel=1e-9)
    assert branch.held(-0.5) == pytest.approx(-(0.99 * 0.5 + 0.0099 * 0.125), rel=1e-9)


def test_short_levels_run_fails(tmp_path):
    with pytest.raises(km.ModelError, match="fewer than three"):
        run_model.read_levels(write_levels(tmp_path, stop=0.07e-3))


@pytest.mark.parametrize("column", ["ph1d", "input2", "held5"])
def test_levels_run_missing_column_fails(tmp_path, column):
    with pytest.raises(km.ModelError):
        run_model.read_levels(write_levels(tmp_path, drop=column))


def test_too_few_or_uneven_levels_fail():
    x = np.array(LEVELS)
    with pytest.raises(km.ModelError):
        km.level_shape(x[:5], x[:5])
    with pytest.raises(km.ModelError):
        km.level_shape(x, x[:5])
    with pytest.raises(km.ModelError):
        km.level_shape(x, -x)
