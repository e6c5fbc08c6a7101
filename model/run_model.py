#!/usr/bin/env python3
"""Kolvi model at one corner: block simulations, fit, and the model's figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import spice  # noqa: E402
from kolvi_model import (Filter, ModelError, Ota, Parts, SamplingBranch, Switch,  # noqa: E402
                         FS, SLOW_FS, write_fit)

DECKS = spice.ROOT / "model" / "decks"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BIQUAD = spice.ROOT / "spice" / "kolvi_biquad.spice"
OTA_LEVELS = 9
SWITCH_LEVELS = 7
STAIR_STEPS = 7
STAIR_PERIODS = 13
TONE_AMPLITUDE = 0.1
# tones in clock periods: one in the band and the two that fold onto it
TONES = {"tone_band": 1 / 64, "tone_below": 63 / 64, "tone_above": 65 / 64}
# times of the 64 kHz run, stretched with the clock
STAIR_SETTLE = 0.14e-3
STAIR_MARGIN = 5e-6
TONE_WINDOW = (0.3e-3, 1.3e-3)
# C1 is read 50 ns before ph1d falls, before the top-plate switch opens on ph1
HOLD_EARLY = 50e-9
HELD_LEVELS = 6
# the held levels are averaged over the ph1 edges in this window of the 0.1 ms run
LEVEL_WINDOW = (0.05e-3, 0.1e-3)
FIT_FILE = "model_fit.json"


def biquad_lines():
    if not BIQUAD.is_file():
        raise ModelError(f"{BIQUAD} is missing")
    return netlist.subcircuit(BIQUAD.read_text(), "kolvi_biquad")


# Capacitors

def capacitors(run, lines):
    text, keys = netlist.capacitor_deck(lines)
    include = run.write("capacitors.inc", text)
    run.simulate(DECKS / "capacitors.sp", ["capacitors.raw"], {"CAPACITORS": str(include)})
    table = spice.read_raw(run.folder / "capacitors.raw")
    frequency = table.get("frequency")
    if frequency is None:
        raise ModelError("capacitors.raw has no frequency")
    values = {}
    for group, side in keys:
        current = [vector for name, vector in table.items() if f"vsense_{group}_{side}" in name]
        if len(current) != 1:
            raise ModelError(f"capacitors.raw has no current of {group.upper()} side {side}")
        values[(group, side)] = abs(current[0][0].imag) / (2 * math.pi * frequency[0].real)
    return values


def parts(values, loads):
    """Per-side values, the mean of the two sides, with the summing-node wire loads."""
    def mean(group):
        return 0.5 * (values[(group, "p")] + values[(group, "n")])

    def load(*names):
        try:
            return 0.5 * sum(loads[name] for name in names)
        except KeyError as missing:
            raise ModelError(f"the biquad has no {missing.args[0]}") from None

    return Parts(c1=mean("c1"), c2=mean("c2"), c3=mean("c3"), c4=mean("c4"),
                 ca=mean("ca"), cb=mean("cb"),
                 summing_a=load("CW_SAP", "CW_SAN"), summing_b=load("CW_SBP", "CW_SBN"),
                 ca_bank=mean("ca_bank"), cb_bank=mean("cb_bank"))


# OTA

def ota(run):
    printed = run.simulate(DECKS / "ota.sp", ["ota_noise.dat"])
    levels = spice.need(printed, [f"level{k}" for k in range(OTA_LEVELS)], "ota.sp")
    gains = spice.need(printed, [f"gain{k}" for k in range(OTA_LEVELS)], "ota.sp")
    (gbw,) = spice.need(printed, ["gbw_hz"], "ota.sp")
    frequency, columns = spice.read_columns(run.folder / "ota_noise.dat", ["density"])
    return Ota(np.array(levels), np.array(gains), gbw, frequency, columns["density"])


# Switch

def switch(run, unit):
    """Switch figures; unit is one C1 instance at this corner, the switch deck's load."""
    kit = kit_cells(run, [DECKS / "switch.sp"])
    printed = run.simulate(DECKS / "switch.sp", ["injection.dat"], {"KIT_CELLS": str(kit)})
    levels = spice.need(printed, [f"level{k}" for k in range(SWITCH_LEVELS)], "switch.sp")
    resistance = spice.need(printed, [f"ron{k}" for k in range(SWITCH_LEVELS)], "switch.sp")
    time, columns = spice.read_columns(run.folder / "injection.dat", ["ph1", "low", "middle", "high"])
    edges = spice.falling_edges(time, columns["ph1"])
    edges = edges[edges > 20e-6]
    if not len(edges):
        raise ModelError("injection.dat has no ph1 edge after 20 us")
    edge = edges[0]
    charge = [unit * (spice.held(time, columns[name], np.array([edge]), -1e-6)[0]
                      - spice.held(time, columns[name], np.array([edge]), 0.3e-6)[0])
              for name in ("low", "middle", "high")]
    middle = run.vdd / 2
    return Switch(np.array(levels), np.abs(np.array(resistance)),
                  np.array([middle - 0.3, middle, middle + 0.3]), np.array(charge), middle)


