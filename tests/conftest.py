import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


def run_main(module, directory, monkeypatch, capsys, vdd="1.8"):
    """Run a post script's main() on a run folder; (status, printed figures, stderr)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = module.main()
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return status, printed, output.err


def assert_fails(result, message):
    """A post script's run that must fail with this message and print no figure."""
    status, printed, error = result
    assert status != 0
    assert message in error
    assert printed == {}
