import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import converter as model
import extract
from converter import LSB, ModelError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "model" / "converter.py"
IDEAL = ROOT / "tests" / "cases" / "converter_ideal.toml"
TYPICAL = ROOT / "tests" / "cases" / "converter_typical.toml"
SUBUNIT = 0.5e-6
IDEAL_SNDR = 6.02 * 6 + 1.76 + model.SINE_LEVEL_DBFS


SECOND = model.SECOND_SPAN
SECOND_LSB = 0.3 / 64
# the second range's IREF is half the main range's, and so is every sub-unit
SECOND_SUBUNIT = SUBUNIT / 2


def ideal(**changes):
    bits = SUBUNIT * np.array(model.SUBUNITS, dtype=float)
    return replace(model.Converter(n_bits=bits.copy(), p_bits=bits.copy()), **changes)


def ideal_second(**changes):
    bits = SECOND_SUBUNIT * np.array(model.SUBUNITS, dtype=float)
    return replace(model.Converter(n_bits=bits.copy(), p_bits=bits.copy(), span=SECOND), **changes)


def with_bit(converter, array, bit, factor):
    bits = getattr(converter, array).copy()
    bits[bit + 1] *= factor
    return replace(converter, **{array: bits})


def codes_of(converter, vin):
    return converter.convert(np.asarray(vin), converter.noise_generator())


# static levels and trim

def test_ideal_levels_sit_half_an_lsb_off_mid_rail():
    levels = ideal().static_levels()
    k = np.arange(32)
    assert np.allclose(levels[32:], 0.6 + (k + 0.5) * LSB, atol=1e-12)
    assert np.allclose(levels[:32], 0.6 - (31 - k + 0.5) * LSB, atol=1e-12)


def test_ideal_static_figures():
    _, figures = extract.level_figures(ideal().static_levels())
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_strong_b4_of_the_n_array_shows_at_its_carry():
    levels = with_bit(ideal(), "n_bits", 4, 1.1).static_levels()
    result = extract.static_linearity(levels)
    step = 32 + 15
    mean = (63.0 + 1.6) / 63.0
    assert result["dnl"][step] == pytest.approx((1.0 + 1.6) / mean - 1.0, abs=1e-9)
    assert result["dnl"][step - 1] == pytest.approx(1.0 / mean - 1.0, abs=1e-9)
    assert int(np.argmax(np.abs(result["dnl"]))) == step


def test_gain_trim_restores_the_end_codes():
    stretched = replace(ideal(), gain=1.096)
    assert model.ramp_codes(stretched)["missing_codes"] >= 2
    trimmed = stretched.trimmed()
    assert trimmed.gain == pytest.approx(1.0, rel=1e-9)
    assert model.ramp_codes(trimmed)["bad_codes"] == 0


def test_offset_trim_moves_vmid_against_the_tia_offset():
    trimmed = ideal(tia_offset=2.2 * LSB).trimmed()
    assert trimmed.vmid == pytest.approx(0.6 - 2.2 * LSB, abs=1e-12)
    centres = model.RANGE_LOW + np.arange(64) * LSB
    assert np.array_equal(codes_of(trimmed, centres), np.arange(64))


# conversion

def test_ideal_converter_gives_the_ideal_code_everywhere():
    converter = ideal()
    vin = np.linspace(model.RANGE_LOW - LSB, model.RANGE_HIGH + LSB, 66 * 40 + 1)
    off_edge = np.abs(np.mod((vin - model.RANGE_LOW) / LSB, 1.0) - 0.5) > 1e-6
    codes = codes_of(converter, vin[off_edge])
    assert np.array_equal(codes, model.ideal_code(vin[off_edge]))


@pytest.mark.parametrize("offset_lsb, code", [(0.45, 32), (-0.45, 32), (0.55, 33), (-0.55, 31),
                                               (30.45, 62), (30.55, 63), (-31.45, 1),
                                               (-31.55, 0), (40.0, 63), (-40.0, 0)])
