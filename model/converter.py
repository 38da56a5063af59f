#!/usr/bin/env python3
"""Behavioural model of the converter: static DAC levels, trim, SAR conversion and spectra."""

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

import extract
from conversion import TRIM_INDICES, gain_trim, offset_trim

NOMINAL_VMID = 0.6
CODES = 64
MID_CODE = 32
MAGNITUDE_BITS = 5

# the input span of each range, VMID +- span/2: LSB = span/64, nominal IREF 10 uA x span/0.6
MAIN_SPAN = 0.6
SECOND_SPAN = 0.3

# the main range, 0.3 to 0.9 V, by name for its records and tests; the model itself takes each
# converter's own span
LSB = MAIN_SPAN / CODES
RANGE_LOW = NOMINAL_VMID - MAIN_SPAN / 2
RANGE_HIGH = NOMINAL_VMID + MAIN_SPAN / 2

# static levels must step by the span's LSB within a quarter before trim: the corners' IREF trims
# lie within 0.91 to 1.07, and levels of the other range's IREF step by twice or half the LSB
STEP_BAND = (0.8, 1.25)

# sub-units of the half unit and of b0 .. b4; the 64th sub-unit of each array is a spare
SUBUNITS = (1, 2, 4, 8, 16, 32)
ARRAY_SUBUNITS = 64

CLOCK_PERIOD = 1.0 / 2.56e6
SAMPLE_RATE = 160e3

# latch instants of the first frame after power-down release, in clock periods: sign at R15,
# b4 at R1, b3 at F2, b2 at R4, b1 at F5, b0 at R7, r at F8; data valid at R9 (20 periods)
FIRST_FRAME_LATCHES = (10.0, 12.0, 13.5, 15.0, 16.5, 18.0, 19.5)

# a DAC change comes half a period after a latch and one period before the next one; the half
# unit and b4 turn on half a period after the sign latch and get a period and a half
FIRST_TRIAL_WAIT = 1.5 * CLOCK_PERIOD
TRIAL_WAIT = 1.0 * CLOCK_PERIOD
CAPTURE_DELAY = 0.5 * CLOCK_PERIOD

SINE_SAMPLES = 8192
SINE_CYCLES = 51
SINE_LEVEL_DBFS = -1.0
RAMP_POINTS_PER_LSB = 32

# held levels at which the decision path's offset is simulated (benches/decision.sp), in spans
# from the nominal mid-rail: VMID - span/2, VMID and VMID + span/2
OFFSET_LEVELS = (-0.5, 0.0, 0.5)

# inputs of the first conversions after power-down release, in LSB from the nominal mid-rail:
# both ends, both sides of mid-rail, and a quarter LSB past each array's b4 transition
WAKEUP_INPUTS_LSB = (-30.3, -16.75, -2.3, 2.3, 16.75, 30.3)


class ModelError(ValueError):
    pass


def lsb_of(span):
    return span / CODES


def check_step(levels, span, where="static levels"):
    """The mean step of the middle half of 64 levels against the span's LSB (see STEP_BAND)."""
    levels = np.asarray(levels, dtype=float)
    step = (levels[47] - levels[16]) / 31
    ratio = step / lsb_of(span)
    if not STEP_BAND[0] <= ratio <= STEP_BAND[1]:
        raise ModelError(f"{where} step by {step * 1e3:.4g} mV, {ratio:.3g} LSB of the {span:g} V "
                         f"span: not this range's IREF, or a span they were not simulated at")
    return ratio


