import json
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


# the range: SIGNOFF_SPAN, passed to every deck and to the model

@pytest.mark.parametrize("environment, span", [({}, 0.6), ({"SIGNOFF_SPAN": "0.3"}, 0.3),
                                               ({"SIGNOFF_SPAN": "0.6"}, 0.6)])
def test_span_from_the_environment(environment, span):
    assert bench.span_from(environment) == span


@pytest.mark.parametrize("text", ["", "0.3V", "nan", "inf", "-0.3", "0"])
def test_a_garbled_span_fails(text):
    with pytest.raises(BenchError, match="SIGNOFF_SPAN"):
        bench.span_from({"SIGNOFF_SPAN": text})


def test_the_settling_band_is_a_quarter_of_the_spans_lsb():
    tau = 40e-9
    time = np.linspace(0.0, 1e-6, 20001)
    value = 0.6 + 16 * LSB * np.exp(-time / tau)
    settle = bench.settling_time(time, value, 0.0, 1e-6, 0.6, span=0.3)
    # the same swing settles to a band half as wide
    assert settle == pytest.approx(tau * math.log(32 / 0.25), rel=1e-3)
    assert bench.equivalent_tau(settle, 16 * LSB, span=0.3) == pytest.approx(tau, rel=1e-3)


def fake_decks(calls, deaf=()):
    """Decks of an ideal channel: each simulates at the IREF its overrides give it, except the
    decks named in deaf, which ignore the span and run the main range's 10 uA."""
    def run_deck(folder, name, path, overrides):
        calls[name] = dict(overrides)
        span = 0.6 if name in deaf else overrides["span"]
        iref = 10e-6 if name in deaf else overrides.get("iref", 10e-6 * span / 0.6)
        unit = 0.5e-6 * iref / 10e-6
        if name == "dac_bits":
            write_bits(folder / "bits.txt", unit=unit)
            return ""
        if name == "tia_gain":
            return "tia_offset_mv = 0\ntia_resistance_ohm = 9375\n"
        if name == "dac_wakeup":
            wakeup_trace(folder / "wakeup.txt")
            return "t_release_s = 1e-07\n"
        if name == "decision":
            return ("hold_coupling = 0\noffset_low_mv = 0\noffset_mid_mv = 0\n"
                    "offset_high_mv = 0\nnoise_uv = 0\nmeasure_misses = 0\n")
        if name == "hold_noise":
            return "hold_noise_uv = 0\n"
        if name == "dac_static":
            levels = 0.6 + (np.arange(64) - 31.5) * 9375.0 * 2 * unit
            (folder / "levels.txt").write_text(
                "".join(f"{index} {level:.9f}\n" for index, level in enumerate(levels)))
            return ""
        raise AssertionError(f"unexpected deck {name}")
    return run_deck


def run_bench(monkeypatch, tmp_path, span_text, deaf=()):
    calls = {}
    monkeypatch.setattr(bench, "run_deck", fake_decks(calls, deaf))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VMID", "0.6")
    if span_text is None:
        monkeypatch.delenv("SIGNOFF_SPAN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SPAN", span_text)
    return bench.main([]), calls


DECKS = {"dac_bits", "tia_gain", "dac_wakeup", "decision", "hold_noise", "dac_static"}


@pytest.mark.parametrize("span_text, span", [(None, 0.6), ("0.3", 0.3)])
def test_every_deck_and_the_model_get_the_span(monkeypatch, tmp_path, capsys, span_text, span):
    status, calls = run_bench(monkeypatch, tmp_path, span_text)
    out = capsys.readouterr().out
    assert status == 0
    assert set(calls) == DECKS
    assert all(overrides["span"] == span for overrides in calls.values())
    assert calls["dac_static"]["iref"] == pytest.approx(10e-6 * span / 0.6)
    parameters = json.loads((tmp_path / "model_parameters.json").read_text())
    assert parameters["span_v"] == span
    assert parameters["n_array"]["bit_a"][0] == pytest.approx(0.5e-6 * span / 0.6, rel=1e-6)
    figures = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    assert float(figures["iref_trim"]) == pytest.approx(1.0, rel=1e-5)
    assert int(figures["bad_codes"]) == 0
    assert float(figures["dnl_agreement_lsb"]) < 1e-5
    assert float(figures["sndr_db"]) == pytest.approx(6.02 * 6 + 1.76 - 1.0, abs=0.5)


@pytest.mark.parametrize("deaf, message", [(("dac_bits",), "model's static levels"),
                                           (("dac_static",), "dac_static's levels")])
def test_a_deck_left_in_the_main_range_shows(monkeypatch, tmp_path, capsys, deaf, message):
    status, _ = run_bench(monkeypatch, tmp_path, "0.3", deaf)
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert message in captured.err and "0.3 V span" in captured.err


def test_a_garbled_span_runs_no_deck(monkeypatch, tmp_path, capsys):
    status, calls = run_bench(monkeypatch, tmp_path, "0.3 V")
    assert status == 1
    assert calls == {}
    assert "SIGNOFF_SPAN" in capsys.readouterr().err
