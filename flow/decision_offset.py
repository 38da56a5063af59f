#!/usr/bin/env python3
"""The decision path's offset over mismatch samples at tt in both ranges, and the converter's DNL and
INL over those samples in the model, after the trim of a part from its own transitions.

For each range (span 0.6 and 0.3 V), the two ranges at once:
  1. `signoff sim crossings/decision_offset.toml decision_offset --corner tt --samples 40 --at span=S`:
     both input buffers and the comparator (benches/decision_offset.sp) over 40 mismatch seeds;
     each sample prints the path's offset and each buffer's own offset at the three held levels.
  2. `signoff sim signoff/delsar.toml model --corner tt --samples 0 --at span=S`: the model bench's
     block parameters at tt without mismatch (model_parameters.json).
  3. The model (model/converter.py) with those parameters and each sample's three offsets in place
     of the bench's systematic ones, noise off: IREF and VMID trimmed from the converter's own
     transitions as a part is trimmed (doc/datasheet.md, Trim), then the transitions of a slow ramp
     give DNL (codes 1 to 62) and INL (the 63 transitions against their ideal places).
Writes doc/decision_offset.md; a sample that does not run to its end fails the run, and a missed
budget is written down, not failed.

    python3 flow/decision_offset.py --out build/decision_offset --cores 2
"""

import argparse
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "flow"))
import converter  # noqa: E402
from records import RecordError, transition_linearity  # noqa: E402

CONFIG = "crossings/decision_offset.toml"
BENCH = "decision_offset"
SPANS = (0.6, 0.3)
LEVELS = ("low", "mid", "high")
FIGURES = ([f"offset_{level}_mv" for level in LEVELS]
           + [f"buffer_held_{level}_mv" for level in LEVELS]
           + [f"buffer_dac_{level}_mv" for level in LEVELS] + ["search_misses"])
# the part's trim, repeated: the offsets do not scale with IREF, so the first step leaves a little
TRIM_STEPS = 4
POINTS_PER_LSB = 256
# the ramp reaches this many LSB past each end of the range: an untrimmed part's offset of up to
# 40 mV moves its end transitions by up to 9 LSB of the second range
RAMP_BEYOND = 10
# the architecture's budget of the decision path's offset, in the model: p95 over the samples
DNL_BUDGET = 0.8
INL_BUDGET = 0.5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STOP = re.compile(r"^.*(Timestep too small|simulation\(s\) aborted|[Ee]rror:).*$", re.MULTILINE)


class OffsetError(RuntimeError):
    pass


