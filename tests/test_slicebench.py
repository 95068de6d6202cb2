import pytest

from tutrix import slicebench as bench

VDD = 1.8
TAP = 0.837827


def search_log(trip, tap=1, tap_volts=TAP, flip=None):
    """The log lines that the deck prints for an ideal comparator with this trip point."""
    def q(code):
        return VDD if bench.level(tap_volts, code) > trip else 1e-6

    low, high = 0, 2 ** bench.SEARCH_STEPS
    lines = [f"tap{tap} = {tap_volts}", f"bracket_low{tap} {low} {q(low)}", f"bracket_high{tap} {high} {q(high)}"]
    for step in range(bench.SEARCH_STEPS):
        middle = (low + high) // 2
        decision = q(middle)
        if step == flip:
            middle += 1
        lines.append(f"probe{tap} {step} {middle} {decision}")
        if decision > VDD / 2:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset_mv", [3.0, -7.5, 0.2])
def test_search_finds_known_offset(offset_mv):
    tap_volts, trip = bench.read_search(search_log(TAP + offset_mv * 1e-3), 1, VDD)
    assert tap_volts == TAP
    assert (trip - tap_volts) * 1e3 == pytest.approx(offset_mv, abs=0.05)


def test_search_keeps_taps_apart():
    text = search_log(TAP + 2e-3) + search_log(1.36217 - 4e-3, tap=15, tap_volts=1.36217)
    assert (bench.read_search(text, 15, VDD)[1] - 1.36217) * 1e3 == pytest.approx(-4.0, abs=0.05)
    assert (bench.read_search(text, 1, VDD)[1] - TAP) * 1e3 == pytest.approx(2.0, abs=0.05)


def test_trip_outside_span_raises():
    with pytest.raises(bench.BenchError, match="outside"):
        bench.read_search(search_log(TAP + 0.05), 1, VDD)


def test_garbled_search_raises():
    with pytest.raises(bench.BenchError, match="middle"):
        bench.read_search(search_log(TAP, flip=4), 1, VDD)
    text = search_log(TAP + 1e-3)
    with pytest.raises(bench.BenchError, match="steps"):
        bench.read_search(text.replace(f"probe1 {bench.SEARCH_STEPS - 1} ", "probe1 x "), 1, VDD)
    with pytest.raises(bench.BenchError, match="bracket_high"):
        bench.read_search(text.replace("bracket_high1", "bracket_hi"), 1, VDD)


def test_missing_output_raises():
    with pytest.raises(bench.BenchError):
        bench.read_search("", 1, VDD)
    with pytest.raises(bench.BenchError):
        bench.read_delays("Error: no such vector\n", 1, VDD)


def test_delays_known_answer():
    text = "cycle1 3 1.10719E-08 1.13653E-08 1.8\ncycle1 4 1.60719E-08 1.64157E-08 2.5E-06\n"
    rising, falling = bench.read_delays(text, 1, VDD)
    assert rising == pytest.approx(0.2934, abs=1e-4)
    assert falling == pytest.approx(0.3438, abs=1e-4)


def test_wrong_decision_raises():
    with pytest.raises(bench.BenchError, match="high decision"):
        bench.clock_to_q(11e-9, 11.4e-9, 0.9, True, VDD)
    with pytest.raises(bench.BenchError, match="low decision"):
        bench.clock_to_q(16e-9, 16.4e-9, 1.7, False, VDD)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.clock_to_q(11e-9, 10.9e-9, 1.8, True, VDD)
