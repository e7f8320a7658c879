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


def ring(periods, start=0.0):
    """Clock rises with the given ring periods, and a tick rise 2 ns after every fourth of them."""
    clocks = start + np.concatenate(([0.0], np.cumsum(periods)))
    return clocks[::4] + 2e-9, clocks


def test_first_settled_period_after_a_start_up():
    # ring periods settle from 3 % long towards 2.5 ms; the first tick period whose four ring periods
    # agree within 0.02 % is 10.0004 ms, not 2.5 ms or twice the answer
    periods = 2.5e-3 * (1 + 0.03 * np.exp(-np.arange(40) / 3.0))
    ticks, clocks = ring(periods)
    period, start = measure.first_settled_period(ticks, clocks, 0.0, 0.02)
    first = int(round(start / 2.5e-3)) // 4 * 4
    assert period == pytest.approx(periods[first:first + 4].sum(), rel=1e-9)
    assert period == pytest.approx(10e-3, rel=5e-4)
    spread = periods[first:first + 4]
    assert 100 * (spread.max() - spread.min()) / spread.mean() <= 0.02
    earlier = periods[first - 4:first]
    assert 100 * (earlier.max() - earlier.min()) / earlier.mean() > 0.02


def test_first_settled_period_is_none_while_settling():
    # short and long ring periods in either order are unsettled
    for periods in ([2.5e-3, 2.6e-3] * 6, [2.6e-3, 2.5e-3] * 6):
        ticks, clocks = ring(np.array(periods))
        assert measure.first_settled_period(ticks, clocks, 0.0, 0.02) is None
        assert measure.first_settled_period(ticks, clocks, 0.0, 5.0) is not None


def test_first_settled_period_starts_after_the_given_time():
    # ring periods 6 to 9 are long, so the second and third tick periods are unsettled
    periods = np.full(24, 2.5e-3)
    periods[6:10] = 2.6e-3
    ticks, clocks = ring(periods)
    assert measure.first_settled_period(ticks, clocks, 0.0, 0.02) == (pytest.approx(10e-3), pytest.approx(ticks[0]))
    period, start = measure.first_settled_period(ticks, clocks, ticks[0], 0.02)
    assert start == pytest.approx(ticks[3]) and period == pytest.approx(10e-3)


def test_first_settled_period_refuses_a_wrong_divider_or_disorder():
    periods = np.full(16, 2.5e-3)
    ticks, clocks = ring(periods)
    with pytest.raises(measure.MeasureError):
        measure.first_settled_period(ticks[::2], clocks, 0.0, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.first_settled_period(ticks[::-1], clocks, 0.0, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.first_settled_period(ticks, clocks[1:], -1.0, 0.02)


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


def raw(path, names, rows, points=None, flags="real"):
    """An ngspice binary rawfile of the given rows."""
    rows = np.asarray(rows, dtype="<f8")
    header = [
        "Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:",
        *[f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)], "Binary:",
    ]
    path.write_bytes(("\n".join(header) + "\n").encode() + rows.tobytes())
    return path


def test_read_raw(tmp_path):
    path = raw(tmp_path / "r.raw", ["time", "v(tick)", "i(vm)"], [[0, 0, 1e-9], [1e-3, 1.2, 2e-9]])
    data = measure.read_raw(path, ["v(tick)", "i(vm)"])
    assert data["time"] == pytest.approx([0.0, 1e-3])
    assert data["v(tick)"] == pytest.approx([0.0, 1.2])
    assert data["i(vm)"] == pytest.approx([1e-9, 2e-9])


def test_read_raw_of_a_stopped_run_drops_the_part_point(tmp_path):
    path = raw(tmp_path / "r.raw", ["time", "v(tick)"], [[0, 0], [1e-3, 1.2], [2e-3, 0.6]], points=0)
    path.write_bytes(path.read_bytes()[:-4])
    data = measure.read_raw(path, ["v(tick)"], partial=True)
    assert data["v(tick)"] == pytest.approx([0.0, 1.2])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path, ["v(tick)"])


@pytest.mark.parametrize("case", ["flags", "count", "backwards", "nan", "one", "first"])
def test_read_raw_refuses_garbled_files(tmp_path, case):
    names, rows = ["time", "v(tick)"], [[0, 0], [1e-3, 1.2]]
    options = {}
    if case == "flags":
        options["flags"] = "complex"
    elif case == "count":
        options["points"] = 3
    elif case == "backwards":
        rows = [[1e-3, 0], [0, 1.2]]
    elif case == "nan":
        rows = [[0, 0], [1e-3, float("nan")]]
    elif case == "one":
        rows = [[0, 0]]
    else:
        names = ["v(tick)", "time"]
    with pytest.raises(measure.MeasureError):
        measure.read_raw(raw(tmp_path / "r.raw", names, rows, **options), ["v(tick)"])


def test_read_raw_missing_variable_or_file(tmp_path):
    path = raw(tmp_path / "r.raw", ["time", "v(tick)"], [[0, 0], [1e-3, 1.2]])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path, ["v(sample)"])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw", ["v(tick)"])
    (tmp_path / "text.raw").write_text("Title: * test\nValues:\n0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "text.raw", ["v(tick)"])
