import shutil
import sys
from pathlib import Path

import pytest

from conftest import assert_fails, run_main
from tutrix import wake

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_bench_cases as bench_cases  # noqa: E402


def run_wake(directory, monkeypatch, capsys, vdd="1.8"):
    return run_main(wake, directory, monkeypatch, capsys, vdd)


def ready_delay_ns(wait):
    # PD falls 2 ns after a CLK rise, and READY comes 8.6 ns after its first word's decision
    return 5 * wait + 8.6 - 2.0


# known delays and words

def test_two_wakes(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "wake_two.dat", tmp_path / "wake.dat")
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["ready_1_ns"]) == pytest.approx(21.6, abs=1e-3)
    assert float(printed["ready_2_ns"]) == pytest.approx(31.6, abs=1e-3)
    assert float(printed["ready_ns"]) == pytest.approx(31.6, abs=1e-3)
    assert printed["ready_words"] == "50"
    assert printed["bad_ready_codes"] == "0"
    assert float(printed["tap_error_lsb"]) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("waits", [(5, 3), (2, 7), (7, 2)])
def test_worst_delay_in_either_order(tmp_path, monkeypatch, capsys, waits):
    bench_cases.write_wake(tmp_path / "wake.dat", waits=waits)
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    delays = [ready_delay_ns(wait) for wait in waits]
    assert float(printed["ready_1_ns"]) == pytest.approx(delays[0], abs=1e-3)
    assert float(printed["ready_2_ns"]) == pytest.approx(delays[1], abs=1e-3)
    assert float(printed["ready_ns"]) == pytest.approx(max(delays), abs=1e-3)

    # 6 words after start-up, then each stretch loses the words it waits for
    assert printed["ready_words"] == str(58 - sum(waits))


# wrong words

@pytest.mark.parametrize("wrong_codes, flipped_bits, bad", [
    ({6: 2}, {}, 1),
    ({}, {20: 9}, 1),
    ({6: 2}, {20: 9}, 2),
    ({15: 9}, {16: 3}, 0),
])
def test_wrong_ready_words(tmp_path, monkeypatch, capsys, wrong_codes, flipped_bits, bad):
    # words 6 and 20 have READY high, words 15 and 16 are decided before READY rises again
    for word, code in wrong_codes.items():
        assert code != bench_cases.wake_code(word)
    bench_cases.write_wake(tmp_path / "wake.dat", wrong_codes=wrong_codes,
                           flipped_bits=flipped_bits)
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["bad_ready_codes"] == str(bad)
    assert printed["ready_words"] == "50"


# ladder taps at the first READY-high word

# The first READY-high words after the two PD falls are decided at cycles 17 and 33, and the taps
# are settled from cycle 40 on.
@pytest.mark.parametrize("tap_errors, first, second", [
    ((), 0.0, 0.0),
    (((4, 7.5, 14, 18),), 0.2, 0.0),
    (((4, 7.5, 14, 18), (12, -3.0, 28, 35)), 0.2, 0.08),
    (((4, 3.0, 14, 18), (12, -11.25, 28, 35)), 0.08, 0.3),
    (((9, 20.0, 14, 16),), 0.0, 0.0),
])
def test_tap_error_at_first_ready_word(tmp_path, monkeypatch, capsys, tap_errors, first, second):
    bench_cases.write_wake(tmp_path / "wake.dat", tap_errors=tap_errors)
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["tap_error_1_lsb"]) == pytest.approx(first, abs=1e-4)
    assert float(printed["tap_error_2_lsb"]) == pytest.approx(second, abs=1e-4)
    assert float(printed["tap_error_lsb"]) == pytest.approx(max(first, second), abs=1e-4)


def test_tap_still_moving_at_record_end(tmp_path, monkeypatch, capsys):
    # the second stretch ends with tap 6 off, so its settled level is the wrong one
    bench_cases.write_wake(tmp_path / "wake.dat", tap_errors=((6, 7.5, 30, 80),))
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["tap_error_2_lsb"]) == pytest.approx(0.0, abs=1e-4)


# records that cannot be measured

@pytest.mark.parametrize("options, message", [
    pytest.param({"cycles": 36}, "the awake stretch from 144.5 ns is too short to settle the taps",
                 id="record_ends_before_taps_settle"),
    pytest.param({"waits": (3, None)}, "READY never rises after PD falls at 144.5 ns",
                 id="ready_never_rises_after_second_wake"),
    pytest.param({"pulses": (), "waits": ()}, "PD never falls", id="no_wake_in_record"),
])
def test_unmeasurable_record(tmp_path, monkeypatch, capsys, options, message):
    bench_cases.write_wake(tmp_path / "wake.dat", **options)
    assert_fails(run_wake(tmp_path, monkeypatch, capsys), message)


def test_missing_record(tmp_path, monkeypatch, capsys):
    assert_fails(run_wake(tmp_path, monkeypatch, capsys), "no such record")


def cut_inside_line(lines):
    middle = len(lines) // 2
    return lines[:middle] + [lines[middle][:60]]


def drop_clkd(lines):
    return [" ".join(line.split()[:9] + line.split()[10:]) for line in lines]


@pytest.mark.parametrize("garble, message", [
    (cut_inside_line, "values, expected 40"),
    (drop_clkd, "39 columns, expected 40"),
])
def test_garbled_record(cases, tmp_path, monkeypatch, capsys, garble, message):
    lines = (cases / "wake_two.dat").read_text().splitlines()
    (tmp_path / "wake.dat").write_text("\n".join(garble(lines)) + "\n")
    assert_fails(run_wake(tmp_path, monkeypatch, capsys), message)


def test_supply_not_a_number(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "wake_two.dat", tmp_path / "wake.dat")
    assert_fails(run_wake(tmp_path, monkeypatch, capsys, vdd="1.8V"), "SIGNOFF_VDD")
