import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import bandwidth_3db, fit_second_order, peaking_db, read_ngspice_table, worst_corner

CASES = Path(__file__).parent / "cases"
F0 = 1.2e9
ZG0 = -950.0

WRDATA = (
    " 1.0000000000e+06  9.5000000000e+02  1.0000000000e+06 -1.2000000000e+00 \n"
    " 1.0000000000e+07  9.4990000000e+02  1.0000000000e+07 -1.2100000000e+01 \n"
    " 1.0000000000e+08  9.4500000000e+02  1.0000000000e+08 -1.1500000000e+02 \n"
)

PRINT = (
    "                                   tia ac\n"
    "                                   AC Analysis  Mon Dec 21 17:18:17  2026\n"
    "-" * 80 + "\n"
    "Index   frequency       vdb(out)        \n"
    + "-" * 80 + "\n"
    "0\t1.000000e+06\t5.955000e+01\t\n"
    "1\t1.000000e+07\t5.954000e+01\t\n"
    "2\t1.000000e+08\t5.951000e+01\t\n"
)


def second_order(f, q, f0=F0, zg0=ZG0):
    s = 1j * np.asarray(f) / f0
    return zg0 / (1 + s / q + s ** 2)


def analytic_bandwidth(q, f0=F0):
    x = 1 - 1 / (2 * q ** 2)
    return f0 * math.sqrt(x + math.sqrt(x ** 2 + 1))


def write_case(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


# SECOND-ORDER RESPONSE
@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2), 1.0, 2.0])
def test_fit_recovers_q_and_f0(q):
    f = np.logspace(6, 10.5, 400)
    for h in (second_order(f, q), np.abs(second_order(f, q))):
        fit = fit_second_order(f, h)
        assert fit["q"] == pytest.approx(q, rel=0.01)
        assert fit["f0"] == pytest.approx(F0, rel=0.01)
        assert abs(fit["zg0"]) == pytest.approx(abs(ZG0), rel=0.01)
    assert fit_second_order(f, second_order(f, q))["zg0"] < 0


@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2), 1.0, 2.0])
def test_bandwidth_of_known_response(q):
    f = np.logspace(6, 10.5, 2000)
    assert bandwidth_3db(f, second_order(f, q)) == pytest.approx(analytic_bandwidth(q), rel=0.005)


def test_butterworth_bandwidth_is_f0():
    f = np.logspace(6, 10.5, 2000)
    assert bandwidth_3db(f, second_order(f, 1 / math.sqrt(2))) == pytest.approx(F0, rel=0.005)


@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2), 1.0, 2.0])
def test_peaking_of_known_response(q):
    f = np.logspace(6, 10.5, 4000)
    expected = 0.0 if q <= 1 / math.sqrt(2) else 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))
    assert peaking_db(f, second_order(f, q)) == pytest.approx(expected, abs=0.02)


def test_bandwidth_never_crossed_raises():
    f = np.logspace(6, 8, 50)
    with pytest.raises(ValueError, match="never falls"):
        bandwidth_3db(f, second_order(f, 0.707))


def test_peaking_needs_reference():
    f = np.logspace(8, 10, 50)
    with pytest.raises(ValueError):
        peaking_db(f, second_order(f, 0.707))


# WORST CORNER
def test_worst_corner_min_both_orders():
    figures = [("tt", 1.31), ("ss_cold", 0.96), ("ff_hot", 1.52)]
    assert worst_corner(dict(figures), "min") == ("ss_cold", 0.96)
    assert worst_corner(dict(reversed(figures)), "min") == ("ss_cold", 0.96)


def test_worst_corner_max_both_orders():
    figures = [("tt", 261.0), ("ss_cold", 307.0), ("ss_hot", 303.0)]
    assert worst_corner(dict(figures), "max") == ("ss_cold", 307.0)
    assert worst_corner(dict(reversed(figures)), "max") == ("ss_cold", 307.0)


def test_worst_corner_rejects_bad_input():
    with pytest.raises(ValueError):
        worst_corner({}, "min")
    with pytest.raises(ValueError):
        worst_corner({"tt": 1.0}, "typ")
    with pytest.raises(ValueError):
        worst_corner({"tt": math.nan, "ss_cold": 1.0}, "min")


# NGSPICE OUTPUT
def test_wrdata_reads():
    table = read_ngspice_table(write_case("wrdata_good.txt", WRDATA), columns=4)
    assert table.shape == (3, 4)
    assert table[1, 1] == pytest.approx(949.9)


def test_wrdata_cut_mid_row_raises():
    text = WRDATA[: WRDATA.index("-1.1500000000e+02") - 2]
    path = write_case("wrdata_cut_mid_row.txt", text)
    with pytest.raises(ValueError):
        read_ngspice_table(path)


def test_wrdata_short_row_raises():
    text = WRDATA.replace("  1.0000000000e+08 -1.1500000000e+02 \n", "\n")
    path = write_case("wrdata_short_row.txt", text)
    with pytest.raises(ValueError, match="columns"):
        read_ngspice_table(path)


def test_wrdata_fewer_columns_than_expected_raises():
    path = write_case("wrdata_good.txt", WRDATA)
    with pytest.raises(ValueError, match="expected 6"):
        read_ngspice_table(path, columns=6)


def test_wrdata_non_number_raises():
    path = write_case("wrdata_garbled.txt", WRDATA.replace("9.4500000000e+02", "9.45000#0000e+02"))
    with pytest.raises(ValueError, match="not a number"):
        read_ngspice_table(path)


def test_empty_file_raises():
    with pytest.raises(ValueError, match="empty"):
        read_ngspice_table(write_case("empty.txt", ""))


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_ngspice_table(CASES / "no_such_output.txt")


def test_print_output_reads():
    table = read_ngspice_table(write_case("print_good.txt", PRINT), columns=2)
    assert table.shape == (3, 2)
    assert table[2, 1] == pytest.approx(59.51)


def test_print_output_row_cut_short_raises():
    path = write_case("print_cut.txt", PRINT.replace("2\t1.000000e+08\t5.951000e+01\t\n", "2\t1.000000e+08\t\n"))
    with pytest.raises(ValueError):
        read_ngspice_table(path)


def test_print_header_without_rows_raises():
    path = write_case("print_no_rows.txt", PRINT.split("0\t")[0])
    with pytest.raises(ValueError, match="no data"):
        read_ngspice_table(path)
