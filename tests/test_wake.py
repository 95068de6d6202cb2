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
    assert printed["ready_words"] == "38"
    assert printed["bad_ready_codes"] == "0"
    assert printed["byp_margin_words"] == "6"
    assert printed["byp_recovery_words"] == "0"


@pytest.mark.parametrize("waits", [(5, 3), (2, 7), (7, 2)])
def test_worst_delay_in_either_order(tmp_path, monkeypatch, capsys, waits):
    bench_cases.write_wake(tmp_path / "wake.dat", waits=waits)
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    delays = [ready_delay_ns(wait) for wait in waits]
    assert float(printed["ready_1_ns"]) == pytest.approx(delays[0], abs=1e-3)
    assert float(printed["ready_2_ns"]) == pytest.approx(delays[1], abs=1e-3)
    assert float(printed["ready_ns"]) == pytest.approx(max(delays), abs=1e-3)

    # 6 words after start-up, then each stretch loses the words it waits for, and each of the
    # two BYP changes 6 words
    assert printed["ready_words"] == str(46 - sum(waits))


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
    assert printed["ready_words"] == "38"


# words after a BYP change

# BYP changes at cycles 46 and 58; the first word after each is 47 or 59, and READY is low for
# words 48 to 53 and 60 to 65.
@pytest.mark.parametrize("flipped_bits, recoveries, margins", [
    ({}, (0, 0), (6, 6)),
    ({50: 4}, (4, 0), (3, 6)),
    ({50: 4, 64: 12}, (4, 6), (3, 1)),
    ({52: 4, 62: 12}, (6, 4), (1, 3)),
    ({47: 2, 49: 9}, (3, 0), (4, 6)),
])
def test_mode_margin(tmp_path, monkeypatch, capsys, flipped_bits, recoveries, margins):
    bench_cases.write_wake(tmp_path / "wake.dat", flipped_bits=flipped_bits)
    status, printed, error = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["byp_1_recovery_words"] == str(recoveries[0])
    assert printed["byp_2_recovery_words"] == str(recoveries[1])
    assert printed["byp_1_margin_words"] == str(margins[0])
    assert printed["byp_2_margin_words"] == str(margins[1])
    assert printed["byp_recovery_words"] == str(max(recoveries))
    assert printed["byp_margin_words"] == str(min(margins))
    # word 47 has READY high, so a wrong bit there is also a bad word
    assert printed["bad_ready_codes"] == str(int(47 in flipped_bits))


# records that cannot be measured

@pytest.mark.parametrize("options, message", [
    pytest.param({"byp": ()}, "BYP never changes", id="byp_never_changes"),
    pytest.param({"mode": 0}, "READY never falls after BYP changes at 234.5 ns",
                 id="ready_stays_high_after_byp_change"),
    pytest.param({"cycles": 64}, "READY never rises again after BYP changes at 294.5 ns",
                 id="ready_still_low_at_record_end"),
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
    (cut_inside_line, "values, expected 26"),
    (drop_clkd, "25 columns, expected 26"),
])
def test_garbled_record(cases, tmp_path, monkeypatch, capsys, garble, message):
    lines = (cases / "wake_two.dat").read_text().splitlines()
    (tmp_path / "wake.dat").write_text("\n".join(garble(lines)) + "\n")
    assert_fails(run_wake(tmp_path, monkeypatch, capsys), message)


def test_supply_not_a_number(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "wake_two.dat", tmp_path / "wake.dat")
    assert_fails(run_wake(tmp_path, monkeypatch, capsys, vdd="1.8V"), "SIGNOFF_VDD")
