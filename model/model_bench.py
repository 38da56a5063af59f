#!/usr/bin/env python3
"""Model bench: block benches at the corner give the converter model its parameters.

Runs, at the corner that signoff sets and in the range that SIGNOFF_SPAN selects (absent: the main
range, 0.6 V), through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  dac_bits    each bit of both arrays alone into SUM held at VMID (per-bit currents)
  tia_gain    the TIA's transresistance and offset with the DAC core on SUM, bits off
  dac_wakeup  bias, DAC and TIA released from power-down, then b4 off and on (wake-up, settling)
  decision    hold capacitor and DAC through their buffers into the comparator: offset at VMID
              and VMID +- span/2, the coupling of DAC steps onto the held input, noise (.noise
              estimate)
  hold_noise  the noise that the hold capacitor samples (.noise estimate)
  dac_static  the 64 static levels of the DAC and TIA, which the model must predict
then writes model_parameters.json and prints the model's figures (model/converter.py), with the
conversion bench's trim.
"""

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import extract  # noqa: E402
from conversion import BenchError, run_deck  # noqa: E402

SETTLED_LSB = 0.25
IREF_MAIN = 10e-6
# the wake-up deck's schedule (benches/dac_wakeup.sp): b4 off at T_OFF, on again at T_ON
T_OFF = 4.1e-6
T_ON = 5.1e-6
T_END = 6.1e-6
FINAL_WINDOW = 50e-9
BITS = 6


def printed(text, name, deck):
    """The last 'name = number' that a deck printed; a missing or garbled one fails."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"{deck} printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{deck}: {name} is not a number: {found[-1]!r}")
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is not finite: {found[-1]!r}")
    return value


def span_from(environment):
    """The range's span from SIGNOFF_SPAN; absent, the main range."""
    text = environment.get("SIGNOFF_SPAN")
    if text is None:
        return converter.MAIN_SPAN
    try:
        span = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SPAN is not a number: {text!r}")
    if not math.isfinite(span) or span <= 0.0:
        raise BenchError(f"SIGNOFF_SPAN must be a positive span in volts, got {text!r}")
    return span


def nominal_iref(span):
    return IREF_MAIN * span / converter.MAIN_SPAN


def bit_currents(path):
    """Per-bit currents (A) of both arrays from dac_bits' file, the all-off leakage removed.

    i(vsum) is the current into the holding source: the sink array (n) makes it negative and the
    source array (p) positive, so each array's current is taken with its own sign, positive.
    """
    currents = {}
    for number, content in extract.data_lines(path):
        fields = content.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'name current', got {content!r}")
        currents[fields[0]] = extract.parse_number(fields[1], path, number)
    names = ["off"] + [f"{side}{bit}" for side in "np" for bit in range(BITS)]
    missing = [name for name in names if name not in currents]
    if missing or len(currents) != len(names):
        raise BenchError(f"{path}: expected {names}, got {sorted(currents)}")
    off = currents["off"]
    n_bits = [-(currents[f"n{bit}"] - off) for bit in range(BITS)]
    p_bits = [currents[f"p{bit}"] - off for bit in range(BITS)]
    for side, bits in (("n", n_bits), ("p", p_bits)):
        if not all(current > 0.0 for current in bits):
            raise BenchError(f"{path}: a bit of the {side} array carries no current: {bits}")
    return n_bits, p_bits, off


def settling_time(time_s, value, start, stop, final, span=converter.MAIN_SPAN):
    """Time after start of the last sample more than SETTLED_LSB from final, within start..stop."""
    inside = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few samples between {start:g} and {stop:g} s")
    band = SETTLED_LSB * converter.lsb_of(span)
    away = np.flatnonzero(np.abs(value[inside] - final) > band)
    return float(time_s[inside][away[-1]] - start) if away.size else 0.0


def equivalent_tau(settle, swing, span=converter.MAIN_SPAN):
    """The one-pole time constant that settles a swing to SETTLED_LSB in the same time."""
    ratio = abs(swing) / (SETTLED_LSB * converter.lsb_of(span))
    return settle / math.log(ratio) if ratio > 1.0 else 0.0


def final_value(time_s, value, stop):
    window = (time_s > stop - FINAL_WINDOW) & (time_s <= stop)
    if not np.any(window):
        raise BenchError(f"no samples before {stop:g} s")
    return float(np.mean(value[window]))


