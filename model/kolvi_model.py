"""Gain error, distortion, aliasing, clock feedthrough and noise of the Kolvi filter in its three ranges."""

import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from biquad import FS, LOW_RANGE, SLOW_DIVIDER, SLOW_FS, TARGET_FREQUENCY

BOLTZMANN = 1.380649e-23
FULL_SCALE_PEAK = 0.6
FULL_SCALE_RMS = FULL_SCALE_PEAK / math.sqrt(2)
BAND = (0.5, 1e3)
HARMONICS = range(2, 10)


def phase_time(fs):
    """Time that each phase leaves for settling, a half period less the gap and the lag."""
    return 0.5 / fs - 0.1e-6


class ModelError(Exception):
    pass


@dataclass
class Ota:
    """Open-loop differential gain at DC output levels, unity-gain frequency, input noise."""
    levels: np.ndarray
    gains: np.ndarray
    gbw: float
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    coefficients: np.ndarray = field(init=False)

    def __post_init__(self):
        if len(self.levels) < 5 or np.any(self.gains <= 1):
            raise ModelError("the OTA needs at least five output levels, each with a gain above 1")
        # 1/A(v) as a quartic in the differential output, integrated into the input error
        inverse = np.polyfit(self.levels, 1 / self.gains, 4)[::-1]
        self.coefficients = inverse / np.arange(1, len(inverse) + 1)

    @property
    def dc_gain(self):
        return 1 / self.coefficients[0]

    def error(self, output):
        """Differential input that holds the output at this level, less the offset."""
        return sum(c * output ** (k + 1) for k, c in enumerate(self.coefficients))

    def error_slope(self, output):
        return sum((k + 1) * c * output ** k for k, c in enumerate(self.coefficients))

    def white_density(self):
        """The flat floor of the input noise, between 1 kHz and 1 MHz."""
        inside = (self.noise_frequency >= 1e3) & (self.noise_frequency <= 1e6)
        if not np.any(inside):
            raise ModelError("the OTA noise spectrum does not reach from 1 kHz to 1 MHz")
        return float(np.min(self.noise_density[inside]))


