import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import records  # noqa: E402
from converter import LSB, ideal_code  # noqa: E402
from records import RecordError  # noqa: E402

POINTS_PER_LSB = 256
# two transitions, each within one ramp step
STEP_TOLERANCE = 2.0 / POINTS_PER_LSB


def ramp(points_per_lsb=POINTS_PER_LSB):
    lsbs = 66
    return np.linspace(0.3 - LSB, 0.9 + LSB, lsbs * points_per_lsb + 1)


def codes_with_widths(vin, widths):
    """Codes of a converter whose codes 1 .. 62 have these widths in LSB, from 0.3 V + 0.5 LSB."""
    transitions = 0.3 + 0.5 * LSB + LSB * np.concatenate(([0.0], np.cumsum(widths)))
    return np.searchsorted(transitions, vin, side="right")


# transition linearity

def test_ideal_ramp_has_no_transition_dnl_or_inl():
    vin = ramp()
    result = records.transition_linearity(vin, ideal_code(vin))
    assert result["transitions"].size == 63
    assert result["dnl"].size == 62
    assert result["dnl_lsb"] < STEP_TOLERANCE
    assert result["inl_lsb"] < STEP_TOLERANCE
    assert result["mean_width"] == pytest.approx(LSB, rel=1e-3)
    assert result["transitions"][0] == pytest.approx(0.3 + 0.5 * LSB, abs=LSB / POINTS_PER_LSB)


def test_a_wide_code_shows_with_its_sign_and_size():
    widths = np.ones(62)
    widths[19] = 1.5
    widths[20] = 0.5
    vin = ramp()
    result = records.transition_linearity(vin, codes_with_widths(vin, widths))
    assert result["dnl"][19] == pytest.approx(0.5, abs=STEP_TOLERANCE)
    assert result["dnl"][20] == pytest.approx(-0.5, abs=STEP_TOLERANCE)
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=STEP_TOLERANCE)
    # the transition above the wide code sits half an LSB late
    assert result["inl"][20] == pytest.approx(0.5, abs=STEP_TOLERANCE)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=STEP_TOLERANCE)


def test_a_missing_code_has_dnl_of_minus_one():
    widths = np.ones(62)
    widths[9] = 2.0
    widths[10] = 0.0
    vin = ramp()
    codes = codes_with_widths(vin, widths)
    assert 11 not in codes
    result = records.transition_linearity(vin, codes)
    assert result["dnl"][10] == pytest.approx(-1.0, abs=STEP_TOLERANCE)
    assert result["dnl"][9] == pytest.approx(1.0, abs=STEP_TOLERANCE)


@pytest.mark.parametrize("first, second", [(1.4, 0.4), (0.4, 1.4)])
def test_worst_dnl_is_the_larger_magnitude_in_either_place(first, second):
    widths = np.ones(62)
    widths[4] = first
    widths[49] = second
    widths[29] = 1.2
    vin = ramp()
    result = records.transition_linearity(vin, codes_with_widths(vin, widths))
    assert result["dnl_lsb"] == pytest.approx(0.6, abs=STEP_TOLERANCE)
    worst = int(np.argmax(np.abs(result["dnl"])))
    assert worst == (49 if second < first else 4)


def test_a_falling_ramp_gives_the_same_figures():
    widths = np.ones(62)
    widths[30] = 1.3
    widths[31] = 0.7
    vin = ramp()
    codes = codes_with_widths(vin, widths)
    rising = records.transition_linearity(vin, codes)
    falling = records.transition_linearity(vin[::-1], codes[::-1])
    assert np.allclose(rising["dnl"], falling["dnl"])
    assert np.allclose(rising["inl"], falling["inl"])


def test_a_truncated_ramp_fails():
    vin = ramp()
    codes = ideal_code(vin)
    keep = vin < 0.8
    with pytest.raises(RecordError, match="full scale"):
        records.transition_linearity(vin[keep], codes[keep])


@pytest.mark.parametrize("change, message", [
    (lambda vin, codes: (vin[:-1], codes), "inputs for"),
    (lambda vin, codes: (vin, codes.astype(float)), "not integers"),
    (lambda vin, codes: (vin, np.where(codes == 63, 64, codes)), "outside"),
    (lambda vin, codes: (np.where(np.arange(vin.size) == 100, vin[100] + LSB / 7, vin), codes),
     "evenly spaced"),
    (lambda vin, codes: (np.where(np.arange(vin.size) == 5, np.nan, vin), codes), "finite"),
])
def test_a_garbled_ramp_fails(change, message):
    vin = ramp()
    with pytest.raises(RecordError, match=message):
        records.transition_linearity(*change(vin, ideal_code(vin)))


