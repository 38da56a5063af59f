import numpy as np
import pytest

import conversion

SPANS = [0.6, 0.3]


def trim_levels(lsb, gain=1.0, offset_lsb=0.0, indices=conversion.TRIM_INDICES):
    index = np.array(indices)
    return 0.6 + ((index - 31.5) * gain + offset_lsb) * lsb


@pytest.mark.parametrize("span", SPANS)
def test_ideal_levels_need_no_trim(span):
    lsb = span / 64
    levels = trim_levels(lsb)
    iref = 10e-6 * span / 0.6
    assert conversion.gain_trim(levels, iref, lsb=lsb) == pytest.approx(iref)
    assert conversion.offset_trim(levels, 0.6, lsb=lsb) == pytest.approx(0.6)


def test_ideal_levels_lie_on_the_transitions():
    assert conversion.ideal_levels([0, 31, 32, 63], lsb=0.6 / 64) == pytest.approx(
        [0.3 + 0.5 * 0.6 / 64, 0.6 - 0.5 * 0.6 / 64, 0.6 + 0.5 * 0.6 / 64, 0.9 - 0.5 * 0.6 / 64])
    assert conversion.ideal_levels([0, 63], lsb=0.3 / 64) == pytest.approx(
        [0.45 + 0.5 * 0.3 / 64, 0.75 - 0.5 * 0.3 / 64])


@pytest.mark.parametrize("span", SPANS)
@pytest.mark.parametrize("gain", [0.5, 0.9, 1.1, 2.0])
def test_gain_trim_scales_iref_against_the_step(span, gain):
    lsb = span / 64
    assert conversion.gain_trim(trim_levels(lsb, gain), 5e-6, lsb=lsb) == pytest.approx(
        5e-6 / gain)


def test_the_second_range_trims_to_half_the_step_of_the_main_range():
    # levels that step by one lsb of the main range are twice too steep for the second range
    levels = trim_levels(0.6 / 64)
    assert conversion.gain_trim(levels, 10e-6, lsb=0.3 / 64) == pytest.approx(5e-6)


@pytest.mark.parametrize("span", SPANS)
@pytest.mark.parametrize("offset_lsb", [-2.0, -0.3, 0.3, 2.0])
def test_offset_trim_moves_vmid_against_the_offset(span, offset_lsb):
    lsb = span / 64
    assert conversion.offset_trim(trim_levels(lsb, offset_lsb=offset_lsb), 0.6,
                                  lsb=lsb) == pytest.approx(0.6 - offset_lsb * lsb)


def test_falling_levels_are_refused():
    with pytest.raises(conversion.BenchError, match="falls or is flat"):
        conversion.gain_trim(trim_levels(0.6 / 64)[::-1], 10e-6, lsb=0.6 / 64)


def test_the_trim_needs_the_range():
    with pytest.raises(TypeError):
        conversion.gain_trim(trim_levels(0.6 / 64), 10e-6)


@pytest.mark.parametrize("text", ["0.6", "0.3"])
def test_span_is_read(text):
    assert conversion.span_of(text) == float(text)


@pytest.mark.parametrize("text", ["", "0.45", "wide", "3e-1x"])
def test_a_garbled_span_fails(text):
    with pytest.raises(conversion.BenchError):
        conversion.span_of(text)


def test_decision_inputs_sit_a_quarter_lsb_either_side_of_the_measured_b4_levels():
    lsb = 0.3 / 64
    # measured levels off their ideal places by unequal amounts
    b4 = {15: 0.6 - 16.4 * lsb, 48: 0.6 + 16.7 * lsb}
    above_p, code_above_p = conversion.decision_input(2, b4, lsb)
    below_p, code_below_p = conversion.decision_input(7, b4, lsb)
    above_n, code_above_n = conversion.decision_input(5, b4, lsb)
    below_n, code_below_n = conversion.decision_input(8, b4, lsb)
    assert (above_p - b4[15]) / lsb == pytest.approx(0.25)
    assert (below_p - b4[15]) / lsb == pytest.approx(-0.25)
    assert (above_n - b4[48]) / lsb == pytest.approx(0.25)
    assert (below_n - b4[48]) / lsb == pytest.approx(-0.25)
    assert (code_below_p, code_above_p, code_below_n, code_above_n) == (15, 16, 48, 49)


def test_first_code_is_read_once():
    assert conversion.first_code("x\nconversion 1: code 49, ideal 48\n") == 49
    with pytest.raises(conversion.BenchError):
        conversion.first_code("conversion 2: code 49, ideal 48\n")
