import math

import numpy as np
import pytest

import model_bench as bench
from conversion import BenchError

LSB = 0.6 / 64


def write_bits(path, off=-2e-9, unit=0.5e-6, skip=None):
    lines = [f"off {off:.6e}"]
    for side, sign in (("n", -1.0), ("p", 1.0)):
        for bit in range(6):
            if f"{side}{bit}" != skip:
                lines.append(f"{side}{bit} {off + sign * unit * 2 ** bit:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_bit_currents_take_each_arrays_sign_and_remove_the_leakage(tmp_path):
    write_bits(tmp_path / "bits.txt")
    n_bits, p_bits, off = bench.bit_currents(tmp_path / "bits.txt")
    assert off == pytest.approx(-2e-9)
    assert np.allclose(n_bits, 0.5e-6 * 2.0 ** np.arange(6), rtol=1e-6)
    assert np.allclose(p_bits, 0.5e-6 * 2.0 ** np.arange(6), rtol=1e-6)


def test_a_missing_bit_fails(tmp_path):
    write_bits(tmp_path / "bits.txt", skip="p3")
    with pytest.raises(BenchError, match="expected"):
        bench.bit_currents(tmp_path / "bits.txt")


def test_a_bit_of_the_wrong_sign_fails(tmp_path):
    # the sink array's bits written with the source array's sign: a swapped measurement
    write_bits(tmp_path / "bits.txt", unit=-0.5e-6)
    with pytest.raises(BenchError, match="carries no current"):
        bench.bit_currents(tmp_path / "bits.txt")


def test_a_garbled_current_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("off nan-ish\n")
    with pytest.raises(Exception, match="not a number"):
        bench.bit_currents(tmp_path / "bits.txt")


def test_equivalent_tau_of_an_exponential_is_its_tau():
    tau = 40e-9
    time = np.linspace(0.0, 1e-6, 20001)
    value = 0.6 + 16 * LSB * np.exp(-time / tau)
    settle = bench.settling_time(time, value, 0.0, 1e-6, 0.6)
    assert settle == pytest.approx(tau * math.log(16 / 0.25), rel=1e-3)
    assert bench.equivalent_tau(settle, 16 * LSB) == pytest.approx(tau, rel=1e-3)


def test_a_ringing_step_counts_its_last_excursion():
    time = np.linspace(0.0, 1e-6, 20001)
    value = 0.6 + np.where(time < 500e-9, 16 * LSB * np.cos(time * 2e8), 0.0)
    value[(time > 700e-9) & (time < 701e-9)] = 0.6 + LSB
    assert bench.settling_time(time, value, 0.0, 1e-6, 0.6) == pytest.approx(701e-9, abs=1e-10)


def wakeup_trace(path, wake_tau=0.3e-6, step_tau=30e-9):
    time = np.arange(0.0, bench.T_END + 1e-9, 1e-9)
    awake, rest = 0.6 + 16.5 * LSB, 0.6 + 0.5 * LSB
    value = np.where(time < 0.1e-6, 0.0, awake * (1 - np.exp(-(time - 0.1e-6) / wake_tau)))
    off = time >= bench.T_OFF
    value[off] = rest + (awake - rest) * np.exp(-(time[off] - bench.T_OFF) / step_tau)
    on = time >= bench.T_ON
    value[on] = awake + (rest - awake) * np.exp(-(time[on] - bench.T_ON) / step_tau)
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, value)))


def test_wakeup_figures_of_known_exponentials(tmp_path):
    wakeup_trace(tmp_path / "wakeup.txt")
    figures = bench.wakeup_figures(tmp_path / "wakeup.txt", 0.1e-6)
    assert figures["wakeup_tau_s"] == pytest.approx(0.3e-6, rel=0.01)
    assert figures["settling_tau_s"] == pytest.approx(30e-9, rel=0.05)


def test_a_step_that_never_settles_fails(tmp_path):
    wakeup_trace(tmp_path / "wakeup.txt", step_tau=400e-9)
    with pytest.raises(BenchError, match="does not settle"):
        bench.wakeup_figures(tmp_path / "wakeup.txt", 0.1e-6)


def test_a_short_trace_fails(tmp_path):
    (tmp_path / "wakeup.txt").write_text("0 0\n1e-6 0.6\n")
    with pytest.raises(BenchError, match="ends at"):
        bench.wakeup_figures(tmp_path / "wakeup.txt", 0.1e-6)


@pytest.mark.parametrize("text", ["", "noise_uv = \n", "noise_uv = nan\n", "noise_uv = 1e3x\n"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        bench.printed(text, "noise_uv", "decision")


def test_the_last_printed_value_counts():
    assert bench.printed("noise_uv = 1\nnoise_uv = 2.5\n", "noise_uv", "decision") == 2.5
