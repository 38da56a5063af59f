#!/usr/bin/env python3
"""Records too long for CI: full linearity, long spectra and trim through the converter model at
each corner, and the transistor benches behind the datasheet's plots (doc/records.md)."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import converter  # noqa: E402
import extract  # noqa: E402
import model_bench  # noqa: E402
from conversion import TRIM_INDICES  # noqa: E402

CONFIG = "signoff/delsar.toml"
LIMITS = "signoff/delsar.limits.toml"
CORNERS = ("tt", "slow", "fast")
BENCHES = ("model", "dac_settling", "powerdown")
CORES = 3
LOGS = {"model": "command.log", "dac_settling": "run.log", "powerdown": "run.log"}
ARRAYS = ("sink", "source")

LSB = converter.LSB
RAMP_POINTS_PER_LSB = 256
LONG_SAMPLES = 65536
SINE_FREQUENCY = 1e3
# figures that the model bench printed and this script recomputes from the same parameters
CROSS_CHECKED = ("dnl_agreement_lsb", "sndr_db", "iref_trim", "vmid_trim_v", "bad_codes")
PLOT_LIMIT_BYTES = 150_000

FIGURE_LINE = r"^{name}\s*=\s*(\S+)\s*$"


class RecordError(RuntimeError):
    pass


@dataclass
class BenchRun:
    bench: str
    command: list
    returncode: int | None
    seconds: float
    log: Path
    error: str = ""
    verdicts: list = field(default_factory=list)
    netlists: str = "unknown"


@dataclass
class Record:
    """One bench at one corner: its figures, or the reason that there are none."""
    bench: str
    corner: str
    folder: Path
    data: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def ok(self):
        return not self.failure


# runs

def run_bench(bench, out, cores):
    folder = out / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(cores), "--out", shown(folder)]
    log = out / f"{bench}.log"
    print(" ".join(command), flush=True)
    started = time.monotonic()
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        return BenchRun(bench, command, None, time.monotonic() - started, log,
                        f"signoff sim could not start: {error}")
    run = BenchRun(bench, command, result.returncode, time.monotonic() - started, log)
    if result.returncode != 0:
        run.error = f"signoff sim exited with status {result.returncode}"
    return run


def shown(path):
    """A path as the project names it: from its root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def netlists_of(folder):
    """Blocks that a signoff run simulated, from the netlists that it wrote: schematics
    (NAME.schematic.spice), extracted layouts (NAME.spice with an extraction in cells/NAME) and
    netlists given as they are."""
    folder = Path(folder)
    files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        raise RecordError(f"{folder / 'netlists'}: no netlists")
    found = {"extracted": [], "schematic": [], "netlist": []}
    for path in files:
        if path.name.endswith(".schematic.spice"):
            found["schematic"].append(path.name.removesuffix(".schematic.spice"))
        elif (folder / "cells" / path.stem).is_dir():
            found["extracted"].append(path.stem)
        else:
            found["netlist"].append(path.stem)
    return found


def view_of(netlists):
    if "dac_core" in netlists["schematic"]:
        return "schematic"
    if "dac_core" in netlists["extracted"]:
        return "extracted DAC core"
    raise RecordError("the run simulated no DAC core")


def netlist_text(netlists):
    return "; ".join(f"{kind} {', '.join(names)}" for kind, names in netlists.items() if names)


def row_lines(log):
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


def failure_reason(folder, log_name, bench_log, corner):
    """The last error-like line of the corner's own log, else what signoff said of the corner."""
    pattern = re.compile(r"^\s*error\b|error:|\bfailed\b|too small|interrupted|^model: |"
                         r"timed? ?out|no such", re.I)
    for path in (folder / log_name, Path(bench_log)):
        if not path.exists():
            continue
        lines = path.read_text(errors="replace").splitlines()
        if path != folder / log_name:
            lines = [line for line in lines if re.search(rf"\b{re.escape(corner)}\b", line)]
        found = [line.strip() for line in lines if pattern.search(line)]
        if found:
            return found[-1][:200]
    if not (folder / log_name).exists():
        return f"signoff wrote no {log_name} for this corner"
    return f"{log_name} names no error"


