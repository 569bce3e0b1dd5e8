import numpy as np
import pytest

from wtmodel.edges import (WaveformError, calibrated_total, crossings, edge_delays,
                           read_table)

PERIOD = 5e-9


def square(t, delay, period=PERIOD, ramp=200e-12, high=1.2):
    """A square wave with linear ramps, low until its first rising edge at delay."""
    phase = np.mod(t - delay + ramp / 2, period)
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - period / 2) / ramp, 0, 1)
    wave = high * (up - down)
    wave[t < delay - ramp] = 0.0
    return wave


def test_crossing_of_a_ramp_is_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 1.0])
    assert crossings(t, v, 0.25, 1) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, -1).size == 0


def test_known_total_delay():
    t = np.arange(0, 120e-9, 5e-12)
    start = square(t, 1e-9)
    end = square(t, 1e-9 + 4.9e-9)
    total, rise, fall = calibrated_total(t, start, end, 0.6, after=50e-9)
    assert total == pytest.approx(4.9e-9, rel=1e-3)
    assert rise == pytest.approx(4.9e-9, rel=1e-3)
    assert fall == pytest.approx(4.9e-9, rel=1e-3)


def test_rise_and_fall_kept_apart():
    t = np.arange(0, 120e-9, 5e-12)
    start = square(t, 1e-9)
    late_rise = np.minimum(square(t, 1e-9 + 5.0e-9), square(t, 1e-9 + 5.1e-9))
    total, rise, fall = calibrated_total(t, start, late_rise, 0.6, after=50e-9)
    assert rise == pytest.approx(5.1e-9, rel=1e-3)
    assert fall == pytest.approx(5.0e-9, rel=1e-3)
    assert total == pytest.approx(5.05e-9, rel=1e-3)


def test_taps_that_idle_high():
    t = np.arange(0, 120e-9, 5e-12)
    start = 1.2 - square(t, 1e-9)
    end = 1.2 - square(t, 1e-9 + 4.9e-9)
    total, rise, fall = calibrated_total(t, start, end, 0.6, after=50e-9)
    assert total == pytest.approx(4.9e-9, rel=1e-3)
    assert rise == pytest.approx(4.9e-9, rel=1e-3)
    assert fall == pytest.approx(4.9e-9, rel=1e-3)


def test_swapped_nodes_fail():
    t = np.arange(0, 120e-9, 5e-12)
    early = square(t, 1e-9)
    late = square(t, 1e-9 + 4.9e-9)
    with pytest.raises(WaveformError):
        edge_delays(t, late, early, 0.6, 1)


def test_delay_longer_than_a_period_is_not_folded():
    t = np.arange(0, 120e-9, 5e-12)
    start = square(t, 1e-9)
    end = square(t, 1e-9 + 7.0e-9)
    _, delays = edge_delays(t, start, end, 0.6, 1)
    assert delays == pytest.approx(np.full(delays.size, 7.0e-9), rel=1e-3)


def test_truncated_waveform_fails():
    t = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(WaveformError):
        calibrated_total(t, square(t, 1e-9), square(t, 5.9e-9), 0.6, after=40e-9)


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(WaveformError):
        crossings([0.0, 1.0], [0.0], 0.5, 1)
    with pytest.raises(WaveformError):
        crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5, 1)
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 0\n")
    table = read_table(good, ["v(a)", "v(b)"])
    assert table["v(b)"][1] == 0
    with pytest.raises(WaveformError):
        read_table(good, ["v(c)"])
    cut = tmp_path / "cut.txt"
    cut.write_text("time v(a) v(b)\n0 0 1\n1e-9 1\n")
    with pytest.raises(WaveformError):
        read_table(cut, ["v(a)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        read_table(empty, ["v(a)"])