@dataclass
class SamplingBranch:
    """Prefilter with the C1 branch loading it, as C1 holds it at the end of ph1.

    stair_in and stair_out are the DC input and the held voltage at each step of the staircase,
    tones maps an input frequency to the held amplitude over the input amplitude, and fs is the
    filter clock of the run. level_in and level_out are the held levels of the run under tight
    tolerances, which give the branch's distortion; without them the branch is linear.
    """
    stair_in: np.ndarray
    stair_out: np.ndarray
    tones: dict
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    fs: float
    level_in: np.ndarray = None
    level_out: np.ndarray = None
    coefficients: np.ndarray = field(init=False)
    shape: np.ndarray = field(init=False)

    def __post_init__(self):
        if not self.fs > 0:
            raise ModelError("the sampling branch's clock is not positive")
        if len(self.stair_in) < 4:
            raise ModelError("the staircase needs at least four levels")
        # offset, gain and the second and third order terms about zero
        self.coefficients = np.polyfit(self.stair_in, self.stair_out, 3)[::-1]
        if self.coefficients[1] <= 0:
            raise ModelError("the sampling branch does not pass the input with a positive gain")
        self.shape = np.array([0.0, 1.0])
        if self.level_in is not None or self.level_out is not None:
            self.shape = level_shape(self.level_in, self.level_out)

    @property
    def dc_gain(self):
        return float(self.coefficients[1])

    def held(self, x):
        """Held differential voltage for a slow input x, without the offset.

        The gain is the staircase's, which shares its tolerances with the tones, and the curve
        about it is that of the held levels.
        """
        return self.dc_gain * sum(c * x ** k for k, c in enumerate(self.shape) if k)

    def gain(self, frequency):
        try:
            return self.tones[frequency]
        except KeyError:
            raise ModelError(f"no tone at {frequency:g} Hz in the sampling-branch run") from None

    def pole(self):
        """Gain and pole of the one-pole response through the staircase gain and every tone.

        1/|H|^2 is a straight line in f^2 for one pole, so a least-squares line gives both.
        """
        frequency = np.array([0.0, *self.tones])
        held = np.array([self.dc_gain, *self.tones.values()])
        if len(frequency) < 3 or np.any(held <= 0):
            raise ModelError("the sampling branch needs two tones with a positive gain for its pole")
        slope, intercept = np.polyfit(frequency ** 2, held ** -2.0, 1)
        if slope <= 0 or intercept <= 0:
            raise ModelError("the sampling branch does not fall off as one pole")
        return 1 / math.sqrt(intercept), math.sqrt(intercept / slope)

    def smooth_gain(self, frequency):
        """Held gain at any input frequency, from the one-pole fit."""
        gain, pole = self.pole()
        return gain / np.sqrt(1 + (np.asarray(frequency, dtype=float) / pole) ** 2)

    def held_gain(self, frequency):
        """Held gain of a tone where one was run, else of the one-pole fit."""
        if frequency in self.tones:
            return self.tones[frequency]
        return float(self.smooth_gain(frequency))

    def droop(self, frequency):
        """Held gain over the DC gain, of a tone where one was run, else of the one-pole fit.

        The fit's own shape is taken rather than its level, because its level lies up to 0.01 dB
        off the staircase's.
        """
        if frequency == 0:
            return 1.0
        if frequency in self.tones:
            return self.tones[frequency] / self.dc_gain
        _, pole = self.pole()
        return 1 / math.sqrt(1 + (frequency / pole) ** 2)

    def folded_density(self, frequency, reach=40 * FS):
        """Noise of the prefilter output as the held samples see it, every image up to reach folded in."""
        f = np.asarray(frequency, dtype=float)
        total = np.zeros_like(f)
        log_f = np.log(self.noise_frequency)
        log_s = np.log(self.noise_density ** 2)
        top = self.noise_frequency[-1]
        images = round(reach / self.fs)
        for k in range(-images, images + 1):
            image = np.abs(f + k * self.fs)
            inside = image <= top
            image = np.clip(image, self.noise_frequency[0], top)
            total += np.where(inside, np.exp(np.interp(np.log(image), log_f, log_s)), 0.0)
        return total


LEVEL_ORDER = 5


def level_shape(level_in, level_out, order=LEVEL_ORDER):
    """Polynomial of the held levels, lowest power first, over its own first-order term."""
    if level_in is None or level_out is None or len(level_in) != len(level_out):
        raise ModelError("the held levels need an output for every input")
    level_in, level_out = np.asarray(level_in, dtype=float), np.asarray(level_out, dtype=float)
    if len(np.unique(level_in)) <= order:
        raise ModelError(f"the held levels need at least {order + 1} distinct inputs")
    coefficients = np.polynomial.polynomial.polyfit(level_in, level_out, order)
    if coefficients[1] <= 0:
        raise ModelError("the held levels do not rise with the input")
    return coefficients / coefficients[1]


@dataclass
class Switch:
    """On-resistance over the input level and the charge that an opening switch leaves on C1."""
    levels: np.ndarray
    resistance: np.ndarray
    charge_levels: np.ndarray
    charge: np.ndarray
    vcm: float

    def __post_init__(self):
        if np.any(self.resistance <= 0):
            raise ModelError("a switch on-resistance is not positive")

    def on_resistance(self, level):
        return np.interp(level, self.levels, self.resistance)

    def settling_error(self, signal, capacitor, time):
        """Share of a sampled step still missing after a phase of this time, through two switches.

        signal is the per-side excursion from vcm; the far plate switch sits at vcm.
        """
        tau = capacitor * (self.on_resistance(self.vcm + signal) + self.on_resistance(self.vcm))
        return np.exp(-time / tau)

    def injected(self):
        return float(np.interp(self.vcm, self.charge_levels, self.charge))


@dataclass
class Parts:
    """Per-side capacitors at the corner, in F, as the differential half circuit sees them."""
    c1: float
    c2: float
    c3: float
    c4: float
    ca: float
    cb: float
    summing_a: float
    summing_b: float
    ca_bank: float = 0.0
    cb_bank: float = 0.0

    def with_bank(self):
        """The 250 Hz range, bank in parallel with CA and CB."""
        return replace(self, ca=self.ca + self.ca_bank, cb=self.cb + self.cb_bank,
                       ca_bank=0.0, cb_bank=0.0)