def read_sample(log):
    """The figures of one sample's run.log; a stop, a missing figure or a search miss fails."""
    text = log.read_text(errors="replace")
    stop = STOP.search(text)
    if stop:
        raise OffsetError(f"{log}: {stop.group(0).strip()}")
    printed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in FIGURES:
        found = printed.get(name, [])
        if len(found) != 1:
            raise OffsetError(f"{log}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise OffsetError(f"{log}: {name} = {found[0]!r} is not a number")
        if not math.isfinite(value):
            raise OffsetError(f"{log}: {name} = {found[0]!r} is not finite")
        values[name] = value
    if values["search_misses"] != 0:
        raise OffsetError(f"{log}: {values['search_misses']:g} search misses")
    seeds = re.findall(r"^\.option seed=(\d+)", (log.parent / "run.sp").read_text(), re.MULTILINE)
    if len(seeds) != 1:
        raise OffsetError(f"{log.parent / 'run.sp'}: {len(seeds)} seed options, expected 1")
    values["seed"] = int(seeds[0])
    return values


def read_samples(folder, count):
    """Every sample 1 .. count by index; the reason for each that did not run to its end."""
    samples, failures = {}, {}
    for log in (folder / "spec" / BENCH).glob("*/run.log"):
        match = re.search(r"sample_(\d+)", log.parent.name)
        if not match or not log.parent.name.startswith("tt"):
            raise OffsetError(f"{log}: not a tt sample")
        index = int(match.group(1))
        try:
            samples[index] = read_sample(log)
        except OffsetError as error:
            failures[index] = str(error)
    expected = set(range(1, count + 1))
    extra = sorted((set(samples) | set(failures)) - expected)
    if extra:
        raise OffsetError(f"{folder}: unexpected samples {extra}")
    for index in sorted(expected - set(samples) - set(failures)):
        failures[index] = f"{folder}: sample {index} has no run log"
    return samples, failures


def model_parameters(folder):
    found = sorted((folder / "spec" / "model").glob("*/model_parameters.json"))
    if len(found) != 1:
        raise OffsetError(f"{folder}: {len(found)} model_parameters.json, expected 1")
    return json.loads(found[0].read_text()), found[0]


def part_trimmed(model):
    """IREF and VMID of a part from its own transitions: IREF puts the 0-1 and 62-63 transitions
    62 LSB apart, VMID centres them on VMID - span/2 + 0.5 LSB and + 62.5 LSB."""
    lsb = model.lsb
    for _ in range(TRIM_STEPS):
        t = transitions(model)
        model = replace(model, gain=model.gain * 62 * lsb / (t[-1] - t[0]))
        t = transitions(model)
        model = replace(model, vmid=model.vmid + model.low + 31.5 * lsb - (t[0] + t[-1]) / 2)
    return model


def transitions(model):
    """The 63 transitions of a slow ramp that reaches past both ends by RAMP_BEYOND LSB."""
    lsb = model.lsb
    lsbs = converter.CODES + 2 * RAMP_BEYOND
    inputs = np.linspace(model.low - RAMP_BEYOND * lsb, model.high + RAMP_BEYOND * lsb,
                         lsbs * POINTS_PER_LSB + 1)
    codes = model.convert(inputs, model.noise_generator())
    return transition_linearity(inputs, codes)["transitions"]


def linearity(model):
    """DNL of codes 1 .. 62 and INL of the 63 transitions against their ideal places, in LSB."""
    trimmed = part_trimmed(model)
    t = transitions(trimmed)
    lsb = trimmed.lsb
    ideal = trimmed.low + (np.arange(t.size) + 0.5) * lsb
    return {"dnl": float(np.max(np.abs(np.diff(t) / lsb - 1.0))),
            "inl": float(np.max(np.abs((t - ideal) / lsb))),
            "iref_trim": trimmed.gain / model.gain, "vmid_v": trimmed.vmid}


def sample_model(parameters, offsets_mv):
    data = dict(parameters)
    data["comparator_offset_v"] = [value * 1e-3 for value in offsets_mv]
    data["comparator_noise_v"] = 0.0
    data["hold_noise_v"] = 0.0
    return converter.from_parameters(data, "sample")


def p95(values):
    return statistics.quantiles(values, n=20, method="inclusive")[18]


def stats(values):
    magnitudes = [abs(value) for value in values]
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "worst": max(values, key=abs), "p95": p95(magnitudes),
            "median": statistics.median(magnitudes)}


def start(command, log):
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        return subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=ROOT).stdout.strip()


