import numpy as np
import pytest

from quotabias.spiceio import MeasureError, WrdataError, read_wrdata

# Written by ngspice 45 for "wrdata ac.txt v(p1) v(p2)" after an ac analysis.
AC_TEXT = (
    " frequency       v(p1)           v(p1)           v(p2)           v(p2)          \n"
    " 1.00000000e+09  6.00000000e-01  0.00000000e+00  4.00000000e-01  0.00000000e+00 \n"
)

NOISE_TEXT = (
    " frequency       inoise_spectrum onoise_spectrum\n"
    " 2.10000000e+09  1.94104398e-09  4.85260996e-10 \n"
    " 2.20000000e+09  1.95104398e-09  4.95260996e-10 \n"
)

TWO_ROWS = (
    " frequency       v(p1)           v(p1)           v(p2)           v(p2)          \n"
    " 1.00000000e+09  6.00000000e-01 -1.00000000e-01  4.00000000e-01  2.00000000e-01 \n"
    " 2.00000000e+09  5.00000000e-01 -3.00000000e-01  3.00000000e-01  7.00000000e-01 \n"
)


def write(tmp_path, text, name="data.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_reads_ngspice_ac_file(tmp_path):
    f, vec = read_wrdata(write(tmp_path, AC_TEXT), ["v(p1)", "v(p2)"], scale_name="frequency")
    assert f.tolist() == [1e9]
    assert np.iscomplexobj(vec["v(p1)"]) and np.iscomplexobj(vec["v(p2)"])
    assert vec["v(p1)"][0] == 0.6 + 0j
    assert vec["v(p2)"][0] == 0.4 + 0j


def test_reads_real_noise_vectors(tmp_path):
    f, vec = read_wrdata(write(tmp_path, NOISE_TEXT), ["onoise_spectrum", "inoise_spectrum"])
    assert f.tolist() == [2.1e9, 2.2e9]
    assert not np.iscomplexobj(vec["inoise_spectrum"])
    assert vec["inoise_spectrum"].tolist() == [1.94104398e-09, 1.95104398e-09]
    assert vec["onoise_spectrum"].tolist() == [4.85260996e-10, 4.95260996e-10]


def test_vectors_found_by_name_not_column(tmp_path):
    swapped = (
        " frequency       v(p2)           v(p2)           v(p1)           v(p1)          \n"
        " 1.00000000e+09  4.00000000e-01  2.00000000e-01  6.00000000e-01 -1.00000000e-01 \n"
        " 2.00000000e+09  3.00000000e-01  7.00000000e-01  5.00000000e-01 -3.00000000e-01 \n"
    )
    _, a = read_wrdata(write(tmp_path, TWO_ROWS, "a.txt"), ["v(p1)", "v(p2)"])
    _, b = read_wrdata(write(tmp_path, swapped, "b.txt"), ["v(p2)", "v(p1)"])
    for name in ("v(p1)", "v(p2)"):
        assert np.array_equal(a[name], b[name])
    assert a["v(p1)"].tolist() == [0.6 - 0.1j, 0.5 - 0.3j]
    assert a["v(p2)"].tolist() == [0.4 + 0.2j, 0.3 + 0.7j]


def test_names_are_case_insensitive(tmp_path):
    _, vec = read_wrdata(write(tmp_path, TWO_ROWS), ["V(P1)"])
    assert vec["V(P1)"][1] == 0.5 - 0.3j


def test_wrdata_error_is_a_measure_error():
    assert issubclass(WrdataError, MeasureError)


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(p1)"])


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WrdataError, match="empty"):
        read_wrdata(write(tmp_path, text), ["v(p1)"])


def test_header_without_rows(tmp_path):
    with pytest.raises(WrdataError, match="no data rows"):
        read_wrdata(write(tmp_path, AC_TEXT.splitlines()[0] + "\n"), ["v(p1)"])


def test_missing_vector(tmp_path):
    with pytest.raises(WrdataError, match=r"no vector named 'v\(p3\)'"):
        read_wrdata(write(tmp_path, TWO_ROWS), ["v(p1)", "v(p3)"])


def test_header_names_other_vectors(tmp_path):
    renamed = TWO_ROWS.replace("v(p2)", "v(out)")
    with pytest.raises(WrdataError, match=r"v\(p2\)"):
        read_wrdata(write(tmp_path, renamed), ["v(p1)", "v(p2)"])


def test_scale_name_checked(tmp_path):
    with pytest.raises(WrdataError, match="scale is 'frequency'"):
        read_wrdata(write(tmp_path, TWO_ROWS), ["v(p1)"], scale_name="time")


@pytest.mark.parametrize("bad", ["6.0O000000e-01", "nonsense", "6.00000000e-01e", "--1", "6_0", "0x1p3", "1.2.3"])
def test_garbled_number(tmp_path, bad):
    text = TWO_ROWS.replace("6.00000000e-01", bad)
    with pytest.raises(WrdataError, match="not a number"):
        read_wrdata(write(tmp_path, text), ["v(p1)"])


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf", "NaN", "-nan", "1e999"])
def test_not_finite(tmp_path, bad):
    text = TWO_ROWS.replace(" 3.00000000e-01 ", " " + bad + " ", 1)
    with pytest.raises(WrdataError, match="not finite"):
        read_wrdata(write(tmp_path, text), ["v(p1)"])


def test_short_row(tmp_path):
    lines = TWO_ROWS.splitlines()
    lines[2] = lines[2].rsplit(maxsplit=1)[0]
    with pytest.raises(WrdataError, match="has 4 fields, the header has 5"):
        read_wrdata(write(tmp_path, "\n".join(lines) + "\n"), ["v(p1)"])


def test_long_row(tmp_path):
    lines = TWO_ROWS.splitlines()
    lines[1] += " 1.0"
    with pytest.raises(WrdataError, match="has 6 fields"):
        read_wrdata(write(tmp_path, "\n".join(lines) + "\n"), ["v(p1)"])


@pytest.mark.parametrize("second", ["1.00000000e+09", "0.50000000e+09"])
def test_scale_not_increasing(tmp_path, second):
    text = TWO_ROWS.replace(" 2.00000000e+09", " " + second)
    with pytest.raises(WrdataError, match="not strictly increasing"):
        read_wrdata(write(tmp_path, text), ["v(p1)"])


def test_header_of_numbers(tmp_path):
    text = "\n".join(TWO_ROWS.splitlines()[1:]) + "\n"
    with pytest.raises(WrdataError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, text), ["v(p1)"])


def test_scale_repeated_without_singlescale(tmp_path):
    # Without wr_singlescale ngspice writes the scale before every vector.
    text = (
        " time            v(gen1)         time            v(p2)          \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-14  0.00000000e+00  1.00000000e-14  0.00000000e+00 \n"
    )
    with pytest.raises(WrdataError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, text), ["v(gen1)"])


def test_name_in_columns_apart(tmp_path):
    text = (
        " frequency       v(p1)           v(p2)           v(p1)          \n"
        " 1.00000000e+09  1.0             2.0             3.0            \n"
    )
    with pytest.raises(WrdataError, match="two adjacent columns"):
        read_wrdata(write(tmp_path, text), ["v(p1)"])