class Filter:
    """Difference equations of the biquad in charge, with the fitted parts, in one range.

    At the end of ph2 of period n the charge at A's summing node x gives, with x = -e(VA),

        CA VA(n) + (CA + C1 + C2 + Cpa) e(VA(n)) = CA VA(n-1) + (CA + Cpa) e(VA(n-1))
                                                  - C1 u(n) - C2 VB(n-1)
        CB VB(n) + (CB + C3 + C4 + Cpb) e(VB(n)) = CB VB(n-1) + (CB + Cpb) e(VB(n-1))
                                                  + C3 VA(n-1) - C4 VB(n-1)

    where u is the held prefilter output. For e = 0 these are the equations of biquad.py.

    The filter runs at the clock of its sampling branch, and the cutoff sets the noise band and
    the alias tones of its range. slow_branch, where fitted, is the prefilter in its slow setting
    at fs/10, which slowed() takes for the 100 Hz range.
    """

    def __init__(self, parts, ota, branch, switch, temperature, slow_branch=None,
                 cutoff=TARGET_FREQUENCY):
        self.parts = parts
        self.ota = ota
        self.branch = branch
        self.switch = switch
        self.temperature = temperature
        self.slow_branch = slow_branch
        self.cutoff = cutoff
        self.kelvin = temperature + 273.15
        self.fs = branch.fs
        self.phase_time = phase_time(self.fs)
        p = parts
        self.swing_a = p.ca + p.c1 + p.c2 + p.summing_a
        self.swing_b = p.cb + p.c3 + p.c4 + p.summing_b
        # incomplete transfer at the end of ph2, from the loop bandwidth of each integrator
        self.transfer_a = 1 - math.exp(-2 * math.pi * self.bandwidth("a") * self.phase_time)
        self.transfer_b = 1 - math.exp(-2 * math.pi * self.bandwidth("b") * self.phase_time)

    def with_bank(self):
        """The same fit in the 250 Hz range."""
        if self.parts.ca_bank <= 0 or self.parts.cb_bank <= 0:
            raise ModelError("the fitted parts hold no bank capacitors")
        return Filter(self.parts.with_bank(), self.ota, self.branch, self.switch, self.temperature,
                      cutoff=self.cutoff / LOW_RANGE)

    def slowed(self):
        """The 100 Hz range: the same capacitors, the slow sampling branch and its clock of fs/10."""
        if self.slow_branch is None:
            raise ModelError("the fit holds no sampling branch of the 100 Hz range")
        if not math.isclose(self.slow_branch.fs * SLOW_DIVIDER, self.fs, rel_tol=1e-9):
            raise ModelError(f"the slow sampling branch runs at {self.slow_branch.fs:g} Hz, "
                             f"not fs/{SLOW_DIVIDER} of {self.fs:g} Hz")
        return Filter(self.parts, self.ota, self.slow_branch, self.switch, self.temperature,
                      cutoff=self.cutoff / SLOW_DIVIDER)

    def feedback(self, integrator):
        p = self.parts
        if integrator == "a":
            return p.ca / self.swing_a
        return p.cb / self.swing_b

    def bandwidth(self, integrator):
        return self.feedback(integrator) * self.ota.gbw

    # Linear response

    def _determinant(self, zi):
        p, a = self.parts, self.ota.dc_gain
        a1 = p.ca + self.swing_a / a
        a0 = p.ca + (p.ca + p.summing_a) / a
        b1 = p.cb + self.swing_b / a
        b0 = p.cb + (p.cb + p.summing_b) / a
        c2 = p.c2 * self.transfer_a
        c3 = p.c3 * self.transfer_b
        c4 = p.c4 * self.transfer_b
        left = a1 - a0 * zi
        return left, left * (b1 - (b0 - c4) * zi) + c2 * c3 * zi ** 2, c3

    def response(self, frequency):
        """VB over the held input u at the sample instants."""
        zi = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / self.fs)
        _, determinant, c3 = self._determinant(zi)
        return -self.parts.c1 * self.transfer_a * c3 * zi / determinant

    def charge_response(self, frequency, integrator):
        """VB over a charge put on the summing node of integrator a or b."""
        zi = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / self.fs)
        left, determinant, c3 = self._determinant(zi)
        return (c3 * zi if integrator == "a" else left) / determinant

    def gain_db(self, frequency):
        held = self.branch.dc_gain if frequency == 0 else self.branch.gain(frequency)
        return 20 * math.log10(held * abs(complex(self.response(frequency))))

    def alias_db(self, frequency):
        """Level of the in-band alias of a tone near the clock, relative to the tone."""
        alias = self.response(self.alias(frequency))
        return 20 * math.log10(self.branch.gain(frequency) * abs(complex(alias)))

    def alias(self, frequency):
        """Frequency at which a sampled tone lands in the band."""
        return abs(frequency - round(frequency / self.fs) * self.fs)

    def passband_db(self, frequency):
        """Gain at frequency less the DC gain, both held output over input."""
        shape = abs(complex(self.response(frequency)) / complex(self.response(0.0)))
        return 20 * math.log10(self.branch.droop(frequency) * shape)

    def alias_rejection_db(self):
        """The higher in-band alias of the tones one cutoff either side of the clock, relative to
        the tone. Both land at the cutoff."""
        levels = []
        for tone in (self.fs - self.cutoff, self.fs + self.cutoff):
            held = self.branch.held_gain(tone)
            levels.append(20 * math.log10(held * abs(complex(self.response(self.alias(tone))))))
        return max(levels)

    def gain_line_db(self, frequency):
        """Held output over the input at any frequency in the band, through the prefilter's pole."""
        f = np.asarray(frequency, dtype=float)
        return 20 * np.log10(self.branch.smooth_gain(f) * np.abs(self.response(f)))

    def alias_line_db(self, frequency):
        """Held gain and level of the in-band alias of tones anywhere, both relative to the tone."""
        f = np.asarray(frequency, dtype=float)
        held = self.branch.smooth_gain(f)
        alias = np.abs(f - np.round(f / self.fs) * self.fs)
        return 20 * np.log10(held), 20 * np.log10(held * np.abs(self.response(alias)))

    # Distortion

    def record(self, amplitude, frequency, periods=20, settle=4000, iterations=4):
        """Output samples of a long run of the difference equations with every fitted nonlinearity."""
        per_period = self.fs / frequency
        if abs(per_period - round(per_period)) > 1e-9:
            raise ModelError(f"{frequency:g} Hz is not a whole number of clock periods")
        count = settle + periods * int(round(per_period))
        n = np.arange(count)
        held = self.branch.held(amplitude * np.sin(2 * np.pi * frequency * n / self.fs))
        p, e, slope = self.parts, self.ota.error, self.ota.error_slope
        c1 = p.c1 * self.transfer_a
        c2 = p.c2 * self.transfer_a
        c3 = p.c3 * self.transfer_b
        c4 = p.c4 * self.transfer_b

        def sampled(level, capacitor):
            return level * (1 - self.switch.settling_error(level / 2, capacitor, self.phase_time))

        def solve(rhs, capacitor, swing, guess):
            v = guess
            for _ in range(iterations):
                v -= (capacitor * v + swing * e(v) - rhs) / (capacitor + swing * slope(v))
            return v

        va = vb = 0.0
        out = np.empty(count)
        for k in range(count):
            u_c2 = sampled(vb, p.c2)
            u_c3 = sampled(va, p.c3)
            u_c4 = sampled(vb, p.c4)
            rhs_a = p.ca * va + (p.ca + p.summing_a) * e(va) - c1 * held[k] - c2 * u_c2
            rhs_b = p.cb * vb + (p.cb + p.summing_b) * e(vb) + c3 * u_c3 - c4 * u_c4
            va = solve(rhs_a, p.ca, self.swing_a, va)
            vb = solve(rhs_b, p.cb, self.swing_b, vb)
            out[k] = vb
        return out[settle:]

    def thd_dbc(self, amplitude=FULL_SCALE_PEAK, frequency=200.0, periods=20):
        return thd_dbc(self.record(amplitude, frequency, periods), periods)

    # Noise

    def output_noise(self, points=4000):
        """Output noise in V rms from 0.5 Hz to the cutoff, and the share of each source in V2."""
        f = np.geomspace(BAND[0], self.cutoff, points)
        shares = self.noise_densities(f)
        powers = {name: float(np.trapezoid(value, f)) for name, value in shares.items()}
        return math.sqrt(sum(powers.values())), powers

    def noise_densities(self, frequency):
        """One-sided output noise density of each source in V2/Hz."""
        f = np.asarray(frequency, dtype=float)
        p, kt = self.parts, BOLTZMANN * self.kelvin
        to_a = np.abs(self.charge_response(f, "a")) ** 2
        to_b = np.abs(self.charge_response(f, "b")) ** 2
        to_input = np.abs(self.response(f)) ** 2
        zi = np.exp(-2j * np.pi * f / self.fs)

        # two sides and two phases of kT/C a period, as a one-sided density of charge
        def ktc(capacitor):
            return 8 * kt * capacitor / self.fs

        # the OTA's white noise folds down from its loop bandwidth, once in each phase
        white = self.ota.white_density() ** 2
        density = np.interp(f, self.ota.noise_frequency, self.ota.noise_density ** 2)
        slow = np.maximum(density - white, 0.0)

        def ota(integrator, swing, summing, capacitor):
            folded = white * math.pi * (self.bandwidth(integrator) + self.ota.gbw) / self.fs
            weight = np.abs((capacitor + summing) * (1 - zi) + (swing - capacitor - summing)) ** 2
            return (slow + folded) * weight

        shares = {
            "ktc_c1": ktc(p.c1) * to_a,
            "ktc_c2": ktc(p.c2) * to_a,
            "ktc_c3": ktc(p.c3) * to_b,
            "ktc_c4": ktc(p.c4) * to_b,
            "ota_a": ota("a", self.swing_a, p.summing_a, p.ca) * to_a,
            "ota_b": ota("b", self.swing_b, p.summing_b, p.cb) * to_b,
            "prefilter": self.branch.folded_density(f) * to_input,
        }
        return shares

    def dynamic_range_db(self):
        rms, _ = self.output_noise()
        return 20 * math.log10(FULL_SCALE_RMS / rms)

    # Clock feedthrough

    def feedthrough_mv(self):
        """Per-side output shift from the charge of A's four summing-side switches each period.

        The two sides inject alike, so the differential output keeps only their mismatch.
        """
        return 1e3 * 4 * abs(self.switch.injected()) / self.parts.c2


