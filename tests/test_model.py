import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import biquad  # noqa: E402
import kolvi_model as km  # noqa: E402
import netlist  # noqa: E402
import run_model  # noqa: E402
import spice  # noqa: E402

FS = biquad.FS


# Parts with a known answer

def ideal_ota(gain=1e9, curvature=0.0):
    levels = np.linspace(-0.9, 0.9, 9)
    inverse = 1 / gain + curvature * levels ** 2
    frequency = np.geomspace(0.5, 1e7, 200)
    return km.Ota(levels, 1 / inverse, 1e6, frequency, np.full_like(frequency, 1e-12))


def ideal_branch(gain=1.0, third=0.0, density=1e-12, tones=None):
    stair = np.linspace(-0.6, 0.6, 7)
    frequency = np.geomspace(0.5, 5e6, 400)
    return km.SamplingBranch(stair, gain * stair + third * stair ** 3, tones or {1e3: gain},
                             frequency, np.full_like(frequency, density))


def ideal_switch():
    levels = np.linspace(0.6, 1.2, 7)
    return km.Switch(levels, np.full(7, 1e3), np.array([0.6, 0.9, 1.2]), np.zeros(3), 0.9)


def design_parts():
    caps = biquad.solve()
    return km.Parts(c1=caps.c1, c2=caps.c2, c3=caps.c3, c4=caps.c4, ca=caps.ca, cb=caps.cb,
                    summing_a=0.0, summing_b=0.0)


def ideal_filter(**branch):
    return km.Filter(design_parts(), ideal_ota(), ideal_branch(**branch), ideal_switch(), 27.0)


# kT/C

def test_ktc_of_one_capacitor():
    # kT/C of 1 pF at 27 C is 64.4 uV rms
    assert km.ktc_rms(1e-12, 27.0) == pytest.approx(64.36e-6, rel=1e-3)
    assert km.ktc_rms(0.5e-12, 27.0) == pytest.approx(math.sqrt(2) * 64.36e-6, rel=1e-3)


def test_ktc_share_of_c1_at_the_output():
    # a charge variance of 4kTC1 a period, white, through VB/q; at DC the gain from charge into A
    # to VB is 1/C2, so the density there is 8kTC1/fs/C2^2
    model = ideal_filter()
    caps = model.parts
    kt = km.BOLTZMANN * (27.0 + 273.15)
    f = np.array([1.0])
    to_a = abs(complex(model.charge_response(f, "a")[0])) ** 2
    assert to_a == pytest.approx(1 / caps.c2 ** 2, rel=1e-3)
    _, powers = model.output_noise()
    low = 8 * kt * caps.c1 / FS / caps.c2 ** 2
    # the band reaches the cutoff, where the response falls, so the share lies below low * 1 kHz
    assert 0.5 * low * 1e3 < powers["ktc_c1"] < low * 1e3


def test_noise_grows_with_temperature_as_kt():
    cold = km.Filter(design_parts(), ideal_ota(), ideal_branch(), ideal_switch(), 0.0)
    hot = km.Filter(design_parts(), ideal_ota(), ideal_branch(), ideal_switch(), 70.0)
    ratio = hot.output_noise()[1]["ktc_c3"] / cold.output_noise()[1]["ktc_c3"]
    assert ratio == pytest.approx(343.15 / 273.15, rel=1e-9)


def test_dynamic_range_of_a_known_noise():
    model = ideal_filter()
    rms, _ = model.output_noise()
    assert model.dynamic_range_db() == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / rms))


# Response

def test_ideal_filter_is_the_sizing_model():
    model = ideal_filter()
    caps = biquad.solve()
    for f in (0.0, 200.0, 1e3, 5e3):
        assert complex(model.response(f)) == pytest.approx(complex(biquad.output_response(caps, f)),
                                                           rel=1e-6)
    assert model.gain_db(1e3) - model.gain_db(0) == pytest.approx(
        20 * math.log10(abs(complex(biquad.output_response(caps, 1e3)))), abs=1e-6)


def test_dc_gain_sign_and_value():
    # C1 = C2, so the biquad inverts with unity gain at DC
    assert complex(ideal_filter().response(0.0)).real == pytest.approx(-1.0, rel=1e-6)


