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
SLOW_FS = biquad.SLOW_FS


# Parts with a known answer

def ideal_ota(gain=1e9, curvature=0.0):
    levels = np.linspace(-0.9, 0.9, 9)
    inverse = 1 / gain + curvature * levels ** 2
    frequency = np.geomspace(0.5, 1e7, 200)
    return km.Ota(levels, 1 / inverse, 1e6, frequency, np.full_like(frequency, 1e-12))


def ideal_branch(gain=1.0, third=0.0, density=1e-12, tones=None, fs=FS):
    stair = np.linspace(-0.6, 0.6, 7)
    frequency = np.geomspace(0.5, 5e6, 400)
    return km.SamplingBranch(stair, gain * stair, tones or {fs / 64: gain}, frequency,
                             np.full_like(frequency, density), fs, stair, gain * stair + third * stair ** 3)


def ideal_switch():
    levels = np.linspace(0.6, 1.2, 7)
    return km.Switch(levels, np.full(7, 1e3), np.array([0.6, 0.9, 1.2]), np.zeros(3), 0.9)


def design_parts():
    caps = biquad.solve()
    return km.Parts(c1=caps.c1, c2=caps.c2, c3=caps.c3, c4=caps.c4, ca=caps.ca, cb=caps.cb,
                    summing_a=0.0, summing_b=0.0)


def ideal_filter(slow_branch=None, **branch):
    return km.Filter(design_parts(), ideal_ota(), ideal_branch(**branch), ideal_switch(), 27.0,
                     slow_branch)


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

def one_pole_branch(gain, pole, fs=FS):
    tones = {f: gain / math.sqrt(1 + (f / pole) ** 2) for f in (fs / 64, fs * 63 / 64, fs * 65 / 64)}
    return ideal_branch(gain=gain, tones=tones, fs=fs)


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
    slow_tones = {f: 0.98 / math.sqrt(1 + (f / 0.96e3) ** 2) for f in (100.0, 6300.0, 6500.0)}
    return km.Filter(parts, ideal_ota(1e4, 5e-5), ideal_branch(0.99, 0.01, 3e-8, tones), switch, 27.0,
                     ideal_branch(0.98, 0.02, 1e-7, slow_tones, SLOW_FS))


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
    lambda text: text.replace('"kolvi model fit 3"', '"kolvi model fit 2"'),
    lambda text: text.replace('"gbw"', '"bandwidth"'),
    lambda text: text.replace('"corner": "tt_1v80_27c"', '"corner": ""'),
    lambda text: text.replace('"vcm": 0.9', '"vcm": "0.9"'),
    lambda text: text.replace('"temperature": 27.0', '"temperature": NaN'),
    lambda text: text.replace('"c4":', '"c5":'),
    lambda text: text.replace('"stair_in": [', '"stair_in": ["low", '),
    lambda text: text.replace('"slow_branch"', '"slow"'),
    lambda text: text.replace('"fs": 6400.0', '"fs": 64000.0'),
    lambda text: text.replace('"fs": 64000.0', '"fs": 6400.0'),
    lambda text: text.replace('"fs": 6400.0', '"fs": "6400"'),
    lambda text: text.replace('"fs": 6400.0,', ''),
    lambda text: text.replace('"level_in"', '"levels_in"', 1),
    lambda text: text.replace('"level_out": [', '"level_out": [0.1, ', 1),
], ids=["cut", "format", "key", "corner", "string", "nan", "part", "array", "no-slow-branch",
        "slow-clock", "fast-clock", "clock-string", "no-clock", "no-levels", "uneven-levels"])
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


LEVELS = np.array([-0.6, -0.4, -0.2, 0.2, 0.4, 0.6])


@pytest.mark.parametrize("k", [0.02, -0.02])
def test_branch_harmonics_of_a_known_cubic_keep_its_sign(k):
    h3, h5 = thd_terms.branch_harmonics(LEVELS, 0.99 * LEVELS + k * LEVELS ** 3)
    assert h3 == pytest.approx(k * 0.36 / 4 / (0.99 + 3 * k * 0.36 / 4), rel=1e-9)
    assert abs(h5) < 1e-12


def test_branch_harmonics_of_a_known_fifth():
    # x^5 of a sine of peak A holds 10/16, 5/16 and 1/16 of A^5 at H1, H3 and H5
    h3, h5 = thd_terms.branch_harmonics(LEVELS, LEVELS + 0.01 * LEVELS ** 5)
    fundamental = 0.6 + 0.01 * 0.6 ** 5 * 10 / 16
    assert h3 == pytest.approx(0.01 * 0.6 ** 5 * 5 / 16 / fundamental, rel=1e-9)
    assert h5 == pytest.approx(0.01 * 0.6 ** 5 / 16 / fundamental, rel=1e-9)