def tone_amplitude(samples, cycles):
    """Amplitude of the component that makes exactly cycles periods in the record."""
    n = np.arange(len(samples))
    phase = 2 * np.pi * cycles * n / len(samples)
    return 2 * abs(np.sum(samples * np.exp(-1j * phase))) / len(samples)


def thd_dbc(samples, periods, harmonics=HARMONICS):
    """THD of a record that holds a whole number of periods of the fundamental."""
    fundamental = tone_amplitude(samples, periods)
    if fundamental <= 0:
        raise ModelError("the record holds no fundamental")
    if max(harmonics) * periods >= len(samples) / 2:
        raise ModelError("the record is too short for the harmonics")
    power = sum(tone_amplitude(samples, h * periods) ** 2 for h in harmonics)
    return 10 * math.log10(max(power, 1e-300) / fundamental ** 2)


def spectrum_dbc(samples, periods):
    """Frequency in multiples of the fundamental and level in dBc of a record of whole periods."""
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    fundamental = amplitudes[periods]
    if fundamental <= 0:
        raise ModelError("the record holds no fundamental")
    bins = np.arange(len(amplitudes))
    level = 20 * np.log10(np.maximum(amplitudes, 1e-300 * fundamental) / fundamental)
    return bins / periods, level


def ktc_rms(capacitor, temperature):
    """Sampled kT/C noise of one capacitor, V rms."""
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitor)


