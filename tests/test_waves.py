import numpy as np
import pytest

from kakariki.waves import check, crossings, read_wrdata, window, window_mean


def square(period, stop, step, duty=0.5, high=1.2, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, high, 0.0)


# WRDATA FILES
def test_read_with_vector_names(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a) i(v1)\n 0 1.0 -2e-3\n 1e-12 1.1 -2.1e-3\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert data["time"].tolist() == [0.0, 1e-12]
    assert data["i(v1)"][1] == pytest.approx(-2.1e-3)


def test_read_picks_names_in_any_order(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(out) i(vpre)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 2e-12 0.3 -3e-3\n")
    data = read_wrdata(path, ("i(vpre)", "v(out)"))
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert data["v(out)"] == pytest.approx([0.1, 0.2, 0.3])
    assert data["i(vpre)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


def test_read_without_vector_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0e+00  6.0e-01  6.1e-01\n 5.0e-12  6.2e-01  5.9e-01\n")
    data = read_wrdata(path, ("time", "v(p)", "v(n)"))
    assert data["time"].tolist() == [0.0, 5e-12]
    assert data["v(p)"].tolist() == [0.6, 0.62]
    assert data["v(n)"].tolist() == [0.61, 0.59]


def test_read_a_single_ac_point(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency g_vp b_vp\n 4.4e+09 8.9e-05 7.4e-04\n")
    data = read_wrdata(path)
    assert data["frequency"].tolist() == [4.4e9]
    assert data["b_vp"].tolist() == [7.4e-4]


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " time v(a)\n",
    " time v(a)\n 0 1.0\n 1e-12\n",
    " time v(a)\n 0 abc\n",
    " time v(a)\n 0 nan\n 1e-12 1.0\n",
    " time v(a)\n 0 1.0\n 1e-12 inf\n",
    " time v(a) v(a)\n 0 1 1\n 1e-12 1 1\n",
    " v(clk) time\n 0 0\n 1e-9 1.2\n 2e-9 0\n",
    " time v(clk)\n 0 0\n 2e-9 1.2\n 1e-9 0\n",
    " time v(clk)\n 0 0\n 1e-9 1.2\n 1e-9 0\n",
    " time v(out) i(vpre)\n 0 0.1 1\n",
])
def test_read_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


@pytest.mark.parametrize("text", ["", "0.0 0.6\n", "0.0 0.6 zz\n", "0.0 0.6 0.6 0.1\n", "0.0 0.6 0.6\n1e-12 0.5\n"])
def test_read_refuses_columns_that_do_not_match_the_names(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ("time", "v(p)", "v(n)"))


def test_read_refuses_a_missing_vector(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(out)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ("v(out)", "i(vpre)"))


def test_read_needs_names_without_a_header(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 0.6\n 1e-12 0.5\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


# WAVEFORM CHECK
def test_check_returns_float_arrays():
    time, first, second = check([0, 1, 2], [1, 2, 3], np.zeros(3))
    assert time.dtype == first.dtype == second.dtype == float
    assert first.tolist() == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("time, value", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(2.0), np.arange(2.0)),
    (np.array([0.0]), np.array([0.0])),
    (np.array([]), np.array([])),
    (np.zeros((2, 3)), np.zeros((2, 3))),
    (np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4)),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3)),
    (np.array([0.0, np.nan, 2.0]), np.zeros(3)),
    (np.arange(4.0), np.array([0.0, np.nan, 1.0, 0.0])),
    (np.arange(4.0), np.array([0.0, np.inf, 1.0, 0.0])),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(ValueError):
        check(time, value)
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


def test_repeated_time_points_only_on_request():
    time, value = [0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0]
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)
    assert crossings(time, value, 0.5, repeated_times=True).tolist() == [1.0]
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, repeated_times=True)


