#!/usr/bin/env python3
"""Figures of the whole-filter benches, from the waveforms that each deck writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 64e3
VECTORS_PER_BENCH = {
    "passband": ["vd"],
    "zero": ["vd"],
    "supply": ["idd"],
    "powerup": ["cm_a", "cm_b", "supply", "int_rst", "int_rst_b", "ready"],
    "swing": ["a_p", "a_n", "b_p", "b_n"],
    "startup": ["ia", "ib", "ta", "tb", "vsup", "isup"],
    "sampling": ["vd", "ph1", "ph2"],
    "response": ["vd", "vin"],
    "sequence": ["vd", "vin", "ready", "int_rst", "ph1", "rst_n", "range_sel1", "range_sel0", "supply"],
}


class BadWaveform(Exception):
    pass


def read_wrdata(path, names):
    """Time and the named columns of a file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise BadWaveform(f"{path} has no 'time' header")
    missing = [name for name in names if name not in header]
    if missing:
        raise BadWaveform(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BadWaveform(f"{path}:{number} is not a row of numbers") from None
        if len(values) != len(header):
            raise BadWaveform(f"{path}:{number} has {len(values)} columns, not {len(header)}")
        rows.append(values)
    if len(rows) < 2:
        raise BadWaveform(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadWaveform(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise BadWaveform(f"{path} goes back in time")
    return time, {name: table[:, header.index(name)] for name in names}


def _window(time, value, start, stop):
    # a window that ends on the last point may overshoot it by rounding
    slack = 1e-9 * (time[-1] - time[0])
    if stop > time[-1] and stop - time[-1] < slack:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise BadWaveform(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def mean(time, value, start, stop):
    """Time average over a window, trapezoidal on the simulator's own points."""
    t, v = _window(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def tone(time, value, frequency, start, periods):
    """Amplitude of one frequency over whole periods from start (a single-bin DFT)."""
    stop = start + periods / frequency
    t, v = _window(time, value, start, stop)
    phase = 2 * math.pi * frequency * t
    real = np.trapezoid(v * np.cos(phase), t)
    imaginary = np.trapezoid(v * np.sin(phase), t)
    return 2 * math.hypot(real, imaginary) / (stop - start)


def cutoff(high, zero, tone_amplitude, step):
    """Cutoff error from the output at +step DC and at 0 V and the output tone of a peak-step input.

    The DC gain is a slope on the same sample, so the offset of integrator A drops out of it.
    """
    dc_gain = (high - zero) / step
    tone_gain = tone_amplitude / step
    if abs(dc_gain) < 1e-3:
        raise BadWaveform(f"the DC gain is {dc_gain:.3g}, so the filter passes nothing")
    if tone_gain <= 0:
        raise BadWaveform("the output holds no tone")
    return {
        "dc_gain": dc_gain,
        "tone_gain": tone_gain,
        "fc_error_db": 20 * math.log10(tone_gain / abs(dc_gain)) + 3,
        "offset_mv": 1e3 * zero,
    }


def dc_level(time, vd, stop):
    """Mean output over four clock periods that end one period before stop."""
    period = 1 / CLOCK_HZ
    return mean(time, vd, stop - 5 * period, stop - period)


def passband(time, vd, frequency, start, settle, step=0.1, periods=2):
    """Cutoff error and offset from one run of +step DC until start, then a tone of peak step.

    The tone is read over whole periods from settle after start, and the mean over the same window is
    the output at 0 V, offset included.
    """
    stop = start + settle + periods / frequency
    return cutoff(dc_level(time, vd, start), mean(time, vd, start + settle, stop),
                  tone(time, vd, frequency, start + settle, periods), step)


def passband_runs(step_run, tone_run, frequency, settle, step=0.1, periods=2):
    """Cutoff error and offset from two runs, each (time, {"vd": ...}), at +step DC and with a tone of
    peak step, each read after settle from its own start; the tone window's mean is the 0 V output."""
    stop = settle + periods / frequency
    return cutoff(dc_level(step_run[0], step_run[1]["vd"], settle),
                  mean(tone_run[0], tone_run[1]["vd"], settle, stop),
                  tone(tone_run[0], tone_run[1]["vd"], frequency, settle, periods), step)


def sampled_tone(instants, values, frequency, periods):
    """Mean and amplitude of one frequency over readings that span whole periods evenly."""
    count = len(values)
    if count < 4 * periods:
        raise BadWaveform(f"{count} readings are too few for {periods} periods")
    spacing = np.diff(instants)
    expected = periods / (frequency * float(np.median(spacing)))
    if abs(count - expected) > 0.5 or np.ptp(spacing) > 1e-2 * np.median(spacing):
        raise BadWaveform(f"the readings do not span {periods} periods of {frequency:g} Hz evenly")
    phase = 2 * math.pi * frequency * (instants - instants[0])
    amplitude = 2 * abs(np.sum(values * np.exp(-1j * phase))) / count
    return float(np.mean(values)), amplitude


def sampled_level(run, stop, lead=0.5e-6):
    """Mean of the last four readings before stop of a run (time, {"vd", "ph1"}), read once a filter
    clock period lead before ph1 falls."""
    time, columns = run
    instants, values = readings(time, columns["vd"], columns["ph1"], lead)
    before = values[instants < stop]
    if len(before) < 4:
        raise BadWaveform("the run holds fewer than four readings before its window ends")
    return float(np.mean(before[-4:]))


def sampled_passband_runs(step_run, tone_run, frequency, settle, step=0.1, periods=2, lead=0.5e-6):
    """Cutoff error and offset from two runs read as the ADC reads them. The DC level is the mean of
    the four readings before settle, and the tone and its mean come from the readings over whole
    periods from settle."""
    high = sampled_level(step_run, settle, lead)
    time, columns = tone_run
    instants, values = readings(time, columns["vd"], columns["ph1"], lead)
    inside = (instants >= settle) & (instants < settle + periods / frequency)
    zero, amplitude = sampled_tone(instants[inside], values[inside], frequency, periods)
    return cutoff(high, zero, amplitude, step)


def supply(time, idd, start, stop):
    """Average supply current in uA over whole clock periods; idd is the current into the vdd pin."""
    periods = math.floor((stop - start) * CLOCK_HZ + 1e-6)
    if periods < 1:
        raise BadWaveform("the window is shorter than one clock period")
    return {"idd_ua": 1e6 * mean(time, idd, stop - periods / CLOCK_HZ, stop)}


def powerup(runs, hold):
    """Largest distance of either OTA's output common mode from VDD/2 over every run, at the end of reset.

    runs holds (time, cm_a, cm_b, supply) for each supply ramp. Each level is averaged over the last
    hold seconds of its run. A collapsed output reads about VDD/2, never zero.
    """
    worst = -1.0
    for time, cm_a, cm_b, vdd in runs:
        half = mean(time, vdd, time[-1] - hold, time[-1]) / 2
        for cm in (cm_a, cm_b):
            level = mean(time, cm, time[-1] - hold, time[-1])
            worst = max(worst, abs(level - half))
    if worst < 0:
        raise BadWaveform("no run to judge")
    return {"cm_error_mv": 1e3 * worst}


def reset_hold(time, columns, alive=0.9):
    """How far int_rst, int_rst_b and ready stray from reset once the supply passes alive volts, when
    the analog blocks start to work: int_rst below the supply, and int_rst_b and ready above 0 V,
    each the worst over the rest of the run, in mV."""
    supply = columns["supply"]
    awake = supply >= alive
    if not np.any(awake):
        raise BadWaveform(f"the supply never reaches {alive:g} V")
    return {
        "int_rst_droop_mv": 1e3 * float(np.max(supply[awake] - columns["int_rst"][awake])),
        "int_rst_b_mv": 1e3 * float(np.max(columns["int_rst_b"][awake])),
        "ready_mv": 1e3 * float(np.max(columns["ready"][awake])),
    }


def settled_at(time, supply):
    """First time at which the supply reaches its final value."""
    final = supply[-1]
    if final <= 0:
        raise BadWaveform("the supply never rises")
    return time[np.argmax(supply >= final * (1 - 1e-6))]


def settle(time, current, target, start, band=0.05):
    """Time after start beyond which the current stays within band of target.

    A current still out of band at the end reads the whole run after start, so a bias that never
    starts can't pass.
    """
    if not target > 0:
        raise BadWaveform(f"the target current is {target:.3g} A; the forced operating point is not live")
    outside = np.abs(current / target - 1) > band
    if outside[-1]:
        return time[-1] - start
    late = time[outside]
    return max(0.0, late[-1] - start) if len(late) else 0.0


def startup(runs):
    """Worst settling over every supply ramp and both outputs, with the live target and the bias current."""
    worst = -1.0
    for time, ia, ib, ta, tb, vsup, isup in runs:
        start = settled_at(time, vsup)
        worst = max(worst, settle(time, ia, ta[-1], start), settle(time, ib, tb[-1], start))
    if worst < 0:
        raise BadWaveform("no run to judge")
    time, ia, ib, ta, tb, vsup, isup = runs[0]
    return {"settle_us": 1e6 * worst, "ibias_ua": 1e6 * ta[-1], "idd_bias_ua": 1e6 * isup[-1]}


def swing(time, sides, frequency, periods=2):
    """Peak excursion in mV of the worse side about its own mean, over the last whole periods of a tone."""
    stop = time[-1]
    start = stop - periods / frequency
    worst = -1.0
    for side in sides:
        t, v = _window(time, side, start, stop)
        worst = max(worst, np.max(np.abs(v - mean(time, side, start, stop))))
    if worst < 0:
        raise BadWaveform("no side to judge")
    return 1e3 * worst


def phase_edges(time, gate):
    """Rising and falling edges of a clock phase, at half its swing."""
    middle = 0.5 * (np.min(gate) + np.max(gate))
    if np.max(gate) - np.min(gate) < 0.1:
        raise BadWaveform("the phase never switches")
    high = gate > middle
    rising = time[1:][~high[:-1] & high[1:]]
    falling = time[1:][high[:-1] & ~high[1:]]
    return rising, falling


def phase_settling(time, vd, gate, band):
    """Worst step and settling time of vd over every whole phase of one clock phase.

    The final value of a phase is vd at its falling edge. The step is the largest distance from it,
    and the settling time runs from the rising edge to the last point outside band.
    """
    rising, falling = phase_edges(time, gate)
    step = settling = -1.0
    for start in rising:
        later = falling[falling > start]
        if not len(later):
            break
        stop = later[0]
        t, v = _window(time, vd, start, stop)
        final = v[-1]
        distance = np.abs(v - final)
        step = max(step, np.max(distance))
        outside = t[distance > band]
        settling = max(settling, outside[-1] - start if len(outside) else 0.0)
    if step < 0:
        raise BadWaveform("no whole phase in the run")
    return step, settling


def sampling(time, vd, ph1, ph2, band):
    """Output step and settling after the start of each phase, and the part of a phase left to sample in."""
    step1, settle1 = phase_settling(time, vd, ph1, band)
    step2, settle2 = phase_settling(time, vd, ph2, band)
    rising, falling = phase_edges(time, ph1)
    width = np.min([falling[falling > start][0] - start for start in rising if np.any(falling > start)])
    return {
        "step_ph1_mv": 1e3 * step1,
        "settle_ph1_us": 1e6 * settle1,
        "step_ph2_mv": 1e3 * step2,
        "settle_ph2_us": 1e6 * settle2,
        "window_us": 1e6 * (width - max(settle1, settle2)),
    }


RESPONSE_MULTIPLES = (1, 2, 4, 6, 8, 12, 16)


def response(time, vd, vin, base, settle, multiples=RESPONSE_MULTIPLES):
    """Gain in dB at each tone of a sum of tones on multiples of base, over one period of base."""
    gains = {}
    for multiple in multiples:
        frequency = multiple * base
        drive = tone(time, vin, frequency, settle, multiple)
        if drive < 1e-6:
            raise BadWaveform(f"the input holds no tone at {frequency:g} Hz")
        gains[frequency] = 20 * math.log10(tone(time, vd, frequency, settle, multiple) / drive)
    return gains


def frequency_name(frequency):
    return f"{frequency:g}".replace(".", "p")


def edges(time, value, threshold):
    """Rising and falling crossings of a threshold, at the first point past it."""
    high = value > threshold
    rising = time[1:][~high[:-1] & high[1:]]
    falling = time[1:][high[:-1] & ~high[1:]]
    return rising, falling


def readings(time, vd, ph1, lead):
    """Times and values of vd read once a clock period, lead seconds before ph1 falls, as the ADC reads it."""
    _, falling = phase_edges(time, ph1)
    instants = falling - lead
    instants = instants[instants > time[0]]
    if len(instants) < 8:
        raise BadWaveform("fewer than eight clock periods to read")
    return instants, np.interp(instants, time, vd)


def settled_from(instants, values, band, count=4):
    """Final value, as the mean of the last count readings, and the first reading after which every
    reading lies within band (a share of the final value) of it."""
    if len(values) < 2 * count:
        raise BadWaveform(f"a segment holds {len(values)} readings, fewer than {2 * count}")
    final = float(np.mean(values[-count:]))
    if final == 0:
        raise BadWaveform("a segment settles at exactly 0 V, so it has no band")
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    first = outside[-1] + 1 if len(outside) else 0
    return final, instants[first]


def sequence_events(time, columns, lead=0.5e-6, band=1e-3, count=4, window_us=1000.0, step=1e-3):
    """Release of int_rst, settling and ready of every release of rst_n and every change of a range pin.

    Each event's segment runs from its int_rst release to the next change of rst_n or a range pin, or
    of the input by more than step. Its output settles when it enters and stays within band of its
    final value, the mean of its last count readings. ready is read with the output. The margin is
    the first reading with ready high, from the assertion of int_rst on, less the settling time, so a
    ready that is high while int_rst empties the integrators or before settling reads negative. A
    range change that pulses no int_rst is judged from the change itself. A ready that never rises
    reads the time from settling to the segment's end, and at least window_us plus a clock period,
    so that it fails. Each event is a dict of times in s (release, settled, ready, None where ready
    never rose) and its margin_us.
    """
    supply = columns["supply"]
    vdd = float(np.max(supply))
    if vdd < 0.5:
        raise BadWaveform("the supply never rises")
    half = vdd / 2
    instants, output = readings(time, columns["vd"], columns["ph1"], lead)
    ready = np.interp(instants, time, columns["ready"]) > half
    powered = instants >= settled_at(time, supply)
    period = float(np.median(np.diff(instants)))

    releases_rst, _ = edges(time, columns["rst_n"], half)
    if not len(releases_rst):
        raise BadWaveform("rst_n is never released")
    # both pins moving within a clock period make one change
    moves = np.sort(np.concatenate([np.concatenate(edges(time, columns[pin], half))
                                    for pin in ("range_sel1", "range_sel0")]))
    changes = moves[np.concatenate(([True], np.diff(moves) > 1 / CLOCK_HZ))] if len(moves) else moves
    vin = columns["vin"]
    asserted, released = edges(time, columns["int_rst"], half)

    starts = [(releases_rst[0], None)] + [(change, change) for change in changes if change > releases_rst[0]]
    stimuli = np.sort(np.concatenate((releases_rst, changes)))
    events = []
    for start, change in starts:
        later = stimuli[stimuli > start]
        end = later[0] if len(later) else time[-1]
        if change is None:
            watch = instants[powered][0] if np.any(powered) else start
        else:
            pulse = asserted[(asserted >= change) & (asserted < end)]
            watch = pulse[0] if len(pulse) else change
        free = released[(released >= max(watch, start)) & (released < end)]
        begin = free[0] if len(free) else watch
        level = np.interp(begin, time, vin)
        moved = time[(time > begin) & (time < end) & (np.abs(vin - level) > step)]
        if len(moved):
            end = moved[0]
        inside = (instants >= begin) & (instants < end)
        _, settled = settled_from(instants[inside], output[inside], band, count)
        high = instants[(instants >= watch) & (instants < end) & ready]
        if len(high):
            rise, margin = high[0], 1e6 * (high[0] - settled)
        else:
            last = instants[inside][-1]
            rise, margin = None, max(1e6 * (last - settled), window_us + 1e6 * period)
        events.append({"release": begin, "settled": settled, "ready": rise, "margin_us": margin})
    return events


def sequence(time, columns, lead=0.5e-6, **options):
    """Margin in us from settling to ready rising, for every event of sequence_events."""
    return [event["margin_us"] for event in sequence_events(time, columns, lead, **options)]


def print_figures(result):
    """Each figure as the 'name = number' line that signoff reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(VECTORS_PER_BENCH))
    parser.add_argument("files", nargs="+", help="wrdata files, relative to SIGNOFF_DIR when it is set")
    parser.add_argument("--tone", type=float, help="tone frequency in Hz (passband, swing)")
    parser.add_argument("--settle", type=float, help="settling time of each segment in s (passband)")
    parser.add_argument("--start", type=float,
                        help="window start in s (supply), the start of the tone (passband), or the "
                        "end of the level's window (zero)")
    parser.add_argument("--base", type=float, help="lowest tone in Hz (response)")
    parser.add_argument("--hold", type=float, default=4 / CLOCK_HZ, help="averaging window in s (powerup)")
    parser.add_argument("--band", type=float, default=1e-4, help="settling band in V (sampling)")
    parser.add_argument("--lead", type=float, default=0.5e-6,
                        help="reading time before ph1 falls in s (sequence)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = [folder / name for name in args.files]
    names = VECTORS_PER_BENCH[args.bench]
    try:
        if args.bench == "passband":
            if args.tone is None or args.start is None or args.settle is None:
                parser.error("passband needs --tone, --start and --settle")
            time, columns = read_wrdata(paths[0], names)
            result = passband(time, columns["vd"], args.tone, args.start, args.settle)
        elif args.bench == "zero":
            if args.start is None:
                parser.error("zero needs --start")
            time, columns = read_wrdata(paths[0], names)
            result = {"zero_mv": 1e3 * dc_level(time, columns["vd"], args.start)}
        elif args.bench == "supply":
            if args.start is None:
                parser.error("supply needs --start")
            time, columns = read_wrdata(paths[0], names)
            result = supply(time, columns["idd"], args.start, time[-1])
        elif args.bench == "sampling":
            time, columns = read_wrdata(paths[0], names)
            result = sampling(time, columns["vd"], columns["ph1"], columns["ph2"], args.band)
        elif args.bench == "response":
            if args.base is None or args.settle is None:
                parser.error("response needs --base and --settle")
            time, columns = read_wrdata(paths[0], names)
            gains = response(time, columns["vd"], columns["vin"], args.base, args.settle)
            result = {f"gain_{frequency_name(f)}hz_db": gain for f, gain in gains.items()}
        elif args.bench == "sequence":
            time, columns = read_wrdata(paths[0], names)
            for event in sequence_events(time, columns, args.lead):
                print(f"settling_us = {1e6 * (event['settled'] - event['release']):.6g}")
                print(f"ready_margin_us = {event['margin_us']:.6g}")
            return 0
        elif args.bench == "swing":
            if args.tone is None:
                parser.error("swing needs --tone")
            time, columns = read_wrdata(paths[0], names)
            result = {
                "swing_a_mv": swing(time, [columns["a_p"], columns["a_n"]], args.tone),
                "swing_b_mv": swing(time, [columns["b_p"], columns["b_n"]], args.tone),
            }
        else:
            # the power-up figure reads the common modes and the supply of each ramp
            used = names[:3] if args.bench == "powerup" else names
            runs = []
            for path in paths:
                time, columns = read_wrdata(path, used)
                runs.append((time, *(columns[name] for name in used)))
            result = powerup(runs, args.hold) if args.bench == "powerup" else startup(runs)
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
