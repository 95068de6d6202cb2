import shutil
import sys
from pathlib import Path

import pytest

from conftest import assert_fails, run_main
from tutrix import supply

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_supply_cases as supply_cases  # noqa: E402


def run_supply(directory, monkeypatch, capsys, vdd="1.8"):
    return run_main(supply, directory, monkeypatch, capsys, vdd)


# The record's supply crosses 1.52 V at 150.1 ns (step), 244 ns (dip) and 321 ns (return). The
# detector reads high from word 30 and from word 65, so with a count of 12 the first READY-high
# words are 42 and 77, on D from 221.1 ns and 396.1 ns. Words 42 to 47 and 77 to 87 have READY high.

def test_known_answer(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "supply_steps.dat", tmp_path / "supply.dat")
    status, printed, error = run_supply(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["ready_ns"]) == pytest.approx(71.0, abs=1e-3)
    assert printed["ready_words"] == "17"
    assert printed["bad_ready_codes"] == "0"
    assert printed["low_supply_words"] == "0"
    assert printed["dip_words"] == "15"
    assert float(printed["return_ns"]) == pytest.approx(75.1, abs=1e-3)
    assert printed["return_words"] == "13"


def test_count_sets_both_delays(tmp_path, monkeypatch, capsys):
    supply_cases.write_supply(tmp_path / "supply.dat", wake=6)
    status, printed, error = run_supply(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["ready_ns"]) == pytest.approx(41.0, abs=1e-3)
    assert float(printed["return_ns"]) == pytest.approx(45.1, abs=1e-3)
    assert printed["return_words"] == "7"
    assert printed["ready_words"] == "29"


# wrong words

