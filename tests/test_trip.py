import pytest

from tutrix import slicebench as bench
from tutrix import trip
from tutrix.slicebench import BenchError


def search_log(trip_volts, flip=None, ratio=0.707, tap=1.0987):
    """The log lines that the deck prints for an ideal detector with this trip point."""
    def q(code):
        return trip.supply(code) if trip.supply(code) > trip_volts else 2e-6

    low, high = 0, 2 ** trip.STEPS
    lines = [f"ratio = {ratio}", f"tap = {tap}", f"bracket_low {low} {q(low)}", f"bracket_high {high} {q(high)}"]
    for step in range(trip.STEPS):
        middle = (low + high) // 2
        decision = q(middle)
        if step == flip:
            middle += 1
        lines.append(f"probe {step} {middle} {decision}")
        if decision > trip.Q_THRESHOLD:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip_volts", [1.5543, 1.4851, 1.6372])
def test_search_finds_known_trip(trip_volts):
    step = (trip.HIGHEST - trip.LOWEST) / 2 ** trip.STEPS
    assert trip.read_trip(search_log(trip_volts)) == pytest.approx(trip_volts, abs=step / 2)


def test_log_values():
    text = search_log(1.55)
    assert bench.read_value(text, "ratio") == 0.707
    assert bench.read_value(text, "tap") == 1.0987


@pytest.mark.parametrize("trip_volts", [1.47, 1.65])
def test_trip_outside_span_raises(trip_volts):
    with pytest.raises(BenchError, match="outside 1.48 to 1.64 V"):
        trip.read_trip(search_log(trip_volts))


def test_garbled_search_raises():
    with pytest.raises(BenchError, match="middle"):
        trip.read_trip(search_log(1.55, flip=3))
    text = search_log(1.55)
    with pytest.raises(BenchError, match="steps"):
        trip.read_trip(text.replace(f"probe {trip.STEPS - 1} ", "probe x "))
    with pytest.raises(BenchError, match="bracket_low"):
        trip.read_trip(text.replace("bracket_low", "bracket_lo"))
    with pytest.raises(BenchError, match="began"):
        trip.read_trip(text.replace("bracket_high 256 ", "bracket_high 255 "))


def test_missing_output_raises():
    with pytest.raises(BenchError):
        trip.read_trip("")
    with pytest.raises(BenchError, match="ratio"):
        bench.read_value("tap = 1.1\n", "ratio")
