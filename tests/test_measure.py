import math

import numpy as np
import pytest

from tick import measure


def square(period, duty, stop, step=1e-5, high=1.2):
    time = np.arange(0.0, stop, step)
    value = np.where((time % period) < duty * period, high, 0.0)
    return time, value


def test_rising_edges_of_a_known_square():
    time, value = square(10e-3, 0.5, 55e-3)
    rises = measure.crossings(time, value, 0.6, "rise")
    assert rises == pytest.approx([10e-3, 20e-3, 30e-3, 40e-3, 50e-3], abs=2e-5)


def test_falling_edges_differ_from_rising():
    time, value = square(10e-3, 0.3, 35e-3)
    falls = measure.crossings(time, value, 0.6, "fall")
    assert falls == pytest.approx([3e-3, 13e-3, 23e-3, 33e-3], abs=2e-5)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise")[0] == pytest.approx(0.25)
    assert measure.crossings(time, value, 0.25, "fall")[0] == pytest.approx(1.75)


def test_mean_period_and_factor_of_two():
    time, value = square(10e-3, 0.5, 105e-3)
    rises = measure.crossings(time, value, 0.6, "rise")
    period = measure.mean_period(rises, 0.0, 1.0)
    assert period == pytest.approx(10e-3, rel=1e-3)
    assert measure.error_pct(period, 10e-3) == pytest.approx(0.0, abs=0.1)
    assert measure.error_pct(2 * period, 10e-3) == pytest.approx(100.0, abs=0.1)


def test_mean_period_uses_only_the_window():
    edges = [0.0, 1.0, 2.0, 4.0, 6.0]
    assert measure.mean_period(edges, 1.5, 6.5) == pytest.approx(2.0)


def test_mean_period_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.mean_period([1.0, 5.0], 2.0, 6.0)


def test_settled_period_reads_the_last_whole_period():
    # a start-up period of 7 ms, then 9 ms periods: the last one is the answer, not twice it
    edges = [0.001, 0.004, 0.011, 0.020, 0.029, 0.038]
    assert measure.settled_period(edges, 0.002, 0.05) == pytest.approx(9e-3)


def test_settled_period_is_none_while_settling():
    # 9.0 then 9.1 ms differ by 1.1 %; the same pair agrees within a looser tolerance
    edges = [0.0, 0.009, 0.0181]
    assert measure.settled_period(edges, -1.0, 0.05) is None
    assert measure.settled_period(edges, -1.0, 2.0) == pytest.approx(9.1e-3)
    # either order of a short and a long period is unsettled
    assert measure.settled_period([0.0, 0.0091, 0.0181], -1.0, 0.05) is None


def test_settled_period_uses_only_edges_after_release():
    edges = [0.0, 0.001, 0.010, 0.019]
    assert measure.settled_period(edges, 0.0005, 0.05) == pytest.approx(9e-3)
    with pytest.raises(measure.MeasureError):
        measure.settled_period(edges, 0.005, 0.05)


def test_settled_period_refuses_edges_out_of_order():
    with pytest.raises(measure.MeasureError):
        measure.settled_period([0.0, 0.02, 0.01], -1.0, 0.05)


def test_first_and_last_period_in_the_window():
    # a 7 ms period before the window, then 9 and 11 ms: the window's own first and last, in order
    edges = [0.0, 0.007, 0.016, 0.027]
    assert measure.first_and_last_period(edges, 0.005, 0.03) == (pytest.approx(9e-3), pytest.approx(11e-3))
    assert measure.first_and_last_period(edges, -1.0, 0.02) == (pytest.approx(7e-3), pytest.approx(9e-3))


def test_first_and_last_period_needs_three_edges_in_order():
    with pytest.raises(measure.MeasureError):
        measure.first_and_last_period([0.0, 0.007, 0.016, 0.027], 0.01, 0.03)
    with pytest.raises(measure.MeasureError):
        measure.first_and_last_period([0.0, 0.02, 0.01], -1.0, 1.0)