def test_finite_gain_loses_gain_in_proportion():
    parts = design_parts()
    ideal = km.Filter(parts, ideal_ota(1e9), ideal_branch(), ideal_switch(), 27.0)
    finite = km.Filter(parts, ideal_ota(1e3), ideal_branch(), ideal_switch(), 27.0)
    loss = ideal.gain_db(0) - finite.gain_db(0)
    # A's static error is (C1 + C2)/C1 / A of its swing, and B's too, at DC about 2/A + 1/A
    assert 0.5 * 3 / 1e3 * 8.686 < loss < 2 * 3 / 1e3 * 8.686


def test_first_order_prefilter_gain():
    # a first-order prefilter with its pole at 10 kHz passes 1 kHz at 1/sqrt(1.01)
    pole = 10e3
    tone = 1 / abs(1 + 1j * 1e3 / pole)
    model = ideal_filter(tones={1e3: tone})
    expected = 20 * math.log10(tone * abs(complex(biquad.output_response(biquad.solve(), 1e3))))
    assert model.gain_db(1e3) == pytest.approx(expected, abs=1e-6)
    assert model.gain_db(1e3) - ideal_filter().gain_db(1e3) == pytest.approx(
        -10 * math.log10(1.01), abs=1e-6)


def test_alias_lands_at_the_clock_difference():
    model = ideal_filter(tones={63e3: 0.1, 1e3: 1.0})
    expected = 20 * math.log10(0.1 * abs(complex(model.response(1e3))))
    assert model.alias_db(63e3) == pytest.approx(expected, abs=1e-9)


def test_missing_tone_fails():
    with pytest.raises(km.ModelError):
        ideal_filter().alias_db(65e3)


# Distortion

def test_thd_of_a_known_cubic():
    # y = x + k x^3 with x = A sin: HD3 = k A^2 / 4 over the fundamental A (1 + 3 k A^2 / 4)
    periods, points = 10, 3200
    x = 0.6 * np.sin(2 * np.pi * periods * np.arange(points) / points)
    k = 0.01
    expected = 20 * math.log10(k * 0.36 / 4 / (1 + 3 * k * 0.36 / 4))
    assert km.thd_dbc(x + k * x ** 3, periods) == pytest.approx(expected, abs=1e-6)
    assert km.thd_dbc(x - k * x ** 3, periods) == pytest.approx(
        20 * math.log10(k * 0.36 / 4 / (1 - 3 * k * 0.36 / 4)), abs=1e-6)


def test_thd_of_a_pure_tone_is_very_low():
    x = np.sin(2 * np.pi * 5 * np.arange(1000) / 1000)
    assert km.thd_dbc(x, 5) < -200


def test_thd_of_a_short_record_fails():
    with pytest.raises(km.ModelError):
        km.thd_dbc(np.sin(2 * np.pi * 5 * np.arange(50) / 50), 5)


def test_branch_cubic_reaches_the_filter_output():
    # a third-order term of the held input gives its HD3 at the output, less the filter's own
    # gain at 600 Hz against 200 Hz
    k = 0.02
    model = ideal_filter(third=k)
    caps = biquad.solve()
    shape = abs(complex(biquad.output_response(caps, 600.0)) / complex(biquad.output_response(caps, 200.0)))
    expected = 20 * math.log10(k * 0.36 / 4 * shape / (1 + 3 * k * 0.36 / 4))
    assert model.thd_dbc(periods=10) == pytest.approx(expected, abs=0.05)


def test_ota_curvature_gives_distortion_and_its_sign_does_not_hide_it():
    parts = design_parts()
    flat = km.Filter(parts, ideal_ota(1e4), ideal_branch(), ideal_switch(), 27.0)
    bent = km.Filter(parts, ideal_ota(1e4, 5e-5), ideal_branch(), ideal_switch(), 27.0)
    other = km.Filter(parts, ideal_ota(1e4, -5e-5), ideal_branch(), ideal_switch(), 27.0)
    assert flat.thd_dbc(periods=10) < -150
    assert -110 < bent.thd_dbc(periods=10) < -60
    assert other.thd_dbc(periods=10) == pytest.approx(bent.thd_dbc(periods=10), abs=0.5)


