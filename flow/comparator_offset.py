#!/usr/bin/env python3
"""Comparator offset over mismatch samples at tt, and the shift of the converter's transitions."""

import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
BENCH = "comparator_offset"
LSB_MV = 0.6 / 64 * 1e3
COMMON_MODES = [("0.3 V", "offset_cm0p3_mv"), ("0.6 V", "offset_cm0p6_mv"), ("0.9 V", "offset_cm0p9_mv")]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class OffsetError(RuntimeError):
    pass


def read_sample(log):
    figures = {}
    text = log.read_text(errors="replace")
    stop = re.search(r"^.*(Timestep too small|simulation\(s\) aborted|[Ee]rror:).*$", text, re.MULTILINE)
    if stop:
        raise OffsetError(f"{log}: {stop.group(0).strip()}")
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in [figure for _, figure in COMMON_MODES] + ["search_misses"]:
        printed = figures.get(name, [])
        if len(printed) != 1:
            raise OffsetError(f"{log}: {name} printed {len(printed)} times, expected once")
        try:
            value = float(printed[0])
        except ValueError:
            raise OffsetError(f"{log}: {name} = {printed[0]!r} is not a number")
        if not math.isfinite(value):
            raise OffsetError(f"{log}: {name} = {printed[0]!r} is not finite")
        values[name] = value
    if values["search_misses"] != 0:
        raise OffsetError(f"{log}: {values['search_misses']:g} search misses")
    return values


def read_samples(folder, count):
    """Samples that ran to the end, and the reason for each that did not."""
    samples = {}
    failures = {}
    for log in (folder / "spec" / BENCH).glob("*/run.log"):
        match = re.fullmatch(r"tt_sample_(\d+)", log.parent.name)
        if not match:
            raise OffsetError(f"{log}: not a tt sample")
        try:
            values = read_sample(log)
        except OffsetError as error:
            failures[int(match.group(1))] = str(error)
            continue
        seeds = re.findall(r"^\.option seed=(\d+)", (log.parent / "run.sp").read_text(), re.MULTILINE)
        if len(seeds) != 1:
            raise OffsetError(f"{log.parent / 'run.sp'}: {len(seeds)} seed options, expected 1")
        values["seed"] = int(seeds[0])
        samples[int(match.group(1))] = values
    expected = set(range(1, count + 1))
    found = set(samples) | set(failures)
    extra = sorted(found - expected)
    if extra:
        raise OffsetError(f"{folder}: unexpected samples {extra}")
    for index in sorted(expected - found):
        failures[index] = f"{folder}: sample {index} has no run log"
    if len(samples) < 2:
        raise OffsetError(f"{folder}: {len(samples)} samples ran to the end, too few for a sigma")
    return [samples[index] for index in sorted(samples)], failures


def percentile_95(values):
    return statistics.quantiles(values, n=20, method="inclusive")[18]


def summary(offsets):
    magnitudes = [abs(value) for value in offsets]
    worst = max(offsets, key=abs)
    return {
        "mean": statistics.fmean(offsets),
        "sigma": statistics.stdev(offsets),
        "worst": worst,
        "p95": percentile_95(magnitudes),
    }


def table(samples):
    lines = ["| common mode | mean mV | sigma mV | worst mV | 95th pct of abs mV | mean LSB | sigma LSB "
             "| worst LSB | 95th pct of abs LSB |",
             "|---|---|---|---|---|---|---|---|---|"]
    groups = [(label, [sample[figure] for sample in samples]) for label, figure in COMMON_MODES]
    groups.append(("worst of the three, per sample",
                   [max((sample[figure] for _, figure in COMMON_MODES), key=abs) for sample in samples]))
    for label, offsets in groups:
        figures = summary(offsets)
        millivolts = [figures[key] for key in ("mean", "sigma", "worst", "p95")]
        lsb = [value / LSB_MV for value in millivolts]
        lines.append(f"| {label} | " + " | ".join(f"{value:.3f}" for value in millivolts) + " | "
                     + " | ".join(f"{value:.3f}" for value in lsb) + " |")
    spreads = [max(sample[figure] for _, figure in COMMON_MODES)
               - min(sample[figure] for _, figure in COMMON_MODES) for sample in samples]
    worst_spread = max(spreads)
    lines += ["", f"Largest spread of one sample's offset over the three common modes: "
              f"{worst_spread:.3f} mV ({worst_spread / LSB_MV:.3f} LSB)."]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/offset")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--table-only", action="store_true",
                        help="summarise the samples already in --out")
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("comparator_offset: at least two samples are needed for a sigma")

    out = Path(args.out)
    folder = out / "run"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(args.samples),
               "-j", str(args.cores), "--out", str(folder)]
    if not args.table_only:
        out.mkdir(parents=True, exist_ok=True)
        print(" ".join(command), flush=True)
        with open(out / "run.log", "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"comparator_offset: signoff sim exited with {result.returncode}; see {out / 'run.log'}")

    try:
        samples, failures = read_samples(folder, args.samples)
    except OffsetError as error:
        sys.exit(f"comparator_offset: {error}")

    text = [f"Run: `{' '.join(command)}` (schematic, tt, samples 1 to {args.samples}); "
            f"{len(samples)} of {args.samples} samples ran to the end.", ""]
    if failures:
        text += ["| failed sample | reason |", "|---|---|"]
        text += [f"| {index} | {reason} |" for index, reason in sorted(failures.items())]
        text.append("")
    text += table(samples)
    text += ["", "| seed | 0.3 V mV | 0.6 V mV | 0.9 V mV |", "|---|---|---|---|"]
    for sample in samples:
        text.append(f"| {sample['seed']} | " + " | ".join(f"{sample[figure]:.3f}" for _, figure in COMMON_MODES)
                    + " |")
    (out / "comparator_offset.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    if failures:
        sys.exit(f"comparator_offset: {len(failures)} of {args.samples} samples did not run to the end")


if __name__ == "__main__":
    main()
