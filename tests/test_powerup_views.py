import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import powerup_views  # noqa: E402
import summarise  # noqa: E402


def figures(cm_events=3.0, cm_gates=3.1, droop=0.1, low=0.0):
    found = {}
    for corner in powerup_views.CORNERS:
        for view, cm in (("events", cm_events), ("gates", cm_gates)):
            for ramp in powerup_views.RAMPS:
                found[(corner, view, ramp)] = {"cm_error": cm, "int_rst_droop": droop,
                                               "int_rst_b": low, "ready": low}
    return found


def test_agreeing_views_pass():
    assert powerup_views.judge(figures()) == []


@pytest.mark.parametrize("events, gates", [(3.0, 3.6), (3.6, 3.0)])
def test_views_apart_by_more_than_half_a_millivolt_fail_either_way(events, gates):
    faults = powerup_views.judge(figures(events, gates))
    assert len(faults) == 6 and "differ by" in faults[0]


def test_a_reset_that_droops_fails():
    found = figures()
    found[("ss_1v62_0c", "gates", "slow")]["int_rst_droop"] = 400.0
    assert powerup_views.judge(found) == ["ss_1v62_0c slow ramp, gates: int_rst_droop reads 400.0 mV"]


def test_a_run_without_its_figures_fails(tmp_path):
    with pytest.raises(summarise.BadRecord):
        powerup_views.read_figures(tmp_path)


def test_figures_are_read_from_each_run(tmp_path):
    for corner in powerup_views.CORNERS:
        for view, bench in powerup_views.VIEWS.items():
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{figure}_{ramp}_mv = {1.5 if view == 'events' else 2.5}"
                     for figure in ("cm_error", "int_rst_droop", "int_rst_b", "ready")
                     for ramp in powerup_views.RAMPS]
            (folder / "run.log").write_text("\n".join(lines) + "\n")
    found = powerup_views.read_figures(tmp_path)
    assert found[("tt_1v80_27c", "events", "fast")]["cm_error"] == 1.5
    assert found[("ff_1v98_70c", "gates", "slow")]["ready"] == 2.5


def test_step_moves_are_each_view_less_its_fine_run():
    found = figures(cm_events=3.0, cm_gates=2.5)
    fine = figures(cm_events=3.2, cm_gates=2.4)
    moves = powerup_views.step_moves(found, fine)
    assert moves[("events", "fast")] == pytest.approx(-0.2)
    assert moves[("gates", "slow")] == pytest.approx(0.1)


def test_a_figure_that_moves_with_the_step_leaves_the_agreement_undecided():
    moves = {("events", "fast"): 0.01, ("events", "slow"): 0.0, ("gates", "fast"): -0.51,
             ("gates", "slow"): 0.02}
    assert powerup_views.undecided(moves) == [
        "at tt_1v80_27c, the gates view's fast ramp moved -0.51 mV at half the time step"]
    assert powerup_views.undecided({key: 0.04 for key in moves}) == []