def wakeup_figures(path, release, span=converter.MAIN_SPAN):
    """Wake-up time and its equivalent time constant; settling of b4 turning off and on, each to
    SETTLED_LSB of the span's LSB."""
    time_s, value = extract.read_trace(path)
    if time_s[-1] < T_END * 0.999:
        raise BenchError(f"{path}: the trace ends at {time_s[-1]:g} s, before {T_END:g} s")
    figures = {}
    awake = final_value(time_s, value, T_OFF)
    start = float(np.interp(release, time_s, value))
    figures["wakeup_us"] = settling_time(time_s, value, release, T_OFF, awake, span) * 1e6
    figures["wakeup_tau_s"] = equivalent_tau(figures["wakeup_us"] * 1e-6, start - awake, span)
    taus = []
    for begin, end in ((T_OFF, T_ON), (T_ON, T_END)):
        final = final_value(time_s, value, end)
        before = float(np.interp(begin, time_s, value))
        settle = settling_time(time_s, value, begin, end, final, span)
        if settle > 0.8 * (end - begin):
            raise BenchError(f"{path}: the step at {begin:g} s does not settle within its window")
        taus.append(equivalent_tau(settle, before - final, span))
    figures["settling_tau_s"] = max(taus)
    return figures


def block_parameters(folder, span):
    """Every parameter of the model, each from a simulation at this corner and span."""
    vmid = float(os.environ["SIGNOFF_VMID"])
    in_range = {"span": span}

    run_deck(folder, "dac_bits", "benches/dac_bits.sp", in_range)
    n_bits, p_bits, leakage = bit_currents(folder / "bits.txt")

    text = run_deck(folder, "tia_gain", "benches/tia_gain.sp", in_range)
    resistance = printed(text, "tia_resistance_ohm", "tia_gain")
    tia_offset = printed(text, "tia_offset_mv", "tia_gain") * 1e-3

    text = run_deck(folder, "dac_wakeup", "benches/dac_wakeup.sp", in_range)
    wake = wakeup_figures(folder / "wakeup.txt", printed(text, "t_release_s", "dac_wakeup"), span)

    text = run_deck(folder, "decision", "benches/decision.sp", in_range)
    if printed(text, "measure_misses", "decision") != 0:
        raise BenchError("decision: a measure or an end of the offset search failed")
    offsets = [printed(text, f"offset_{level}_mv", "decision") * 1e-3
               for level in ("low", "mid", "high")]
    comparator_noise = printed(text, "noise_uv", "decision") * 1e-6
    coupling = printed(text, "hold_coupling", "decision")

    text = run_deck(folder, "hold_noise", "benches/hold_noise.sp", in_range)
    hold_noise = printed(text, "hold_noise_uv", "hold_noise") * 1e-6

    parameters = {
        "span_v": span,
        "vmid_v": vmid,
        "tia_resistance_ohm": resistance,
        "tia_offset_v": tia_offset,
        "comparator_offset_v": offsets,
        "comparator_noise_v": comparator_noise,
        "hold_noise_v": hold_noise,
        "hold_coupling": coupling,
        "wakeup_tau_s": wake["wakeup_tau_s"],
        "settling_tau_s": wake["settling_tau_s"],
        "n_array": {"bit_a": n_bits},
        "p_array": {"bit_a": p_bits},
    }
    facts = {"leakage_a": leakage, "wakeup_us": wake["wakeup_us"]}
    return parameters, facts


def measured_levels(folder, span):
    """The 64 static levels of the extracted DAC core and the TIA at this corner and the span's
    nominal IREF, untrimmed; their step must be the span's LSB within the trim's reach."""
    run_deck(folder, "dac_static", "benches/dac_static.sp",
             {"span": span, "iref": nominal_iref(span)})
    levels = extract.read_levels(folder / "levels.txt")
    converter.check_step(levels, span, "dac_static's levels")
    return levels


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        span = span_from(os.environ)
        parameters, facts = block_parameters(folder, span)
        levels = measured_levels(folder, span)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
        started = time.process_time()
        model = converter.from_parameters(parameters, "model_parameters.json")
        figures, _ = converter.evaluate(model, trim=True, measured_levels=levels)
        arithmetic = time.process_time() - started
    except (BenchError, extract.ExtractionError, converter.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"# block parameters simulated at corner {corner}, span {span:g} V (LSB "
          f"{converter.lsb_of(span) * 1e3:g} mV, nominal IREF {nominal_iref(span) * 1e6:g} uA): "
          f"model_parameters.json; every figure "
          f"below comes from the Python model (model/converter.py) with the conversion bench's "
          f"trim, except the block figures marked 'block'")
    print(f"# the model's arithmetic took {arithmetic:.2f} s of CPU")
    print(f"# block: wake-up to {SETTLED_LSB} LSB {facts['wakeup_us']:.3f} us after release; "
          f"arrays' leakage with every bit off {facts['leakage_a'] * 1e9:.3f} nA")
    extract.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
