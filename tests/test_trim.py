from pathlib import Path

import pytest

from model import trim

CASES = Path(__file__).parent / "cases"
INCLUDE = [6.155, 6.439, 6.722, 7.110, 7.566, 7.720, 8.109]


# THRESHOLDS
def test_thresholds_of_a_good_include():
    assert trim.read_thresholds(CASES / "trim_good.inc") == [6.1, 6.5, 7.2]


def test_thresholds_of_the_project_include():
    assert trim.read_thresholds() == INCLUDE


@pytest.mark.parametrize("name, message", [
    ("trim_garbled.inc", "step 1"),
    ("trim_not_a_number.inc", "is not a number"),
    ("trim_no_param.inc", "no .param trim_code"),
    ("empty.txt", "no .param trim_code"),
])
def test_bad_include_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        trim.read_thresholds(CASES / name)


def test_missing_include_is_refused():
    with pytest.raises(FileNotFoundError):
        trim.read_thresholds(CASES / "trim_absent.inc")


def test_falling_thresholds_are_refused(tmp_path):
    path = tmp_path / "trim.inc"
    path.write_text(".param trim_code = {rsh_rsil < 6.5 ? 0 : rsh_rsil < 6.1 ? 1 : 2}\n")
    with pytest.raises(ValueError, match="do not rise"):
        trim.read_thresholds(path)


def test_wrong_last_code_is_refused(tmp_path):
    path = tmp_path / "trim.inc"
    path.write_text(".param trim_code = {rsh_rsil < 6.1 ? 0 : rsh_rsil < 6.5 ? 1 : 3}\n")
    with pytest.raises(ValueError, match="last code"):
        trim.read_thresholds(path)


# CODE FROM RSH
@pytest.mark.parametrize("index", range(len(INCLUDE)))
def test_code_on_both_sides_of_each_threshold(index):
    threshold = INCLUDE[index]
    assert trim.code_for(threshold - 1e-3, INCLUDE) == index
    assert trim.code_for(threshold, INCLUDE) == index + 1
    assert trim.code_for(threshold + 1e-3, INCLUDE) == index + 1


def test_code_at_the_kit_corners():
    assert trim.code_for(6.02, INCLUDE) == 0
    assert trim.code_for(7.00, INCLUDE) == 3
    assert trim.code_for(7.98, INCLUDE) == 6


def test_boundary_margin():
    assert trim.boundary_margin_pct(7.00, INCLUDE) == pytest.approx(100 * 0.110 / 7.110)
    assert trim.boundary_margin_pct(6.02, INCLUDE) == pytest.approx(100 * 0.135 / 6.155)
    assert trim.boundary_margin_pct(7.98, INCLUDE) == pytest.approx(100 * 0.129 / 8.109)


# NEAREST CODE
def test_nearest_code_in_either_order():
    values = {0: 1170.0, 1: 1113.0, 2: 1060.0, 3: 1015.0, 4: 942.0}
    assert trim.nearest_code(values, 1002.0) == 3
    assert trim.nearest_code(dict(reversed(list(values.items()))), 1002.0) == 3


def test_nearest_code_below_the_target():
    values = {5: 990.0, 6: 1020.0}
    assert trim.nearest_code(values, 1002.0) == 5
    assert trim.nearest_code({6: 1020.0, 5: 990.0}, 1002.0) == 5


def test_nearest_code_of_nothing_is_refused():
    with pytest.raises(ValueError):
        trim.nearest_code({}, 1002.0)


def test_residual_sign():
    assert trim.residual_pct(1015.0, 1000.0) == pytest.approx(1.5)
    assert trim.residual_pct(985.0, 1000.0) == pytest.approx(-1.5)


# BAND TOPS
def test_band_tops_clipped_to_the_kit_range():
    tops = trim.band_tops(INCLUDE, 6.02, 7.98)
    assert tops == {0: 6.155, 1: 6.439, 2: 6.722, 3: 7.110, 4: 7.566, 5: 7.720, 6: 7.98}


def test_band_tops_drop_empty_bands():
    tops = trim.band_tops([6.1, 6.5, 7.2], 6.3, 7.0)
    assert tops == {1: 6.5, 2: 7.0}


def test_band_tops_of_a_range_inside_one_band():
    assert trim.band_tops([6.1, 6.5], 6.2, 6.4) == {1: 6.4}
