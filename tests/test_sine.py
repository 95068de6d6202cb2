import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import assert_fails, run_main
from tutrix import sine

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_bench_cases as bench_cases  # noqa: E402

VREFN = 0.8
LSB = 0.0375


def run_sine(directory, monkeypatch, capsys):
    return run_main(sine, directory, monkeypatch, capsys)


def ideal_codes(first_edge=125e-9):
    # the words taken at the 32 falling edges from first_edge were decided 12.5 ns earlier
    decisions = first_edge - 12.5e-9 + 5e-9 * np.arange(32)
    vin = 1.1 + 0.2832 * np.sin(2 * np.pi * 93.75e6 * decisions)
    return np.clip(np.floor((vin - VREFN) / LSB), 0, 15)


def fitted_sndr_db(codes, cycles=15):
    # least-squares sine at the known frequency, so the FFT path is not reused
    phase = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    basis = np.column_stack([np.ones(codes.size), np.cos(phase), np.sin(phase)])
    weights = np.linalg.lstsq(basis, codes, rcond=None)[0]
    fitted = basis[:, 1:] @ weights[1:]
    residual = codes - basis @ weights
    return 10 * np.log10(np.sum(fitted ** 2) / np.sum(residual ** 2))


# known sine

def test_ideal_sine(cases, tmp_path, monkeypatch, capsys):
    shutil.copy(cases / "sine_ideal.dat", tmp_path / "sine.dat")
    status, printed, error = run_sine(tmp_path, monkeypatch, capsys)
    assert status == 0, error

    codes = ideal_codes()
    expected = fitted_sndr_db(codes)
    assert 24 < expected < 28
    assert float(printed["sine_sndr_db"]) == pytest.approx(expected, abs=1e-3)
    assert printed["sine_codes_seen"] == str(len(np.unique(codes)))
    assert float(printed["tap8_peak_mv"]) == pytest.approx(4.2, abs=1e-3)


@pytest.mark.parametrize("inside, peak", [
    (((150e-9, 3.0), (201e-9, -4.2)), 4.2),
    (((150e-9, 5.1), (201e-9, -2.0)), 5.1),
    (((126e-9, -0.8), (280e-9, 0.5)), 0.8),
])
def test_tap8_peak(tmp_path, monkeypatch, capsys, inside, peak):
    # larger spikes at 60 and 282 ns lie outside the window
    bumps = ((60e-9, 9.0), (282e-9, -7.0)) + inside
    bench_cases.write_sine(tmp_path / "sine.dat", tap_bumps=bumps)
    status, printed, error = run_sine(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(printed["tap8_peak_mv"]) == pytest.approx(peak, abs=1e-3)


# records that cannot be measured

@pytest.mark.parametrize("options, start", [
    ({"ready_low": (30,)}, 122),
    ({"first_ready": 29}, 122),
])
def test_ready_low_in_window(tmp_path, monkeypatch, capsys, options, start):
    bench_cases.write_sine(tmp_path / "sine.dat", **options)
    assert_fails(run_sine(tmp_path, monkeypatch, capsys), f"READY is low inside the sine window from {start} ns")


@pytest.mark.parametrize("options, message", [
    ({"missing_pulses": (30,)}, "31 falling CLK edges in the window from 122 ns"),
    ({"extra_pulses": (30,)}, "33 falling CLK edges in the window from 122 ns"),
    ({"cycles": 56}, "31 falling CLK edges in the window from 122 ns"),
])
def test_wrong_edge_count(tmp_path, monkeypatch, capsys, options, message):
    bench_cases.write_sine(tmp_path / "sine.dat", **options)
    assert_fails(run_sine(tmp_path, monkeypatch, capsys), message)


def test_missing_record(tmp_path, monkeypatch, capsys):
    assert_fails(run_sine(tmp_path, monkeypatch, capsys), "no such record")


def cut_inside_line(lines):
    middle = len(lines) // 2
    return lines[:middle] + [lines[middle][:30]]


def time_backwards(lines):
    return lines[:100] + [lines[101], lines[100]] + lines[102:]


def no_header(lines):
    return lines[1:]


@pytest.mark.parametrize("garble, message", [
    (cut_inside_line, "values, expected 9"),
    (time_backwards, "time does not increase"),
    (no_header, "not time"),
])
def test_garbled_record(cases, tmp_path, monkeypatch, capsys, garble, message):
    lines = (cases / "sine_ideal.dat").read_text().splitlines()
    (tmp_path / "sine.dat").write_text("\n".join(garble(lines)) + "\n")
    assert_fails(run_sine(tmp_path, monkeypatch, capsys), message)