def printed_values(text, name, count, where):
    """Exactly count values printed as 'name = number'; a missing or garbled one fails."""
    found = re.findall(FIGURE_LINE.format(name=re.escape(name)), text, re.M)
    if len(found) != count:
        raise RecordError(f"{where}: {len(found)} values of {name}, expected {count}")
    values = []
    for value in found:
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{where}: {name} is not a number: {value!r}")
        if not np.isfinite(number):
            raise RecordError(f"{where}: {name} is not finite: {value!r}")
        values.append(number)
    return values


def read_log(folder, name):
    path = folder / name
    if not path.exists():
        raise RecordError(f"{path}: no such file")
    return path.read_text(errors="replace")


# measurements

def transition_linearity(inputs, codes):
    """Code-transition levels of a uniform ramp by the code histogram, and their DNL and INL.

    Each sample stands for one ramp step of input, so a transition lies at the ramp's start plus
    one step for every sample below its code. DNL of codes 1 .. 62 and INL of the 63 transitions
    are in LSB of the mean code width, against the line through the end transitions, as for the
    static levels. The ramp may run either way; it must reach code 0 and code 63.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise RecordError(f"{inputs.size} inputs for {codes.size} codes")
    if inputs.size < 3:
        raise RecordError("too few ramp points")
    if not np.all(np.isfinite(inputs)):
        raise RecordError("ramp inputs are not all finite")
    if not np.issubdtype(codes.dtype, np.integer):
        raise RecordError("codes are not integers")
    if codes.min() < 0 or codes.max() >= converter.CODES:
        raise RecordError(f"codes outside 0..{converter.CODES - 1}")

    order = np.argsort(inputs, kind="stable")
    inputs = inputs[order]
    codes = codes[order]
    step = (inputs[-1] - inputs[0]) / (inputs.size - 1)
    if not step > 0.0 or not np.allclose(np.diff(inputs), step, rtol=1e-6, atol=0.0):
        raise RecordError("ramp inputs are not evenly spaced")
    if codes[0] != 0 or codes[-1] != converter.CODES - 1:
        raise RecordError(f"ramp runs from code {codes[0]} to {codes[-1]}, not over full scale")

    counts = np.bincount(codes, minlength=converter.CODES)
    transitions = inputs[0] - 0.5 * step + step * np.cumsum(counts)[:-1]
    mean_width = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    dnl = np.diff(transitions) / mean_width - 1.0
    line = transitions[0] + mean_width * np.arange(transitions.size)
    inl = (transitions - line) / mean_width
    return {"transitions": transitions, "dnl": dnl, "inl": inl, "mean_width": mean_width,
            "dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl)))}


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def coherent_cycles(samples, frequency=SINE_FREQUENCY, rate=converter.SAMPLE_RATE):
    """The prime cycle count nearest to the frequency over the record; the lower one on a tie."""
    if samples < 4 or not frequency > 0.0 or not rate > 2.0 * frequency:
        raise RecordError(f"no coherent sine of {frequency:g} Hz in {samples} samples "
                          f"at {rate:g} S/s")
    target = frequency * samples / rate
    for cycles in sorted(range(2, samples // 2), key=lambda count: (abs(count - target), count)):
        if is_prime(cycles) and samples % cycles:
            return cycles
    raise RecordError(f"no prime cycle count below {samples // 2}")


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def model_record(folder, corner, bench_log):
    """Long model figures at one corner from the model bench's parameters and static levels."""
    record = Record("model", corner, folder)
    try:
        text = read_log(folder, LOGS["model"])
        printed = {name: printed_values(text, name, 1, folder / LOGS["model"])[0]
                   for name in CROSS_CHECKED}
        model = converter.load(folder / "model_parameters.json")
        levels = extract.read_levels(folder / "levels.txt")

        figures, short = converter.evaluate(model, trim=True, measured_levels=levels)
        for name in CROSS_CHECKED:
            if not np.isclose(figures[name], printed[name], rtol=1e-5, atol=1e-9):
                raise RecordError(f"{name} recomputed as {figures[name]:.6g}, the model bench "
                                  f"printed {printed[name]:.6g}: not the same parameters")
        trimmed = model.trimmed()
        ramp = converter.ramp_codes(trimmed, RAMP_POINTS_PER_LSB)
        cycles = coherent_cycles(LONG_SAMPLES)
        long = converter.sine_spectrum(trimmed, samples=LONG_SAMPLES, cycles=cycles)

        release = printed_values(read_log(folder, "dac_wakeup.log"), "t_release_s", 1,
                                 folder / "dac_wakeup.log")[0]
        wake_time, wake_value = extract.read_trace(folder / "wakeup.txt")
        wake = model_bench.wakeup_figures(folder / "wakeup.txt", release)
    except (RecordError, converter.ModelError, extract.ExtractionError,
            model_bench.BenchError) as error:
        record.failure = str(error)
        if "no such file" in str(error):
            record.failure += f"; {failure_reason(folder, LOGS['model'], bench_log, corner)}"
        return record

    record.data = {
        "simulated": extract.static_linearity(levels),
        "modelled": extract.static_linearity(model.static_levels()),
        "figures": figures,
        "transitions": transition_linearity(ramp["inputs"], ramp["codes"]),
        "ramp": ramp,
        "short": short,
        "short_samples": converter.SINE_SAMPLES,
        "short_cycles": converter.SINE_CYCLES,
        "long": long,
        "long_cycles": cycles,
        "long_enob": enob(long["sndr_db"]),
        "release": release,
        "wake_time": wake_time,
        "wake_value": wake_value,
        "wake_final": model_bench.final_value(wake_time, wake_value, model_bench.T_OFF),
        "wakeup_us": wake["wakeup_us"],
        "noise_estimate_uv": figures["input_noise_uv"],
    }
    return record


