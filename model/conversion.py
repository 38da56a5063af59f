#!/usr/bin/env python3
"""Trimmed whole-channel conversion: static DAC transfer, trim of IREF and VMID, first conversion."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extract import ExtractionError, read_levels  # noqa: E402

NOMINAL_VMID = 0.6
MAIN_SPAN = 0.6
IREF_MAIN = 10e-6
CODES = 64
# both ends and the two levels either side of mid-rail set gain and offset
TRIM_INDICES = (0, 31, 32, 63)
# each array's b4 level: magnitude 16 of the source array (index 15) and of the sink array (48)
B4_INDICES = (15, 48)
STATIC_INDICES = (0, 15, 31, 32, 48, 63)
# decision levels: a quarter lsb above (2, 5) and below (7, 8) a measured b4 level, with the code
# that the measured level puts the input in
DECISION_LEVELS = {2: (15, +0.25), 5: (48, +0.25), 7: (15, -0.25), 8: (48, -0.25)}
LEVELS = (1, 2, 3, 4, 5, 6, 7, 8)


class BenchError(RuntimeError):
    pass


def span_of(text):
    """The input range from the bench parameter: 0.6 V (main) or 0.3 V (second range)."""
    try:
        span = float(text)
    except ValueError:
        raise BenchError(f"span is not a number: {text!r}")
    if span not in (0.6, 0.3):
        raise BenchError(f"span must be 0.6 or 0.3 V, not {span:g}")
    return span


def ideal_levels(indices=TRIM_INDICES, *, lsb):
    """Static level c sits on the transition below code c + 1, VMID + (c - 31.5) lsb."""
    return NOMINAL_VMID + (np.asarray(indices) - 31.5) * lsb


def gain_trim(levels, iref, indices=TRIM_INDICES, *, lsb):
    """IREF that makes the mean step one LSB; the levels scale with it."""
    step = (levels[-1] - levels[0]) / (indices[-1] - indices[0])
    if step <= 0:
        raise BenchError(f"static transfer falls or is flat (mean step {step:.3g} V)")
    return iref * lsb / step


def offset_trim(levels, vmid, indices=TRIM_INDICES, *, lsb):
    """VMID that centres the levels on their ideal places; the levels follow it one for one."""
    return vmid - float(np.mean(levels - ideal_levels(indices, lsb=lsb)))


def decision_input(level, b4_levels, lsb):
    """Input and expected code of a decision level, from the measured b4 levels (index: volts)."""
    index, side = DECISION_LEVELS[level]
    expected = index + 1 if side > 0 else index
    return b4_levels[index] + side * lsb, expected


def deck_body(path):
    """A bench deck without its title line and .end, to follow the header and the cells."""
    root = Path(__file__).resolve().parent.parent
    lines = Path(path).read_text().replace("$ROOT", str(root)).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"


def run_deck(folder, name, bench, overrides):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    params = "".join(f".param {key}={float(value):.9g}\n" for key, value in overrides.items())
    deck = folder / f"{name}.sp"
    # the overriding .param lines come after the bench's own
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n"
                    f"{deck_body(bench)}{params}.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|Simulation interrupted", text, re.M):
        raise BenchError(f"{deck} failed; see {log}")
    return text


def static_levels(folder, name, span, iref, vmid):
    """The sparse static levels (STATIC_INDICES) at this IREF and VMID."""
    run_deck(folder, name, "benches/dac_static.sp",
             {"span": span, "iref": iref, "vmid": vmid, "sparse": 1})
    levels = read_levels(folder / "levels.txt", STATIC_INDICES)
    (folder / "levels.txt").rename(folder / f"{name}_levels.txt")
    return dict(zip(STATIC_INDICES, levels))


def trim_points(levels):
    return np.array([levels[index] for index in TRIM_INDICES])


def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if match:
            found[name] = float(match[-1])
    return found


def first_code(text):
    match = re.findall(r"^conversion 1: code (\d+), ideal (\d+)$", text, re.M)
    if len(match) != 1:
        raise BenchError("the channel run printed no code of its first conversion")
    return int(match[0][0])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", type=float, default=float(os.environ.get("SIGNOFF_LEVEL", "0")))
    parser.add_argument("--span", default=os.environ.get("SIGNOFF_SPAN", str(MAIN_SPAN)))
    options = parser.parse_args(arguments)
    if options.level not in LEVELS:
        print(f"conversion: level must be one of {LEVELS} (SIGNOFF_LEVEL)", file=sys.stderr)
        return 2
    level = int(options.level)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vmid = float(os.environ["SIGNOFF_VMID"])

    try:
        span = span_of(options.span)
        lsb = span / CODES
        # gain twice, since the tia's bias moves with iref too; the offset comes from the second
        # gain run, because the trim points lie symmetric about mid-rail and their mean moves by
        # microvolts with the last, small gain step
        iref = IREF_MAIN * span / MAIN_SPAN
        for attempt in range(2):
            levels = static_levels(folder, f"static_gain{attempt}", span, iref, vmid)
            vmid_trim = offset_trim(trim_points(levels), vmid, lsb=lsb)
            iref = gain_trim(trim_points(levels), iref, lsb=lsb)
        levels = static_levels(folder, "static_trimmed", span, iref, vmid_trim)
        residual = np.max(np.abs(trim_points(levels) - ideal_levels(lsb=lsb))) / lsb
        b4_error = max(abs(levels[index] - ideal_levels([index], lsb=lsb)[0]) / lsb
                       for index in B4_INDICES)

        overrides = {"span": span, "level": level, "frames": 1, "iref": iref, "vmid": vmid_trim}
        if level in DECISION_LEVELS:
            vin, expected = decision_input(level, levels, lsb)
            overrides["vlevel"] = vin
        text = run_deck(folder, "conversion", "benches/channel.sp", overrides)
        code = first_code(text)
    except (BenchError, ExtractionError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vmid_trim_v = {vmid_trim:.5f}")
    print(f"trimmed_level_error_lsb = {residual:.4f}")
    print(f"b4_level_error_lsb = {b4_error:.4f}")
    found = figures(text, ["max_error_lsb", "first_valid_us", "hold_disturbance_lsb"])
    if "max_error_lsb" not in found:
        print("conversion: the channel run printed no code", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    if level in DECISION_LEVELS:
        print(f"decision input {vin:.6f} V, code {code}, expected {expected}")
        print(f"decision_error_lsb = {abs(code - expected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