@dataclass(frozen=True)
class Converter:
    n_bits: np.ndarray
    p_bits: np.ndarray
    span: float = MAIN_SPAN
    vmid: float = NOMINAL_VMID
    resistance: float = 9375.0
    tia_offset: float = 0.0
    gain: float = 1.0
    comparator_offset: float | tuple = 0.0
    comparator_noise: float = 0.0
    hold_noise: float = 0.0
    hold_coupling: float = 0.0
    wakeup_tau: float = 0.0
    settling_tau: float = 0.0
    seed: int = 1

    @property
    def lsb(self):
        return lsb_of(self.span)

    @property
    def low(self):
        return NOMINAL_VMID - self.span / 2

    @property
    def high(self):
        return NOMINAL_VMID + self.span / 2

    def array_current(self, bits, magnitude):
        """Half unit plus every bit of the magnitude that is on."""
        magnitude = np.asarray(magnitude)
        current = np.full(magnitude.shape, bits[0], dtype=float)
        for bit in range(MAGNITUDE_BITS):
            current = current + bits[bit + 1] * ((magnitude >> bit) & 1)
        return current

    def dac_voltage(self, sign, magnitude, wake=1.0):
        """VDAC = VMID + offset + R (I_N - I_P); the N array serves the upper half."""
        rest = self.vmid + self.tia_offset
        source = np.where(np.asarray(sign) > 0,
                          self.array_current(self.n_bits, magnitude),
                          -self.array_current(self.p_bits, magnitude))
        return rest + wake * self.gain * self.resistance * source

    def static_levels(self):
        """The 64 DAC levels from the lowest to the highest."""
        index = np.arange(CODES)
        upper = index >= MID_CODE
        return self.dac_voltage(np.where(upper, 1, -1),
                                np.where(upper, index - MID_CODE, MID_CODE - 1 - index))

    def trimmed(self):
        """The conversion bench's trim, from the static levels 0, 31, 32 and 63 alone: IREF
        sets their mean step to one LSB of the span, then VMID centres them on their ideal
        places; the levels scale with IREF and follow VMID one for one."""
        indices = list(TRIM_INDICES)
        levels = self.static_levels()[indices]
        if not levels[-1] > levels[0]:
            raise ModelError(f"static levels do not rise from code 0 to {CODES - 1}: "
                             f"arrays or polarity swapped")
        check_step(self.static_levels(), self.span, "the model's static levels")
        scaled = replace(self, gain=self.gain * gain_trim(levels, 1.0, indices, lsb=self.lsb))
        return replace(scaled, vmid=offset_trim(scaled.static_levels()[indices], self.vmid,
                                                indices, lsb=self.lsb))

    def wake(self, since_release):
        if since_release is None or self.wakeup_tau <= 0.0:
            return 1.0
        return 1.0 - np.exp(-since_release / self.wakeup_tau)

    def settle(self, start, target, wait):
        if self.settling_tau <= 0.0:
            return target
        return target + (start - target) * np.exp(-wait / self.settling_tau)

    def offset(self, held):
        """The decision path's offset at the held level, between the levels simulated."""
        if np.ndim(self.comparator_offset) == 0:
            return self.comparator_offset
        levels = NOMINAL_VMID + self.span * np.asarray(OFFSET_LEVELS)
        return np.interp(held, levels, self.comparator_offset)

    def decide(self, held, vdac, rest, rng):
        """The comparator: held input, moved by the DAC's coupling, against the DAC output."""
        seen = held + self.hold_coupling * (vdac - rest)
        noise = self.comparator_noise * rng.standard_normal(np.shape(held))
        return seen > vdac + self.offset(held) + noise

    def convert(self, vin, rng, release_time=None):
        """Codes of the held inputs; release_time is the time of the sign latch after release."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        held = vin + self.hold_noise * rng.standard_normal(vin.shape)
        latches = [None] * len(FIRST_FRAME_LATCHES)
        if release_time is not None:
            latches = [release_time + (periods - FIRST_FRAME_LATCHES[0]) * CLOCK_PERIOD
                       for periods in FIRST_FRAME_LATCHES]

        # sign against the TIA output with both arrays off
        rest = np.full(vin.shape, self.vmid + self.tia_offset)

        def comparator(vdac):
            return self.decide(held, vdac, rest, rng)

        sign = np.where(comparator(rest), 1, -1)
        upward = sign > 0

        # five trials on the chosen array, half unit on throughout
        magnitude = np.zeros(vin.shape, dtype=int)
        at_change = rest
        wait = FIRST_TRIAL_WAIT
        for step, bit in enumerate(range(MAGNITUDE_BITS - 1, -1, -1), start=1):
            trial = magnitude | (1 << bit)
            target = self.dac_voltage(sign, trial, self.wake(latches[step]))
            at_latch = self.settle(at_change, target, wait)
            magnitude = np.where(comparator(at_latch) == upward, trial, magnitude)
            at_change = self.settle(at_change, target, wait + CAPTURE_DELAY)
            wait = TRIAL_WAIT

        # seventh decision with the DAC left at m + 0.5
        target = self.dac_voltage(sign, magnitude, self.wake(latches[-1]))
        at_latch = self.settle(at_change, target, TRIAL_WAIT)
        beyond = (comparator(at_latch) == upward).astype(int)
        return np.clip(MID_CODE + sign * (magnitude + beyond), 0, CODES - 1)

    def noise_generator(self):
        return np.random.default_rng([self.seed, 1])


def ideal_code(vin, span=MAIN_SPAN):
    """c = clamp(round((vin - VMID + span/2) / LSB), 0, 63) about the nominal mid-rail."""
    low = NOMINAL_VMID - span / 2
    return np.clip(np.round((np.asarray(vin) - low) / lsb_of(span)), 0, CODES - 1).astype(int)


def ramp_codes(converter, points_per_lsb=RAMP_POINTS_PER_LSB):
    """Missing and non-monotonic codes over a slow ramp from below to above full scale."""
    lsb = converter.lsb
    vin = np.linspace(converter.low - lsb, converter.high + lsb,
                      int(round((converter.high - converter.low + 2 * lsb) / lsb)) * points_per_lsb
                      + 1)
    codes = converter.convert(vin, converter.noise_generator())
    missing, non_monotonic = code_faults(vin, codes)
    return {"missing_codes": missing, "nonmonotonic_codes": non_monotonic,
            "bad_codes": missing + non_monotonic, "inputs": vin, "codes": codes}


def code_faults(vin, codes):
    """Missing codes, and codes whose median input is not above that of every lower code."""
    present = np.unique(codes)
    medians = np.array([np.median(vin[codes == code]) for code in present])
    highest_below = np.maximum.accumulate(np.concatenate(([-np.inf], medians[:-1])))
    return CODES - present.size, int(np.sum(medians <= highest_below))


def sine_spectrum(converter, samples=SINE_SAMPLES, cycles=SINE_CYCLES, level_dbfs=SINE_LEVEL_DBFS):
    """Coherently sampled sine through the converter; SNDR from the code spectrum."""
    amplitude = 0.5 * converter.span * 10.0 ** (level_dbfs / 20.0)
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    vin = NOMINAL_VMID + amplitude * np.sin(phase)
    codes = converter.convert(vin, converter.noise_generator())

    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    full_scale = (CODES / 2.0) ** 2 * (samples / 2.0) ** 2
    return {"sndr_db": float(10.0 * np.log10(signal / rest)),
            "frequency_hz": cycles * SAMPLE_RATE / samples,
            "bins_hz": np.arange(spectrum.size) * SAMPLE_RATE / samples,
            "power_dbfs": 10.0 * np.log10(np.maximum(spectrum, 1e-30) / full_scale),
            "codes": codes}


def wakeup_errors(converter, inputs_lsb=WAKEUP_INPUTS_LSB):
    """|first code - ideal code| of the first conversion after power-down release."""
    vin = NOMINAL_VMID + np.asarray(inputs_lsb) * converter.lsb
    codes = converter.convert(vin, converter.noise_generator(),
                              release_time=FIRST_FRAME_LATCHES[0] * CLOCK_PERIOD)
    return np.abs(codes - ideal_code(vin, converter.span))


def dnl_agreement(converter, measured_levels):
    """Largest per-step difference between the model's DNL and that of measured levels."""
    model = extract.static_linearity(converter.static_levels())["dnl"]
    measured = extract.static_linearity(measured_levels)["dnl"]
    return float(np.max(np.abs(model - measured)))