def settling_record(folder, corner, bench_log):
    record = Record("dac_settling", corner, folder)
    try:
        text = read_log(folder, LOGS["dac_settling"])
        where = folder / LOGS["dac_settling"]
        t_on = printed_values(text, "t_on", len(ARRAYS), where)
        final = printed_values(text, "final_v", len(ARRAYS), where)
        error = printed_values(text, "error_lsb", len(ARRAYS), where)
        traces = []
        for side, name in enumerate(ARRAYS):
            trace = extract.read_trace(folder / f"vdac_{side}")
            again = extract.settling_error(*trace, t_on[side], final[side], LSB)
            if abs(again - error[side]) > 1e-3 * max(1.0, error[side]):
                raise RecordError(f"the {name} array's trace gives {again:.4g} LSB, the bench "
                                  f"printed {error[side]:.4g}")
            traces.append(trace)
    except (RecordError, extract.ExtractionError) as error:
        record.failure = str(error)
        if "no such file" in str(error):
            record.failure += f"; {failure_reason(folder, LOGS['dac_settling'], bench_log, corner)}"
        return record
    record.data = {"t_on": t_on, "final": final, "error_lsb": error, "traces": traces}
    return record


def powerdown_record(folder, corner, bench_log):
    record = Record("powerdown", corner, folder)
    try:
        text = read_log(folder, LOGS["powerdown"])
        where = folder / LOGS["powerdown"]
        record.data = {"idd_na": printed_values(text, "idd_na", 1, where)[0],
                       "iref_pin_na": printed_values(text, "iref_pin_na", 1, where)[0]}
    except RecordError as error:
        record.failure = str(error)
        if "no such file" in str(error):
            record.failure += f"; {failure_reason(folder, LOGS['powerdown'], bench_log, corner)}"
    return record


COLLECTORS = {"model": model_record, "dac_settling": settling_record,
              "powerdown": powerdown_record}


def collect(bench, out, run):
    records = {}
    for corner in CORNERS:
        folder = out / bench / "spec" / bench / corner
        records[corner] = COLLECTORS[bench](folder, corner, run.log)
    return records


def exit_status(runs, records, problems):
    failed = any(run.error for run in runs.values())
    failed |= any(not record.ok for bench in records.values() for record in bench.values())
    return 1 if failed or problems else 0


# limits

def read_limits(path):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows}


def limit_text(limits, name):
    row = limits.get(name)
    if row is None:
        raise RecordError(f"{LIMITS}: no row {name}")
    bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
              if key in row]
    corners = f", {' '.join(row['corners'])} only" if "corners" in row else ""
    stretch = ", stretch" if row.get("stretch") else ""
    return f"{' and '.join(bounds)} {row['unit']} (row {name}{corners}{stretch})"


def limit_value(limits, name, key):
    row = limits.get(name)
    if row is None or key not in row:
        raise RecordError(f"{LIMITS}: row {name} has no {key}")
    return float(row[key])


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "axes.grid": True,
                         "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def save(figure, path, top=1.0):
    plt = pyplot()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0.0, 0.0, 1.0, top))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size >= PLOT_LIMIT_BYTES:
        raise RecordError(f"{path}: {size} bytes, not under {PLOT_LIMIT_BYTES}")
    return size