def test_level_table_compares_runs_with_the_first(tmp_path, monkeypatch):
    runs = {"a.dat": LEVELS + 1e-4 * LEVELS ** 3, "b.dat": LEVELS + 2e-4 * LEVELS ** 3}
    monkeypatch.setattr(thd_terms.run_model, "read_levels", lambda path: (LEVELS, runs[str(path)]))
    rows = [row.split("|")[2:6] for row in thd_terms.level_table([Path("a.dat"), Path("b.dat")]).splitlines()]
    # H3 of 1e-4 per V^2 at 0.6 V peak is 9e-6, and the second run holds twice that
    assert [cell.strip() for cell in rows[2]][0::2] == ["-100.9", "reference"]
    assert [cell.strip() for cell in rows[3]][0::2] == ["-94.9", "-100.9"]


def test_level_table_of_a_missing_run_fails(tmp_path):
    assert thd_terms.main(["--levels", str(tmp_path / "prefilter_levels.dat")]) == 1


# The 250 Hz and 100 Hz ranges

def slow_filter(below=0.15, above=0.14, pole=None):
    """The ideal filter with a slow branch whose tones fold onto 100 Hz with known held gains."""
    tones = {100.0: 1.0, 6300.0: below, 6500.0: above}
    slow = one_pole_branch(1.0, pole, SLOW_FS) if pole else ideal_branch(tones=tones, fs=SLOW_FS)
    return ideal_filter(slow_branch=slow)


def test_ranges_have_their_clock_and_cutoff():
    model = fitted_filter()
    assert (model.fs, model.cutoff) == (64e3, 1e3)
    assert (model.with_bank().fs, model.with_bank().cutoff) == (64e3, 250.0)
    slow = model.slowed()
    assert (slow.fs, slow.cutoff) == (6400.0, 100.0)
    assert slow.phase_time == pytest.approx(0.5 / 6400 - 0.1e-6)
    assert slow.parts == model.parts


def test_slowed_filter_is_the_1k_filter_ten_times_slower():
    model = slow_filter()
    slow = model.slowed()
    for f in (0.0, 20.0, 100.0, 300.0, 3e3):
        assert complex(slow.response(f)) == pytest.approx(complex(model.response(10 * f)), rel=1e-9)
    caps = biquad.solve()
    assert complex(slow.response(100.0)) == pytest.approx(
        complex(biquad.output_response(caps, 100.0, SLOW_FS)), rel=1e-6)


def test_passband_of_the_100hz_range():
    # a slow branch with its pole at 1 kHz passes 100 Hz at 1/sqrt(1.01) of DC, on top of the biquad
    slow = slow_filter(pole=1e3).slowed()
    caps = biquad.solve()
    shape = abs(complex(biquad.output_response(caps, 100.0, SLOW_FS)))
    expected = 20 * math.log10(shape / math.sqrt(1.01))
    assert slow.passband_db(100.0) == pytest.approx(expected, abs=1e-6)
    # the biquad alone at its cutoff, without the prefilter's droop and the hold
    assert -3.1 < slow.passband_db(100.0) + 10 * math.log10(1.01) < -2.7


def test_passband_between_tones_comes_from_the_one_pole_fit():
    model = km.Filter(design_parts(), ideal_ota(), one_pole_branch(0.99, 10e3), ideal_switch(), 27.0)
    caps = biquad.solve()
    expected = 20 * math.log10(abs(complex(biquad.output_response(caps, 250.0))) / math.sqrt(1 + 0.025 ** 2))
    assert model.passband_db(250.0) == pytest.approx(expected, abs=1e-6)


def test_held_gain_and_droop_of_a_tone_and_the_fit():
    branch = one_pole_branch(0.99, 10e3)
    branch.tones[1e3] = 0.5
    assert branch.held_gain(1e3) == 0.5
    assert branch.droop(1e3) == pytest.approx(0.5 / 0.99, rel=1e-12)
    assert branch.droop(0.0) == 1.0
    _, pole = branch.pole()
    assert branch.held_gain(20e3) == pytest.approx(float(branch.smooth_gain(20e3)), rel=1e-12)
    assert branch.droop(250.0) == pytest.approx(1 / math.sqrt(1 + (250 / pole) ** 2), rel=1e-12)


