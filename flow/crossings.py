#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of supply, temperature, process and passives."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "crossings/crossings.toml"
LIMITS = "signoff/delsar.limits.toml"
PROJECT = "signoff/delsar.toml"
MAIN_SPAN = 0.6
SECOND_SPAN = 0.3

BLOCK_BENCHES = ["dac_static", "dac_settling", "tia_loop", "buffer_loop", "comparator",
                 "sample_hold"]
OPTIONAL_BENCHES = {"hold_buffer": "benches/hold_buffer.sp"}
# the loop benches sweep IREF over both ranges themselves, so the second range leaves them out
SPAN_BENCHES = ["dac_static", "dac_settling", "comparator", "sample_hold", "hold_buffer"]

# name, conditions, signoff sim arguments, benches (None: every block bench), input span
CROSSINGS = [
    ("ss_cold", "ss, 1.08 V, 0 C, typical passives", ["--corner", "ss_cold"], None, MAIN_SPAN),
    ("ff_hot_low", "ff, 1.08 V, 70 C, bcs passives", ["--corner", "ff_hot_low"], None,
     MAIN_SPAN),
    ("ss_bcs", "ss, bcs resistors and capacitors, 1.2 V, 27 C", ["--corner", "ss_bcs"], None,
     MAIN_SPAN),
    ("ff_wcs", "ff, wcs resistors and capacitors, 1.2 V, 27 C", ["--corner", "ff_wcs"], None,
     MAIN_SPAN),
    ("ss_cold_second", "second range (span 0.3 V, IREF 5 uA): ss, 1.08 V, 0 C, typical passives",
     ["--corner", "ss_cold", "--at", "span=0.3"], SPAN_BENCHES, SECOND_SPAN),
    ("ff_hot_low_second", "second range (span 0.3 V, IREF 5 uA): ff, 1.08 V, 70 C, bcs passives",
     ["--corner", "ff_hot_low", "--at", "span=0.3"], SPAN_BENCHES, SECOND_SPAN),
]
CORNER_OF = {"ss_cold_second": "ss_cold", "ff_hot_low_second": "ff_hot_low"}


def budgets(span):
    """Figures without a row, with the design budget where there is one, in the span's lsb:
    (name, unit, max, budget text)."""
    lsb_mv = span / 64 * 1e3
    noise_lsb = 0.05 if span == MAIN_SPAN else 0.1
    return {
        "comparator": [
            ("t_decide_ns", "ns", 20.0, "decision within 20 ns for 1 mV"),
            ("wrong_decisions", "count", 0.0, "every 1 mV decision right"),
            ("offset_mv", "mV", 0.1 * lsb_mv, "systematic offset under 0.1 LSB"),
            ("search_misses", "count", 0.0, "offset search brackets its threshold"),
            ("noise_uv", "uV rms", noise_lsb * lsb_mv * 1e3,
             f"noise under {noise_lsb} LSB rms (.noise estimate)"),
            ("kickback_mv", "mV", None, "no budget"),
            ("hold_disturbance_lsb", "LSB", 0.1, "held input moves under 0.1 LSB while the DAC steps"),
            ("iavdd_ua", "uA", 25.0, "comparator's share of the AVDD budget"),
        ],
        "sample_hold": [
            ("track_error_lsb", "LSB", 0.1, "tracks a 0.6 V step within 0.1 LSB in 5 cycles"),
            ("pedestal_lsb", "LSB", 0.2, "pedestal under 0.2 LSB"),
            ("droop_lsb", "LSB", 0.1, "held input moves under 0.1 LSB"),
            ("feedthrough_lsb", "LSB", 0.1, "held input moves under 0.1 LSB"),
        ],
        "tia_loop": [
            ("crossover_mhz", "MHz", None, "no budget"),
        ],
        "hold_buffer": [
            ("hold_disturbance_lsb", "LSB", 0.1, "held input moves under 0.1 LSB while the DAC steps"),
            ("measure_misses", "count", 0.0, "every measure found"),
            ("offset_max_mv", "mV", None, "no budget"),
            ("offset_spread_mv", "mV", None, "no budget"),
            ("settle_300mv_uv", "uV", None, "no budget"),
            ("noise_uv", "uV rms", None, "no budget"),
            ("iavdd_ua", "uA", None, "no budget"),
        ],
    }

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    pass


