import numpy as np
import pytest

from conftest import CASES, write_wrdata
from hulrx import WrdataError, read_wrdata


def test_transient_layout_from_ngspice(ngspice):
    folder = ngspice("tone.sp")
    table = read_wrdata(folder / "tone.dat", required=["v(out)"])

    assert table.scale_name == "time"
    assert table.names == ["v(out)"]
    assert table["v(out)"].dtype == np.float64
    assert table.scale[0] == 0.0
    assert table.scale[-1] == pytest.approx(200e-9, rel=1e-9)
    assert table["v(out)"][0] == pytest.approx(0.9, abs=1e-9)


def test_ac_layout_from_ngspice(ngspice):
    folder = ngspice("source_load.sp")
    table = read_wrdata(folder / "source_load.dat")

    assert table.scale_name == "frequency"
    assert table.names == ["v(matched)", "v(unloaded)"]
    assert np.iscomplexobj(table["v(matched)"])
    assert len(table) == 9
    assert table.scale[0] == 2.40e9 and table.scale[-1] == 2.48e9
    np.testing.assert_allclose(table["v(matched)"], 0.5, atol=1e-9)
    np.testing.assert_allclose(table["v(unloaded)"], 1.0, atol=1e-9)


def test_hand_written_file_reads_exactly():
    table = read_wrdata(CASES / "wrdata_good.dat", required=["v(plane)", "V(RFOUT)"])

    np.testing.assert_array_equal(table.scale, [2.40e9, 2.44e9, 2.48e9])
    np.testing.assert_array_equal(table["v(plane)"], [0.51 - 0.04j, 0.505 - 0.01j, 0.52 + 0.03j])
    np.testing.assert_array_equal(table["V(RFOUT)"], [3.2 - 1.1j, 3.6 - 0.4j, 3.1 + 0.9j])


def test_real_and_complex_columns_side_by_side(tmp_path):
    path = write_wrdata(tmp_path / "mixed.dat", "frequency", [1.0, 2.0],
                        {"v(a)": np.array([1 + 2j, 3 - 4j]), "mag": [5.0, 6.0]})
    table = read_wrdata(path)

    np.testing.assert_array_equal(table["v(a)"], [1 + 2j, 3 - 4j])
    np.testing.assert_array_equal(table["mag"], [5.0, 6.0])
    assert not np.iscomplexobj(table["mag"])


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.dat", "empty"),
    ("wrdata_header_only.dat", "no data rows"),
    ("wrdata_no_header.dat", "wr_vecnames"),
    ("wrdata_no_singlescale.dat", "wr_singlescale"),
    ("wrdata_nonnumeric.dat", "non-numeric"),
    ("wrdata_short_row.dat", "has 4 fields, expected 5"),
    ("wrdata_long_row.dat", "has 6 fields, expected 5"),
    ("wrdata_blank_line.dat", "blank"),
    ("wrdata_truncated_row.dat", "truncated"),
    ("wrdata_truncated_number.dat", "truncated"),
    ("wrdata_nan.dat", "nan"),
    ("wrdata_inf.dat", "inf"),
    ("wrdata_overflow.dat", "overflows"),
    ("wrdata_scale_backwards.dat", "does not increase"),
    ("wrdata_scale_repeats.dat", "does not increase"),
    ("wrdata_error_text.dat", "fields"),
])
def test_garbled_output_fails(case, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="missing"):
        read_wrdata(tmp_path / "sparam.dat")


def test_missing_vector_fails():
    with pytest.raises(WrdataError, match=r"no vector v\(rfin\)"):
        read_wrdata(CASES / "wrdata_good.dat", required=["v(plane)", "v(rfin)"])

    table = read_wrdata(CASES / "wrdata_good.dat")
    with pytest.raises(WrdataError, match="no vector"):
        table["v(rfin)"]
