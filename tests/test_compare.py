import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wtmodel.edges import WaveformError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "compare.py"
spec = importlib.util.spec_from_file_location("compare_bench", BENCH)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

HIGH = 1.2
RAMP = 100e-12
STEP = 1e-12
T = np.arange(0, compare.STOP + STEP / 2, STEP)


def tap_wave(k, first, second):
    """A tap that crosses mid-supply at first and second, falling first at even taps."""
    up = lambda at: np.clip((T - at) / RAMP + 0.5, 0, 1)  # noqa: E731
    pulse = up(first) - up(second)
    return HIGH * (1 - pulse) if k % 2 == 0 else HIGH * pulse


def table(osi_delays, csi_delays, start=(1e-9, 7e-9)):
    """Tap waveforms of both lines from the delays of cells c1 to c16 on each edge."""
    out = {"time": T, "v(vdd)": np.full(T.size, HIGH)}
    for prefix, delays in (("tap", osi_delays), ("ctap", csi_delays)):
        times = np.array(start)[:, None] + np.concatenate([np.zeros((2, 1)), np.cumsum(delays, axis=1)], axis=1)
        for k in range(compare.TAPS):
            out[f"v({prefix}{k})"] = tap_wave(k, times[0, k], times[1, k])
    return out


def uniform(value):
    return np.full((2, 16), value)


def test_known_stage_delays():
    osi = uniform(320e-12)
    osi[0, 7] = 330e-12  # c8 falls on the first edge
    osi[1, 7] = 300e-12
    result = compare.figures(table(osi, uniform(310e-12)), HIGH / 2)
    assert result["osi_fall_ps"] == pytest.approx(330, abs=0.05)
    assert result["osi_rise_ps"] == pytest.approx(300, abs=0.05)
    assert result["csi_rise_ps"] == pytest.approx(310, abs=0.05)
    assert result["osi_stage_ps"] == pytest.approx(320 - 10 / 32, abs=0.05)
    assert result["mean_offset_pct"] == pytest.approx(100 * (310 / (320 - 10 / 32) - 1), abs=0.02)
    assert result["mean_offset_pct"] < 0


def test_rise_and_fall_split_by_cell():
    times = np.array([[0, 1, 3, 6], [10, 15, 16, 20]], dtype=float)
    rise, fall = compare.stage_delays(times)
    assert list(rise) == [1, 1, 3]
    assert list(fall) == [5, 2, 4]


def test_inl_picks_the_worst_of_either_sign():
    even = np.arange(17) * 300.0
    late = even.copy()
    late[5] += 60
    late[11] -= 90
    assert compare.worst_inl(late) == pytest.approx(0.3)
    late[5] += 60
    assert compare.worst_inl(late) == pytest.approx(0.4)
    assert compare.worst_inl(even) == pytest.approx(0)


def test_inl_is_end_point_fitted():
    tilted = np.arange(17) * 310.0 + 40
    assert compare.worst_inl(tilted) == pytest.approx(0)
    bowed = tilted + 50 * np.sin(np.pi * np.arange(17) / 16)
    assert compare.worst_inl(bowed) == pytest.approx(50 / 310, rel=1e-6)


def test_residual_variance_ignores_trends_and_parity():
    cells = np.arange(16)
    times = np.zeros((2, 17))
    steps = np.array([320 + 2 * cells + 10 * (cells % 2), 330 - cells - 8 * (cells % 2)], dtype=float)
    times[:, 1:] = np.cumsum(steps, axis=1)
    variance, freedom = compare.residual_variance(times)
    assert variance == pytest.approx(0, abs=1e-20)
    assert freedom == 24


def test_residual_variance_of_a_known_spread():
    # each group of eight alternates +-d about a flat mean, which a straight line leaves in place
    sign = np.where(np.arange(16) // 2 % 2 == 0, 1.0, -1.0)
    steps = np.array([300 + 6 * sign, 300 - 6 * sign])
    times = np.zeros((2, 17))
    times[:, 1:] = np.cumsum(steps, axis=1)
    variance, _ = compare.residual_variance(times)
    group = steps[0, 0::2]
    fit = np.polyval(np.polyfit(np.arange(8), group, 1), np.arange(8))
    expected = np.sum((group - fit) ** 2) / 300**2 / 6
    assert variance == pytest.approx(expected)
    assert 0.5 * (6 / 300) ** 2 < variance < 2 * (6 / 300) ** 2


def test_variance_ratio_keeps_its_order():
    sign = np.where(np.arange(16) // 2 % 2 == 0, 1.0, -1.0)
    small = np.array([300 + 3 * sign, 300 - 3 * sign]) * 1e-12
    large = np.array([300 + 6 * sign, 300 - 6 * sign]) * 1e-12
    bias = 24 / 22
    one = compare.figures(table(small, large), HIGH / 2)
    assert one["variance_ratio"] == pytest.approx(0.25 / bias, rel=0.01)
    assert one["osi_sigma"] < one["csi_sigma"]
    other = compare.figures(table(large, small), HIGH / 2)
    assert other["variance_ratio"] == pytest.approx(4 / bias, rel=0.01)


def test_swapped_edges_fail():
    data = table(uniform(320e-12), uniform(320e-12))
    data["v(tap0)"] = HIGH - data["v(tap0)"]
    with pytest.raises(WaveformError):
        compare.figures(data, HIGH / 2)


def test_missing_edge_fails():
    data = table(uniform(320e-12), uniform(320e-12))
    data["v(ctap16)"] = np.zeros(T.size)
    with pytest.raises(WaveformError):
        compare.figures(data, HIGH / 2)


def test_late_second_edge_fails():
    late = uniform(320e-12)
    late[1, :] = 400e-12
    with pytest.raises(WaveformError):
        compare.figures(table(uniform(320e-12), late, start=(1e-9, 7e-9)), HIGH / 2)


def test_short_run_fails():
    data = table(uniform(320e-12), uniform(320e-12))
    keep = T < 0.9 * compare.STOP
    data = {name: wave[keep] for name, wave in data.items()}
    with pytest.raises(WaveformError):
        compare.figures(data, HIGH / 2)


def write(path, data, columns):
    names = ["time"] + columns
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_main_reads_the_table(tmp_path, monkeypatch, capsys):
    sign = np.where(np.arange(16) // 2 % 2 == 0, 1.0, -1.0)
    data = table(np.array([300 + 3 * sign, 300 - 3 * sign]) * 1e-12, np.array([300 + 6 * sign, 300 - 6 * sign]) * 1e-12)
    columns = ["v(vdd)"] + [f"v({p}{k})" for p in ("tap", "ctap") for k in range(17)]
    write(tmp_path / "taps.txt", {n: w[::10] for n, w in data.items()}, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compare.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["variance_ratio"]) == pytest.approx(0.25 * 22 / 24, rel=0.02)


def test_main_fails_on_missing_or_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compare.main() == 1
    (tmp_path / "taps.txt").write_text("time v(vdd) v(tap0)\n0 1.2 0\n1e-9 1.2\n")
    assert compare.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert compare.main() == 1
