import numpy as np
import pytest

from tutrix import agreement, blocks, measure, model
from tutrix import slicebench as bench
from tutrix.records import RecordError

LSB = blocks.LSB
SEGMENT = 500.0


# RC line fit of the taps' response to VIN

@pytest.mark.parametrize("capacitance, coupling, lag", [(1.5e-12, 67e-15, 0.0), (0.8e-12, 20e-15, 0.2e-9)])
def test_ladder_fit_recovers_known_line(capacitance, coupling, lag):
    omega = 2 * np.pi * blocks.COUPLING_HZ
    response = coupling * blocks.line_response(capacitance, SEGMENT) / (1 + 1j * omega * lag)
    found, share, found_lag, error = blocks.fit_ladder(response, SEGMENT)
    assert found == pytest.approx(capacitance, rel=0.01)
    assert share == pytest.approx(coupling, rel=0.01)
    assert found_lag == pytest.approx(lag, abs=0.011e-9)
    assert error < 0.01


def test_ladder_fit_refuses_a_response_unlike_a_line():
    response = np.full(15, 0.05 + 0.0j)
    response[::2] = -0.05
    with pytest.raises(bench.BenchError):
        blocks.fit_ladder(response, SEGMENT)


def test_ladder_reading_needs_every_tap():
    text = "\n".join(f"coupling_on {tap} 0.04 0.001" for tap in range(1, 15))
    with pytest.raises(bench.BenchError):
        blocks.read_ladder(text + "\nladder_a = 7.4e-05\n", 1.8)


# offsets and draws

def test_spread_is_taken_about_each_taps_own_mean():
    offsets = {"1c1": 0.010, "1c2": 0.012, "15c1": -0.004, "15c2": -0.006}
    # residuals +-1 mV at both taps, two degrees of freedom
    assert model.spread_sigma(offsets) == pytest.approx(np.sqrt(4e-6 / 2))


def test_spread_needs_two_slices_a_tap():
    with pytest.raises(measure.MeasurementError):
        model.spread_sigma({"1c1": 0.001, "15c1": 0.002, "15c2": 0.003})


def test_draws_are_fixed_by_their_seed(tmp_path):
    systematic = {tap: 0.001 * tap for tap in blocks.TAPS}
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    model.write_draws(first, systematic, 0.003, 20, 7)
    model.write_draws(second, systematic, 0.003, 20, 7)
    assert first.read_text() == second.read_text()
    values = np.loadtxt(first)[:, 1:]
    assert values.shape == (20, 15)
    assert np.std(values - 0.001 * np.arange(1, 16)) == pytest.approx(0.003, rel=0.3)


def test_dnl_worst_sees_a_wide_code_and_a_missing_transition():
    levels = bench.VREFN + LSB * np.arange(1, 16)
    levels[6] += 0.3 * LSB
    assert model.dnl_worst(levels) == pytest.approx(0.3)
    levels[6] = np.nan
    assert model.dnl_worst(levels) == float("inf")


def draw_record(path, transitions_by_draw):
    """Words on either side of each code change, as the model's yield run writes them."""
    rows, time = [], 0.0
    for draw, levels in enumerate(transitions_by_draw):
        for code, level in enumerate(levels, start=1):
            for vin, word in ((level - 0.0005, code - 1), (level + 0.0005, code)):
                time += 5e-9
                rows.append(f"{time:.6e} {draw} {vin:.7f} {word}")
    path.write_text("time draw vin code\n" + "\n".join(rows) + "\n")


def test_draw_record_gives_each_draws_transitions(tmp_path):
    ideal = bench.VREFN + LSB * np.arange(1, 16)
    shifted = ideal.copy()
    shifted[3] += 0.004
    draw_record(tmp_path / "yield.dat", [ideal, shifted])
    levels = model.read_draws(tmp_path / "yield.dat", 2)
    assert np.allclose(levels[0], ideal)
    assert levels[1][3] == pytest.approx(ideal[3] + 0.004)


def test_draw_record_missing_a_draw_fails(tmp_path):
    draw_record(tmp_path / "yield.dat", [bench.VREFN + LSB * np.arange(1, 16)])
    with pytest.raises(measure.MeasurementError):
        model.read_draws(tmp_path / "yield.dat", 2)


def test_garbled_draw_record_fails(tmp_path):
    (tmp_path / "yield.dat").write_text("time draw vin code\n1e-9 0 0.8x 1\n")
    with pytest.raises(RecordError):
        model.read_draws(tmp_path / "yield.dat", 1)


# staircase of the agreement bench

def test_staircase_brackets_every_ideal_transition():
    words = np.array(agreement.levels())
    assert words[0] < bench.VREFN and words[-1] > bench.VREFP - LSB
    assert np.all(np.diff(words) >= 0)
    for tap in blocks.TAPS:
        near = words[np.abs(words - blocks.ideal_tap(tap)) <= 0.011]
        assert near.size == 7