# Fitted model on file

FIT_FORMAT = "kolvi model fit 3"


def fit_record(model, corner, vdd):
    """Every fitted part of a Filter, the corner, temperature and supply, as plain JSON values."""
    def listed(values):
        return [float(value) for value in values]

    def branch_record(branch):
        record = {"fs": float(branch.fs), "stair_in": listed(branch.stair_in),
                  "stair_out": listed(branch.stair_out),
                  "tones": [[float(f), float(g)] for f, g in branch.tones.items()],
                  "noise_frequency": listed(branch.noise_frequency),
                  "noise_density": listed(branch.noise_density)}
        if branch.level_in is not None:
            record.update(level_in=listed(branch.level_in), level_out=listed(branch.level_out))
        return record

    if model.slow_branch is None:
        raise ModelError("the model holds no sampling branch of the 100 Hz range to write")
    ota, switch = model.ota, model.switch
    return {
        "format": FIT_FORMAT,
        "corner": corner,
        "temperature": model.temperature,
        "vdd": vdd,
        "parts": asdict(model.parts),
        "ota": {"levels": listed(ota.levels), "gains": listed(ota.gains), "gbw": float(ota.gbw),
                "noise_frequency": listed(ota.noise_frequency),
                "noise_density": listed(ota.noise_density)},
        "branch": branch_record(model.branch),
        "slow_branch": branch_record(model.slow_branch),
        "switch": {"levels": listed(switch.levels), "resistance": listed(switch.resistance),
                   "charge_levels": listed(switch.charge_levels), "charge": listed(switch.charge),
                   "vcm": float(switch.vcm)},
    }


