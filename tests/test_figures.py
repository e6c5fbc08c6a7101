import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

CLOCK = figures.CLOCK_HZ


def staircase(time, value):
    """Hold each value for a clock period, as the filter output does."""
    held = np.floor(time * CLOCK) / CLOCK
    return value(held)


def write(path, time, columns):
    names = " ".join(["time", *columns])
    rows = "\n".join(" ".join(f"{x:.12e}" for x in row) for row in zip(time, *columns.values()))
    path.write_text(f"{names}\n{rows}\n")
    return path


def filter_output(time, start, frequency, dc_gain, tone_gain, offset, phase=0.4):
    """100 mV until start, then a 100 mV tone, through a gain with an offset."""
    out = np.full_like(time, offset)
    out[time < start] += 0.1 * dc_gain
    late = time >= start
    out[late] += 0.1 * tone_gain * np.sin(2 * math.pi * frequency * (time[late] - start) + phase)
    return out


# averages and tones

def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-3, 1001)
    assert figures.mean(time, 2 * time / 1e-3, 0.2e-3, 0.6e-3) == pytest.approx(0.8, rel=1e-9)


def test_tone_reads_its_amplitude_and_ignores_dc_and_phase():
    time = np.linspace(0, 4e-3, 20001)
    for phase in (0.0, 1.0, -2.5):
        value = 0.3 + 0.05 * np.sin(2 * math.pi * 1e3 * time + phase)
        assert figures.tone(time, value, 1e3, 1e-3, 2) == pytest.approx(0.05, rel=1e-4)


def test_tone_rejects_the_other_frequency():
    time = np.linspace(0, 4e-3, 20001)
    value = 0.05 * np.sin(2 * math.pi * 2e3 * time)
    assert figures.tone(time, value, 1e3, 1e-3, 2) < 1e-6


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(figures.BadWaveform):
        figures.mean(time, time, 0.5e-3, 2e-3)


# passband

@pytest.mark.parametrize("tone_gain", [1 / math.sqrt(2), 0.5, 1.0, 1.4])
def test_passband_cutoff_error(tone_gain):
    expected = 20 * math.log10(tone_gain) + 3
    time = np.linspace(0, 5.2e-3, 104001)
    vd = filter_output(time, 1.7e-3, 1e3, -1.0, tone_gain, 0.0)
    result = figures.passband(time, np.concatenate(([0.0], vd[1:])), 1e3, 1.7e-3, 1.5e-3)
    assert result["fc_error_db"] == pytest.approx(expected, abs=0.002)
    assert result["dc_gain"] == pytest.approx(-1.0, rel=1e-3)


def test_passband_slope_removes_the_offset_and_keeps_its_sign():
    time = np.linspace(0, 5.2e-3, 104001)
    vd = filter_output(time, 1.7e-3, 1e3, -1.0, 0.7, 0.004)
    result = figures.passband(time, vd, 1e3, 1.7e-3, 1.5e-3)
    assert result["offset_mv"] == pytest.approx(4.0, rel=1e-3)
    assert result["dc_gain"] == pytest.approx(-1.0, rel=1e-3)
    vd = filter_output(time, 1.7e-3, 1e3, 1.0, 0.7, -0.004)
    result = figures.passband(time, vd, 1e3, 1.7e-3, 1.5e-3)
    assert result["offset_mv"] == pytest.approx(-4.0, rel=1e-3)
    assert result["dc_gain"] == pytest.approx(1.0, rel=1e-3)


