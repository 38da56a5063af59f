import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import decision_offset  # noqa: E402
from converter import SECOND_SPAN, lsb_of  # noqa: E402

# an ideal converter of the second range: every sub-unit exact, IREF 5 uA, 9.375 kohm
PARAMETERS = {"span_v": SECOND_SPAN, "vmid_v": 0.6, "tia_resistance_ohm": 9375.0,
              "n_array": {"subunit_a": 0.25e-6}, "p_array": {"subunit_a": 0.25e-6}}
# two ramp steps of 1/256 LSB, and the trim's own residue
TOLERANCE = 0.02


def linearity(offsets_mv):
    return decision_offset.linearity(decision_offset.sample_model(PARAMETERS, offsets_mv))


def test_a_uniform_offset_is_trimmed_away():
    result = linearity([4.0, 4.0, 4.0])
    assert result["dnl"] < TOLERANCE
    assert result["inl"] < TOLERANCE
    assert result["vmid_v"] == pytest.approx(0.6 - 4.0e-3, abs=0.01 * lsb_of(SECOND_SPAN))


def test_an_offset_that_changes_linearly_is_trimmed_away():
    result = linearity([-3.0, 0.0, 3.0])
    assert result["dnl"] < TOLERANCE
    assert result["inl"] < TOLERANCE


def test_a_bow_stays_as_inl():
    # the mid-rail transitions move by the bow against the line through the ends
    bow_mv = 2.0
    result = linearity([0.0, bow_mv, 0.0])
    assert result["inl"] == pytest.approx(bow_mv * 1e-3 / lsb_of(SECOND_SPAN), abs=TOLERANCE)
    assert result["dnl"] < 0.05


def test_a_stopped_sample_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".option seed=3\n")
    log = tmp_path / "run.log"
    log.write_text("offset_low_mv = 1\nError: no such vector as v(x)\n")
    with pytest.raises(decision_offset.OffsetError, match="no such vector"):
        decision_offset.read_sample(log)


def test_a_missing_figure_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".option seed=3\n")
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = 0.5\n" for name in decision_offset.FIGURES
                           if name != "buffer_dac_mid_mv"))
    with pytest.raises(decision_offset.OffsetError, match="buffer_dac_mid_mv printed 0 times"):
        decision_offset.read_sample(log)


def test_a_search_miss_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".option seed=3\n")
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {1 if name == 'search_misses' else 0.5}\n"
                           for name in decision_offset.FIGURES))
    with pytest.raises(decision_offset.OffsetError, match="search misses"):
        decision_offset.read_sample(log)