def plot_static_linearity(models, view, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner, record in models.items():
        colour = COLOURS[corner]
        for key, style, label in (("simulated", "-", view), ("modelled", "--", "model")):
            result = record.data[key]
            top.plot(np.arange(result["dnl"].size), result["dnl"], style, color=colour,
                     label=f"{corner}, {label}")
            bottom.plot(np.arange(result["inl"].size), result["inl"], style, color=colour)
    top.set_ylabel("DNL of step k to k + 1 (LSB)")
    bottom.set_ylabel("INL of level k (LSB)")
    bottom.set_xlabel("level k")
    figure.legend(loc="upper center", ncol=3, fontsize=7)
    return save(figure, path, top=0.92)


def plot_spectrum(record, path):
    plt = pyplot()
    long = record.data["long"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(long["bins_hz"][1:] / 1e3, long["power_dbfs"][1:], color="tab:blue", linewidth=0.5)
    axes.set_xlim(0, converter.SAMPLE_RATE / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{record.corner}, model, {LONG_SAMPLES} points, "
                   f"{long['frequency_hz']:.1f} Hz: SNDR {long['sndr_db']:.2f} dB", fontsize=8)
    return save(figure, path)


def plot_settling(settlings, bound, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, record in settlings.items():
        for side, name in enumerate(ARRAYS):
            time_s, value = record.data["traces"][side]
            since = time_s - record.data["t_on"][side]
            keep = (since >= -50e-9) & (since <= extract.SETTLING_UNTIL)
            error = (value[keep] - record.data["final"][side]) / LSB
            axes.plot(since[keep] * 1e9, error, "-" if side == 0 else "--",
                      color=COLOURS[corner], label=f"{corner}, {name} array")
    axes.axvline(extract.SETTLING_AFTER * 1e9, color="black", linewidth=0.8)
    for sign in (-1, 1):
        axes.axhline(sign * bound, color="black", linestyle=":", linewidth=0.8)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time after the gate line crosses half supply (ns)")
    axes.set_ylabel("VDAC - static level (LSB)")
    axes.legend(ncol=3, fontsize=7, loc="lower right")
    return save(figure, path)


def plot_wakeup(models, band, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, record in models.items():
        data = record.data
        since = data["wake_time"] - data["release"]
        keep = (since >= -0.1e-6) & (data["wake_time"] <= model_bench.T_OFF)
        top.plot(since[keep] * 1e6, data["wake_value"][keep], color=COLOURS[corner], label=corner)
        bottom.plot(since[keep] * 1e6, (data["wake_value"][keep] - data["wake_final"]) / LSB,
                    color=COLOURS[corner])
    bottom.axhspan(-band, band, color="grey", alpha=0.3)
    bottom.set_ylim(-2, 2)
    top.set_ylabel("VDAC (V)")
    bottom.set_ylabel("VDAC - final (LSB)")
    bottom.set_xlabel("time after power-down release (us)")
    top.legend(fontsize=7)
    return save(figure, path)


def plot_pd_current(powerdowns, limit, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.8, 3.2))
    corners = list(powerdowns)
    currents = [powerdowns[corner].data["idd_na"] for corner in corners]
    axes.bar(corners, currents, color=[COLOURS[corner] for corner in corners], width=0.5)
    for index, current in enumerate(currents):
        axes.annotate(f"{current:.1f}", (index, current), ha="center", va="bottom", fontsize=7)
    axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 1.15 * max(currents + [limit]))
    axes.set_ylabel("AVDD + IREF pin current in power-down (nA)")
    return save(figure, path)


# document

def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}")
    if not commit:
        raise RecordError("git printed no commit")
    return commit + (" + uncommitted changes" if status else "")


def number(value, digits=3):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.{digits}f}"


def cells(records, corners, value):
    """One table cell a corner; a corner without figures says why."""
    row = []
    for corner in corners:
        record = records[corner]
        row.append(value(record.data) if record.ok else "failed")
    return row


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def caption(context, corners, view):
    return (f"Made by `{context['command']}` at commit {context['commit']}, {context['date']}. "
            f"Corners {', '.join(corners)}. View: {view}.")