def read_rows(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return limits.get("spec", [])


def rows_for(span, locked, project):
    """The locked rows, or in the second range the project's rows of that range in place of the
    locked rows of the same benches."""
    if span == MAIN_SPAN:
        return locked
    second = [row for row in project if row.get("at", {}).get("span") == span]
    benches = {row["figure"].split(".")[0] for row in second}
    return second + [row for row in locked if row["figure"].split(".")[0] not in benches]


def expected_rows(rows, bench, corner):
    """Rows that signoff sim judges for this bench at this corner with --samples 0."""
    found = []
    for row in rows:
        if row["figure"].split(".")[0] != bench or "samples" in row:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        found.append(row)
    return found


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise CrossingError(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """signoff's own verdict per row, keyed by the row's about text."""
    if not path.exists():
        raise CrossingError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = split_cells(lines[0])
    needed = ["Row", "Limit", "Worst", "Unit", "Status"]
    if any(name not in header for name in needed):
        raise CrossingError(f"{path}: header {header} lacks one of {needed}")
    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise CrossingError(f"{path}: {len(cells)} cells in {line!r}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def read_figures(run_folder, bench):
    """name = value lines printed by the bench's one run at this crossing."""
    logs = sorted((run_folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise CrossingError(f"{run_folder}/spec/{bench}: {len(logs)} run logs, expected 1")
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return logs[0], figures


def netlist_of(log):
    """signoff's own words for what it simulated, from its closing line."""
    text = log.read_text(errors="replace") if log.exists() else ""
    for line in reversed(text.splitlines()):
        if line.startswith("Not a sign-off."):
            return line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    return f"no closing line in {log}"


def run_crossing(name, arguments, benches, out, cores):
    folder = out / name
    command = ["signoff", "sim", CONFIG, *benches, *arguments, "--samples", "0",
               "-j", str(cores), "--out", str(folder)]
    print(" ".join(command), flush=True)
    with open(out / f"{name}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return " ".join(command), result.returncode


def judge_crossing(name, benches, folder, returncode, rows, span):
    """Table lines for one crossing, and whether a binding row was missed or a figure is absent."""
    lines = []
    failed = False
    corner = CORNER_OF.get(name, name)
    try:
        table = read_table(folder / "spec" / "table.md")
    except CrossingError as error:
        table = {}
        lines.append((name, "all", "signoff table", str(error), "", "not run"))
        failed = True
    for bench in benches:
        for row in expected_rows(rows, bench, corner):
            entry = table.get(row["about"])
            bound = " and ".join(f"{word} {row[key]:g}" for key, word in
                                 (("min", "at least"), ("max", "at most")) if key in row)
            limit = f"{bound} {row['unit']} (row {row['name']}{', stretch' if row.get('stretch') else ''})"
            if entry is None:
                lines.append((name, bench, row["figure"].split(".")[1], "no figure", limit, "not run"))
                failed = True
                continue
            status = entry["Status"]
            if not status.startswith("met") and not row.get("stretch"):
                failed = True
            lines.append((name, bench, row["figure"].split(".")[1],
                          f"{entry['Worst']} {entry['Unit']}", limit, status))
        try:
            log, figures = read_figures(folder, bench)
        except CrossingError as error:
            lines.append((name, bench, "run", str(error), "", "not run"))
            failed = True
            continue
        for figure, unit, most, budget in budgets(span).get(bench, []):
            values = figures.get(figure)
            if not values:
                lines.append((name, bench, figure, "no figure", f"no row; {budget}", "not run"))
                failed = True
                continue
            value = max(values, key=abs)
            if most is None:
                verdict = "no row"
                limit = f"no row; {budget}"
            else:
                verdict = "within budget" if abs(value) <= most else "over budget"
                limit = f"no row; budget at most {most:g} {unit} ({budget})"
            lines.append((name, bench, figure, f"{value:.4g} {unit}", limit, verdict))
    if returncode != 0:
        lines.append((name, "all", "signoff sim", f"exit status {returncode}", "", "failed"))
        failed = True
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the runs already in --out")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    locked = read_rows(LIMITS)
    project = read_rows(PROJECT)
    chosen = args.only.split(",") if args.only else [crossing[0] for crossing in CROSSINGS]
    unknown = set(chosen) - {crossing[0] for crossing in CROSSINGS}
    if unknown:
        sys.exit(f"crossings: unknown crossing {', '.join(sorted(unknown))}")

    block_benches = list(BLOCK_BENCHES)
    missing = []
    for bench, deck in OPTIONAL_BENCHES.items():
        if Path(deck).exists():
            block_benches.append(bench)
        else:
            missing.append((bench, deck))

    lines = []
    runs = []
    failed = False
    for name, conditions, arguments, own_benches, span in CROSSINGS:
        if name not in chosen:
            continue
        benches = own_benches or block_benches
        folder = out / name
        command_file = out / f"{name}.command"
        if args.table_only:
            if not command_file.exists():
                sys.exit(f"crossings: {command_file} missing; run without --table-only first")
            command, returncode = command_file.read_text().rsplit("\n", 1)
            returncode = int(returncode)
            words = command.split()
            start = words.index(CONFIG) + 1
            end = next(index for index, word in enumerate(words) if word.startswith("--"))
            benches = words[start:end]
        else:
            command, returncode = run_crossing(name, arguments, benches, out, args.cores)
            command_file.write_text(f"{command}\n{returncode}")
        runs.append((name, conditions, command, netlist_of(out / f"{name}.log")))
        rows = rows_for(span, locked, project)
        crossing_lines, crossing_failed = judge_crossing(name, benches, folder, returncode, rows,
                                                         span)
        lines += crossing_lines
        failed |= crossing_failed
        # a block bench whose deck is not there yet is listed as not run
        for bench, deck in missing:
            if own_benches is None and bench not in benches:
                lines.append((name, bench, "all", f"{deck} does not exist", "", "not run"))
                failed = True
        if own_benches is None:
            for bench in block_benches:
                if bench not in benches:
                    lines.append((name, bench, "all", "not in this crossing's run", "", "not run"))
                    failed = True

    text = ["| crossing | bench | figure | value | limit | status | run |",
            "|---|---|---|---|---|---|---|"]
    for name, bench, figure, value, limit, status in lines:
        run = "" if status == "not run" else f"{out / name}"
        text.append(f"| {name} | {bench} | {figure} | {value} | {limit} | {status} | {run} |")
    text += ["", "| crossing | conditions | command | netlists |", "|---|---|---|---|"]
    text += [f"| {name} | {conditions} | `{command}` | {netlist} |"
             for name, conditions, command, netlist in runs]
    (out / "crossings.md").write_text("\n".join(text) + "\n")
    with open(out / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value", "limit", "status"])
        writer.writerows(lines)

    print("\n".join(text))
    if failed:
        print("crossings: a binding row was missed, or a bench did not run or print its figures")
        sys.exit(1)
    print("crossings: every binding row met and every bench ran")


if __name__ == "__main__":
    main()
