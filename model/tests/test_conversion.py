import numpy as np
import pytest

import conversion

LSB = 0.6 / 64


def trim_levels(gain=1.0, offset_lsb=0.0):
    index = np.array(conversion.TRIM_INDICES)
    return 0.6 + ((index - 31.5) * gain + offset_lsb) * LSB


def test_ideal_levels_need_no_trim():
    levels = trim_levels()
    assert conversion.gain_trim(levels, 10e-6) == pytest.approx(10e-6)
    assert conversion.offset_trim(levels, 0.6) == pytest.approx(0.6)


@pytest.mark.parametrize("gain", [0.5, 0.9, 1.1, 2.0])
def test_gain_trim_scales_iref_against_the_step(gain):
    assert conversion.gain_trim(trim_levels(gain), 10e-6) == pytest.approx(10e-6 / gain)


@pytest.mark.parametrize("offset_lsb", [-2.0, -0.3, 0.3, 2.0])
def test_offset_trim_moves_vmid_against_the_offset(offset_lsb):
    assert conversion.offset_trim(trim_levels(offset_lsb=offset_lsb), 0.6) == pytest.approx(
        0.6 - offset_lsb * LSB)


def test_falling_levels_are_refused():
    with pytest.raises(conversion.BenchError, match="falls or is flat"):
        conversion.gain_trim(trim_levels()[::-1], 10e-6)