def kit_cells(run, deck_files):
    """The kit's standard cells that the decks use and the run's netlist lacks, written into the run.
    A drawn block's extraction is flat, so its cells are no longer in the netlist."""
    if not LIBRARY.is_file():
        raise ModelError(f"the kit's standard-cell library {LIBRARY} is missing")
    files = []
    for path in deck_files:
        files.extend(netlist.included(path, spice.ROOT))
    text = netlist.kit_cells([path.read_text() for path in files], run.netlist.read_text(),
                             LIBRARY.read_text())
    return run.write("kit_cells.spice", text)


# Prefilter and C1 branch

def sampling_branch(run, lines, slow=False):
    """The prefilter and C1 at 64 kHz with its held levels, or with slow at 6.4 kHz with the
    slow section in and no levels."""
    include = run.write("branch.inc", netlist.sampling_branch(lines, "c1"))
    fs, name = (SLOW_FS, "prefilter_100hz") if slow else (FS, "prefilter")
    waves, noise = f"{name}.dat", f"{name}_noise.dat"
    kit = kit_cells(run, [DECKS / "prefilter.sp"])
    setting = {"BRANCH": str(include), "CLOCK": f"{fs:.6g}", "SLOW": "1" if slow else "0",
               "NOISE": noise, "KIT_CELLS": str(kit)}
    run.simulate(DECKS / "prefilter.sp", [waves, noise],
                 dict(setting, LEVELS="0", STIMULI="tones", WAVES=waves), name=name)
    if slow:
        return read_branch(run.folder / waves, run.folder / noise, fs)
    run.simulate(DECKS / "prefilter.sp", ["prefilter_levels.dat"],
                 dict(setting, LEVELS="1", STIMULI="held_levels", WAVES="prefilter_levels.dat"),
                 name="prefilter_levels")
    levels = read_levels(run.folder / "prefilter_levels.dat")
    return read_branch(run.folder / waves, run.folder / noise, fs, levels)


def read_levels(waves):
    """DC inputs and held outputs of the run of prefilter.sp at fixed levels."""
    inputs = [f"input{k}" for k in range(HELD_LEVELS)]
    outputs = [f"held{k}" for k in range(HELD_LEVELS)]
    time, columns = spice.read_columns(waves, ["ph1d", *inputs, *outputs])
    edges = spice.falling_edges(time, columns["ph1d"])
    edges = edges[(edges > LEVEL_WINDOW[0]) & (edges < LEVEL_WINDOW[1])]
    if len(edges) < 3:
        raise ModelError(f"{waves} holds fewer than three ph1 edges after {LEVEL_WINDOW[0] * 1e3:g} ms")
    level_in = np.array([np.mean(spice.held(time, columns[name], edges, HOLD_EARLY)) for name in inputs])
    level_out = np.array([np.mean(spice.held(time, columns[name], edges, HOLD_EARLY)) for name in outputs])
    return level_in, level_out


