from pathlib import Path

import numpy as np
import pytest

from model import datasheet
from model.datasheet import (DatasheetError, SpecData, centred_phase, eye_corner, fold_eye, load_config, parse_where,
                             read_columns, read_figure, read_transient, results_table, row_cells, source_of)

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_bcs_cold"]
BIT = 800e-12
LEAD = 2e-9
EDGE = 50e-12


def table_rows(text):
    """Rows of the list-table in a results page, as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


def square_wave(bits, amplitude, step=1e-12):
    """Levels of +-amplitude, each bit starting at LEAD + k BIT with a linear edge of EDGE."""
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    time = np.arange(0, LEAD + (len(bits) + 1) * BIT, step)
    index = np.clip(np.floor((time - LEAD) / BIT).astype(int), -1, len(bits) - 1)
    now = np.where(index >= 0, levels[np.maximum(index, 0)], 0.0)
    before = np.where(index >= 1, levels[np.maximum(index - 1, 0)], 0.0)
    into = np.clip((time - LEAD - index * BIT) / EDGE, 0, 1)
    return time, before + (now - before) * into


# WORST CORNER
@pytest.mark.parametrize("folder", ["spec", "spec_reversed"])
def test_lowest_eye_is_picked_in_either_order(folder):
    config = {"spec": [{"name": "eye", "figure": "model.eye_pct", "min": 60}]}
    assert eye_corner(SpecData([CASES / folder]), config) == ("ss_bcs_cold", 71.1)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_sample_offset_is_the_worst(order):
    spec = {"name": "mc_offset", "figure": "dc.offset_mv", "max": 6, "samples": 40, "corners": ["ss_cold"]}
    values = [("ss_cold sample 1", 2.0), ("ss_cold sample 2", 5.5), ("ss_cold sample 3", 3.0)][::order]
    cells = row_cells(spec, CORNERS, values)
    assert cells == ["n/a", "5.5 (worst of 3)", "n/a", "n/a", "n/a", "n/a"]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_headroom_over_the_at_runs(order):
    spec = {"name": "sink_headroom", "figure": "dc.sink_headroom_v", "min": 0.1, "at": {"iin": ["0", "50u"]}}
    values = [("tt iin=0", 0.4), ("tt iin=50u", 0.31)][::order]
    assert row_cells(spec, CORNERS, values)[0] == "0.31"


@pytest.mark.parametrize("order", [1, -1])
def test_figure_printed_twice_gives_its_worst(order):
    spec = {"name": "loop_pm", "figure": "loop.pm_deg", "min": 60}
    assert row_cells(spec, CORNERS, [("tt", 83.6), ("tt", 61.0)][::order])[0] == "61"


def test_value_outside_its_limit_is_marked():
    spec = {"name": "psr", "figure": "psr.psr_db", "max": -20}
    cells = row_cells(spec, CORNERS, [("tt", -37.9), ("ss_cold", -15.5)])
    assert cells[:2] == ["-37.9", "-15.5 missed"]


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_the_value_nearest_a_limit(order):
    spec = {"name": "trim_residual", "figure": "trim.residual_pct", "min": -3, "max": 3}
    assert row_cells(spec, CORNERS, [("tt", 1.3), ("tt", -2.5)][::order])[0] == "-2.5"
    assert row_cells(spec, CORNERS, [("tt", 2.8), ("tt", -2.5)][::order])[0] == "2.8"


def test_two_sided_row_marks_both_sides():
    spec = {"name": "trim_residual", "figure": "trim.residual_pct", "min": -3, "max": 3}
    cells = row_cells(spec, CORNERS, [("tt", 3.4), ("ss_cold", -3.1), ("ss_hot", 0.2)])
    assert cells[:3] == ["3.4 missed", "-3.1 missed", "0.2"]
    assert datasheet.limit_text(spec) == "from -3 to 3"


def test_places_of_values():
    assert parse_where("ss_cold") == ("ss_cold", None, None)
    assert parse_where("tt iin=50u") == ("tt", None, None)
    assert parse_where("ss_cold sample 12") == ("ss_cold", 12, None)
    assert parse_where("ss_cold, sigma/mean of 40 samples") == ("ss_cold", None, ("sigma/mean", 40))
    with pytest.raises(DatasheetError, match="cannot read"):
        parse_where("ss_cold sample twelve")


# EYE FOLDING
def test_folded_square_wave_sits_on_its_levels():
    bits = [1, 0] * 10
    time, value = square_wave(bits, 0.01)
    folded = list(range(1, len(bits) - 1))
    offset, traces = fold_eye(time, value, LEAD, BIT, BIT / 2, folded)
    assert offset[0] == pytest.approx(-BIT)
    assert offset[-1] == pytest.approx(BIT)
    assert traces.shape == (len(folded), 129)

    # the sampled bit holds from its edge to the next bit's, and its neighbours lie beyond
    expected = np.where(np.array(bits)[folded] > 0, 0.01, -0.01)
    inside = (offset > -BIT / 2 + EDGE + 1e-12) & (offset < BIT / 2)
    outside = (offset > BIT / 2 + EDGE + 1e-12) | (offset < -BIT / 2)
    assert np.allclose(traces[:, inside], expected[:, None], atol=1e-9)
    assert np.allclose(traces[:, outside], -expected[:, None], atol=1e-9)


def test_fold_needs_the_whole_window():
    bits = [1, 0] * 10
    time, value = square_wave(bits, 0.01)
    with pytest.raises(DatasheetError, match="does not cover"):
        fold_eye(time, value, LEAD, BIT, BIT / 2, range(-3, 5))
    with pytest.raises(DatasheetError, match="does not cover"):
        fold_eye(time, value, LEAD, BIT, BIT / 2, range(1, len(bits) + 1))


@pytest.mark.parametrize("delay", [0.0, 0.3 * BIT])
def test_flat_eye_is_sampled_in_its_middle(delay):
    # Each level holds from the end of its edge to the next bit's edge, so the half-height
    # points lie three quarters into one edge and a quarter into the next
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0] * 4
    time, value = square_wave(bits, 0.01)
    phase = centred_phase(time + delay, value, bits, BIT, LEAD, 2)
    assert phase == pytest.approx((BIT + EDGE) / 2 + delay, abs=BIT / 64)


def test_closed_eye_has_no_centre():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0] * 4
    time, value = square_wave(bits, 0.01)
    with pytest.raises(DatasheetError, match="closed"):
        centred_phase(time, value - 0.02, bits, BIT, LEAD, 2)


# MISSING OR GARBLED INPUT
def test_missing_values_fails():
    with pytest.raises(DatasheetError, match="values.csv not found"):
        SpecData([CASES / "no_values"])


def test_missing_spec_folder_fails():
    with pytest.raises(DatasheetError, match="spec folder not found"):
        SpecData([CASES / "absent"])


def test_missing_run_folder_fails():
    data = SpecData([CASES / "spec"])
    assert data.file("model", "tt", "model_response.txt").is_file()
    with pytest.raises(DatasheetError, match="no run folder model/ss_cold"):
        data.file("model", "ss_cold", "model_response.txt")
    with pytest.raises(DatasheetError, match="not found"):
        data.file("model", "tt", "model_noise.txt")


def test_gap_in_the_samples_fails():
    data = SpecData([CASES / "spec"])
    with pytest.raises(DatasheetError, match=r"missing \[2\]"):
        data.samples("ac", "ss_cold", 3)


@pytest.mark.parametrize("folder, message", [("garbled_number", "not a number"), ("semicolons", "header")])
def test_garbled_values_fails(folder, message):
    with pytest.raises(DatasheetError, match=message):
        SpecData([CASES / folder])


def test_incomplete_data_fails_and_writes_nothing(capsys):
    assert datasheet.main([str(CASES / "spec"), "--out", str(CASES)]) == 1
    assert "model/tt/model.json: not found" in capsys.readouterr().err
    assert not list(CASES.glob("datasheet_*"))


def test_good_startup_reads():
    time, (vdd, pm, pd, vref) = read_transient(CASES / "startup_good.txt", 8)
    assert time[-1] == pytest.approx(2e-6)
    assert vdd[1] == pytest.approx(0.54)
    assert pd[2] == pytest.approx(0.86)


@pytest.mark.parametrize("name, message", [
    ("startup_cut.txt", "truncated"),
    ("startup_short_row.txt", "columns"),
    ("startup_garbled.txt", "not a number"),
    ("startup_time_mismatch.txt", "time columns disagree"),
])
def test_bad_startup_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_transient(CASES / name, 8)


def test_good_response_reads():
    table = read_columns(CASES / "spec/model/tt/model_response.txt", datasheet.RESPONSE)
    assert table.shape == (3, 5)
    assert table[1, 2] == pytest.approx(-10.0)


@pytest.mark.parametrize("name, message", [
    ("response_cut.txt", "truncated"),
    ("response_garbled.txt", "not a row of numbers"),
    ("response_no_heading.txt", "heading"),
])
def test_bad_response_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_columns(CASES / name, datasheet.RESPONSE)


def test_log_figure_reads():
    assert read_figure(CASES / "spec/ac/ss_cold_sample_1/run.log", "bw_ghz") == pytest.approx(1.044)


@pytest.mark.parametrize("name, message", [
    ("log_absent.log", "0 times"),
    ("log_twice.log", "2 times"),
    ("log_nan.log", "not finite"),
])
def test_bad_log_figure_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_figure(CASES / name, "bw_ghz")


# RESULTS TABLE
def results():
    config = load_config(datasheet.ROOT / datasheet.CONFIG)
    folder = CASES / "spec"
    text = results_table(config, SpecData([folder]), [str(folder)])
    return text, {row[0].split()[0]: row for row in table_rows(text)}


def test_missing_figure_reads_not_run():
    text, rows = results()
    assert rows["Row"][2:8] == CORNERS
    assert rows["zt"][2:8] == ["65.18", "65.2", "not run", "not run", "not run", "not run"]
    assert rows["noise"][2:8] == ["not run"] * 6
    assert rows["power"][2:8] == ["not run"] + ["n/a"] * 5
    assert rows["mc_flat"][2:8] == ["n/a", "not run", "n/a", "n/a", "n/a", "n/a"]
    assert rows["bw_spread"][3] == "0.0031 (sigma/mean of 40)"
    assert all(cell.strip() for row in rows.values() for cell in row)
    assert text.startswith(".. generated by `make datasheet` from ")


def test_every_row_is_listed_once():
    config = load_config(datasheet.ROOT / datasheet.CONFIG)
    _, rows = results()
    names = [spec["name"] for spec in config["spec"]]
    assert len(names) == len(set(names))
    assert sorted(rows) == sorted(names + ["Row"])


def test_source_label_per_bench():
    assert source_of("model") == "model"
    for bench in ("ac", "noise", "dc", "prbs", "startup", "psr"):
        assert source_of(bench) == "extracted core"
    _, rows = results()
    assert rows["eye"][-1] == "model"
    assert rows["eye_mismatch"][-1] == "model"
    assert rows["zt"][-1] == "extracted core"
    assert rows["mc_offset"][-1] == "extracted core"


def test_row_the_configuration_lacks_fails():
    config = load_config(datasheet.ROOT / datasheet.CONFIG)
    folder = CASES / "retired_row"
    with pytest.raises(DatasheetError, match="retired"):
        results_table(config, SpecData([folder]), [str(folder)])


def test_disagreeing_folders_fail():
    with pytest.raises(DatasheetError, match="zt at tt reads"):
        SpecData([CASES / "spec", CASES / "disagreeing"])


# MODEL PARAMETERS
def model_folder(tmp_path, figures):
    spec = tmp_path / "spec"
    (spec / "model" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    import json
    (spec / "model" / "tt" / "model.json").write_text(json.dumps({"figures": figures}))
    return SpecData([spec])


def test_model_table_lists_every_figure(tmp_path):
    figures = {key: 1.5 for key, _, _ in datasheet.MODEL_FIGURES}
    rows = table_rows(datasheet.model_table(model_folder(tmp_path, figures), ["tt"]))
    assert len(rows) == len(datasheet.MODEL_FIGURES) + 1
    assert rows[1] == ["TIA Av", "1.5"]


def test_model_table_fails_on_a_missing_figure(tmp_path):
    figures = {key: 1.5 for key, _, _ in datasheet.MODEL_FIGURES[1:]}
    with pytest.raises(DatasheetError, match="tia_av"):
        datasheet.model_table(model_folder(tmp_path, figures), ["tt"])


def test_model_table_fails_on_a_missing_corner(tmp_path):
    figures = {key: 1.5 for key, _, _ in datasheet.MODEL_FIGURES}
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.model_table(model_folder(tmp_path, figures), ["tt", "ss_cold"])
