from pathlib import Path

import numpy as np
import pytest

from wtmodel import blocks, line_model
from wtmodel.edges import WaveformError
from wtmodel.inl import tap_inl, worst_inl, worst_of_edges, worst_tap_inl

CASES = Path(__file__).resolve().parent / "cases"
LSB = 312.5e-12


def taps(displacements=None, count=16):
    times = LSB * np.arange(count + 1)
    for tap, shift in (displacements or {}).items():
        times[tap] += shift * LSB
    return times


# INL, end-point fit

def test_even_line_has_no_inl():
    assert np.allclose(tap_inl(taps()), 0)


def test_one_late_tap():
    inl = tap_inl(taps({5: 0.3}))
    assert inl[5] == pytest.approx(0.3)
    assert np.allclose(np.delete(inl, 5), 0)


def test_inl_is_in_taps_whatever_the_stage():
    times = taps({9: -0.25}) * 4
    assert worst_inl(times) == pytest.approx((0.25, 9))


def test_end_point_fit_takes_out_a_gain_error():
    times = taps() * 1.07
    times[4] += 0.2 * LSB * 1.07
    assert worst_inl(times) == pytest.approx((0.2, 4))


@pytest.mark.parametrize("first, second, expected", [
    ((3, 0.2), (10, -0.4), (0.4, 10)),
    ((3, -0.4), (10, 0.2), (0.4, 3)),
])
def test_worst_tap_either_order(first, second, expected):
    assert worst_inl(taps(dict([first, second]))) == pytest.approx(expected)


def test_worst_edge_either_order():
    small, large = taps({6: 0.1}), taps({6: -0.35})
    assert worst_of_edges([small, large])[:2] == pytest.approx((0.35, 1))
    assert worst_of_edges([large, small])[:2] == pytest.approx((0.35, 0))


def test_swapped_taps_fail():
    times = taps()
    times[[7, 8]] = times[[8, 7]]
    with pytest.raises(WaveformError):
        tap_inl(times)


@pytest.mark.parametrize("times", [[0.0, 1e-10], [0.0, np.nan, 2e-10], []])
def test_short_or_broken_taps_fail(times):
    with pytest.raises(WaveformError):
        tap_inl(times)


def test_rows_of_taps_give_each_row_its_worst_tap():
    rows = np.array([taps({3: 0.2, 10: -0.4}), taps({6: 0.1}) * 4, taps()])
    assert worst_tap_inl(rows) == pytest.approx([0.4, 0.1, 0.0], abs=1e-12)


def test_a_row_with_swapped_taps_fails():
    bad = taps()
    bad[[7, 8]] = bad[[8, 7]]
    with pytest.raises(WaveformError):
        worst_tap_inl(np.array([taps(), bad]))


def test_no_edges_fail():
    with pytest.raises(WaveformError):
        worst_of_edges([])


# stage delays from line waveforms (tests/cases/make_line_cases.py)

def test_known_line():
    stages, totals, slopes = blocks.line_edges(CASES / "line_known.txt", 0.6, 5e-9)
    expected_rise = [300, 310] * 8
    expected_rise[4] += 20
    expected_fall = [310, 300] * 8
    expected_fall[4] += 20
    assert stages["rise"] * 1e12 == pytest.approx(expected_rise, abs=1e-3)
    assert stages["fall"] * 1e12 == pytest.approx(expected_fall, abs=1e-3)
    assert totals["rise"] == pytest.approx([4.9e-9] * 3)
    assert totals["fall"] == pytest.approx([4.9e-9] * 3)
    assert slopes["rise"] == pytest.approx(1.2 / 100e-12)


def test_known_line_inl():
    # tap6 is 1850 ps after tap0 against 6 x 306.25 ps: 12.5 ps late, the worst tap
    stages, _, _ = blocks.line_edges(CASES / "line_known.txt", 0.6, 5e-9)
    times = np.concatenate([[0], np.cumsum(stages["rise"])])
    assert worst_inl(times) == pytest.approx((12.5 / 306.25, 6))


def test_truncated_line_fails():
    with pytest.raises(WaveformError):
        blocks.line_edges(CASES / "line_truncated.txt", 0.6, 5e-9)


def test_line_with_one_edge_fails():
    with pytest.raises(WaveformError):
        blocks.line_edges(CASES / "line_one_edge.txt", 0.6, 5e-9)