# CROSSINGS
def test_crossings_of_a_sine_in_both_directions():
    time = np.arange(0.0, 1e-9, 0.1e-12)
    value = np.sin(2 * np.pi * 4.5e9 * time)
    rises = crossings(time, value)
    falls = crossings(time, value, rising=False)
    assert rises == pytest.approx(np.arange(1, 5) / 4.5e9, abs=0.05e-12)
    assert falls == pytest.approx((np.arange(0, 4) + 0.5) / 4.5e9, abs=0.05e-12)


def test_crossings_of_a_sine_with_phase_and_offset():
    time = np.linspace(0, 10e-9, 20001)
    rises = crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.3), 0.0)
    assert np.allclose(np.diff(rises), 1e-9, atol=1e-15)
    assert rises[0] == pytest.approx(0.3 / (2 * np.pi) * 1e-9, abs=1e-14)

    time = np.linspace(0, 3e-9, 30001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert crossings(time, value, 0.6) == pytest.approx([1e-9, 2e-9], abs=1e-13)
    assert crossings(time, value, 0.6, rising=False) == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)


def test_crossings_at_a_level():
    time = np.linspace(0.0, 1e-9, 11)
    ramp = np.linspace(0.0, 1.2, 11)
    assert crossings(time, ramp, 0.6) == pytest.approx([0.5e-9])
    assert crossings(time, ramp, 0.3) == pytest.approx([0.25e-9])
    assert crossings(time, ramp, 0.6, rising=False).size == 0
    assert crossings(time, 1.2 - ramp, 0.3, rising=False) == pytest.approx([0.75e-9])

    time = np.linspace(0, 1e-9, 1001)
    assert crossings(time, time / 1e-9, 0.25) == pytest.approx([0.25e-9], abs=1e-15)


def test_rising_and_falling_edges_of_a_square_wave():
    time, value = square(1e-9, 5.2e-9, 1e-12, duty=0.25, delay=0.1e-9)
    rises = crossings(time, value, 0.6, hysteresis=0.2)
    falls = crossings(time, value, 0.6, rising=False, hysteresis=0.2)
    assert rises == pytest.approx([0.1e-9, 1.1e-9, 2.1e-9, 3.1e-9, 4.1e-9, 5.1e-9], abs=2e-12)
    assert falls == pytest.approx([0.35e-9, 1.35e-9, 2.35e-9, 3.35e-9, 4.35e-9], abs=2e-12)


def test_rising_not_falling_edges_of_a_narrow_pulse():
    # 25 % duty: the rising edge comes a quarter period before the falling one
    period = 1e-9
    time = np.arange(0.0, 5e-9, 1e-12)
    phase = (time / period) % 1.0
    value = np.where(phase < 0.25, 1.0, -1.0) + 0.01 * np.sin(2 * np.pi * time / period)
    rises = crossings(time, value, start=1.1e-9)
    assert rises[0] == pytest.approx(2.0e-9, abs=2e-12)
    assert np.diff(rises) == pytest.approx(period, abs=2e-12)
    assert crossings(time, value, rising=False, start=1.1e-9)[0] == pytest.approx(1.25e-9, abs=2e-12)


