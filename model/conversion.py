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

LSB = 0.6 / 64
BOTTOM = 0.3
IREF_NOMINAL = 10e-6
# both ends and the two levels either side of mid-rail set gain and offset
TRIM_INDICES = (0, 31, 32, 63)


class BenchError(RuntimeError):
    pass


def ideal_levels(indices=TRIM_INDICES):
    return BOTTOM + (np.asarray(indices) + 0.5) * LSB


def gain_trim(levels, iref, indices=TRIM_INDICES):
    """IREF that makes the mean step one LSB; the levels scale with it."""
    step = (levels[-1] - levels[0]) / (indices[-1] - indices[0])
    if step <= 0:
        raise BenchError(f"static transfer falls or is flat (mean step {step:.3g} V)")
    return iref * LSB / step


def offset_trim(levels, vmid, indices=TRIM_INDICES):
    """VMID that centres the levels on their ideal places; the levels follow it one for one."""
    return vmid - float(np.mean(levels - ideal_levels(indices)))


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


def static_levels(folder, name, iref, vmid):
    run_deck(folder, name, "benches/dac_static.sp", {"iref": iref, "vmid": vmid, "sparse": 1})
    levels = read_levels(folder / "levels.txt", TRIM_INDICES)
    (folder / "levels.txt").rename(folder / f"{name}_levels.txt")
    return levels


def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if match:
            found[name] = float(match[-1])
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", type=float, default=float(os.environ.get("SIGNOFF_LEVEL", "0")))
    options = parser.parse_args(arguments)
    if options.level not in range(1, 7):
        print("conversion: level must be 1 to 6 (SIGNOFF_LEVEL)", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    vmid = float(os.environ["SIGNOFF_VMID"])

    try:
        # gain twice, since the tia's bias moves with iref too, then offset
        iref = IREF_NOMINAL
        for attempt in range(2):
            levels = static_levels(folder, f"static_gain{attempt}", iref, vmid)
            iref = gain_trim(levels, iref)
        levels = static_levels(folder, "static_offset", iref, vmid)
        vmid_trim = offset_trim(levels, vmid)
        levels = static_levels(folder, "static_trimmed", iref, vmid_trim)
        residual = np.max(np.abs(levels - ideal_levels())) / LSB

        text = run_deck(folder, "conversion", "benches/channel.sp",
                        {"level": int(options.level), "frames": 1, "iref": iref, "vmid": vmid_trim})
    except (BenchError, ExtractionError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vmid_trim_v = {vmid_trim:.5f}")
    print(f"trimmed_level_error_lsb = {residual:.4f}")
    found = figures(text, ["max_error_lsb", "first_valid_us", "hold_disturbance_lsb"])
    if "max_error_lsb" not in found:
        print("conversion: the channel run printed no code", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