PARAMETERS = {
    "span_v": "span", "vmid_v": "vmid", "tia_resistance_ohm": "resistance",
    "tia_offset_v": "tia_offset", "comparator_offset_v": "comparator_offset",
    "comparator_noise_v": "comparator_noise", "hold_noise_v": "hold_noise",
    "hold_coupling": "hold_coupling",
    "wakeup_tau_s": "wakeup_tau", "settling_tau_s": "settling_tau",
}


def array_bits(name, spec, rng):
    """Currents of the half unit and b0 .. b4 (A, at the bench's IREF) from an array entry."""
    if not isinstance(spec, dict):
        raise ModelError(f"{name}: expected a table")
    unknown = set(spec) - {"bit_a", "subunit_a", "subunit_sigma"}
    if unknown:
        raise ModelError(f"{name}: unknown keys {sorted(unknown)}")
    if ("bit_a" in spec) == ("subunit_a" in spec):
        raise ModelError(f"{name}: give exactly one of bit_a and subunit_a")

    if "bit_a" in spec:
        if "subunit_sigma" in spec:
            raise ModelError(f"{name}: subunit_sigma needs subunit_a")
        return number_list(f"{name}.bit_a", spec["bit_a"], len(SUBUNITS))

    value = spec["subunit_a"]
    if isinstance(value, list):
        subunits = number_list(f"{name}.subunit_a", value, ARRAY_SUBUNITS)
    else:
        subunits = np.full(ARRAY_SUBUNITS, number(f"{name}.subunit_a", value))
    sigma = number(f"{name}.subunit_sigma", spec.get("subunit_sigma", 0.0))
    subunits = subunits * (1.0 + sigma * rng.standard_normal(ARRAY_SUBUNITS))
    edges = np.concatenate(([0], np.cumsum(SUBUNITS)))
    return np.array([np.sum(subunits[edges[i]:edges[i + 1]]) for i in range(len(SUBUNITS))])


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ModelError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def number_list(name, values, length):
    if not isinstance(values, list) or len(values) != length:
        raise ModelError(f"{name}: expected a list of {length} numbers")
    return np.array([number(f"{name}[{index}]", value) for index, value in enumerate(values)])


