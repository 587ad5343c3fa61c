from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError, at, column, crossings, mean_over, read, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_columns():
    wave = read(CASES / "wave_good.txt")
    assert sorted(wave) == ["time", "v(a)", "v(b)"]
    assert list(wave["v(a)"]) == [0, 1, 0, 1]


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_backwards.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        column(read(CASES / "wave_good.txt"), "v(c)")


def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.6 + 0.5 * np.cos(2 * np.pi * 1e6 * time)
    rising = crossings(time, value, 0.6, "rise")
    falling = crossings(time, value, 0.6, "fall")
    assert rising == pytest.approx([0.75e-6, 1.75e-6], abs=1e-10)
    assert falling == pytest.approx([0.25e-6, 1.25e-6], abs=1e-10)


def test_crossing_is_interpolated():
    assert crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.25, "rise") == pytest.approx([0.25])
    assert crossings(np.array([0.0, 1.0]), np.array([1.0, 0.0]), 0.25, "fall") == pytest.approx([0.75])


def test_edge_must_be_named():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


def test_value_outside_the_run_fails():
    with pytest.raises(MeasureError):
        at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 1.5)


def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1, 11)
    assert mean_over(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        mean_over(time, time, 0.5, 1.5)


def test_reads_a_print_table():
    table = read_table(CASES / "print_table.txt")
    assert list(table["found"]) == pytest.approx([0, 0.01, 0.02, 0.03, 0.04, 0.05])
    assert list(table["ideal"]) == pytest.approx([0, 0.02, 0.04, 0.06, 0.08, 0.10])


@pytest.mark.parametrize("name", ["print_table_garbled.txt", "print_table_gap.txt", "wave_good.txt", "no_such_file.txt"])
def test_bad_print_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_row_count_is_checked():
    assert list(read(CASES / "wave_one_row.txt", rows=1)["v(a)"]) == [1.0]
    with pytest.raises(MeasureError):
        read(CASES / "wave_one_row.txt")
