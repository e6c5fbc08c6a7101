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
    assert powerup_views.judge(figures(), figures()) == {"fast": [], "slow": []}


@pytest.mark.parametrize("events, gates", [(3.0, 3.6), (3.6, 3.0)])
def test_views_apart_by_more_than_half_a_millivolt_fail_either_way(events, gates):
    faults = powerup_views.judge(figures(events, gates), figures())
    assert len(faults["fast"]) == 3 and len(faults["slow"]) == 3 and "differ by" in faults["fast"][0]


def test_views_apart_only_at_half_the_step_fail_that_ramp():
    fine = figures()
    fine[("ss_1v62_0c", "events", "fast")]["cm_error"] = 3.7
    faults = powerup_views.judge(figures(), fine)
    assert faults == {"fast": ["at ss_1v62_0c the reset common modes differ by +0.60 mV at half the time step"],
                      "slow": []}


def test_a_reset_that_droops_fails():
    found = figures()
    found[("ss_1v62_0c", "gates", "slow")]["int_rst_droop"] = 400.0
    assert powerup_views.judge(found, figures()) == {
        "fast": [], "slow": ["at ss_1v62_0c, gates: int_rst_droop reads 400.0 mV"]}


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


def test_step_moves_are_each_view_fine_run_less_its_own():
    found = figures(cm_events=3.0, cm_gates=2.5)
    fine = figures(cm_events=3.2, cm_gates=2.4)
    moves = powerup_views.step_moves(found, fine)
    assert moves[("tt_1v80_27c", "events", "fast")] == pytest.approx(0.2)
    assert moves[("ff_1v98_70c", "gates", "slow")] == pytest.approx(-0.1)


def test_a_figure_that_moves_with_the_step_leaves_its_ramp_undecided():
    moves = {("tt_1v80_27c", "events", "fast"): 0.01, ("tt_1v80_27c", "events", "slow"): 0.0,
             ("tt_1v80_27c", "gates", "fast"): -0.51, ("ss_1v62_0c", "gates", "slow"): 0.02}
    assert powerup_views.undecided(moves) == {
        "fast": ["at tt_1v80_27c the gates view moved -0.51 mV at half the time step"], "slow": []}
    assert powerup_views.undecided({key: 0.04 for key in moves}) == {"fast": [], "slow": []}
    assert powerup_views.undecided({key: -0.06 for key in moves})["slow"] != []


def test_the_quarter_step_reads_the_fast_ramp_alone(tmp_path):
    for corner in powerup_views.CORNERS:
        folder = tmp_path / "spec" / "powerup_gates_quarter" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("cm_error_fast_mv = 2.08\nint_rst_droop_fast_mv = 0.27\n"
                                        "int_rst_b_fast_mv = 0.44\nready_fast_mv = 0.05\n")
    quarter = powerup_views.read_figures(tmp_path, powerup_views.QUARTER, ramps=("fast",))
    assert quarter[("ss_1v62_0c", "gates", "fast")]["cm_error"] == 2.08
    assert ("ss_1v62_0c", "gates", "slow") not in quarter