def write_document(path, context, runs, records, views, limits, plots, problems):
    models = records["model"]
    settlings = records["dac_settling"]
    powerdowns = records["powerdown"]
    corners = list(CORNERS)
    view = {bench: views.get(bench) or "unknown" for bench in BENCHES}
    level_dbfs = f"{converter.SINE_LEVEL_DBFS:g} dBFS"
    rate = f"{converter.SAMPLE_RATE / 1e3:g} kS/s"
    after = f"{extract.SETTLING_AFTER * 1e9:.0f} ns"
    trim_levels = ", ".join(str(index) for index in TRIM_INDICES[:-1]) + f" and {TRIM_INDICES[-1]}"

    def figure(*keys, digits=4):
        def value(data):
            for key in keys:
                data = data[key]
            return number(data, digits)
        return value

    text = [
        "<!-- written by flow/records.py (make records): edit the script, not this file -->",
        "# Records",
        "",
        "These records hold the figures that take too long for CI. The converter model runs at "
        "each corner with the parameters that the model bench simulates there, and with the "
        "conversion bench's trim of IREF and VMID. It gives the code-transition linearity of a "
        f"slow ramp ({RAMP_POINTS_PER_LSB} points per LSB) and the spectrum of a "
        f"{LONG_SAMPLES}-point coherent sine. The 64 static levels of the DAC core and TIA, "
        "simulated by the same model bench, are set against the model's levels. The transistor "
        "benches dac_settling and powerdown give the settling and power-down curves, and the "
        "model bench's wake-up transient gives the wake-up curve.",
        "",
        f"Every figure below comes from the runs of `{context['command']}` at commit "
        f"{context['commit']}, {context['date']}. No mismatch was drawn (`--samples 0`). The "
        "model's noise (comparator and hold capacitor) is an estimate from `.noise`.",
        "",
        "## Runs",
        "",
    ]
    rows = []
    for bench in BENCHES:
        run = runs[bench]
        status = [f"{corner} ran" if records[bench][corner].ok
                  else f"{corner} failed ({records[bench][corner].failure})" for corner in corners]
        if run.error:
            status.append(run.error)
        rows.append([bench, "; ".join(status), f"{run.seconds / 60:.1f}", run.netlists,
                     f"`{' '.join(run.command)}`"])
    text += table(["bench", "result", "minutes", "netlists", "command"], rows)
    verdicts = [line for bench in BENCHES for line in runs[bench].verdicts]
    if verdicts:
        text += ["", "signoff printed these verdicts on the rows of the three benches:", ""]
        text += [f"- `{line}`" for line in verdicts]
    if problems:
        text += ["", "These steps of the records failed:", ""]
        text += [f"- {problem}" for problem in problems]

    text += ["", "## Static and ramp linearity", "",
             "DNL and INL of the static levels are the largest magnitudes over the 64 levels, in "
             "LSB of their mean step and against the end-point line, untrimmed. The ramp figures "
             "are the same for the code transitions of the trimmed model, with DNL over codes 1 "
             "to 62. Bad codes are the missing plus the non-monotonic codes of the ramp.", ""]
    rows = [
        ["DNL, static levels", view["model"], limit_text(limits, "dnl"),
         *cells(models, corners, figure("simulated", "dnl_lsb"))],
        ["DNL, static levels", "model", "", *cells(models, corners, figure("modelled", "dnl_lsb"))],
        ["INL, static levels", view["model"], limit_text(limits, "inl"),
         *cells(models, corners, figure("simulated", "inl_lsb"))],
        ["INL, static levels", "model", "", *cells(models, corners, figure("modelled", "inl_lsb"))],
        ["DNL agreement of the two", f"model and {view['model']}",
         limit_text(limits, "model_agreement"),
         *cells(models, corners, figure("figures", "dnl_agreement_lsb"))],
        ["transition DNL, slow ramp", "model", "",
         *cells(models, corners, figure("transitions", "dnl_lsb"))],
        ["transition INL, slow ramp", "model", "",
         *cells(models, corners, figure("transitions", "inl_lsb"))],
        ["bad codes, slow ramp", "model", limit_text(limits, "model_codes"),
         *cells(models, corners, figure("ramp", "bad_codes"))],
    ]
    text += table(["figure (LSB, codes)", "view", "limit", *corners], rows)

    text += ["", "## Spectra and trim", "",
             f"A {level_dbfs} sine is sampled coherently at {rate}. The short record gives the "
             "model bench's own figure, and the long one has a prime number of cycles near 1 kHz. "
             "ENOB is (SNDR - 1.76 dB) / 6.02 dB. The trim is that of the conversion bench. IREF "
             f"is scaled so that levels {trim_levels} step by one LSB on average, and VMID then "
             "centres them on their ideal places.", ""]
    first = next((record for record in models.values() if record.ok), None)
    short_label = (f"{first.data['short_samples']} points, {first.data['short_cycles']} cycles"
                   if first else "short record")
    long_label = (f"{LONG_SAMPLES} points, {first.data['long_cycles']} cycles" if first
                  else f"{LONG_SAMPLES} points")
    rows = [
        [f"SNDR, {short_label} (dB)", "model", limit_text(limits, "sndr"),
         *cells(models, corners, figure("short", "sndr_db", digits=2))],
        [f"ENOB, {short_label} (bits)", "model", "",
         *cells(models, corners, figure("figures", "enob_bits", digits=2))],
        [f"SNDR, {long_label} (dB)", "model", "",
         *cells(models, corners, figure("long", "sndr_db", digits=2))],
        [f"ENOB, {long_label} (bits)", "model", "",
         *cells(models, corners, figure("long_enob", digits=2))],
        ["input-referred noise, .noise estimate (uV rms)", "model", "",
         *cells(models, corners, figure("noise_estimate_uv", digits=0))],
        ["IREF trim factor", "model", "", *cells(models, corners, figure("figures", "iref_trim"))],
        ["VMID trim (V)", "model", "", *cells(models, corners, figure("figures", "vmid_trim_v"))],
    ]
    text += table(["figure", "view", "limit", *corners], rows)

    text += ["", "## Settling, wake-up and power-down", "",
             f"Settling is the largest |VDAC - static level| from {after} after the half unit and "
             "b4 turn on until the next latch, for each array. Wake-up is the time after "
             f"power-down release until VDAC stays within {model_bench.SETTLED_LSB} LSB of its "
             "final value, with the sink array's half unit and b4 on. The first-code error is the "
             "model's worst code error in the first conversion after release, at "
             f"{len(converter.WAKEUP_INPUTS_LSB)} inputs. Power-down current is the current into "
             "AVDD plus that into the IREF pin, with the reference left on.", ""]
    rows = [
        [f"settling at {after}, sink array (LSB)", view["dac_settling"],
         limit_text(limits, "settling"), *cells(settlings, corners, figure("error_lsb", 0))],
        [f"settling at {after}, source array (LSB)", view["dac_settling"],
         limit_text(limits, "settling"), *cells(settlings, corners, figure("error_lsb", 1))],
        [f"wake-up to {model_bench.SETTLED_LSB} LSB (us)", view["model"], "no row",
         *cells(models, corners, figure("wakeup_us", digits=2))],
        ["first-code error after release (LSB)", "model", "no row",
         *cells(models, corners, figure("figures", "wakeup_error_lsb"))],
        ["power-down current (nA)", view["powerdown"], limit_text(limits, "pd_current"),
         *cells(powerdowns, corners, figure("idd_na", digits=1))],
        ["of which the IREF pin (nA)", view["powerdown"], "",
         *cells(powerdowns, corners, figure("iref_pin_na", digits=2))],
    ]
    text += table(["figure", "view", "limit", *corners], rows)

    text += ["", "## Plots", ""]
    for name, title, plot_corners, plot_view, words in plots:
        text += [f"### {title}", "", f"![{title}](plots/{name})", ""]
        if words:
            text += [words, ""]
        text += [caption(context, plot_corners, plot_view), ""]
    missing = [name for name in PLOT_NAMES if name not in {plot[0] for plot in plots}]
    if missing:
        text += [f"These plots were not drawn: {', '.join(missing)}. Their runs or their drawing "
                 "failed, as listed under Runs.", ""]

    text += ["## Not run", "",
             "Mismatch was not drawn, so the dnl_mismatch row and the comparator's offset over "
             "seeds are not part of these records. The whole channel (channel and conversion "
             "benches), the crossings and the slow transistor ramp over every code were not run "
             "here. The code-transition figures and the spectra come from the model alone, and "
             "the transistors are set against the model on the 64 static levels."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


PLOT_NAMES = ("static_linearity.png", "spectrum.png", "settling.png", "wakeup.png",
              "pd_current.png")


def draw_plots(plot_folder, records, views, limits, problems):
    """Each plot from the corners that ran; a plot with no corner is left out and listed."""
    models = {corner: record for corner, record in records["model"].items() if record.ok}
    settlings = {corner: record for corner, record in records["dac_settling"].items() if record.ok}
    powerdowns = {corner: record for corner, record in records["powerdown"].items() if record.ok}
    model_view = views["model"] or "unknown netlists"
    plots = []

    def attempt(name, title, corners, view, words, draw):
        if not corners:
            return
        try:
            size = draw(plot_folder / name)
        except RecordError as error:
            problems.append(str(error))
            return
        print(f"{shown(plot_folder / name)}: {size} bytes")
        plots.append((name, title, corners, view, words))

    attempt("static_linearity.png", "Static DNL and INL", list(models),
            f"{model_view} (solid) and model (dashed)",
            "The 64 static levels of each corner as simulated (solid) and as the model gives them "
            "from the per-bit currents (dashed), untrimmed.",
            lambda path: plot_static_linearity(models, model_view, path))
    if "tt" in models:
        frequency = models["tt"].data["long"]["frequency_hz"]
        attempt("spectrum.png", "Spectrum", ["tt"], "model",
                f"The model's code spectrum at tt for a {converter.SINE_LEVEL_DBFS:g} dBFS sine of "
                f"{frequency:.1f} Hz, {LONG_SAMPLES} points, with the trim.",
                lambda path: plot_spectrum(models["tt"], path))
    bound = limit_value(limits, "settling", "max")
    attempt("settling.png", "DAC settling", list(settlings), views["dac_settling"] or "unknown",
            "The half unit and b4 of each array turn on from all off (solid: sink array, dashed: "
            f"source array). The vertical line marks {extract.SETTLING_AFTER * 1e9:.0f} ns and "
            f"the dotted lines the {bound:g} LSB bounds of the settling row.",
            lambda path: plot_settling(settlings, bound, path))
    attempt("wakeup.png", "Wake-up", list(models), model_view,
            "VDAC after power-down release, with the sink array's half unit and b4 on. The grey "
            f"band lies {model_bench.SETTLED_LSB} LSB either side of the final value.",
            lambda path: plot_wakeup(models, model_bench.SETTLED_LSB, path))
    limit = limit_value(limits, "pd_current", "max")
    held = " and ".join(limits["pd_current"].get("corners", CORNERS))
    attempt("pd_current.png", "Power-down current", list(powerdowns),
            views["powerdown"] or "unknown",
            f"The dashed line is the {limit:g} nA limit of the pd_current row, which holds at the "
            f"{held} corner.",
            lambda path: plot_pd_current(powerdowns, limit, path))
    return plots


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs at a time")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "records.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(arguments)
    if options.cores < 1:
        parser.error("--cores must be at least 1")

    command = "python3 flow/records.py"
    if options.cores != CORES:
        command += f" --cores {options.cores}"
    context = {"command": command, "commit": git_state(),
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    limits = read_limits(ROOT / LIMITS)
    out = Path(shown(options.out))
    doc = options.doc.resolve()
    plot_folder = options.plots.resolve()
    # signoff runs from the project's root, and the records name their files from there
    os.chdir(ROOT)
    out.mkdir(parents=True, exist_ok=True)

    runs, records, views, problems = {}, {}, {}, []
    for bench in BENCHES:
        run = run_bench(bench, out, options.cores)
        run.verdicts = row_lines(run.log)
        runs[bench] = run
        print(f"{bench}: {run.seconds / 60:.1f} min{', ' + run.error if run.error else ''}",
              flush=True)
        records[bench] = collect(bench, out, run)
        try:
            netlists = netlists_of(out / bench)
            views[bench] = view_of(netlists)
            run.netlists = netlist_text(netlists)
        except RecordError as error:
            views[bench] = ""
            problems.append(f"{bench}: {error}")
        for corner, record in records[bench].items():
            if not record.ok:
                print(f"{bench} {corner}: failed: {record.failure}", flush=True)

    plots = draw_plots(plot_folder, records, views, limits, problems)
    write_document(doc, context, runs, records, views, limits, plots, problems)
    print(f"wrote {shown(doc)}")
    status = exit_status(runs, records, problems)
    if status:
        print("records: a run or a step failed; see the Runs section of the document")
    return status


if __name__ == "__main__":
    sys.exit(main())