def test_droop_between_tones_ignores_the_level_of_the_fit():
    # a staircase 1% below the tones' one-pole line moves the fit's level, not the droop at 250 Hz
    tones = {f: 1 / math.sqrt(1 + (f / 10e3) ** 2) for f in (1e3, 63e3, 65e3)}
    level = ideal_branch(gain=0.99, tones=tones)
    assert level.smooth_gain(0.0) / level.dc_gain > 1.002
    assert 20 * math.log10(level.droop(250.0)) == pytest.approx(-10 * math.log10(1 + 0.025 ** 2), abs=2e-4)


def test_alias_of_a_tone_at_the_slow_clock_plus_100hz_lands_at_100hz():
    slow = slow_filter().slowed()
    assert slow.alias(6500.0) == pytest.approx(100.0)
    assert slow.alias(6300.0) == pytest.approx(100.0)
    assert slow.alias(6400.0) == pytest.approx(0.0)
    assert slow_filter().alias(6500.0) == pytest.approx(6500.0)


@pytest.mark.parametrize("below, above", [(0.15, 0.10), (0.10, 0.15)], ids=["below-worse", "above-worse"])
def test_alias_rejection_takes_the_higher_alias(below, above):
    slow = slow_filter(below, above).slowed()
    expected = 20 * math.log10(0.15 * abs(complex(slow.response(100.0))))
    assert slow.alias_rejection_db() == pytest.approx(expected, abs=1e-9)


def test_alias_rejection_of_the_250hz_range_folds_onto_250hz():
    caps = biquad.solve()
    parts = km.Parts(c1=caps.c1, c2=caps.c2, c3=caps.c3, c4=caps.c4, ca=caps.ca, cb=caps.cb,
                     summing_a=0.0, summing_b=0.0, ca_bank=caps.ca_bank, cb_bank=caps.cb_bank)
    branch = one_pole_branch(1.0, 10e3)
    low = km.Filter(parts, ideal_ota(), branch, ideal_switch(), 27.0).with_bank()
    held = 1 / math.sqrt(1 + (63.75e3 / 10e3) ** 2)
    expected = 20 * math.log10(held * abs(complex(biquad.output_response(caps.with_bank(), 250.0))))
    assert low.alias_rejection_db() == pytest.approx(expected, abs=1e-6)


def test_noise_of_the_100hz_range():
    # kT/C of C1 a period at a tenth of the clock is ten times as dense, over a tenth of the band
    model = slow_filter()
    slow = model.slowed()
    kt = km.BOLTZMANN * (27.0 + 273.15)
    caps = model.parts
    density = slow.noise_densities(np.array([1.0]))["ktc_c1"][0]
    assert density == pytest.approx(8 * kt * caps.c1 / SLOW_FS / caps.c2 ** 2, rel=1e-3)
    assert density == pytest.approx(10 * model.noise_densities(np.array([1.0]))["ktc_c1"][0], rel=1e-3)
    rms, powers = slow.output_noise()
    f = np.geomspace(0.5, 100.0, 4000)
    assert powers["ktc_c1"] == pytest.approx(np.trapezoid(slow.noise_densities(f)["ktc_c1"], f), rel=1e-12)
    assert 0.5 * density * 100 < powers["ktc_c1"] < density * 100
    # the same share of the 1 kHz range, ten times the band at a tenth of the density
    assert powers["ktc_c1"] == pytest.approx(model.output_noise()[1]["ktc_c1"], rel=0.02)
    assert slow.dynamic_range_db() == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / rms))


def test_prefilter_noise_folds_about_its_own_clock():
    # white noise up to 5 MHz folds in from every image within 2.56 MHz: 81 at 64 kHz and 801 at
    # 6.4 kHz
    fast = ideal_branch(density=1e-8)
    slow = ideal_branch(density=1e-8, fs=SLOW_FS)
    assert fast.folded_density(np.array([50.0]))[0] == pytest.approx(81e-16, rel=1e-9)
    assert slow.folded_density(np.array([50.0]))[0] == pytest.approx(801e-16, rel=1e-9)


def test_100hz_range_without_its_branch_fails():
    with pytest.raises(km.ModelError):
        ideal_filter().slowed()
    with pytest.raises(km.ModelError):
        ideal_filter(slow_branch=ideal_branch(fs=FS)).slowed()
    with pytest.raises(km.ModelError):
        km.write_fit(Path("unused.json"), ideal_filter(), "tt_1v80_27c", 1.8)


