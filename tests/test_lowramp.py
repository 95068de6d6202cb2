import shutil
import sys
from pathlib import Path

import pytest

from conftest import assert_fails, run_main
from tutrix import lowramp

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_supply_cases as supply_cases  # noqa: E402


def run_lowramp(directory, monkeypatch, capsys, vdd="1.8"):
    return run_main(lowramp, directory, monkeypatch, capsys, vdd)


# Words are kept from 65 ns, 60 ns after PD falls: those decided at cycles 13 to 52. Code k's first
# word is the first cycle after 13.75 + 2.34375 k, so code 7 is words 31 and 32, code 8 words 33 and 34.

def test_known_answer(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "ramp_low.dat", tmp_path / "ramp_low.dat")
    status, printed, error = run_lowramp(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed == {"words": "40", "ready_words": "0", "missing_codes": "0", "monotonic_errors": "0"}


@pytest.mark.parametrize("shown, missing, backward", [
    pytest.param({31: 6, 32: 6}, 1, 0, id="code_7_never_shown"),
    pytest.param({33: 6}, 0, 1, id="one_word_back_by_two"),
    pytest.param({31: 8, 33: 6}, 0, 2, id="one_early_one_late"),
])
def test_wrong_codes(tmp_path, monkeypatch, capsys, shown, missing, backward):
    supply_cases.write_low_ramp(tmp_path / "ramp_low.dat", shown=shown)
    status, printed, error = run_lowramp(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["missing_codes"] == str(missing)
    assert printed["monotonic_errors"] == str(backward)


def test_word_before_the_window_is_ignored(tmp_path, monkeypatch, capsys):
    # cycle 12 is decided at 62.5 ns, before the window opens
    supply_cases.write_low_ramp(tmp_path / "ramp_low.dat", shown={12: 9})
    status, printed, error = run_lowramp(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["monotonic_errors"] == "0"


@pytest.mark.parametrize("options, message", [
    pytest.param({"shown": {13: 3}}, "the first word is code 3, not 0, at VIN = 0.7880 V", id="first_word_not_zero"),
    pytest.param({"pd_falls": ()}, "PD falls 0 times, not once", id="pd_never_falls"),
    pytest.param({"cycles": 14}, "no word is decided 60 ns after PD falls", id="record_too_short"),
])
def test_unmeasurable_record(tmp_path, monkeypatch, capsys, options, message):
    supply_cases.write_low_ramp(tmp_path / "ramp_low.dat", **options)
    assert_fails(run_lowramp(tmp_path, monkeypatch, capsys), message)


def test_missing_record(tmp_path, monkeypatch, capsys):
    assert_fails(run_lowramp(tmp_path, monkeypatch, capsys), "no such record")


def test_garbled_record(cases, tmp_path, monkeypatch, capsys):
    lines = (cases / "ramp_low.dat").read_text().splitlines()
    dropped = [" ".join(line.split()[:3] + line.split()[4:]) for line in lines]
    (tmp_path / "ramp_low.dat").write_text("\n".join(dropped) + "\n")
    assert_fails(run_lowramp(tmp_path, monkeypatch, capsys), "8 columns, expected 9")