def test_ota_error_integrates_the_inverse_gain():
    ota = ideal_ota(1e4, 5e-5)
    # e(v) = v / A + c v^3 / 3
    assert ota.error(0.6) == pytest.approx(0.6 / 1e4 + 5e-5 * 0.216 / 3, rel=1e-6)
    assert ota.dc_gain == pytest.approx(1e4, rel=1e-6)


# Clock feedthrough

def test_feedthrough_scales_with_charge():
    switch = km.Switch(np.linspace(0.6, 1.2, 7), np.full(7, 1e3), np.array([0.6, 0.9, 1.2]),
                       np.array([1e-15, 2e-15, 3e-15]), 0.9)
    model = km.Filter(design_parts(), ideal_ota(), ideal_branch(), switch, 27.0)
    assert model.feedthrough_mv() == pytest.approx(1e3 * 4 * 2e-15 / model.parts.c2)


# Simulation outputs

def test_printed_figures():
    assert spice.printed("gain0 = 3.6e+04\nnoise\nlevel1 = -2.0e-01\n") == {"gain0": 3.6e4, "level1": -0.2}


def test_missing_printed_figure_fails():
    with pytest.raises(km.ModelError):
        spice.need({"gain0": 1.0}, ["gain0", "gain1"], "ota.sp")


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(km.ModelError):
        spice.read_columns(tmp_path / "nothing.dat", ["density"])


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "ota_noise.dat"
    path.write_text(" frequency density\n 1 2e-8\n 2 not-a-number\n")
    with pytest.raises(km.ModelError):
        spice.read_columns(path, ["density"])
    path.write_text(" frequency density\n 1 2e-8\n 2 nan\n")
    with pytest.raises(km.ModelError):
        spice.read_columns(path, ["density"])
    path.write_text(" frequency other\n 1 2e-8\n 2 3e-8\n")
    with pytest.raises(km.ModelError):
        spice.read_columns(path, ["density"])


def test_falling_edges_and_hold():
    time = np.linspace(0, 4, 401)
    gate = (np.floor(time) % 2 == 0).astype(float)
    edges = spice.falling_edges(time, gate)
    assert edges == pytest.approx([0.995, 2.995], abs=1e-9)
    value = time * 10
    assert spice.held(time, value, np.array([2.0]), 0.5)[0] == pytest.approx(15.0)


def test_sine_amplitude_at_uneven_times():
    time = np.sort(np.random.default_rng(1).uniform(0, 2e-3, 100))
    value = 0.3 * np.sin(2 * np.pi * 1e3 * time + 0.4) + 0.01
    assert run_model.sine_amplitude(time, value, 1e3) == pytest.approx(0.3, rel=1e-9)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include $SIGNOFF_HEADER\nr1 a 0 1k\n.control\n"
                    "set num_threads=1\nop\nprint v(nowhere)\n.endc\n.end\n")
    run = spice.Run({"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                     "SIGNOFF_NETLIST": str(cells), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                     "SIGNOFF_CORNER": "tt_1v80_27c"})
    with pytest.raises(km.ModelError):
        run.simulate(deck, [])
    good = tmp_path / "good.sp"
    good.write_text("good deck\n.include $SIGNOFF_HEADER\nv1 a 0 1\nr1 a 0 1k\n.control\n"
                    "set num_threads=1\nop\nlet level = v(a)\nprint level\n.endc\n.end\n")
    assert run.simulate(good, [])["level"] == pytest.approx(1.0)
    with pytest.raises(km.ModelError):
        run.simulate(good, ["never_written.dat"])


def test_unknown_placeholder_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    run = spice.Run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                     "SIGNOFF_NETLIST": str(header), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                     "SIGNOFF_CORNER": "tt_1v80_27c"})
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $BRANCH\n")
    with pytest.raises(km.ModelError):
        run.render(deck)