def test_sign_of_the_difference_matters():
    time = np.arange(0.0, 4e-9, 1e-12)
    value = np.sin(2 * np.pi * 1e9 * time)
    assert crossings(time, value, start=0.1e-9)[0] == pytest.approx(1e-9, abs=1e-13)
    assert crossings(time, -value, start=0.1e-9)[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_start_drops_earlier_crossings_only():
    time = np.arange(0.0, 3.5e-9, 1e-12)
    value = np.sin(2 * np.pi * 1e9 * time)
    every = crossings(time, value)
    assert crossings(time, value, start=2e-9).tolist() == every[every >= 2e-9].tolist()
    assert crossings(time, value, start=2.5e-9) == pytest.approx([3e-9], abs=1e-13)


def test_hysteresis_ignores_ringing_at_the_level():
    time = np.arange(0.0, 4e-9, 1e-12)
    value = np.where(time < 1e-9, 0.0, 1.2)
    ringing = (time > 1e-9) & (time < 1.3e-9)
    value[ringing] = 0.6 + 0.05 * np.sin(2 * np.pi * 20e9 * time[ringing])
    assert crossings(time, value, 0.6).size > 1
    assert crossings(time, value, 0.6, hysteresis=0.2).size == 1
    assert crossings(time, 1.2 - value, 0.6, rising=False).size > 1
    assert crossings(time, 1.2 - value, 0.6, rising=False, hysteresis=0.2).size == 1


def test_hysteresis_needs_the_far_side_of_the_band():
    # the second rise starts from 0.5 V, inside the band, so it does not count
    time = np.linspace(0.0, 6.0, 601)
    value = np.interp(time, [0, 1, 2, 3, 4, 5, 6], [0.0, 1.2, 1.2, 0.5, 1.2, 0.0, 1.2])
    assert crossings(time, value, 0.6) == pytest.approx([0.5, 3.1428571, 5.5])
    assert crossings(time, value, 0.6, hysteresis=0.2) == pytest.approx([0.5, 5.5])
    with pytest.raises(ValueError):
        crossings(time, value, 0.6, hysteresis=-0.1)


# WINDOWS
def test_window_mean_over_whole_cycles():
    time = np.arange(0.0, 10e-9, 7e-12)
    value = np.sin(2 * np.pi * 1e9 * time) + 0.75
    assert window_mean(time, value, 2e-9, 7e-9) == pytest.approx(0.75, abs=1e-4)


def test_window_mean_of_a_ramp_uses_the_window_only():
    time = np.linspace(0.0, 10e-9, 1001)
    value = time * 1e8
    assert window_mean(time, value, 2e-9, 4e-9) == pytest.approx(0.3, rel=1e-9)
    assert window_mean(time, value, 6e-9, 8e-9) == pytest.approx(0.7, rel=1e-9)
    assert window_mean(time, value, 0.0, 10e-9) == pytest.approx(0.5, rel=1e-9)


def test_window_mean_of_a_step():
    time = np.linspace(0.0, 10e-9, 1001)
    value = np.where(time < 5e-9, 1e-3, 3e-3)
    assert window_mean(time, value, 5e-9, 10e-9) == pytest.approx(3e-3, rel=1e-3)
    assert window_mean(time, value, 2.5e-9, 7.5e-9) == pytest.approx(2e-3, rel=1e-2)
    assert window_mean(time, np.full_like(time, -2e-4), 1e-9, 3e-9) == pytest.approx(-2e-4)


def test_window_mean_integrates_unequal_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 1.0, 1.0, 1.0])
    assert window_mean(time, value, 0.0, 4.0) == pytest.approx(3.5 / 4.0)
    assert window_mean(time, value, 2.0, 3.0) == pytest.approx(1.0)
    assert window_mean(time, value, 0.5, 1.5) == pytest.approx((0.5 * 0.75 + 0.5) / 1.0)


def test_window_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    cut_time, first, second = window(time, 0.5, 2.5, time * 2, -time)
    assert cut_time.tolist() == [0.5, 1.0, 2.0, 2.5]
    assert first.tolist() == [1.0, 2.0, 4.0, 5.0]
    assert second.tolist() == [-0.5, -1.0, -2.0, -2.5]


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (5e-9, 11e-9), (4e-9, 4e-9), (6e-9, 4e-9)])
def test_window_outside_the_waveform_raises(start, stop):
    time = np.arange(0.0, 10e-9 + 1e-12, 5e-12)
    value = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(ValueError):
        window_mean(time, value, start, stop)
    with pytest.raises(ValueError):
        window(time, start, stop, value)


def test_window_refuses_a_garbled_waveform():
    time = np.linspace(0.0, 1.0, 11)
    value = np.ones(11)
    value[3] = np.nan
    with pytest.raises(ValueError):
        window_mean(time, value, 0.2, 0.8)
    with pytest.raises(ValueError):
        window_mean(time, value[:-1], 0.2, 0.8)