def write_fit(path, model, corner, vdd):
    Path(path).write_text(json.dumps(fit_record(model, corner, vdd), indent=1) + "\n")


def read_fit(path):
    """The Filter of a fit file, and the file's fields; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or record.get("format") != FIT_FORMAT:
        raise ModelError(f"{path} is not a model fit ({FIT_FORMAT!r})")

    def array(group, name):
        value = np.array(record[group][name], dtype=float)
        if value.ndim != 1 or not len(value) or not np.all(np.isfinite(value)):
            raise ModelError(f"{path}: {group}.{name} is not a list of finite numbers")
        return value

    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number")
        return float(value)

    def sampling_branch(group, levels):
        tones = {number(f, f"{group}.tones"): number(g, f"{group}.tones") for f, g in record[group]["tones"]}
        levels = levels or "level_in" in record[group]
        held = (array(group, "level_in"), array(group, "level_out")) if levels else (None, None)
        return SamplingBranch(array(group, "stair_in"), array(group, "stair_out"), tones,
                              array(group, "noise_frequency"), array(group, "noise_density"),
                              number(record[group]["fs"], f"{group}.fs"), *held)

    try:
        if not isinstance(record["corner"], str) or not record["corner"]:
            raise ModelError(f"{path}: corner is not a name")
        temperature = number(record["temperature"], "temperature")
        number(record["vdd"], "vdd")
        parts = Parts(**{name: number(value, f"parts.{name}") for name, value in record["parts"].items()})
        ota = Ota(array("ota", "levels"), array("ota", "gains"), number(record["ota"]["gbw"], "ota.gbw"),
                  array("ota", "noise_frequency"), array("ota", "noise_density"))
        branch, slow_branch = sampling_branch("branch", True), sampling_branch("slow_branch", False)
        switch = Switch(array("switch", "levels"), array("switch", "resistance"),
                        array("switch", "charge_levels"), array("switch", "charge"),
                        number(record["switch"]["vcm"], "switch.vcm"))
    except KeyError as missing:
        raise ModelError(f"{path} lacks {missing.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path} holds a malformed entry: {error}") from None
    for group, sampled, clock in (("branch", branch, FS), ("slow_branch", slow_branch, SLOW_FS)):
        if sampled.fs != clock:
            raise ModelError(f"{path}: {group}.fs is {sampled.fs:g} Hz, not {clock:g} Hz")
    return Filter(parts, ota, branch, switch, temperature, slow_branch), record