def test_change_across_an_opening():
    # 0.5 V falling by 0.4 mV at 43 ms, then rising by 1 mV/s
    time = np.array([0.0, 0.043, 0.0430001, 0.3])
    value = np.array([0.5, 0.5, 0.4996, 0.4996 + 0.2569999e-3])
    step = measure.change_between(time, value, 0.043 - 20e-6, 0.044)
    assert step == pytest.approx(-0.399e-3, abs=2e-6)
    assert measure.change_between(time, -value, 0.043 - 20e-6, 0.044) == pytest.approx(-step)
    assert measure.change_between(time, value, 0.044, 0.3) == pytest.approx(0.256e-3, abs=2e-6)


def test_change_between_refuses_bad_windows():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 1.0])
    for start, stop in ((-0.1, 0.5), (0.5, 1.1), (0.5, 0.5), (0.6, 0.4)):
        with pytest.raises(measure.MeasureError):
            measure.change_between(time, value, start, stop)
    with pytest.raises(measure.MeasureError):
        measure.change_between(time, value[:1], 0.2, 0.5)


def test_error_sign():
    assert measure.error_pct(10.2e-3, 10e-3) == pytest.approx(2.0)
    assert measure.error_pct(9.8e-3, 10e-3) == pytest.approx(-2.0)
    for bad in (0.0, -1e-3, math.nan, math.inf):
        with pytest.raises(measure.MeasureError):
            measure.error_pct(bad, 10e-3)


def test_window_average_of_a_step():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    value = np.array([2.0, 2.0, 5.0, 5.0])
    assert measure.window_average(time, value, 0.0, 3.0) == pytest.approx(4.0)
    assert measure.window_average(time, value, 0.5, 0.9) == pytest.approx(2.0)
    assert measure.window_average(time, value, 0.0, 2.0) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, value, 0.0, 4.0)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, value, 2.0, 2.0)


def test_sequenced_refreshes_skip_the_reset_tracking():
    time = np.linspace(0.0, 10.0, 10001)
    # sample rises with the supply at power-up, tracks through reset and falls at 1.0
    on = (time > 0.001) & (time < 1.0)
    on |= ((time > 4.0) & (time < 4.5)) | ((time > 8.0) & (time < 8.5))
    sample = np.where(on, 1.2, 0.0)
    refreshes = measure.sequenced_refreshes(time, sample, 1.2, release=0.5)
    assert len(refreshes) == 2
    assert refreshes[0] == pytest.approx((4.0, 4.5), abs=2e-3)
    assert refreshes[1] == pytest.approx((8.0, 8.5), abs=2e-3)


def test_largest_deviation_in_both_orders():
    assert measure.largest_deviation_pct({0: 10.3, 70: 9.6}, 10.0) == (pytest.approx(4.0), 70)
    assert measure.largest_deviation_pct({0: 9.6, 70: 10.3}, 10.0) == (pytest.approx(4.0), 0)
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation_pct({}, 10.0)


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "w.txt", " time v(tick) i(vm)\n 0 0 1e-9\n 1e-3 1.2 2e-9\n")
    data = measure.read_wrdata(path, ["v(tick)", "i(vm)"])
    assert data["v(tick)"] == pytest.approx([0.0, 1.2])
    assert data["i(vm)"] == pytest.approx([1e-9, 2e-9])


@pytest.mark.parametrize("text", [
    "",
    " time v(tick)\n",
    " time v(tick)\n 0 0\n 1e-3 garbage\n",
    " time v(tick)\n 0 0\n 1e-3\n",
    " time v(tick)\n 0 0\n 1e-3 nan\n",
    " time v(tick)\n 1e-3 0\n 0 1\n",
    " v(tick) time\n 0 0\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path / "w.txt", text), ["v(tick)"])


def test_read_wrdata_missing_column_or_file(tmp_path):
    path = write(tmp_path / "w.txt", " time v(tick)\n 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(sample)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(tick)"])