def test_passband_zero_is_the_tone_window_mean():
    # a level that moves only inside the tone window must move the offset and the gain
    time = np.linspace(0, 5.2e-3, 104001)
    vd = filter_output(time, 1.7e-3, 1e3, -1.0, 0.7, 0.0)
    vd[time >= 3.2e-3] += 0.002
    result = figures.passband(time, vd, 1e3, 1.7e-3, 1.5e-3)
    assert result["offset_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["dc_gain"] == pytest.approx(-1.02, rel=1e-3)


def test_passband_reads_a_held_output():
    time = np.linspace(0, 5.2e-3, 208001)
    vd = staircase(time, lambda t: filter_output(t, 1.7e-3, 1e3, -1.0, 1 / math.sqrt(2), 0.0))
    hold = math.sin(math.pi * 1e3 / CLOCK) / (math.pi * 1e3 / CLOCK)
    expected = 20 * math.log10(hold / math.sqrt(2)) + 3
    result = figures.passband(time, vd, 1e3, 1.7e-3, 1.5e-3)
    assert result["fc_error_db"] == pytest.approx(expected, abs=0.002)


def test_dead_filter_fails():
    time = np.linspace(0, 5.2e-3, 5201)
    with pytest.raises(figures.BadWaveform):
        figures.passband(time, np.zeros_like(time), 1e3, 1.7e-3, 1.5e-3)


def test_passband_run_too_short_fails():
    time = np.linspace(0, 4.5e-3, 90001)
    vd = filter_output(time, 1.7e-3, 1e3, -1.0, 0.7, 0.0)
    with pytest.raises(figures.BadWaveform):
        figures.passband(time, vd, 1e3, 1.7e-3, 1.5e-3)


def test_dc_level_reads_before_its_window_end():
    time = np.linspace(0, 2e-3, 20001)
    vd = np.where(time < 1e-3, 0.3, -0.2)
    assert figures.dc_level(time, vd, 1e-3) == pytest.approx(0.3, rel=1e-9)
    assert figures.dc_level(time, vd, 2e-3) == pytest.approx(-0.2, rel=1e-9)


# supply

def test_supply_averages_whole_periods():
    time = np.linspace(0, 0.5e-3, 50001)
    idd = 20e-6 + 5e-6 * np.sign(np.sin(2 * math.pi * CLOCK * time))
    assert figures.supply(time, idd, 0.25e-3, 0.5e-3)["idd_ua"] == pytest.approx(20.0, rel=2e-3)


def test_supply_window_too_short_fails():
    time = np.linspace(0, 0.5e-3, 501)
    with pytest.raises(figures.BadWaveform):
        figures.supply(time, time, 0.495e-3, 0.5e-3)


# power-up

def run(cm_a, cm_b, vdd=1.62):
    time = np.linspace(0, 1e-3, 1001)
    return time, np.full_like(time, cm_a), np.full_like(time, cm_b), np.full_like(time, vdd)


def test_powerup_takes_the_worse_ota_and_ramp_in_either_order():
    good, bad = run(0.82, 0.80), run(0.81, 0.77)
    assert figures.powerup([good, bad], 1e-4)["cm_error_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures.powerup([bad, good], 1e-4)["cm_error_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures.powerup([run(0.77, 0.81)], 1e-4)["cm_error_mv"] == pytest.approx(40.0, rel=1e-6)


def test_powerup_collapsed_output_reads_large():
    assert figures.powerup([run(0.0, 0.81)], 1e-4)["cm_error_mv"] == pytest.approx(810.0, rel=1e-6)
    assert figures.powerup([run(1.62, 0.81)], 1e-4)["cm_error_mv"] == pytest.approx(810.0, rel=1e-6)


def ramp_columns(droop_at=None, droop=0.0):
    """A 1 ms supply ramp to 1.8 V with int_rst on the supply, int_rst_b and ready at 0 V."""
    time = np.linspace(0, 1.2e-3, 1201)
    supply = np.minimum(time / 1e-3, 1.0) * 1.8
    columns = {"supply": supply, "int_rst": supply.copy(), "int_rst_b": np.zeros_like(time),
               "ready": np.zeros_like(time)}
    if droop_at is not None:
        columns["int_rst"][np.argmin(np.abs(time - droop_at))] -= droop
    return time, columns


def test_reset_hold_of_a_clean_reset_reads_zero():
    time, columns = ramp_columns()
    assert figures.reset_hold(time, columns) == pytest.approx(
        {"int_rst_droop_mv": 0.0, "int_rst_b_mv": 0.0, "ready_mv": 0.0})


def test_reset_hold_sees_a_droop_only_once_the_supply_is_alive():
    # a droop at 0.3 ms (0.54 V) comes before the blocks work, one at 0.8 ms (1.44 V) after
    assert figures.reset_hold(*ramp_columns(0.3e-3, 0.2))["int_rst_droop_mv"] == pytest.approx(0.0)
    assert figures.reset_hold(*ramp_columns(0.8e-3, 0.2))["int_rst_droop_mv"] == pytest.approx(200.0)


def test_reset_hold_reads_int_rst_b_and_ready_separately():
    time, columns = ramp_columns()
    columns["int_rst_b"][time > 1.1e-3] = 0.05
    columns["ready"][time > 1.1e-3] = 0.9
    result = figures.reset_hold(time, columns)
    assert result["int_rst_b_mv"] == pytest.approx(50.0)
    assert result["ready_mv"] == pytest.approx(900.0)


def test_reset_hold_without_a_supply_fails():
    time, columns = ramp_columns()
    columns["supply"] = np.zeros_like(time)
    with pytest.raises(figures.BadWaveform):
        figures.reset_hold(time, columns)


# files

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.2e-3, 52001)
    write(tmp_path / "passband.dat", time, {"vd": filter_output(time, 1.7e-3, 1e3, -1.0, 0.7, 0.0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["passband", "passband.dat", "--tone", "1000", "--start", "1.7e-3",
                         "--settle", "1.5e-3"]) == 0
    out = capsys.readouterr().out
    assert "fc_error_db = " in out and "offset_mv = " in out


@pytest.mark.parametrize("text", [
    "",
    "x vd\n0 1\n1 2\n",
    "time other\n0 1\n1 2\n",
    "time vd\n0 1\n1 oops\n",
    "time vd\n0 1\n1 2 3\n",
    "time vd\n0 1\n1 nan\n",
    "time vd\n0 1\n",
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "passband.dat"
    path.write_text(text)
    with pytest.raises(figures.BadWaveform):
        figures.read_wrdata(path, ["vd"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["supply", "absent.dat", "--start", "0"]) == 1


# swing

def test_swing_takes_the_worse_side_about_its_mean_in_either_order():
    time = np.linspace(0, 10e-3, 100001)
    small = 0.9 + 0.2 * np.sin(2 * math.pi * 490 * time)
    large = 0.7 - 0.3 * np.sin(2 * math.pi * 490 * time)
    assert figures.swing(time, [small, large], 490) == pytest.approx(300.0, rel=1e-3)
    assert figures.swing(time, [large, small], 490) == pytest.approx(300.0, rel=1e-3)


def test_swing_reads_the_last_periods_only():
    time = np.linspace(0, 10e-3, 100001)
    side = np.where(time < 5e-3, 1.0, 0.1) * np.sin(2 * math.pi * 490 * time)
    assert figures.swing(time, [side], 490) == pytest.approx(100.0, rel=1e-3)


# start-up

def ramp_run(tramp, stop, target, start_delay, final=None):
    """A supply ramp and an output current that reaches final after start_delay past the ramp."""
    time = np.linspace(0, stop, 20001)
    vsup = np.minimum(time / tramp, 1.0) * 1.8
    final = target if final is None else final
    current = np.where(time >= tramp + start_delay, final, 0.0)
    column = np.full_like(time, target)
    return time, current, current.copy(), column, column.copy(), vsup, np.full_like(time, 2.5e-6)


def test_settle_measures_from_the_supply_settling():
    result = figures.startup([ramp_run(10e-6, 110e-6, 1e-6, 20e-6)])
    assert result["settle_us"] == pytest.approx(20.0, abs=0.05)
    assert result["ibias_ua"] == pytest.approx(1.0)


def test_settle_takes_the_worse_ramp_in_either_order():
    fast, slow = ramp_run(10e-6, 110e-6, 1e-6, 5e-6), ramp_run(1e-3, 1.1e-3, 1e-6, 30e-6)
    assert figures.startup([fast, slow])["settle_us"] == pytest.approx(30.0, abs=0.1)
    assert figures.startup([slow, fast])["settle_us"] == pytest.approx(30.0, abs=0.1)


def test_settle_takes_the_worse_output():
    time, ia, ib, ta, tb, vsup, isup = ramp_run(10e-6, 110e-6, 1e-6, 5e-6)
    late = np.where(time >= 50e-6, 1e-6, 0.0)
    assert figures.startup([(time, ia, late, ta, tb, vsup, isup)])["settle_us"] == pytest.approx(40.0, abs=0.05)
    assert figures.startup([(time, late, ib, ta, tb, vsup, isup)])["settle_us"] == pytest.approx(40.0, abs=0.05)


def test_dead_bias_reads_the_whole_run():
    result = figures.startup([ramp_run(10e-6, 110e-6, 1e-6, 1.0)])
    assert result["settle_us"] == pytest.approx(100.0, abs=0.01)


def test_wrong_level_reads_the_whole_run():
    # settles at half the live current: a factor of 2 must not pass
    result = figures.startup([ramp_run(10e-6, 110e-6, 1e-6, 5e-6, final=0.5e-6)])
    assert result["settle_us"] == pytest.approx(100.0, abs=0.01)


def test_dead_target_fails():
    with pytest.raises(figures.BadWaveform):
        figures.startup([ramp_run(10e-6, 110e-6, 0.0, 5e-6)])


# settling inside a clock period

def two_phases(steps=(0.1, 0.014), taus=(0.4e-6, 0.3e-6), periods=4, final=-0.59):
    """ph1 in the first half of each period and ph2 in the second, with a decaying step after each start."""
    period = 1 / CLOCK
    time = np.linspace(0, periods * period, 40001)
    into = np.mod(time, period)
    first = into < period / 2
    ph1 = np.where(first & (into > 20e-9), 1.8, 0.0)
    ph2 = np.where(~first & (into - period / 2 > 20e-9), 1.8, 0.0)
    since = np.where(first, into, into - period / 2)
    step = np.where(first, steps[0], steps[1])
    tau = np.where(first, taus[0], taus[1])
    delay = 20e-9
    vd = np.where(since > delay, final + step * np.exp(-(since - delay) / tau), final)
    return time, vd, ph1, ph2


def test_sampling_reads_step_and_settling_of_each_phase():
    time, vd, ph1, ph2 = two_phases()
    result = figures.sampling(time, vd, ph1, ph2, band=1e-4)
    assert result["step_ph1_mv"] == pytest.approx(100, rel=0.02)
    assert result["step_ph2_mv"] == pytest.approx(14, rel=0.02)
    assert result["settle_ph1_us"] == pytest.approx(0.4 * math.log(1000), abs=0.03)
    assert result["settle_ph2_us"] == pytest.approx(0.3 * math.log(140), abs=0.03)
    assert result["window_us"] == pytest.approx(1e6 / CLOCK / 2 - 0.02 - result["settle_ph1_us"], abs=0.03)


def test_sampling_swapped_phases_swap_the_figures():
    time, vd, ph1, ph2 = two_phases()
    result = figures.sampling(time, vd, ph2, ph1, band=1e-4)
    assert result["step_ph1_mv"] == pytest.approx(14, rel=0.02)
    assert result["settle_ph2_us"] > result["settle_ph1_us"]


def test_sampling_takes_the_worse_period_in_either_order():
    time, vd, ph1, ph2 = two_phases()
    period = 1 / CLOCK
    for late in (False, True):
        bumped = vd.copy()
        window = (time > period) & (time < 1.5 * period) if late else (time < 0.5 * period)
        since = np.mod(time[window], period) - 20e-9
        bumped[window] = np.where(since > 0, -0.59 + 0.2 * np.exp(-since / 0.4e-6), -0.59)
        result = figures.sampling(time, bumped, ph1, ph2, band=1e-4)
        assert result["step_ph1_mv"] == pytest.approx(200, rel=0.02)
        assert result["settle_ph1_us"] == pytest.approx(0.4 * math.log(2000), abs=0.03)


def test_sampling_output_that_never_settles_reads_the_whole_phase():
    time, vd, ph1, ph2 = two_phases(taus=(1e-3, 0.3e-6))
    result = figures.sampling(time, vd, ph1, ph2, band=1e-4)
    assert result["settle_ph1_us"] > 7
    assert result["window_us"] < 0.5


def test_sampling_without_a_clock_fails():
    time, vd, ph1, ph2 = two_phases()
    with pytest.raises(figures.BadWaveform):
        figures.sampling(time, vd, np.zeros_like(ph1), ph2, band=1e-4)


# sequence

SEQUENCE_PERIOD = 1 / CLOCK


class Sequence:
    """Pins, int_rst, ready and an output that settles exponentially after each int_rst release."""

    def __init__(self, stop=6e-3, step=0.25e-6):
        self.time = np.arange(0, stop, step)
        self.columns = {name: np.zeros_like(self.time) for name in figures.VECTORS_PER_BENCH["sequence"]}
        phase = np.mod(self.time, SEQUENCE_PERIOD)
        self.columns["ph1"] = np.where((phase >= 1e-6) & (phase < 8.8e-6), 1.8, 0.0)
        self.columns["supply"] = np.minimum(self.time / 10e-6, 1.0) * 1.8

    def high(self, name, start, stop=None):
        after = self.time >= start
        if stop is not None:
            after &= self.time < stop
        self.columns[name][after] = 1.8

    def low(self, name, start, stop=None):
        after = self.time >= start
        if stop is not None:
            after &= self.time < stop
        self.columns[name][after] = 0.0

    def settle(self, start, final, tau):
        """Output held a clock period at a time, as the filter holds it, from 0 V toward final."""
        held = np.floor(self.time / SEQUENCE_PERIOD) * SEQUENCE_PERIOD
        after = self.time >= start
        self.columns["vd"][after] = final * (1 - np.exp(-np.maximum(held[after] - start, 0) / tau))

    def reading_after(self, instant):
        """First reading instant at or after instant: 0.5 us before ph1 falls."""
        k = math.ceil((instant - 8.3e-6) / SEQUENCE_PERIOD)
        return k * SEQUENCE_PERIOD + 8.3e-6

    def margins(self):
        return figures.sequence(self.time, self.columns)


def two_events(ready_at=(1.5e-3, 4.2e-3), tau=0.1e-3, final=(-0.1, -0.1)):
    """rst_n released at 0.3 ms, range_sel0 high at 3 ms, int_rst released at 0.35 and 3.1 ms."""
    run = Sequence()
    run.high("rst_n", 0.3e-3)
    run.high("range_sel0", 3e-3)
    run.columns["vin"][:] = 0.1
    run.high("int_rst", 0, 0.35e-3)
    run.high("int_rst", 3.05e-3, 3.1e-3)
    run.settle(0.35e-3, final[0], tau)
    run.columns["vd"][run.time >= 3.05e-3] = 0.0
    run.settle(3.1e-3, final[1], tau)
    for rise in ready_at:
        if rise is not None:
            run.high("ready", rise, 3.05e-3 if rise < 3e-3 else None)
    return run


def expected_settling(start, tau, band=1e-3):
    """Reading at which a held exponential from start stays within band of its end."""
    k = math.floor(start / SEQUENCE_PERIOD)
    while True:
        instant = k * SEQUENCE_PERIOD + 8.3e-6
        held = math.floor(instant / SEQUENCE_PERIOD) * SEQUENCE_PERIOD
        if instant >= start and math.exp(-max(held - start, 0) / tau) <= band:
            return instant
        k += 1


def test_sequence_reads_one_margin_per_event():
    run = two_events()
    margins = run.margins()
    assert len(margins) == 2
    for release, rise, margin in zip((0.35e-3, 3.1e-3), (1.5e-3, 4.2e-3), margins):
        expected = run.reading_after(rise) - expected_settling(release, 0.1e-3)
        assert margin == pytest.approx(1e6 * expected, abs=0.3)


def test_sequence_keeps_the_order_of_unequal_events():
    early, late = two_events(ready_at=(1.2e-3, 4.6e-3)).margins()
    assert early < late
    early, late = two_events(ready_at=(1.6e-3, 4.0e-3)).margins()
    assert early > late


def test_sequence_margin_follows_a_slower_output():
    fast = two_events(tau=0.1e-3).margins()
    slow = two_events(tau=0.2e-3).margins()
    for quick, sluggish in zip(fast, slow):
        assert quick - sluggish == pytest.approx(1e6 * 0.1e-3 * math.log(1e3), abs=1e6 * SEQUENCE_PERIOD)


def test_sequence_sign_of_the_output_does_not_matter():
    negative = two_events(final=(-0.1, -0.1)).margins()
    positive = two_events(final=(0.1, 0.1)).margins()
    assert negative == pytest.approx(positive)


def test_sequence_ready_before_settling_reads_negative():
    margins = two_events(ready_at=(0.8e-3, 3.3e-3)).margins()
    assert margins[0] < 0 and margins[1] < 0


def test_sequence_ready_left_high_through_int_rst_fails():
    run = two_events()
    run.high("ready", 1.5e-3)
    margins = run.margins()
    assert margins[0] > 0
    assert margins[1] < -500


def test_sequence_ready_that_never_rises_fails():
    margins = two_events(ready_at=(1.5e-3, None)).margins()
    assert margins[1] > 1000 + 1e6 * SEQUENCE_PERIOD


def test_sequence_change_without_int_rst_is_judged_from_the_change():
    run = two_events()
    run.low("int_rst", 3.0e-3)
    run.high("ready", 1.5e-3)
    margins = run.margins()
    assert margins[1] < 0


def test_sequence_segment_ends_at_an_input_step():
    run = two_events()
    run.columns["vin"][run.time >= 5.5e-3] = 0.2
    run.columns["vd"][run.time >= 5.5e-3] = -0.2
    assert run.margins() == pytest.approx(two_events().margins())


def test_sequence_change_of_either_pin_is_an_event():
    run = two_events()
    run.columns["range_sel0"][:] = 0.0
    run.high("range_sel1", 3e-3)
    assert run.margins() == pytest.approx(two_events().margins())


def test_sequence_pins_moving_together_make_one_event():
    run = two_events()
    run.high("range_sel1", 3e-3 + 2e-6)
    assert len(run.margins()) == 2


def test_sequence_without_a_release_fails():
    run = two_events()
    run.columns["rst_n"][:] = 0.0
    with pytest.raises(figures.BadWaveform):
        run.margins()


def test_sequence_missing_vector_fails(tmp_path):
    run = two_events()
    columns = dict(run.columns)
    del columns["ready"]
    path = write(tmp_path / "sequence.dat", run.time[::8], {k: v[::8] for k, v in columns.items()})
    assert figures.main(["sequence", str(path)]) == 1


def test_sequence_main_prints_each_margin(tmp_path, capsys):
    run = two_events()
    path = write(tmp_path / "sequence.dat", run.time, run.columns)
    assert figures.main(["sequence", str(path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert sum(line.startswith("ready_margin_us = ") for line in lines) == 2
    settling = [float(line.split("=")[1]) for line in lines if line.startswith("settling_us = ")]
    expected = [expected_settling(release, 0.1e-3) - release for release in (0.35e-3, 3.1e-3)]
    assert settling == pytest.approx([1e6 * value for value in expected], abs=0.3)


def test_sequence_events_keep_release_settling_and_ready():
    slow_first = two_events()
    slow_first.settle(0.35e-3, -0.1, 0.2e-3)
    slow_first.columns["vd"][slow_first.time >= 3.05e-3] = 0.0
    slow_first.settle(3.1e-3, -0.1, 0.1e-3)
    for run, taus in ((slow_first, (0.2e-3, 0.1e-3)), (two_events(), (0.1e-3, 0.1e-3))):
        events = figures.sequence_events(run.time, run.columns)
        for event, release, rise, tau in zip(events, (0.35e-3, 3.1e-3), (1.5e-3, 4.2e-3), taus):
            assert event["release"] == pytest.approx(release, abs=0.3e-6)
            assert event["settled"] == pytest.approx(expected_settling(release, tau), abs=0.3e-6)
            assert event["ready"] == pytest.approx(run.reading_after(rise), abs=0.3e-6)


# response records

def test_response_reads_each_tone_and_its_sign():
    base = 125.0
    time = np.linspace(0, 10e-3, 200001)
    vin = sum(0.02 * np.sin(2 * math.pi * m * base * time) for m in figures.RESPONSE_MULTIPLES)
    gains = {m: 0.5 ** (m / 4) for m in figures.RESPONSE_MULTIPLES}
    vd = sum(-gains[m] * 0.02 * np.sin(2 * math.pi * m * base * time + 0.3) for m in figures.RESPONSE_MULTIPLES)
    result = figures.response(time, vd, vin, base, 1.5e-3)
    for m in figures.RESPONSE_MULTIPLES:
        assert result[m * base] == pytest.approx(20 * math.log10(gains[m]), abs=0.01)


def test_response_without_a_tone_fails():
    time = np.linspace(0, 10e-3, 20001)
    with pytest.raises(figures.BadWaveform):
        figures.response(time, time, np.zeros_like(time), 125.0, 1.5e-3)


def test_frequency_names_are_plain_words():
    assert figures.frequency_name(62.5) == "62p5"
    assert figures.frequency_name(1000.0) == "1000"


# the 250 Hz and 100 Hz ranges from runs side by side

def two_runs(dc_gain, tone_gain, offset, settle=6e-3, frequency=250.0):
    time = np.linspace(0, settle + 2 / frequency, 140001)
    step = (time, {"vd": np.full_like(time, offset + 0.1 * dc_gain)})
    wave = offset + 0.1 * tone_gain * np.sin(2 * math.pi * frequency * time + 0.7)
    return step, (time, {"vd": wave})


@pytest.mark.parametrize("tone_gain", [0.5, 1 / math.sqrt(2), 1.0])
def test_passband_runs_cutoff_error(tone_gain):
    result = figures.passband_runs(*two_runs(-1.0, tone_gain, 0.003), 250.0, 6e-3)
    assert result["fc_error_db"] == pytest.approx(20 * math.log10(tone_gain) + 3, abs=0.002)
    assert result["offset_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["dc_gain"] == pytest.approx(-1.0, rel=1e-6)


def test_passband_runs_keep_the_sign_of_the_gain():
    result = figures.passband_runs(*two_runs(1.0, 0.7, -0.002), 250.0, 6e-3)
    assert result["dc_gain"] == pytest.approx(1.0, rel=1e-6)
    assert result["offset_mv"] == pytest.approx(-2.0, rel=1e-6)


def test_passband_runs_with_no_gain_fail():
    with pytest.raises(figures.BadWaveform):
        figures.passband_runs(*two_runs(0.0, 0.7, 0.0), 250.0, 6e-3)


def test_passband_runs_too_short_fail():
    step, tone = two_runs(-1.0, 0.7, 0.0, settle=5e-3)
    with pytest.raises(figures.BadWaveform):
        figures.passband_runs(step, tone, 250.0, 6e-3)

# readings once a filter clock period

FILTER_PERIOD = 10 / CLOCK


def held_run(stop, value, period=FILTER_PERIOD, step=1e-6):
    """ph1 high for the first half of each filter period, vd held at value(start of the period)."""
    time = np.arange(0, stop, step)
    start = np.floor(time / period) * period
    ph1 = np.where(np.mod(time, period) < 0.5 * period - 1e-6, 1.8, 0.0)
    return time, {"vd": value(start), "ph1": ph1}


@pytest.mark.parametrize("tone_gain", [0.5, 1 / math.sqrt(2), 1.1])
def test_sampled_passband_runs_cutoff_error(tone_gain):
    settle = 16.2e-3
    step = held_run(settle + 0.2e-3, lambda t: 0.002 - 0.1 + 0 * t)
    tone = held_run(settle + 20.5e-3,
                    lambda t: 0.002 + 0.1 * tone_gain * np.sin(2 * math.pi * 100 * t + 0.3))
    result = figures.sampled_passband_runs(step, tone, 100.0, settle)
    assert result["fc_error_db"] == pytest.approx(20 * math.log10(tone_gain) + 3, abs=1e-6)
    assert result["dc_gain"] == pytest.approx(-1.0, rel=1e-9)
    assert result["offset_mv"] == pytest.approx(2.0, rel=1e-6)


def test_sampled_passband_runs_keep_the_sign_of_the_gain():
    step = held_run(16.4e-3, lambda t: 0.1 + 0 * t)
    tone = held_run(36.7e-3, lambda t: 0.07 * np.sin(2 * math.pi * 100 * t))
    assert figures.sampled_passband_runs(step, tone, 100.0, 16.2e-3)["dc_gain"] == pytest.approx(1.0)


def test_sampled_level_takes_the_last_four_readings():
    run = held_run(2e-3, lambda t: np.where(t < 1e-3, 0.3, -0.2))
    assert figures.sampled_level(run, 0.9e-3) == pytest.approx(0.3)
    assert figures.sampled_level(run, 1.9e-3) == pytest.approx(-0.2)
    with pytest.raises(figures.BadWaveform):
        figures.sampled_level(run, 0.3e-3)


def test_sampled_tone_reads_amplitude_and_mean_and_rejects_other_tones():
    instants = np.arange(128) / 6400
    values = 0.01 + 0.05 * np.sin(2 * math.pi * 100 * instants + 1.0) + 0.03 * np.sin(2 * math.pi * 200 * instants)
    mean, amplitude = figures.sampled_tone(instants, values, 100.0, 2)
    assert mean == pytest.approx(0.01, abs=1e-12)
    assert amplitude == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("count", [100, 127, 129])
def test_sampled_tone_over_broken_periods_fails(count):
    instants = np.arange(count) / 6400
    with pytest.raises(figures.BadWaveform):
        figures.sampled_tone(instants, np.sin(2 * math.pi * 100 * instants), 100.0, 2)


def test_sampled_tone_with_a_missing_reading_fails():
    instants = np.delete(np.arange(129) / 6400, 60)
    with pytest.raises(figures.BadWaveform):
        figures.sampled_tone(instants, np.sin(2 * math.pi * 100 * instants), 100.0, 2)