def test_centre_and_end_codes(offset_lsb, code):
    assert codes_of(ideal(), [0.6 + offset_lsb * LSB])[0] == code


def test_ideal_ramp_has_no_bad_code():
    ramp = model.ramp_codes(ideal())
    assert (ramp["missing_codes"], ramp["nonmonotonic_codes"]) == (0, 0)
    widths = np.bincount(ramp["codes"], minlength=64)[1:63] / model.RAMP_POINTS_PER_LSB
    assert np.allclose(widths, 1.0, atol=1.5 / model.RAMP_POINTS_PER_LSB)


def test_ideal_sndr_is_that_of_a_six_bit_quantiser():
    sine = model.sine_spectrum(ideal())
    assert sine["frequency_hz"] == pytest.approx(996.09375)
    assert sine["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert np.max(sine["power_dbfs"]) == pytest.approx(model.SINE_LEVEL_DBFS, abs=0.1)


@pytest.mark.parametrize("array, bit", [("n_bits", 0), ("p_bits", 0), ("n_bits", 2),
                                        ("p_bits", 4)])
def test_doubled_bit_gives_a_missing_code(array, bit):
    converter = with_bit(ideal(), array, bit, 2.0)
    ramp = model.ramp_codes(converter)
    assert ramp["missing_codes"] >= 1
    assert ramp["bad_codes"] >= 1


def test_swapped_arrays_are_caught():
    swapped = ideal(n_bits=-ideal().p_bits, p_bits=-ideal().n_bits)
    with pytest.raises(ModelError, match="arrays or polarity swapped"):
        swapped.trimmed()
    with pytest.raises(extract.ExtractionError, match="do not rise"):
        model.evaluate(swapped)
    assert model.ramp_codes(swapped)["missing_codes"] >= 60


def test_comparator_offset_under_half_an_lsb_keeps_every_code():
    for offset in (0.3 * LSB, -0.3 * LSB):
        ramp = model.ramp_codes(ideal(comparator_offset=offset))
        assert ramp["bad_codes"] == 0
        assert codes_of(ideal(comparator_offset=offset), [0.6])[0] == 32


def test_trim_is_the_conversion_benchs_four_levels():
    converter = with_bit(ideal(tia_offset=1.3 * LSB), "n_bits", 4, 1.1)
    trimmed = converter.trimmed()
    levels = trimmed.static_levels()[[0, 31, 32, 63]]
    assert (levels[-1] - levels[0]) / 63 == pytest.approx(LSB, rel=1e-12)
    ideal_places = model.RANGE_LOW + (np.array([0, 31, 32, 63]) + 0.5) * LSB
    assert np.mean(levels - ideal_places) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("coupling, code", [(0.0, 51), (0.05, 52), (-0.05, 50)])
def test_hold_coupling_is_a_gain_error_with_its_sign(coupling, code):
    # the held input follows the DAC by the coupling: it resolves (vin - rest) / (1 - coupling)
    vin = 0.6 + 19.2 * LSB
    assert codes_of(ideal(hold_coupling=coupling), [vin])[0] == code


def test_offset_by_level_is_interpolated():
    converter = ideal(comparator_offset=(3.0 * LSB, 0.0, 0.0))
    low, high = 0.3 + 4.2 * LSB, 0.6 + 20.2 * LSB
    assert list(codes_of(ideal(), [low, high])) == [4, 52]
    # 3 lsb at 0.3 V, 2.6 lsb at 0.3394 V: the low input decides as if 2.6 lsb lower
    assert list(codes_of(converter, [low, high])) == [2, 52]


def test_offset_by_level_needs_three_levels():
    with pytest.raises(ModelError, match="list of 3"):
        model.from_parameters({"n_array": {"subunit_a": SUBUNIT},
                               "p_array": {"subunit_a": SUBUNIT},
                               "comparator_offset_v": [1e-3, 0.0]})


def test_comparator_offset_shifts_the_transfer_with_its_sign():
    vin = 0.6 + 5.5 * LSB + np.array([-0.05, 0.05]) * LSB
    assert list(codes_of(ideal(), vin)) == [37, 38]
    assert list(codes_of(ideal(comparator_offset=0.1 * LSB), vin)) == [37, 37]
    assert list(codes_of(ideal(comparator_offset=-0.1 * LSB), vin)) == [38, 38]


def test_noise_is_seeded():
    noisy = ideal(comparator_noise=0.3 * LSB, seed=5)
    first = model.sine_spectrum(noisy)["codes"]
    assert np.array_equal(first, model.sine_spectrum(noisy)["codes"])
    assert not np.array_equal(first, model.sine_spectrum(replace(noisy, seed=6))["codes"])


def test_input_noise_equal_to_quantisation_noise_costs_3_db():
    quiet = model.sine_spectrum(ideal())["sndr_db"]
    noisy = model.sine_spectrum(ideal(hold_noise=LSB / np.sqrt(12.0)))["sndr_db"]
    assert quiet - noisy == pytest.approx(3.0, abs=0.6)


def test_comparator_noise_lowers_sndr_but_keeps_codes():
    converter = ideal(comparator_noise=0.05 * LSB)
    assert model.ramp_codes(converter)["bad_codes"] == 0
    assert model.sine_spectrum(ideal(comparator_noise=0.5 * LSB))["sndr_db"] < IDEAL_SNDR - 2.0


def test_slow_settling_costs_codes():
    assert model.ramp_codes(ideal(settling_tau=40e-9))["bad_codes"] == 0
    assert model.sine_spectrum(ideal(settling_tau=40e-9))["sndr_db"] == pytest.approx(
        IDEAL_SNDR, abs=1.0)
    slow = ideal(settling_tau=300e-9)
    assert model.ramp_codes(slow)["missing_codes"] > 0
    assert model.sine_spectrum(slow)["sndr_db"] < IDEAL_SNDR - 3.0


@pytest.mark.parametrize("codes, missing, out_of_order", [
    ([0, 0, 1, 2, 2, 3], 60, 0),
    ([0, 1, 3, 2, 4], 59, 1),
    ([0, 1, 2, 1, 2, 3], 60, 0),
    ([5, 4, 3, 2, 1, 0], 58, 5),
    ([0, 2, 2, 3], 61, 0),
])
def test_code_faults_on_known_sequences(codes, missing, out_of_order):
    vin = np.arange(len(codes), dtype=float)
    assert model.code_faults(vin, np.array(codes)) == (missing, out_of_order)


def test_wakeup():
    assert np.max(model.wakeup_errors(ideal(wakeup_tau=0.5e-6))) == 0
    late = model.wakeup_errors(ideal(wakeup_tau=5e-6))
    assert late[1] > 1 and late[4] > 1


# the second range: VMID +- 150 mV, LSB 4.6875 mV, half the currents

def test_second_range_levels_sit_half_its_lsb_off_mid_rail():
    converter = ideal_second()
    assert converter.lsb == pytest.approx(4.6875e-3, rel=1e-12)
    assert (converter.low, converter.high) == pytest.approx((0.45, 0.75), abs=1e-12)
    levels = converter.static_levels()
    k = np.arange(32)
    assert np.allclose(levels[32:], 0.6 + (k + 0.5) * SECOND_LSB, atol=1e-12)
    assert np.allclose(levels[:32], 0.6 - (31 - k + 0.5) * SECOND_LSB, atol=1e-12)


def test_second_range_ideal_code_known_values():
    vin = 0.6 + np.array([-32.0, -31.6, -0.4, 0.0, 10.0, 30.6, 31.0, 40.0]) * SECOND_LSB
    assert list(model.ideal_code(vin, SECOND)) == [0, 0, 32, 32, 42, 63, 63, 63]
    assert list(model.ideal_code(vin, SECOND)) != list(model.ideal_code(vin))


def test_second_range_ideal_converter_gives_the_ideal_code_everywhere():
    vin = np.linspace(0.45 - SECOND_LSB, 0.75 + SECOND_LSB, 66 * 40 + 1)
    off_edge = np.abs(np.mod((vin - 0.45) / SECOND_LSB, 1.0) - 0.5) > 1e-6
    codes = codes_of(ideal_second(), vin[off_edge])
    assert np.array_equal(codes, model.ideal_code(vin[off_edge], SECOND))


@pytest.mark.parametrize("offset_lsb, code", [(0.45, 32), (-0.45, 32), (0.55, 33), (-0.55, 31),
                                               (30.45, 62), (30.55, 63), (-31.45, 1),
                                               (-31.55, 0), (40.0, 63), (-40.0, 0)])
def test_second_range_centre_and_end_codes(offset_lsb, code):
    assert codes_of(ideal_second(), [0.6 + offset_lsb * SECOND_LSB])[0] == code


def test_second_range_figures_are_those_of_the_main_range():
    main, main_sine = model.evaluate(ideal())
    second, second_sine = model.evaluate(ideal_second())
    assert second["iref_trim"] == pytest.approx(1.0, rel=1e-9)
    assert second["vmid_trim_v"] == pytest.approx(0.6, abs=1e-12)
    for name in ("missing_codes", "nonmonotonic_codes", "bad_codes", "wakeup_error_lsb"):
        assert second[name] == main[name] == 0
    assert second["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert second["sndr_db"] == pytest.approx(main["sndr_db"], abs=1e-6)
    assert np.array_equal(second_sine["codes"], main_sine["codes"])


def test_second_range_trim_centres_its_own_lsb():
    trimmed = ideal_second(tia_offset=2.2 * SECOND_LSB, gain=1.08).trimmed()
    assert trimmed.gain == pytest.approx(1.0, rel=1e-9)
    assert trimmed.vmid == pytest.approx(0.6 - 2.2 * SECOND_LSB, abs=1e-12)
    centres = 0.45 + np.arange(64) * SECOND_LSB
    assert np.array_equal(codes_of(trimmed, centres), np.arange(64))


def test_second_range_offset_levels_are_its_own_ends():
    converter = ideal_second(comparator_offset=(3.0 * SECOND_LSB, 0.0, 0.0))
    low, high = 0.45 + 4.2 * SECOND_LSB, 0.6 + 20.2 * SECOND_LSB
    assert list(codes_of(ideal_second(), [low, high])) == [4, 52]
    assert list(codes_of(converter, [low, high])) == [2, 52]


def test_second_range_wakeup_inputs_scale_with_its_lsb():
    late = model.wakeup_errors(ideal_second(wakeup_tau=5e-6))
    assert np.array_equal(late, model.wakeup_errors(ideal(wakeup_tau=5e-6)))
    assert late[1] > 1 and late[4] > 1


# the span mistaken: levels of one range's IREF read with the other range's span

def test_a_main_span_on_second_range_currents_shows():
    mistaken = ideal_second(span=model.MAIN_SPAN)
    with pytest.raises(ModelError, match="0.5 LSB of the 0.6 V span"):
        mistaken.trimmed()
    with pytest.raises(ModelError, match="not this range's IREF"):
        model.evaluate(mistaken)
    # untrimmed, the transfer has twice the gain and the sine clips
    assert model.sine_spectrum(mistaken)["sndr_db"] < IDEAL_SNDR - 20.0


def test_a_second_span_on_main_range_currents_shows():
    mistaken = ideal(span=SECOND)
    with pytest.raises(ModelError, match="2 LSB of the 0.3 V span"):
        mistaken.trimmed()
    # untrimmed, every other code goes missing
    assert model.ramp_codes(mistaken)["missing_codes"] >= 30


def test_step_check_on_measured_levels():
    assert model.check_step(ideal_second().static_levels(), SECOND) == pytest.approx(1.0)
    assert model.check_step(ideal(gain=0.92).static_levels(), 0.6) == pytest.approx(0.92)
    with pytest.raises(ModelError, match="dac_static"):
        model.check_step(ideal().static_levels(), SECOND, "dac_static's levels")


def test_span_from_parameters():
    parameters = {"span_v": 0.3, "n_array": {"subunit_a": SECOND_SUBUNIT},
                  "p_array": {"subunit_a": SECOND_SUBUNIT}}
    converter = model.from_parameters(parameters)
    assert converter.span == 0.3
    assert np.allclose(converter.static_levels(), ideal_second().static_levels(), atol=1e-15)
    assert model.from_parameters({"n_array": {"subunit_a": SUBUNIT},
                                  "p_array": {"subunit_a": SUBUNIT}}).span == 0.6


@pytest.mark.parametrize("span, message", [(0.0, "positive"), (-0.3, "positive"),
                                           ("0.3", "finite number")])
def test_a_bad_span_fails(span, message):
    with pytest.raises(ModelError, match=message):
        model.from_parameters({"span_v": span, "n_array": {"subunit_a": SUBUNIT},
                               "p_array": {"subunit_a": SUBUNIT}})


# dnl agreement

def test_dnl_agreement_known_step():
    converter = ideal()
    measured = converter.static_levels().copy()
    assert model.dnl_agreement(converter, measured) == pytest.approx(0.0, abs=1e-9)
    measured[40] += 0.2 * LSB
    assert model.dnl_agreement(converter, measured) == pytest.approx(0.2, abs=1e-9)


def test_dnl_agreement_either_way_round():
    converter = with_bit(ideal(), "n_bits", 3, 1.02)
    measured = ideal().static_levels()
    forward = model.dnl_agreement(converter, measured)
    strong = with_bit(ideal(), "n_bits", 3, 1.02).static_levels()
    backward = model.dnl_agreement(ideal(), strong)
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward > 0.0


# parameters

def test_mismatch_is_drawn_per_subunit():
    steps = []
    for seed in range(400):
        converter = model.from_parameters({"seed": seed,
                                           "n_array": {"subunit_a": SUBUNIT, "subunit_sigma": 0.05},
                                           "p_array": {"subunit_a": SUBUNIT}})
        steps.append(extract.static_linearity(converter.static_levels())["dnl"][47])
    assert np.std(steps) == pytest.approx(np.sqrt(62) * 0.05 * 0.5, rel=0.12)


def test_mismatch_is_seeded():
    parameters = {"seed": 3, "n_array": {"subunit_a": SUBUNIT, "subunit_sigma": 0.05},
                  "p_array": {"subunit_a": SUBUNIT, "subunit_sigma": 0.05}}
    first = model.from_parameters(parameters)
    assert np.array_equal(first.n_bits, model.from_parameters(parameters).n_bits)
    assert not np.array_equal(first.n_bits, first.p_bits)


def test_per_bit_and_per_subunit_currents_agree():
    subunits = SUBUNIT * (1.0 + 0.01 * np.arange(64))
    by_subunit = model.from_parameters({"n_array": {"subunit_a": list(subunits)},
                                        "p_array": {"subunit_a": SUBUNIT}})
    edges = np.concatenate(([0], np.cumsum(model.SUBUNITS)))
    bits = [float(np.sum(subunits[edges[i]:edges[i + 1]])) for i in range(6)]
    by_bit = model.from_parameters({"n_array": {"bit_a": bits}, "p_array": {"subunit_a": SUBUNIT}})
    assert np.allclose(by_subunit.static_levels(), by_bit.static_levels(), atol=1e-15)


def test_json_and_toml_give_one_model(tmp_path):
    parameters = {"seed": 2, "comparator_noise_v": 4e-4,
                  "n_array": {"subunit_a": SUBUNIT, "subunit_sigma": 0.05},
                  "p_array": {"bit_a": [SUBUNIT * n for n in model.SUBUNITS]}}
    (tmp_path / "p.json").write_text(json.dumps(parameters))
    toml = ("seed = 2\ncomparator_noise_v = 4e-4\n[n_array]\nsubunit_a = 0.5e-6\n"
            "subunit_sigma = 0.05\n[p_array]\nbit_a = [0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6]\n")
    (tmp_path / "p.toml").write_text(toml)
    first, second = model.load(tmp_path / "p.json"), model.load(tmp_path / "p.toml")
    assert np.allclose(first.static_levels(), second.static_levels(), atol=1e-15)
    assert first.comparator_noise == second.comparator_noise == 4e-4


@pytest.mark.parametrize("parameters, message", [
    ({"p_array": {"subunit_a": SUBUNIT}}, "n_array missing"),
    ({"n_array": {"subunit_a": SUBUNIT}, "p_array": {"subunit_a": SUBUNIT}, "vmid": 0.6},
     "unknown keys"),
    ({"n_array": {"bit_a": [1e-6] * 5}, "p_array": {"subunit_a": SUBUNIT}}, "list of 6"),
    ({"n_array": {"subunit_a": [SUBUNIT] * 63}, "p_array": {"subunit_a": SUBUNIT}}, "list of 64"),
    ({"n_array": {"subunit_a": SUBUNIT, "bit_a": [1e-6] * 6}, "p_array": {"subunit_a": SUBUNIT}},
     "exactly one"),
    ({"n_array": {"subunit_a": "half"}, "p_array": {"subunit_a": SUBUNIT}}, "finite number"),
    ({"n_array": {"subunit_a": SUBUNIT}, "p_array": {"subunit_a": SUBUNIT},
      "comparator_noise_v": -1e-3}, "must not be negative"),
    ({"n_array": {"subunit_a": SUBUNIT}, "p_array": {"subunit_a": SUBUNIT}, "seed": 1.5},
     "seed"),
])
def test_bad_parameters_fail(parameters, message):
    with pytest.raises(ModelError, match=message):
        model.from_parameters(parameters)


# command line

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line_prints_figures_only():
    completed = run(IDEAL)
    assert completed.returncode == 0, completed.stderr
    names = [line.split(" = ")[0] for line in completed.stdout.splitlines()]
    assert names == ["dnl_lsb", "dnl_within_0p8", "inl_lsb", "iref_trim", "vmid_trim_v",
                     "missing_codes", "nonmonotonic_codes", "bad_codes", "sndr_db",
                     "enob_bits", "input_noise_uv", "wakeup_error_lsb"]
    for line in completed.stdout.splitlines():
        float(line.split(" = ")[1])


def test_command_line_typical_case(tmp_path):
    levels = tmp_path / "levels.txt"
    converter = model.load(TYPICAL)
    levels.write_text("".join(f"{index} {level:.9f}\n"
                              for index, level in enumerate(converter.static_levels())))
    completed = run(TYPICAL, "--levels", levels, "--spectrum", tmp_path / "spectrum.txt")
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(figures["dnl_agreement_lsb"]) < 1e-5
    assert int(figures["bad_codes"]) == 0
    assert float(figures["sndr_db"]) > 35.0
    assert (tmp_path / "spectrum.txt").read_text().startswith("# frequency_hz power_dbfs")


@pytest.mark.parametrize("text, message", [("{", "p.json"), ("[]", "expected a table")])
def test_command_line_fails_on_bad_files(tmp_path, text, message):
    (tmp_path / "p.json").write_text(text)
    completed = run(tmp_path / "p.json")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


def test_command_line_fails_on_a_missing_file(tmp_path):
    completed = run(tmp_path / "absent.json")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no such file" in completed.stderr