def render_run(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    monkeypatch.setattr(spice, "ROOT", root)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    run = spice.Run({"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                     "SIGNOFF_NETLIST": str(header), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                     "SIGNOFF_CORNER": "tt_1v80_27c"})
    run.values["ROOT"] = str(root)
    return root, run


def test_render_fills_placeholders_in_included_project_files(tmp_path, monkeypatch):
    root, run = render_run(tmp_path, monkeypatch)
    (root / "benches" / "view.inc").write_text(".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    (root / "benches" / "top.inc").write_text("* top\n.include benches/view.inc\n")
    deck = root / "deck.sp"
    deck.write_text("title\n.include $SIGNOFF_HEADER\n.include $ROOT/benches/top.inc\n.end\n")
    text = run.render(deck)
    assert f'sim_args=["{root}/build/x.vvp"]' in text
    assert f".include {tmp_path / 'header.spice'}" in text
    assert ".include benches" not in text and "$" not in text


def test_render_leaves_built_files_included(tmp_path, monkeypatch):
    root, run = render_run(tmp_path, monkeypatch)
    (root / "build").mkdir()
    (root / "build" / "cells.spice").write_text("* $NOT_FILLED\n")
    deck = root / "deck.sp"
    deck.write_text("title\n.include $ROOT/build/cells.spice\n")
    assert f".include {root}/build/cells.spice" in run.render(deck)


@pytest.mark.parametrize("body", ["title\n.include benches/missing.inc\n",
                                  "title\n.include benches/self.inc\n"])
def test_render_of_a_missing_or_circular_include_fails(tmp_path, monkeypatch, body):
    root, run = render_run(tmp_path, monkeypatch)
    (root / "benches" / "self.inc").write_text(".include benches/self.inc\n")
    deck = root / "deck.sp"
    deck.write_text(body)
    with pytest.raises(km.ModelError):
        run.render(deck)


def test_included_files_follow_root_placeholders(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "view.inc").write_text("Xa a b sky130_fd_sc_hd__buf_1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $SIGNOFF_HEADER\n.include $ROOT/benches/view.inc\n")
    assert netlist.included(deck, tmp_path) == [deck, tmp_path / "benches" / "view.inc"]


def test_lone_dollar_starts_a_comment_and_placeholders_stay():
    lines = netlist.logical_lines("Xa a b c $ comment\n+ d\n.include $ROOT/x.inc\n")
    assert [line.split() for line in lines] == [["Xa", "a", "b", "c", "d"], [".include", "$ROOT/x.inc"]]


def test_run_outside_signoff_fails():
    with pytest.raises(km.ModelError):
        spice.Run({})


# Netlist

def test_branch_is_the_biquad_own_c1():
    lines = netlist.subcircuit((ROOT / "spice" / "kolvi_biquad.spice").read_text(), "kolvi_biquad")
    branch = netlist.sampling_branch(lines, "c1")
    assert "XSC1P_1 c1p_in inp ph1d ph1db vdd vss kolvi_switch" in branch
    assert branch.count("kolvi_switch") == 8
    assert "XC2" not in branch


def test_capacitor_instances_of_every_group():
    lines = netlist.subcircuit((ROOT / "spice" / "kolvi_biquad.spice").read_text(), "kolvi_biquad")
    _, keys = netlist.capacitor_deck(lines)
    assert ("c1", "p") in keys and ("cb_bank", "n") in keys


def test_group_without_instances_fails():
    lines = ["XC1_P1 a b sky130_fd_pr__cap_mim_m3_1 w=15 l=15"]
    with pytest.raises(netlist.NetlistError):
        netlist.mim_instances(lines)


def test_kit_cells_taken_only_when_missing():
    library = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 a b c d e\n.ends\n"
               ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\nXR0 a b c\n.ends\n")
    text = "Xa in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1\nXb 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1\n"
    defined = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    cells = netlist.kit_cells([text], defined, library)
    assert "conb_1" in cells and "inv_1" not in cells
    with pytest.raises(netlist.NetlistError):
        netlist.kit_cells(["Xc a b sky130_fd_sc_hd__nand2_1\n"], defined, library)


@pytest.mark.parametrize("deck", sorted((ROOT / "model" / "decks").glob("*.sp")), ids=lambda p: p.name)
def test_model_deck_runs_one_thread_and_takes_signoff_circuit(deck):
    from test_decks import one_thread
    text = deck.read_text()
    assert one_thread(text)
    assert ".include $SIGNOFF_HEADER" in text and ".include $SIGNOFF_NETLIST" in text
    if "noise" in text:
        assert "klu" not in text.lower()


# Noise density of each source

def test_density_of_c1_at_low_frequency():
    # at 1 Hz the charge gain into A is 1/C2, so kT/C of C1 gives 8kTC1/fs/C2^2
    model = ideal_filter()
    caps = model.parts
    kt = km.BOLTZMANN * (27.0 + 273.15)
    density = model.noise_densities(np.array([1.0]))
    assert density["ktc_c1"][0] == pytest.approx(8 * kt * caps.c1 / FS / caps.c2 ** 2, rel=1e-3)
    assert density["ktc_c3"][0] > 0 and set(density) == set(model.output_noise(points=50)[1])


def test_densities_integrate_to_the_shares():
    model = ideal_filter()
    f = np.geomspace(*km.BAND, 4000)
    density = model.noise_densities(f)
    _, powers = model.output_noise()
    for name, power in powers.items():
        assert np.trapezoid(density[name], f) == pytest.approx(power, rel=1e-12)


# Spectrum of a record

def test_spectrum_of_a_known_harmonic():
    periods, points = 10, 2000
    phase = 2 * np.pi * periods * np.arange(points) / points
    harmonic, level = km.spectrum_dbc(0.6 * np.sin(phase) + 0.006 * np.sin(3 * phase), periods)
    assert harmonic[3 * periods] == pytest.approx(3.0)
    assert level[periods] == pytest.approx(0.0, abs=1e-9)
    assert level[3 * periods] == pytest.approx(-40.0, abs=1e-6)
    _, half = km.spectrum_dbc(0.6 * np.sin(phase) + 0.003 * np.sin(3 * phase), periods)
    assert half[3 * periods] == pytest.approx(-46.02, abs=0.01)


def test_spectrum_without_fundamental_fails():
    with pytest.raises(km.ModelError):
        km.spectrum_dbc(np.zeros(100), 5)


# Prefilter pole

def one_pole_branch(gain, pole):
    tones = {f: gain / math.sqrt(1 + (f / pole) ** 2) for f in (1e3, 63e3, 65e3)}
    return ideal_branch(gain=gain, tones=tones)


def test_pole_of_a_known_branch():
    branch = one_pole_branch(0.99, 10e3)
    assert branch.pole() == pytest.approx((0.99, 10e3), rel=1e-9)
    assert branch.smooth_gain(20e3) == pytest.approx(0.99 / math.sqrt(5), rel=1e-9)
    assert one_pole_branch(0.99, 20e3).pole()[1] == pytest.approx(20e3, rel=1e-9)


def test_branch_that_does_not_fall_fails():
    with pytest.raises(km.ModelError):
        ideal_branch(tones={1e3: 1.0, 63e3: 1.0, 65e3: 1.01}).pole()
    with pytest.raises(km.ModelError):
        ideal_branch(tones={1e3: 1.0}).pole()


def test_alias_line_meets_the_alias_figures():
    model = km.Filter(design_parts(), ideal_ota(), one_pole_branch(0.99, 10e3), ideal_switch(), 27.0)
    held, chain = model.alias_line_db(np.array([63e3, 65e3, 64e3]))
    assert chain[0] == pytest.approx(model.alias_db(63e3), abs=1e-9)
    assert chain[1] == pytest.approx(model.alias_db(65e3), abs=1e-9)
    # at the clock the alias lands at DC, where the biquad passes it at unity
    assert chain[2] == pytest.approx(held[2], abs=1e-4)
    assert held[0] == pytest.approx(20 * math.log10(0.99 / math.sqrt(1 + 6.3 ** 2)), abs=1e-9)


def test_gain_line_is_held_gain_times_biquad():
    model = km.Filter(design_parts(), ideal_ota(), one_pole_branch(0.99, 10e3), ideal_switch(), 27.0)
    caps = biquad.solve()
    expected = 20 * math.log10(0.99 / math.sqrt(1.01) * abs(complex(biquad.output_response(caps, 1e3))))
    assert model.gain_line_db(1e3) == pytest.approx(expected, abs=1e-6)


def test_bank_gives_the_250_hz_range():
    caps = biquad.solve()
    parts = km.Parts(c1=caps.c1, c2=caps.c2, c3=caps.c3, c4=caps.c4, ca=caps.ca, cb=caps.cb,
                     summing_a=0.0, summing_b=0.0, ca_bank=caps.ca_bank, cb_bank=caps.cb_bank)
    model = km.Filter(parts.with_bank(), ideal_ota(), ideal_branch(), ideal_switch(), 27.0)
    for f in (100.0, 250.0, 1e3):
        assert complex(model.response(f)) == pytest.approx(
            complex(biquad.output_response(caps.with_bank(), f)), rel=1e-6)


# Fitted model on file

def fitted_filter():
    parts = km.Parts(**dict(vars(design_parts()), summing_a=30e-15, summing_b=20e-15,
                            ca_bank=20e-12, cb_bank=15e-12))
    switch = km.Switch(np.linspace(0.6, 1.2, 7), np.linspace(900, 1500, 7), np.array([0.6, 0.9, 1.2]),
                       np.array([1e-15, 2e-15, 4e-15]), 0.9)
    tones = {f: 0.99 / math.sqrt(1 + (f / 9.6e3) ** 2) for f in (1e3, 63e3, 65e3)}
    return km.Filter(parts, ideal_ota(1e4, 5e-5), ideal_branch(0.99, 0.01, 3e-8, tones), switch, 27.0)


def test_fit_file_rebuilds_the_same_figures(tmp_path):
    model = fitted_filter()
    path = tmp_path / "model_fit.json"
    km.write_fit(path, model, "tt_1v80_27c", 1.8)
    assert path.stat().st_size < 50e3
    again, record = km.read_fit(path)
    assert (record["corner"], record["temperature"], record["vdd"]) == ("tt_1v80_27c", 27.0, 1.8)
    assert again.parts == model.parts
    assert run_model.figures(again) == run_model.figures(model)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(km.ModelError, match="missing"):
        km.read_fit(tmp_path / "model_fit.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"kolvi model fit 1"', '"kolvi model fit 0"'),
    lambda text: text.replace('"gbw"', '"bandwidth"'),
    lambda text: text.replace('"corner": "tt_1v80_27c"', '"corner": ""'),
    lambda text: text.replace('"vcm": 0.9', '"vcm": "0.9"'),
    lambda text: text.replace('"temperature": 27.0', '"temperature": NaN'),
    lambda text: text.replace('"c4":', '"c5":'),
    lambda text: text.replace('"stair_in": [', '"stair_in": ["low", '),
], ids=["cut", "format", "key", "corner", "string", "nan", "part", "array"])
def test_garbled_fit_file_fails(tmp_path, garble):
    path = tmp_path / "model_fit.json"
    km.write_fit(path, fitted_filter(), "tt_1v80_27c", 1.8)
    text = path.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    with pytest.raises(km.ModelError):
        km.read_fit(path)


# Distortion term by term

import thd_terms  # noqa: E402


def test_each_term_alone_keeps_only_its_own_distortion():
    parts = design_parts()
    model = km.Filter(parts, ideal_ota(1e4, 5e-5), ideal_branch(third=0.02), ideal_switch(), 27.0)
    terms = thd_terms.variants(model)
    branch_only = km.Filter(parts, ideal_ota(1e4), ideal_branch(third=0.02), ideal_switch(), 27.0)
    ota_only = km.Filter(parts, ideal_ota(1e4, 5e-5), ideal_branch(), ideal_switch(), 27.0)
    assert terms["sampling branch alone"].thd_dbc(periods=10) == pytest.approx(
        branch_only.thd_dbc(periods=10), abs=0.1)
    assert terms["OTA gain curve alone"].thd_dbc(periods=10) == pytest.approx(
        ota_only.thd_dbc(periods=10), abs=0.1)
    assert terms["switch settling alone"].thd_dbc(periods=10) < -150


def test_term_harmonics_of_a_known_cubic():
    model = ideal_filter(third=0.02)
    caps = biquad.solve()
    shape = abs(complex(biquad.output_response(caps, 600.0)) / complex(biquad.output_response(caps, 200.0)))
    thd, (h3, h5, h7) = thd_terms.harmonics(thd_terms.variants(model)["sampling branch alone"], periods=10)
    assert h3 == pytest.approx(20 * math.log10(0.02 * 0.36 / 4 * shape / (1 + 3 * 0.02 * 0.36 / 4)), abs=0.05)
    assert h5 < h3 - 40 and h7 < h3 - 40
    assert thd == pytest.approx(h3, abs=0.1)


def test_term_table_of_a_missing_fit_fails(tmp_path):
    assert thd_terms.main([str(tmp_path / "model_fit.json")]) == 1
