import shutil
import sys
from pathlib import Path

import pytest

from conftest import assert_fails, run_main
from tutrix import mode

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_bench_cases as bench_cases  # noqa: E402

# one stretch awake from the start, READY high from word 4
RECORD = dict(pulses=(), waits=(), kind="mode")


def run_mode(directory, monkeypatch, capsys, vdd="1.8"):
    return run_main(mode, directory, monkeypatch, capsys, vdd)


def test_round_trip(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "mode_two.dat", tmp_path / "mode.dat")
    status, printed, error = run_mode(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["ready_words"] == "54"
    assert printed["bad_ready_codes"] == "0"
    assert printed["byp_margin_words"] == "6"
    assert printed["byp_recovery_words"] == "0"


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
    bench_cases.write_wake(tmp_path / "mode.dat", flipped_bits=flipped_bits, **RECORD)
    status, printed, error = run_mode(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["byp_1_recovery_words"] == str(recoveries[0])
    assert printed["byp_2_recovery_words"] == str(recoveries[1])
    assert printed["byp_1_margin_words"] == str(margins[0])
    assert printed["byp_2_margin_words"] == str(margins[1])
    assert printed["byp_recovery_words"] == str(max(recoveries))
    assert printed["byp_margin_words"] == str(min(margins))
    # word 47 has READY high, so a wrong bit there is also a bad word
    assert printed["bad_ready_codes"] == str(int(47 in flipped_bits))


@pytest.mark.parametrize("options, message", [
    pytest.param({"byp": ()}, "BYP never changes", id="byp_never_changes"),
    pytest.param({"mode": 0}, "READY never falls after BYP changes at 234.5 ns",
                 id="ready_stays_high_after_byp_change"),
    pytest.param({"cycles": 64}, "READY never rises again after BYP changes at 294.5 ns",
                 id="ready_still_low_at_record_end"),
])
def test_unmeasurable_record(tmp_path, monkeypatch, capsys, options, message):
    bench_cases.write_wake(tmp_path / "mode.dat", **{**RECORD, **options})
    assert_fails(run_mode(tmp_path, monkeypatch, capsys), message)


def test_missing_record(tmp_path, monkeypatch, capsys):
    assert_fails(run_mode(tmp_path, monkeypatch, capsys), "no such record")


def test_wake_record_is_refused(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "wake_two.dat", tmp_path / "mode.dat")
    assert_fails(run_mode(tmp_path, monkeypatch, capsys), "40 columns, expected 26")