@pytest.mark.parametrize("wrong_codes, flipped_bits, bad", [
    ({44: 6}, {}, 1),
    ({}, {80: 9}, 1),
    ({44: 6}, {80: 9}, 2),
    ({40: 9}, {50: 3}, 0),
])
def test_wrong_ready_words(tmp_path, monkeypatch, capsys, wrong_codes, flipped_bits, bad):
    # words 44 and 80 have READY high, word 40 waits for the count and word 50 lies in the dip
    supply_cases.write_supply(tmp_path / "supply.dat", wrong_codes=wrong_codes, flipped_bits=flipped_bits)
    status, printed, error = run_supply(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["bad_ready_codes"] == str(bad)
    assert printed["ready_words"] == "17"


# detectors that fail

def test_trip_below_the_hold(tmp_path, monkeypatch, capsys):
    # tripping at 1.47 V, the count ends during the 1.5 V hold: words 22 to 29 come below range
    supply_cases.write_supply(tmp_path / "supply.dat", trip=1.47)
    status, printed, error = run_supply(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["low_supply_words"] == "8"
    assert float(printed["ready_ns"]) == pytest.approx(241.0, abs=1e-3)


def test_dip_that_only_restarts_the_count(tmp_path, monkeypatch, capsys):
    # wake-done stays set, so READY follows each word's own bit: words 48 to 64 are low, the rest high
    supply_cases.write_supply(tmp_path / "supply.dat", clears=False)
    status, printed, error = run_supply(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert printed["low_supply_words"] == "0"
    assert printed["return_words"] == "1"
    assert float(printed["return_ns"]) == pytest.approx(15.1, abs=1e-3)


def test_detector_stuck_high(tmp_path, monkeypatch, capsys):
    # every word from 22 on has READY high; words 22 to 29 and 49 to 63 lie below 1.52 V, and
    # READY never rises after the step, so the run fails after printing the counts
    supply_cases.write_supply(tmp_path / "supply.dat", trip=0.0)
    status, printed, error = run_supply(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "READY never rises after the step at 150.1 ns" in error
    assert printed["low_supply_words"] == "23"
    assert "ready_ns" not in printed


# records that cannot be measured

NO_DIP = ((0.0, 0.0), (50e-9, 1.5), (150e-9, 1.5), (151.5e-9, 1.8))
NO_RETURN = NO_DIP + ((230e-9, 1.8), (255e-9, 1.3))
NO_STEP = ((0.0, 0.0), (50e-9, 1.5))


@pytest.mark.parametrize("options, message", [
    pytest.param({"points": NO_STEP}, "VDD never rises through 1.52 V", id="supply_never_in_range"),
    pytest.param({"points": NO_DIP}, "VDD never dips below 1.52 V after the step", id="no_dip"),
    pytest.param({"points": NO_RETURN}, "VDD never returns above 1.52 V after the dip", id="no_return"),
    pytest.param({"cycles": 75}, "no READY-high word is decided after the supply returns at 321.0 ns",
                 id="record_ends_before_ready_returns"),
])
def test_unmeasurable_record(tmp_path, monkeypatch, capsys, options, message):
    supply_cases.write_supply(tmp_path / "supply.dat", **options)
    assert_fails(run_supply(tmp_path, monkeypatch, capsys), message)


def test_missing_record(tmp_path, monkeypatch, capsys):
    assert_fails(run_supply(tmp_path, monkeypatch, capsys), "no such record")


def cut_inside_line(lines):
    middle = len(lines) // 2
    return lines[:middle] + [lines[middle][:60]]


def drop_supply(lines):
    return [" ".join(line.split()[:1] + line.split()[2:]) for line in lines]


@pytest.mark.parametrize("garble, message", [
    (cut_inside_line, "values, expected 25"),
    (drop_supply, "24 columns, expected 25"),
])
def test_garbled_record(cases, tmp_path, monkeypatch, capsys, garble, message):
    lines = (cases / "supply_steps.dat").read_text().splitlines()
    (tmp_path / "supply.dat").write_text("\n".join(garble(lines)) + "\n")
    assert_fails(run_supply(tmp_path, monkeypatch, capsys), message)


def test_supply_not_a_number(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "supply_steps.dat", tmp_path / "supply.dat")
    assert_fails(run_supply(tmp_path, monkeypatch, capsys, vdd="1.8V"), "SIGNOFF_VDD")


# slow supply ramp

def run_ramp(directory, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["supply", "--ramp"])
    return run_main(supply, directory, monkeypatch, capsys)


# VDD climbs 3 mV/ns. BIASOK rises with the CLK edge at 402.5 ns, the detector reads high from the
# edge at 522.5 ns (VOK at 524 ns), and with a count of 12 the first READY-high word is decided at
# 582.5 ns and shown from 591.1 ns.

def test_ramp_known_answer(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "supply_ramp.dat", tmp_path / "supply_ramp.dat")
    status, printed, error = run_ramp(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["biasok_vdd_v"]) == pytest.approx(1.2075, abs=1e-4)
    assert float(printed["vok_vdd_v"]) == pytest.approx(1.572, abs=1e-4)
    assert float(printed["ready_us"]) == pytest.approx(0.5911, abs=1e-4)
    assert float(printed["ready_vdd_v"]) == pytest.approx(1.7733, abs=1e-4)
    assert float(printed["first_word_vdd_v"]) == pytest.approx(1.7475, abs=1e-4)
    assert printed["low_supply_words"] == "0"


def test_ramp_trip_too_low(tmp_path, monkeypatch, capsys):
    # tripping at 1.3 V, words 99 and 100 are decided at 1.4925 V and 1.5075 V with READY high
    supply_cases.write_supply_ramp(tmp_path / "supply_ramp.dat", trip=1.3)
    status, printed, error = run_ramp(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["vok_vdd_v"]) == pytest.approx(1.317, abs=1e-4)
    assert float(printed["first_word_vdd_v"]) == pytest.approx(1.4925, abs=1e-4)
    assert printed["low_supply_words"] == "2"


@pytest.mark.parametrize("options, message", [
    pytest.param({"cycles": 115}, "no word has READY high", id="ready_never_rises"),
    pytest.param({"trip": 2.0}, "no word has READY high", id="detector_never_high"),
])
def test_ramp_unmeasurable(tmp_path, monkeypatch, capsys, options, message):
    supply_cases.write_supply_ramp(tmp_path / "supply_ramp.dat", **options)
    assert_fails(run_ramp(tmp_path, monkeypatch, capsys), message)


def test_ramp_missing_record(tmp_path, monkeypatch, capsys):
    assert_fails(run_ramp(tmp_path, monkeypatch, capsys), "no such record")


def test_ramp_garbled_record(cases, tmp_path, monkeypatch, capsys):
    lines = (cases / "supply_ramp.dat").read_text().splitlines()
    (tmp_path / "supply_ramp.dat").write_text("\n".join(drop_supply(lines)) + "\n")
    assert_fails(run_ramp(tmp_path, monkeypatch, capsys), "5 columns, expected 6")