def load(path):
    """Converter parameters from a JSON or TOML file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file")
    try:
        data = tomllib.loads(text) if path.suffix == ".toml" else json.loads(text)
    except (ValueError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}")
    return from_parameters(data, str(path))


def from_parameters(data, where="parameters"):
    if not isinstance(data, dict):
        raise ModelError(f"{where}: expected a table of parameters")
    known = set(PARAMETERS) | {"n_array", "p_array", "seed"}
    unknown = set(data) - known
    if unknown:
        raise ModelError(f"{where}: unknown keys {sorted(unknown)}")
    for array in ("n_array", "p_array"):
        if array not in data:
            raise ModelError(f"{where}: {array} missing")

    seed = data.get("seed", 1)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ModelError(f"{where}: seed must be a non-negative integer")
    mismatch = np.random.default_rng([seed, 0])
    values = {field: number(key, data[key]) for key, field in PARAMETERS.items()
              if key in data and key != "comparator_offset_v"}
    if "comparator_offset_v" in data:
        offset = data["comparator_offset_v"]
        values["comparator_offset"] = (
            tuple(number_list("comparator_offset_v", offset, len(OFFSET_LEVELS)))
            if isinstance(offset, list) else number("comparator_offset_v", offset))
    if values.get("span", MAIN_SPAN) <= 0.0:
        raise ModelError(f"{where}: span_v must be positive")
    if values.get("resistance", 1.0) <= 0.0:
        raise ModelError(f"{where}: tia_resistance_ohm must be positive")
    for field in ("comparator_noise", "hold_noise", "wakeup_tau", "settling_tau"):
        if values.get(field, 0.0) < 0.0:
            raise ModelError(f"{where}: {field} must not be negative")
    return Converter(n_bits=array_bits("n_array", data["n_array"], mismatch),
                     p_bits=array_bits("p_array", data["p_array"], mismatch),
                     seed=seed, **values)


def evaluate(converter, trim=True, measured_levels=None):
    """Every figure of the model; the static figures come from the untrimmed levels."""
    _, figures = extract.level_figures(converter.static_levels())
    if trim:
        trimmed = converter.trimmed()
        figures["iref_trim"] = trimmed.gain / converter.gain
        figures["vmid_trim_v"] = trimmed.vmid
        converter = trimmed
    ramp = ramp_codes(converter)
    figures["missing_codes"] = ramp["missing_codes"]
    figures["nonmonotonic_codes"] = ramp["nonmonotonic_codes"]
    figures["bad_codes"] = ramp["bad_codes"]
    sine = sine_spectrum(converter)
    figures["sndr_db"] = sine["sndr_db"]
    figures["enob_bits"] = (sine["sndr_db"] - 1.76) / 6.02
    figures["input_noise_uv"] = float(np.hypot(converter.hold_noise, converter.comparator_noise)) * 1e6
    figures["wakeup_error_lsb"] = int(np.max(wakeup_errors(converter)))
    if measured_levels is not None:
        figures["dnl_agreement_lsb"] = dnl_agreement(converter, measured_levels)
    return figures, sine


def main(arguments=None):
    parser = argparse.ArgumentParser(description="behavioural model of the converter")
    parser.add_argument("parameters", type=Path, help="JSON or TOML parameter file")
    parser.add_argument("--no-trim", action="store_true", help="leave IREF and VMID untrimmed")
    parser.add_argument("--levels", type=Path,
                        help="64 measured static levels ('index volts') to compare DNL with")
    parser.add_argument("--spectrum", type=Path, help="write the sine's spectrum to this file")
    options = parser.parse_args(arguments)

    try:
        converter = load(options.parameters)
        measured = extract.read_levels(options.levels) if options.levels else None
        figures, sine = evaluate(converter, trim=not options.no_trim, measured_levels=measured)
    except (ModelError, extract.ExtractionError) as error:
        print(f"converter: error: {error}", file=sys.stderr)
        return 1

    if options.spectrum:
        rows = zip(sine["bins_hz"], sine["power_dbfs"])
        options.spectrum.write_text("# frequency_hz power_dbfs\n" +
                                    "".join(f"{hz:.6g} {db:.3f}\n" for hz, db in rows))
    extract.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