def test_branch_clock_must_be_positive():
    with pytest.raises(km.ModelError):
        ideal_branch(fs=0.0)


def test_figures_of_every_range():
    model = fitted_filter()
    result = run_model.figures(model)
    slow = model.slowed()
    low = model.with_bank()
    assert result["gain_100hz_db"] == pytest.approx(slow.gain_db(100.0) - slow.gain_db(0.0), abs=1e-12)
    assert result["gain_dc_100hz_db"] == pytest.approx(slow.gain_db(0.0))
    assert result["alias_100hz_db"] == pytest.approx(slow.alias_db(6300.0), abs=1e-12)
    assert result["noise_100hz_uv"] == pytest.approx(1e6 * slow.output_noise()[0])
    assert result["dr_250hz_db"] == pytest.approx(low.dynamic_range_db())
    assert result["prefilter_pole_100hz_khz"] == pytest.approx(0.96, rel=1e-6)
    assert result["prefilter_pole_khz"] == pytest.approx(9.6, rel=1e-6)
    assert result["prefilter_gain_100hz_db"] == pytest.approx(20 * math.log10(0.98))
    # the 1 kHz figures keep their meaning
    assert result["noise_uv"] == pytest.approx(1e6 * model.output_noise()[0])
    assert result["alias_63k_db"] == pytest.approx(model.alias_db(63e3))
    assert result["fc_error_db"] == pytest.approx(model.gain_db(1e3) - model.gain_db(0) + 3)
    assert list(result)[:12] == ["thd_dbc", "dr_db", "noise_uv", "gain_dc_db", "gain_1k_db",
                                 "fc_error_db", "alias_63k_db", "alias_65k_db", "feedthrough_mv",
                                 "ota_gain_db", "ota_gbw_hz", "prefilter_gain_db"]


def test_fit_file_keeps_the_slow_branch(tmp_path):
    model = fitted_filter()
    path = tmp_path / "model_fit.json"
    km.write_fit(path, model, "tt_1v80_27c", 1.8)
    again, _ = km.read_fit(path)
    assert again.slowed().fs == SLOW_FS
    assert again.slow_branch.tones == model.slow_branch.tones
    assert again.slowed().output_noise()[0] == model.slowed().output_noise()[0]


def test_simulated_deck_takes_the_name_given(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    run = spice.Run({"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                     "SIGNOFF_NETLIST": str(header), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                     "SIGNOFF_CORNER": "tt_1v80_27c"})
    deck = tmp_path / "level.sp"
    deck.write_text("level deck\n.include $SIGNOFF_HEADER\nv1 a 0 $LEVEL\nr1 a 0 1k\n.control\n"
                    "set num_threads=1\nop\nlet level = v(a)\nprint level\n.endc\n.end\n")
    assert run.simulate(deck, [], {"LEVEL": "2"}, name="level_slow")["level"] == pytest.approx(2.0)
    assert run.simulate(deck, [], {"LEVEL": "1"})["level"] == pytest.approx(1.0)
    assert "v1 a 0 2" in (run.folder / "level_slow.sp").read_text()
    assert "v1 a 0 1" in (run.folder / "level.sp").read_text()
    assert (run.folder / "level_slow.log").is_file()


def test_prefilter_deck_takes_the_clock_and_setting():
    text = (ROOT / "model" / "decks" / "prefilter.sp").read_text()
    assert ".param clock=$CLOCK slow=$SLOW" in text
    assert "kolvi_prefilter" in text and "slow slow_b vdd 0 kolvi_prefilter" in text
    assert "wrdata $WAVES" in text and "wrdata $NOISE" in text


# Response records of the 100 Hz range

import plot_response  # noqa: E402


def test_points_of_the_100hz_record(tmp_path):
    names = ("25", "50", "100", "150", "200", "300", "400")
    path = tmp_path / "spec" / "response_100" / "tt_1v80_27c" / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"gain_{name}hz_db = {-k}\n" for k, name in enumerate(names)))
    points = plot_response.read_points(tmp_path, "response_100")
    assert points[25.0] == 0 and points[100.0] == -2 and points[400.0] == -6
    path.write_text("".join(f"gain_{name}hz_db = {-k}\n" for k, name in enumerate(names[:-1])))
    with pytest.raises(km.ModelError, match="gain_400hz_db"):
        plot_response.read_points(tmp_path, "response_100")
