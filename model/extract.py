#!/usr/bin/env python3
"""Static linearity of the 64 DAC levels and settling of one DAC step."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

LEVEL_COUNT = 64
DNL_LIMIT_MISMATCH = 0.8
SETTLING_AFTER = 300e-9
# b4 and the half unit turn on at a falling edge and are latched 1.5 clock periods later
SETTLING_UNTIL = 1.5 * 390.625e-9


class ExtractionError(ValueError):
    pass


def data_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no such file")
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read: {error.strerror}")
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if content:
            yield number, content


def parse_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise ExtractionError(f"{path}:{number}: not a number: {text!r}")
    if not math.isfinite(value):
        raise ExtractionError(f"{path}:{number}: not a finite number: {text!r}")
    return value


def read_levels(path, indices=range(LEVEL_COUNT)):
    """Levels of the given indices, in their order; any other index in the file is refused."""
    indices = list(indices)
    levels = {}
    for number, content in data_lines(path):
        fields = content.split()
        if len(fields) != 2:
            raise ExtractionError(f"{path}:{number}: expected 'index volts', got {content!r}")
        try:
            index = int(fields[0])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: index is not an integer: {fields[0]!r}")
        if not 0 <= index < LEVEL_COUNT:
            raise ExtractionError(f"{path}:{number}: index {index} outside 0..{LEVEL_COUNT - 1}")
        if index not in indices:
            raise ExtractionError(f"{path}:{number}: index {index} not expected here")
        if index in levels:
            raise ExtractionError(f"{path}:{number}: index {index} repeated")
        levels[index] = parse_number(fields[1], path, number)

    missing = [index for index in indices if index not in levels]
    if missing:
        raise ExtractionError(f"{path}: {len(levels)} of {len(indices)} levels, missing index "
                              f"{compact_ranges(missing)}")
    return np.array([levels[index] for index in indices])


def compact_ranges(indices):
    ranges = []
    start = previous = indices[0]
    for index in indices[1:] + [None]:
        if index is not None and index == previous + 1:
            previous = index
            continue
        ranges.append(str(start) if start == previous else f"{start}..{previous}")
        if index is not None:
            start = previous = index
    return ", ".join(ranges)


def static_linearity(levels):
    """DNL of each step and INL of each level, in LSB of the mean step.

    A level at or below its predecessor is kept and shows as a DNL of -1 or less, so a
    non-monotonic transfer is reported, not hidden. Levels that fall from the first to the last
    index have no positive mean step and are refused.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVEL_COUNT,):
        raise ExtractionError(f"expected {LEVEL_COUNT} levels, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise ExtractionError("levels are not all finite")

    mean_step = (levels[-1] - levels[0]) / (LEVEL_COUNT - 1)
    if not mean_step > 0.0:
        raise ExtractionError(f"levels do not rise from index 0 to {LEVEL_COUNT - 1} "
                              f"(mean step {mean_step:.4g} V): arrays or polarity swapped")

    steps = np.diff(levels)
    dnl = steps / mean_step - 1.0
    line = levels[0] + mean_step * np.arange(LEVEL_COUNT)
    inl = (levels - line) / mean_step
    return {
        "dnl": dnl,
        "inl": inl,
        "mean_step": mean_step,
        "non_monotonic_steps": [int(step) for step in np.flatnonzero(steps <= 0.0)],
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
    }


def level_figures(levels):
    result = static_linearity(levels)
    return result, {
        "dnl_lsb": result["dnl_lsb"],
        "dnl_within_0p8": int(result["dnl_lsb"] <= DNL_LIMIT_MISMATCH),
        "inl_lsb": result["inl_lsb"],
    }


def read_trace(path, vector=0):
    """Time and value columns of a text waveform.

    Accepts 'time value' lines and ngspice wrdata output, which repeats the time column before
    every vector; a first line of vector names is skipped.
    """
    rows = []
    header = None
    for number, content in data_lines(path):
        fields = content.split()
        if not rows and header is None and not any(looks_numeric(field) for field in fields):
            header = (number, len(fields))
            continue
        if len(fields) < 2 or len(fields) % 2:
            raise ExtractionError(f"{path}:{number}: expected time and value columns, got {content!r}")
        if rows and len(fields) != len(rows[0]):
            raise ExtractionError(f"{path}:{number}: {len(fields)} columns, expected {len(rows[0])}")
        rows.append([parse_number(field, path, number) for field in fields])
    if not rows:
        raise ExtractionError(f"{path}: no samples")
    if header and header[1] != len(rows[0]):
        raise ExtractionError(f"{path}:{header[0]}: {header[1]} names for {len(rows[0])} columns")

    data = np.array(rows)
    if not 0 <= vector < data.shape[1] // 2:
        raise ExtractionError(f"{path}: vector {vector} not in the file "
                              f"({data.shape[1] // 2} vectors)")
    if np.any(data[:, 2::2] != data[:, :1]):
        raise ExtractionError(f"{path}: columns are not time and value pairs")
    time = data[:, 2 * vector]
    value = data[:, 2 * vector + 1]
    if np.any(np.diff(time) < 0.0):
        raise ExtractionError(f"{path}: time goes backwards")
    return time, value


def looks_numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def settling_error(time, value, t_on, final, lsb, after=SETTLING_AFTER, until=SETTLING_UNTIL):
    """Largest |v - final| in LSB from t_on + after to t_on + until (the next latch).

    The window's ends are interpolated linearly between samples, and every sample inside it
    counts, so a trace that rings through its final value at t_on + after is still seen.
    """
    for name, number in (("t_on", t_on), ("final", final), ("lsb", lsb), ("after", after),
                         ("until", until)):
        if not math.isfinite(number):
            raise ExtractionError(f"{name} is not finite")
    if lsb <= 0.0:
        raise ExtractionError("lsb must be positive")
    if after < 0.0:
        raise ExtractionError("the time after turn-on must not be negative")
    if until < after:
        raise ExtractionError(f"the window ends ({until:.4g} s) before it starts ({after:.4g} s)")

    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = t_on + after
    stop = t_on + until
    if time.size == 0:
        raise ExtractionError("empty trace")
    if t_on < time[0]:
        raise ExtractionError(f"trace starts at {time[0]:.4g} s, after the turn-on at {t_on:.4g} s")
    if stop > time[-1]:
        raise ExtractionError(f"trace ends at {time[-1]:.4g} s, before turn-on plus "
                              f"{until:.4g} s ({stop:.4g} s)")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return float(np.max(np.abs(window - final)) / lsb)


def print_figures(figures):
    for name, number in figures.items():
        if isinstance(number, int):
            print(f"{name} = {number}")
        else:
            print(f"{name} = {number:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DAC linearity and settling figures")
    commands = parser.add_subparsers(dest="command", required=True)

    levels_command = commands.add_parser("levels", help="DNL and INL of 64 static levels")
    levels_command.add_argument("file", type=Path, help="lines 'index volts', index 0..63")

    settling_command = commands.add_parser("settling", help="error of one DAC step after turn-on")
    settling_command.add_argument("file", type=Path, help="lines 'time value' or wrdata columns")
    settling_command.add_argument("--t-on", type=float, required=True, help="turn-on time (s)")
    settling_command.add_argument("--final", type=float, required=True,
                                  help="static level with the same bits on (V)")
    settling_command.add_argument("--lsb", type=float, required=True, help="LSB (V)")
    settling_command.add_argument("--after", type=float, default=SETTLING_AFTER,
                                  help="time after turn-on (s)")
    settling_command.add_argument("--until", type=float, default=SETTLING_UNTIL,
                                  help="end of the window after turn-on, the next latch (s)")
    settling_command.add_argument("--vector", type=int, default=0,
                                  help="which wrdata vector to read, from 0")
    options = parser.parse_args(arguments)

    try:
        if options.command == "levels":
            result, figures = level_figures(read_levels(options.file))
            for step in result["non_monotonic_steps"]:
                print(f"extract: non-monotonic step {step} -> {step + 1} "
                      f"(DNL {result['dnl'][step]:+.3f} LSB)", file=sys.stderr)
        else:
            time, value = read_trace(options.file, options.vector)
            figures = {"error_lsb": settling_error(time, value, options.t_on, options.final,
                                                   options.lsb, options.after,
                                                   options.until)}
    except ExtractionError as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