# coherent sine

def test_the_long_record_gets_the_prime_nearest_1_khz():
    assert records.coherent_cycles(65536) == 409
    assert records.coherent_cycles(8192) == 53


def test_a_cycle_count_that_divides_the_record_is_passed_over():
    # 1 kHz in 1600 samples at 160 kS/s is exactly 10 cycles, and 11 is the nearest prime
    assert records.coherent_cycles(1600) == 11
    # 5 cycles would divide the record; 3 and 7 lie as near, and the lower one is taken
    assert records.coherent_cycles(1000, frequency=5 * 160, rate=160e3) == 3


def test_an_impossible_sine_fails():
    with pytest.raises(RecordError):
        records.coherent_cycles(65536, frequency=100e3)


# printed figures and failed runs

def test_printed_values_read_measure_and_echo_lines():
    text = "t_on                =  1.010538e-06\nfinal_v = 0.755005\nt_on = 1.0107e-06\n"
    assert records.printed_values(text, "t_on", 2, "log") == [1.010538e-06, 1.0107e-06]
    assert records.printed_values(text, "final_v", 1, "log") == [0.755005]


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "0 values"),
    ("idd_na = 1\nidd_na = 2\n", "2 values"),
    ("idd_na = fast\n", "not a number"),
    ("idd_na = nan\n", "not finite"),
])
def test_a_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(RecordError, match=message):
        records.printed_values(text, "idd_na", 1, "log")


@pytest.mark.parametrize("bench", records.BENCHES)
def test_a_missing_run_is_reported_as_failed(tmp_path, bench):
    record = records.COLLECTORS[bench](tmp_path / "tt", "tt", tmp_path / "bench.log")
    assert not record.ok
    assert "no such file" in record.failure
    assert record.data == {}


def test_a_failed_corner_fails_the_records(tmp_path):
    run = records.BenchRun("powerdown", ["signoff"], 0, 1.0, tmp_path / "bench.log")
    good = records.Record("powerdown", "tt", tmp_path, {"idd_na": 1.0})
    bad = records.Record("powerdown", "fast", tmp_path, failure="no run.log")
    assert records.exit_status({"powerdown": run}, {"powerdown": {"tt": good}}, []) == 0
    both = {"powerdown": {"tt": good, "fast": bad}}
    assert records.exit_status({"powerdown": run}, both, []) == 1
    run.error = "signoff sim exited with status 1"
    assert records.exit_status({"powerdown": run}, {"powerdown": {"tt": good}}, []) == 1
    assert records.exit_status({}, {}, ["a plot failed"]) == 1


def test_the_failure_reason_comes_from_the_corner_log(tmp_path):
    folder = tmp_path / "slow"
    folder.mkdir()
    (folder / "run.log").write_text("Doing analysis\nError: timestep too small; trouble\n"
                                    "wakeup_error_lsb = 0\n")
    assert "timestep too small" in records.failure_reason(folder, "run.log", tmp_path / "x", "slow")
    bench_log = tmp_path / "bench.log"
    bench_log.write_text("powerdown tt: idd_na=12\npowerdown fast: failed, see its log\n")
    reason = records.failure_reason(tmp_path / "fast", "run.log", bench_log, "fast")
    assert reason == "powerdown fast: failed, see its log"


def netlist_folder(folder, names, extracted=()):
    (folder / "netlists").mkdir(parents=True)
    for name in names:
        (folder / "netlists" / name).write_text("* netlist\n")
    for name in extracted:
        (folder / "cells" / name).mkdir(parents=True)
    return folder


def test_the_view_follows_the_netlists_of_the_run(tmp_path):
    extracted = records.netlists_of(netlist_folder(
        tmp_path / "a", ["bias.schematic.spice", "dac_core.spice", "tia.schematic.spice"],
        ["dac_core"]))
    assert extracted == {"extracted": ["dac_core"], "schematic": ["bias", "tia"], "netlist": []}
    assert records.view_of(extracted) == "extracted DAC core"
    assert records.netlist_text(extracted) == "extracted dac_core; schematic bias, tia"

    schematic = records.netlists_of(netlist_folder(
        tmp_path / "b", ["bias.schematic.spice", "dac_core.schematic.spice"]))
    assert records.view_of(schematic) == "schematic"


def test_a_run_without_netlists_or_dac_core_fails(tmp_path):
    with pytest.raises(RecordError, match="no netlists"):
        records.netlists_of(tmp_path)
    given = records.netlists_of(netlist_folder(tmp_path / "c", ["dac_core.spice"]))
    assert given["netlist"] == ["dac_core"]
    with pytest.raises(RecordError, match="no DAC core"):
        records.view_of(given)