def read_branch(waves, noise, fs, levels=(None, None)):
    """Staircase, tones and noise of a run of prefilter.sp at the filter clock fs, with the held
    levels of the run at fixed levels where there is one."""
    names = ["ph1d", "stair_in", "stair", *TONES]
    time, columns = spice.read_columns(waves, names)
    edges = spice.falling_edges(time, columns["ph1d"])
    held = {name: spice.held(time, columns[name], edges, HOLD_EARLY) for name in names[1:]}
    stretch = FS / fs

    stair_in, stair_out = [], []
    dwell = STAIR_PERIODS / fs
    for step in range(1, STAIR_STEPS + 1):
        start, stop = step * dwell + STAIR_SETTLE * stretch, (step + 1) * dwell - STAIR_MARGIN * stretch
        inside = (edges > start) & (edges < stop)
        if np.count_nonzero(inside) < 3:
            raise ModelError(f"staircase step {step} holds fewer than three samples")
        stair_in.append(np.mean(held["stair_in"][inside]))
        stair_out.append(np.mean(held["stair"][inside]))

    first, last = (stretch * limit for limit in TONE_WINDOW)
    inside = (edges >= first) & (edges < last)
    expected = round((last - first) * fs)
    if abs(np.count_nonzero(inside) - expected) > 1:
        raise ModelError(f"the tone window holds {np.count_nonzero(inside)} samples, not {expected}")
    tones = {}
    for name, periods in TONES.items():
        frequency = periods * fs
        alias = abs(frequency - round(frequency / fs) * fs)
        tones[frequency] = sine_amplitude(edges[inside], held[name][inside], alias) / TONE_AMPLITUDE

    frequency, columns = spice.read_columns(noise, ["density"])
    return SamplingBranch(np.array(stair_in), np.array(stair_out), tones, frequency,
                          columns["density"], fs, *levels)


def sine_amplitude(time, value, frequency):
    """Least-squares amplitude of one frequency with an offset, at arbitrary sample times."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time)])
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(solution[0], solution[1])


# Whole model

def build(run, slow=False):
    """The fitted Filter of the 1 kHz range; with slow, also the branch of the 100 Hz range."""
    lines = biquad_lines()
    values = capacitors(run, lines)
    units = sum(1 for group, side, *_ in netlist.mim_instances(lines) if (group, side) == ("c1", "p"))
    slow_branch = sampling_branch(run, lines, slow=True) if slow else None
    return Filter(parts(values, netlist.fixed_loads(lines)), ota(run), sampling_branch(run, lines),
                  switch(run, values[("c1", "p")] / units), run.temperature, slow_branch)


def figures(model):
    rms, powers = model.output_noise()
    result = {
        "thd_dbc": model.thd_dbc(),
        "dr_db": model.dynamic_range_db(),
        "noise_uv": 1e6 * rms,
        "gain_dc_db": model.gain_db(0),
        "gain_1k_db": model.gain_db(1e3),
        "fc_error_db": model.gain_db(1e3) - model.gain_db(0) + 3,
        "alias_63k_db": model.alias_db(63e3),
        "alias_65k_db": model.alias_db(65e3),
        "feedthrough_mv": model.feedthrough_mv(),
        "ota_gain_db": 20 * math.log10(model.ota.dc_gain),
        "ota_gbw_hz": model.ota.gbw,
        "prefilter_gain_db": 20 * math.log10(model.branch.dc_gain),
    }
    for name, power in powers.items():
        result[f"noise_{name}_uv"] = 1e6 * math.sqrt(power)
    result["prefilter_pole_khz"] = model.branch.pole()[1] / 1e3

    # the 250 Hz and 100 Hz ranges
    slow = model.slowed()
    for name, ranged in (("250hz", model.with_bank()), ("100hz", slow)):
        result[f"gain_{name}_db"] = ranged.passband_db(ranged.cutoff)
        result[f"noise_{name}_uv"] = 1e6 * ranged.output_noise()[0]
        result[f"dr_{name}_db"] = ranged.dynamic_range_db()
        result[f"alias_{name}_db"] = ranged.alias_rejection_db()
    result["gain_dc_100hz_db"] = slow.gain_db(0)
    result["prefilter_gain_100hz_db"] = 20 * math.log10(slow.branch.dc_gain)
    result["prefilter_pole_100hz_khz"] = slow.branch.pole()[1] / 1e3
    return result


def main():
    try:
        run = spice.Run()
        model = build(run, slow=True)
        result = figures(model)
        write_fit(run.folder / FIT_FILE, model, run.corner, run.vdd)
    except (ModelError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        if not math.isfinite(number):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
