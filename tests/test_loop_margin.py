import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_margin  # noqa: E402

FREQUENCY = np.logspace(-3, 8, 221)


def two_pole(dc, p1, p2, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def exact(dc, p1, p2):
    """Unity crossing and margin of a two-pole loop, by bisection on the magnitude."""
    low, high = p1, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(dc, p1, p2, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    phase = -math.degrees(math.atan(low / p1) + math.atan(low / p2))
    return low, 180 + phase


@pytest.mark.parametrize("p2", [0.5e6, 1e6, 3e6])
def test_two_pole_margin(p2):
    ugf, pm = loop_margin.margin(FREQUENCY, two_pole(1e4, 100, p2))
    want_ugf, want_pm = exact(1e4, 100, p2)
    assert pm == pytest.approx(want_pm, abs=0.5)
    assert ugf == pytest.approx(want_ugf, rel=0.02)


def test_margin_sees_a_factor_of_two_in_gain():
    _, pm = loop_margin.margin(FREQUENCY, two_pole(1e4, 100, 1e6))
    _, pm_double = loop_margin.margin(FREQUENCY, two_pole(2e4, 100, 1e6))
    assert pm - pm_double > 10


def test_loop_past_minus_180_has_a_negative_margin():
    third = two_pole(1e4, 100, 1e6) / (1 + 2j * math.pi * FREQUENCY / (2 * math.pi * 2e5)) ** 2
    assert loop_margin.margin(FREQUENCY, third)[1] < 0


def test_margin_reads_through_a_turn_below_the_crossing():
    # three zeros and three poles well below the crossing turn the phase by a full 270 degrees and back
    s = 2j * math.pi * FREQUENCY
    turn = ((1 + s / (2 * math.pi * 1e-2)) / (1 + s / (2 * math.pi * 1e1)) * 1e-3) ** 3
    gain = two_pole(1e4, 100, 1e6)
    assert loop_margin.margin(FREQUENCY, gain * turn)[1] == pytest.approx(loop_margin.margin(FREQUENCY, gain)[1], abs=1)


def test_positive_feedback_has_no_margin():
    with pytest.raises(loop_margin.BadLoop):
        loop_margin.margin(FREQUENCY, -two_pole(1e4, 100, 1e6))


def test_worst_configuration_in_either_order():
    good, bad = two_pole(1e4, 100, 3e6), two_pole(1e4, 100, 0.5e6)
    cm = two_pole(1e3, 100, 1e6)
    for first, second in ((good, bad), (bad, good)):
        result = loop_margin.figures(FREQUENCY, {"t_dm_a1_1k": first, "t_dm_b2_250": second, "t_cm_a1_1k": cm})
        assert result["pm_deg"] == pytest.approx(exact(1e4, 100, 0.5e6)[1], abs=0.5)
        assert result["cm_pm_deg"] == pytest.approx(exact(1e3, 100, 1e6)[1], abs=0.5)


def test_positive_common_mode_loop_leaves_cm_pm_unprinted():
    loops = {"t_dm_a1_1k": two_pole(1e4, 100, 1e6), "t_cm_a1_1k": two_pole(1e3, 100, 1e6),
             "t_cm_b1_1k": -two_pole(1e3, 100, 1e6)}
    result = loop_margin.figures(FREQUENCY, loops)
    assert "cm_pm_deg" not in result and "pm_deg" in result


def write(path, loops):
    names = " ".join(f"{name} {name}" for name in loops)
    rows = []
    for k, f in enumerate(FREQUENCY):
        rows.append(" ".join([f"{f:.9e}"] + [f"{v[k].real:.9e} {v[k].imag:.9e}" for v in loops.values()]))
    path.write_text(f"frequency {names}\n" + "\n".join(rows) + "\n")


def test_main_reads_a_wrdata_file(tmp_path, monkeypatch, capsys):
    write(tmp_path / "loop.dat", {"t_dm_a1_1k": two_pole(1e4, 100, 1e6), "t_cm_a1_1k": two_pole(1e3, 100, 1e6)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_margin.main(["loop.dat"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = " in out and "cm_pm_deg = " in out


@pytest.mark.parametrize("text", [
    "",
    "time t t\n1 1 0\n2 1 0\n",
    "frequency t u\n1 1 0\n2 1 0\n",
    "frequency t t\n1 1 0\n2 x 0\n",
    "frequency t t\n1 1 0\n2 1\n",
    "frequency t t\n2 1 0\n1 1 0\n",
    "frequency t t\n1 1 0\n2 inf 0\n",
])
def test_garbled_files_fail(tmp_path, text):
    (tmp_path / "loop.dat").write_text(text)
    with pytest.raises(loop_margin.BadLoop):
        loop_margin.read_complex(tmp_path / "loop.dat")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_margin.main(["absent.dat"]) == 1


def test_no_differential_loop_fails():
    with pytest.raises(loop_margin.BadLoop):
        loop_margin.figures(FREQUENCY, {"t_cm_a1_1k": two_pole(1e3, 100, 1e6)})
