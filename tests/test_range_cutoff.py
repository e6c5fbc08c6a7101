import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import range_cutoff  # noqa: E402
import powerup  # noqa: E402

PLACEHOLDER = re.compile(r"\$([A-Z_]+)")
# what spice.Run and side_by_side fill in for every run
COMMON = {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "ROOT", "KIT_CELLS", "OUTPUT"}


def placeholders(path):
    return set(PLACEHOLDER.findall(path.read_text()))


@pytest.mark.parametrize("name", sorted(range_cutoff.RANGES))
@pytest.mark.parametrize("zero", [False, True])
def test_every_placeholder_of_a_range_run_is_filled(name, zero):
    runs = range_cutoff.runs(range_cutoff.RANGES[name], zero)
    assert set(runs) == ({"step", "tone", "zero"} if zero else {"step", "tone"})
    for values in runs.values():
        assert placeholders(range_cutoff.TEMPLATE) == COMMON | set(values)


def test_range_runs_set_their_own_code():
    codes = {name: (values["SEL_HIGH"], values["SEL_LOW"])
             for name, setting in range_cutoff.RANGES.items()
             for values in [range_cutoff.runs(setting, False)["tone"]]}
    assert codes == {"250": ("0", "1"), "100": ("1", "0")}


def test_every_placeholder_of_a_powerup_run_is_filled():
    values = {"TRAMP", "STOP", "VIEW", "MAXSTEP"}
    assert placeholders(powerup.TEMPLATE) == COMMON | values


def held(stop, value, divide, step=0.5e-6):
    """An output held once a filter clock period, with ph1 high for its first half."""
    period = divide / 64e3
    time = np.arange(0, stop, step)
    start = np.floor(time / period) * period
    ph1 = np.where(np.mod(time, period) < 0.5 * period - 0.2e-6, 1.8, 0.0)
    return time, {"vd": value(start), "ph1": ph1}


@pytest.mark.parametrize("name, divide", [("250", 1), ("100", 10)])
def test_range_figures_read_gain_offset_and_zero(name, divide):
    setting = range_cutoff.RANGES[name]
    tone = setting.tone
    stop = setting.settle + 2 / tone + 0.5e-3
    waves = {
        "step": held(stop, lambda t: -0.1 + 0.001 + 0 * t, divide),
        "tone": held(stop, lambda t: 0.001 + 0.05 * np.sin(2 * math.pi * tone * t), divide),
        "zero": held(stop, lambda t: 0.0012 + 0 * t, divide),
    }
    result = range_cutoff.figures_of(setting, waves)
    assert result["dc_gain"] == pytest.approx(-1.0, rel=1e-3)
    assert result["offset_mv"] == pytest.approx(1.0, rel=2e-2)
    assert result["zero_mv"] == pytest.approx(1.2, rel=1e-6)
    hold = 1.0 if setting.sampled else math.sin(math.pi * tone / 64e3) / (math.pi * tone / 64e3)
    assert result["fc_error_db"] == pytest.approx(20 * math.log10(0.5 * hold) + 3, abs=0.01)


class FakeRun:
    folder = Path(".")


def test_range_main_prints_its_figures(monkeypatch, capsys):
    setting = range_cutoff.RANGES["100"]
    stop = setting.settle + 2 / setting.tone + 0.5e-3
    waves = {
        "step": held(stop, lambda t: -0.1 + 0 * t, 10),
        "tone": held(stop, lambda t: 0.05 * np.sin(2 * math.pi * 100 * t), 10),
    }
    monkeypatch.setattr(range_cutoff.spice, "Run", FakeRun)
    monkeypatch.setattr(range_cutoff.side_by_side, "simulate", lambda *args: waves)
    assert range_cutoff.main(["100"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert {line.split(" = ")[0] for line in lines} == {"dc_gain", "tone_gain", "fc_error_db", "offset_mv"}


def test_range_main_fails_on_a_short_run(monkeypatch, capsys):
    setting = range_cutoff.RANGES["100"]
    waves = {
        "step": held(setting.settle + 0.5e-3, lambda t: -0.1 + 0 * t, 10),
        "tone": held(setting.settle + 5e-3, lambda t: 0.05 * np.sin(2 * math.pi * 100 * t), 10),
    }
    monkeypatch.setattr(range_cutoff.spice, "Run", FakeRun)
    monkeypatch.setattr(range_cutoff.side_by_side, "simulate", lambda *args: waves)
    assert range_cutoff.main(["100"]) == 1
    assert capsys.readouterr().out == ""


def ramp_waves(cm):
    time = np.linspace(0, 1.2e-3, 1201)
    supply = np.minimum(time / 1e-3, 1.0) * 1.8
    columns = {"cm_a": np.full_like(time, 0.9 + cm), "cm_b": np.full_like(time, 0.9), "supply": supply,
               "int_rst": supply.copy(), "int_rst_b": np.zeros_like(time), "ready": np.zeros_like(time)}
    return time, columns


def test_powerup_main_prints_each_ramp_and_the_worse(monkeypatch, capsys):
    waves = {"ramp_fast": ramp_waves(0.003), "ramp_slow": ramp_waves(-0.001)}
    monkeypatch.setattr(powerup.spice, "Run", FakeRun)
    monkeypatch.setattr(powerup.side_by_side, "simulate", lambda *args: waves)
    assert powerup.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_error_fast_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(printed["cm_error_slow_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["cm_error_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert "int_rst_droop_fast_mv" in printed and "ready_slow_mv" in printed