def test_missing_line_fails():
    with pytest.raises(OSError):
        blocks.line_edges(CASES / "no_such_run.txt", 0.6, 5e-9)


def test_missing_noise_figure_fails(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("onoise_total = \n")
    with pytest.raises(WaveformError):
        blocks.noise_result(log)
    log.write_text("ngspice-45 done\n")
    with pytest.raises(WaveformError):
        blocks.noise_result(log)
    log.write_text("onoise_total = 0.00143551\n")
    assert blocks.noise_result(log) == pytest.approx(1.43551e-3)


# the model's equations

def test_settled_total_of_a_geometric_run():
    totals = 5.0e-9 + 40e-12 * 0.6 ** np.arange(6)
    assert line_model.settled(totals) == pytest.approx(5.0e-9, rel=1e-9)


def test_alternating_run_takes_the_mean():
    assert line_model.settled([5.2e-9, 5.1e-9, 5.0e-9, 5.02e-9]) == pytest.approx(5.01e-9)


def test_run_still_falling_by_equal_steps_takes_its_last_edge():
    assert line_model.settled([5.3e-9, 5.2e-9, 5.1e-9]) == pytest.approx(5.1e-9)


def test_run_of_two_edges_fails():
    with pytest.raises(WaveformError):
        line_model.settled([5.2e-9, 5.1e-9])


def test_fit_recovers_fixed_and_charge_parts():
    stage = line_model.StageDelay(fixed=100e-12, charge_time=360e-12)
    codes = [24, 56]
    fitted = line_model.fit_stage(codes, stage.total(np.array(codes)))
    assert fitted.fixed == pytest.approx(100e-12)
    assert fitted.charge_time == pytest.approx(360e-12)


def test_fit_needs_two_codes():
    with pytest.raises(WaveformError):
        line_model.fit_stage([30, 30], [5e-9, 5e-9])


def test_slope_split():
    stage = line_model.stage_from_slope(code=55, total=16 * 300e-12, slope=3e9, vdd=1.2)
    assert stage.at(55) == pytest.approx(300e-12)
    assert stage.fixed == pytest.approx(100e-12)
    assert stage.charge_time == pytest.approx(400e-12)


def test_search_ends_below_the_crossing():
    # the total meets 5 ns at code 37.4, so 37 is the last code that is not early
    fixed = 100e-12
    charge = (5e-9 / 16 - fixed) * (55 + 37.4) / 55
    model = line_model.LineModel(stage=line_model.StageDelay(fixed, charge), period=5e-9)
    code, total, inl = model.nominal()
    assert code == 37
    assert total >= 5e-9
    assert inl == pytest.approx(0, abs=1e-9)


def test_latch_offset_moves_the_code():
    fixed = 100e-12
    charge = (5e-9 / 16 - fixed) * (55 + 37.4) / 55
    stage = line_model.StageDelay(fixed, charge)
    early_latch = line_model.LineModel(stage=stage, period=5e-9, offset=-100e-12)
    assert early_latch.nominal()[0] > 37


def test_monte_carlo_is_repeatable_and_grows_with_sigma():
    stage = line_model.StageDelay(100e-12, 300e-12)
    small = line_model.LineModel(stage=stage, period=5e-9, sigma={"rise": 0.01, "fall": 0.01})
    large = line_model.LineModel(stage=stage, period=5e-9, sigma={"rise": 0.03, "fall": 0.03})
    first = small.monte_carlo(500, seed=1)[2]
    assert np.array_equal(first, small.monte_carlo(500, seed=1)[2])
    assert np.percentile(large.monte_carlo(500, seed=1)[2], 99) > 2 * np.percentile(first, 99)


def test_unshared_cells_set_the_calibrated_spread():
    # six unshared cells of 1% each at 312.5 ps: the difference spreads sqrt(6) x 3.125 ps
    stage = line_model.StageDelay(fixed=312.5e-12, charge_time=0.0)
    model = line_model.LineModel(stage=stage, period=5e-9, sigma={"rise": 0.01, "fall": 0.01})
    difference = model.monte_carlo(4000, seed=3)[3]
    # both edges share no draw of a cell, so averaging them takes out a further sqrt(2)
    assert np.std(difference) == pytest.approx(np.sqrt(6) * 3.125e-12 / np.sqrt(2), rel=0.05)


def test_jitter_of_sixteen_stages():
    assert line_model.jitter(1.5e-3, 3e9) == pytest.approx(2e-12)
