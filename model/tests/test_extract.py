import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import extract
from extract import ExtractionError

SCRIPT = Path(__file__).resolve().parents[1] / "extract.py"
LSB = 0.6 / 64
VMID = 0.6


def ideal_levels():
    return VMID + (np.arange(64) - 31.5) * LSB


def levels_from_widths(widths, start=0.3):
    return start + np.concatenate(([0.0], np.cumsum(widths))) * LSB


def write_levels(path, levels, order=None, comment=True):
    order = range(64) if order is None else order
    lines = ["# index volts"] if comment else []
    lines += [f"{index} {levels[index]:.12g}" for index in order]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        result[name] = float(number)
    return result


# static levels

def test_ideal_staircase(tmp_path):
    result, values = extract.level_figures(extract.read_levels(write_levels(tmp_path / "l", ideal_levels())))
    assert np.allclose(result["dnl"], 0.0, atol=1e-9)
    assert np.allclose(result["inl"], 0.0, atol=1e-9)
    assert result["mean_step"] == pytest.approx(LSB, rel=1e-9)
    assert values == {"dnl_lsb": pytest.approx(0.0, abs=1e-9), "dnl_within_0p8": 1,
                      "inl_lsb": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("wide", [0, 31, 62])
def test_one_code_width_doubled(wide):
    widths = np.ones(63)
    widths[wide] = 2.0
    result = extract.static_linearity(levels_from_widths(widths))

    mean = 64.0 / 63.0
    expected_dnl = np.full(63, 1.0 / mean - 1.0)
    expected_dnl[wide] = 2.0 / mean - 1.0
    assert np.allclose(result["dnl"], expected_dnl, atol=1e-9)
    assert result["dnl"][wide] == pytest.approx(0.96875, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.96875, abs=1e-9)

    position = np.concatenate(([0.0], np.cumsum(widths)))
    expected_inl = position / mean - np.arange(64)
    assert np.allclose(result["inl"], expected_inl, atol=1e-9)
    assert result["inl_lsb"] == pytest.approx(np.max(np.abs(expected_inl)), abs=1e-9)


def test_middle_doubled_code_on_the_command_line(tmp_path):
    widths = np.ones(63)
    widths[31] = 2.0
    completed = run("levels", write_levels(tmp_path / "l", levels_from_widths(widths)))
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == ["dnl_lsb = 0.96875", "dnl_within_0p8 = 0",
                                             "inl_lsb = 0.484375"]


def test_both_orders_give_one_result(tmp_path):
    rng = np.random.default_rng(7)
    levels = levels_from_widths(1.0 + 0.2 * rng.standard_normal(63))
    rising = extract.level_figures(extract.read_levels(write_levels(tmp_path / "a", levels)))
    falling = extract.level_figures(
        extract.read_levels(write_levels(tmp_path / "b", levels, order=range(63, -1, -1))))
    shuffled = extract.level_figures(
        extract.read_levels(write_levels(tmp_path / "c", levels, order=rng.permutation(64))))
    assert rising[1] == falling[1] == shuffled[1]
    assert np.array_equal(rising[0]["dnl"], falling[0]["dnl"])


@pytest.mark.parametrize("first, second", [(1.3, 0.5), (0.5, 1.3), (1.2, 0.6), (0.6, 1.2)])
def test_worst_step_is_picked_whichever_comes_first(first, second):
    widths = np.ones(63)
    widths[10] = first
    widths[40] = second
    result = extract.static_linearity(levels_from_widths(widths))
    mean = (61.0 + first + second) / 63.0
    worst = max(abs(first / mean - 1.0), abs(second / mean - 1.0))
    assert result["dnl_lsb"] == pytest.approx(worst, abs=1e-9)


def test_narrow_step_is_negative_and_not_halved_or_doubled():
    widths = np.ones(63)
    widths[20] = 0.5
    result = extract.static_linearity(levels_from_widths(widths))
    mean = 62.5 / 63.0
    assert result["dnl"][20] == pytest.approx(0.5 / mean - 1.0, abs=1e-9)
    assert result["dnl"][20] < -0.49
    assert result["dnl"][21] == pytest.approx(1.0 / mean - 1.0, abs=1e-9)
    assert result["dnl"][21] > 0.0
    assert result["inl"][21] == pytest.approx(20.5 / mean - 21.0, abs=1e-9)


def test_bow_gives_inl_with_its_sign():
    index = np.arange(64)
    bow = 0.3 * (1.0 - ((index - 31.5) / 31.5) ** 2)
    result = extract.static_linearity(ideal_levels() + bow * LSB)
    assert result["inl"][31] == pytest.approx(0.3 * (1.0 - (0.5 / 31.5) ** 2), abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(result["inl"][31], abs=1e-9)


def test_limit_of_0p8_is_inclusive():
    for width, within in ((1.79, 1), (1.81, 0)):
        widths = np.full(63, 1.0)
        widths[5] = width
        widths[6] = 2.0 - width
        _, values = extract.level_figures(levels_from_widths(widths))
        assert values["dnl_lsb"] == pytest.approx(width - 1.0, abs=1e-9)
        assert values["dnl_within_0p8"] == within


def test_non_monotonic_step_is_reported_below_minus_one(tmp_path):
    levels = ideal_levels()
    levels[40], levels[41] = levels[41], levels[40]
    result, values = extract.level_figures(levels)
    assert result["non_monotonic_steps"] == [40]
    assert result["dnl"][40] == pytest.approx(-2.0, abs=1e-9)
    assert values["dnl_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert values["dnl_within_0p8"] == 0

    completed = run("levels", write_levels(tmp_path / "l", levels))
    assert completed.returncode == 0
    assert figures(completed.stdout)["dnl_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert "non-monotonic step 40" in completed.stderr


def test_flat_step_is_a_dnl_of_minus_one():
    levels = ideal_levels()
    levels[12] = levels[11]
    result = extract.static_linearity(levels)
    assert result["non_monotonic_steps"] == [11]
    assert result["dnl"][11] == pytest.approx(-1.0, abs=1e-9)


def test_falling_levels_are_refused(tmp_path):
    completed = run("levels", write_levels(tmp_path / "l", ideal_levels()[::-1]))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "do not rise" in completed.stderr


def test_inline_comments_and_blank_lines(tmp_path):
    levels = ideal_levels()
    lines = ["# static levels", ""] + [f"  {index}\t{levels[index]:.12g}  # code {index}"
                                       for index in range(64)]
    (tmp_path / "l").write_text("\n".join(lines) + "\n")
    assert np.allclose(extract.read_levels(tmp_path / "l"), levels)


# broken level files

def broken_cases():
    good = [f"{index} {level:.12g}" for index, level in enumerate(ideal_levels())]
    yield "truncated ramp", good[:48], "missing index 48..63"
    yield "one missing", good[:20] + good[21:], "missing index 20"
    yield "repeated", good + ["5 0.33"], "index 5 repeated"
    yield "garbled value", good[:7] + ["7 0.3x"] + good[8:], "not a number"
    yield "garbled index", good[:7] + ["seven 0.36"] + good[8:], "not an integer"
    yield "fractional index", good[:7] + ["7.0 0.36"] + good[8:], "not an integer"
    yield "one column", good[:7] + ["7"] + good[8:], "expected 'index volts'"
    yield "three columns", good[:7] + ["7 0.36 0.37"] + good[8:], "expected 'index volts'"
    yield "not a number", good[:7] + ["7 nan"] + good[8:], "not a finite number"
    yield "infinite", good[:7] + ["7 inf"] + good[8:], "not a finite number"
    yield "index too high", good + ["64 0.95"], "outside 0..63"
    yield "negative index", good + ["-1 0.29"], "outside 0..63"
    yield "empty", [], "0 of 64 levels"


@pytest.mark.parametrize("name, lines, message", list(broken_cases()),
                         ids=[case[0] for case in broken_cases()])
def test_broken_level_file_fails(tmp_path, name, lines, message):
    path = tmp_path / "levels.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractionError, match=message):
        extract.read_levels(path)
    completed = run("levels", path)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


def test_missing_level_file_fails(tmp_path):
    completed = run("levels", tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no such file" in completed.stderr


# settling

def exponential_trace(path, step_lsb, tau, t_on=100e-9, stop=1e-6, start_v=VMID, points=20001,
                      columns=2):
    time = np.linspace(0.0, stop, points)
    elapsed = np.clip(time - t_on, 0.0, None)
    value = start_v + step_lsb * LSB * (1.0 - np.exp(-elapsed / tau))
    if columns == 2:
        lines = [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]
    else:
        lines = [" time v(sum) time v(out)"]
        lines += [f" {t:.9e} {v:.9e} {t:.9e} {VMID:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path, start_v + step_lsb * LSB


def settle(path, final, t_on=100e-9, *extra):
    completed = run("settling", path, "--t-on", t_on, "--final", final, "--lsb", LSB, *extra)
    return completed


@pytest.mark.parametrize("step_lsb", [16.5, -16.5])
def test_exponential_known_answer_either_sign(tmp_path, step_lsb):
    path, final = exponential_trace(tmp_path / "t", step_lsb, 50e-9)
    completed = settle(path, final)
    assert completed.returncode == 0, completed.stderr
    expected = 16.5 * np.exp(-6.0)
    assert figures(completed.stdout)["error_lsb"] == pytest.approx(expected, rel=2e-3)
    assert completed.stdout.splitlines()[0].startswith("error_lsb = ")


def test_doubled_time_constant_is_seen(tmp_path):
    path, final = exponential_trace(tmp_path / "t", 16.5, 100e-9)
    completed = settle(path, final)
    assert figures(completed.stdout)["error_lsb"] == pytest.approx(16.5 * np.exp(-3.0), rel=2e-3)


def test_flat_trace_fails_the_row(tmp_path):
    path, _ = exponential_trace(tmp_path / "t", 0.0, 50e-9)
    final = VMID + 16.5 * LSB
    completed = settle(path, final)
    assert completed.returncode == 0
    error = figures(completed.stdout)["error_lsb"]
    assert error == pytest.approx(16.5, rel=1e-6)
    assert error > 0.5


def test_slow_tail_fails_the_row(tmp_path):
    time = np.linspace(0.0, 1.2e-6, 12001)
    elapsed = np.clip(time - 100e-9, 0.0, None)
    final = VMID + 16.5 * LSB
    value = np.where(time < 100e-9, VMID, final - 1.5 * LSB * np.exp(-elapsed / 2e-6))
    path = tmp_path / "t"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, value)))
    completed = settle(path, final)
    error = figures(completed.stdout)["error_lsb"]
    assert error == pytest.approx(1.5 * np.exp(-0.15), rel=1e-4)
    assert error == pytest.approx(1.29, abs=0.005)
    assert error > 0.5


def test_fast_trace_passes(tmp_path):
    path, final = exponential_trace(tmp_path / "t", 16.5, 40e-9)
    completed = settle(path, final)
    error = figures(completed.stdout)["error_lsb"]
    assert error == pytest.approx(16.5 * np.exp(-7.5), rel=5e-3)
    assert error < 0.5


def test_wrdata_columns_and_vector_choice(tmp_path):
    path, final = exponential_trace(tmp_path / "t", 16.5, 50e-9, columns=4)
    first = settle(path, final)
    assert figures(first.stdout)["error_lsb"] == pytest.approx(16.5 * np.exp(-6.0), rel=2e-3)
    second = settle(path, VMID, 100e-9, "--vector", 1)
    assert figures(second.stdout)["error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_interpolates_between_samples():
    time = np.array([0.0, 200e-9, 500e-9])
    value = np.array([0.0, 1.0, 4.0])
    window = {"until": 300e-9}
    assert extract.settling_error(time, value, 0.0, 4.0, 1.0, **window) == pytest.approx(2.0,
                                                                                        abs=1e-12)
    assert extract.settling_error(time, value, 0.0, 4.0, 0.5, **window) == pytest.approx(4.0,
                                                                                        abs=1e-12)
    assert extract.settling_error(time, value, 0.0, 4.0, 1.0, after=100e-9,
                                  until=400e-9) == pytest.approx(3.5)


def ringing_trace(path, amplitude_lsb, t_on=100e-9, period=200e-9, tau=2e-6):
    """Rings about its final value and passes through it exactly 300 ns after turn-on."""
    time = np.linspace(0.0, 1.2e-6, 24001)
    elapsed = np.clip(time - t_on, 0.0, None)
    final = VMID + 16.5 * LSB
    phase = 2.0 * np.pi * (elapsed - 300e-9) / period
    value = np.where(time < t_on, VMID,
                     final + amplitude_lsb * LSB * np.exp(-elapsed / tau) * np.sin(phase))
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, value)))
    return path, final


def test_ringing_through_the_final_value_fails_the_row(tmp_path):
    path, final = ringing_trace(tmp_path / "t", 2.0)
    at_300ns = abs(np.interp(400e-9, *np.loadtxt(path, unpack=True)) - final) / LSB
    assert at_300ns < 1e-3
    completed = settle(path, final)
    assert completed.returncode == 0, completed.stderr
    error = figures(completed.stdout)["error_lsb"]
    # the first peak after the window opens, 50 ns in: 2 LSB decayed over 350 ns
    assert error == pytest.approx(2.0 * np.exp(-350e-9 / 2e-6), rel=2e-3)
    assert error > 0.5


def test_ringing_that_has_died_down_passes(tmp_path):
    path, final = ringing_trace(tmp_path / "t", 0.2)
    error = figures(settle(path, final).stdout)["error_lsb"]
    assert error == pytest.approx(0.2 * np.exp(-350e-9 / 2e-6), rel=2e-3)
    assert error < 0.5


def test_window_ends_at_the_next_latch():
    time = np.array([0.0, 300e-9, 585e-9, 590e-9, 1e-6])
    value = np.array([0.0, 1.0, 1.0, 5.0, 5.0])
    # the step at 587.5 ns, past the latch 586 ns after turn-on, counts only in part
    error = extract.settling_error(time, value, 0.0, 1.0, 1.0)
    assert error == pytest.approx(4.0 * (1.5 * 390.625e-9 - 585e-9) / 5e-9, rel=1e-9)
    assert extract.settling_error(time, value, 0.0, 1.0, 1.0, until=585e-9) == 0.0


def test_window_must_not_end_before_it_starts():
    with pytest.raises(ExtractionError, match="before it starts"):
        extract.settling_error([0.0, 1e-6], [0.0, 1.0], 0.0, 1.0, LSB, after=300e-9,
                               until=200e-9)


def test_short_trace_fails(tmp_path):
    path, final = exponential_trace(tmp_path / "t", 16.5, 50e-9, stop=399e-9, points=400)
    completed = settle(path, final)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "before turn-on plus" in completed.stderr


@pytest.mark.parametrize("name, text, message", [
    ("empty", "", "no samples"),
    ("comments only", "# nothing\n", "no samples"),
    ("garbled", "0 0.6\n1e-7 0.6x\n5e-7 0.7\n", "not a number"),
    ("odd columns", "0 0.6 0\n1e-7 0.6 1e-7\n", "expected time and value"),
    ("ragged", "0 0.6\n1e-7 0.6 1e-7 0.6\n", "columns, expected"),
    ("not a number", "0 0.6\n1e-7 nan\n5e-7 0.7\n", "not a finite number"),
    ("backwards", "0 0.6\n3e-7 0.6\n2e-7 0.6\n5e-7 0.7\n", "time goes backwards"),
    ("unpaired", "0 0.6 0 0.6 0.1 0.2\n1e-6 0.6 1e-6 0.6 2 3\n", "not time and value pairs"),
    ("header mismatch", "time v(a) v(b)\n0 0.6\n1e-6 0.6\n", "names for 2 columns"),
])
def test_broken_trace_fails(tmp_path, name, text, message):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    completed = settle(path, 0.7)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


def test_missing_trace_fails(tmp_path):
    completed = settle(tmp_path / "absent.txt", 0.7)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no such file" in completed.stderr


def test_final_value_is_required(tmp_path):
    path, _ = exponential_trace(tmp_path / "t", 16.5, 50e-9)
    completed = run("settling", path, "--t-on", 100e-9, "--lsb", LSB)
    assert completed.returncode != 0
    assert completed.stdout == ""


@pytest.mark.parametrize("lsb", [0.0, -LSB])
def test_lsb_must_be_positive(lsb):
    with pytest.raises(ExtractionError, match="lsb must be positive"):
        extract.settling_error([0.0, 1e-6], [0.0, 1.0], 0.0, 1.0, lsb)


def test_turn_on_before_the_trace_fails():
    with pytest.raises(ExtractionError, match="after the turn-on"):
        extract.settling_error([1e-7, 1e-6], [0.0, 1.0], 0.0, 1.0, LSB)


# the four levels of the trim

TRIM = (0, 31, 32, 63)


def test_chosen_levels_come_back_in_their_order(tmp_path):
    levels = ideal_levels()
    path = write_levels(tmp_path / "l", levels, order=(63, 0, 32, 31))
    assert np.allclose(extract.read_levels(path, TRIM), levels[list(TRIM)])


def test_a_missing_chosen_level_fails(tmp_path):
    path = write_levels(tmp_path / "l", ideal_levels(), order=(0, 31, 63))
    with pytest.raises(ExtractionError, match="3 of 4 levels, missing index 32"):
        extract.read_levels(path, TRIM)


def test_a_level_not_chosen_fails(tmp_path):
    path = write_levels(tmp_path / "l", ideal_levels(), order=(0, 1, 31, 32, 63))
    with pytest.raises(ExtractionError, match="index 1 not expected"):
        extract.read_levels(path, TRIM)
