import pytest

from padriver.waveforms import MeasurementError, column, read_values, read_wrdata

CASES = "tests/cases/waveforms"


def test_reads_named_columns():
    waves = read_wrdata(f"{CASES}/good.txt")
    assert list(waves) == ["time", "v(a)", "i(v1)"]
    assert waves["v(a)"][1] == pytest.approx(6.28e-4)
    assert column(waves, "i(v1)")[2] == pytest.approx(-1.2e-6)


def test_complex_vectors_join_their_two_columns():
    waves = read_wrdata(f"{CASES}/complex.txt")
    assert waves["S_2_1"][1] == pytest.approx(0.5 - 0.25j)
    assert waves["S_1_1"][0] == pytest.approx(0.1 + 0.2j)


@pytest.mark.parametrize("name", ["repeated.txt", "missing.txt", "empty.txt", "noheader.txt", "short_row.txt", "garbled.txt", "one_row.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        read_wrdata(f"{CASES}/{name}")


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        column(read_wrdata(f"{CASES}/good.txt"), "v(b)")


def test_reads_operating_point_values():
    values = read_values(f"{CASES}/op.txt")
    assert values == {"v(xdut.vcg1)": pytest.approx(2.7), "i(vsup_vdd)": pytest.approx(-0.0123)}


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "op_garbled.txt"])
def test_bad_value_files_fail(name):
    with pytest.raises(MeasurementError):
        read_values(f"{CASES}/{name}")