def range_section(span, folder, count, commands, codes):
    """The table of one range, and whether it ran whole and within budget."""
    lsb_mv = span / 64 * 1e3
    levels_v = [converter.NOMINAL_VMID + span * k for k in converter.OFFSET_LEVELS]
    samples, failures = read_samples(folder / "run", count)
    parameters, where = model_parameters(folder / "model")
    exits = [f"exit {code}" if code is not None else "exit not recorded" for code in codes]
    lines = [f"## Range VMID +- {span / 2 * 1e3:g} mV (LSB {lsb_mv:.4g} mV, IREF "
             f"{10 * span / 0.6:g} uA nominal)", "",
             f"Runs: `{' '.join(commands[0])}` ({exits[0]}); "
             f"`{' '.join(commands[1])}` ({exits[1]}, its parameters {where.name}). "
             f"{len(samples)} of {count} samples ran to the end.", ""]
    if failures:
        lines += ["| sample that did not run to its end | reason |", "|---|---|"]
        lines += [f"| {index} | {reason} |" for index, reason in sorted(failures.items())]
        # signoff's own word on the runs that failed, such as a time-out, which no run log holds
        told = [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
                if line.startswith(f"{BENCH} tt")] if (folder / "run.log").exists() else []
        lines += ["", "signoff sim printed: " + (" ".join(f"`{line}`" for line in told) or "nothing")]
        lines.append("")
    # an exit code not recorded is judged by the samples' own logs, read above
    ok = not failures and all(code in (0, None) for code in codes)
    if len(samples) < 2:
        return lines + ["Too few samples for a sigma.", ""], False, f"span {span:g}: too few samples"

    ordered = [samples[index] for index in sorted(samples)]
    lines += ["The path's offset is the held input's excess over the DAC output at which the "
              "comparator turns; each buffer's offset is its output minus its input. Mean and "
              "sigma are of the signed values, worst is the signed value of largest magnitude, "
              "median and 95th percentile are of the magnitude.", "",
              "| figure | held level V | mean mV | sigma mV | worst mV | p95 of abs mV | "
              "sigma LSB | worst LSB | p95 of abs LSB |", "|---|---|---|---|---|---|---|---|---|"]
    groups = []
    for level, volts in zip(LEVELS, levels_v):
        groups.append(("path offset", f"{volts:.2f}", [s[f"offset_{level}_mv"] for s in ordered]))
    for level, volts in zip(LEVELS, levels_v):
        groups.append(("buffers' offset difference (dac - held)", f"{volts:.2f}",
                       [s[f"buffer_dac_{level}_mv"] - s[f"buffer_held_{level}_mv"] for s in ordered]))
    for level, volts in zip(LEVELS, levels_v):
        groups.append(("comparator's part (path - difference)", f"{volts:.2f}",
                       [s[f"offset_{level}_mv"] - s[f"buffer_dac_{level}_mv"]
                        + s[f"buffer_held_{level}_mv"] for s in ordered]))
    groups.append(("path offset, change over the range (high - low)", "",
                   [s["offset_high_mv"] - s["offset_low_mv"] for s in ordered]))
    groups.append(("path offset, bow (mid - mean of low and high)", "",
                   [s["offset_mid_mv"] - (s["offset_low_mv"] + s["offset_high_mv"]) / 2
                    for s in ordered]))
    for name, volts, values in groups:
        f = stats(values)
        lines.append(f"| {name} | {volts} | {f['mean']:.3f} | {f['sigma']:.3f} | {f['worst']:.3f} | "
                     f"{f['p95']:.3f} | {f['sigma'] / lsb_mv:.3f} | {f['worst'] / lsb_mv:.3f} | "
                     f"{f['p95'] / lsb_mv:.3f} |")

    nominal = linearity(converter.from_parameters(
        {**parameters, "comparator_noise_v": 0.0, "hold_noise_v": 0.0}, str(where)))
    results = {index: linearity(sample_model(parameters, [samples[index][f"offset_{level}_mv"]
                                                         for level in LEVELS]))
               for index in sorted(samples)}
    dnl = [r["dnl"] for r in results.values()]
    inl = [r["inl"] for r in results.values()]
    dnl_p95, inl_p95 = p95(dnl), p95(inl)
    within = dnl_p95 < DNL_BUDGET and inl_p95 < INL_BUDGET
    lines += ["", "The converter in the model (tt block parameters, noise off) with each sample's "
              "three path offsets, trimmed as a part from its own transitions:", "",
              "| figure | without mismatch | median | p95 | worst | budget (p95) |",
              "|---|---|---|---|---|---|",
              f"| DNL, codes 1 to 62, LSB | {nominal['dnl']:.3f} | {statistics.median(dnl):.3f} | "
              f"{dnl_p95:.3f} | {max(dnl):.3f} | under {DNL_BUDGET} |",
              f"| INL, 63 transitions against ideal, LSB | {nominal['inl']:.3f} | "
              f"{statistics.median(inl):.3f} | {inl_p95:.3f} | {max(inl):.3f} | under {INL_BUDGET} |",
              "", f"Budget: {'met' if within else 'missed'} in this range, over the {len(samples)} of "
              f"{count} samples that ran to the end.", "",
              "| seed | " + " | ".join(f"path {v:.2f} V mV" for v in levels_v)
              + " | buffers' difference at mid mV | DNL LSB | INL LSB |",
              "|---|---|---|---|---|---|---|"]
    for index in sorted(samples):
        s, r = samples[index], results[index]
        lines.append(f"| {s['seed']} | " + " | ".join(f"{s[f'offset_{level}_mv']:.3f}" for level in LEVELS)
                     + f" | {s['buffer_dac_mid_mv'] - s['buffer_held_mid_mv']:.3f}"
                     f" | {r['dnl']:.3f} | {r['inl']:.3f} |")
    sigma = max(stats(values)["sigma"] for _, _, values in groups[:3])
    summary = (f"span {span:g}: path offset sigma up to {sigma:.3f} mV ({sigma / lsb_mv:.3f} LSB), "
               f"DNL p95 {dnl_p95:.3f} LSB, INL p95 {inl_p95:.3f} LSB: budget "
               f"{'met' if within else 'missed'}")
    return lines + [""], ok, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/decision_offset")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--doc", default="doc/decision_offset.md")
    parser.add_argument("--table-only", action="store_true", help="summarise the runs already in --out")
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("decision_offset: at least two samples are needed for a sigma")

    out = (ROOT / args.out).resolve()
    folders = {span: out / f"span_{span:g}".replace(".", "p") for span in SPANS}
    if not args.table_only:
        # both ranges' samples and model benches at once: the cores go to the samples, one each to
        # the two model benches
        cores = max(1, (args.cores - len(SPANS)) // len(SPANS))
        ran = {}
        for span, folder in folders.items():
            folder.mkdir(parents=True, exist_ok=True)
            commands = [["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples",
                         str(args.samples), "--at", f"span={span:g}", "-j", str(cores), "--out",
                         str(folder / "run")],
                        ["signoff", "sim", "signoff/delsar.toml", "model", "--corner", "tt",
                         "--samples", "0", "--at", f"span={span:g}", "-j", "1", "--out",
                         str(folder / "model")]]
            ran[span] = {"commands": commands, "commit": git("rev-parse", "--short", "HEAD"),
                         "uncommitted": bool(git("status", "--porcelain", "--untracked-files=no")),
                         "started": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
                         "processes": [start(commands[0], folder / "run.log"),
                                       start(commands[1], folder / "model.log")]}
        for span, folder in folders.items():
            record = ran[span]
            record["codes"] = [process.wait() for process in record.pop("processes")]
            # the commands that ran and their exit codes, which --table-only reads back
            (folder / "runs.json").write_text(json.dumps(record, indent=1))

    sections, passed, summaries, runs = [], True, [], []
    for span, folder in folders.items():
        record = json.loads((folder / "runs.json").read_text())
        runs.append(f"commit {record['commit']}{' with uncommitted changes' if record['uncommitted'] else ''}, "
                    f"started {record['started']}")
        try:
            lines, ok, summary = range_section(span, folder, args.samples, record["commands"],
                                               record["codes"])
        except (OffsetError, RecordError, converter.ModelError) as error:
            sys.exit(f"decision_offset: {error}")
        sections += lines
        passed = passed and ok
        summaries.append(summary)

    netlists = sorted(p.name for p in (out / "span_0p6" / "run" / "netlists").glob("*")) \
        if (out / "span_0p6" / "run" / "netlists").is_dir() else []
    head = ["<!-- written by flow/decision_offset.py (make decision-offset): edit the script, not this "
            "file -->", "# Decision path offset over mismatch", "",
            "Every figure below comes from `python3 flow/decision_offset.py`, its runs at "
            + "; ".join(sorted(set(runs))) + ", at tt (1.2 V, 27 C). "
            "benches/decision_offset.sp bisects the held input against the DAC output through both "
            "input buffers into the comparator, as in the macro, at the held levels VMID - span/2, "
            "VMID and VMID + span/2; mismatch comes from the kit's mismatch models, samples 1 to "
            f"{args.samples} with seeds 1 to {args.samples}, the bench's bias mirrors included. Each "
            "trial latches 386 ns after its input step, so the figure is the settled threshold; devices "
            "are silent in a transient, so it holds no noise. The netlists that signoff simulated are "
            "named in each run's folder (" + (", ".join(netlists) if netlists else "not read") + ").",
            "", "DNL and INL come from the Python model, not from a transistor run of the whole "
            "converter; the DAC's own mismatch is left out here (rows dnl_mismatch and "
            "narrow_dnl_mismatch).", ""]
    (ROOT / args.doc).write_text("\n".join(head + sections))
    print("\n".join(summaries))
    if not passed:
        sys.exit("decision_offset: a sample did not run to its end or a run failed")


if __name__ == "__main__":
    main()
